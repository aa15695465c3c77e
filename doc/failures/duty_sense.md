# duty_sense

## Half step and ripple of the two-section sensor

The sensor with two 40 ns sections gave a half step of 1.63 mV at typical, 0.37 LSB against 0.5 LSB, and 0.107 mV of ripple between its outputs. The same bench at the other corners gave a half step of 1.56 mV (slow) and 1.73 mV (fast), and 0.129 mV of ripple at fast. The half step is set by the ratio of the first-section resistance to the rhigh, and 10k against 1.7 Meg was too small. The ripple figure also held part of the comparator kickback. The sensor now has three sections and a 615k rhigh against a 5.3k first section.

## Slowest pole near 13 ns

The ripple at 400 MHz falls with the product of the three section time constants. The bcs resistor and capacitor corners together with -40 °C cut every section's time constant by about 20%, so the ripple at fast is about 1.9 times the ripple at typical. A copy of the final sensor with all capacitors scaled to put the slowest pole at 13.5 ns gave 0.75 mV of sampled ripple at fast. Even an RC ladder whose sections step in impedance by a factor of ten leaves about 0.17 mV at fast when its slowest pole is 13 ns (arithmetic on the ladder, not simulated). We kept sections of 14.5, 6.8 and 11.9 ns instead. The loaded ladder then has its slowest pole at 29 ns at typical (computed from the drawn values), its sampled ripple at fast is 0.081 mV, and a one-LSB step needs 105 ns at typical and 128 ns at slow to come within 0.05 LSB.

## Kickback in the ripple

Read over the whole waveform, the final sensor's ripple is 0.57 mV at typical, almost all of it the comparator's kickback while it decides. The kickback starts after the sampling edge and has largely returned by the end of the precharge half-cycle. The testbench now reads the sampled ripple over the last 4 ns of five precharge half-cycles, which is 0.043 mV at typical, and prints the whole-waveform figure beside it.

## Offset from the bench clock

A version of the testbench cut its clock from a triangle wave with a behavioural source, so that the duty could step in the middle of a run. It read -0.17 mV at 50% duty, and the clock source itself averaged -0.16 mV, because the simulator does not place time points on the corners of a behavioural waveform. The clock now comes from pulse sources, and the duty step is added by two small trapezoid sources in series that move each edge by half a step. The sensor then reads +0.006 mV at 50% at typical.

## Chop swap at the clock inputs

With the chop swap at the clock inputs, as in the two-section sensor, raising chop reversed the 24 mV peak-to-peak ripple on the first filter nodes. Their difference stepped by about 30 mV, and 100 ns later the output was still 1.5 mV (0.34 LSB) from its settled value at typical. A decision taken after the usual settle at the start of a chop-high search could then go the wrong way and end that search at a false trip. The swap now sits behind the first section, whose mismatch gives no offset because it carries no DC current apart from the half step. The error 100 ns after raising chop fell to 0.15 mV at typical, and the gain rose from 11.4 to 12.0 mV per % because the transmission gates no longer carry the clock at its two levels.

The figures in the sections above are from `benches/unit/sense_tb.sp` on the schematic, at the corner named, with the three-section sensor. The two-section figures at slow and fast are from earlier runs of that bench.

## Zero away from the crossings

The dcc bench left 15.2 ps of even/odd at typical and 32.6 ps at slow without mismatch, because the sensor's zero lay 0.6 to 1.2 LSB from the code at which the clock's crossings are balanced. The averaging sensor balances the mean of the mux clock, and dcc_adjust trims the duty by slowing one edge, which clkbuf restores only in part. We ran a scratch deck of the clock path as the characterisation wires it (dcc_adjust, clkbuf, both mux21 as loads, clkdiv, the sensor and strongarm, drv_en low, +8% input duty), holding codes 5 to 15 for 16 periods each, and read v(clkp) - v(clkn) over 8 periods of each code.

