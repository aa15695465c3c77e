# Clock path duty under mismatch

## What was seen

With 100 mismatch samples at slow and +8% input duty, the trained code spread by 3.4 codes at one sigma. Part of that spread is the zero of the clock path itself, the duty that reaches the muxes at a fixed code, which chopping cannot touch. The aim for that part is 1.4 LSB at slow, so that the sensor's own unchopped offset can add to it in root-sum-square up to 1.7 LSB.

We measured it on a copy of the clock path as the dcc bench wires it (dcc_adjust, clkbuf, both mux21 with drv_en low, duty_sense and clkdiv_front), with the kit's mos_ss_mismatch, res_wcs_mismatch and cap_wcs_mismatch sections at 1.14 V and 95 °C. The deck is not kept as a bench. Each sample ran 150 ns at code 8 with +8% input duty, and the duty is the mean of periods 48 to 57 at the crossings of clkp - clkn. Over 30 fixed seeds (1 to 30) the duty at code 8 spread by 1.552%, which is 4.03 LSB at the slow corner's mean step of 0.385%.

## Cause

Every stage that reads a slow edge turns a threshold offset into time. Each block's share comes from the same seeds with mismatch switched off (mm_ok=0) in every other block. Each pair's share comes from a run with mismatch off everywhere and 10 mV in series with one gate, scaled by the kit's pair sigma (3.9 mV over the square root of the gate area in um2, times the square root of 2).

| Block, mismatch on alone (LSB at 0.385% and 0.382%) | Earlier pairs | Present pairs |
|---|---|---|
| Whole clock path (duty sigma) | 1.552%, 4.03 LSB | 0.553%, 1.45 LSB |
| dcc_adjust | 1.526%, 3.96 LSB | 0.527%, 1.38 LSB |
| clkbuf | 0.174%, 0.45 LSB | 0.149%, 0.39 LSB |

| Pair | Earlier size | Duty per mV | Share | Present size | Duty per mV | Share |
|---|---|---|---|---|---|---|
| dcc_adjust sharpening | 4u/0.13u | 0.107% | 2.12 LSB | 12u/0.39u | 0.090% | 0.60 LSB |
| dcc_adjust output | 4u/0.13u | 0.060% | 1.20 LSB | 8u/0.26u | 0.055% | 0.55 LSB |
| replica sharpening, each of two | 2u/0.13u | 0.043 to 0.044% | 1.20 and 1.24 LSB | 4.8u/0.39u | 0.033 to 0.035% | 0.35 and 0.36 LSB |
| replica ramp, each of two | 0.4u/0.13u | 0.019% | 1.16 and 1.21 LSB | 3.2u/0.26u | 0.006 to 0.007% | 0.10 and 0.11 LSB |
| dcc_adjust ramp | 4u/0.13u | 0.054% | 1.07 LSB | 16u/0.26u | 0.024% | 0.17 LSB |
| loop amplifier | 1u/1u | 0.033% | 0.47 LSB | 2u/2u | 0.032% | 0.23 LSB |
| replica steering, each of two | 8u/0.13u | 0.020% | 0.27 and 0.29 LSB | unchanged | 0.017 to 0.018% | 0.25 LSB each |
| clkbuf | 40u/0.13u | 0.043% | 0.27 LSB | unchanged | 0.036% | 0.23 LSB |
| Root-sum-square of the pairs | | | 3.65 LSB | | | 1.09 LSB |

The replicas matter more than their size suggests. Each sets the DAC current of the whole range, so an error in its shift scales the trim at code 8, 24 codes from the middle. The wider ramp pairs steer their tail fully, so an offset barely moves the split, and the ramp they give is steeper, which lowers every later stage's share as well.

## Fix

