# Kamrail

Kamrail is a 0.8 Gb/s NRZ transmitter for the electrical side of a short-reach optical module, on IHP SG13G2. It takes an 8-bit word at 100 MHz and drives a differential current into the two arms of a Mach-Zehnder modulator. Its output stage is the stacked cascode driver with drain-gate capacitive feedback of "A 5 VPP Differential Output Swing MZI Driver Amplifier in 65 nm CMOS for Optoelectronic Applications" (Section III), moved to SG13G2 with a thin-oxide sg13_lv switching pair under an sg13_hv cascode and run from 4.0 V. A segmented post-cursor FFE tap and a duty-cycle corrector are added. The logic trains the corrector's code and picks the FFE code on a real-number model whose parameters come from transistor runs at the same corner, and the transistor lane then runs with those codes.

```
 word[7:0] @100 MHz
      |
 [logic: 8:4 serializer, PRBS7/31, registers, sequencer, DCC loop]      clk200, clk100 from clkdiv
      | d[3:0] @200 Mb/s
 [ser42: CMOS 4:2] -- main even/odd, post even/odd @400 Mb/s
      |                         |
 [mux21 main]              [mux21 post]          CML 2:1, clk400 from clkbuf
      |                         |
 [predrv m=25]             [predrv m=10]         two CML stages
      |                         |
 [drv_stage, drawn: 25 main + 10 post slices, sg13_lv under sg13_hv, rppd 45 ohm, R1 R2, C2 bank]   VHV = 4.0 V
 [drv_ctrl: enables, C2 level shifters, vdd-absent pull-down, decoupling]
      |
 [txpad x2: ESD, pad] -- 1 nH -- coupled 45 ohm trace, 4 dB at 400 MHz -- 45 ohm to VHV, 150 fF

 clock: 400 MHz CML -> [dcc_adjust: 6-bit trim] -> [clkbuf] -> muxes, [clkdiv] -> clk400c, clk200, clk100
 sensor: clkbuf outputs -> [duty_sense] -> [strongarm on clk100] -> DCC loop
 bias: iref 100 uA -> [bias] -> vbn_clk (always on), vbn_data and vbn_drv (drv_en), vb from VHV
```

## Results

Every figure below comes from the `signoff run` of `make test` on a clean clone of this tree on 8 cores, unless the row names another run. The output stage drv_stage is drawn, and every lane, swing, stress, rl and ffe run simulates its extracted netlist (Magic, capacitance only, with parallel fingers merged, `doc/layout.md`); the other blocks are simulated from their schematics, and the From column says which. The lane runs every block as transistors in ngspice 45 and carries 216 bits from the logic itself (127 PRBS7 bits checked, then a 1010 segment) through pads, bond wires and the trace. Before each lane run the same script characterises the blocks on transistors at that corner and input duty error, trains the RTL around the model in Icarus, and hands the trained DCC code and the FFE code with the largest model eye to the lane (C2 stays at its reset value, 0). The runs at -8% and +8% input duty error judge even/odd alone, so their characterisation takes no pulse responses, the logic sweeps no FFE code, and the lane runs at the FFE register's reset value, 0. ngspice devices are silent in transient, so these runs carry no noise or random jitter, and 127 error-free bits prove no low error rate.

