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
- Each decision is taken SETTLE clk100 cycles (register field, default 13) after the last change of code, chop or half.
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
- The training also times out when it has taken more than 2^TIMEOUT decisions in total (TIMEOUT is 6 to 12, default 8).
- A trip at (0, 1) or (62, 63) is a valid trip.
- On a time-out the sequencer flags a DCC time-out and keeps drv_en low.

Over zeros from code 0.6 to 62.4 and offsets up to 3 LSB of either sign, the four searches take at most 56 decisions, so even the smallest limit (64) passes a healthy part. An input duty error of 15% lies beyond the trim range, which is 12.0% to 13.0% on either side at the three corners, so the first search reaches code 0 or 63 with the decision unchanged.

## Sensor timing

The sensor settles a one-LSB step to within 0.05 LSB in 105 ns at tt, 128 ns at slow and 84 ns at fast. With SETTLE at 10, a decision at the slow corner would still see 0.11 LSB of the last step, so the register's default is 13, which covers every corner. A change of chop leaves 0.01 to 0.05 LSB after 100 ns. These figures are from the sensor unit testbench on the schematic.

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
