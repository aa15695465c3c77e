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
 [drv: 25 main + 10 post slices, sg13_lv under sg13_hv, rppd 45 ohm, R1 R2, C2 bank]   VHV = 4.0 V
      |
 [txpad x2: ESD, pad] -- 1 nH -- coupled 45 ohm trace, 4 dB at 400 MHz -- 45 ohm to VHV, 150 fF

 clock: 400 MHz CML -> [dcc_adjust: 6-bit trim] -> [clkbuf] -> muxes, [clkdiv] -> clk400c, clk200, clk100
 sensor: clkbuf outputs -> [duty_sense] -> [strongarm on clk100] -> DCC loop
 bias: iref 100 uA -> [bias] -> vbn_clk (always on), vbn_data and vbn_drv (drv_en), vb from VHV
```

## Results

Every lane figure below comes from the schematic (no layout is drawn yet), from the `signoff run signoff/kamrail.toml` of `make test` on a clean clone of this tree on 8 cores. The lane runs every block as transistors in ngspice 45 and carries 216 bits from the logic itself (127 PRBS7 bits checked, then a 1010 segment) through pads, bond wires and the trace. Before each lane run the same script characterises the blocks on transistors at that corner and input duty error, trains the RTL around the model in Icarus, and hands the trained DCC code and the FFE code with the largest model eye to the lane (C2 stays at its reset value, 4). ngspice devices are silent in transient, so these runs carry no noise or random jitter, and 127 error-free bits prove no low error rate.

| Row | Limit | tt | slow | fast | From | Status |
|---|---|---|---|---|---|---|
| Bit errors, 127 PRBS7 bits at 0.8 Gb/s (50%, -8%, +8% input duty) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic | met on the schematic; the extracted driver is not drawn yet |
| Eye height at the modulator | at least 0.9 Vppd at slow | 1.48 | 1.49 | 1.40 | schematic | met at slow |
| Eye width at the modulator (at 0 V) | at least 0.70 UI at slow | 0.97 | 0.97 | 0.97 | schematic | met at slow |
| Low-frequency swing, FFE off (swing deck) | at least 1.6 Vppd at slow | | 2.03 | | schematic | met |
| Slice current (swing deck) | within 5% of 1.75 mA (plan) | | 1.774 mA | | schematic | met |
| Even/odd after trim, -8% / +8% input duty | at most 40 ps | 13.3 / 9.1 | 15.2 / 13.0 | 17.2 / 12.5 | schematic | met |
| Trained DCC code, -8% / 50% / +8% | | 55 / 32 / 9 | 55 / 32 / 10 | 55 / 32 / 9 | model | |
| Total power, trained FFE code 2 | at most 400 mW at tt | 221 mW | 201 mW | 235 mW | schematic | met |
| Model eye height, PRBS7, FFE swept 0 to 10 | at least 0.9 Vppd at slow | 1.50 | 1.57 | 1.41 | model | met at slow |
| Model even/odd after training, -8% / +8% | at most 40 ps | 2.9 / 7.0 | 6.4 / 9.0 | 6.2 / 11.8 | model | met |
| Model against lane, eye height | at most 20% | 0.9 to 1.0% | 5.1 to 5.3% | 1.0 to 1.2% | model and schematic | met |
| Model rate estimate, 5 mV rms noise and 3 ps rms jitter assumed | printed | below 1e-40 | | | model | an estimate, floored at 1e-40 |
| Logic bench: failures, cases, time-outs flagged, unknowns after reset | 0, at least 6, at least 2, 0 | 0, 10, 2, 0 | | | RTL and model | met |
| Bit errors at 1.0 Gb/s (stretch) | 0 at tt | 0 (FFE 3) | | | schematic | met |
| CPU of a lane run at 0.8 Gb/s (plan 480 s) | | 520 to 543 s | 476 to 497 s | 464 to 572 s | | over the plan in seven of nine runs |
| CPU of a model run (plan 120 s) | | 109 to 144 s | 140 to 144 s | 121 to 132 s | | over the plan in seven of eight runs |

The CPU figures were taken with about ten runs sharing the machine's eight cores, and they move with the load: an earlier CI run of the same tree gave 459 to 548 s a lane run and 103 to 136 s a model run, and a lane run alone at typical took 431 s (`make eye`). The whole `.ci/run` took 19 minutes. The two planted faults are caught: a logic that does not invert the decision under chop fails row logic_failures, and a sensor whose chop gates take chop and its complement the wrong way round fails row model_even_odd. A separate `signoff sim` of that patched copy at typical with +8% input duty error timed out at code 63 with 1028 ps of even/odd.

![Lane eye at typical](doc/img/eye_tt.png)

The eye is from `make eye` (the lane at typical with 50% input duty, schematic, trained codes). The training trace below is from `make training-plot`, the model at typical with +8% and -8% input duty error, whose parameters come from the schematic.

![DCC training at typical](doc/img/training_tt.png)

Rows whose benches are not built yet (stress, return loss, de-emphasis, the dcc mismatch run, the logic's flow) are listed in `signoff/pending`, with the drawn output stage, the datasheet and one figure of the plan that the duty sensor misses (its slowest pole). The block figures from the unit testbenches are in `doc/blocks.md`, the characterisation in `doc/characterisation.md`, the model in `doc/model.md`, the registers in `doc/registers.md`, and the trace's loss in `doc/img/channel_loss.png`.

## Tools

The project needs ngspice 45, Icarus Verilog, Yosys with its built-in read_slang, Python 3 with numpy, scikit-rf, matplotlib and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make test` | builds and lints the RTL, rebuilds the trace deck, runs the unit tests, then `signoff run` on every configuration and prints `signoff/pending` |
| `make eye` | trains on the model and runs the whole transistor lane at the typical corner, then draws its eye into `doc/img/eye_tt.png` |
| `make training-plot` | runs the model bench at typical with +-8% input duty error and draws the DCC training trace into `doc/img/training_tt.png` |
| `make blocks CORNER=tt` | runs the unit testbenches of the blocks at one corner, logs in `build/unit/` |

`.ci/run` installs the Python packages and runs `make test`. A whole run takes about 20 minutes on 8 cores.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `tx_lane.sp` only instantiates them |
| `benches/` | the trace (`channel.sp`, generated by `kamrail/channel.py`), the swing deck, the logic, training and stream testbenches, unit benches in `unit/` |
| `rtl/` | synthesisable SystemVerilog: ser84, prbs, regs, dcc_loop, sequencer and the top tx_logic |
| `model/` | the real-number model, one SystemVerilog module for each analog block |
| `kamrail/` | the lane, model and logic benches, the characterisation, the rate estimate, the measurements, the stimulus, the trace model and the plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block ports and figures, registers, the DCC loop, the model, the characterisation, design review findings and notes on design failures |
| `tests/` | unit tests of the measurements, the characterisation, the rate estimate, the model, the logic bench, the PRBS and the trace; own inputs in `cases/`, planted faults in `faults/` |
