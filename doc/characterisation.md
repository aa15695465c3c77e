# Block characterisation

The real-number model takes its figures from six or seven short transistor runs at the corner of the run. `characterise(settings, folder, pulses)` in `kamrail/characterise.py` writes the decks into the run folder, runs them with ngspice (one thread each, up to four at once) and writes `model_params.txt` in the format that the model reads. Two decks need the zero of the first clock deck and run after the others. The model bench calls it, and `python3 -m kamrail.characterise` does the same from the signoff environment and prints the main figures.

Every deck includes the corner's models from `$SIGNOFF_HEADER` and the leaf blocks from `$SIGNOFF_NETLIST`, so each block is its transistor netlist. Sources reach the blocks through a resistance and with finite edges. Register bits and static logic levels come from the logic supply through 200 ohm. A simulation that fails, or an extraction that finds its waveform out of shape, stops the run with an error, and no figure is filled in.

## Decks

| Deck | Blocks | Stimulus | Parameters |
|---|---|---|---|
| clock_low | bias outputs, dcc_adjust, clkbuf, with two mux21, duty_sense and clkdiv_front as loads; drv_en low | bench clock at 0.5 + duty_error through 50 ohm, 60 ps edges; all 64 codes in order, two periods each | duty_table, mean_table_mv |
| zero | as clock_low with the whole clkdiv, and strongarm on its clk100 | codes k and k + 1 around the zero of the mean, each with chop low and high, held until the sensor has settled | the sensor's zero; duty_table and mean_table_mv at k and k + 1 |
| clock_high | as clock_low with drv_en high, and drv_ctrl's vdd decoupling | codes k - 2 to k + 3, two periods each | duty_high_first, duty_table_high |
| pulse_main | bias, both mux21, predrv m=25 and m=10, drv (C2 code 4, FFE 0), both txpad, 1 nH bond wires, trace, 45 ohm to vhv with 150 fF | 50% mux clock; one main 1 amid zeros, then a 1010 segment | pulse_main, skew_ps |
| pulse_post | as pulse_main with only pen0 set | main data all zeros, one 1 on the post stream | pulse_post |
| skew | as pulse_main | 50% mux clock, the 1010 segment alone with its first 1 at the pulse's launch bit | skew_ps |
| sense | duty_sense with strongarm on a 10 ns clk100 | mux clock at 50%, the half step, then 45% and a step to 55% | sense_scale, sense_half_mv, sense_tau_ns |
| compare | strongarm | staircase of input difference, one decision a step | cmp_vos_mv |

A run at 0% input duty error runs clock_low, pulse_main, pulse_post, sense and compare, and then zero and clock_high. A run at +-8% is judged on even/odd alone (the model note lists the rows of each run), so it runs skew in place of the two pulse decks, and its parameter file has no pulse keys. The skew deck is 21 UIs long against 54 for pulse_main.

The mux clock of the pulse and sensor decks stands in for clkbuf. Each side swings 0.65 V below vdd through 140 ohm with linear 350 ps ramps, which is about clkbuf's own 220 ps 20-80% edge in the clock deck at tt. The mux data are CMOS levels through 500 ohm (about the ser42 output driver) with 100 ps edges, set half a UI ahead of the launch.

### Clock path

The chip trains with drv_en low and runs with it high. Raising drv_en turns on the mux tails, which load clkbuf and move the mux clock's duty, so the clock is taken in both states. clock_low gives the drv_en-low duty, which places the crossings' zero, and the mean of the clock that the sensor averages, which the model's sensor reads. clock_high gives the drv_en-high duty, which sets even/odd once training has ended. Training ends within about 0.8 LSB of the sensor's zero (see the DCC loop note), so clock_high takes only the six codes from k - 2 to k + 3, where k is the code below the zero of clock_low's mean. It starts with drv_en already high, so no bias has to settle, and holds its first code for 45 periods. With the operating point at the first code, the start still moved the duty by 1.3 ps at the first code and 0.5 ps at the last after only eight periods, against 0.41 ps and 0.13 ps after 60, both compared with a sweep of all codes that carries its own lag of about 0.3 ps (tt, +8%, clock_high alone). Not all of this start is the sensor's. With the operating point at code 32, the zero deck's clock mean at code 54 (-8%) was still 0.5 mV from its final value 45 ns after the start.

