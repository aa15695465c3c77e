# Mismatch bench

## CPU time of the first version

The first version of the mismatch bench read the clock deck 100 ns after an operating point with the bench clock stopped, at the dcc bench's 25 ps largest step, and ran the back deck at the same step with 11 decisions for each chop setting. At slow it took about 50 s of wall time a sample on a shared machine, against the 10 CPU minutes that the whole bench may take.

At +8% input duty the DAC loop of dcc_adjust needs about 180 ns to settle from an operating point taken with the clock stopped, because its amplifier's 2 pF pole is the slowest in the clock path. At 100 ns the sensor front still lay 0.49 mV (0.14 LSB) from its final output in the run without mismatch.

We made these changes.

- The run without mismatch reads after 200 ns, and every sample takes its operating point with amp_zero and amp_out held at that run's levels (.ic), so only the sample's own shift of the loop settles. It is read after 80 ns.
- The clock deck runs at a 50 ps largest step. There the front output scatters by about 0.15 mV (0.04 LSB) from one 8-period window to the next.
- The back deck runs at a 100 ps largest step with 9 decisions for chop low, and the chop-high search first tries 5 decisions within 1.5 mV of minus the chop-low trip.
- The comparator is left out of the clock deck, which reads only the sensor front.

## Back deck at a 200 ps step

With a 200 ps largest step the back deck of mismatch sample 1 at slow stopped with "timestep too small" at the change of chop. At 100 ps every sample ran.
