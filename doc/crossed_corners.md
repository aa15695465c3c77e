# Crossed corners

The locked corners pair the slow devices with the worst-case passives, the low supplies and 95 °C, and the fast devices with the best-case passives, the high supplies and -40 °C. The specification allows both supplies within 5% and any temperature from -40 to 95 °C, and the kit's resistor, capacitor and HBT corners are independent of the MOS corner. Several blocks rely on those pairings to hold a figure, so we ran the unit testbench of each block once at four crossings that break them, and drv_tb at a fifth.

| Name | MOS | Resistor, capacitor, HBT | vdd | vhv | Temperature | Reason |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 V | 3.8 V | -40 °C | slow devices and passives, cold |
| ff_hot | ff | bcs | 1.14 V | 3.8 V | 95 °C | fast process hot at low supply |
| ff_wcs | ff | wcs | 1.26 V | 4.2 V | -40 °C | passives against transistors |
| ss_bcs | ss | bcs | 1.14 V | 3.8 V | 95 °C | passives against transistors |
| ff_hot_high | ff | bcs | 1.26 V | 4.2 V | 95 °C | driver stress at the highest vhv, drv_tb only |

These runs are outside CI, and none of them carries mismatch. Every figure below is from the schematic, from the unit testbench named in the heading of its table. The column of locked corners gives the worst of tt, slow and fast from the Block figures note where the figure has a limit, and their range otherwise.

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

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| Trim range from code 32 | -12.46 / +11.99% (fast), -13.02 / +12.57% (slow) | -11.33 / +10.96% | -11.85 / +11.44% | -15.18 / +14.66% | -10.66 / +10.32% |
| Mean step (smallest to largest) | 0.388 to 0.406% | 0.354% (0.334 to 0.394) | 0.370% (0.338 to 0.433) | 0.474% (0.436 to 0.558) | 0.333% (0.308 to 0.380) |
| Monotonic | yes | yes | yes | yes | yes |
| Output duty at code 32, 50% input | 49.99% | 49.99% | 49.99% | 49.99% | 49.99% |
| Output duty at code 32, 58% / 42% input | 58.91 / 41.09% (slow) | 58.99 / 41.01% | 58.28 / 41.72% | 58.92 / 41.08% | 58.32 / 41.68% |
| dcc_adjust / clkbuf supply current | 1.46 / 4.83 mA (fast) | 1.25 / 4.27 mA | 1.42 / 4.66 mA | 1.42 / 4.74 mA | 1.30 / 4.32 mA |
| clkbuf swing, each side | 0.61 V (fast) | 0.66 V | 0.56 V | 0.72 V | 0.53 V |

The trim range misses the window of ±11.5% to ±13.5% at every crossing, and the clkbuf swing misses 0.55 V at ss_bcs. Both are listed under failures.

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

| Figure | Locked corners | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| Sensor gain (0.6 V bench swing) | 12.00 mV/% | 12.00 mV/% | 12.00 mV/% | 12.00 mV/% | 12.00 mV/% |
| LSB (gain times the mean trim step of clk_tb at the same corner) | 4.66 to 4.87 mV | 4.25 mV | 4.44 mV | 5.68 mV | 3.99 mV |
| Half step | 2.41 mV, 0.52 LSB (fast) | 1.72 mV (0.41 LSB) | 3.32 mV (0.75 LSB) | 1.73 mV (0.30 LSB) | 3.31 mV (0.83 LSB) |
| Sampled ripple at 50% | 0.081 mV (fast) | 0.028 mV | 0.074 mV | 0.030 mV | 0.069 mV |
| One-LSB step to 0.05 LSB | 128 ns (slow) | 125 ns | 87 ns | 123 ns | 88 ns |
| Error 100 ns after chop rises | not tabulated | 0.31 mV | 0.05 mV | 0.29 mV | 0.05 mV |
| Comparator decisions at ±1 mV | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 |

The ripple, the settling and the decisions hold. The half step misses 0.5 LSB within 30% at three crossings.

## After the stack-free cells

The runs above predate two later changes: ser42, strongarm and clkdiv were rebuilt without floating stack nodes (`doc/failures/stack_nodes.md`), and drv gained the lane's vdd decoupling. div_tb and sense_tb were run once more at the four crossings with the new cells. Every crossing still gives 0 bit errors in 317 and 16 of 16 comparator decisions, and the worst distance of an output transition from its selected phase is 503 ps at ss_cold, 457 ps at ff_hot, 385 ps at ff_wcs and 485 ps at ss_bcs. The other figures of those two benches, and the other benches, were not run again at the crossings.

