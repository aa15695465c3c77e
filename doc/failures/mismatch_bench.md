# Mismatch bench

## CPU time of the first version

The first version of the mismatch bench read the clock deck 100 ns after an operating point taken with the bench clock stopped, ran both decks at the dcc bench's 25 ps largest step, and searched each chop setting with 11 decisions over +-48 mV. At slow it took about 50 s of wall time a sample on a shared machine, so 25 samples and the shares would have taken far more than the 10 CPU minutes that the bench may take.

At +8% input duty the DAC loop of dcc_adjust needs about 180 ns to settle from an operating point with the clock stopped. At 100 ns the sensor front still lay 0.49 mV (0.14 LSB) from its final output in the run without mismatch.

We made these changes.

- A reference run without mismatch and every sample take their operating point with the DAC loop's nodes held at the levels of a long run, and both are read 50 ns in, so only the sample's own shift of the loop settles.
- The clock deck runs at a 50 ps largest step, leaves the comparator out and reads 4 periods.
- The back deck runs at a 100 ps largest step, and the chop-high search first tries 5 decisions within 1.5 mV of minus the chop-low trip.
- The shares took three samples a block.

The bench then took 389 to 443 CPU s at slow, and 604 s with four samples a block and longer waits on a busier machine.

## Shares from three samples

With three samples a block, a run at slow and -8% gave dcc_adjust a share of 0.90 LSB of the zero's spread, while the clock path's part of the total was 4.39 LSB and no other block of the clock path reached 0.3 LSB. The shares could not name the block that dominates, so they now take five samples a block. The bench took 402 CPU s at slow and +8% with them. At -8% five samples gave dcc_adjust 2.30 LSB, still about half of the clock path's part, so the shares remain rough. Not fixed within the CPU budget.

## Span of the trip search

With +-48 mV, one strongarm sample's trip lay at 47.6 mV, so a somewhat larger offset would have stopped the run. The span is now +-128 mV with 11 decisions (0.125 mV).

## Back deck at a 200 ps step

With a 200 ps largest step the back deck of mismatch sample 1 at slow stopped with "timestep too small" at the change of chop. At 100 ps every sample ran.

## Offset spreads against the rows

The present design gives sigma_v = 6.27 LSB and sigma_z = 3.94 LSB at slow and +8% against rows of 1.5 and 1.7 LSB (doc/dcc_loop.md, Mismatch bench). No design change was tried here. Not fixed.
