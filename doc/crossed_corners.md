# Crossed corners

The locked corners pair the slow devices with the worst-case passives, the low supplies and 95 °C, and the fast devices with the best-case passives, the high supplies and -40 °C. The specification allows both supplies within 5% and any temperature from -40 to 95 °C, and the kit's resistor, capacitor and HBT corners are independent of the MOS corner. Several blocks rely on those pairings to hold a figure, so we ran the unit testbench of each block once at four crossings that break them, and drv_tb at a fifth.

| Name | MOS | Resistor, capacitor, HBT | vdd | vhv | Temperature | Reason |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 V | 3.8 V | -40 °C | slow devices and passives, cold |
| ff_hot | ff | bcs | 1.14 V | 3.8 V | 95 °C | fast process hot at low supply |
| ff_wcs | ff | wcs | 1.26 V | 4.2 V | -40 °C | passives against transistors |
| ss_bcs | ss | bcs | 1.14 V | 3.8 V | 95 °C | passives against transistors |
| ff_hot_high | ff | bcs | 1.26 V | 4.2 V | 95 °C | driver stress at the highest vhv, drv_tb only |

The unit testbench runs are outside CI, and none of them carries mismatch. The crossed bench below runs the clock path and the sensor at the four crossings in CI. Every figure below is from the schematic, from the unit testbench named in the heading of its table. The column of locked corners gives the worst of tt, slow and fast from the Block figures note where the figure has a limit, and their range otherwise.

## Rerunning

Each crossing has its own header, `benches/unit/header_NAME.spice`, in the format of the locked ones. `make blocks CORNER=ss_cold` runs all six unit benches with that header and leaves the decks and logs in `build/unit/ss_cold`. `make blocks CORNER=ff_hot_high` also runs all six, although only drv_tb was run there for this note. One pass took 520 to 640 CPU seconds here, most of it in drv_tb (270 to 360 s), sense_tb (96 to 139 s) and clk_tb (72 to 102 s).

## Driver (drv_tb)

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs | ff_hot_high |
|---|---|---|---|---|---|---|
| Slice current, FFE off | 1.767 to 1.776 mA | 1.781 mA | 1.766 mA | 1.766 mA | 1.781 mA | 1.766 mA |
| Low-frequency swing, FFE off | 1.88 Vppd (fast) | 2.09 Vppd | 1.89 Vppd | 2.06 Vppd | 1.91 Vppd | 1.89 Vppd |
| De-emphasis at codes 0 / 1 / 5 / 10 (dB) | 0.01 / 0.69 / 3.45 / 7.22 (slow) | 0.01 / 0.69 / 3.49 / 7.28 | 0.01 / 0.70 / 3.47 / 7.25 | 0.02 / 0.71 / 3.52 / 7.34 | 0.01 / 0.70 / 3.47 / 7.23 | 0.00 / 0.69 / 3.49 / 7.29 |
| vhv current at FFE 0 / 10, bias included | 44.8 / 62.7 mA (slow) | 45.0 / 62.8 mA | 44.6 / 62.4 mA | 44.6 / 62.3 mA | 45.0 / 63.1 mA | 44.7 / 62.4 mA |
| Peak lv terminal voltage over the pattern, FFE 10 | 1.21 V (fast) | 1.08 V | 1.11 V | 1.18 V | 1.09 V | 1.20 V |
| Peak hv terminal voltage over the pattern, FFE 10 | 3.20 V (fast) | 3.06 V | 2.87 V | 3.23 V | 3.01 V | 3.10 V |
| Peak lv / hv with drv_en low | not tabulated | 0.93 / 2.36 V | 0.93 / 2.33 V | 1.08 / 2.54 V | 0.90 / 2.37 V | 1.04 / 2.54 V |
| Peak lv / hv with vdd absent | not tabulated | 0.88 / 2.92 V | 0.88 / 2.92 V | 1.02 / 3.18 V | 0.88 / 2.92 V | 0.99 / 3.21 V |

The pattern peaks are the larger of the runs at C2 codes 0 and 7. They cover only the devices that drv_tb probes, as at the locked corners. Every crossing stays under 1.32 V on the lv devices and 3.63 V on the hv devices, and the slice current stays within 1.8% of 1.75 mA. Note that drv_tb starts with drv_en high, so it sees the settled tail bias (see the bias table).

