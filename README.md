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

Every figure below comes from the `signoff run` of `make test` on a clean clone of this tree on 8 cores, unless the row names another run. The output stage drv_stage is drawn, and every lane, swing, stress, rl and ffe run simulates its extracted netlist (Magic, capacitance only, with parallel fingers merged, `doc/layout.md`); the other blocks are simulated from their schematics, and the From column says which. The lane runs every block as transistors in ngspice 45 and carries 216 bits from the logic itself (127 PRBS7 bits checked, then a 1010 segment) through pads, bond wires and the trace. Before each lane run the same script characterises the blocks on transistors at that corner and input duty error, trains the RTL around the model in Icarus, and hands the trained DCC code and the FFE code with the largest model eye to the lane (C2 stays at its reset value, 0). ngspice devices are silent in transient, so these runs carry no noise or random jitter, and 127 error-free bits prove no low error rate.

| Row | Limit | tt | slow | fast | From | Status |
|---|---|---|---|---|---|---|
| Bit errors, 127 PRBS7 bits at 0.8 Gb/s (50%, -8%, +8% input duty) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, extracted stage | met |
| Eye height at the modulator | at least 0.9 Vppd at slow | 1.48 | 1.58 | 1.38 | schematic, extracted stage | met at slow |
| Eye width at the modulator (at 0 V) | at least 0.70 UI at slow | 0.97 to 0.98 | 0.97 to 0.98 | 0.97 | schematic, extracted stage | met at slow |
| Low-frequency swing, FFE off (swing deck) | at least 1.6 Vppd at slow | | 2.03 | | schematic, extracted stage | met |
| Slice current (swing deck) | within 5% of 1.75 mA (plan) | | 1.776 mA | | schematic, extracted stage | met |
| Even/odd after trim, -8% / +8% input duty | at most 40 ps | 15.9 / 9.2 | 15.5 / 10.8 | 15.5 / 10.5 | schematic, extracted stage | met |
| Even/odd after a transistor trim search, +8%, 10 mismatch samples (dcc bench) | at most 40 ps | 3.9 to 18.2 | | | schematic | met |
| Trained DCC code, -8% / 50% / +8% | | 55 / 32 / 9 | 55 / 32 / 10 | 55 / 32 / 9 | model | |
| Total power, trained FFE code 2 | at most 400 mW at tt | 221 mW | 209 mW | 235 mW | schematic, extracted stage | met |
| Peak sg13_lv terminal voltage, every device (stress bench) | at most 1.32 V | 1.310 | 1.262 | 1.401 | schematic, extracted stage | unmet at fast, listed with three attempts |
| Peak sg13_hv terminal voltage, every device (stress bench) | at most 3.63 V | 3.231 | 3.084 | 3.366 | schematic, extracted stage | met |
| Peak junction voltage, every device (stress bench) | reported | 4.15 | 3.97 | 4.38 | schematic, extracted stage | reported (ESD diode to vss at the pad) |
| Differential return loss at the pads, 10 to 800 MHz, driver on and off (rl deck) | at least 12 dB | 18.5 dB | 17.3 dB | 18.4 dB | schematic, extracted stage | met |
| Return loss of the extracted stage alone with its pads, driver on (stage_rl, `signoff/drv_stage.toml`) | at least 12 dB | 18.4 dB | 17.4 dB | 18.3 dB | extracted stage | met |
| DRC (kit's KLayout deck) and LVS (Magic, netgen) of drv_stage | 0 errors, match | 0, match | | | layout | met |
| De-emphasis at FFE code 0 / code 10, monotonic steps (ffe deck) | within 0.5 dB / at least 6 dB / at least 8 | 0.00 / 7.33 / 10 | 0.03 / 7.29 / 10 | -0.01 / 7.34 / 10 | schematic, extracted stage | met |
| Model eye height, PRBS7, FFE swept 0 to 10 | at least 0.9 Vppd at slow | 1.50 | 1.59 | 1.41 | model | met at slow |
| Model even/odd after training, -8% / +8% | at most 40 ps | 2.7 / 7.2 | 5.9 / 8.5 | 7.4 / 10.6 | model | met |
| Model against lane, eye height | at most 20% | 1.3% | 0.9% | 2.2% | model and lane | met |
| Model rate estimate, 5 mV rms noise and 3 ps rms jitter assumed | printed | below 1e-40 | | | model | an estimate, floored at 1e-40 |
| Logic bench: failures, cases, time-outs flagged, unknowns after reset | 0, at least 6, at least 2, 0 | 0, 10, 2, 0 | | | RTL and model | met |
| Bit errors at 1.0 Gb/s (stretch) | 0 at tt | 0 (FFE 3) | | | schematic, extracted stage | met |
| Logic through the stock OpenROAD flow: setup slack slow / fast, hold slack slow / fast, routing violations (flow bench, 5% derate) | no negative slack, 0 | 0.598 / 1.607 ns, 0.230 / 0.067 ns, 0 | | | routed logic | met |
| Logic power (flow's report, default activity), slow / fast Liberty | added to the lane's power | 3.7 / 5.6 mW | | | routed logic | 227 mW in all at tt |
| CPU of a lane run at 0.8 Gb/s (plan 480 s) | | 483 to 487 s | 438 to 452 s | 493 to 510 s | | over the plan at tt and fast |
| CPU of a model run (plan 120 s) | | 156 to 180 s | 151 to 192 s | 190 to 192 s | | over the plan |
| CPU of a stress run (plan 250 s) | | 573 s | 531 s | 585 s | | over the plan |
| CPU of a dcc sample (plan 300 s) | | 238 to 465 s | | | | over the plan in eight of ten |
| CPU of the flow bench (plan 600 s) | | 278 s | | | | within the plan |

The CPU figures were taken with about ten runs sharing the machine's eight cores. The whole `.ci/run` took 32 minutes (222 CPU minutes), over the aim of 30. The four planted faults are caught: a logic that does not invert the decision under chop fails row logic_failures, a sensor whose chop gates take chop and its complement the wrong way round fails row model_even_odd, back terminations drawn and entered with width and length swapped (about 110 ohm a side) fail row return_loss, and a Metal2 strap drawn on the switches' drains instead of their sources fails the stage's LVS.

The lv stress peak at fast is the gate-drain kick of ordinary 1.2 V CMOS edges in clkdiv, ser42 and at the mux21 inputs, 0.06 to 0.14 V past the 1.26 V supply. The drawn stage's own devices stay under 1.29 V (sg13_lv) and 3.37 V (sg13_hv) at every corner. The floating stack nodes that first put 1.55 V across lv devices were removed, and the vdd bond wire is now decoupled (`doc/failures/stack_nodes.md`, `doc/failures/vdd_ring.md`); the three attempts are summed up in `doc/failures/lv_stress_fast.md`. The stress bench, its cases and the C2 choice are described in `doc/stress.md`. The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were run once on the unit testbenches outside CI, and their misses are in `doc/crossed_corners.md` and `signoff/pending`.

![Lane eye at typical](doc/img/eye_tt.png)

The eye is from `make eye` (the lane at typical with 50% input duty, schematic blocks and the extracted stage, trained codes, C2 at 0), run on this tree. The training trace below is from `make training-plot`, the model at typical with +8% and -8% input duty error, whose parameters come from the schematic blocks and the extracted stage, also run on this tree. The eye at slow and the model's bathtub are in the datasheet.

![DCC training at typical](doc/img/training_tt.png)

![The drawn output stage](doc/img/drv_stage_layout.png)

The drawn stage (850 um by 75 um) from its GDS, by `make layout-plot`: the side parts of each arm at the ends and the 35 slices between. Its floorplan, the output bus sizing (0.43 ohm from the pin to the farthest slice) and the merged extraction are in `doc/layout.md`.

The datasheet (`doc/datasheet.md`) sets Kamrail beside the 65 nm design, gives every row at every corner with the run it comes from, and carries the reflection and swing budget of `kamrail/budget.py`. `signoff/pending` lists the unmet lv stress row, the crossed-corner misses and the figures of the plan that the design misses (the sensor's slowest pole, the CPU of each bench, the CI time). The logic's flow is described in `doc/flow.md`. The block figures from the unit testbenches are in `doc/blocks.md`, the characterisation in `doc/characterisation.md`, the model in `doc/model.md`, the registers in `doc/registers.md`, the DCC loop and its transistor bench in `doc/dcc_loop.md`, and the trace's loss in `doc/img/channel_loss.png`.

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
| `make dcc-100`, `make lane-1g0` | the longer sweeps, outside CI: the dcc bench with 100 mismatch samples, and the lane at 1.0 Gb/s at every corner (results in `doc/dcc_loop.md` and `doc/lane.md`) |
| `make training-plot` | runs the model bench at typical with +-8% input duty error and draws the DCC training trace into `doc/img/training_tt.png` |
| `make blocks CORNER=tt` | runs the unit testbenches of the blocks at one corner, logs in `build/unit/`; CORNER may also be one of the crossed corners ss_cold, ff_hot, ff_wcs, ss_bcs and ff_hot_high |
| `make c2-sweep` | runs the stress bench's driver end at every C2 code, FFE 0 and 10, at tt, slow and fast, and prints the C2 code with the most stress margin |

`.ci/run` installs make and patch where they are missing, checks the tools and that ngspice's shared library loads (the dcc bench drives it from Python), installs the Python packages with `make setup`, runs `make test` and then prints the CPU of the whole run (bash's `times`). Every target that simulates the lane's cells builds the drawn stage first where it is missing. A whole run takes about 32 minutes on 8 cores.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `tx_lane.sp` only instantiates them |
| `layout/` | the output stage's layout script and the script that draws a GDS as a PNG |
| `benches/` | the trace (`channel.sp`, generated by `kamrail/channel.py`), the swing, rl, ffe and stage_rl decks, the logic, training and stream testbenches, unit benches in `unit/` |
| `flow/` | the stock OpenROAD flow's configuration, SDC and run script for the logic |
| `rtl/` | synthesisable SystemVerilog: ser84, prbs, regs, dcc_loop, sequencer and the top tx_logic |
| `model/` | the real-number model, one SystemVerilog module for each analog block |
| `kamrail/` | the lane, model, logic, stress and dcc benches, the rl and ffe post scripts, the flow bench, the reflection and swing budget, the finger merge of the extraction, the characterisation, the rate estimate, the measurements, the stimulus, the trace model and the plots |
| `signoff/` | the two configurations (the lane's and the drawn stage's), the locked limits and the pending list |
| `doc/` | the datasheet, block ports and figures, the drawn stage, the logic flow, registers, the DCC loop, the model, the characterisation, device stress, the crossed corners, design review findings and notes on design failures |
| `tests/` | unit tests of the measurements, the characterisation, the rate estimate, the model, the logic bench, the PRBS and the trace; own inputs in `cases/`, planted faults in `faults/` |