| Row | Limit | tt | slow | fast | From | Status |
|---|---|---|---|---|---|---|
| Bit errors, 127 PRBS7 bits at 0.8 Gb/s (50%, -8%, +8% input duty) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, extracted stage | met |
| Eye height at the modulator | at least 0.9 Vppd at slow | 1.48 | 1.58 | 1.38 | schematic, extracted stage | met at slow |
| Eye width at the modulator (at 0 V) | at least 0.70 UI at slow | 0.97 | 0.97 | 0.97 | schematic, extracted stage | met at slow |
| Low-frequency swing, FFE off (swing deck) | at least 1.6 Vppd at slow | | 2.03 | | schematic, extracted stage | met |
| Slice current (swing deck) | within 5% of 1.75 mA (plan) | | 1.776 mA | | schematic, extracted stage | met |
| Even/odd after trim, -8% / +8% input duty (FFE at its reset value, 0) | at most 40 ps | 22.6 / 10.1 | 14.1 / 8.7 | 3.9 / 5.4 | schematic, extracted stage | met |
| Even/odd after a transistor trim search, +8%, 10 mismatch samples (dcc bench) | at most 40 ps | 2.0 to 14.8 | | | schematic | met |
| Even/odd of the whole lane, 10 mismatch samples each trained on its own model, -8% / +8%: worst, mean + 3 sigma (`make lane-mismatch`, commit a3f1a91, outside CI) | at most 40 ps | | 25.1 / 19.6, 35.1 / 27.9 | | schematic, extracted stage | met; one sample's lane deck lost its operating point with KLU in the target and ran again without it (`doc/lane.md`) |
| Spread of the offset behind the chop swap / of the loop's zero, 25 mismatch samples at +8% (mismatch bench, project's rows) | at most 1.40 / 1.58 LSB | | 0.86 / 1.51 LSB | | schematic | met |
| Sensor's zero against the crossings' zero, -8% / +8% (model bench, project's row) | within 0.15 LSB | +0.093 / -0.095 | +0.003 / +0.016 | +0.090 / -0.089 | schematic, extracted stage | met |
| Model sensor's zero against the transistor sensor's, -8% / +8% (model bench, project's row) | at most 0.15 LSB | 0.000 / 0.005 | 0.002 / 0.018 | 0.001 / 0.005 | model and schematic | met |
| Trained DCC code, -8% / 50% / +8% (model bench) | | 55 / 32 / 9 | 56 / 32 / 8 | 54 / 32 / 10 | model | |
| Total power, trained FFE code 2 | at most 400 mW at tt | 224 mW | 211 mW | 237 mW | schematic, extracted stage | met |
| Peak sg13_lv terminal voltage, every device (stress bench) | at most 1.32 V | 1.3070 | 1.2701 | 1.3143 | schematic, extracted stage | met |
| Peak sg13_hv terminal voltage, every device (stress bench) | at most 3.63 V | 3.231 | 3.084 | 3.367 | schematic, extracted stage | met |
| Peak junction voltage, every device (stress bench) | reported | 4.16 | 3.99 | 4.38 | schematic, extracted stage | reported (ESD diode to vss at the pad) |
| Differential return loss at the pads, 10 to 800 MHz, driver on and off (rl deck) | at least 12 dB | 18.5 dB | 17.3 dB | 18.4 dB | schematic, extracted stage | met |
| Return loss of the extracted stage alone with its pads, driver on (stage_rl, `signoff/drv_stage.toml`) | at least 12 dB | 18.4 dB | 17.4 dB | 18.3 dB | extracted stage | met |
| DRC (kit's KLayout deck) and LVS (Magic, netgen) of drv_stage | 0 errors, match | 0, match | | | layout | met |
| De-emphasis at FFE code 0 / code 10, monotonic steps (ffe deck) | within 0.5 dB / at least 6 dB / at least 8 | 0.00 / 7.33 / 10 | 0.03 / 7.29 / 10 | -0.01 / 7.34 / 10 | schematic, extracted stage | met |
| Model eye height, PRBS7, FFE swept 0 to 10 | at least 0.9 Vppd at slow | 1.50 | 1.59 | 1.41 | model | met at slow |
| Model even/odd after training, -8% / +8% | at most 40 ps | 13.0 / 13.2 | 5.1 / 5.6 | 5.4 / 3.3 | model | met |
| Model against lane, eye height | at most 20% | 1.2% | 0.7% | 1.9% | model and lane | met |
| Model eye at 1e-12, height / width, noise and jitter from .noise runs (estimate) | printed | 1.445 Vppd / 0.955 UI | 1.535 Vppd / 0.956 UI | 1.357 Vppd / 0.953 UI | model (lane runs at fast) | an estimate |
| Noise at the modulator / random jitter at the mux clock (.noise runs) | printed | 0.43 mV / 0.49 ps | 0.29 mV / 0.54 ps | 0.44 mV / 0.45 ps | schematic, extracted stage | used by the estimate |
| Logic bench: failures, cases, time-outs flagged, unknowns after reset | 0, at least 6, at least 2, 0 | 0, 12, 3, 0 | | | RTL and model | met |
| Bit errors at 1.0 Gb/s (stretch) | 0 at tt | 0 (FFE 3, eye 1.40 Vppd) | | | schematic, extracted stage | met |
| Logic through the stock OpenROAD flow: setup slack slow / fast, hold slack slow / fast, routing violations (flow bench, 5% derate) | no negative slack, 0 | 0.648 / 1.604 ns, 0.227 / 0.067 ns, 0 | | | routed logic | met |
| Logic power (flow's report, default activity) | added to the lane's power | 5.9 mW | | | routed logic | 230 mW in all at tt |
| Crossed corners: trim range below / above code 32 (crossed bench, project's rows) | 11.5% to 13.5% | ss_cold 12.16 / 11.72, ff_hot 12.73 / 12.23, ff_wcs 12.95 / 12.49, ss_bcs 12.36 / 11.89 | | | schematic | met |
| Crossed corners: half step (crossed bench) | 0.35 to 0.65 LSB | ss_cold 0.510, ff_hot 0.475, ff_wcs 0.480, ss_bcs 0.479 | | | schematic | met |
| Crossed corners: clkbuf swing, smaller side (crossed bench) | at least 0.55 V | ss_cold 0.720, ff_hot 0.603, ff_wcs 0.783, ss_bcs 0.579 | | | schematic | met |
| CPU of a lane run at 0.8 Gb/s (plan 480 s), 0% / +-8% | | 356 / 313 to 314 s | 431 / 285 to 489 s | 374 / 334 to 337 s | | within the plan but at slow and +8% |
| CPU of a model run (plan 120 s), 0% / +-8% | | 135 / 154 to 163 s | 119 / 148 to 150 s | 145 to 154 s (+-8% only) | | over the plan but at slow and 0% |
| CPU of a stress run (plan 250 s) | | 605 s | 594 s | 589 s | | over the plan |
| CPU of a dcc sample (plan 150 s) | | 98 to 121 s | | | | within the plan |
| CPU of the crossed bench (plan about 600 s) | | 333 s | | | | within the plan |
| CPU of the flow bench (plan 600 s) | | 229 s | | | | within the plan |
| CPU of the mismatch bench (at most 600 s) | | | 519 s | | | within the aim |

The figures are from the clean-clone `.ci/run` of commit 5a5b711, which was green (drv_stage SIGNOFF PASS, kamrail SIGNOFF PASS, every fault caught, 1185 unit tests passed). The later commits change documents and, in 3e707e6, merge helpers of the stress bench with byte-identical decks. A second clean-clone `.ci/run`, of 9b84e10, was green with every figure of its report equal to those of 5a5b711, in 30 minutes and 171 CPU minutes, beside a `make setup eye` run on another clone for its first 10 minutes. A clean-clone `.ci/run` of 66c85c5, whose only change to a circuit file is a comment in clkdiv, was green too, and every figure of its report equals the table's. It took 60 minutes and 329 CPU minutes alone on this machine, with its benches at 312, because each deck ran about twice as long as before: a model run took 277 to 375 CPU s against 119 to 163 s in the run of 5a5b711. Against the run of 4bcdadc, dcc_adjust carries 20 fF on each code input and each code inverter output, with wider inverters in its upper bits, and the stress bench has a case that steps the DCC code (`doc/failures/dcc_code_kick.md`). The stress figures are those of the run before but for 0.5 mV at tt and 0.2 mV at slow, and the lane's even/odd moved by up to 1.0 ps. The added capacitors take mismatch numbers of their own, so every device behind them in a mismatch run draws other numbers than before, and the dcc samples and the mismatch bench are new draws. The mismatch bench's sigma_z is 1.51 LSB against 1.30 in the run before. With the same loads as ideal capacitors, which draw nothing, `signoff sim signoff/kamrail.toml mismatch --corner slow` on the schematic of that tree gave 1.304 LSB, so the change is the draw and not the circuit. The whole `.ci/run` took 28 minutes and 156 CPU minutes (bash's `times`), against the aims of 30 minutes and 110 CPU minutes. The command benches printed 148 CPU minutes of it (`kamrail/cpu_report.py`): lane 59, stress 30, model 19, dcc 18, mismatch 9, crossed 6, flow 4, the two fault reruns 2.5 and logic 0.7. The code-step case takes about 115 CPU s a corner, 6 CPU minutes a run. The run of 4bcdadc took 32 minutes and 170 CPU minutes and that of b84b1e2 27 minutes and 138, and the same benches have differed by about a fifth between most runs on this machine and by about twice in the run of 66c85c5. The pending row ci_time gives what remains.

The lane and the model print even/odd signed (high phase less low phase), the lane also a fit over its PRBS crossings, the model's trained code and the crossings' zero, and `make evenodd-budget` sets each line of the even/odd budget beside its measured figure in the datasheet. The budget does not close with measured lines (`make evenodd-budget` on the clean-clone run of 4bcdadc and the dcc-100 and mux-skew runs it names, schematic blocks with the extracted stage): the clock path under mismatch (19.9 ps at typical against 8.5 ps), the muxes and predrivers under mismatch (10.6 ps at slow against 5 ps, four sizing attempts, each of those under 5.2 ps broke lv_stress at fast) and the lane against the model (+5.5 ps at fast and -8% against 5 ps) miss their lines (`signoff/pending`). The table was not generated again after dcc_adjust's code loads, and the run of 5a5b711 gives the lane against the model as +5.8 ps at fast and -8%. The row itself holds on the whole lane with mismatch, at most 35.1 ps at mean plus three sigma (`make lane-mismatch` on commit a3f1a91, schematic blocks with the extracted stage, `doc/lane.md`).

The four planted faults are caught: a logic that does not invert the decision under chop fails row logic_failures, a sensor whose chop gates take chop and its complement the wrong way round times the DCC loop out at slow, so drv_en stays low and row model_eye_height fails, back terminations drawn and entered with width and length swapped (about 110 ohm a side) fail row return_loss, and a Metal2 strap drawn on the switches' drains instead of their sources fails the stage's LVS.

Against the run before, the offset behind the chop swap and the spread of the loop's zero were sized for mismatch. The comparator has a static preamplifier ahead of a smaller clocked pair, the sensor's buffer pair and resistors are larger, and the sensor's bias follows a threshold, so the gain ahead of the swap no longer falls at slow. dcc_adjust's sharpening, ramp, output and loop amplifier pairs are larger, with replicas at one fifth of the ramp stage. The mismatch bench at slow gave sigma_v = 0.86 LSB and sigma_z = 1.30 LSB against the rows' 1.40 and 1.58 LSB, where the earlier design gave 6.27 and 3.94 LSB (`doc/dcc_loop.md`). The run of 5a5b711 draws other numbers and gives 0.86 and 1.51 LSB, within the bench's 14% precision of a sigma. The rows come from a censored fit of a 100-sample dcc run at slow on the earlier design, which predicted 27 of its 32 time-outs. On the sized design, `make dcc-100` trained every sample: 100 of 100 at typical and +8% (13 timed out before), 100 of 100 at slow and +8% (32 before) and 30 of 30 at slow and -8%, with trip margins of 2 to 11 codes, and its censored fits agree with the mismatch bench. The ten dcc samples of the run of 5a5b711 give 2.0 to 14.8 ps with 6 to 10 codes of trip margin in 98 to 121 CPU s each. TIMEOUT's floor is 7 (128 decisions), since the worst part within three sigma of the rows takes 65 decisions.

The lv stress row is met at every corner: 1.3070 V at tt, 1.2701 V at slow and 1.3143 V at fast, 5.7 mV inside the limit. The stress bench now steps the DCC code as the loop does, from kit flip-flops on clk200. Before each code input and code inverter output of dcc_adjust carried 20 fF, those inverters read 1.377 V at fast (`signoff sim` of the stress bench on commit e9740ff, schematic blocks). In the run of 5a5b711 they read at most 1.287 V (`doc/failures/dcc_code_kick.md`). The drawn stage now has vss shields between en_main, enb_main, the C2 switch buses and vb under the array, which took en_main's coupling to enb_main from 31 fF to 1.3 fF, so drv_en rising no longer kicks en_main 64 mV below vss (`doc/failures/enable_kick.md`). The stress bench's case of the CMOS cells carries the extracted stage's en_main and enb_main wiring, so both cases judge the same node. The comparator's hold pmos and output buffer, the next devices, were mended with its resizing, and the worst device at fast is now a ser42 output nmos in both cases (`doc/stress.md`). The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are run in CI by the crossed bench, whose trim range, half step and clkbuf swing rows are met at all four (`doc/crossed_corners.md`).

![Lane eye at typical](doc/img/eye_tt.png)

The eye is from a `signoff sim` run of the lane at typical with 50% input duty on commit 08e9a3f (`make setup eye` on a fresh clone), which is what `make eye` runs (schematic blocks and the extracted stage, trained codes, C2 at 0), drawn by `kamrail/eyeplot.py`. The training trace below is from `make training-plot`, the model at typical with +8% and -8% input duty error, whose parameters come from the schematic blocks and the extracted stage, run on commit ab7976b. The eye at slow and the model's bathtub are in the datasheet.

![DCC training at typical](doc/img/training_tt.png)

![The drawn output stage](doc/img/drv_stage_layout.png)

The drawn stage (850 um by 79.5 um) from its GDS, by `make layout-plot`: the side parts of each arm at the ends and the 35 slices between. Its floorplan, the output bus sizing (0.43 ohm from the pin to the farthest slice) and the merged extraction are in `doc/layout.md`.

The datasheet (`doc/datasheet.md`) sets Kamrail beside the 65 nm design, gives every row at every corner with the run it comes from, and carries the reflection and swing budget of `kamrail/budget.py`. `signoff/pending` lists the figures of the plan that the design misses or that are not run yet (the CPU of the lane, model and stress benches, the CI time, the mux and predriver skew under mismatch, the lane against the model and the even/odd budget, the crossed-corner case that stands in no row, the predriver and mux layouts, and a bench of the rst fall). The logic's flow is described in `doc/flow.md`. The block figures from the unit testbenches are in `doc/blocks.md`, the characterisation in `doc/characterisation.md`, the model in `doc/model.md`, the registers in `doc/registers.md`, the DCC loop and its transistor bench in `doc/dcc_loop.md`, and the trace's loss in `doc/img/channel_loss.png`.

## Tools

The project needs ngspice 45 with its shared library (libngspice), Icarus Verilog, Yosys with its built-in read_slang, KLayout with the kit's PCells, OpenROAD with the stock flow (ORFS) under `$FLOW_HOME`, Python 3 with numpy, scikit-rf, matplotlib and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Commands

On a fresh machine with the tools above on PATH and the kit under `$PDK_ROOT` (the Makefile takes `/opt/pdk` when it is not set), two commands cover a new user's needs. Each installs the Python packages first (`make setup`).

```
make setup eye     # the main job: builds the drawn stage, trains on the model and runs the lane at typical, eye in doc/img/eye_tt.png
make setup test    # the tests: everything that CI runs, ending in the verdicts, the pending list and the CPU of the benches
```

| Command | What it does |
|---|---|
| `make test` | builds and lints the RTL, rebuilds the trace deck, draws and extracts the output stage, runs the unit tests, then `signoff run` on both configurations (`signoff/drv_stage.toml`, then `signoff/kamrail.toml`) and prints `signoff/pending` |
| `make gds` | draws the output stage from `layout/drv_stage.py` into `build/layout/drv_stage.gds` |
| `make layout` | also extracts it with `signoff extract` and merges each device's parallel fingers into `build/layout/drv_stage.spice`, the netlist that every bench simulates |
| `make layout-plot` | draws the stage and its first two slices from the GDS into `doc/img/` |
| `make eye` | builds the drawn stage where it is missing or older than its script, trains on the model and runs the whole transistor lane at the typical corner, then draws its eye into `doc/img/eye_tt.png` |
| `make eye EYE_CORNER=slow` | the same at slow, into `doc/img/eye_slow.png` |
| `make bathtub` | runs the model bench at slow and draws the bathtub of its statistical eye into `doc/img/bathtub_slow.png` |
| `make flow` | runs the logic through the stock OpenROAD flow into `build/flow` and prints its slack, violations, power and cells |
| `make dcc-100`, `make dcc-fit`, `make lane-1g0` | the longer sweeps, outside CI: the dcc bench with mismatch samples at +8% at typical and at slow (100 each) and at -8% at slow (30), each with a table of every sample; the censored fit of zero and offset over those runs, with the time-outs it predicts; and the lane at 1.0 Gb/s at every corner (results in `doc/dcc_loop.md` and `doc/lane.md`) |
| `make mux-skew` | 10 mismatch samples at slow of the muxes and predrivers (`signoff/mux_skew.toml`, outside CI), and a summary of their even/odd skew |
| `make lane-mismatch` | the whole transistor lane with 10 mismatch samples at slow at -8% and at +8% input duty (`signoff/lane_mismatch.toml`, outside CI), each sample characterised and trained on its own model, a check that every deck drew the lane deck's numbers, and a summary of bit errors and even/odd against the 40 ps row |
| `make evenodd-budget` | the datasheet's even/odd budget table, each line measured at tt, slow and fast from given lane, model, dcc, mux-skew and lane-mismatch run folders |
| `make crossed-table` | regenerates `benches/crossed_table.txt`, the widest crossed corner's trim table at +15% input duty, for the logic bench's time-out case |
| `make training-plot` | runs the model bench at typical with +-8% input duty error and draws the DCC training trace into `doc/img/training_tt.png` |
| `make blocks CORNER=tt` | runs the unit testbenches of the blocks at one corner, logs in `build/unit/`; CORNER may also be one of the crossed corners ss_cold, ff_hot, ff_wcs, ss_bcs and ff_hot_high |
| `make c2-sweep` | runs the stress bench's driver end at every C2 code, FFE 0 and 10, at tt, slow and fast, and prints the C2 code with the most stress margin |
| `make stress-step` | runs the stress bench's short cases (the CMOS cells and the DCC code steps) at their step and at half of it at tt, slow and fast, and fails when halving moves a device's peak by more than 5 mV |

`.ci/run` installs make and patch where they are missing, checks the tools and that ngspice's shared library loads (the dcc bench drives it from Python), installs the Python packages with `make setup`, runs `make test` and then prints the CPU of the whole run (bash's `times`). Every target that simulates the lane's cells builds the drawn stage first where it is missing. A whole run took 44 minutes on 8 cores and 280 CPU minutes on the last clean clone.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `tx_lane.sp` only instantiates them |
| `layout/` | the output stage's layout script and the script that draws a GDS as a PNG |
| `benches/` | the trace (`channel.sp`, generated by `kamrail/channel.py`), the swing, rl, ffe and stage_rl decks, the logic, training and stream testbenches, unit benches in `unit/` |
| `flow/` | the stock OpenROAD flow's configuration, SDC and run script for the logic |
| `rtl/` | synthesisable SystemVerilog: ser84, prbs, regs, dcc_loop, sequencer and the top tx_logic |
| `model/` | the real-number model, one SystemVerilog module for each analog block |
| `kamrail/` | the lane, model, logic, stress, dcc, mismatch and crossed benches, the censored fit of the dcc runs, the mux skew post script, the .noise runs of the rate estimate, the rl and ffe post scripts, the flow bench, the CPU report of a signoff run, the reflection and swing budget, the finger merge of the extraction, the characterisation, the rate estimate, the measurements, the stimulus, the trace model and the plots |
| `signoff/` | the two configurations of CI (the lane's and the drawn stage's), the mux skew run's configuration, the locked limits and the pending list |
| `doc/` | the datasheet, block ports and figures, the drawn stage, the logic flow, registers, the DCC loop, the model, the characterisation, device stress, the crossed corners, design review findings and notes on design failures |
| `tests/` | unit tests of the measurements, the characterisation, the rate estimate, the model, the logic bench, the PRBS and the trace; own inputs in `cases/`, planted faults in `faults/` |
