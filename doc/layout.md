# The drawn output stage

The driver is two leaves. `drv_stage` (`circuits/drv_stage.sp`) is drawn: the 35 unit slices (switching pair, cascode pair, tail and its two gate switches), the rppd back terminations, R1 and R2, the two 6.9 pF VG capacitors, and the C2 bank with its hv switches and bleed resistors. `drv_ctrl` (`circuits/drv_ctrl.sp`) stays a schematic: the tap enable gates, the C2 level shifters, the vdd-absent pull-down of VG and the vhv and vdd decoupling. `tx_lane` instantiates both, and `signoff/kamrail.toml` lists both as leaves.

Before drawing, the split alone was checked: the lane at typical (50% input duty, 0.8 Gb/s) gave the same figures with one `drv` and with the two leaves, to the printed digit (eye 1.4845 Vppd, width 0.9688 UI, even/odd 2.66 ps, power 221.15 mW, model agreement 0.86%, FFE code 2, DCC code 32; schematic, `signoff sim ... lane --corner tt` on both trees). Then the stage's estimated wire loads (104 fF on each output, 84 fF on each VG line, 60 and 24 fF on the gate lines) were taken out of its schematic, and the run from the stage's output pins to the pads became a 20 fF load in `txpad` beside its 0.3 ohm.

## How it is built

`layout/drv_stage.py` is a KLayout script for this block alone. It places the kit's PCells (nmos, nmosHV, rppd, rhigh, cmim, ptap1) and draws every wire itself. `make gds` runs it; `make layout` also extracts the GDS with `signoff extract` (Magic, capacitance only) and merges each device's parallel fingers (`kamrail/merge_fingers.py`) into `build/layout/drv_stage.spice`, the netlist that both configurations name and every bench simulates. The GDS and the netlists are built in CI and never committed.

| Part | Drawn as |
|---|---|
| Slice (14 um pitch, 31 um tall) | tail, xpass and xoff at the foot; then the switching pair; then the cascode pair; the n half on the left under outn's risers, the p half on the right |
| Switching pair | nmos w=20u l=0.13u, 4 fingers of 5 um each side, sources on one Metal2 strap to the tail riser |
| Cascode pair | nmosHV w=30u l=0.45u, 6 fingers of 5 um |
| Tail | 35 fingers of 2 um at l=0.5u in three rows (12, 12, 11), the 35 bias units of the schematic's m=35 |
| Array | one slice drawn once and stepped 35 times: slices 0 to 24 main, 25 to 34 post |
| Side parts | one cell, placed at the left end for outn and vgn and mirrored at the right end for outp and vgp: four rppd legs (5 x 3.2 um, 180 ohm each), R1 (rhigh 0.5 x 54 um), R2 (0.5 x 7.3 um), seven C2 units (cmim 5.75 um) each with its hv switch (w=2u) and bleed (rhigh 0.5 x 80 um), and the 68 x 68 um VG capacitor |
| Buses | Metal4 along the array for the two gate lines, vbn, vgn and vgp; Metal4 under the array for en_main, enb_main, sw0 to sw2 and vb, each pair separated by a vss shield; Metal3 pins for each post slice's en and enb; Metal1 and Metal2 vss rail along the foot with a second row of substrate ties above the tails |
| Outputs | two risers from each cascode drain strap on Metal3 to a 12 um TopMetal1 bus for each arm; vhv on a 5 um TopMetal1 bus above them |

The stage is 850 um by 79.5 um, 67,698 um2 (signoff's area figure). Every port is labelled on its metal in the top cell.

**Control buses and shields.** The six control buses under the array are 0.4 um Metal4 wires on a 2 um pitch, and a 0.4 um vss shield runs midway between each pair of neighbours (en_main, enb_main, sw0, sw1, sw2 and vb, from the array down). Each slice's vss riser continues below the rail on Metal3 and ties every shield with a Via3, so the shields are held at 35 points along the array. Complementary control wires must not run side by side without a shield. When drv_en rises, enb_main falls while en_main's buffer is still switching, and without the shield the coupling between them pulled en_main about 64 mV below vss at fast, which set the sg13_lv stress peak. The post taps' en and enb are drawn on separate Metal3 risers and never run together.

The extraction before and after the shields gives:

| Net | Total before | Total after | To its neighbour before | To its neighbour after |
|---|---|---|---|---|
| en_main | 65.4 fF | 66.7 fF | 31.1 fF (enb_main) | 1.3 fF (enb_main) |
| enb_main | 73.0 fF | 91.5 fF | 31.1 fF (en_main), 15.7 fF (sw0) | 1.3 fF (en_main), 0.01 fF (sw0) |
| sw0 | 98.0 fF | 132.1 fF | 59.2 fF (sw1) | 0.2 fF (sw1) |
| sw1 | 135.2 fF | 137.7 fF | 59.4 fF (sw2) | 0.4 fF (sw2) |
| sw2 | 144.1 fF | 148.8 fF | 59.1 fF (vb) | 0.1 fF (vb) |
| vb | 88.0 fF | 88.8 fF | 59.1 fF (sw2) | 0.1 fF (sw2) |

The rest of en_main's load after the shields is 56.3 fF to vss, 5.5 fF to vbn (the pass devices' risers) and 3.6 fF to the tail gates. 1.3 fF remains to enb_main, about 0.05 fF a slice. The other nets of the stage did not move: the outputs, the VG lines, the four input lines and vhv carry the same wire capacitance as before to 0.01 fF, and the merged netlist still holds 259 devices. stage_rl gave 18.426, 17.413 and 18.347 dB at tt, slow and fast with and without the shields (`signoff run signoff/drv_stage.toml` after `make layout` on each tree), and DRC and LVS stayed clean.

