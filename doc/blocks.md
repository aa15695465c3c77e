# Block figures

Each block was designed against its own unit testbench in `benches/unit/`, with its next stage (or a stated estimate of it) as load. Every figure here is from the schematic, from that bench at the corner named (tt, slow and fast as in the locked corners). `make blocks CORNER=slow` runs the benches again at a corner and leaves the logs in `build/unit/`. These runs carry no mismatch.

## Driver (drv, txpad)

The unit slice has an sg13_lv switching pair (w=20u l=0.13u ng=4) under an sg13_hv cascode (w=30u l=0.45u ng=6) and an lv tail of 35 bias units, 1.75 mA nominal. Each cascode gate line VG is held at DC by R1 = 175 kohm from the drain and R2 = 24 kohm from vb, so it follows 0.12 of the drain swing. At high frequency the C2 bank (binary units of 50 fF with hv NMOS switches) and the cascode Cgd face 6.9 pF of cap_cmim to vss, which gives the same ratio, so VG tracks the drain at all frequencies. This is the drain-gate feedback of "A 5 VPP Differential Output Swing MZI Driver Amplifier in 65 nm CMOS for Optoelectronic Applications" (Section III), with the divider compensated. The level shifter drives the C2 switch gates between a threshold under vb and vhv. An hv pull-down takes VG to about 1.4 V when vdd is absent. The C2 code resets to 0, the code with the most stress margin (see the register map note); drv_tb below runs at code 4. The tails take vbn_drv from the bias block's replica of the slice through a pass switch of w=8u, so the slice current holds at 1.77 mA at every corner, also at ss and -40 °C (`doc/crossed_corners.md`). The driver is two leaves: drv_stage holds the slices, back terminations, R1, R2, the VG capacitors and the C2 bank with its switches and bleed resistors, and is drawn; drv_ctrl holds the enable gates, the C2 level shifters, the vdd-absent pull-down, the vhv decoupling and the lane's vdd decoupling, 22 pF plain and 108 pF behind 2.5 ohm (`doc/failures/vdd_ring.md`). Its post-tap enable gates take drv_en from en_main, the copy that the main tails load, and pull down through an inverter on the tap's enable instead of a series nmos (`doc/failures/kick_timing.md`).

| Figure (drv_tb: pads, bond wires, 45 ohm to vhv with 150 fF, no trace) | tt | slow | fast |
|---|---|---|---|
| Slice current, FFE off | 1.772 mA | 1.776 mA | 1.767 mA |
| Low-frequency swing, FFE off | 1.99 Vppd | 2.09 Vppd | 1.88 Vppd |
| De-emphasis at codes 0 / 1 / 5 / 10 (dB) | 0.03 / 0.71 / 3.51 / 7.31 | 0.01 / 0.69 / 3.45 / 7.22 | 0.01 / 0.70 / 3.51 / 7.33 |
| vhv current at FFE 0 / 10, bias included | 44.8 / 62.5 mA | 44.8 / 62.7 mA | 44.7 / 62.4 mA |

| Figure (swing deck: predriver, driver, pads, bond wires, trace and modulator, FFE off, runs of 64 bits) | tt | slow | fast |
|---|---|---|---|
| Slice current | 1.773 mA | 1.774 mA | 1.769 mA |
| Low-frequency swing at the modulator | 1.935 Vppd | 2.027 Vppd | 1.831 Vppd |

The swing figures are from `signoff sim signoff/kamrail.toml swing --corner NAME`. The plain mirror of the first lane left the tails 6% low at typical and 20% low at slow, because their drains sit at 0.23 to 0.47 V against the mirror diode's gate voltage (`doc/failures/bias_replica.md`). 

The drv_tb figures above were taken before the vdd decoupling and the wider pass switch were added to drv, at C2 code 4.

