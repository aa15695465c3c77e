# Block characterisation

The real-number model takes its figures from four or five short transistor runs at the corner of the run. `characterise(settings, folder, pulses)` in `kamrail/characterise.py` writes the decks into the run folder, runs them with ngspice (one thread each, up to four at once) and writes `model_params.txt` in the format that the model reads. The model bench calls it, and `python3 -m kamrail.characterise` does the same from the signoff environment and prints the main figures.

Every deck includes the corner's models from `$SIGNOFF_HEADER` and the leaf blocks from `$SIGNOFF_NETLIST`, so each block is its transistor netlist. Sources reach the blocks through a resistance and with finite edges. Register bits and static logic levels come from the logic supply through 200 ohm. A simulation that fails, or an extraction that finds its waveform out of shape, stops the run with an error, and no figure is filled in.

## Decks

| Deck | Blocks | Stimulus | Parameters |
|---|---|---|---|
| clock | bias, dcc_adjust, clkbuf, with two mux21, duty_sense and clkdiv as loads | bench clock at 0.5 + duty_error through 50 ohm, 60 ps edges; all 64 codes, two periods each | duty_table |
| pulse_main | bias, both mux21, predrv m=25 and m=10, drv (C2 code 4, FFE 0), both txpad, 1 nH bond wires, trace, 45 ohm to vhv with 150 fF | 50% mux clock; one main 1 amid zeros, then a 1010 segment | pulse_main, skew_ps |
| pulse_post | as pulse_main with only pen0 set | main data all zeros, one 1 on the post stream | pulse_post |
| skew | as pulse_main | 50% mux clock, the 1010 segment alone with its first 1 at the pulse's launch bit | skew_ps |
| sense | duty_sense with strongarm on a 10 ns clk100 | mux clock at 50%, the half step, then 45% and a step to 55% | sense_gain_mv, sense_half_mv, sense_tau_ns |
| compare | strongarm | staircase of input difference, one decision a step | cmp_vos_mv |

A run at 0% input duty error runs clock, pulse_main, pulse_post, sense and compare. A run at +-8% is judged on even/odd alone (the model note lists the rows of each run), so it runs clock, skew, sense and compare, and its parameter file has no pulse keys. The skew deck is 21 UIs long against 54 for pulse_main.

The mux clock of the pulse and sensor decks stands in for clkbuf. Each side swings 0.65 V below vdd through 140 ohm with linear 350 ps ramps, which is about clkbuf's own 220 ps 20-80% edge in the clock deck at tt. The mux data are CMOS levels through 500 ohm (about the ser42 output driver) with 100 ps edges, set half a UI ahead of the launch.

### Clock path

The codes are visited in Gray order, so one code bit moves at a time, and each code is held for two bench periods. The code changes 0.03 periods ahead of a rising edge of the bench clock. The first period lets the path settle, and the second is the measurement window. The window must hold exactly one rising and one falling crossing of v(clkp) - v(clkn). The duty is (t_fall - t_rise) modulo the period, over the period, whichever edge comes first. The crossings stay at least 0.12 periods (300 ps) from the window's edges at all three corners. Both muxes carry a static 1010 pattern, so their outputs switch on every clock edge.

### Pulses

The time origin is the rising crossing of v(ckp) - v(ckn) at the mux clock pins that launches the bit. The DC operating point starts the run settled with all zeros. The all-zero level is the clock period that ends one period before the launch, repeated, so the clock feedthrough (0.8 mV peak to peak at the modulator at tt) cancels. The pulse is (v - level) / 2 in 1024 samples at UI/32. The post pulse is negated, so a slice that subtracts gives a positive pulse.

In pulse_main the 1010 segment starts one UI after the last pulse sample and carries its ones in even UIs, as the lane's pattern does. The skew deck starts the same segment at the launch bit, after the settled all-zero start, and places its window from the delay of the segment's first rising crossing. It follows a long run of zeros, so the trace's slow tail still shifts its mean by about 50 mV over the UIs that are measured at tt. At 0 V that moves the rising and falling crossings apart and reads as -71 ps of skew. The crossings are therefore taken about a mid level, which at each crossing is the mean of the levels in the middle of the two UIs beside it. The mid level follows the tail but not a duty error, which would move the mean instead. We skip the first 4 UIs of the segment, and skew_ps is the mean even UI less the mean odd UI over the next 10.

