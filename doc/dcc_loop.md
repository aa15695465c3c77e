# DCC loop

The loop sets the 6-bit trim of dcc_adjust so that the clock that reaches the muxes has 50% duty. The duty sensor low-passes clk and clkb where they enter the muxes, and the StrongARM comparator reads the difference of the two averages once a clk100 cycle. The loop runs in the logic on clk200, on the comparator decision after two flip-flops. It is not written yet. This note holds the rules that it must keep.

## Search

- The loop starts at code 32 and steps the code by one after each decision, waiting a settle time (32 word clocks by default) for the sensor.
- One search runs with chop low and one with chop high. Chop swaps the comparator's inputs ahead of the filters, and the logic inverts the decision to match, so a comparator offset moves the two trip codes by the same amount in opposite directions.
- A search ends at its trip code, the lower code of the first pair k, k+1 between which the decision changes.
- The trim is the mean of the two trip codes. When their sum is odd, one decision with the half-LSB offset switched in is taken at each chop setting, and the trim is rounded toward the side that both decisions favour. When they split, the lower code is kept.
- Lock is declared after the second search. If either search reaches code 0 or 63, or the decision limit (TIMEOUT, log2 of the count) passes first, the sequencer flags a DCC time-out and keeps drv_en low.

## Why two searches

A single chopped pair of decisions does not cancel the comparator offset. The figures below are arithmetic on the plan's numbers, not a simulation. With a 6 mV offset and 4.2 mV an LSB, the two decisions of a pair disagree at every code whose average difference lies within 6 mV of the trip point. A loop that holds its code on a split pair never sees the decision alternate and times out on a healthy part. A loop that follows one decision of the pair keeps the whole offset, about 27 ps of even/odd against the 3 ps that the budget allows. Taking the mean of two whole searches removes the offset to within the quantisation of the codes.

## Verification

- The logic bench runs the loop around the model with comparator offsets of both signs larger than two LSBs (for example +-10 mV), at +-8% input duty error, and requires lock with the residual inside the even/odd budget.
- The +-15% cases must end in a flagged time-out.
