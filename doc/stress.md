# Device stress

The stress bench (`python3 -m kamrail.stress`) holds every device of the IP to its rating: no sg13_lv device above 1.32 V and no sg13_hv device above 3.63 V gate-source, gate-drain or drain-source, at every corner. It also reports the largest junction voltage. The device list is read from the netlist that signoff hands the bench ($SIGNOFF_NETLIST, with `circuits/tx_lane.sp` for the lane), expanded from the deck's own instances down to the kit devices, so a device added to any block is measured with no edit to the bench.

## Cases

| Case | Circuit | Stimulus | Largest step |
|---|---|---|---|
| lane_prbs7 | the whole transistor lane, every block, pads, bond wires, trace and modulator | 136 bits from the logic (128 of PRBS7) from reset, drv_en rising, FFE 10, DCC code 32, C2 at its reset value | 20 ps |
| cmos_cells | bias, dcc_adjust, clkbuf, clkdiv, duty_sense, strongarm, ser42, both mux21 and drv_ctrl, wired as in tx_lane, with the predrivers and the output stage as loads and the drawn stage's wiring of en_main and enb_main | 20 bits of the logic's PRBS7 from reset release, drv_en rising and falling, FFE and C2 writes, chop falling | 4 ps |
| dcc_code_steps | bias, dcc_adjust, clkbuf, clkdiv, duty_sense and both mux21, wired as in tx_lane, with the predrivers as loads and drv_ctrl's vdd decoupling | the DCC code from kit flip-flops on clk200, one step a cycle from 32 to 30 and back to 33, drv_en low | 2 ps |
| ffe0_c2_0_to_7 | driver end: bias, both predrivers, drv_ctrl, the extracted drv_stage, both txpad, bond wires, trace and modulator | 127 bits of PRBS7 at C2 0, a C2 write to 7 between bits, 127 more bits, FFE 0 | 50 ps |
| ffe10_c2_7_to_0 | driver end | the same at FFE 10, from C2 7 to 0 | 50 ps |
| drv_en_low | driver end | PRBS7 at FFE 10, drv_en falls after 48 bits and stays low for 48 more at full vhv | 50 ps |
| vdd_absent | driver end | vdd and iref at 0, vhv ramps from 0 in 2 us and holds for 1 us | 5 ns |

The lane case is the only one where clkbuf, dcc_adjust, duty_sense and bias see the data, so it keeps its 127 PRBS7 bits. It runs at FFE 10 with the nominal trim code because the stress rows carry no input duty error. It stops 2 clk400 periods past the end of its nibbles (192.5 ns), where the lane bench runs 8 periods past them for its eye fit. Its last zero crossing at the modulator comes at 181.3, 181.4 and 181.2 ns at tt, slow and fast, so the case keeps about 11 ns of the line settling after it.

The driver end takes the main and post streams at CML levels from the bench through 350 ohm, as mux21 drives the predriver, and the register bits through 200 ohm. FFE codes 0 and 10 bracket any trained code, so the bench needs no training. The driver end starts from its DC operating point, and its first edge can come at 1 ns, a whole number of the 50 ps largest step.

A supply ramp of a few microseconds is slow against every time constant on vb and VG (under 0.2 us), so the vdd-absent case is run with long steps. A faster hot plug of vhv is not a case of this bench, and the datasheet (Device ratings and the stack) and the ports note (Supplies and levels) require vhv to rise over 2 us or longer. A 20 ns ramp, tried once at tt, left 3.99 V on the cascode of the bias replica and 3.90 V on the drv cascodes while VG was still low.

The case's sg13_lv peak is still rising when it ends. Its device is xbias.xswrep, gate-drain, which creeps up through the hold. A run of the case's deck to 20 us, once at tt and once at fast, read it at 0.982, 1.003, 1.009 and 1.009 V at tt after 3, 5, 10 and 20 us, and 1.041, 1.064, 1.078 and 1.084 V at fast. The sg13_hv and junction peaks of the case did not move after 3 us. The 1 us hold therefore reads this device up to 43 mV low at fast, still far under the rating and under the other cases' worst, and it cannot be made shorter.

### CMOS cells

