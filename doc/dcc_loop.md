# DCC loop

The loop sets the 6-bit trim of dcc_adjust so that the clock reaching the muxes has 50% duty. The duty sensor low-passes clk and clkb where they enter the muxes, and the StrongARM comparator reads the difference of the two averages on every rising edge of clk100. The loop runs in the logic on clk200 and uses the comparator decision after two flip-flops. It drives code[5:0], chop and half.

## Searches

We run four searches, one for each setting of chop and half, always in the same order.

| Search | chop | half | Starting code |
|---|---|---|---|
| 1 | 0 | 0 | 32 |
| 2 | 1 | 0 | trip of search 1 |
| 3 | 0 | 1 | trip of search 2 |
| 4 | 1 | 1 | trip of search 3 |

- The decision is dec = q XOR chop. dec = 1 means the duty is above 50%, and the code steps down by one. dec = 0 steps it up by one.
- The code moves one step per decision and never jumps, because every step also moves the logic's own clock edges.
- Each decision is taken SETTLE clk100 cycles (register field, default 10) after the last change of code, chop or half.
- A search ends at its trip, the lower code k of the first pair k, k+1 between which the decision changes.
- With S the sum of the four trips, the trim is (S + 5) >> 2.

Chop swaps the sensor's two paths ahead of its last two filter sections and the comparator, and the logic inverts q to match, so a comparator offset moves the trips of the chop-low and chop-high searches by equal amounts in opposite directions. Half adds a step of 0.5 LSB (h) ahead of the swap, which reads as a slightly higher duty whatever the chop setting.

## Why four trips give the trim

We count codes in LSBs and write z for the true zero, the real-valued code at which the duty is exactly 50%. An offset of v LSB that favours dec = 1 with chop low favours dec = 0 with chop high. The decision at code c is then 1 when c - z + h·half + v > 0 with chop low, and when c - z + h·half - v > 0 with chop high. The decision changes where c crosses the threshold z - h·half - v (chop low) or z - h·half + v (chop high), so the trip of a search is the floor of its threshold.

| Search (chop, half) | Trip |
|---|---|
| (0, 0) | floor(z - v) |
| (1, 0) | floor(z + v) |
| (0, 1) | floor(z - v - h) |
| (1, 1) | floor(z + v - h) |

With h = 1/2 the identity floor(x) + floor(x - 1/2) = floor(2x) - 1 pairs the searches of equal chop, so S = floor(2z - 2v) + floor(2z + 2v) - 2. A sum floor(a) + floor(b) is floor(a + b) or floor(a + b) - 1, so S is floor(4z) - 2 or floor(4z) - 3. The offset has dropped out, and the zero lies in [S/4 + 0.5, S/4 + 1). The code nearest S/4 + 0.75 is floor(S/4 + 1.25) = (S + 5) >> 2. The zero lies within 0.25 LSB of S/4 + 0.75 and rounding adds at most 0.5 LSB, so the trim is within 0.75 LSB of the zero whatever the comparator offset.

When h is not exactly 0.5 LSB, the bound moves by about half the error. It is 0.82 LSB at h = 0.35 LSB and 0.67 LSB at h = 0.65 LSB. The sensor gives h = 0.49 to 0.52 LSB at the three corners, so the bound stays within 0.76 LSB.

## Worked example

The zero is at code 10.47 and the comparator offset is +6.9 mV at 4.52 mV an LSB (v = 1.527 LSB).

| Search (chop, half) | Threshold | Trip |
|---|---|---|
| (0, 0) | 8.943 | 8 |
| (1, 0) | 11.997 | 11 |
| (0, 1) | 8.443 | 8 |
| (1, 1) | 11.497 | 11 |

S = 38, so the zero must lie in [10.0, 10.5), which holds. The trim is (38 + 5) >> 2 = 10, 0.47 LSB below the zero. The two chop-low and chop-high trips alone (8 and 11) have an odd sum and leave the rounding to the offset.

## Time-outs

- A search that stands at code 0 with dec = 1, or at code 63 with dec = 0, cannot continue and ends in a time-out.
- The training also times out when it has taken more than 2^TIMEOUT decisions in total (TIMEOUT is 7 to 12, default 8).
- A trip at (0, 1) or (62, 63) is a valid trip.
- On a time-out the sequencer flags a DCC time-out and keeps drv_en low.

A search that starts at code s and trips at k takes s - k + 1 decisions going down and k - s + 2 going up, since its first decision cannot end it. The count grows with the first trip's distance from code 32 and with the offset, because each later search crosses 2|v| codes. A part at slow with z = 8 and v = 5 LSB takes 30, 12, 12 and 12 decisions, 66 in all, which is more than the 64 of TIMEOUT = 6. The smallest setting is therefore 7 (128 decisions).

We counted the decisions over the parts that the range lets train within three sigma of the spread aims at slow (sigma_z = 1.7 LSB, sigma_v = 1.5 LSB). That is zeros within 5.1 LSB of code 8 (+8%) or code 56 (-8%), offsets up to 4.5 LSB of either sign, and half steps from 0.35 to 0.65 LSB, on a 0.01 LSB grid.

| Parts | Worst part | Trips | Decisions |
|---|---|---|---|
| +8%, zero within 5.1 LSB of code 8 | z = 4.85, v = +4.5, h = 0.35 | 0, 9, 0, 9 | 65 |
| -8%, zero within 5.1 LSB of code 56 | z = 57.85, v = -4.5, h = 0.35 | 62, 53, 62, 53 | 63 |
| every part whose four trips lie in the range | z = 31.35, v = +31.0, h = 0.35 | 0, 62, 0, 62 | 224 |