## CML mux and predriver (cml_tb)

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| mux21 swing, single-ended | 0.63 V (fast) | 0.68 V | 0.61 V | 0.75 V | 0.58 V |
| predrv swing, single-ended | 0.57 V (fast) | 0.62 V | 0.55 V | 0.68 V | 0.52 V |
| 20-80% rise / fall at the switch gates | 126 / 138 ps (slow) | 122 / 133 ps | 109 / 117 ps | 116 / 127 ps | 112 / 120 ps |
| Clock crossing to predrv output crossing | 190 ps (slow) | 184 ps | 166 ps | 184 ps | 166 ps |
| mux21 / predrv m=25 supply current | 1.95 / 11.0 mA (fast) | 1.75 / 9.83 mA | 1.89 / 10.7 mA | 1.92 / 10.9 mA | 1.78 / 9.99 mA |

The mux swing stays above 0.55 V and the edges under 150 ps. The predriver swing falls to 0.52 V at ss_bcs, where the off switch of the stand-in pair still carries 0.13% of its tail. drv_tb drives the slices with a 0.6 V stand-in, so it does not cover that lower swing.

## Clock path (clk_tb)

These runs are with the DAC loop of dcc_adjust, its larger pairs and the replicas at one fifth of the ramp stage, and the clkbuf tail at m=108, at all seven corners. Each is clk_tb alone, with the header and paths that `make blocks CORNER=NAME` gives it.

| Figure | tt | slow | fast | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|
| Trim range from code 32 (%) | -12.68 / +12.21 | -12.26 / +11.82 | -12.64 / +12.14 | -12.18 / +11.73 | -12.80 / +12.29 | -12.98 / +12.50 | -12.48 / +12.00 |
| Mean step, smallest to largest (%) | 0.395 (0.368 to 0.452) | 0.382 (0.360 to 0.416) | 0.393 (0.352 to 0.480) | 0.380 (0.356 to 0.428) | 0.398 (0.356 to 0.488) | 0.404 (0.380 to 0.465) | 0.388 (0.352 to 0.464) |
| Monotonic | yes | yes | yes | yes | yes | yes | yes |
| Duty at code 32, 50% input (%) | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 |
| Duty at code 32, 58% / 42% input (%) | 58.48 / 41.52 | 58.78 / 41.22 | 58.24 / 41.76 | 58.85 / 41.15 | 58.21 / 41.79 | 58.83 / 41.18 | 58.26 / 41.74 |
| dcc_adjust supply current (mA) | 2.14 | 1.99 | 2.28 | 2.01 | 2.21 | 2.18 | 2.09 |
| clkbuf supply current (mA) | 4.90 | 4.38 | 5.17 | 4.53 | 4.96 | 5.05 | 4.57 |
| clkbuf 20-80% edge, differential (ps) | 210 | 264 | 182 | 200 | 253 | 181 | 278 |
| clkbuf swing, each side (V) | 0.696 | 0.704 | 0.658 | 0.725 | 0.600 | 0.780 | 0.579 |

The trim range lies within +-11.5% to +-13.5% at every corner, and the mean step spans 0.380 to 0.404%. The least margin is the high side at ss_cold (11.73%), which fell from 12.20% with the earlier pairs, while ss_bcs rose from 11.80% to 12.00%. The edges at clkbuf are 6 to 23 ps faster than before at every corner, and dcc_adjust draws 0.54 to 0.57 mA more.

## Divider and serializer (div_tb)

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| clkp to clk400c / clk400c to clk200 | 271 / 484 ps (slow) | 259 / 467 ps | 208 / 313 ps | 184 / 249 ps | 271 / 484 ps |
| Worst distance of an output transition from its selected phase | 377 ps (fast) | 465 ps | 451 ps | 378 ps | 446 ps |
| Bit errors (317 checked) | 0 | 0 | 0 | 0 | 0 |
| clkdiv / ser42 supply current | 0.31 / 0.13 mA (fast) | 0.25 / 0.11 mA | 0.29 / 0.12 mA | 0.31 / 0.13 mA | 0.26 / 0.11 mA |

## Bias (bias_tb)

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| Bias unit reference (diode at 50 uA) | 0.515 to 0.621 V | 0.618 V | 0.515 V | 0.514 V | 0.621 V |
| vbn_drv level, from the slice replica | 0.519 to 0.662 V | 0.639 V | 0.529 V | 0.518 V | 0.661 V |
| vbn_drv within 2 mV after drv_en rises | 63 ns (slow) | 39 ns | 43 ns | 61 ns | 44 ns |
| vbn_rep within 2 mV after vdd is up | 0.70 us (slow) | 0.29 us | before the end of the ramp | 0.06 us | 0.58 us |
| vb, loaded by R1 and R2 | 1.783 to 1.971 V | 1.763 V | 1.807 V | 1.950 V | 1.807 V |
| Bias current, iref included | 1.03 mA (fast) | 0.99 mA | 1.01 mA | 0.98 mA | 1.03 mA |
| Slice current, 350 to 390 ns after drv_en rises | 1.781 to 1.798 mA | 1.571 mA (1.796 mA with xpass at w=8u) | 1.789 mA | 1.778 mA | 1.808 mA |