| Figure (stress bench, every device, worst case of the run) | tt | slow | fast |
|---|---|---|---|
| Peak sg13_lv terminal voltage, lane PRBS7 (20 ps step) | 1.307 V (mux21 xdaten, gate-source) | 1.270 V (mux21 xdatep, gate-source) | 1.314 V (ser42 xmob2 nmos, drain-source) |
| Peak sg13_lv terminal voltage, CMOS cells (4 ps step) | 1.266 V (drv_ctrl xenb5 nmos, gate-source) | 1.219 V (the same) | 1.314 V (ser42 xpeb2 nmos, drain-source) |
| Peak sg13_lv terminal voltage, DCC code steps (2 ps step) | 1.306 V (mux21 xdaten, gate-source) | 1.270 V (the same) | 1.305 V (clkdiv xf1an, drain-source) |
| Peak sg13_lv terminal voltage of dcc_adjust, DCC code steps | 1.226 V | 1.169 V | 1.287 V |
| Peak sg13_lv terminal voltage, driver end, C2 0 to 7 at FFE 0 / FFE 10 | 1.228 / 1.225 V | 1.171 / 1.171 V | 1.283 / 1.278 V |
| Peak sg13_lv terminal voltage, drv_en falling | 1.224 V | 1.163 V | 1.283 V |
| Peak sg13_hv terminal voltage, lane, CMOS cells and driver end under PRBS7 | 3.132 V (level shifter clamp) | 3.084 V (post cascode) | 3.247 V (level shifter clamp) |
| Peak sg13_hv terminal voltage, vdd absent during a 2 us vhv ramp | 3.231 V (post cascode) | 3.080 V | 3.366 V |
| Peak of the drawn stage's own devices, sg13_lv / sg13_hv, every case | 1.204 / 3.231 V | 1.144 / 3.084 V | 1.264 / 3.366 V |
| Peak junction voltage (ESD diode to vss at a pad) | 4.16 V | 3.99 V | 4.38 V |

The stress figures come from `signoff sim signoff/kamrail.toml stress` at each corner on commit b1ad81a, on the extracted drv_stage with every other block from its schematic. The bench measures every device of the lane, of the CMOS cells, of the code-step case and of the driver end (757, 482, 247 and 433 devices), read from the netlist, and is described in `doc/stress.md`. The lv row is met at every corner, 5.7 mV under the rating at fast on a ser42 output nmos in the lane case. The code inverters of dcc_adjust read 1.377 V at fast while the code stepped, before each code input and inverter output carried 20 fF (`doc/failures/dcc_code_kick.md`). At a converged step the cells' nodes still reach 40 to 47 mV past vdd (`doc/failures/lv_stress_fast.md`). In the drawn stage the highest sg13_lv figure is the gate-source of a main tail's xoff switch while its gate (enb_main) is at vdd before drv_en rises in the lane case, and the highest sg13_hv figure is the drain-source of a post cascode, while vhv ramps with vdd absent at tt and fast and as drv_en falls at slow. The C2 sweep of `make c2-sweep`, run on the schematic stage before it was drawn, kept the switching pairs under 1.23 V and the cascodes under 3.10 V at every corner and C2 code; it was not run again on the extracted stage.

txpad holds diodevdd_2kv and diodevss_2kv at m=5 (216 fF at 3.25 V, ac run at tt), 80 fF of pad capacitance and 0.3 ohm of top metal.

## CML mux and predriver (mux21, predrv)

| Figure (cml_tb: 0.8 Gb/s CMOS data, 400 MHz clock, predrv m=25 into 25 stand-in switch pairs) | tt | slow | fast |
|---|---|---|---|
| mux21 swing, single-ended | 0.67 V | 0.69 V | 0.63 V |
| predrv swing, single-ended | 0.61 V | 0.63 V | 0.57 V |
| 20-80% rise / fall at the switch gates | 112 / 121 ps | 126 / 139 ps | 104 / 114 ps |
| Clock crossing to predrv output crossing | 176 ps | 194 ps | 164 ps |
| mux21 / predrv m=25 supply current | 1.87 / 10.5 mA | 1.76 / 9.85 mA | 1.95 / 11.0 mA |