## Failures

- **Trim range (clk_tb, all four crossings).** The range is -11.33 / +10.96% at ss_cold, -11.85 / +11.44% at ff_hot, -15.18 / +14.66% at ff_wcs and -10.66 / +10.32% at ss_bcs, against ±11.5% to ±13.5%. Every crossing still covers ±8.5%. At ff_wcs the low side passes 15%, so whether a +15% input error still ends in a time-out there rests on the clock path's own distortion, and that case was not run. The range scales with the ramp's RC product times the DAC current, and it also falls with the slow MOS corner. An operating point and an ac run of the ramp's rppd and cap_cmim give 308 ps at tt, 369 ps with wcs passives at -40 °C and 254 ps with bcs passives at 95 °C. In an operating point of a copy of the DAC bias, its rppd branch carries 34 uA at tt. At the locked corners the wcs passives come with ss devices and 1.14 V, which cut that branch to 28 uA, and the bcs passives with ff devices and 1.26 V, which raise it to 42 uA, so the terms offset. At ff_wcs the slow RC meets a branch at full strength (34 uA), and at ss_bcs the fast RC meets the ss corner with 34 uA. We propose to set the whole DAC current from a loop that holds a replica of the ramp and sharpening stages at a fixed delay against the 400 MHz clock, so that the range follows the clock period instead of the device corners, and then to rerun clk_tb at all seven corners. Feeding the rppd branch from a fixed voltage instead of vdd less a diode would remove only the supply and temperature part.
- **Half step (sense_tb at ff_hot, ff_wcs and ss_bcs).** The half step is 0.75 LSB at ff_hot, 0.30 LSB at ff_wcs and 0.83 LSB at ss_bcs, against 0.35 to 0.65 LSB. It is set by the rhigh of the half step against the rppd of the first section. The same kind of operating point gives 674 kohm against 5.16 kohm at tt, and a ratio of 125 to 131 at the locked corners but 174 with wcs passives at -40 °C and 92 with bcs passives at 95 °C, because rhigh moves far more with temperature and process than rppd. The locked corners pair its two extremes so that they offset. The LSB also moves with the trim step above (3.99 to 5.68 mV). ss_cold passes at 0.41 LSB, helped by its small trim step. We propose to draw the half-step resistors in rppd (about 2400 squares, for example w=0.5u and l of about 1.2 mm in series segments), so that the ratio holds at every corner, together with the trim range fix, and to rerun sense_tb and clk_tb at all seven corners.
- **clkbuf swing (clk_tb at ss_bcs).** Each side swings 0.525 V against at least 0.55 V, and ff_hot is at 0.558 V. The tail current comes from the 50 uA unit and does not follow the resistor corner, so the swing follows the 140 ohm rppd loads. The locked corners pair the low bcs loads with ff devices and 1.26 V (0.61 V). We propose to raise the clkbuf tail by 8% (m=108, about 5.4 mA), which by proportion gives about 0.57 V at ss_bcs and 0.71 V at slow, and then to recheck the headroom of the mux clock pairs and of clkdiv at slow.
- **Slice current after drv_en rises (bias_tb at ss_cold), mended.** The slice carried 1.571 mA 350 to 390 ns after drv_en rose, 10% under 1.75 mA, although vbn_drv had settled within 2 mV after 39 ns. Each slice takes vbn_drv onto its tail gates through xpass, whose gate sits at vdd. At w=1u, with 0.64 V to pass at 1.14 V, ss and -40 °C, xpass had only 0.50 V of gate-source voltage and charged the 35 tail units in weak inversion. A copy of bias_tb with a 20 us run (not kept as a bench) gave 1.674 mA at the sequencer's 640 ns bias wait and 1% of the final 1.796 mA only after 1.72 us, so the first bits of a lane at this crossing would have run with a reduced swing. xpass is now w=8u in drv_slice (`circuits/drv_stage.sp`). bias_tb with that drv gives 1.796 mA at ss_cold and 1.787, 1.800 and 1.781 mA at tt, slow and fast, and vbn_drv still settles within 2 mV in 63 ns at slow and 41 ns at fast. The lane and the stress bench run with the wider switch at the locked corners.

## Not run

- The locked corners were not run again, except bias_tb and cml_tb at tt, slow and fast.
- The lane, the swing deck and the model were not run at the crossings, and no bench carried mismatch.
- None of the proposed fixes was tried in a block netlist, except the xpass width in the bias_tb copy at ss_cold.
