# dcc bench

## CPU time of the first trim search

The first version of the bench settled every decision to 0.05 LSB of its step, drove the code bits, chop, half and drv_en through kit buffers, loaded q with a kit flip-flop, tied each mux data input with its own tie cell, and ran at a maximum time step of 35 ps. On mismatch sample 1 at typical it took 12 decisions over 1.90 us of simulated time and 540 CPU s, about 285 CPU s a microsecond, against 300 s a sample. The std cells alone held 92 of the deck's 320 or so transistors, and ngspice spends nearly all of its time evaluating devices. The time step was held at 35 ps for most of the run.

We made three changes.

- Decisions at codes two or more away from the guess and from both ends of the bracket wait only until the step is within 0.8 LSB, and both codes of the trip pair are decided again at 0.05 LSB if they were first decided coarsely. On a model of the four searches with the zero between codes 4 and 20 and an offset of 0.9 LSB rms, this cut their mean simulated time from 2.0 to 1.5 us.
- Inverters in place of the buffers and of the flip-flop, and one tie cell of each level for both muxes, bring the std cells down to 30 transistors.
- The maximum time step is 50 ps. In 300 ns runs at typical it moved the clock's high-low difference by 0.4 ps and the sensor output by 0.04 mV from a run at 17 ps, where 70 ps moved them by 1.6 ps and 0.3 mV.

## CPU time still above 300 s

After these changes the ten mismatch samples at typical took 1.46 to 2.28 us of simulated time, 13 to 22 decisions and 318 to 516 CPU s. A fine decision needs 106 ns at typical, because the sensor's slowest pole is 29.7 ns and not the 13 ns of Kamrail architecture (Clocking and duty correction), and every search needs at least two of them. The clock path also simulated at 180 to 250 CPU s a microsecond on this machine while other jobs shared it, against the 160 that Kamrail architecture (Benches) counts on. We kept the 0.05 LSB wait of the fine decisions, which is what the RTL's default settle gives at the slow corner, rather than trade trip accuracy for time. The longest of these runs took 8.6 minutes of wall time.
