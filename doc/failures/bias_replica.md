# Driver tail bias from a slice replica

vbn_drv now comes from a replica of one seventh of a main slice with data held: an hv cascode with its gate at vg_rep and its drain 1 V under vhv, an lv switch with its gate at vdd, and five tail units. An error amplifier sets the current of a unit diode (vbn_rep) so that a tail unit at the replica's tail voltage carries exactly 50 uA, and the gated output copies that diode onto vbn_drv. The 50 uA itself comes from a copy of the master unit whose drain a second amplifier holds at vbn_clk. Both loops stay on while drv_en is low. The amplifiers drive only PMOS gates inside the block, so the vbn_drv decoupling and the slice gates are outside both loops.

Every figure below is from the schematic.

## Plain mirror

The slice tails run at the drain voltage that the switch and cascode leave them, not at the diode's own gate voltage. A DC sweep of drv with held inputs and an ideal vbn (not kept as a bench) gave these operating points for 1.75 mA a slice:

| Corner | vbn for 1.75 mA | Unit diode at 50 uA | Tail node | Switch drain |
|---|---|---|---|---|
| tt | 0.574 V | 0.564 V | 0.36 V | 0.62 V |
| slow | 0.661 V | 0.621 V | 0.23 V | 0.40 V |
| fast | 0.516 V | 0.514 V | 0.47 V | 0.84 V |

At slow the tail is close to triode, so 15 mV of tail voltage moves the slice current by 2.5%. A diode at 0.621 V gives 1.51 mA at slow in this sweep, and the lane deck with the old bias block gave 1.39 mA.

## Faults met on the way

- **Reference current.** The first replica took its 50 uA from pgate, which the old mirror sets with a unit whose drain sits at vdd less a PMOS threshold. An operating point of the bias block gave 48.0 uA at slow and 52.7 uA at fast, which would have put the slice at about -3.5% and +6%. We added the master copy loop, and the copy now carries 49.6 to 49.9 uA.
- **Replica width.** A 1/35 replica (one tail unit under a 0.57 um switch) carried 6.2% less than the slice at slow with the same gate and terminal voltages, because of the narrow switch. At 1/7 (2.86 um switch) the difference is about 1%, and we kept that scale for 250 uA from vhv.
- **Replica cascode gate.** With vg_rep at 0.4865 vhv, the swing deck at slow gave 1.80 mA a slice (+3.0%). In the lane R1 and R2 carry about 20 uA from the outputs into vb, which lifts vb by about 65 mV and the on-side VG to 1.89 V at slow, 35 mV above vg_rep. vg_rep now comes from vhv, vdd and vss (0.357 vhv + 0.478 vdd) and lies within 17 mV of that VG at the three corners.
- **End of the boost window.** With the loop driving pgate_drv, bias_tb at slow left vbn_drv 27 mV low when the window closed, and it recovered through the unit diode with a 230 ns time constant, about 770 ns to 2 mV. The boost switches kicked the shared PMOS gate by 47 mV, and the diode switches opened after the sources. Each boost unit now keeps its source and diode on its own node and is linked to the output by a switch pair that opens a gate delay before its source stops. The boost sources of vbn_drv have their own gate (pgate_boost). vbn_drv now settles within 2 mV in 41 to 63 ns.
- **Start-up.** The first loop had a stable state with vbn_rep at 0.10 V (tt operating point), where both amplifier inputs sat at vdd and the amplifier was off. A fixed 40 uA from vbn_clk now sets most of the pgate_drv current from power-up, and xref_start pulls pgate_ref down while the master copy is off. The power-up run in bias_tb settles vbn_rep within 2 mV 0.05 to 0.70 us after vdd reaches its level, against 2.3 us at slow without xref_start.

## Results

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Slice current, runs of 64 bits | swing | 1.773 mA | 1.774 mA | 1.769 mA |
| Low-frequency swing at the modulator | swing | 1.935 Vppd | 2.027 Vppd | 1.831 Vppd |
| Slice current, FFE 0 | drv_tb | 1.772 mA | 1.776 mA | 1.767 mA |
| vbn_drv within 2 mV after drv_en rises | bias_tb | 51 ns | 63 ns | 41 ns |
| vbn_rep within 2 mV after vdd is up | bias_tb | 0.16 us | 0.70 us | 0.05 us |
| Phase margin, master copy loop | ac, loop opened | 71 deg | 76 deg | 64 deg |
| Phase margin, replica loop | ac, loop opened | 83 deg | 90 deg | 83 deg |
| Bias current, iref included | bias_tb | 1.00 mA | 0.99 mA | 1.03 mA |

The slice current sits 1.1 to 1.4% above 1.75 mA at the three corners. The narrower replica switch and the drain-voltage difference of the long PMOS mirror each account for roughly half of it. The ac figures come from a copy of the netlist with the loop opened at the amplifier output, which is not kept as a bench. No mismatch run was made.