A gate-drain kick of a CMOS edge lasts a few picoseconds. The CMOS cells therefore run in a short case of their own at a 4 ps largest step, chosen by halving as set down below. The lane's own 50 ps step misreads these kicks, and on the CMOS cells it reads them high rather than low: a scratch deck of the lane's first 60 ns read clkdiv 44 mV and ser42 15 mV above the converged 2 ps figures (the sg13_lv stress note). The lane case therefore runs at 20 ps, where its peaks at fast lie within 0.1 mV of a 10 ps run of the same deck (1.3246 and 1.3247 V on the committed cells). The blocks are taken from `circuits/tx_lane.sp` by instance name, with their wiring, so a change there reaches the case. drv_ctrl brings the lane's vdd decoupling, and vdd comes through the lane's 1 nH bond wire.

The blocks that the case leaves out are loads on the nets that they share with it:

- The predrivers are their input capacitance on the mux outputs (80 fF main, 30 fF post, the estimate of the unit testbenches) and their 315 tail units as one kit device on vbn_data. That device draws the predrivers' 16 mA from vdd and follows drv_en as the data path bias does.
- The output stage is a copy of each slice's tail switch on the enable outputs (xpass on en, xoff on enb) and of each C2 switch on sw0 to sw2, with drain and source on the net that the switch connects when on. VG is held at vb through 24 kohm, R2 of the stage.
- en_main and enb_main also carry the drawn stage's wire capacitance, so that the lane case and this case judge the same node. The bench reads every capacitor on the two ports of drv_stage from the netlist that it simulates and places it on the case's nets. A capacitor to another port of the stage goes to the net that tx_lane gives that port where the case has it (enb_main, vbn_drv, sw0 to sw2, enb0), and one to vss, to an inner node of the stage or to a net that the case lacks goes to ground. On the shielded stage this gives en_main 59.9 fF to ground, 5.5 fF to vbn_drv and 1.3 fF to enb_main, and enb_main 89.9 fF to ground. The bench fails when the netlist has no drv_stage or no wire capacitance on either port. The step record below was made before the wiring was added and has not been run again with it.

The 400 MHz CML clock comes from the bench through 50 ohm into dcc_adjust, as in the lane. rst and drv_en come through the kit's logic cells, with the reset released in the clock's low phase as in the lane but two periods earlier. Four sg13g2_dfrbp_1 flops launch the logic's nibbles on clk200, and the register bits come through 200 ohm.

| Time (400 MHz periods) | Event |
|---|---|
| 0 | reset asserted, drv_en low, FFE 5, C2 0, trim code 0, chop high |
| 0.75 | reset released |
| 1.0 | first nibble launched |
| 1.5 | drv_en rises |
| 2.2 | chop falls |
| 2.6, 3.1 | FFE written to 10, C2 to 7 |
| 7.6, 8.1 | FFE written to 5, C2 to 0 |
| 8.6 | drv_en falls |
| 9.1, 9.6 | FFE written to 10, then to 5, with drv_en low |
| 12.0 | end of the run (30 ns) |

The enable gates of pen0 to pen4 see drv_en switch with pen high. Those of pen5 to pen9 see drv_en switch with pen low, and pen switch both ways with drv_en high and with it low. The C2 writes switch the input inverters of the level shifters both ways.

The data are the fourth to eighth nibbles of the logic's PRBS7 stream (20 bits). This is the first run of five nibbles in which each nibble bit (d0 to d3 and the held d2 and d3 in ser42) and each of the even and odd streams (the DDR nodes, the main and post latches, their drivers and the mux inputs) rises and falls at least once, counting from the flops' reset level. The clocks of ser42 and clkdiv switch every period, and clkdiv comes out of reset within the run. The bench checks this property on the bits it sends and fails when a run leaves any of these nets without either edge.

The comparator must decide both ways. The operating point sees a static clock, which would hold the sensor outputs 0.6 V apart for about 100 ns, so the sensor's capacitors start near the clock's mean instead. The first section starts 120 mV apart, as trim code 0 leaves it, and the sections behind the chop swap 30 mV apart the other way, as chop high turns them. q starts low, rises at the first clk100 edge (about 4 to 5 ns into the run) and falls at the third (about 24 to 25 ns), once chop has fallen. The bench reads both times from the log and fails the case when either is missing or the fall comes first.

### DCC code steps