In the lane drv_ctrl holds vdd with 22 pF of cap_cmim and 108 pF behind 2.5 ohm, where the clock decks had the bare 1 nH bond wire. clock_high, whose duty sets even/odd, carries that decoupling as drv_ctrl wires it (a unit test compares the lines with `circuits/drv_ctrl.sp`). At the trained code it moves the deck's even/odd by +0.8 to +1.2 ps at +8% and by -0.3 to -0.4 ps at -8%, toward the lane's, since the slowed edge of dcc_adjust feels vdd. The model's clock is then within 0.8 ps of the clock that the lane's muxes see, in the lane run at a 35 ps step at the three corners and +-8% (failure note "Model clock against the lane at the trained code"). The predrivers on the mux outputs would move it by another 0.1 to 0.5 ps, but they add about a tenth to the deck's CPU time and are left out. What the model still leaves out is the data path's own response to the trimmed clock, whose edges are unequal, so that the skew deck's symmetric clock cannot show it (up to 4.3 ps against that lane). The drv_en-low decks place the trim and are left as they were, so the trained codes and the sensor zeros do not move. The decoupling is on vdd while the chip trains too, and what it does to the drv_en-low tables has not been measured.

Each code is held for two bench periods. The code changes 0.03 periods ahead of a rising edge of the bench clock. The first period lets the path settle, and the second is the measurement window. The window must hold exactly one rising and one falling crossing of v(clkp) - v(clkn). The duty is (t_fall - t_rise) modulo the period, over the period, whichever edge comes first. The crossings stay at least 0.12 periods (300 ps) from the window's edges at all three corners. The mean is the average of the sensed clock over the same window. Both muxes carry a static 1010 pattern, so their outputs switch on every clock edge. Both sides of the bench clock sit at its mid level until the middle of the high phase before the first edge, and the operating point is taken at code 32, where dcc_adjust is balanced, so clkbuf's outputs and the sensor start near their averages. The first code follows just ahead of the first edge and is held for forty periods more, in which dcc_adjust's DAC loop settles from the operating point (about 100 ns). At any other code the operating point leaves clkbuf switched to one side, and in the zero deck at code 54 the sensor then started 0.5 V from its average.

A sensor that loads clkbuf and lags the code moves the levels of the clock it measures, as the earlier sensor's 5.2 kohm first section did. The codes are therefore visited in order, one step at a time, starting from the end farther from the zero that the input duty error suggests, so the start has died out long before the sweep reaches the zero. The Gray order used before jumped by up to 32 codes and moved the duty by up to 9.7 ps of high time against a slow sweep. Even one step at a time the sensor lags the sweep, and two periods a code leave the mean 0.47 to 0.59 mV off near the zero (about 0.1 LSB), of opposite sign up and down, and the duty 0.21 to 0.29 ps. At codes k and k + 1 the tables therefore take the duty and the mean that the zero deck reads once the sensor has settled.

| Sweep at tt, +8% input duty, drv_en low | Mean near the zero | Duty near the zero | Zero of the mean |
|---|---|---|---|
| up, eight periods a code (reference) | | | 9.79 |
| up, two periods a code | -0.47 to -0.59 mV | -0.21 to -0.28 ps | 9.90 |
| down, two periods a code | +0.56 to +0.59 mV | +0.27 to +0.29 ps | 9.68 |
| Gray order, two periods a code, drv_en high (the deck before) | | -1.61 to -2.81 ps | |

These figures come from the clock decks alone at tt with +8% input duty error, on the schematic blocks of commit 77d0df1 with the kit's typical models, each deck written by the deck functions of `kamrail/characterise.py`. Near the zero means codes 9 to 15, and each figure is the difference from the reference. The Gray row includes the drv_en step, about -1.1 ps there. These sweeps took their operating point at their first code (see below).

The drv_en step is not constant over the codes. Raising drv_en moved the high time by -1.8 ps at code 0, -1.1 and -1.2 ps at codes 9 and 10, and +2.1 ps at code 62 in the same runs, which is why clock_high takes its own codes rather than a shift.

### Static blocks in the clock decks

The clock decks hold drv_en, so the bias block is static in them, and only the zero deck reads a divided clock. `clock_path` in `kamrail/characterise.py` writes the clock path with its loads for the clock decks, the crossed bench and the .noise runs. In the transient decks `bias_outputs` stands for bias. It keeps the devices that set vbn_clk and vbn_data, at the sizes of `circuits/bias.sp`:

