# Characterisation

## Sensor deck at 1.0 Gb/s

### What failed

In the clean-clone CI run of commit ab7976b the lane at tt and 1.0 Gb/s stopped in the characterisation's sensor deck, so the stretch row prbs_1g0 printed no figure. The first error was a comparator decision read at 495 ns in a deck that ends at 494 ns. Once that was mended, a `signoff sim` of the same run stopped again on the mean of the sensed clock over a window that ended at the deck's stop time.

### Cause

The sensor deck had been lengthened (the half step now starts 100 ns in, so the limiter and the four sections settle first). At 0.8 Gb/s its end still falls 6 ns after the last clk100 edge. At 1.0 Gb/s a clk100 edge falls 1 ns before the end, and the fit groups the samples after an edge by the decision read a quarter comparator period after it. The mean window of the sensed clock ended exactly at the stop time, and ngspice ends the deck at that time as printed, a hair before the stop that the timing holds.

### Fix

The fit and the last mean window end a quarter comparator period before the deck's stop, at every bit rate (commits 92893d6 and 8d951f3). The synthetic sensor test now runs at 0.8 and 1.0 Gb/s with a waveform that ends a hair early, and it fails on the old code. One `signoff sim` of the lane at tt and 1.0 Gb/s on 8d951f3 gave 0 bit errors with FFE 3 and a 1.40 Vppd eye. No clean-clone CI run was made on the fix.

## Half step read from the fit

### What failed

With the limiter sensor the characterisation gave a half step of 1.10 mV, and 1.95 mV once the deck's start was lengthened, where sense_tb gives 1.67 mV at tt. The settled output of the same tt run moved by 1.60 mV when the half step switched on.

### Cause

The half step was the size that the fit of all three steps gave to the first one. It is about 2% of the 45% to 55% duty step, so a small misfit of the larger steps moved it by tens of percent. With the first deck the output had also not settled from its start when the half step came.

### Fix

The half step is now read as the change of the settled output, each level the mean over two clk100 periods before the next change, and the deck starts it 100 ns in. The same tt run then gives 1.60 mV. The known-answer test of the synthetic sensor holds the half step to 0.2%.

## Comparator read before it decided

With the comparator's static preamplifier, q settles within 1.8 ns of the clk100 edge at tt and 3.1 ns at slow, and longer within tens of microvolts of the threshold. Three readers took q earlier than that:

- The mismatch bench, which reads q as the dcc bench does (2 ns), stopped at slow with q at 0.72 V, and at 0.89 V after the read moved to 4 ns, both in the bisection's last steps near the trip.
- The characterisation's sensor fit groups samples by the decisions read a quarter period (2.5 ns) after each edge. With the planted chop-inverted sensor the comparator sat near its threshold at slow, q was between the rails, and the model run stopped with an error, so the fault could not fail model_eye_height and the first clean-clone run of the sized design failed on it.

The SR latch holds q until the next rising edge, so every reader now takes it 8 ns after the edge (the dcc and mismatch benches' Q_DELAY, and 0.8 of the period in the characterisation, whose sensor fit ends that much before the deck). With the fault applied the model run at slow then timed out with an eye of 0, and without it the model at slow gave the same figures as before.

## Comparator staircase under mismatch

### What failed

The first `make lane-mismatch` (commit d0ca32a, 10 samples at slow at each of -8% and +8%, five at a time) lost 9 of its 20 samples before the lane ran. In each, the characterisation stopped with "decisions along the staircase do not go from all 0 to all 1 in one flip".

### Cause

The comparator deck steps its input from -2 mV to +2 mV and back, which holds the comparator's offset without mismatch. The samples that trained read offsets of -1.7 to +1.6 mV, so the spread at slow is near 2 mV at one sigma, and the failed samples lay past the staircase's end.

### Fix

A mismatch sample's staircase reaches +-10 mV at the same 0.1 mV step (402 decisions against 82). Runs without mismatch keep their deck. Three samples at slow and -8% (`signoff sim signoff/lane_mismatch.toml lane_mismatch --corner slow --at duty_error=-0.08 --samples 3`, commit 2c40091), sample 3 among them, then trained and ran.

The next run of the target (commit 152cd55, five at a time) trained 19 of its 20 samples. In sample 4 at -8% the comparator decided 1 at +1.8 mV, 0 at +1.9 mV and 1 from +2.0 mV on, alike on the rising and the falling half of the staircase, so the decision is not monotonic within 0.1 mV of its threshold in that sample. The trip is now the middle of the band from the first 1 to the last 0, which may hold at most three steps (0.3 mV, about 0.1 LSB); a wider band still stops the run. A monotonic staircase gives the trip as before, so runs without mismatch keep their figures.
