# DCC time-out under mismatch at +8% input duty

## What was seen

`make dcc-100` with +8% input duty error, on the limiter sensor and the DAC loop, timed out in 13 of 100 mismatch samples at typical and 32 of 100 at slow (the dcc bench on schematic blocks, `build/signoff/dcc_100_tt` and `dcc_100_slow`). In each of them a search reached code 0 with the decision still 1, so the RTL would flag a time-out and leave drv_en low. The earlier sensor and dcc_adjust timed out in none of 100 samples at typical. The ten samples that CI runs all ran to the end.

## Cause

Chop turns the sign of the comparator's offset and of the offset of the sensor's last two sections, so the chop-low and chop-high trips of a sample lie 2v apart around the zero. In the samples that ran to the end they were 0 to 14 codes apart (mean 4.4 at typical and 4.8 at slow). At +8% input the zero lies near code 9.5, so a sample whose offset is seven or eight codes, or a little less on a sample whose own duty shift moves the zero down, needs a trip below code 0 in one of its searches. The limiter sensor gives 3.25 mV a code at typical and 2.55 mV at slow, against 4.52 mV for the earlier sensor at typical, so the same offset in millivolts covers about 40% more codes. The trim that the four trips give stays within 0.75 LSB of the zero whatever the offset, and the residual even/odd of the samples that ran (at most 18.98 ps at typical and 19.46 ps at slow) is lower than with the earlier sensor.

## Fix

A censored fit of the same slow run (`doc/dcc_loop.md`, Fit on the design before the mismatch sizing) gives 4.2 LSB of spread in both the offset behind the swap and the zero, and predicts 27 of the 32 time-outs. We sized both down:

- The comparator has a static preamplifier ahead of a smaller clocked pair, the sensor's buffer pair is 32u/0.5u with wide rppd loads, and the sensor's bias follows a threshold, so the limiter's swing and the gain ahead of the swap no longer fall at slow (`doc/failures/strongarm.md`, `doc/failures/duty_sense.md`). The mismatch bench at slow gives sigma_v 0.85 LSB on this sensor with the earlier dcc_adjust, from 6.3 LSB.
- dcc_adjust's sharpening, ramp, output and loop amplifier pairs are larger, with replicas at one fifth of the ramp stage, which cuts the clock path's share of the zero's spread at slow from 4.0 to about 1.45 LSB in a scratch Monte Carlo run (`doc/failures/clock_path_mismatch.md`).

`make dcc-100` has not been run on the sized design, so the time-out count that it gives is not known yet.