The slice current of bias_tb is not in the Block figures note, so we ran bias_tb (and cml_tb) again at tt, slow and fast for this row. Those runs gave the tabulated figures of both benches unchanged. The replica's own devices stay under 1.09 V (lv) and 3.12 V (hv) at the crossings, with vdd present or absent.

## Duty sensor and comparator (sense_tb)

These runs are with the limiter sensor (four poles, half-step string in rppd) at all seven corners. The LSB takes a mean trim step of 0.38 to 0.41%, the spread of clk_tb's mean step above.

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| Sensor gain (limiter behind a 0.6 V bench clock) | 6.97 to 10.34 mV/% | 7.54 mV/% | 7.68 mV/% | 10.94 mV/% | 6.45 mV/% |
| LSB | 2.65 to 4.24 mV | 2.87 to 3.09 mV | 2.92 to 3.15 mV | 4.16 to 4.48 mV | 2.45 to 2.65 mV |
| Half step | 1.36 to 2.02 mV, 0.48 to 0.51 LSB | 1.47 mV (0.47 to 0.51 LSB) | 1.50 mV (0.48 to 0.51 LSB) | 2.14 mV (0.48 to 0.52 LSB) | 1.25 mV (0.47 to 0.51 LSB) |
| Sampled ripple at 50% | 0.090 mV (fast) | 0.018 mV | 0.066 mV | 0.024 mV | 0.058 mV |
| One-LSB step to 0.05 LSB | 49.3 ns (slow) | 48.4 ns | 33.3 ns | 48.1 ns | 33.5 ns |
| Error 100 ns after chop rises | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| Comparator decisions at +-1 mV | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 |

The half step, the ripple, the settling and the decisions hold at every crossing. The settling and the ripple leave little room, 0.7 ns at slow and 0.010 mV at fast.

## After the stack-free cells

The runs above predate two later changes: ser42, strongarm and clkdiv were rebuilt without floating stack nodes (`doc/failures/stack_nodes.md`), and drv gained the lane's vdd decoupling. div_tb and sense_tb were run once more at the four crossings with the new cells. Every crossing still gives 0 bit errors in 317 and 16 of 16 comparator decisions, and the worst distance of an output transition from its selected phase is 503 ps at ss_cold, 457 ps at ff_hot, 385 ps at ff_wcs and 485 ps at ss_bcs. The other figures of those two benches, and the other benches, were not run again at the crossings.

## Crossed bench

The command bench `crossed` (`python3 -m kamrail.crossed`) runs the clock path and the duty sensor at the four crossings in CI and holds their figures to rows of the project's own configuration. It takes the blocks from `$SIGNOFF_NETLIST` and each crossing's models from `benches/unit/header_NAME.spice`. No locked corner bears on it, so signoff runs it once.

### Circuit

Each deck holds dcc_adjust and clkbuf, with both mux21 instances (static 1010 data, drv_en high) and duty_sense on clkbuf's outputs as in the lane, and the devices of bias that set vbn_clk and vbn_data (`bias_outputs` in `kamrail/characterise.py`, see the block characterisation note). The high deck runs the whole clkdiv, whose toggles ring vdd and add to clkbuf's swing at code 32, and holds it in reset from one period after the change to code 63. The low deck takes clkdiv_front. Run side by side, the earlier decks with the whole bias and clkdiv and these took 930 and 636 CPU s at the four crossings, with the ranges within 0.009%, the half step within 0.0004 LSB and the swing within 1.1 mV. The bench clock is the lane's (400 MHz, 0.8 to 1.2 V a side through 50 ohm, 100 ps edges), and both sides sit at 1.0 V until the middle of the first high phase, so the sensor starts near its average. Chop and half are low. A copy of duty_sense with half high is fed from an ideal copy of clkp and clkn, so it does not load clkbuf. Both sensors start from the same operating point and see the same clock, so their difference is the half step.

Every crossing has two decks, and two decks run at a time, each on one thread.

| Deck | Codes | Read |
|---|---|---|
| high | 32 for 64 periods, then 63 for 100 periods | duty at 32 and 63, sensor level at 32 and 63, half step and clkbuf swing at 32 |
| low | 0 for 80 periods from the start | duty at 0 |