Each mux21 output takes a 17 fF cap_cmim from the complement of each data gate that drives it. The capacitor is close to the off data device's gate-drain capacitance (18 fF at fast), so the two edges of a data pair cancel on the output. Without it a CMOS data edge kicked the outputs up to 99 mV past vdd at fast (`doc/failures/kick_gate_loads.md`). The figures above are with the capacitors, from cml_tb at each corner. They moved the edges at the switch gates by at most 1 ps and the clock-to-output delay by 3 to 4 ps.

Under mismatch the muxes and predrivers miss the 5 ps of the even/odd budget. `make mux-skew` (10 samples at slow) gives the main path's clock-edge even/odd a mean of -0.77 ps and a sigma of 3.26 ps, 10.55 ps at |mean| + 3 sigma, and 10.33 ps for the post path. The mux clock pair carries that skew, at 1.1 ps a mV of its offset, and half of its share at 0.13 um is the kit's length mismatch. A larger clock pair (72u or 96u at 0.26u, in one attempt with 0.26 um data pairs) brought the main path's figure to 5.5 to 6.4 ps and the post path's to 3.9 to 5.1 ps, but while drv_en holds the mux tail off each pumped the floating node under the data pairs past the sg13_lv limit at fast, so the sizes above stay (mux21 failure note, Mux even/odd skew under mismatch). A pmos on the tail, turned on by vbn at vss, held those nodes at 1.10 V, but a 0.26 um data pair then kicked ser42's data outputs past the limit through its gate-source capacitance, and a 36u/0.18u pair let the first clock edge after the operating point lift the even node to 1.34 V. With 48u/0.13u data pairs, the hold and a 128u/0.26u clock pair the main path gave 5.2 ps at ten seeds and 5.5 ps at thirty, so the sizes above stay without the hold. The predriver and the mux loads carry the ones-minus-zeros term of a 1010 segment, which does not depend on the clock phase.

The predriver cell is instanced with m=25 and m=10. ngspice replaces a device m inside a cell that is itself instanced with m, so the predriver and mux hold no device m and are drawn with fingers.

## Clock path (dcc_adjust, clkbuf)

dcc_adjust slows the clock edges on purpose (800 ohm rppd with 322 fF of cap_cmim and the capacitance of the pairs on each node) and shifts their crossing with a 64-cell current DAC, then restores them to CML. A loop sets the whole DAC current. Two replicas of the ramp stage at one fifth of its current, each with twelve cells and its own sharpening stage, steer currents into loads in the ratio 9 to 17, and an amplifier balances them when each replica shifts its duty by 2/13 of the period. The second replica takes the clock inverted, so the input's duty cancels. The range therefore follows the clock period rather than the resistor and capacitor corners (`doc/failures/dac_loop.md`). clkbuf's tail is m=108 (about 5.4 mA), so that it swings at least 0.55 V a side with the bcs loads at 95 °C. Each code input and each bit's code inverter output carries 20 fF of cap_cmim, and the inverter grows with the bit's switches, so that the 30 ps edges of the logic's flops take code and codeb no more than about 30 mV past the rails (`doc/failures/dcc_code_kick.md`).

The pairs that read a slow edge are large, because their threshold offsets turn into time and move the part's zero. The sharpening pair is 12u/0.39u, the ramp pair 16u/0.26u, the output pair 8u/0.26u and the loop amplifier's pair 2u/2u, and each replica's sharpening pair is 4.8u/0.39u. The sharpening stage runs at twice its earlier current into half the load (600 uA into 1 kohm), because it drives the larger output pair. The MIM capacitors of the ramp stage and of the replicas were set together in clk_tb at typical, so that the range holds with the added gate capacitance (`doc/failures/clock_path_mismatch.md`).

