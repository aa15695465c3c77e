# dcc bench

## CPU time of the first trim search

The first version of the bench settled every decision to 0.05 LSB of its step, drove the code bits, chop, half and drv_en through kit buffers, loaded q with a kit flip-flop, tied each mux data input with its own tie cell, and ran at a maximum time step of 35 ps. On mismatch sample 1 at typical it took 12 decisions over 1.90 us of simulated time and 540 CPU s, about 285 CPU s a microsecond, against 300 s a sample. The std cells alone held 92 of the deck's 320 or so transistors, and ngspice spends nearly all of its time evaluating devices. The time step was held at 35 ps for most of the run.

We made three changes.

- Decisions at codes two or more away from the guess and from both ends of the bracket wait only until the step is within 0.8 LSB, and both codes of the trip pair are decided again at 0.05 LSB if they were first decided coarsely. On a model of the four searches with the zero between codes 4 and 20 and an offset of 0.9 LSB rms, this cut their mean simulated time from 2.0 to 1.5 us.
- Inverters in place of the buffers and of the flip-flop, and one tie cell of each level for both muxes, bring the std cells down to 30 transistors.
- The maximum time step is 50 ps. In 300 ns runs at typical it moved the clock's high-low difference by 0.4 ps and the sensor output by 0.04 mV from a run at 17 ps, where 70 ps moved them by 1.6 ps and 0.3 mV.

## CPU time still above 300 s

After these changes the ten mismatch samples at typical took 1.46 to 2.28 us of simulated time, 13 to 22 decisions and 318 to 516 CPU s. A fine decision needs 106 ns at typical, because the sensor's slowest pole is 29.7 ns and not the 13 ns of Kamrail architecture (Clocking and duty correction), and every search needs at least two of them. The clock path also simulated at 180 to 250 CPU s a microsecond on this machine while other jobs shared it, against the 160 that Kamrail architecture (Benches) counts on. We kept the 0.05 LSB wait of the fine decisions, which is what the RTL's default settle gives at the slow corner, rather than trade trip accuracy for time. The longest of these runs took 8.6 minutes of wall time.

## CPU time with the faster sensor

Kamrail architecture (CPU budget) asks for 150 CPU s a sample, with only the blocks whose timing the bench reads. Every figure below is from a run of the dcc bench on the schematic blocks at typical with +8% input duty error, on a machine whose eight cores were shared with five other jobs. The same 150 ns piece of the deck took 43 to 58 CPU s from one hour to the next there, so a CPU figure compares only with those taken beside it.

Before the changes below, with the earlier sensor and a 50 ps step, the run without mismatch took 501 CPU s over 1462 ns and 13 decisions, and mismatch samples 1 and 2 took 523 and 707 s over 1482 and 2032 ns (13 and 19 decisions). That is 0.34 to 0.35 CPU s a simulated nanosecond.

We made four changes.

- The register bits, chop, half, drv_en and reset come from sources through 2 kohm, the mux data inputs are tied through 2 kohm, and q is loaded with 3 fF, in place of eleven kit inverters and two tie cells. Three 150 ns runs of the deck, one after another, took 74.6 CPU s with the cells and 57.7 s without. Without mismatch the trips, the trim and the even/odd stayed the same (9, 9, 9, 9, trim 10, 15.02 ps before and 15.01 ps after). A mismatch sample of a given number is a new draw, since the kit cells' transistors no longer take part in it.
- The first search starts at the code nearest the zero that the plan's 0.38% LSB gives for the input duty error (code 10 at +8%), and steps out from it as the later searches do. Without mismatch, these two changes cut the decisions from 13 to 8, the simulated time from 1462 to 1122 ns and the CPU time from 501 to 320 s, still with the earlier sensor. Mismatch samples 1 and 2 took 352 and 525 s (10 and 18 decisions).
- The waits follow the four sections of the new sensor, fitted to the characterisation's sensor deck at each corner. A one-LSB step settles to 0.05 LSB in 41 ns at typical against 106 ns before.
- The last two readings of the clock each span 8 periods, two clk100 periods, because the comparator's clock shifts every fourth period by about 0.4 ps. The reading with drv_en high starts 60 ns after drv_en rises, once the bias boost window has closed; at 50 ns it still caught the closing.

A fine decision at typical now takes 50 ns, the sensor's 41 ns and the wait for the next clk100 edge. Four trips need at least eight decisions, and the start wait of 77 ns and the two readings (113 ns) come on top, so a sample takes at least about 550 ns of simulated time. A sample whose comparator offset puts the chop-high trip several codes from the chop-low trip needs more, since the second search steps out from the first trip; one with seven codes between them took 20 decisions. The new sensor's limiter and buffer cost about a tenth more CPU time a nanosecond (64.5 against 57.7 s for the same 150 ns, on a version with the same stages).

