# Device stress

The stress bench (`python3 -m kamrail.stress`) holds every device of the IP to its rating: no sg13_lv device above 1.32 V and no sg13_hv device above 3.63 V gate-source, gate-drain or drain-source, at every corner. It also reports the largest junction voltage. The device list is read from the netlist that signoff hands the bench ($SIGNOFF_NETLIST, with `circuits/tx_lane.sp` for the lane), expanded from the deck's own instances down to the kit devices, so a device added to any block is measured with no edit to the bench.

## Cases

| Case | Circuit | Stimulus |
|---|---|---|
| lane_prbs7 | the whole transistor lane, every block, pads, bond wires, trace and modulator | 136 bits from the logic (128 of PRBS7) from reset, drv_en rising, FFE 10, DCC code 32, C2 at its reset value |
| ffe0_c2_0_to_7 | driver end: bias, both predrivers, drv_ctrl, the extracted drv_stage, both txpad, bond wires, trace and modulator | 127 bits of PRBS7 at C2 0, a C2 write to 7 between bits, 127 more bits, FFE 0 |
| ffe10_c2_7_to_0 | driver end | the same at FFE 10, from C2 7 to 0 |
| drv_en_low | driver end | PRBS7 at FFE 10, drv_en falls after 48 bits and stays low for 48 more at full vhv |
| vdd_absent | driver end | vdd and iref at 0, vhv ramps from 0 in 2 us and holds for 1 us |

The driver end takes the main and post streams at CML levels from the bench through 350 ohm, as mux21 drives the predriver, and the register bits through 200 ohm. FFE codes 0 and 10 bracket any trained code, so the bench needs no training. The lane case runs at FFE 10 with the nominal trim code because the stress rows carry no input duty error.

A supply ramp of a few microseconds is slow against every time constant on vb and VG (under 0.2 us), so the vdd-absent case is run with long steps. A faster hot plug of vhv is not a case of this bench. A 20 ns ramp, tried once at tt, left 3.99 V on the cascode of the bias replica and 3.90 V on the drv cascodes while VG was still low.

## Measurement

Every device gives three terminal voltages (gate-source, gate-drain, drain-source), taken in both polarities. The junctions are the drain and source to bulk of each MOS device, the well of each PMOS to the substrate and both diodes of each ESD cell, taken as reverse bias. ngspice computes the highest and lowest value of each node pair over the whole run (`vecmax`, `vecmin`), at the run's own time points, and prints them. The script then picks the worst device of each kind in each case and over all cases. A case that does not finish or a log that lacks a pair fails the bench.

The runs use the lane's time step (31 ps, at most 50 ps). A 50 ps maximum step reads a fast gate-drain kick about 20 mV low: div_tb at fast gave 1.339 V with a 20 ps step and 1.358 V with a 2 ps step on the same ser42 devices.

The bench prints stress.lv_peak_v, stress.hv_peak_v and stress.junction_peak_v, each followed by the device, the quantity and the case that set it, and a line for each case.

## Results

The figures of each case and corner are in the table of the driver section of the Block figures note, from the `signoff run` of `make test` (schematic blocks with the extracted stage). The sg13_hv devices hold at every corner, 3.366 V at most, on a post cascode at fast while vhv ramps with vdd absent. The sg13_lv row is met at tt (1.310 V) and slow (1.262 V) and missed at fast (1.401 V), where the gate-drain kick of the 1.2 V CMOS edges in clkdiv, ser42 and at the mux21 inputs sits 0.06 to 0.14 V above the 1.26 V supply. That row stays in `signoff/pending` with the three attempts made (`doc/failures/lv_stress_fast.md`). The largest junction voltage is the ESD diode from the pad to vss, 4.38 V at fast, which is the pad's own level with its overshoot. A run took 531 to 585 CPU s, about 250 s of it in the lane case.

## C2 default

`make c2-sweep` runs the driver end at every C2 code with FFE codes 0 and 10 (127 bits of PRBS7 each) at tt, slow and fast, and prints the peak terminal voltages of the output stage's devices (every device of drv_stage: switching pairs, cascodes, tails and their gating, and the C2 switches) with their margins. Only those devices are compared, because the logic, bias and level shifter devices see the same peaks at every code. The stage is found by its instance path, since the extracted stage is flat and its devices carry the extractor's names. The choice and its figures are in the register map note.