| Figure (clk_tb: all 64 codes in one transient, real mux21 x2, duty_sense and clkdiv as loads) | tt | slow | fast |
|---|---|---|---|
| Trim range from code 32 | -12.64 / +12.19% | -12.23 / +11.80% | -12.61 / +12.12% |
| Mean step (smallest to largest) | 0.394% (0.364 to 0.448) | 0.381% (0.360 to 0.416) | 0.393% (0.352 to 0.481) |
| Mean step as high time | 9.85 ps | 9.53 ps | 9.81 ps |
| Monotonic | yes | yes | yes |
| Output duty at code 32, 50% input | 50.00% | 50.00% | 50.00% |
| Output duty at code 32, 58% / 42% input | 58.48 / 41.52% | 58.78 / 41.22% | 58.23 / 41.77% |
| Code of the zero at +8% / -8% input | 9.7 / 54.3 | 8.5 / 55.5 | 9.9 / 54.1 |
| dcc_adjust supply current | 2.14 mA | 1.99 mA | 2.28 mA |
| clkbuf supply current | 4.90 mA | 4.38 mA | 5.17 mA |
| clkbuf 20-80% differential edge at code 32 | 208 ps | 262 ps | 180 ps |
| clkbuf swing, each side | 0.696 V | 0.704 V | 0.658 V |

The table is from clk_tb at each corner on commit b1ad81a, on the schematic. The same bench on the bit cell before its code loads gave -12.65 / +12.20%, a mean step of 0.394% and zeros of 9.8 / 54.3 at tt, so the loads moved no figure by more than the bench's resolution. The zeros are read from the sweep at 50% input, shifted by what code 32 gives at 58% and 42% input. With the earlier pairs the same reading gave 9.8 / 54.2, 8.3 / 55.7 and 10.2 / 53.8, so no zero moved by more than 0.3 code. dcc_adjust draws 0.54 mA more than with the earlier pairs (1.60, 1.45 and 1.71 mA), mostly in the sharpening stage and the replicas. The crossed corners note gives the same figures at the four crossings.

| Figure (clock path under mismatch, slow, +8% input, code 8, 30 seeds) | Earlier pairs | Present pairs |
|---|---|---|
| Duty at code 8, one sigma | 1.552% | 0.553% |
| In LSB at the slow mean step | 4.03 | 1.45 |

These come from a copy of the clock path as the dcc bench wires it (dcc_adjust, clkbuf, both mux21 with drv_en low, duty_sense and clkdiv_front) with the kit's mismatch sections at slow, on the schematic. Each sample ran 150 ns and the duty is the mean of periods 48 to 57. The deck is not kept as a bench, and the shares of each block and pair are in `doc/failures/clock_path_mismatch.md`. The sensor's own unchopped offset is not part of these figures.

## Divider and serializer (clkdiv, ser42)

| Figure (div_tb: CML clock, kit flip-flops on clk200, 317 bits checked, real mux21 load) | tt | slow | fast |
|---|---|---|---|
| clkp to clk400c / clk400c to clk200 | 220 / 411 ps | 276 / 609 ps | 184 / 283 ps |
| Worst distance of an output transition from its selected phase | 500 ps | 198 ps | 482 ps |
| Bit errors | 0 | 0 | 0 |
| clkdiv / ser42 supply current | 0.28 / 0.10 mA | 0.25 / 0.09 mA | 0.30 / 0.10 mA |

| Hold margin (div_tb, 5 ps step) | tt | slow | fast |
|---|---|---|---|
| d0 to d3 at the clk200 gates | 207 ps | 298 ps | 150 ps |
| odd_delayed into xmo_latch | 310 ps | 471 ps | 207 ps |
| me into xpo_latch | 400 ps | 586 ps | 273 ps |
| mo into xpe_latch | 382 ps | 559 ps | 260 ps |
| even and odd into the main latches | 507 ps | 753 ps | 345 ps |

A hold margin is the time from the later of the two clock crossings that shut a gate to the next crossing of its data input, both at mid-supply. The figures are from div_tb at each corner with its largest step cut to 5 ps.

Every gate of both cells is small against its load, and most loaded nodes carry a 4 or 5 fF cap_cmim, so that no edge is faster than the edge that drives it and none kicks the next node far past a rail (`doc/failures/kick_timing.md`). The price is latency at slow, where the output transitions now sit 198 ps before the selected phase instead of 485 ps. ser42's outputs into the mux come in complementary pairs whose chains are matched in delay, so the mux's cross capacitors cancel their kicks.