| Corner | Crossings' zero (code) | Zero of the clock's mean (code) | Gap | Mean at the crossings' zero | Level part | Edge part |
|---|---|---|---|---|---|---|
| tt | 9.17 | 9.79 | +0.63 LSB | -3.35 mV | -4.18 mV | +0.84 mV |
| slow | 9.39 | 10.52 | +1.13 LSB | -6.58 mV | -9.57 mV | +2.98 mV |
| fast | 9.37 | 9.97 | +0.60 LSB | -3.07 mV | -1.95 mV | -1.12 mV |

The level part is the mean of the high and low levels at mid-phase, and the edge part is the rest. Most of the gap is in the levels. At the crossings' zero the high level of the differential clock is 4 to 19 mV smaller than the low level, and the two high levels at the mux differ by 10 mV at tt and 7 mV at slow (clkp 1.121 V and clkn 1.128 V), because the trim leaves dcc_adjust's outputs unequal and clkbuf does not switch them off completely. The gap moves with the corner, so no fixed offset could remove it.

The sensor now averages the switched tail current of a limiter instead of the clock voltage. A differential pair on clkp and clkn steers a 0.26 mA tail into two rppd loads, so the average depends only on the times at which the pair switches and not on the clock's levels or edge shapes. Three details mattered, each found with the limiter alone driven by the mux clock recorded in the first deck at codes 9 and 10:

- A resistor tail follows the higher of the two gates, so the unequal high levels changed the tail current from phase to phase. It left +0.24 LSB at slow in the limiter alone and +0.31 LSB in the full deck. The tail is now a current source.
- A pair of 32u/0.25u with single-finger diffusion left -0.15 LSB at tt with an ideal tail, and the same pair in eight fingers -0.05 LSB. The error falls with the diffusion on the tail node, whose charge the pair must move at every crossing while the two edges of the clock differ in slope (3.3 and 4.5 mV/ps at tt). A pair of the same gate area drawn 16u/0.5u in four fingers left -0.03 LSB.
- The tail mirror's gate node is kicked at every crossing through the tail's gate-drain capacitance, and the kick reaches the tail current. With 0.6 pF on that node the 16u/0.5u pair left -0.07 LSB at tt, against -0.03 LSB with an ideal tail. The node now carries 1.35 pF.

With the final limiter in the same scratch deck, at codes 9 and 10 with chop low and high, each setting held 100 ns (250 ns for the first), the sensor output sampled 20 ps ahead of the last three clk100 edges and averaged over chop:

| Corner | Crossings' zero (code) | Sensor's zero (code) | Gap |
|---|---|---|---|
| tt | 9.27 | 9.17 | -0.10 LSB |
| slow | 9.45 | 9.44 | -0.01 LSB |
| fast | 9.44 | 9.37 | -0.07 LSB |

These runs had no mismatch, and the loop's rounding is not part of the figure. They used the sensor before its capacitors were cut by 7% to meet the settling time at slow, and the capacitors do not enter the settled average. The limiter's own mismatch is not chopped, because the swap sits behind the first section. By arithmetic on the kit's mismatch parameters, taking the rppd sheet mismatch to fall with the square root of the area, the pair (8 um2, 1.95 mV offset sigma) moves the high-low difference by 2.1 ps sigma at the clock's edge rates, and the 770 um2 loads by 0.95 ps sigma, 6.8 ps at 3 sigma together. clkbuf's level mismatch now reaches the mux and the limiter alike, so it leaves this budget line. The limiter, its bias and the buffer below draw about 0.66 mA at tt (operating point).

## Slow settling

The three-section sensor settled a one-LSB step to 0.05 LSB in 105 ns at tt and 128 ns at slow, because an RC ladder of similar impedances spreads its poles (29, 10 and 3.9 ns at tt). A random search over passive four-section ladders (arithmetic, not simulated) with the same ripple at the bcs passives and at least 0.25 pF on the last node found none that settles in under 77 ns at the wcs passives. The sensor now has four poles that stay close together:

- the limiter's load and 2.8 pF, driven by the tail current and so isolated from the clock,
- a first section nine times that impedance,
- after the chop swap, a buffer whose loads and 3.5 pF form the third pole, its offset chopped out like the comparator's,
- a last section with 0.6 pF, large enough that the kickback has decayed at the next sample.

With about 0.1 pF on the last node the sensor read 0.21 mV of sampled ripple at tt, and with 0.3 pF 0.105 mV, almost all of it kickback.

## Half step across corners

The half step was set by an rhigh resistor against the rppd of the first section, and the ratio of the two moved with temperature and process from 92 to 174, so the half step left 0.35 to 0.65 LSB at three crossed corners. The step now lifts the p-side limiter output through a string of 32 rppd segments (8k each, w=0.5u), 128 times the 2k limiter load, which is also rppd. The step is then the limiter swing times the ratio of two rppd values and holds 0.5 LSB whatever the sheet resistance and the swing. Only the trim step, which sets the LSB, moves it.

With these changes sense_tb settles a one-LSB step to 0.05 LSB in 40.5 ns at tt, 49.3 ns at slow and 32.7 ns at fast, and in at most 49.3 ns at any of the seven corners. The sampled ripple is at most 0.090 mV (fast), and the half step is 0.50 to 0.51 of the bench's one-LSB step (0.389% of duty) at every corner. The sensor and comparator figures are from `benches/unit/sense_tb.sp` on the schematic.

## Offset behind the chop swap

With 100 mismatch samples at +8% input duty the dcc bench timed out in 13 at typical and 32 at slow (`doc/failures/dcc_mismatch_timeout.md`). The chop swap sits behind the first section, so the offset of the buffer, its resistors and the comparator moves the chop-low and chop-high trips 2v apart. We measured v with a scratch Monte Carlo deck at slow: the sensor from its first section on (the limiter and the first section without mismatch, both clock inputs at one DC level), the comparator on its output, and a slow differential ramp at the first section's input once at each chop setting. v is half the difference of the two trip points, in LSB of the first section's input (the sensor's one-LSB step over the buffer's DC gain). The buffer's share came from operating points of the same deck with only its devices' mismatch drawn, and the comparator's from a deck of the comparator alone behind the last section.

| Share at slow, in mV at the first section's input | Before | Now |
|---|---|---|
| Buffer pair (16u/0.25u, now 32u/0.5u) | 3.5 | 1.65 |
| Buffer rppd loads and source resistors (2u wide, now 6u) | 2.1 | 0.69 |
| Comparator, referred through the buffer's gain | 15.3 | 4.32 |
| One-LSB step at the first section's input | 3.6 | 4.48 |

Before the change the comparator alone amounted to about 4.2 LSB at slow, and the shares give about 4.4 LSB together. The buffer and comparator shares use 30 and 20 seeds, so each is known to about 15%. The whole chain of the present design gives 4.50 mV over seeds 201 to 230, which is 1.00 LSB at slow against the aim of 1.5 LSB, and its largest sample is 9.5 mV (2.1 LSB). The fixes are in the sections below and in the strongarm failure note.

## Limiter gain at slow

The limiter's tail mirrored a diode fed by an rppd from vdd, so its swing followed vdd less a threshold over the ratio of two rppd values. By the bias diode's operating points it was about 0.46 V at slow and 0.58 V at fast, and the sensor gave 2.66 mV an LSB at slow against 4.03 mV at fast. Raising the swing at every corner was not possible, because the sampled ripple at fast (0.082 mV of the 0.090 mV came from the clock) scales with the gain and the settling at slow (49.3 ns) leaves no room for more filtering. The bias is now a threshold-referenced loop, which puts one threshold across an rppd, so the limiter swing moves about 10% between the corners and is highest at slow.

## Buffer with less degeneration

With the new bias we first cut the buffer's source resistors from 1k to 0.75k for more gain behind the swap. The sensor then gave 10.68 mV/% at slow and 11.89 mV/% at fast (4.62 mV an LSB), and with the comparator's clock held off the sampled ripple at fast was 0.098 mV, all of it from the clock. The source resistors are back at 1k.

