# Kamrail datasheet

Kamrail is a 0.8 Gb/s NRZ transmitter for the electrical side of a short-reach optical module, on IHP SG13G2. An 8-bit word at 100 MHz goes in, and a differential current drives the two arms of a Mach-Zehnder modulator, each ending in 45 ohm to the 4.0 V rail with 150 fF, through 200 fF pads, 1 nH bond wires and a coupled 45 ohm trace with 4 dB of loss at 400 MHz. The output stage is the stacked cascode driver with drain-gate capacitive feedback of "A 5 VPP Differential Output Swing MZI Driver Amplifier in 65 nm CMOS for Optoelectronic Applications" (Section III).

## From the 65 nm design

| | 65 nm design (Section IV, Table I) | Kamrail |
|---|---|---|
| Technology | 65 nm CMOS | SG13G2 (130 nm CMOS) |
| Supplies | 4 V driver, 1.2 V predriver | 4.0 V driver (vhv), 1.2 V for everything else, both within 5% |
| Devices | thin-oxide switches rated 1.2 V under thick-gate cascodes rated 3.3 V | sg13_lv switching pair (1.32 V) under an sg13_hv cascode (3.63 V) |
| Load | 50 ohm load resistors, 70 mA tail | 45 ohm rppd back termination to vhv on each arm, 25 main slices of 1.75 mA (44 mA) |
| Swing | 2.5 Vpp single-ended (5 Vppd) | 2.03 Vppd at the modulator at slow, FFE off |
| Rate | 5 Gb/s (10 Gb/s shown) | 0.8 Gb/s, 1.0 Gb/s as a stretch |
| Equalisation | none | post-cursor FFE, 10 slices of 1.75 mA, 0 to 7.3 dB in 10 steps |
| Clock | full-rate data from a source | half-rate mux on a 400 MHz clock, with a trained duty-cycle corrector |
| Power | 308 mW | 221 mW at typical (lane; the logic's share is given below) |

We changed these for the following reasons.

- **Supply split.** The stack needs 4.0 V to place a 2 Vppd swing above a tail, a switching pair and a cascode. Everything else runs at 1.2 V in sg13_lv devices, and only the output stage, the vb divider, the C2 level shifters and the pads see vhv.
- **Device ratings and the stack.** The kit rates sg13_lv at 1.32 V and sg13_hv at 3.63 V between any two terminals. The cascode gate VG is held at DC by R1 (175 kohm) from the drain and R2 (24 kohm) from vb, so it follows 0.12 of the drain swing, and at high frequency by C2 and the cascode's Cgd against 6.9 pF of cap_cmim. When an arm rises toward vhv, VG and the lv drain rise with it, so the hv device never holds the whole step. With 4.2 V and 0.3 V of overshoot, the hv drain-source stays under 3.63 V only while the lv drain is above 0.87 V, and the lv drain-source stays under 1.32 V only while that drain is less than 1.32 V above the tail. The stress bench measures every device at every corner (rows lv_stress and hv_stress). The ratings hold with these supply ramps. vhv may come up first, with vdd absent, and must rise over 2 us or longer. A faster ramp is outside the device ratings, and a 20 ns ramp took the bias replica's cascode to 3.99 V at tt. While vhv is up, vdd must fall over 1 us or longer, with drv_en taken low first. A 100 ns fall takes the switching pair's gate-drain above 1.32 V. rst must fall slowly as well (`doc/ports.md`, Supplies and levels).
- **Back termination.** The 65 nm design drove the modulator's 45 ohm through 50 ohm loads for a 5 Vppd swing. Kamrail must show 12 dB of return loss at the pad, so each arm is back-terminated in 45 ohm of rppd and sees 22.5 ohm. The main tap's 44 mA then gives 1.0 V an arm and 2.0 Vppd, which meets the 1.6 Vppd row with room for the rppd and current spreads.
- **C2 range.** C2 is a 3-bit bank of 50 fF cap_cmim units (1, 2 and 4 units a side, 0 to 350 fF), switched at VG by hv NMOS devices that a level shifter drives between a threshold under vb and vhv, with an rhigh bleed on each off plate so that a write moves no charge onto VG. Each code step adds 50 fF beside the cascodes' own Cgd, which lifts VG further on each rising output and moves stress from the cascode to the switching pair. The cascode keeps its margin at every code, and the switching pair is the tighter device, so the register resets to code 0 (`doc/registers.md`).
- **Rate.** The specification asks for 0.8 Gb/s, against 5 Gb/s in 65 nm. It lets a half-rate CML mux run from a 400 MHz clock and the serialiser run in RTL at 200 MHz, and it leaves the 44 mA stage with 1.2 pF at each pad an open eye through the trace at every corner. The same lane runs error-free at 1.0 Gb/s at every corner (`make lane-1g0`).
- **FFE and duty correction.** The trace loses 4 dB at 400 MHz, so a post-cursor tap of up to 10 slices (7.3 dB) is added, with its code chosen by the logic on the model. The half-rate mux maps the clock's duty error straight onto even and odd UIs, so a 6-bit trim on the clock path is trained by a chopped comparator loop in the RTL before the driver is enabled.

## Results

Every figure is from the clean-clone `make test` run of commit 5a5b711 (both configurations), with the drawn stage simulated from its extraction and every other block from its schematic, unless the row says otherwise. ngspice devices are silent in transient, so error counts say how many bits were simulated and prove no low error rate.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| Bit errors in 127 bits of PRBS7 at 0.8 Gb/s, input duty 50% / -8% / +8% | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | lane, schematic and extracted stage |
| Eye height at the modulator | at least 0.9 Vppd at slow | 1.48 | 1.58 | 1.38 | lane |
| Eye width at the modulator | at least 0.70 UI at slow | 0.97 | 0.97 | 0.97 | lane |
| Low-frequency swing, FFE off | at least 1.6 Vppd at slow | | 2.03 | | swing deck |
| Peak sg13_lv voltage, any device | at most 1.32 V | 1.3070 | 1.2701 | 1.3143 | stress bench |
| Peak sg13_hv voltage, any device | at most 3.63 V | 3.231 | 3.084 | 3.367 | stress bench |
| Peak junction voltage, reported | | 4.16 | 3.99 | 4.38 | stress bench |
| Return loss at the pad, 10 to 800 MHz, driver on and off | at least 12 dB | 18.5 | 17.3 | 18.4 | rl deck |
| Return loss of the stage alone with its pads | at least 12 dB | 18.4 | 17.4 | 18.3 | stage_rl, extracted stage |
| De-emphasis at code 0 / highest code / monotonic steps | within 0.5 dB / at least 6 dB / at least 8 | 0.00 / 7.33 / 10 | 0.03 / 7.29 / 10 | -0.01 / 7.34 / 10 | ffe deck |
| Even/odd after trim, -8% / +8% input duty, FFE at its reset value 0 | at most 40 ps | 22.6 / 10.1 | 14.1 / 8.7 | 3.9 / 5.4 | lane |
| Even/odd after a transistor trim search, +8%, 10 mismatch samples | at most 40 ps | 2.0 to 14.8 | | | dcc bench, schematic |
| Spread of the offset behind the chop swap / of the loop's zero, 25 mismatch samples at +8% | at most 1.40 / 1.58 LSB | | 0.86 / 1.51 | | mismatch bench, schematic |
| Sensor's zero against the crossings' zero, -8% / +8% | within 0.15 LSB | +0.093 / -0.095 | +0.003 / +0.016 | +0.090 / -0.089 | model bench, schematic and extracted stage |
| Model sensor's zero against the transistor sensor's, -8% / +8% | at most 0.15 LSB | 0.000 / 0.005 | 0.002 / 0.018 | 0.001 / 0.005 | model bench |
| Trim range below / above code 32 at ss_cold, ff_hot, ff_wcs, ss_bcs | 11.5% to 13.5% | 12.16 / 11.72, 12.73 / 12.23, 12.95 / 12.49, 12.36 / 11.89 | | | crossed bench, schematic |
| Half step at the four crossings | 0.35 to 0.65 LSB | 0.510, 0.475, 0.480, 0.479 | | | crossed bench, schematic |
| clkbuf swing at the four crossings | at least 0.55 V | 0.720, 0.603, 0.783, 0.579 | | | crossed bench, schematic |
| Total power, trained FFE code 2, lane | at most 400 mW at tt | 224 | 211 | 237 | lane |
| Model eye height | at least 0.9 Vppd at slow | 1.50 | 1.59 | 1.41 | model |
| Model even/odd after training, -8% / +8% | at most 40 ps | 13.0 / 13.2 | 5.1 / 5.6 | 5.4 / 3.3 | model |
| Model against lane, eye height | at most 20% | 1.2% | 0.7% | 1.9% | model and lane |
| Model eye at 1e-12, height / width, noise and jitter from .noise runs | reported | 1.445 Vppd / 0.955 UI | 1.535 Vppd / 0.956 UI | 1.357 Vppd / 0.953 UI | model, an estimate (fast from the lane's model run) |
| Logic bench failures, cases, flagged time-outs, unknowns after reset | 0, at least 6, at least 2, 0 | 0, 12, 3, 0 | | | RTL and model |
| Bit errors in 127 bits at 1.0 Gb/s (stretch) | 0 at tt | 0 (FFE 3, eye 1.40 Vppd) | | | lane |
| DRC errors, LVS of drv_stage | 0, match | 0, match | | | layout |
| Logic setup slack at the slow / fast Liberty, 5% derate | at least 0 ns | 0.648 / 1.604 | | | flow bench, routed logic |
| Logic hold slack at the slow / fast Liberty, 5% derate | at least 0 ns | 0.227 / 0.067 | | | flow bench, routed logic |
| Routing violations, DRC and antenna | 0 | 0 | | | flow bench, routed logic |

The lv stress row is met at every corner, 5.7 mV inside the limit at fast, since vss shields in the drawn stage took en_main's coupling to enb_main from 31 fF to 1.3 fF (`doc/failures/enable_kick.md`). The stress bench also steps the DCC code from kit flip-flops as the loop does, and dcc_adjust's code inputs and code inverter outputs carry 20 fF, so its code inverters read at most 1.287 V at fast in this run, where they read 1.377 V in `signoff sim` of the stress bench on commit e9740ff, schematic blocks (`doc/failures/dcc_code_kick.md`). The comparator and sensor were sized for mismatch, and dcc_adjust's pairs enlarged, so the mismatch bench's spreads at slow fell from 6.27 and 3.94 LSB to 0.86 and 1.30 LSB (`doc/dcc_loop.md`). The code loads' capacitors take mismatch numbers of their own, so the devices behind them draw other numbers than in that run. The run of 5a5b711 gives 0.86 and 1.51 LSB, and `signoff sim signoff/kamrail.toml mismatch --corner slow` on the schematic of that tree with the same loads as ideal capacitors, which draw nothing, gave 1.304 LSB, so the change is the draw and not the circuit.

## Even/odd budget

The even/odd after the trim is budgeted in Kamrail architecture (Clocking and duty correction) as fixed lines, which are added, and three-sigma lines, which are root-sum-squared, against the 40 ps row. The table sets each line's measured figure in ps beside its budget at each corner, and each cell names its run folder. A fixed line gives the worst of the runs at -8% and +8% with its sign, and a three-sigma line gives |mean| + 3 sigma of its samples. The last column takes each line's largest figure over the corners, so its total may add lines of different corners. The clock path's 8.5 ps is the clkbuf and sensor resistor line (8 ps) and the comparator and ripple line (3 ps) root-sum-squared.

- **Rounding, sensor's zero, drv_en step.** These come from the model bench. The rounding is the drv_en-low duty table's even/odd, (2 duty - 1) period, at the trained code. The sensor's zero is sensor_zero_offset_lsb at the table's step a code, and the drv_en step is the drv_en-high less the drv_en-low duty at the trained code.
- **Lane against the model.** The lane's signed even/odd fitted over its PRBS crossings less the model's signed even/odd at the code that the lane's own model run trained. The lane prints both ("printed" in the cell). For a lane run made before it printed them, the generator computes both from the run's files and says "computed".
- **Clock path under mismatch.** Each dcc sample's high_minus_low_ps (drv_en high) less its own rounding, the table's even/odd at the trim less that at the zero S/4 + 0.75 of its four trips, with the model bench's table at the same corner and input duty error. The trips place the zero within 0.25 LSB either way, which adds about 2.9 ps at one sigma, and the mean holds the drv_en step and the sensor's zero, which the fixed lines count as well.
- **Mux and predriver, lane with mismatch.** The main path's clock-edge even/odd in the summary of `make mux-skew`, and the worst and mean + 3 sigma of even_odd_ps in the lane mismatch run's summary.

The table is the output of `make evenodd-budget` on the clean-clone CI run of commit 4bcdadc (`build/signoff/kamrail`, schematic blocks with the extracted drv_stage), the `make dcc-100` run at typical and +8% of commit 28c4b4f (`build/signoff/dcc_100_tt_p8`, schematic; the clock path is the same in both), whose samples 1 to 10 are the ten of CI, and `make mux-skew` on commit 722e268 (`build/signoff/mux_skew`, the same circuits). The dcc-100 runs at slow are not on this machine, so the clock path has no figure at slow or fast. The table was not generated again after dcc_adjust's code loads were added (commit b1ad81a), whose capacitors change the mismatch draws of the dcc samples. In the clean-clone run of 5a5b711 the lane's PRBS fit less the model's signed even/odd at -8% is +4.7, +4.7 and +5.8 ps at tt, slow and fast. The lane's signed figures are printed by the lane itself.

| Line | Kind | Budget | tt | slow | fast | Worst corner |
|---|---|---|---|---|---|---|
| Loop's rounding, trained code against the crossings' zero | fixed | 15.0 | -11.4 (+8%, code 9, -0.57 LSB, kamrail/model/tt_duty_error_0.08) | -4.3 (+8%, code 8, -0.23 LSB, kamrail/model/slow_duty_error_0.08) | -6.1 (-8%, code 54, -0.30 LSB, kamrail/model/fast_duty_error_-0.08) | -11.4 (tt) |
| Sensor's zero against the crossings' zero | fixed | 3.0 | +1.9 (-8%, +0.092 LSB, kamrail/model/tt_duty_error_-0.08) | +0.3 (+8%, +0.015 LSB, kamrail/model/slow_duty_error_0.08) | +1.8 (-8%, +0.090 LSB, kamrail/model/fast_duty_error_-0.08) | +1.9 (tt) |
| drv_en raised after training | fixed | 4.0 | +2.7 (-8%, code 55, kamrail/model/tt_duty_error_-0.08) | +1.5 (-8%, code 56, kamrail/model/slow_duty_error_-0.08) | -1.6 (+8%, code 10, kamrail/model/fast_duty_error_0.08) | +2.7 (tt) |
| Lane against the model at the trained code | fixed | 5.0 | +4.1 (-8%, code 55, printed, kamrail/lane/tt_duty_error_-0.08) | +4.4 (-8%, code 56, printed, kamrail/lane/slow_duty_error_-0.08) | +5.5 (-8%, code 54, printed, kamrail/lane/fast_duty_error_-0.08) | +5.5 (fast) |
| Clock path under mismatch, each sample's rounding taken out | 3 sigma | 8.5 | 19.9 (+8%, 100 samples, mean -3.65, sigma 5.41, dcc_100_tt_p8/dcc); 14.8 (+8%, 10 samples, mean -2.75, sigma 4.02, kamrail/dcc) | not run | not run | 19.9 (tt) |
| Mux and predriver skew under mismatch | 3 sigma | 5.0 | not run | 10.6 (10 samples, main path, mean -0.77, sigma 3.26, mux_skew) | not run | 10.6 (slow) |
| Total, fixed lines added, 3 sigma lines root-sum-squared (limit 40) | | 27 + 9.9 = 36.9 | at least 20.0 + 19.9 = 39.9, without mux and predriver | at least 10.4 + 10.6 = 20.9, without clock path | at least 15.0 + 0.0 = 15.0, without clock path, mux and predriver | 21.5 + 22.5 = 44.0 |
| Lane with mismatch samples, even_odd_ps | worst, mean + 3 sigma | 40.0 | not run | not run | not run | not run |

- kamrail: build/signoff/kamrail
- dcc_100_tt_p8: build/signoff/dcc_100_tt_p8
- build/signoff/dcc_100_slow_p8: not run
- build/signoff/dcc_100_slow_m8: not run
- mux_skew: build/signoff/mux_skew
- lane_mismatch: build/signoff/lane_mismatch
- lane_mismatch holds no summary.md, so the lane with mismatch is not run

The budget does not close. The fixed lines add to 21.5 ps of their 27 ps, with the lane against the model at +5.5 ps at fast and -8% against its 5 ps. The clock path under mismatch gives 19.9 ps at typical against 8.5 ps and the mux and predrivers 10.6 ps at slow against 5 ps, so the worst-corner total is 44.0 ps (`signoff/pending`, evenodd_budget, even_odd_model_lane, mux_skew_mismatch). The model's skew term (-0.96 to +0.04 ps) lies in no line.

The row itself is judged on the whole lane with mismatch. `make lane-mismatch` on commit a3f1a91 ran 10 samples at slow at each of -8% and +8%, each trained on its own model (`doc/lane.md`, Runs with mismatch). Its target wrote no summary, because the lane deck of sample 9 at +8% failed its operating point with KLU, so the generator prints "not run" in the last row. The lane bench now reruns such a deck without KLU. Read from the sample logs, with that sample's rerun, the row's figure gives a worst of 25.11 ps and a mean plus three sigma of 35.10 ps at -8%, and 19.55 ps and 27.95 ps at +8%, with no bit errors, inside the 40 ps although the budget's lines add to more. The budget's lines are worst cases taken at different corners and settings, and the lane's samples are ten.

At typical and +8% the model bench trained code 9 and the lane's own model run code 10, because the lane leaves out the zero deck, so its mean table keeps the sweep's readings at codes 9 and 10, 0.15 mV below the settled ones, and the half-high searches trip at 9 in place of 8. At code 10 the rounding would read +8.5 ps.

## Reflection and swing budget

`python3 -m kamrail.budget` computes the return loss of one arm seen from the 45 ohm line, the termination in parallel with the pad's capacitance, as a scikit-rf one-port over 10 to 800 MHz, and the low-frequency swing from the main tap's current and the arm's load. The pad capacitance is the sum of the ESD diodes at the pad's bias (216 fF), the pad (80 fF), the run to the pad (20 fF), the stage's extracted wiring (200 fF to vss, vhv and VG, and the 62 fF coupling to the other arm counted twice in the odd mode), 35 cascode drains (about 15 fF each) and the C2 bank at code 0 with R1 (50 fF), 1.22 pF in all. The termination follows rppd's sheet resistance (260, 286 and 234 ohm/sq at tt, slow and fast). The swing takes 25 slices of 1.75 mA with 5% of mirror error against the corner and 5% of trace loss.

| Corner | Termination | Budget return loss | rl deck | stage_rl | Budget swing, FFE off | swing deck |
|---|---|---|---|---|---|---|
| tt | 45.0 ohm | 17.3 dB | 18.5 dB | 18.4 dB | 1.87 Vppd | |
| slow | 49.5 ohm | 16.5 dB | 17.3 dB | 17.4 dB | 1.86 Vppd | 2.03 Vppd |
| fast | 40.5 ohm | 17.1 dB | 18.4 dB | 18.3 dB | 1.86 Vppd | |

The budget reads 0.8 to 1.3 dB below the benches. It lumps every capacitance at the pad at its largest value. The swing deck reads 2.03 Vppd at slow against a budget of 1.86 Vppd, because the slice current measured 1.776 mA there, 1.5% high, where the budget allows 5% low. With the measured current the budget gives 1.99 Vppd.

## Power

The lane's power row counts both supplies over the checked bits with the trained FFE code (2 at every corner): 224 mW at tt, 211 mW at slow and 237 mW at fast in the clean-clone run of 5a5b711. vhv feeds the die and the modulator's terminations, so the drive current is counted once, at 4.0 V. The lane stands kit flip-flops and tie cells in for the logic and leaves them out, so the logic's power is taken from the flow's report (`doc/flow.md`): 5.9 mW in the runs of b84b1e2 and 5a5b711 (3.7 mW with the slow Liberty and 5.6 mW with the fast in an earlier run), at the flow's default switching activity. The total at typical is then about 230 mW against the 400 mW row. The logic's figure is above the 2 mW that the plan allowed, about half of it in the flip-flops' internal power and a quarter in the clock tree.

## Plots

| Plot | Made by | From |
|---|---|---|
| `img/channel_loss.png` | `python3 -m kamrail.channel --plot` | ngspice ac of the trace deck |
| `img/eye_tt.png` | `make eye` | lane, schematic blocks and the extracted stage |
| `img/eye_slow.png` | `make eye EYE_CORNER=slow` | lane, schematic blocks and the extracted stage, made before the limiter sensor and the DAC loop and not redrawn |
| `img/bathtub_slow.png` | `make bathtub` | the model's statistical eye at slow, an estimate with the noise and jitter of its own .noise runs, parameters from the schematic blocks and the extracted stage |
| `img/training_tt.png` | `make training-plot` | the model at tt with +8% and -8% input duty error |
| `img/drv_stage_layout.png` | `make layout-plot` | the drawn stage's GDS |

At 1e-12 the bathtub at slow is 0.955 UI (1194 ps) wide at 0 V and the eye 1.534 Vppd high, with 0.285 mV rms of noise at the modulator, 0.71 ps rms of random jitter and 0.31 ps of deterministic jitter from the residual even/odd. The channel plot was made when the trace model last changed, which CI checks by rebuilding the trace deck. The eye at slow was made before the limiter sensor and the DAC loop. The others were made in earlier rounds, before the mismatch sizing of the sensor, comparator and dcc_adjust: the eye at tt from `signoff sim` of the lane at tt, which is what `make eye` runs, the bathtub and the training trace by their make targets.

![Channel loss](img/channel_loss.png)

![Eye at typical](img/eye_tt.png)

![Eye at slow](img/eye_slow.png)

![Bathtub at slow](img/bathtub_slow.png)

![Training](img/training_tt.png)

![Layout](img/drv_stage_layout.png)

## Verification

| Bench | Configuration | What it runs | Runs in CI | CPU a run |
|---|---|---|---|---|
| lane | kamrail | characterisation, model, training in Icarus, then the whole transistor lane with 127 PRBS7 bits and a 1010 segment | 10 | 285 to 489 s |
| model | kamrail | characterisation, model and training, the model's eye, even/odd, sensor zeros and rate estimate | 8 | 119 to 163 s |
| stress | kamrail | peak terminal and junction voltages of every device over the lane's PRBS run (20 ps step), the CMOS cells' case (4 ps) with the stage's enable wiring, the DCC code steps (2 ps) and four driver-end cases | 3 | 589 to 605 s |
| dcc | kamrail | clock path, sensor and comparator on transistors, the trim search by bisection, 10 mismatch samples at +8% | 10 | 98 to 121 s |
| mismatch | kamrail | offset behind the chop swap and shift of the loop's zero over 25 mismatch samples at slow, with each block's share | 1 | 519 s |
| rl | kamrail | return loss at the pads, driver on and off | 3 | 11 s |
| ffe | kamrail | de-emphasis at codes 0 to 10 into the modulator | 3 | 168 s |
| swing | kamrail | 64 ones and 64 zeros with FFE off, slice current | 1 | 41 s |
| logic | kamrail | self-checking bench of the RTL around the model, reset test | 1 | 43 s |
| flow | kamrail | the logic through the stock OpenROAD flow, slack at slow and fast, routing violations | 1 | 229 s |
| stage_rl | drv_stage | return loss of the extracted stage alone with its pads | 3 | 8 s |
| crossed | kamrail | clock path and sensor at the four crossed corners: trim range, half step, clkbuf swing | 1 | 333 s |

The CPU figures of the command benches are from the clean-clone `make test` run of commit 5a5b711. The deck benches (rl, ffe, swing, stage_rl) print no CPU figure and were timed once each at tt on a busy machine in an earlier round. The whole `.ci/run` of 5a5b711 took 28 minutes on 8 cores and 156 CPU minutes, against the aims of 30 minutes and 110 CPU minutes, and the command benches printed 148 CPU minutes of it, the fault reruns of command benches included (`kamrail/cpu_report.py`). The stress bench's code-step case takes about 115 CPU s a corner. The run of 4bcdadc took 32 minutes and 170 CPU minutes, that of b84b1e2 27 minutes and 138 and that of f2811e6 44 minutes and 280 (`signoff/pending`, ci_time). The same benches have differed by about a fifth between runs on this machine, so the runs compare only roughly.

Longer sweeps are make targets outside CI. `make lane-1g0` ran the lane at 1.0 Gb/s at every corner with no bit errors in an earlier round (`doc/lane.md`). `make dcc-100` on the design before the mismatch sizing timed out in 13 of 100 samples at typical and 32 at slow at +8% input duty, because the offset that chop moves left one search without a trip. On the sized design every sample trained at all three settings, 100 at typical and +8%, 100 at slow and +8% and 30 at slow and -8%, with 2 to 11 codes of trip margin (`doc/dcc_loop.md`). `make mux-skew` ran 10 mismatch samples of the muxes and predrivers at slow: the main path's clock-edge even/odd has a mean of -0.78 ps and a standard deviation of 3.25 ps, 10.5 ps at mean plus three sigma against the 5 ps of the even/odd budget (`signoff/pending`, mux_skew_mismatch).