ser42 assumes that clk200 at ser42 lags clk200 at the launching flip-flops by no more than about 140 ps at fast, which is its input hold margin (150 ps, with 20 fF on each of d0 to d3). ser42 has no reset, so its outputs are unknown until the first nibbles have passed. Its latches and selectors are transmission gates with equal nmos and pmos widths, and clkdiv's reset gates, strongarm's SR latch and drv_ctrl's enable gates hold no node between two off devices, because such a node is kicked 0.2 to 0.3 V past a rail (`doc/failures/stack_nodes.md`).

## Bias, duty sensor and comparator (bias, duty_sense, strongarm)

| Figure (bias_tb, sense_tb) | tt | slow | fast |
|---|---|---|---|
| Bias unit reference (diode at 50 uA) | 0.564 V | 0.621 V | 0.515 V |
| vbn_drv level, from the slice replica | 0.577 V | 0.662 V | 0.519 V |
| vbn_drv within 2 mV after drv_en rises | 51 ns | 63 ns | 41 ns |
| vbn_rep within 2 mV after vdd is up | 0.16 us | 0.70 us | 0.05 us |
| vb, loaded by R1 and R2 | 1.875 V | 1.783 V | 1.971 V |
| Bias current, iref included | 1.00 mA | 0.99 mA | 1.03 mA |
| Sensor gain (limiter behind a 0.6 V bench clock) | 9.13 mV/% | 8.71 mV/% | 9.53 mV/% |
| One-LSB step (0.389% of duty) | 3.56 mV | 3.39 mV | 3.72 mV |
| LSB (gain times a trim step of 0.38 to 0.41%) | 3.52 to 3.80 mV | 3.36 to 3.62 mV | 3.68 to 3.97 mV |
| Half step | 1.81 mV (0.50 LSB) | 1.72 mV (0.50 LSB) | 1.89 mV (0.50 LSB) |
| Sampled ripple at 50% | 0.032 mV | 0.016 mV | 0.073 mV |
| One-LSB step to 0.05 LSB | 40.6 ns | 48.8 ns | 33.4 ns |
| Comparator decisions at +-1 mV | 16 of 16 | 16 of 16 | 16 of 16 |
| Comparator decision, clk100 edge to q at half vdd, +-1 mV | 1.7 to 1.8 ns | 2.9 to 3.1 ns | 1.0 to 1.1 ns |

The replica and its two amplifiers double the bias current against the plan's 0.5 mA. vbn_drv is valid about 0.7 us after vdd is up at slow, which training covers long before drv_en rises, and the sequencer's bias wait of 640 ns is ten times what vbn_drv needs after drv_en. The sensor and comparator figures are from sense_tb, and the bias figures from bias_tb before the comparator loads.

The sensor averages the switched tail current of a limiter on the mux clock rather than the clock voltage, so the clock's unequal levels after the trim do not reach the average. Its limiter pair is 8u/0.25u, because the charge that each edge moves through a larger pair's gate and junction capacitance read the edges' shapes as duty (`doc/failures/duty_sense.md`). Its four poles (the limiter load, one rppd and cap_cmim section, a buffer behind the chop swap, and a last section) stay close together, so a one-LSB step settles within 50 ns at every corner, and SETTLE defaults to 10 clk100 cycles. The half step comes from an rppd string 128 times the limiter load, ahead of the swap. The ripple is read where the comparator samples, over the last 4 ns of its precharge half-cycles, because its kickback while it decides lifts the whole-waveform figure.

The sensor has no bias input, and a threshold-referenced loop inside it sets the limiter and buffer tails. One threshold lies across an rppd, so the limiter swing over its rppd load (0.55 V at typical) moves about 10% between slow and fast and is highest at slow. The earlier resistor-fed diode made the swing follow vdd less a threshold and left the slow gain 34% below fast. The gain at fast is held where it was, because the sampled ripple there is almost all 400 MHz clock and scales with the gain. The threshold is lowest at ff_hot, which now has the lowest gain: the crossed bench gives 7.16 mV/% there, 9.20 at ss_bcs, 9.53 at ff_wcs and 10.67 at ss_cold, with the half step at 0.479 to 0.495 LSB. The loop also holds with no current, so a weak pmos pulls it up at power-on, and nbias passes 0.3 V 0.52 to 0.67 us into a 1 us vdd ramp at tt, slow and ss_cold. The limiter, the bias loop and the buffer draw about 0.65 mA, and the comparator's preamplifier and bias about 0.08 mA (end of that run at typical). The model bench gives the sensor's zero against the crossings' zero and against the model's zero as follows (schematic blocks, extracted output stage):