With the new sensor, the new dcc_adjust with its DAC loop and the 25 ps step below, the run without mismatch took 354 CPU s over 542 ns and 8 decisions (trips 9, 9, 9, 9, trim 10, 5.65 ps), and mismatch samples 1 and 2 took 453 and 435 s over 822 and 752 ns (14 and 13 decisions). That is 0.55 to 0.65 CPU s a nanosecond, so the bench misses the 150 s by a factor of about three. The simulated time without mismatch fell from 1462 to 542 ns, and the smaller step took back part of that saving.

The levers that are left cost coverage or accuracy, and none was taken. A 50 ps step would save about a third of the CPU time (74 against 109 s in the 200 ns runs below) and leave the figures up to 2 ps and 0.1 LSB off. The run without mismatch took 247 s at 50 ps, while the machine was less loaded, with the half-step chop-low trip one code lower (8) and 6.18 ps in place of 5.65 ps. Dropping the reading with drv_en low would save 30 ns of 542. Ideal sources in place of the bias block would drop its mismatch, and the final reading depends on how vbn_data rises. Fewer decisions would need a search that does not confirm both codes of every trip pair.

## Time step

Halving the step did not leave the figures where the earlier note said. We ran the deck for 200 ns at typical and code 9 with drv_en low, and read the clock's high-low difference and the mean sensor output over its last 40 ns, with the earlier sensor and with a version of the new one that has the same stages.

| Largest step | High-low, earlier sensor (ps) | Sensor output (mV) | CPU (s) | High-low, new sensor (ps) | Sensor output (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| 50 ps | -1.97 | -6.056 | 74 | -3.85 | 0.366 | 90 |
| 35 ps | -3.13 | -6.346 | 87 | | | |
| 25 ps | -3.64 | -6.467 | 109 | -5.62 | 0.012 | 130 |
| 12.5 ps | -3.96 | -6.525 | 176 | -5.84 | -0.044 | 200 |
| 50 ps, trtol 1 | -4.07 | -6.304 | 138 | | | |

At 50 ps the high-low difference is 2.0 ps and the sensor 0.4 mV (about 0.1 LSB) away from the run at 12.5 ps, and at 25 ps within 0.3 ps and 0.06 mV. The bench therefore runs at 25 ps, which costs about 45% more CPU time a nanosecond than 50 ps. A tighter truncation tolerance (trtol 1) at 50 ps brought the clock close but left the sensor 0.2 mV away, and cost more than 25 ps. These runs were taken at typical only.

## CPU time without the divider's toggles and bias

Two blocks whose timing the bench never reads took most of its CPU time. In a 60 ns piece of the characterisation's clock deck at typical, the whole clock path took 34.5 CPU s, 18.3 s with clkdiv's input stage alone (the toggles out) and 23.9 s with ideal sources in place of bias. The bench now keeps `clkdiv_front` as the load on clkp and clkn and drives the comparator's clk100 from a pulse source with the divider's phase, high time and edges at each corner, read from runs with the whole clkdiv. The bias outputs are held at the levels of two operating points of the whole deck, at drv_en low and high, through bias's own output filters. The stand-ins draw the same mismatch numbers as the devices they replace, so a sample keeps its number. Each search also starts from a threshold estimated from the sensor output at its first code, which cut the decisions of mismatch sample 1 from 14 to 10.

Run side by side with the earlier bench, at +8% input duty error on a machine shared with four to seven other simulations, the run without mismatch at typical took 182 against 325 CPU s and sample 1 took 185 against 389 s. Trims and residuals stayed within 0.13 ps: 10, 8 and 10 at typical, slow and fast with 5.61, 2.95 and 0.90 ps (5.65, 2.90 and 1.01 ps before), and trim 6 with 3.84 ps for sample 1 (3.71 ps before). Sample 9 now ends at trim 9 with 10.32 ps instead of trim 10 with 9.33 ps, because its half-step chop-high decision at code 2 sits at the comparator's threshold and flipped. The bench is still over 150 s a sample for samples whose comparator offset is a few LSB, since their second search steps out from the first trip.

## First decision before the range loop settled

With the larger dcc_adjust pairs the dcc bench at tt and +8% without mismatch gave trips 10, 9, 8, 9: the chop-low search with the half step low tripped two codes above the one with it high, where the rule allows at most one. Its first decision, at code 10 and 79 ns, read the sensor output at -0.12 mV where the same code read about 1.79 mV later in the run.

The cause is the start. The operating point is taken with the clock stopped, and dcc_adjust's range loop then rings before it holds the DAC current: in the same deck held at code 10, the output read 5.90 mV at 60 ns, -0.10 mV at 80 ns and 1.79 mV from 130 ns on at tt, and at slow it settled to 5.85 mV only near 200 ns. The earlier dcc_adjust had settled before the first decision.

The bench now takes no decision before 200 ns. The same run then gave trips 9, 9, 9, 8 and trim 10 with 6.22 ps, with the first decision at 209 ns reading 1.84 mV.