**The output bus.** One arm can carry all 35 slice currents, 61.25 mA. Extraction gives no resistance, so the bus is sized by hand: TopMetal1 is 21 mohm/sq at its high corner, each arm's bus is 12 um wide, and its pin is at the middle of the array, so the farthest slice's riser is 243 um away, 20.3 squares, 0.43 ohm, under the 0.5 ohm allowed. The script computes the figure and `make gds` prints it as out_bus_ohms.

**Merged fingers.** Magic writes one transistor for every finger: 2,044 in the stage, where the schematic has 259 with ng and m. Simulating them all would have made every lane and stress run several times slower. `kamrail/merge_fingers.py` joins fingers with the same model, gate, bulk and length between the same two nodes (in either order) into one device with the widths and finger counts added and the junction areas and perimeters summed at the node where each lies, and leaves every capacitor and every other line as Magic wrote it. On the stage it gives 259 devices again, and their junction areas equal the schematic's hand-entered as and ad (as 5.3 and ad 3.8 um2 for a switching device, 7.2 and 5.7 um2 for a cascode). `signoff` checks that this netlist matches the schematic and holds at least half of Magic's capacitance.

**Extracted load on the outputs.** Each output net carries 330 fF of wiring capacitance in the extraction: 139 fF to vss, 62 fF to the other output (the two buses run side by side for 490 um, 2 um apart), 32 fF to vhv and 29 fF to its VG line, where the schematic had estimated 104 fF.

## Checks

`signoff run signoff/drv_stage.toml` (kind analog, with the locked limits) runs the kit's KLayout DRC deck, LVS by Magic and netgen, the extraction, and the stage's own row, stage_rl: the extracted stage alone with its pads, the 45 ohm line as the port, the bias block's vb divider and a one-tail replica for vbn as fixed parts of the deck, driver enabled, FFE 0 and C2 0.

Not checked here: antenna rules (signoff does not run them), density and fill (run only for a finished tile), resistance of any wire (extraction is capacitance only, by the tool notes), electromigration, and the gate resistance of the fingers.

## Results

From the clean-clone `make test` run of this tree (every bench on the extracted stage, the other blocks from their schematics), against the last run with the schematic stage and its estimated wire loads:

| Figure | tt | slow | fast | Schematic stage (tt, slow, fast) |
|---|---|---|---|---|
| DRC errors, LVS | 0, match | | | |
| stage_rl, the stage alone with its pads | 18.4 dB | 17.4 dB | 18.3 dB | |
| rl deck, driver on and off | 18.5 dB | 17.3 dB | 18.4 dB | 20.3, 19.1, 19.8 dB |
| Lane bit errors (three input duties each) | 0 | 0 | 0 | 0, 0, 0 |
| Lane eye height | 1.48 Vppd | 1.58 Vppd | 1.38 Vppd | 1.48, 1.57, 1.39 Vppd |
| Low-frequency swing (swing deck) | | 2.03 Vppd | | 2.03 Vppd at slow |
| De-emphasis at code 10 | 7.33 dB | 7.29 dB | 7.34 dB | 7.32, 7.28, 7.34 dB |
| Peak sg13_hv of the stage's devices | 3.23 V | 3.08 V | 3.37 V | 3.24, 3.09, 3.37 V (every device) |

The return loss is about 2 dB lower than with the estimated loads, because each output carries 330 fF of extracted wiring where 104 fF had been estimated. The lane and the stress figures barely move. A lane run took 438 to 510 CPU s, no more than with the schematic stage, because the merged netlist has the schematic's 259 transistors.

## Planted faults

- `tests/faults/stage_drain_strap.patch` (in `signoff/drv_stage.toml`): the Metal2 strap that joins the two switches' sources is drawn on their drains. LVS fails (and DRC too, on the lone pad left under the tail riser).
- `tests/faults/drv_termination_swapped.patch` (in `signoff/kamrail.toml`): the back terminations drawn and entered with width and length swapped, in the script and the schematic alike. DRC and LVS pass; the extracted stage's return loss falls to 6.8 to 8.2 dB in stage_rl (run once by hand on a patched copy), and the fault is aimed at the return_loss row.

![The drawn stage](img/drv_stage_layout.png)

![Two slices](img/drv_slice_layout.png)

Both pictures are drawn from the GDS by `make layout-plot` (KLayout, the kit's layer colours): the whole stage, with the side parts at both ends and the array between, and the first two slices with their buses. They show the vss shields between the control buses under the array.