### Sensor

The sensor's clock source starts both sides at their mid level and begins in the middle of a high phase, so the filters start at their own average. The record holds three steps: the half step at 50% duty (chop low), the change to 45% with half low, and the step from 45% to 55%. Segments after the first 40 ns are 130 ns long.

All three steps are fitted at once to a sum of step responses of three first-order sections, with a free size for each step. The record need not settle between steps. The comparator's kickback and the clock ripple repeat with clk100, so every phase bin (100 a clk100 period) for each pair of successive decisions gets a free level of its own. A duty change acts as a comb of narrow pulses, whose low-frequency part is a step half a period ahead of the centre of the first changed high time, and the steps are placed there. For given time constants the sizes and levels are a linear least-squares problem. The time constants are picked on a coarse grid and refined by damped Gauss-Newton on their logarithms, with numpy alone.

- sense_gain_mv is the 45% to 55% step over 10.
- sense_half_mv is the size of the half step, positive when it reads as a higher duty.
- The run stops if the slowest time constant is more than a third of a segment, or if the fit leaves more than 1% of the largest step unexplained.

### Comparator

The inputs step every 10 ns from -2 mV to +2 mV and back in 0.1 mV steps, about a common mode of vdd - 0.325 V, through 2 kohm with 0.25 pF to ground. q is read 4 ns after each rising clk edge. Each half of the staircase must flip exactly once. cmp_vos_mv is minus the mean of the two trip points, to a resolution of 0.05 mV, and half their difference is kept as hysteresis. This deck runs at a relative tolerance of 1e-4, because at the default some decisions within 0.5 mV of zero came out wrong.

## Time steps

Each deck's print step and largest step were chosen by halving both on transistors at tt, slow and fast, from four times the step in use before down to half of it. A step is kept where halving it moves no parameter by more than the threshold below at any corner, and the coarsest such step was taken. Each threshold is about 0.05 LSB of the trim, or an amount that small against the row that the parameter feeds.

| Parameter | Threshold | Reason |
|---|---|---|
| duty_table | 0.5 ps of high time at any code | 0.05 LSB, a third of the 0.15 LSB that the sensor's zero may lie from the crossings' zero |
| skew_ps | 1 ps | 0.05 LSB of even/odd, 2.5% of the 40 ps row |
| pulse_main, pulse_post | 1% of the peak-distortion eye at every FFE code | a twentieth of the 20% model agreement row |
| sense_gain_mv, sense_half_mv, sense_tau_ns | 1%, 0.25 mV (0.05 LSB), 2% for each section | the gain does not move the sensor's zero, and the slowest section sets the settle |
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

`ber_estimate` in `kamrail/stateye.py` gives log10 of the bit error rate of a statistical eye from the two pulses, the post slice count k, and the noise and jitter that it is told to assume.

- The combined pulse is h_main - k h_post delayed one UI, since the post stream carries the previous bit.
- At a sampling phase the main cursor is A, and every other cursor at that phase adds +-1 times itself with equal chance. The ISI levels stay exact (to 1 nV) up to 4096 of them, then they are spread onto a uniform grid of 4096 levels that keeps the mean.
- Noise (rms, differential) and random jitter add in power. The jitter term is the jitter times the rms slope of the waveform at the sampling instant over all symbol patterns, sqrt(sum of h'(t_j)^2) over the cursors.
- The rate is the mean over ISI levels of (Q((A + isi - th)/sigma) + Q((A - isi + th)/sigma)) / 2, summed in the log domain so that phases far in the tail can still be compared.
- The phase is searched over one UI around the pulse peak at threshold 0, then the threshold is scanned over +-A/2 at that phase.
- A rate below 1e-40 is returned as -40 with a flag that says so.

The transistor runs carry no noise or random jitter, since ngspice devices are silent in transient, so the rate is an estimate that holds only for the noise and jitter given with it.

## Results

The figures are from the schematic, from `python3 -m kamrail.characterise` at 0.8 Gb/s with +8% input duty error, one run at each corner. Decks ran four at a time on a shared machine.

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
- The five decks took 90 to 105 CPU seconds at each corner before the step choice above, about half of it in the clock deck. The figure moves with the load on the machine by up to a factor of 2 on this kind of machine, so CPU figures are compared only between runs made at the same time.