Each reading is the mean over the last 16 periods of its hold. The 16 periods before must give the same value within 0.02% of duty, 0.5 LSB for a sensor level and 0.02 LSB for the half step, or the bench fails. The holds cover the start of the sensor and of the DAC loop and the sensor's settling after the jump to code 63. At ff_hot and ss_bcs the duty at code 0 still moved by 0.04% between periods 32 and 64, while the DAC loop settled from the start.

### Figures

| Figure | Definition |
|---|---|
| range_low_pct_NAME | duty at code 32 less duty at code 0, in % |
| range_high_pct_NAME | duty at code 63 less duty at code 32, in % |
| half_step_lsb_NAME | half step at code 32 over the LSB |
| clkbuf_swing_v_NAME | the smaller peak-to-peak of clkp and clkn at code 32 |
| step_mean_pct_NAME | (duty at 63 less duty at 0) / 63 |
| sense_gain_mv_NAME | sensor level at 63 less level at 32, over the duty difference in % |
| lsb_mv_NAME | sense_gain_mv times step_mean_pct |
| half_step_mv_NAME, duty_code32_NAME, cpu_seconds_NAME | the half step in mV, the duty at code 32, the CPU of the crossing's two decks |

Every figure keeps its sign, so both ranges are positive when code 0 lowers the duty and code 63 raises it, and a trim that runs the wrong way fails its rows. The duty is taken at the crossings of clkp - clkn. The rows are crossed_range_low_NAME and crossed_range_high_NAME (11.5% to 13.5%), crossed_half_step_NAME (0.35 to 0.65 LSB) and crossed_clkbuf_swing_NAME (at least 0.55 V).

Note that the LSB here comes from the sensor's own gain on the clock that clkbuf gives at the crossing, where sense_tb drives the sensor with a 0.6 V bench clock and takes the mean step from clk_tb.

### Results

The table gives one run of `signoff sim signoff/kamrail.toml crossed --corner tt` on the schematic blocks with the larger pairs of dcc_adjust (commit 5ed6230), and in brackets the run on the blocks with the range loop and the earlier pairs.

| Figure | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|
| Trim range below / above code 32 (%) | 12.18 / 11.73 (12.54 / 12.06) | 12.77 / 12.26 (12.63 / 12.12) | 12.98 / 12.50 (12.95 / 12.48) | 12.41 / 11.92 (12.13 / 11.64) |
| Mean step (%) | 0.380 (0.390) | 0.397 (0.393) | 0.404 (0.404) | 0.386 (0.377) |
| Sensor gain (mV/%), LSB (mV) | 7.43, 2.82 (7.44, 2.91) | 7.74, 3.08 (7.77, 3.05) | 10.84, 4.38 (10.82, 4.37) | 6.54, 2.52 (6.59, 2.49) |
| Half step (mV, LSB) | 1.44, 0.51 (1.44, 0.50) | 1.46, 0.48 (1.46, 0.48) | 2.11, 0.48 (2.10, 0.48) | 1.22, 0.48 (1.21, 0.49) |
| clkbuf swing, smaller side (V) | 0.721 (0.717) | 0.602 (0.598) | 0.782 (0.781) | 0.579 (0.562) |
| CPU of the two decks (s) | 144 (370) | 152 (305) | 159 (323) | 136 (333) |

Every row is met. The least margins are the high side at ss_cold (11.73%) and the swing at ss_bcs (0.579 V). The ranges agree with clk_tb within 0.1%. The CPU figures are not comparable between the two runs, which ran on a machine with different loads (594 CPU s in all, 298 s of wall time, against 1334 s).

### Time-out at +15% on the widest crossing

`make crossed-table` runs the same clock path with +15% input duty error and drv_en low, as in training, at each crossing. Each code is held two periods in Gray order and the second is read, as in the characterisation's clock deck, after 80 periods at code 0 in which the DAC loop settles from the start. The table with the largest span from code 0 to 63 goes to `benches/crossed_table.txt`, a generated file, and the logic bench trains on it in its case 11, which must end in a flagged time-out with drv_en low. From the blocks with the range loop that table is ff_wcs's, with 54.35% at code 0 and 66.72% at code 32 (ranges of 12.37% and 12.39% at +15% input). The first search stands at code 0 with the decision still 1 after 33 decisions, and the sequencer flags the time-out with drv_en low, a margin of 4.35% of duty at code 0. The tables of the other crossings give 53.24% (ff_hot) to 54.77% (ss_cold) at code 0.