TIMEOUT = 7 leaves about twice the worst count of that region, and the default of 8 (256 decisions) passes every part that can train at all. The counts come from `search_decisions` in `kamrail/logic.py`, which applies the rule above in closed form and is tested against a decision-by-decision model of the loop. The logic bench writes 6 to TIMEOUT, reads back 7, and trains the worst parts of the region at h = 0.5 with that limit (z = 5.95 and v = +4.49 LSB in 65 decisions, z = 58.25 and v = -4.49 LSB in 63).

An input duty error of 15% lies beyond the trim range, which is 12.0% to 13.0% on either side at the three corners, so the first search reaches code 0 or 63 with the decision unchanged.

## Sensor timing

The sensor settles a one-LSB step to within 0.05 LSB in 40.6 ns at tt, 48.8 ns at slow and 33.4 ns at fast (sense_tb on the present sensor). The four crossed corners were last read at most 49.3 ns on the sensor before its resizing for mismatch. A change of chop leaves under 0.001 mV after 100 ns. These figures are from the sensor unit testbench on the schematic. SETTLE defaults to 10 clk100 cycles, twice the slowest settling.

## Where the sensor's zero lies

An averaging sensor balances the mean of what it averages. The mux clock's mean is not zero where its crossings give 50% duty, because dcc_adjust trims by slowing one edge and clkbuf restores it only in part, which leaves the clock's high and low levels and its two edges unequal. In a deck of the clock path with +8% input duty and drv_en low, the zero of the clock's mean lay 0.63, 1.13 and 0.60 LSB above the crossings' zero at tt, slow and fast. Most of that came from the levels (-4.2, -9.6 and -2.0 mV of the -3.4, -6.6 and -3.1 mV mean at the crossings' zero), the rest from the edges. A sensor that averaged the clock voltage therefore left 15 ps of even/odd at tt and 33 ps at slow without mismatch.

The sensor now averages the switched tail current of a limiter on the mux clock. The current depends only on which side of the crossing the clock lies, so the levels do not reach the average. The edges still reach it through the charge that each edge moves through the limiter pair's gate and junction capacitance. With the larger dcc_adjust pairs, whose edges into clkbuf are faster and less equal, a 16u/0.5u pair put the zero 0.19 LSB below the crossings' zero at tt and fast. The pair is therefore 8u/0.25u, a quarter of the gate area at the same W/L (doc/failures/duty_sense.md). The model's sensor reads the mean of the limiter outputs at each code, taken on transistors by the characterisation with drv_en low, and the characterisation compares the two zeros (Kamrail block characterisation note).

| Corner, +8% input | Transistor sensor's zero (code) | Model sensor's zero | Crossings' zero | Sensor against crossings (LSB) | Model against transistor (LSB) |
|---|---|---|---|---|---|
| tt | 9.475 | 9.470 | 9.568 | -0.092 | 0.005 |
| slow | 8.242 | 8.224 | 8.227 | +0.015 | 0.018 |
| fast | 9.621 | 9.616 | 9.710 | -0.089 | 0.005 |

These are from one model bench run at each corner (`signoff sim` with `--at duty_error=0.08`, schematic blocks and the extracted output stage) on the present sensor, comparator and dcc_adjust, before the clean-clone run that the README gives. The rows sensor_zero_offset and sensor_zero_model hold them within 0.15 LSB at +-8% at every corner.

## Verification

The logic bench runs the loop around the real-number model and checks the residual, the distance of the trained code from the zero, in each case below. The expected trips follow from the table above with k = 20 and 4.52 mV an LSB.

| Zero | Offset | Trips | S | Trim | Residual |
|---|---|---|---|---|---|
| k + 0.9 | 0 | 20, 20, 20, 20 | 80 | 21 | +0.10 LSB |
| k + 0.47 | +6.9 mV | 18, 21, 18, 21 | 78 | 20 | -0.47 LSB |
| k + 0.47 | -6.9 mV | 21, 18, 21, 18 | 78 | 20 | -0.47 LSB |
| k + 0.47 | +10 mV | 18, 22, 17, 22 | 79 | 21 | +0.53 LSB |
| k + 0.47 | -10 mV | 22, 18, 22, 17 | 79 | 21 | +0.53 LSB |

Every residual must be at most 0.75 LSB. With +15% and -15% input duty error the training must end in a flagged time-out with drv_en low. The dcc bench finds the same four trips on transistors by bisection and applies the same rule.

## Transistor bench

The dcc bench (`python3 -m kamrail.dcc`) runs the trim search on the transistor clock path and judges the row even_odd_mismatch. signoff runs it once for each mismatch sample at the typical corner, and its header draws the sample with a fixed seed. The bench draws no random numbers of its own.

### Circuit

The deck holds dcc_adjust, clkbuf, duty_sense and strongarm, wired as in `circuits/tx_lane.sp`, with both mux21 instances and clkdiv_front (clkdiv's input stage, its clk400c driver and wire) on clkp and clkn as the load of clkbuf. The blocks come from `$SIGNOFF_NETLIST` and the models from `$SIGNOFF_HEADER`. The bench reads no edge of the divider's toggles or of bias, so they are left out of the transient.

- The clock is the lane's (400 MHz, 0.8 to 1.2 V a side through 50 ohm, 100 ps edges) with a p-side high time of 0.5 + duty_error. Both sides sit at 1.0 V until the middle of the first high phase, so the sensor starts near its average and not at the rails.
- clk100 comes from a pulse source with the divider's period and, at each corner, the phase, high time and edges that clk100 showed in runs of the bench with the whole clkdiv without mismatch at +8% (below; tt over a whole search, slow and fast from 60 to 160 ns at code 10). The comparator's clock input is still its own transistors. A PWL source with a repeat gave one wrong point at a repeat boundary in a slow run.
- Code bits, chop and half come from DC sources through 2 kohm, about a minimum logic cell's output resistance. The bench alters the DC sources between decisions. Kit inverters in their place cost about a fifth of the bench's CPU time, and no decision reads their edges.
- Sources drive vbn_clk and vbn_data at bias's own operating points (below). vbn_clk keeps bias's 10 kohm rppd and 4 pF cap_cmim, and vbn_data gets a 3 kohm source, about the 2.3 to 3.5 kohm that bias shows there at drv_en high at the three corners, and its 2 pF decap.
- drv_en is low during the search, as in training, so vbn_data is off and the mux tails are off. The mux data inputs are tied to vdd and vss through 2 kohm in a static 1010 pattern.
- q is loaded with 3 fF in place of the synchroniser's input.
- ser42, the logic on clk400c and clk200, and the predrivers behind the muxes are left out. The wire loads inside clkdiv_front and mux21 remain.

| Corner | clk100 rising at vdd / 2, modulo 10 ns | High time | Rise, fall (0 to 100 %) |
|---|---|---|---|
| tt | 9.059 ns | 5.052 ns | 183, 172 ps |
| slow | 9.520 ns | 5.085 ns | 255, 247 ps |
| fast | 8.745 ns | 5.033 ns | 131, 131 ps |

The decisions read q a fixed time after a clk100 rising edge, so only the edge times matter to them. Over a whole search at tt the divider's phase moved by 10 ps with the code, and mismatch sample 1 moved it by 19 ps.

### Bias operating points and mismatch

Before the transient the bench runs two operating points of the deck with the whole clkdiv and bias, at drv_en low and at drv_en high, and reads vbn_clk and vbn_data.

The kit draws every device's mismatch in the order of the netlist, and ngspice evaluates the agauss calls in every branch of the kit's MOSFET subcircuit, so a MOSFET draws 24 numbers, a cap_cmim 2 and an rppd, rhigh or rsil 3. The search deck lists its blocks in the order of the whole deck and holds, in place of bias and of the divider's toggles, stand-in subcircuits that draw as many numbers (1643 and 1268 with the present netlists) into 1 Mohm resistors on a node of their own. Every block therefore carries the same mismatch in both decks and in the earlier bench, and sample N is the earlier bench's sample N. In operating point decks of mismatch sample 1 at tt, every MOSFET of the search deck and of the whole deck drew the same delvto as in the earlier bench's deck (ngspice's expanded listing). A device type that is not in the count table stops the run.

The bench does not simulate the bias boost after drv_en rises, which closes about 50 ns later. No decision falls in it, and the reading with drv_en high starts 60 ns after drv_en rises.

### One transient

A fresh transient for every decision would cost far too much. The bench therefore runs one transient in the ngspice shared library through ctypes, stops it with `stop when time > T`, alters the sources and resumes. A unit test checks on an RC step that an altered source takes effect on resume. The mismatch is drawn once when the deck is loaded, so every decision of a run sees the same sample. The maximum time step is 25 ps. In 200 ns runs at typical and code 9 it kept the clock's high-low difference within 0.3 ps and the sensor output within 0.06 mV of a run at 12.5 ps, where 50 ps moved them by 2.0 ps and 0.47 mV. That check ran at typical only.

### Decisions

A decision is q read 8 ns after a rising edge of clk100, XOR chop. With the preamplifier ahead of the latch, q settles within 1.8 ns at tt and 3.1 ns at slow, but an input within tens of microvolts of the threshold takes longer, and the SR latch holds q until the next rising edge. The bench uses the last decision before the next change, not a majority of several.

After a change the bench waits for the sensor and then takes the next clk100 edge. The wait is the time in which a step of J LSB comes within 0.05 LSB (fine) or 0.8 LSB (coarse) of its final value, with the four sections fitted to the characterisation's sensor deck at the corner. A change of chop or half counts as a one-LSB step, and the start as a 64-LSB step.

| Step (LSB) | 1 | 2 | 4 | 8 | 16 | 64 |
|---|---|---|---|---|---|---|
| Fine wait at tt (ns) | 41 | 47 | 53 | 59 | 65 | 77 |
| Fine wait at slow (ns) | 50 | 57 | 64 | 71 | 78 | 92 |
| Fine wait at fast (ns) | 33 | 38 | 43 | 48 | 52 | 61 |
| Coarse wait at tt (ns) | 11 | 21 | 28 | 35 | 41 | 53 |
| Coarse wait at slow (ns) | 14 | 25 | 34 | 42 | 50 | 64 |
| Coarse wait at fast (ns) | 9 | 17 | 23 | 28 | 33 | 43 |

A fine decision at typical takes about 50 ns (the wait and the next clk100 edge), so a sample needs at least about 550 ns of simulated time. No decision comes before 200 ns. The operating point is taken with the clock stopped, and the range loop of the larger dcc_adjust then rings for about 130 ns at tt and 200 ns at slow: at code 10 and +8% the sensor output read -0.10 mV at 80 ns against its settled 1.79 mV at tt, and 6.72 mV at 100 ns against 5.85 mV at slow, so a first decision at 79 ns gave a chop-low trip two codes from the half-step search's. The start is also kept, because in the last 10 ns before the first decision the sensor output still moved by 0.06 mV at tt, 0.7 mV in mismatch sample 1 at tt and 2.0 mV at fast (runs at +8%).

### Search

The searches run in the RTL's order. The first starts at the code nearest the zero that the plan's 0.38% LSB gives for the input duty error (code 10 at +8%), and steps away from it as the later searches do from their guesses. Each later search starts at a guess (the first trip for the second search, and the trip of the earlier search with the same chop for the last two) and steps away from it by 1, 2, 4 and more codes until the decision changes, then bisects.

With mismatch the four trips can lie more than ten codes apart, because chop turns the sign of the comparator's offset and of the offset of the sensor's last two sections. Stepping out then takes most of a sample's decisions. The bench therefore also reads the sensor output avgp - avgn at the clk100 edge of each decision. After the first decision of a search, the output and its slope per code at the corner (3.50, 3.23 and 3.62 mV a code at tt, slow and fast, read at the trip pairs of runs without mismatch on the present sensor) give the code at which the output crosses zero. The comparator's own offset does not show in the output. It is taken as the first trip plus a half code less the output's zero at the first trip's pair, with the sign that chop gives it, and as zero in the first search. The search tries the two codes around this estimate first, the one nearer the guess before the other, and steps out from there by 1, 2, 4 and more codes when they do not hold the change of decision. The estimate chooses which codes are tried, never a trip. Unit tests check on a model with offsets ahead of and behind the chop and in the comparator that the trips equal those of the plain search, also with a slope twice too large or of the wrong sign.

A decision is coarse only when its code lies at least two codes from the guess, from the estimate and from both ends of the bracket. Such a code ends more than one code from the threshold unless it becomes one of the trip pair, so 0.8 LSB left of a step cannot turn it. Both codes of the pair are decided fine before a search ends, again if their first decision was coarse. A search that finds decision 1 at code 0, or 0 at code 63, raises a time-out and the run fails.

The code jumps, which the RTL never does. The trips are still the RTL's as long as the decisions are monotonic in the code, because a trip depends only on the decisions at k and k + 1. The trim is (S + 5) >> 2.

### Residual even/odd

After the fourth search the bench sets the trim with chop and half low. It reads the mean high phase less the mean low phase of v(clkp) - v(clkn) over 8 periods (two clk100 periods, since the comparator's clock moves every fourth period by about 0.4 ps) starting 10 ns later, with drv_en still low. It then sets vbn_clk and vbn_data to bias's levels at drv_en high and reads the same over 8 periods starting 60 ns later, when bias's boost window would have closed. The second reading is the figure, since the lane runs with drv_en high. In the runs at tt without mismatch and of sample 1, a reading 40 ns after the change gave 0.04 ps less than at 60 ns and one at 20 ns 0.3 to 0.4 ps less.

| Figure | Definition |
|---|---|
| even_odd_ps | magnitude of high_minus_low_ps |
| high_minus_low_ps | high phase less low phase at the trim with drv_en high, positive when the even UI is longer |
| high_minus_low_training_ps | the same with drv_en low, as during the search |
| trip_chopC_halfH | the trip of each search |
| trim, decisions | the trim and the number of decisions, coarse and fine |
| simulated_ns, cpu_seconds | simulated time and the CPU time of the whole run |

`decisions.txt` in the run folder lists every decision with its code, settings, step, time, sensor output and CPU seconds, `bias_low.txt` and `bias_high.txt` hold the bias levels, and `dcc.dat` holds the saved waveforms.

### Results

Without mismatch the dcc bench's transistor search and the model's training land on the same code or one apart, and the residual even/odd is a few picoseconds. The dcc figures are from one `signoff sim` run of the dcc bench at each corner with `--samples 0 --at duty_error=0.08` on commit d343e87 (the sensor and comparator sized for mismatch, the larger dcc_adjust pairs, no decision before 200 ns), and the crossings' zero from model bench runs at +8% on the same circuits (schematic blocks, extracted output stage). CPU seconds are those of a machine shared with up to ten other simulations.

| Corner, +8%, no mismatch | dcc trips (0,0), (1,0), (0,1), (1,1) | dcc trim | Zero of the crossings (code) | drv_en low (ps) | even_odd_ps | Decisions | Simulated (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 9, 9, 9, 8 | 10 | 9.57 | +8.30 | 6.22 | 8 | 748 | 119 |
| slow | 8, 8, 7, 7 | 8 | 8.23 | -4.54 | 6.57 | 9 | 809 | 113 |
| fast | 9, 9, 9, 9 | 10 | 9.71 | +4.83 | 3.06 | 8 | 678 | 93 |

The trims lie within the loop's rounding of the crossings' zero at every corner (0.43, 0.23 and 0.29 LSB). The design before the mismatch sizing gave trims 10, 8 and 10 with 5.61, 2.95 and 0.90 ps.

Before the limiter sensor the same bench left 15.23, 32.57 and 11.83 ps at tt, slow and fast, with the sensor's zero 0.6 to 1.2 LSB above the crossings' zero. At tt the zero lies at code 9.57, so codes 9 and 10 both lie within the loop's rounding, and the two searches round to either side of it. Raising drv_en moved the high phase by -2.2, -1.9 and -2.3 ps on that design, and by -2.1, -2.0 and -1.8 ps on the sized one.

The earlier bench, which simulated the divider's toggles and bias and stepped out from every guess, gave the same trims with 5.65, 2.90 and 1.01 ps, and trips 8, 8, 7, 7 at slow, where the chop-low decision at code 8 sits 0.04 mV from the threshold. The ten mismatch samples at typical are in CI, and their figures are in the README.

Kamrail architecture (CPU budget) allows 150 CPU s a sample. Every run below shared the machine with four to seven other simulations, and the same deck took 124 s in one run and 182 s in another, so a figure compares only with those taken beside it. Without mismatch the present bench took 122 to 182 CPU s at tt (542 ns simulated), 161 to 176 s at slow (752 ns) and 105 to 118 s at fast (462 ns), and the earlier bench took 325 s at tt beside it. Mismatch sample 1 at tt took 185 s with 10 decisions (682 ns), and the earlier bench 389 s with 14 decisions (822 ns) beside it, with the same trips and trim (7, 4, 7, 4 and 6). Samples 8 and 9 took 219 and 208 s with 14 decisions each, where the earlier bench had needed 21 and 20 decisions in the last clean-clone CI run. Before the stand-ins were added the bench drew other samples. Nine of ten ran to the end in 124 to 284 CPU s with 8 to 16 decisions, and one timed out in its second search at code 0, as the earlier bench did on the same draw. A sample whose comparator offset is a few LSB still takes more than 150 s, because the first search cannot know that offset and steps out to it.

### 100 mismatch samples

`make dcc-100` runs the bench outside CI at three settings, one after the other, each into its own run folder under `build/signoff` (JOBS samples at a time, default 4).

| Run folder | Corner | Input duty error | Samples |
|---|---|---|---|
| dcc_100_tt_p8 | tt | +8% | 100 (DCC_SAMPLES) |
| dcc_100_slow_p8 | slow | +8% | 100 (DCC_SAMPLES) |
| dcc_100_slow_m8 | slow | -8% | 30 (DCC_SAMPLES_MINUS) |

signoff draws the samples at slow with the kit's ss and wcs mismatch sections. A sample that times out or misses the row leaves its run non-zero, and the target fails after all three settings have run. Each run folder keeps signoff's `spec/table.md` and `samples.md`, which lists every sample's trips, estimated zero and offset, least trip distance from the end of the range (trip_margin_codes), trim, decisions, even/odd and CPU, or the code and sensor output at which a timed-out search stopped. signoff judges the row even_odd_mismatch at all three settings.

#### Fit of zero and offset

`make dcc-fit` runs `python3 -m kamrail.dcc_fit` on the same three folders and writes `fit.txt` into each. We write a = z - v for the chop-low threshold and b = z + v for the chop-high one. A trip k of a search with half high bounds its threshold to [k + h, k + 1 + h), and to [k, k + 1) with half low, so a part that trained gives a and b within half an LSB each. Their midpoints are the zero S/4 + 0.75 of the trim rule and the offset, half the chop-high trips less the chop-low ones. A search that stopped at code 0 with the decision 1 bounds its threshold below 0, one that stopped at code 63 with the decision 0 bounds it from 63 upwards, and a search after a time-out bounds nothing. A timed-out sample therefore enters the fit censored, with what its completed trips and its last search bound. Its outcomes are read from `decisions.txt` and checked against the trips in the sample's log.

The tool fits a normal distribution of z and v (two means, two spreads and their correlation) by maximum likelihood, where each sample contributes the probability of its rectangle in a and b. Standard errors come from the curvature of the likelihood. From the fit it predicts the fraction of parts that time out at +8% (z - |v| - 0.5 < 0) and at -8% (z + |v| >= 63), and prints the predicted count beside the measured one with the binomial probability of a count as unlikely as the measured one. It also prints the fit of the trained samples alone. The sensor output at which a search stopped is listed in `samples.md` but not used in the fit, because the comparator's own offset does not show in it.

The unit tests draw populations with a fixed seed, without time-outs and with about a fifth of the parts timed out at either end, for both signs of the correlation. The fit recovers every figure within three standard errors, while the trained samples alone miss at least one figure by more than four and predict under 60% of the measured time-outs. A missing, garbled or inconsistent sample file, a folder of mixed settings or an empty folder stops the tool, and a fit needs at least three trained samples.

#### Runs on the sized design

All three settings have been run on the design sized for mismatch, each by `signoff sim signoff/kamrail.toml dcc` with the target's corner, input duty error and sample count, followed by `python3 -m kamrail.dcc_fit`. The slow settings ran on commit 76d3364 and the typical one on commit 28c4b4f, with the same circuits and bench as the clean-clone run of the README (schematic blocks). None of the 230 samples timed out.

| Figure | typical, +8%, 100 samples | slow, +8%, 100 samples | slow, -8%, 30 samples |
|---|---|---|---|
| Samples whose search timed out | none of 100 (13 before the sizing) | none of 100 (32 before the sizing) | none of 30 |
| Least trip distance from the end of the range | 4 to 11 codes | 2 to 9 codes | 5 to 10 codes |
| Even/odd after the trim | 0.18 to 21.45 ps, mean 6.36 ps, standard deviation 4.53 ps | 0.20 to 25.12 ps, mean 7.29 ps, standard deviation 4.95 ps | 0.03 to 19.28 ps, mean 7.39 ps, standard deviation 5.42 ps |
| Trim code | 6 to 13 (standard deviation 1.15) | 4 to 11 (standard deviation 1.27) | 52 to 58 (standard deviation 1.23) |
| Chop-low against chop-high trip, half low | 0 to 4 codes apart, mean 1.2 | 0 to 4 codes apart, mean 1.4 | 0 to 4 codes apart, mean 1.6 |
| Decisions | 8 to 12 | 8 to 13 | 8 to 12 |
| CPU a sample | 107 to 159 s, mean 125 s (eight at a time beside other runs) | 88 to 133 s, mean 109 s (eight at a time) | 105 to 144 s, mean 121 s (two at a time beside a clean-clone CI run) |
| Fit: mean zero, mean offset | 9.31 +- 0.11 codes, +0.01 +- 0.07 LSB | 8.00 +- 0.13 codes, +0.00 +- 0.09 LSB | 55.31 +- 0.22 codes, +0.01 +- 0.17 LSB |
| Fit: sigma_z, sigma_v, correlation | 1.11 +- 0.08 LSB, 0.71 +- 0.05 LSB, +0.10 +- 0.10 | 1.27 +- 0.09 LSB, 0.85 +- 0.06 LSB, +0.05 +- 0.10 | 1.23 +- 0.16 LSB, 0.92 +- 0.12 LSB, -0.05 +- 0.18 |
| Predicted time-outs | 0.0 of 100 | 0.0 of 100 | 0.0 of 30 |

At typical the zero lies further from code 0 than at slow (9.3 against 8.0 codes) and both spreads are smaller, so the least trip distance is larger. The fitted spreads at slow agree with the mismatch bench's 1.30 and 0.86 LSB at +8%. With them, the fitted mean zeros lie 7.5 codes (+8%, with the half step) and 7.7 codes (-8%) from the ends of the range, so a time-out lies about five sigma away at either end.

#### Fit on the design before the mismatch sizing

We ran the slow +8% setting again on the design of the earlier run below (`signoff sim signoff/kamrail.toml dcc --corner slow --samples 100 --at duty_error=0.08 -j 3` on commit c74cefc, schematic blocks) and fitted it with `python3 -m kamrail.dcc_fit`. The run reproduced the earlier one exactly: 32 of 100 samples timed out at code 0, and the 68 that trained gave the same 0.09 to 19.46 ps.

| Figure (slow, +8%) | Fit with the time-outs censored | Fit of the 68 trained samples alone |
|---|---|---|
| Mean zero z | 6.82 +- 0.47 codes | 8.73 codes |
| Mean offset v | +0.46 +- 0.47 LSB | +0.96 LSB |
| sigma_z | 4.26 +- 0.39 LSB | 3.32 LSB |
| sigma_v | 4.24 +- 0.39 LSB | 2.76 LSB |
| Correlation of z and v | +0.12 +- 0.12 | +0.01 |
| Predicted time-outs at +8% | 27.1 of 100 (+- 4.0) | 6.1 of 100 |
| Measured time-outs | 32 of 100 (binomial probability 0.26) | 32 of 100 |

The censored fit predicts the measured count, so two Gaussian spreads with a small correlation describe the population. The term that the fit of the trained parts missed is the censoring itself: the parts with the largest offsets are the ones that time out, so the trained parts alone understate both spreads by a quarter to a third. The mean zero of the population lies 1.2 codes below the zero without mismatch (7.99), which the distance to the end of the range must also carry.

The rows of the mismatch bench follow from this fit. With the fit's mean zero and correlation, spreads of 1.5 and 1.7 LSB still give 0.5% of time-outs at +8%, and 1.40 and 1.58 LSB give 0.30%. The rows therefore hold sigma_v at 1.40 LSB and sigma_z at 1.58 LSB, the smaller of these and the plan's 1.5 and 1.7. At -8% the zero lies near code 56 with 7.0 codes to the end, and the same spreads give under 0.3% there.

#### Earlier run

With the limiter sensor, the DAC loop and the present bench (`make dcc-100 JOBS=8` in its earlier form, at +8% only, on the code of commit f2811e6, schematic blocks, eight samples at a time), 13 of the 100 samples timed out at typical and 32 of 100 at slow, and the target failed at both corners. The others met the row.

| Figure, +8% | Typical, present design | Slow, present design | Typical, earlier sensor and dcc_adjust |
|---|---|---|---|
| Samples whose search timed out | 13 of 100 (samples 11, 15, 16, 17, 19, 21, 22, 42, 55, 56, 74, 75, 87) | 32 of 100 | none of 100 |
| Even/odd after the trim, samples that ran to the end | 0.09 to 18.98 ps, mean 5.69 ps, standard deviation 3.86 ps (87 samples) | 0.09 to 19.46 ps, mean 6.28 ps, standard deviation 4.51 ps (68 samples) | 0.05 to 28.91 ps, mean 12.7 ps, standard deviation 6.9 ps |
| Samples over 40 ps | none | none | none |
| Trim code | 3 to 16 (standard deviation 2.99) | 2 to 16 (standard deviation 3.37) | 4 to 15 (standard deviation 2.45) |
| Chop-low against chop-high trip, half low | 0 to 14 codes apart, mean 4.4 | 0 to 14 codes apart, mean 4.8 | |
| Decisions | 8 to 18 | 9 to 20 | 13 to 24 |
| CPU a sample | 131 to 278 s, mean 200 s | 173 to 364 s, mean 247 s | 220 to 467 s, mean 326 s |

Every timed-out sample reached code 0 in a search with the decision still 1, so the RTL would flag a DCC time-out and keep drv_en low. The cause is the offset that chop moves. Chop turns the sign of the comparator's offset and of the offset of the sensor's last two sections, so the chop-low and chop-high trips lie 2v apart around the zero. At +8% input duty the zero lies near code 9.5, and in the timed-out samples one of the two searches needed a trip below code 0. Samples 56 and 87 show it most plainly, with their chop-low trips at codes 12 and 16 and their chop-high searches reaching code 0. The present sensor gives 3.25 mV a code at typical and 2.55 mV at slow, against 4.52 mV for the earlier one at typical, so the same offset in millivolts is about 40% more codes, and an offset of 20 to 25 mV now spans seven to eight codes. The trim itself stays exact whatever the offset, as shown above, as long as every trip exists. The residual even/odd of the samples that ran is lower than before, because the limiter sensor's zero lies at the crossings' zero. The fix lies in the sensor's gain ahead of the chop, the comparator's offset, or a search in the RTL that can end a chop search at the end of the range. None of these has been made or run (doc/failures/dcc_mismatch_timeout.md).

## Mismatch bench

The mismatch bench (`python3 -m kamrail.mismatch`) measures the two spreads that decide whether a part can find all four trips at +-8% input duty: the offset v behind the chop swap and the shift z of the loop's zero, both in LSB. A part trains at +8% when z - |v| - 0.5 >= 0 and at -8% when z + |v| < 63 (Kamrail architecture, Range under mismatch). Its rows hold sigma_v at 1.40 LSB and sigma_z at 1.58 LSB at slow with +8% input duty error (Fit on the design before the mismatch sizing, above). It takes the same cell list as the dcc bench.

### What it runs

Each sample is two decks, loaded one after the other into one ngspice shared library.

- The clock deck is the dcc bench's clock path at a fixed code: dcc_adjust, clkbuf, both mux21 and clkdiv_front as the load, and duty_sense, with bias's outputs from sources at bias's operating point with drv_en low. The code is the one nearest the zero that the plan's LSB gives for the input duty error (code 10 at +8%). The comparator is left out, because the deck reads only the sensor front. The bench reads the mux clock's duty from the crossings of clkp - clkn and the mean of the first section's outputs (midp - midn) over 4 periods.
- The back deck holds duty_sense and strongarm. Sources hold midp and midn, the nodes just ahead of the chop swap, at the common level of the clock deck, so the swap, the buffer, the last section and the comparator see a difference that the bench sets. clk100 is the dcc bench's pulse source at the corner. A bisection over +-128 mV in 11 decisions finds the difference at which dec = q XOR chop turns from 0 to 1 with chop low. The chop-high search first tries 5 decisions within 1.5 mV of minus that trip and searches the whole span when the trip is not there. A decision is q 8 ns after a clk100 edge, as in the dcc bench, once the last two sections have settled to within 80 uV after the last change.

The run without mismatch gives the sensor gain G (mV an LSB, ahead of the swap) and the trim step (% an LSB) between the fixed code and two codes above it. With t0 and t1 the chop-low and chop-high trips, s the front output and d the duty at the fixed code, and the subscript n for the run without mismatch:

| Figure | Definition |
|---|---|
| v | (t1 - t0) / 2G, positive when the offset favours dec = 1 with chop low |
| z | ((t0 + t1) / 2 - (t0n + t1n) / 2 - (s - sn)) / G, the shift of the code at which the front output meets the chop-averaged trip |
| z_clock | -(d - dn) / step, the part that the mux clock's duty carries |
| z_sensor | z - z_clock, the limiter, the first section and the chop-averaged trip |

The bench prints sigma_v_lsb, sigma_z_lsb, mean_v_lsb, mean_z_lsb, correlation_vz, mean_trip_distance_lsb (the mean of 2|v|), sigma_z_clock_lsb, sigma_z_sensor_lsb, the samples, the gain and step, each block's sigma_v_lsb_BLOCK and sigma_z_lsb_BLOCK, and cpu_seconds. `samples.txt` in the run folder lists every sample, and `back_*.txt` every decision.

### How it draws

signoff passes the corner's header without mismatch. The bench writes a copy in which each of the kit's sections is replaced by its mismatch section (mos_ss by mos_ss_mismatch, res_wcs by res_wcs_mismatch, cap_wcs by cap_wcs_mismatch, hbt_wcs by hbt_wcs_mismatch) and the diode section stays, since the kit has no mismatch section for it. A corner file or section that the bench does not know stops the run. The header's seed option is dropped, because ngspice takes it again at every deck it loads and `setseed` would have no effect. Each clock deck is loaded after `setseed N` with N from 1 to 25, and each back deck after `setseed 5000 + N`. With one seed for both, the back deck's devices would draw the numbers of the clock deck's first devices, which would tie v to dcc_adjust.

For each block's share the bench writes a netlist copy with mm_ok=0 on every kit device of the bench's other cells and runs five more samples (seeds 101 to 105). The kit draws no number for a device with mm_ok=0, so a block alone carries other numbers than in the samples with every block drawn. A block that only one deck holds runs that deck alone, and the other deck's figures are those without mismatch. The clkbuf share includes both muxes and clkdiv_front. The bench's own bias filter devices carry mm_ok=0, and bias itself is not drawn, since sources stand in for its outputs.

### Settling and CPU time

The DAC loop of dcc_adjust needs about 180 ns to settle within 0.001% of duty from an operating point taken with the clock stopped, because its amplifier's 2 pF pole is the slowest in the clock path. The run without mismatch reads after 140 ns, and a reference run then takes its operating point with amp_zero, amp_out, vcell, loop_high and loop_low held at the levels that the first run read (.ic). Every sample starts from the same held levels and is read at the same time as the reference, 50 ns in, so only the sample's own shift of the loop settles. In two samples at slow whose duty moved by 0.85% and 3.2%, the difference to the reference read at 55 ns lay within 0.04 and 0.09 LSB of its value 150 ns later in duty, and within 0.06 LSB in the front output.

The clock deck runs at a 50 ps largest step. The front output then scatters by about 0.15 mV (0.04 LSB) from one 8-period window to the next. The bench reads 4 periods. Between a run that read 8 and the present one, sigma_z_sensor rose from 0.19 to 0.24 LSB on the same seeds, which is noise well under the rows. The back deck runs at 100 ps, since it has no 400 MHz clock. At 200 ps it stopped with a time step too small at a change of chop (doc/failures/mismatch_bench.md).

A sample takes about 10 CPU s at slow and the runs without mismatch about 30 s. The whole bench took 402 CPU s in the run below. With three samples a block the same bench took 389 s in one run and 443 s in another beside more simulations, and a version with four samples a block and longer waits took 604 s on a busier machine, so the 10 CPU minutes hold with little margin when the machine is full.

### Results at slow

One `signoff sim signoff/kamrail.toml mismatch --corner slow` run at the rows' +8% input duty error on commit c0433bd (the sensor and comparator sized for the offset behind the swap, the larger dcc_adjust pairs, q read 8 ns after the clk100 edge), schematic blocks, beside the same bench on the design before that sizing (commit f6994f7). 25 samples give each sigma within about 14% at one sigma.

| Figure | Sized design (c0433bd) | Earlier design (f6994f7) |
|---|---|---|
| sigma_v (row: 1.40) | 0.86 LSB | 6.27 LSB |
| sigma_z (row: 1.58) | 1.30 LSB | 3.94 LSB |
| mean v, mean z | -0.08 LSB, -0.03 LSB | -0.25 LSB, +0.35 LSB |
| correlation of v and z | +0.15 | +0.05 |
| sigma of z_clock, of z_sensor | 1.32 LSB, 0.31 LSB | 4.03 LSB, 0.24 LSB |
| mean of twice the magnitude of v | 1.38 LSB | 10.8 LSB |
| sensor gain, trim step | 4.30 mV an LSB ahead of the swap, 0.376% an LSB at code 10 | 3.55 mV, 0.380% |
| v without mismatch | 0.009 LSB | 0.011 LSB |
| CPU | 529 s | 402 s |

The code loads of dcc_adjust (commit b1ad81a) add capacitors that take mismatch numbers of their own, so every device behind them draws other numbers on the same seeds. The clean-clone CI run of 5a5b711 gives sigma_v 0.86 LSB and sigma_z 1.51 LSB (z_clock 1.54, z_sensor 0.32 LSB). `signoff sim signoff/kamrail.toml mismatch --corner slow` on the schematic of that tree with the code loads as ideal capacitors, which draw nothing, gave sigma_z 1.304 LSB, so the new figure is another draw of the same spread, within the bench's 14% precision.

| Block drawn alone (5 samples) | sigma_v, sized (LSB) | sigma_z, sized (LSB) | sigma_v, earlier (LSB) | sigma_z, earlier (LSB) |
|---|---|---|---|---|
| dcc_adjust | 0 | 1.76 | 0 | 5.88 |
| clkbuf, mux21 and clkdiv_front | 0 | 0.32 | 0 | 0.37 |
| duty_sense | 0.50 | 0.18 | 1.06 | 0.17 |
| strongarm | 0.44 | 0.02 | 6.68 | 0.10 |

Both rows are met on the sized design. The earlier comparator carried almost all of the offset behind the swap (one sample of strongarm alone reached 13.5 LSB, about 48 mV ahead of the swap), and the earlier dcc_adjust almost all of the zero's spread. Five samples a block give each share only roughly, so dcc_adjust's 1.76 LSB alone against the clock path's 1.32 in the whole run is within their scatter. A sample takes about 10 CPU s at slow, and the bench's 529 s leave little of its 600 s when the machine is full.

On the earlier design the same bench at -8% (`--at duty_error=-0.08`, code 53) gave sigma_v = 6.23 LSB, sigma_z = 4.26 LSB, a mean z of -1.02 LSB and a correlation of +0.34 in 410 CPU s. It was not run at -8% on the sized design. The rows are judged at +8%, where the dcc-100 runs give figures to compare.

In one strongarm sample of the earlier design (seed 102) the comparator's threshold, read on the sensor output, lay 1.1 mV higher at chop high than at chop low, where the bisection came from above the threshold at chop high and from below at chop low. The chop-averaged trip then carries 0.2 LSB of it. We have not found whether the threshold follows chop or the comparator's earlier decisions. Neither this bench nor the dcc bench averages decisions.

### Against the dcc bench

These figures are of the earlier design. The dcc bench's `make dcc-100` run at slow and +8% (commit f2811e6) timed out in 32 of 100 samples, and in the 68 that trained the chop-low and chop-high trips lay 0 to 14 codes apart (mean 4.8) and the trained code spread by 3.37 codes at one sigma.

| Figure at slow, +8% | dcc-100 | This bench's 25 samples, zero at code 8.0 | Gaussian v and z with this bench's means, sigmas and correlation |
|---|---|---|---|
| Time-outs | 32 of 100 | 8 of 25 | 28.5% |
| Trained code, sigma | 3.37 codes | 3.46 codes (17 samples) | 3.40 codes |
| Chop-low against chop-high trip, samples that trained | 0 to 14, mean 4.8 | 3 to 19, mean 8.4 | mean 7.2 |

The last two columns apply the four trips' floors and the trim rule of this note to the samples and to 400,000 Gaussian draws. The time-out rate and the spread of the trained code agree. The distance of the trips in the samples that trained does not: this bench gives about 1.5 to 1.75 times the dcc bench's mean. The time-outs censor the large offsets, so 4.8 codes among the trained samples is not 2 sigma_v, but the censoring accounts for only part of the gap. The censored fit of the rerun of that setting (Fit on the design before the mismatch sizing, above) gives sigma_v = 4.24 +- 0.39 LSB against this bench's 6.27 LSB, which points the same way. The cause is not found. Candidates are the forced static input of the back deck against the running sensor, the comparator's decision-dependent threshold, and the two benches' different draws (25 samples leave sigma_v within about 14%).