## Zero against the crossings with the larger dcc_adjust pairs

With the larger dcc_adjust pairs the model bench put the sensor's zero 0.185 LSB under the crossings' zero at tt and 0.196 LSB under it at fast (+8% input duty), past the row's 0.15 LSB. The crossings' zero stayed within 0.02 code, so only the sensor's reading had moved.

We held the characterisation's clock deck at codes 9 and 10 for 200 ns and read the last 16 periods, once with the earlier dcc_adjust and once with the present one (tt, schematic). The deck gives -0.105 and -0.183 LSB, close to the bench. The present dcc_adjust gives edges 19 to 36 ps faster at clkbuf's output (20 to 80%, 234 ps rising and 181 ps falling against 270 and 200 ps), with the rising edge still the slower one. We then drove the sensor alone from the recorded clkp and clkn to split the causes.

- Holding vdd ideal changed the offset by 0.001 LSB, and holding the common mode constant by 0.02 LSB.
- A static limiter (tanh of the recorded difference, with a linear range of 0.05 to 0.4 V) left at most 0.04 LSB.
- The offset followed the size of the pair. It was -0.35 LSB with the pair at 32u/0.5u (in the clock deck) and fell with the width and with the gate area, while the pair's W/L, and with it the linear range, mattered little.
- Twice and three times the tail current (load and capacitor scaled to keep the swing and the pole) gave -0.120 and -0.103 LSB.

So the fault lies in the charge that the pair's gates and junctions take and give back at every edge, which the tail node hands to whichever side conducts at that moment. With unequal rising and falling edges this does not cancel over a period, and faster edges make it larger.

| Limiter pair, sensor driven from the recorded clock (tt) | Offset (LSB) | Gain (mV a code) |
|---|---|---|
| 16u/0.5u, ng=4 | -0.181 | 4.53 |
| 16u/0.25u | -0.119 | 4.53 |
| 16u/0.13u | -0.104 | 4.47 |
| 8u/0.5u | -0.124 | 4.44 |
| 8u/0.25u, ng=2, kept | -0.089 | 4.47 |
| 4u/0.25u | -0.085 | 4.35 |
| 4u/2u | -0.081 | 3.35 |

The pair is now 8u/0.25u, at the same W/L and so the same switching, and a quarter of the gate area. The 4u/2u pair came close but no longer switched fully on the clock's swing, which cost a quarter of the gain. Below about 0.09 LSB the offset no longer fell with the pair, and its sign follows the input duty error, so what remains comes from elsewhere in the sensor and was not pursued.

| Model bench, +8% input unless noted | Sensor against crossings (LSB) | Model against transistor (LSB) |
|---|---|---|
| tt | -0.092 | 0.005 |
| tt, -8% input | +0.092 | 0.000 |
| fast | -0.089 | 0.005 |
| fast, -8% input | +0.090 | 0.001 |
| slow | +0.015 | 0.018 |

The pair's offset sigma rises from 1.95 to 3.9 mV. It is not chopped, and it moves the duty that the sensor reads through the slope of the clock at its crossings, about 0.046 LSB a mV at tt (4.0 and 5.4 V/ns), so about 0.18 LSB at one sigma at tt, where the earlier pair gave 0.09 LSB. Added in root-sum-square to the clock path's 1.45 LSB it gives about 1.46 LSB. The slope at slow and the mismatch bench were not run on this change.

sense_tb at slow gives a gain of 8.71 mV/%, a one-LSB step of 3.39 mV, settling to 0.05 LSB in 48.8 ns, 0.016 mV of sampled ripple, a half step of 0.50 LSB and 16 of 16 comparator decisions at +-1 mV. At tt and fast it gives 9.13 and 9.53 mV/%, 0.032 and 0.073 mV of ripple and settling in 40.6 and 33.4 ns. The gain is 1.4 to 1.7% under that of the earlier pair at the three corners. The model bench figures are from `signoff sim` with the model bench (schematic blocks and the extracted output stage). The clock deck and the driven sensor were scratch decks and are not kept.