- the master diode on iref with the vbn_clk filter (10 kohm rppd, 4 pF cap_cmim and the 80 fF wire),
- the vbn_data diode, its 2 pF decap, the 200 fF wire and the pull-down, which is on while drv_en is low,
- with drv_en high, the PMOS reference and the main vbn_data source with its gate filter.

Both nets drive only gates, so their levels are those of the whole block, and no operating point has to be run first. A unit test compares every kept device with its line in `circuits/bias.sp`. clock_low and clock_high take clkdiv_front (clkdiv's input stage and its clk400c driver) as clkbuf's load in place of clkdiv. The zero deck keeps the whole clkdiv, because its comparator runs on clk100. The .noise runs keep the whole bias block and clkdiv, because the bias noise reaches the clock.

We ran the characterisation once at each corner with +8% input duty error with the whole blocks and once with the lean decks, on the schematic blocks with the extracted drv_stage, from a script outside the project that calls `characterise()` with the decks of either kind. Both read the same sense, skew and compare records. The lean runs have the final decks, with clock_high's first code held for 45 periods against 60 in the whole runs. LSB is the mean step of the sensed clock a code, and the tables' changes are the largest over all codes.

| Figure | tt | slow | fast |
|---|---|---|---|
| duty_table | 0.0095% (code 6) | 0.0099% (code 34) | 0.0109% (code 1) |
| duty_table_high | 0.0047% | 0.0061% | 0.0024% |
| mean_table_mv | 0.023 LSB (code 6) | 0.024 LSB (code 34) | 0.037 LSB (code 1) |
| sensor_zero_offset_lsb, whole / lean | -0.0840 / -0.0827 | +0.0113 / +0.0135 | -0.0548 / -0.0491 |
| sensor_zero_model_error_lsb, whole / lean | 0.0156 / 0.0156 | 0.0177 / 0.0180 | 0.0058 / 0.0055 |
| CPU of clock_low, clock_high, zero, whole (s) | 160.8, 90.8, 190.0 | 140.2, 89.9, 199.1 | 177.7, 56.6, 135.5 |
| CPU of clock_low, clock_high, zero, lean (s) | 68.1, 26.4, 98.2 | 64.5, 22.9, 97.6 | 65.8, 23.9, 95.1 |

Away from single codes the tables move by less than 0.007% of duty and 0.015 LSB. The largest changes sit at single codes where one of the two runs leaves its smooth curve, and they are the step control's scatter rather than the lean blocks. The whole deck at tt with a largest step of 34 ps in place of 35 ps moved the mean at code 6 by 0.020 LSB, and the lean deck at tt with the same change moved one code by 0.010 LSB. At fast the lean run is the one that leaves its curve, at codes 1 and 11, and the lean deck at 34 ps lies within 0.021 LSB of the whole deck at every code. At slow codes 25 to 37 sit 0.017 to 0.024 LSB apart, which follows the divider (0.023 LSB with the whole bias block and clkdiv_front). The whole deck at slow with the 34 ps step moved the same codes by up to 0.014 LSB, and the lean deck lies within 0.017 LSB of that run.

The CPU figures in the table are from a machine shared with other jobs (load 3 to 8 on 8 cores), and the whole and lean runs did not run at the same time. Each deck was therefore run once more at tt in both kinds side by side, at a load of 3 to 4, which gave 153.1 against 70.9 s for clock_low, 128.7 against 90.7 s for zero and 65.4 against 25.8 s for clock_high (clock_high at 60 and 45 periods). The zero deck keeps clkdiv, so it saves least.

Further cuts were tried at tt on the lean decks and dropped, each against the lean decks as above:

| Change | Largest change | Verdict |
|---|---|---|
| largest step 70 ps in place of 35 ps | 0.071% duty, 0.18 LSB mean, sensor_zero_offset_lsb +0.043 | dropped |
| zero deck's first setting from 40 periods in place of 60 | 0.057 LSB mean at code k, sensor_zero_offset_lsb -0.024 | dropped |
| clock_low at one period a code in place of two | 0.23% duty | dropped |
| clock_low's first code for 25 periods in place of 40 | 0.059% duty and 0.15 LSB mean at code 61 | dropped |
| clock_high's first code for 30 periods in place of 60 | 0.040% duty at its first code | dropped |
| clock_high's first code for 45 periods in place of 60 | 0.0055% duty at its first code | **kept** |
| clock_high's first code for 40 periods in place of 45, with the predrivers and the decoupling | at slow 0.044% duty at its first code and 0.020% at the trained code (-1.02 ps of even/odd, +8%) | dropped |

### Pulses

The time origin is the rising crossing of v(ckp) - v(ckn) at the mux clock pins that launches the bit. The DC operating point starts the run settled with all zeros. The all-zero level is the clock period that ends one period before the launch, repeated, so the clock feedthrough (0.8 mV peak to peak at the modulator at tt) cancels. The pulse is (v - level) / 2 in 1024 samples at UI/32. The post pulse is negated, so a slice that subtracts gives a positive pulse.

In pulse_main the 1010 segment starts one UI after the last pulse sample and carries its ones in even UIs, as the lane's pattern does. The skew deck starts the same segment at the launch bit, after the settled all-zero start, and places its window from the delay of the segment's first rising crossing. It follows a long run of zeros, so the trace's slow tail still shifts its mean by about 50 mV over the UIs that are measured at tt. At 0 V that moves the rising and falling crossings apart and reads as -71 ps of skew. The crossings are therefore taken about a mid level, which at each crossing is the mean of the levels in the middle of the two UIs beside it. The mid level follows the tail but not a duty error, which would move the mean instead. We skip the first 4 UIs of the segment, and skew_ps is the mean even UI less the mean odd UI over the next 10.

### Sensor

The sensor's clock source starts both sides at their mid level and begins in the middle of a high phase, so the filters start at their own average. The record holds three steps: the half step at 50% duty (chop low), the change to 45% with half low, and the step from 45% to 55%. Segments after the first 40 ns are 130 ns long.

All three steps are fitted at once to a sum of step responses of first-order sections, as many as the circuit has (SENSE_SECTIONS in `kamrail/characterise.py`, four for the sensor with the limiter), with a free size for each step. The record need not settle between steps. The comparator's kickback and the clock ripple repeat with clk100, so every phase bin (100 a clk100 period) for each pair of successive decisions gets a free level of its own. A duty change acts as a comb of narrow pulses, whose low-frequency part is a step half a period ahead of the centre of the first changed high time, and the steps are placed there. For given time constants the sizes and levels are a linear least-squares problem. The time constants are picked on a coarse grid and refined by damped Gauss-Newton on their logarithms, with numpy alone. Sections that are drawn equal and do not load one another have one time constant between them, which a fit of free time constants cannot tell apart. For such a circuit SENSE_EQUAL_SECTIONS makes the fit take a single time constant for all of them.

- sense_scale is the 45% to 55% step of avgp - avgn over the step of the mean of the clock that the sensor averages, each mean read over the last 20 periods of its segment. That clock is named once, in SENSED_CLOCK. For the sensor with the limiter it is the limiter's outputs (xsense.limp and xsense.limn), since the sections pass on their mean. A sensor that filters the clock itself would name its own inputs.
- sense_clock_lag_ns is the first-order lag of that clock behind its duty, fitted to the means of the 20 periods after the step to 55%. A clock whose first period already reads within 10% of its final mean counts as having none (0). The limiter's outputs carry a pole of their own, so in a sweep of two periods a code their mean lags by about one code. For a first-order lag the input's mean over a period is the output's mean plus the lag times the output's change over that period, and the clock decks add that term to every mean they read.
- sense_gain_mv, the 45% to 55% step over 10, is printed but not written to the parameter file.
- sense_half_mv is the size of the half step, positive when it reads as a higher duty.
- The run stops if the slowest time constant is more than a third of a segment, or if the fit leaves more than 1% of the largest step unexplained.

### Sensor zero

The zero deck runs the clock path of clock_low with drv_en low, with the comparator on clk100 from clkdiv, at codes k and k + 1 in the order (k, chop low), (k, chop high), (k + 1, chop high), (k + 1, chop low). Each setting is held until a one-LSB step at the sensor would have less than 0.02 LSB left, with the sections that the sense deck has just fitted (0.005 LSB of a 4 LSB step for the first setting, whose start is further off, and at least 60 periods for the clock path's start), rounded up to whole clk100 periods. The output avgp - avgn is then averaged over two more clk100 periods, which removes the clock ripple and the comparator's kickback. The same window gives the settled duty and mean at each code, averaged over both chop settings.

The zero deck runs only in the model bench's runs at +-8% input duty error, where the rows sensor_zero_offset and sensor_zero_model are judged and where the trim has moved the clock's edges furthest. The lane's runs and the model's runs at 0% leave it out, so their tables keep the sweep's readings at codes k and k + 1 and they print no zeros.

Chop swaps the paths behind the first section, so it inverts the duty term and leaves every offset behind the swap alone. Half the difference of the chop-low and chop-high readings is the output free of that offset. The transistor sensor's zero is where this line through codes k and k + 1 crosses zero. A zero more than one code outside the two codes, or two equal readings, stop the run.

| Figure | Definition |
|---|---|
| sensor_zero_code | the transistor sensor's zero, from the zero deck |
| sensor_zero_model_code | the model sensor's zero, where mean_table_mv crosses zero (half off) |
| crossing_zero_code | the crossings' zero, where duty_table (drv_en low) crosses 50% |
| sensor_zero_model_error_lsb | magnitude of sensor_zero_model_code - sensor_zero_code |
| sensor_zero_offset_lsb | sensor_zero_code - crossing_zero_code, positive when the sensor's zero lies at the higher code |

All codes count in LSBs. The characterisation writes these lines to `characterise.txt`, with the four readings, and the model bench prints them in every run (with the prefix `model_` in the lane). The model error shows whether the model's sensor, which reads the mean, lands where the transistor sensor does. The offset is the design figure of Kamrail architecture (Where the sensor's zero lies), which must come within 0.15 LSB once the offset is removed at its cause.

### Comparator

The inputs step every 10 ns from -2 mV to +2 mV and back in 0.1 mV steps (+-10 mV in a mismatch sample, whose offset reaches about 4 mV at slow), about a common mode of vdd - 0.325 V, through 2 kohm with 0.25 pF to ground. q is read 4 ns after each rising clk edge. Each half of the staircase must go from all 0 to all 1, with at most three steps of mixed decisions at the threshold, and the trip is the middle of that band. cmp_vos_mv is minus the mean of the two trip points, to a resolution of 0.05 mV, and half their difference is kept as hysteresis. This deck runs at a relative tolerance of 1e-4, because at the default some decisions within 0.5 mV of zero came out wrong.

## Time steps

Each deck's print step and largest step were chosen by halving both on transistors at tt, slow and fast, from four times the step in use before down to half of it. A step is kept where halving it moves no parameter by more than the threshold below at any corner, and the coarsest such step was taken. Each threshold is about 0.05 LSB of the trim, or an amount that small against the row that the parameter feeds.

The halving below was run on the single clock deck of that time (Gray order, drv_en high). Its step serves clock_low, clock_high and zero, which were not halved again.

| Parameter | Threshold | Reason |
|---|---|---|
| duty_table | 0.5 ps of high time at any code | 0.05 LSB, a third of the 0.15 LSB that the sensor's zero may lie from the crossings' zero |
| skew_ps | 1 ps | 0.05 LSB of even/odd, 2.5% of the 40 ps row |
| pulse_main, pulse_post | 1% of the peak-distortion eye at every FFE code | a twentieth of the 20% model agreement row |
| sense_gain_mv, sense_half_mv, sense_tau_ns | 1%, 0.25 mV (0.05 LSB), 2% for each section | the gain does not move the sensor's zero, and the slowest section sets the settle |
| zero deck, mean_table_mv | none; the zero deck takes the clock deck's step, and no halving was run on it | the readings are means over 20 ns of a settled output, and the clock deck's step holds the duty to 0.5 ps, 0.05 LSB |
| cmp_vos_mv | one step of the staircase, 0.05 mV | the deck's own resolution |

The comparison used the schematic blocks of commit 0e7b8f6 with the extracted drv_stage at 0.8 Gb/s, with +8% input duty error for the clock deck and 0% for the rest. Each deck ran alone under Sparse, written by the deck functions of `kamrail/characterise.py` from a script outside the project, and was read by the same extraction as in a run. Each cell gives the largest change when the step is halved. Steps are given as print step / largest step.

| Deck | Halving | tt | slow | fast | Verdict |
|---|---|---|---|---|---|
| clock, duty (ps of high time) | 40/140 to 20/70 ps | 3.11 | 3.17 | 6.35 | too coarse |
| | 20/70 to 10/35 ps | 1.89 | 1.46 | 2.04 | too coarse |
| | 10/35 to 5/17.5 ps | 0.32 | 0.21 | 0.43 | **kept, 10/35 ps** |
| pulse_main, skew (ps) and eye (mV) | UI/16 / UI/10 to UI/32 / UI/20 | 3.17, 2.6 | 0.25, 1.3 | 4.57, 2.8 | too coarse |
| | UI/32 / UI/20 to UI/64 / UI/40 | 3.21, 5.3 | 0.28, 7.2 | 0.22, 3.6 | too coarse |
| | UI/64 / UI/40 to UI/128 / UI/80 | 0.34, 3.7 | 0.16, 7.8 | 0.09, 6.6 | **kept, UI/64 / UI/40** |
| pulse_post, eye (mV, pulse_main at UI/40) | UI/16 / UI/10 to UI/32 / UI/20 | 2.1 | 1.0 | 0.3 | **kept, UI/16 / UI/10** |
| | UI/32 / UI/20 to UI/64 / UI/40 | 0.9 | 1.7 | 1.2 | |
| skew, skew (ps) | UI/16 / UI/10 to UI/32 / UI/20 | 3.85 | 0.23 | 5.34 | too coarse |
| | UI/32 / UI/20 to UI/64 / UI/40 | 3.29 | 0.13 | 0.86 | too coarse |
| | UI/64 / UI/40 to UI/128 / UI/80 | 0.37 | 0.15 | 0.07 | **kept, UI/64 / UI/40** |
| sense, half step (mV) and largest section change | 80/200 to 40/100 ps | 0.03, 0.6% | 0.10, 2.1% | 0.23, 1.6% | too coarse |
| | 40/100 to 20/50 ps | 0.07, 1.4% | 0.01, 0.2% | 0.05, 0.2% | **kept, 40/100 ps** |
| compare, offset (mV) | 80/400 to 40/200 ps | 0 | 0 | 0 | **kept, 80/400 ps** |
| | 40/200 to 20/100 ps | 0 | 0.05 | 0 | |

The eye figure is the largest change over FFE codes 0 to 10 of the peak-distortion eye of the two pulses, which lies between 1.0 and 1.54 V. The gain moved by at most 0.13% in any halving. At UI/40 the skew deck reads within 0.04 ps of the skew that pulse_main reads at every corner (tt -0.44 and -0.39 ps, slow 0.07 and 0.04 ps, fast -0.21 and -0.18 ps).

The coarser steps save little, because the decks spend most of their time at the clock and data edges, where the error control sets the step. On a loaded machine (load 5 to 7 on 8 cores) the changed decks took, at tt, 12.8 CPU s for pulse_post (21.2 s before), 7.2 s for sense (10.4 s) and 5.0 s for compare (7.2 s).

No deck takes `.options klu`. Each deck was run at tt with and without it at the same time on one machine, at the steps used before this choice, with these CPU seconds:

| Deck | KLU | Sparse |
|---|---|---|
| clock | 142.3 | 75.2 |
| pulse_main | 50.8 | 50.1 |
| pulse_post | 35.6 | 36.5 |
| skew | 28.1 | 25.2 |
| sense | 9.6 | 10.2 |
| compare | 6.7 | 6.5 |

Only the clock deck's parameters moved between the two, by at most 0.69 ps of high time.

## Rate estimate

The rate estimate, with the noise and jitter of its .noise runs, is described in the model note (Kamrail model, Rate estimate). Those runs follow training in each run that judges an eye, and are not part of the characterisation.

## Results

### Clock tables and sensor zeros with the earlier sensor

The figures below come from three runs of `signoff sim signoff/kamrail.toml model --corner tt --at duty_error=E --at bitrate_gbps=0.8` on the schematic blocks of commit 77d0df1, with the decks described here (run folders model_tt_p8c, model_tt_0 and model_tt_m8c). LSB here is one code.

| Figure | tt, +8% | tt, 0% | tt, -8% |
|---|---|---|---|
| Duty at code 32, drv_en low | 58.50% | 49.99% | 41.47% |
| Duty at codes 0 / 63, drv_en low | 46.22 / 70.39% | 37.73 / 61.87% | 29.12 / 53.33% |
| Mean of the sensed clock at codes 0 / 32 / 63 | -54.8 / 109.9 / 267.4 mV | -163.6 / -0.2 / 158.0 mV | -273.6 / -110.0 / 48.6 mV |
| Mean step, average (smallest to largest) | 5.11 mV (4.74 to 6.03) | 5.10 mV (4.24 to 5.94) | 5.11 mV (4.61 to 5.98) |
| drv_en step of the high time at the six codes of clock_high | -1.07 to -1.35 ps (codes 7 to 12) | -0.21 to +0.22 ps (30 to 35) | +0.50 to +1.52 ps (52 to 57) |
| sense_scale, sense_half_mv | 1.0017, 2.71 mV | 1.0017, 2.71 mV | 1.0017, 2.71 mV |
| sense_tau_ns | 29.6, 10.4, 4.03 | 29.6, 10.4, 4.03 | 29.6, 10.4, 4.03 |
| Sensor readings at codes k / k + 1, chop low and high | -3.85 and +4.10 / +1.15 and -1.11 mV | -0.14 and +0.16 / +4.67 and -4.67 mV | -1.41 and +1.34 / +3.98 and -3.97 mV |
| sensor_zero_code (transistor) | 9.779 | 32.031 | 54.257 |
| sensor_zero_model_code | 9.779 | 32.031 | 54.253 |
| crossing_zero_code | 9.157 | 32.037 | 54.884 |
| sensor_zero_model_error_lsb | 0.000 | 0.001 | 0.004 |
| sensor_zero_offset_lsb | 0.621 | -0.006 | -0.626 |
| Trained code, decisions, model even/odd | 10, 30, 14.44 ps | 32, 8, 0.46 ps | 54, 30, 16.37 ps |

The model's sensor lands where the transistor sensor does, which is what a linear filter on the clock with a scale of 1.0017 should give. Both lie 0.62 to 0.63 LSB from the crossings' zero, which is the offset of Kamrail architecture (Where the sensor's zero lies), not yet removed in these circuits. The offset changes sign with the input duty error, since the trim then slows the other edge, and it vanishes at code 32, where the trim slows neither. At +8% the model trains code 10, as the dcc bench's transistor search does at tt without mismatch, and its even/odd of 14.44 ps is close to the bench's 15.23 ps. Before this change the model's sensor read the duty, and the model printed 6.6 ps at +8% and 2.5 ps at -8% at tt (README).

Two earlier runs of the same bench took the decks' operating point at their first code. The zero deck's sensor then started 0.5 V from its average and had not settled when the first setting was read, which put the model 0.03 LSB (+8%) and 0.11 LSB (-8%) from the transistor sensor. The operating point at code 32 removed that.

### Sensor with the limiter

The figures below are from one run at each corner of `signoff sim signoff/kamrail.toml model --corner C --at duty_error=0.08` on the committed limiter sensor, DAC loop and clkbuf (schematic blocks, extracted output stage), with the half step as the fit then read it. The half step read from the settled levels, as the characterisation now reads it, is 1.60 mV on the same tt run.

| Figure | tt | slow | fast |
|---|---|---|---|
| sense_tau_ns | 8.69, 3.88, 3.87, 3.86 | 9.50, 7.37, 3.89, 3.89 | 6.43, 4.78, 2.66, 2.66 |
| sense_gain_mv (mV/%), sense_scale | 8.65, 0.795 | 7.05, 0.744 | 10.56, 0.848 |
| sense_clock_lag_ns | 6.46 | 7.74 | 5.24 |
| sensor_zero_code (transistor) | 9.489 | 8.005 | 9.837 |
| sensor_zero_model_code | 9.473 | 7.987 | 9.831 |
| crossing_zero_code | 9.573 | 7.994 | 9.892 |
| sensor_zero_offset_lsb | -0.084 | +0.011 | -0.055 |
| sensor_zero_model_error_lsb | 0.016 | 0.018 | 0.006 |
| Trained code, decisions, model even/odd | 9, 30, 14.06 ps | 8, 32, 3.15 ps | 10, 30, 1.86 ps |
| CPU of clock_low, clock_high, zero (s) | 226.7, 102.9, 219.0 | 215.8, 97.9, 226.7 | 240.2, 103.3, 207.1 |

The sensor's zero lies within 0.09 LSB of the crossings' zero and the model's within 0.02 LSB of the transistor sensor's at all three corners. At tt the zero lies at code 9.57, so the trained code 9 leaves 14 ps, which is the loop's rounding and not the sensor. The runs shared the machine with up to eight other jobs, so their CPU seconds are high.

### Other figures

The figures below are from the schematic, from `python3 -m kamrail.characterise` at 0.8 Gb/s with +8% input duty error, one run at each corner, with the clock deck as it was before the clock tables were split (Gray order, drv_en high) and the sensor's gain in place of its scale. Decks ran four at a time on a shared machine.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 32 | 58.51% | 58.92% | 58.26% |
| Duty at codes 0 / 63 | 45.80 / 70.57% | 45.56 / 71.62% | 45.65 / 70.22% |
| Mean step (smallest to largest), monotonic | 0.393% (0.321 to 0.536), yes | 0.414% (0.314 to 0.571), yes | 0.390% (0.328 to 0.542), yes |
| skew_ps | -0.17 ps | 0.59 ps | -1.39 ps |
| pulse_main peak | 0.803 V at 1.38 UI | 0.843 V at 1.41 UI | 0.758 V at 1.38 UI |
| pulse_post peak | 32.0 mV | 33.3 mV | 30.4 mV |
| All-zero level at the modulator | -0.989 V | -1.038 V | -0.936 V |
| Cursors at the peak phase, share of that level | 96.7% | 97.1% | 96.5% |
| sense_gain_mv | 13.02 | 13.02 | 13.02 |
| sense_half_mv (LSBs of the mean step) | 2.73 (0.53) | 2.72 (0.51) | 2.89 (0.57) |
| sense_tau_ns | 29.7, 10.3, 4.05 | 36.5, 12.6, 5.14 | 23.9, 8.23, 3.26 |
| Fit misfit, rms over the largest step | 0.19% | 0.14% | 0.23% |
| cmp_vos_mv (hysteresis) | -0.05 (0) | 0.00 (0.05) | 0.00 (0.05) |

| CPU seconds | tt | slow | fast |
|---|---|---|---|
| clock | 46.4 | 47.9 | 49.6 |
| pulse_main | 24.4 | 24.8 | 23.3 |
| pulse_post | 20.7 | 17.1 | 16.0 |
| sense | 6.5 | 6.8 | 5.6 |
| compare | 5.4 | 4.8 | 4.6 |
| Total | 103.5 | 101.3 | 99.1 |

Two further runs at tt checked the other cases that the benches use. With -8% input duty error the duty is 41.50% at code 32 and 28.69 to 53.38% over the codes (109.5 CPU s). At 1.0 Gb/s with +8% it is 59.06% at code 32 and 43.02 to 74.54%, and the main pulse peaks at 0.770 V (93.7 CPU s).

## Accuracy and limits

- The pulses end 32 UIs after the launch, and about 3% of the low-frequency level lies in the tail beyond, which the model does not see.
- The sensor deck drives the sensor with 0.65 V at every corner, so the gain hardly moves between corners. clkbuf swings 0.61 to 0.66 V over the corners, which would scale the gain by -6 to +2%.
- The slowest sensor time constant is 24 to 37 ns, well above the 13 ns that Kamrail architecture (Clocking and duty correction) assumes, so a one-LSB step settles more slowly than that section counts on.
- The runs carry no mismatch, so the comparator offset is the schematic's own, within the 0.05 mV resolution.
- The mean table away from codes k and k + 1 carries the sweep's lag, up to about 0.85 mV near the zero, of a sign that depends on the sweep's direction. It moves the model's decisions only at codes whose mean lies within that much of the threshold.
- A run whose drv_en-low mean has no zero among the codes stops, since the zero deck has no codes to hold. This is the case beyond the trim range, such as +-15% input duty error, where no model run is made.
- The model's drv_en-high duty covers six codes. Training ends within about 0.8 LSB of the model's zero, which lies within a fraction of an LSB of codes k and k + 1, so the trained code falls inside. A trained code outside them stops the training bench rather than give an even/odd that was not measured.
- The zero deck reads the sensor with the chip's comparator and clkdiv but without mismatch, so the figures show the circuit's systematic zero. Mismatch is the dcc bench's task.
- The five decks took 90 to 105 CPU seconds at each corner before the step choice above, about half of it in the clock deck. The figure moves with the load on the machine by up to a factor of 2 on this kind of machine, so CPU figures are compared only between runs made at the same time.