The loop moves the trim code one step a clk200 cycle while it trains, with drv_en low, and every step switches the code inverters and current switches of dcc_adjust. This case runs dcc_adjust with bias, clkbuf and every load of clkbuf (clkdiv, duty_sense and both mux21, whose data sit at a static 1010 and whose outputs carry the predrivers' input capacitance) as tx_lane wires them. vdd comes through the lane's 1 nH bond wire with drv_ctrl's decoupling, the 400 MHz clock through 50 ohm a side at 50% duty, and 100 uA into iref.

Six sg13g2_dfrbp_1 flops on clkdiv's clk200 launch the code, as the logic's register does, with nothing between a flop and dcc_adjust. Bit 5 resets high and comes from Q_N with its D inverted. The code runs 32, 31, 30, 31, 32, 33, so that each bit rises and falls at least once and all six switch together on 32 to 31 and 31 to 32. The case ends one clk200 cycle after the last step (32.5 ns). The bench checks that the codes move by one step a cycle.

drv_ctrl itself is left out, since drv_en holds its outputs static. An earlier form of the case, with the whole of drv_ctrl, its stage loads and the sequence 32 down to 26 and up to 33, read the same worst device at fast to 0.1 mV (1.3766 V, schematic, on dcc_adjust before its code loads; step record below), at about three times the CPU.

## Measurement

Every device gives three terminal voltages (gate-source, gate-drain, drain-source), taken in both polarities. The junctions are the drain and source to bulk of each MOS device, the well of each PMOS to the substrate and both diodes of each ESD cell, taken as reverse bias. ngspice computes the highest and lowest value of each node pair over the whole run (`vecmax`, `vecmin`), at the run's own time points, and prints them. The script then picks the worst device of each kind in each case and over all cases. A case that does not finish or a log that lacks a pair fails the bench.

The bench prints stress.lv_peak_v, stress.hv_peak_v and stress.junction_peak_v, each followed by the device, the quantity and the case that set it, a line for each case and the CPU seconds of each case.

Every transient deck that the bench writes runs with `.options klu`, and so does the lane deck that it takes from the lane bench. None of them has a .noise analysis or an HBT.

## Step of the short cases

We chose the step of each short case by halving it on transistors at each corner. `make stress-step` runs the CMOS case and the code-step case (or those named in STRESS_STEP_CASES) at their largest step and at half of it at tt, slow and fast. It compares the worst terminal voltage of every sg13_lv and sg13_hv device between the two runs and fails when any of them moves by more than 5 mV. Only the case at the chosen step runs in CI.

For the CMOS case we first ran the target with a 2 ps step against 1 ps, then with 4 ps against 2 ps. Both hold the 5 mV limit at every corner, so the case runs at 4 ps, which takes about half the CPU of 2 ps.

| Steps | Corner | Run start (UTC) | sg13_lv peak | sg13_hv peak | Largest change of a device peak | CPU |
|---|---|---|---|---|---|---|
| 2 and 1 ps | tt | 03:10 | 1.3904 and 1.3904 V | 3.1322 and 3.1323 V | 0.4 mV, xser.xdelay1.xp | 205 and 380 s |
| 2 and 1 ps | slow | 03:17 | 1.3288 and 1.3288 V | 2.9943 and 2.9944 V | 0.1 mV, xdrv_ctrl.xls0.xin | 196 and 383 s |
| 2 and 1 ps | fast | 03:23 | 1.4582 and 1.4582 V | 3.2447 and 3.2448 V | 0.3 mV, xser.xhold2.xin.xn | 232 and 476 s |
| 4 and 2 ps | tt | 03:31 | 1.3892 and 1.3893 V | 3.1321 and 3.1321 V | 0.6 mV, xser.xme_latch.xin.xp | 150 and 274 s |
| 4 and 2 ps | slow | 03:36 | 1.2934 and 1.2934 V | 2.9943 and 2.9943 V | 0.4 mV, xdrv_ctrl.xen5.xbinv.xn | 144 and 239 s |
| 4 and 2 ps | fast | 03:40 | 1.4068 and 1.4075 V | 3.2447 and 3.2447 V | 1.2 mV, xser.xhold2.xin.xn | 167 and 281 s |
| 4 and 2 ps | fast | 04:01 | 1.3139 and 1.3140 V | 3.2453 and 3.2453 V | 1.1 mV, xser.xodd.xp | 136 and 270 s |
| 4 and 2 ps | tt | 04:05 | 1.2936 and 1.2936 V | 3.1319 and 3.1319 V | 0.8 mV, xdrv_ctrl.xenb5.xn | 124 and 222 s |
| 4 and 2 ps | slow | 04:09 | 1.2569 and 1.2569 V | 2.9940 and 2.9940 V | 0.9 mV, xbias.xinv_en_n | 120 and 233 s |

The comparator decided both ways in every run, its output rising at 4.1 to 5.4 ns and falling at 24.1 to 25.3 ns.

Each run simulated the schematic cells as they stood at its start, all on 21 December, and both runs of a row simulated the same cells. The 2 ps run at tt simulated the committed cells. The later runs simulated clkdiv, ser42, strongarm and mux21 partway through a resizing, and from the 4 ps run at slow at 03:36 on also a drv_ctrl whose enable NANDs no longer stack two nmos devices. Their peaks therefore differ from those in the results below. The last three rows simulated one set of cells at all three corners, and there the CMOS case holds every sg13_lv device under 1.32 V, at 1.3139 V at most (xcompare.xbuf_n.xn gate-source at fast).

For the code-step case, 4 ps against 2 ps moved xdcc.xbit1.xinv_p by 7.2 mV at fast, so the case runs at 2 ps. The runs below were made on 22 December with `make stress-step` (STRESS_STEP_CASES=dcc_code_steps), every block from its schematic. The first two rows simulated dcc_adjust of commit e9740ff, before its code loads (see the failure note on the DCC code kick), the first also with the whole of drv_ctrl and the longer sequence 32 to 26 to 33, the second with drv_ctrl and the present sequence. The last row is the case as it stands, on the committed cells.

| Steps | Corner | Run start (UTC) | sg13_lv peak | Largest change of a device peak | CPU |
|---|---|---|---|---|---|
| 2 and 1 ps, longer sequence | tt | 20:37 | 1.3186 and 1.3191 V | 1.1 mV, xdcc.xbit0.xsw_op | 335 and 594 s |
| 2 and 1 ps, longer sequence | slow | 20:37 | 1.2701 and 1.2701 V | 0.7 mV, xdcc.xbit1.xinv_p | 329 and 588 s |
| 2 and 1 ps, longer sequence | fast | 20:37 | 1.3766 and 1.3773 V | 1.9 mV, xdcc.xbit0.xsw_op | 325 and 586 s |
| 4 and 2 ps | tt | 20:58 | 1.3174 and 1.3181 V | 4.5 mV, xdcc.xbit0.xsw_op | 91 and 162 s |
| 4 and 2 ps | slow | 20:58 | 1.2701 and 1.2701 V | 2.6 mV, xdcc.xbit0.xinv_p | 89 and 159 s |
| 4 and 2 ps | fast | 20:58 | 1.3728 and 1.3766 V | 7.2 mV, xdcc.xbit1.xinv_p | 87 and 158 s |
| 2 and 1 ps | tt | 21:07 | 1.3063 and 1.3063 V | 0.4 mV, xmux_main.xtail | 130 and 227 s |
| 2 and 1 ps | slow | 21:07 | 1.2701 and 1.2701 V | 0.1 mV, xclkdiv.xfront.xi1n | 128 and 225 s |
| 2 and 1 ps | fast | 21:07 | 1.3045 and 1.3046 V | 0.2 mV, xmux_main.xclko | 125 and 219 s |

The sg13_hv peaks of the code-step case moved by less than 0.1 mV in every pair of runs.

## Results

The figures below come from `signoff sim signoff/kamrail.toml stress` at each corner on commit b1ad81a, on the schematic blocks with the extracted stage, whose control buses are shielded, and with the stage's en_main and enb_main wiring in the CMOS case.

| sg13_lv peak | tt | slow | fast |
|---|---|---|---|
| lane_prbs7 | 1.307 V, xmux_post.xdaten gs | 1.270 V, xmux_main.xdatep gs | 1.314 V, xser.xmob2.xn ds |
| cmos_cells | 1.266 V, xdrv_ctrl.xenb5.xn gs | 1.219 V, xdrv_ctrl.xenb5.xn gs | 1.314 V, xser.xpeb2.xn ds |
| dcc_code_steps | 1.306 V, xmux_main.xdaten gs | 1.270 V, xmux_main.xdaten gs | 1.305 V, xclkdiv.xhalf.xf1an ds |
| ffe0_c2_0_to_7 | 1.228 V, xdrv_ctrl.xls0.xinv.xn ds | 1.171 V, the same | 1.283 V, the same |
| ffe10_c2_7_to_0 | 1.225 V, xdrv_ctrl.xls0.xinv.xp ds | 1.171 V, the same | 1.278 V, the same |
| drv_en_low | 1.224 V, xbias.xinv_enb_n ds | 1.163 V, the same | 1.283 V, the same |
| vdd_absent | 0.982 V, xbias.xswrep gd | 0.931 V, the same | 1.041 V, the same |

The sg13_lv row is met at every corner: 1.3070 V at tt, 1.2701 V at slow and 1.3143 V at fast, 5.7 mV under the rating, on a ser42 output nmos in the lane case (xser.xmob2.xn drain-source). The devices that set the row before, and dcc_adjust, read:

| Worst sg13_lv device of a group | Case | tt | slow | fast |
|---|---|---|---|---|
| dcc_adjust | dcc_code_steps | 1.226 V, xbit4.xinv_p ds | 1.169 V, the same | 1.287 V, xbit0.xinv_n gs |
| dcc_adjust | cmos_cells | 1.220 V, xbit5.xinv_p gd | 1.157 V, the same | 1.287 V, the same |
| comparator (hold pmos, output buffers) | cmos_cells | 1.238 V | 1.182 V | 1.297 V |
| comparator | lane_prbs7 | 1.235 V | 1.171 V | 1.303 V |
| main enable buffer (xenm_buf) | cmos_cells | 1.223 V | 1.166 V | 1.284 V |
| main enable buffer | lane_prbs7 | 1.218 V | 1.161 V | 1.278 V |

Before dcc_adjust's code loads, the code-step case read 1.3766 V at fast on the nmos of bit 0's code inverter (drain-source) and 1.318 V at tt (`doc/failures/dcc_code_kick.md`). No other case moved by more than 0.01 mV with the change. The failure notes on sg13_lv stress at fast, on floating stack nodes, on vdd ringing, on the three sizing attempts of the CMOS cells and on the main enable kick hold the earlier attempts on this row.

The sg13_hv devices hold at every corner, 3.366 V at most, on a post cascode at fast while vhv ramps with vdd absent. The largest junction voltage is the ESD diode from the pad to vss, 4.38 V at fast, which is the pad's own level with its overshoot.

## CPU

Every case prints its CPU seconds. These are from the runs of the results above, the three corners at once, so that six ngspice runs shared the eight cores.

| Case | tt | slow | fast |
|---|---|---|---|
| lane_prbs7 at 20 ps | 238 s | 249 s | 244 s |
| cmos_cells at 4 ps | 83 s | 84 s | 88 s |
| dcc_code_steps at 2 ps | 117 s | 115 s | 113 s |
| ffe0_c2_0_to_7 | 77 s | 74 s | 79 s |
| ffe10_c2_7_to_0 | 75 s | 71 s | 66 s |
| drv_en_low | 25 s | 24 s | 23 s |
| vdd_absent | 5 s | 5 s | 5 s |
| Total | 620 s | 621 s | 616 s |

The code-step case adds about a fifth to the bench. In the clean-clone CI run of b84b1e2, with about ten runs sharing the cores, the bench took 454 to 464 CPU s a corner without it.

Before the CMOS case, the lane case's 20 ps step and KLU, the bench took 531 to 585 CPU s a corner in the clean-clone run before. At 2 ps the CMOS case took 228 to 266 s, so the step record's choice of 4 ps saves about 40% of it.

We checked KLU at fast by running every deck of one stress run at fast with and without `.options klu`, the two side by side so that both saw the same load. The decks took 793 s with KLU and 850 s without it, 7% less. The driver-end cases gained 9 to 15%, the CMOS case 3% and the lane case 0.3%. Every case's lv, hv and junction peaks agreed to 0.1 mV. The largest change of any device's peak was 0.02 mV in the lane and driver-end cases and 1.9 mV in the CMOS case (xmux_main.xdatep, 1.288 against 1.290 V), well below that case's worst device.

### Run length

The table above is from runs before the two cuts below, which keep every bit, every event and every case:

- The lane case stops 2 clk400 periods past the end of its nibbles, 15 ns earlier than the lane bench's 8 periods. Its line is quiet by then: over the last 15 ns of the longer run at tt, the modulator's differential voltage moved by 7.6 mV.
- The driver end starts at 1 ns instead of 10 ns. Before its first edge it sits at its DC operating point.

We ran the bench with `signoff sim` at tt, slow and fast before and after the cuts, on the schematic cells with the extracted stage. Every figure that it prints, except the CPU seconds, is the same in both runs at every corner, and so is every entry of its stress.json. The worst of every device over all cases is the same as well, except two clkdiv devices at slow (xquarter.xt1p and xquarter.xqip, 1.1610 against 1.1609 V in the lane case), whose clock keeps running past the data. Within a case, the peaks that moved are:

- The drain of xbias.xclr in the lane case (drain-source and drain junction), 1.144 against 1.130 V at tt, 1.047 against 1.027 V at slow and 1.232 against 1.223 V at fast. It is the 62 ns RC delay on drv_en in bias, which is still charging when either run ends. The driver-end cases start with it settled and give it vdd (1.200, 1.140 and 1.260 V), and the device's own worst, gate-source, did not move. The drain junction of xbias.xnand_nb, on the same delay, moved by at most 4 mV.
- clkdiv's xquarter devices in the lane case at slow and fast, by at most 0.1 mV.
- sg13_hv devices of the output stage in ffe0_c2_0_to_7 at tt, by at most 0.21 mV (xdrv_stage.x14 drain-source, 2.9998 against 3.0000 V), against the case's worst of 3.084 V. The case's other devices moved by 0.01 mV at most.
- No peak of any other case moved by more than 0.002 mV. The decks of cmos_cells and vdd_absent did not change.

To compare the CPU, we ran each changed deck of the tt run before and after side by side, one ngspice each, so that both saw the same load (a load average of 4.2 to 5.5 on the eight cores):

| Case | Before | After |
|---|---|---|
| lane_prbs7 | 514 s | 486 s |
| ffe0_c2_0_to_7 | 155 s | 152 s |
| ffe10_c2_7_to_0 | 164 s | 162 s |
| drv_en_low | 62 s | 59 s |

The lane case now takes 10483 time points against 11299, the two C2 cases 2% fewer and drv_en_low 5% fewer.

### Saved vectors

ngspice keeps every node voltage and branch current of a deck at every time point unless the deck names what to save. Each deck therefore saves only the nodes of its pairs and the few vectors that its own lines read (q in the CMOS case, and in the lane case the modulator, clk200 and the two supply currents that the lane deck writes out). This changes no computed value. Run side by side with the same decks without the card, the lane case printed the same 1762 pair lines and wrote the same lane.dat, and ffe0_c2_0_to_7 and drv_en_low the same 1069 pair lines:

| Case (tt, after the cuts above) | All vectors | Pair nodes only |
|---|---|---|
| lane_prbs7 | 499 s, 608 MB | 476 s, 139 MB |
| ffe0_c2_0_to_7 | 141 s, 285 MB | 133 s, 73 MB |
| drv_en_low | 63 s, 142 MB | 58 s, 61 MB |

A node missing from the card makes ngspice print errors and leaves the previous pair's values in the log, so the bench fails such a run on those errors.

With the card, the bench printed the same figures, the same pair lines of every case and the same stress.json at tt, slow and fast as without it (the runs of the cuts above). The whole bench took these CPU seconds in the `signoff sim` runs, which did not share the machine's load evenly, so only the side-by-side runs above compare:

| Bench run | tt | slow | fast |
|---|---|---|---|
| before | 1138 s | 1092 s | 1021 s |
| run length cut | 935 s | 938 s | 1195 s |
| run length cut and saved vectors | 854 s | 880 s | 970 s |

The other levers gave nothing or were not tried:

- The peaks are read by `vecmax` and `vecmin` over every time point that ngspice accepts, since no deck sets `interp`. The print step therefore neither limits the peak detection nor costs time points (the CMOS case stores 7691 points over 30 ns at 4 ps).
- The vdd-absent hold cannot be shortened, since its sg13_lv peak still rises at its end (see Cases). Read up to 2.5 us, half way through the hold, the tt run gives 333 of the case's 1069 node pairs a different highest or lowest value.
- The lane case holds no quiet stretch at its start, where reset, the first nibble and drv_en come within 9 ns.
- No step was made coarser, since a step change could move the peaks that the rows read, and none was tried.
- No solver option was tried beyond the KLU comparison above.

## C2 default

`make c2-sweep` runs the driver end at every C2 code with FFE codes 0 and 10 (127 bits of PRBS7 each) at tt, slow and fast, and prints the peak terminal voltages of the output stage's devices (every device of drv_stage: switching pairs, cascodes, tails and their gating, and the C2 switches) with their margins. Only those devices are compared, because the logic, bias and level shifter devices see the same peaks at every code. The stage is found by its instance path, since the extracted stage is flat and its devices carry the extractor's names. The choice and its figures are in the register map note.