The pairs that carry the most were enlarged. Each stage that drives a larger pair got the current to keep its edge, and the range was held by the MIM capacitors of the ramp stage and its replicas. Attempt 2 is kept.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | sharpening pair 12u/0.39u at 600 uA into 1 kohm, ramp pair 16u/0.26u, output pair 8u/0.26u, loop amplifier 2u/2u, ramp and output resistors with four times the area, replicas at one fifth of the ramp stage with a 4.8u/0.39u sharpening pair, ramp MIM cut from 384 to 322 fF and replica MIM 49 fF from an estimate of the added gate capacitance | range -16.66 / +15.97% at tt and -17.54 / +16.85% at ff_wcs | clk_tb, schematic |
| 2, kept | as 1 with the replica MIM at 78 fF, set in clk_tb at tt | 0.553% at code 8, 1.45 LSB at the slow step of 0.382%, the range within limits at the seven corners and at the four crossings | Monte Carlo copy (30 seeds), clk_tb and the crossed bench, schematic |
| 3 | as 2 with the sharpening pair 24u/0.39u at 1.2 mA into 500 ohm, output resistors 4u/22u, loop amplifier 4u/4u, ramp MIM 300 fF and replica MIM 87 fF | the DAC loop settled more slowly, so the duty at code 8 still moved by 0.11 to 0.17% between periods 38 to 47 and 48 to 57 in every sample (0.03 to 0.04% in attempt 2), stopped after 13 samples | Monte Carlo copy, schematic |
| 4 | as 3 with the loop amplifier at 2u/2u | 0.538% at code 8, 1.43 LSB at its slow step of 0.376%, and a range of +11.44% above code 32 at ss_cold | Monte Carlo copy (30 seeds) and clk_tb, schematic |

In attempt 1 the range followed the estimate of the capacitance poorly. It moved by only 0.55 of the relative change in the replica's MIM area, because the steeper ramp and the replica's own devices set it as much as the capacitor does. Setting the replicas' MIM in clk_tb at typical was quicker than any estimate.

In attempt 3 the amplifier's 4u/4u pair added its gate capacitance to the 0.3 pF filter on the low load node, which slowed the loop. Attempt 4 took twice the sharpening stage's current and moved the spread only from 1.45 to 1.43 LSB. The same seeds gave duties that correlated at 0.993 with attempt 2, so the spread that remains lies in devices that attempts 3 and 4 did not change. At the same time the range at ss_cold fell below 11.5% above code 32, and attempt 2 was kept.

In attempt 2 the pairs' threshold offsets account for 1.09 LSB of 1.45, so about 0.95 LSB comes from the rest. The kit also draws length and width mismatch of 2 nm and 4 nm at one sigma that does not scale with area, which a gate offset does not model and which weighs most on 0.13 um devices (the replica steering pairs, clkbuf and the DAC switches). clkbuf alone gives 0.39 LSB where its pair's threshold offset gives 0.23 LSB, which points the same way. That is the next place to look. The clock path's share stays near 1.45 LSB against the aim of 1.4, and it is not fixed further.

## Training without mismatch

The dcc bench ran once at +8% input with the kept sizes and no mismatch (`signoff sim signoff/kamrail.toml dcc --samples 0 --at duty_error=0.08`, schematic blocks). At tt the trips are 9, 9, 8, 8, the trim 9 and the even/odd 14.51 ps (5.61 ps with trim 10 before), and at slow the trips are 8, 8, 7, 7, the trim 8 and the even/odd 7.29 ps (2.95 ps before). Both lie within the rule's 0.75 LSB. At tt the zero now falls on the other side of the rounding, since the trim with drv_en low is 12.2 ps (0.62 LSB) under the zero. `make dcc-100` was not run on these sizes.

## Sensor zero against the crossings

The model bench at +8% input (`signoff sim signoff/kamrail.toml model --at duty_error=0.08`, schematic blocks) puts the sensor's zero 0.184 LSB under the crossings' zero at tt (code 9.399 against 9.582), past the row's 0.15 LSB, 0.140 LSB under it at slow (8.125 against 8.265) and 0.157 LSB under it at fast (9.597 against 9.755). The same bench on the earlier dcc_adjust, run beside it at tt, gave 0.083 LSB (9.489 against 9.572), so the larger pairs moved the sensor's zero by about 0.10 LSB while the crossings' zero stayed within 0.01 code. The model's own sensor still follows the transistor sensor within 0.006 to 0.020 LSB. The clock that the larger pairs give reaches clkbuf with edges 6 to 23 ps faster, and the limiter's mean reads the shape of the two edges as well as their crossing, which is the likely path.

The cause lay in the limiter pair's own charge at the faster edges and not in the levels. The pair was made smaller, and the model bench now gives -0.092 LSB at tt and -0.089 LSB at fast (duty_sense failure note, Zero against the crossings with the larger dcc_adjust pairs).