## Failures

- **Trim range (clk_tb, all four crossings), mended.** Before the DAC loop the range was -11.33 / +10.96% at ss_cold, -11.85 / +11.44% at ff_hot, -15.18 / +14.66% at ff_wcs and -10.66 / +10.32% at ss_bcs, against ±11.5% to ±13.5%. At ff_wcs the low side passed 15%. The range scales with the ramp's RC product times the DAC current, and it also falls with the slow MOS corner. An operating point and an ac run of the ramp's rppd and cap_cmim give 308 ps at tt, 369 ps with wcs passives at -40 °C and 254 ps with bcs passives at 95 °C. In an operating point of a copy of the DAC bias, its rppd branch carries 34 uA at tt. At the locked corners the wcs passives come with ss devices and 1.14 V, which cut that branch to 28 uA, and the bcs passives with ff devices and 1.26 V, which raise it to 42 uA, so the terms offset. At ff_wcs the slow RC meets a branch at full strength (34 uA), and at ss_bcs the fast RC meets the ss corner with 34 uA. The whole DAC current now comes from a loop around two replicas of the ramp and sharpening stages (`doc/failures/dac_loop.md`), and clk_tb gives -12.26 / +11.80% at ss_bcs, -13.04 / +12.59% at ff_wcs and ranges between them at the other five corners.
- **Half step (sense_tb at ff_hot, ff_wcs and ss_bcs), mended.** With the old sensor the half step was 0.75 LSB at ff_hot, 0.30 LSB at ff_wcs and 0.83 LSB at ss_bcs, against 0.35 to 0.65 LSB. It is set by the rhigh of the half step against the rppd of the first section. The same kind of operating point gives 674 kohm against 5.16 kohm at tt, and a ratio of 125 to 131 at the locked corners but 174 with wcs passives at -40 °C and 92 with bcs passives at 95 °C, because rhigh moves far more with temperature and process than rppd. The locked corners pair its two extremes so that they offset. The LSB also moves with the trim step above (3.99 to 5.68 mV). ss_cold passes at 0.41 LSB, helped by its small trim step. The half step of the limiter sensor comes from an rppd string 128 times the limiter load, and sense_tb gives 0.47 to 0.52 LSB at all seven corners.
- **clkbuf swing (clk_tb at ss_bcs), mended.** Each side swung 0.525 V against at least 0.55 V, and ff_hot is at 0.558 V. The tail current comes from the 50 uA unit and does not follow the resistor corner, so the swing follows the 140 ohm rppd loads. The locked corners pair the low bcs loads with ff devices and 1.26 V (0.61 V). The clkbuf tail is now m=108 (about 5.4 mA), which gives 0.563 V at ss_bcs and 0.594 V at ff_hot. At slow, cml_tb gives the mux current, edges and delay within 4 uA and 0 ps of the old figures (1.752 mA, 126 / 138 ps, 194 ps) and div_tb 0 errors with a worst margin of 195 ps against 196 ps.
- **Slice current after drv_en rises (bias_tb at ss_cold), mended.** The slice carried 1.571 mA 350 to 390 ns after drv_en rose, 10% under 1.75 mA, although vbn_drv had settled within 2 mV after 39 ns. Each slice takes vbn_drv onto its tail gates through xpass, whose gate sits at vdd. At w=1u, with 0.64 V to pass at 1.14 V, ss and -40 °C, xpass had only 0.50 V of gate-source voltage and charged the 35 tail units in weak inversion. A copy of bias_tb with a 20 us run (not kept as a bench) gave 1.674 mA at the sequencer's 640 ns bias wait and 1% of the final 1.796 mA only after 1.72 us, so the first bits of a lane at this crossing would have run with a reduced swing. xpass is now w=8u in drv_slice (`circuits/drv_stage.sp`). bias_tb with that drv gives 1.796 mA at ss_cold and 1.787, 1.800 and 1.781 mA at tt, slow and fast, and vbn_drv still settles within 2 mV in 63 ns at slow and 41 ns at fast. The lane and the stress bench run with the wider switch at the locked corners.

## Not run

- drv_tb, cml_tb, div_tb and bias_tb were not run again at the crossings after the DAC loop, the limiter sensor and the clkbuf tail, except cml_tb and div_tb at slow for the clkbuf tail.
- The lane, the swing deck and the model were not run at the crossings, and no bench carried mismatch there.
- `make crossed-table` was not run again after the larger pairs of dcc_adjust, so `benches/crossed_table.txt` and the time-out margin above are from the earlier pairs.