| Model bench run | Sensor zero less crossings' zero | Sensor zero against model |
|---|---|---|
| tt, +8% | -0.092 LSB | 0.005 LSB |
| slow, +8% | +0.015 LSB | 0.018 LSB |
| fast, +8% | -0.089 LSB | 0.005 LSB |
| tt, -8% | +0.092 LSB | 0.000 LSB |
| fast, -8% | +0.090 LSB | 0.001 LSB |

The comparator is a static preamplifier ahead of a StrongARM latch and an SR latch. The preamplifier (16u/1u pair, 60 uA, 11k rppd loads, gain 4.1 at typical, 3.2 at slow and 5.1 at fast) keeps the clocked pair's kick off the sensor's last section and divides the offset of the clocked stages. A 7 fF cap_cmim from each input to the opposite preamplifier output cancels most of the pair's gate-drain capacitance, so what is left of the latch kick at the inputs has decayed before the next decision. The latch outputs carry 40 fF each and set and setb 20 fF each, which keep the latch outputs within 41 mV of vdd and q and qb within 23 mV of vss at fast with an ideal supply (`doc/failures/strongarm.md`). In the stress bench at fast the comparator's highest device reads 1.303 V (output inverter, gate-source, lane case) and 1.297 V in the CMOS case, where the hold pmos reads 1.292 V. No sensor device exceeds 1.286 V.

### Offset behind the chop swap

Chop cancels the offset behind the swap in the trim but not in the searches, so it is held by device size and by the gain ahead of the swap. The devices behind the swap are sized for it:

| Device | Size | Reason |
|---|---|---|
| Buffer pair | 32u/0.5u, four fingers | 16 um2 for about 1 mV of threshold sigma, same W/L as before for the same headroom |
| Buffer loads and source resistors | rppd 6u wide, 187 and 138 um2 | rppd mismatch falls with the square root of the area |
| Comparator preamplifier pair | 16u/1u, two fingers | static, so its size adds no kick, 1.4 mV sigma for the pair |
| StrongARM input pair and latch nmos | 2u/0.5u each | longer than before for offset, narrow to keep the kick and the latch outputs' overshoot down |

We measure v, the offset behind the swap, with a Monte Carlo deck at slow (kit mismatch libraries, mos_ss_mismatch with res_wcs_mismatch and cap_wcs_mismatch, fixed seeds). It holds the sensor from its first section on and the comparator, with the limiter and first section free of mismatch. A slow differential ramp at the first section's input is run once at each chop setting, and v is half the difference of the two trip points, in LSB at the first section's input (the one-LSB step over the buffer's DC gain of 0.766 at slow, 4.48 mV).

| Offset sigma at slow, at the first section's input | Before | Now |
|---|---|---|
| Whole chain (30 seeds, trip points) | about 15.8 mV, 4.4 LSB (sum of the shares) | 4.50 mV, 1.00 LSB |
| Buffer pair (30 seeds, operating points) | 3.5 mV | 1.65 mV |
| Buffer resistors (30 seeds, operating points) | 2.1 mV | 0.69 mV |
| Comparator behind the buffer's gain (20 seeds) | 15.3 mV | 4.32 mV |

The whole chain uses seeds 201 to 230, and its largest sample is 9.5 mV (2.1 LSB). The shares are taken with every other device's mismatch switched off (mm_ok=0), and each is known to about 15%. The chop swap and the last section carry no DC current and give no share. The limiter and its loads lie ahead of the swap and count in the sensor's zero instead. They are unchanged (8 um2 pair, 770 um2 loads).
