# Drawn stage: first DRC and extraction

- **Lone via pads.** The first DRC of one slice found 17 shapes under the minimum area: Metal1 gate bars of the single-finger xoff (0.26 x 0.26 um against 0.09 um2, M1.d), and Metal2 and Metal4 pads of 0.29 x 0.29 um that sat alone between two cuts of a stacked via (against 0.144 um2, M2.d and M4.d). The middle pads of a stack are now 0.29 x 0.52 um, a gate bar is at least 0.56 um long, and a strip that rises two levels takes one stacked via instead of two separate ones. The switches of the C2 bank met the same rule in the first DRC of the whole stage and were mended the same way. DRC then had no errors, and LVS matched on the first full run.
- **One transistor a finger.** Magic's extraction writes each finger as a transistor: 58 in a slice and 2,044 in the stage, where the schematic has 259. That would have made every lane and stress run slower by the extra device evaluations. `kamrail/merge_fingers.py` joins the fingers of each device again into one transistor with ng fingers, keeping every capacitor, and both configurations name its netlist. A lane run with it took 474 to 490 CPU s at typical, as with the schematic stage.
- **The netlist named before it exists.** With `extracted` set to the merged netlist, `signoff extract` refused to run because that file did not exist yet. The configuration takes its path from a variable, and `make layout` extracts with the variable set empty.
