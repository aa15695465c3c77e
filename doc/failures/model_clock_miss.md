# Model clock against the lane at the trained code

## What failed

At +-8% input duty error the lane's even/odd departed from the model's by several picoseconds at the trained code, while at 0% the two agreed within about 1 ps (Design review findings, R23). The model's even/odd is the duty of its drv_en-high table at the trained code plus skew_ps, so either the table misses the clock that the lane's muxes see, or skew_ps misses what the data path adds to it.

We reran the lane decks of the clean-clone CI run of b84b1e2 (the circuits of this tree) with the mux clock saved where it enters both muxes, v(xlane.clkp) - v(xlane.clkn), and with the mux and predriver outputs. Each figure below is signed, high phase less low phase, in ps. The clock is read over the 1010 segment, and the outputs by the mid-level skew of the characterisation on the same segment. The CI lane runs at a largest step of 50 ps, and the model's clock deck at 35 ps.

| Setting, trained code | Lane clock, 50 ps step | Lane clock, 35 ps step | Model clock, before | Lane output, 50 ps | Lane output, 35 ps | Model, before (clock + skew_ps) |
|---|---|---|---|---|---|---|
| tt -8%, 55 | +11.95 | +12.84 | +13.23 | +15.92 | +14.25 | +13.27 |
| tt +8%, 10 | +9.94 | +7.15 | +5.71 | +6.45 | +6.03 | +5.74 |
| slow -8%, 56 | +4.76 | +5.62 | +5.38 | +8.86 | +9.86 | +5.27 |
| slow +8%, 8 | -5.08 | -5.02 | -6.87 | -9.43 | -8.51 | -6.97 |
| fast -8%, 54 | -4.98 | -4.79 | -4.19 | +0.57 | -2.34 | -5.15 |
| fast +8%, 10 | +6.50 | +4.84 | +3.30 | +2.64 | +3.03 | +2.34 |

## Cause

Three things, each measured on its own.

- The lane's largest step. A drv_en-high clock deck held at code 10 (tt, +8%) gave +5.73 ps at 35 ps, +5.82 ps at 17.5 ps and +7.15 ps at 50 ps. At code 55 (tt, -8%) 50 ps moved it by -1.43 ps. The slowed edge of dcc_adjust is what the coarse step misreads, so the error grows with the trim and takes its sign. The lane's data path moves with the step too (fast, -8%: +0.57 ps at 50 ps, -2.34 ps at 35 ps).
- Loads that the clock deck left out. With drv_en high the muxes drive the predrivers, and drv_ctrl holds vdd with 22 pF and 108 pF behind 2.5 ohm, where the clock deck had a bare 1 nH bond wire. At code 10 (tt) the decoupling moved the clock by +0.8 ps and the predrivers by another +0.4 to +0.6 ps. The whole bias block and clkdiv in place of their lean stand-ins moved it by +0.1 ps, ser42 on the lane's clocks by -0.6 ps, and the driver stage, pads and channel by about -0.3 ps.
- The data path's response to the trimmed clock. dcc_adjust slows one edge and clkbuf restores it only in part, so at code 10 the clock's rising edge takes 109 ps for 0.4 V and its falling edge 86 ps (tt). The mux and predriver turn this into even/odd of their own, of the sign of the trim, which skew_ps cannot see because the skew deck's clock has equal edges. The lane's mux inputs replayed into the data path alone gave its output within 0.3 ps (tt, +8%). With the deck's symmetric clock in place of the lane's, the data path's share was +0.7 ps, and with the clock of the drv_en-high deck -1.9 ps, against the lane's -3.3 ps at the 50 ps step.

Nothing else that we tried moved the clock by more than 0.6 ps. The model takes its table at the trained code itself, with no interpolation, and the lane runs the same code. The drv_en-high deck holds its first code for 45 periods, and at tt its clock drifted by 0.3 ps over the next 300 ns, away from the trim. At slow 40 periods in place of 45 moved the table at the trained code by up to 1.0 ps, so 45 periods may still leave a few tenths there. At slow the lane's clock is still settling during the PRBS bits (up to 2.3 ps from its value on the 1010 segment), which the row does not read.

## Fix

The drv_en-high clock deck now carries drv_ctrl's vdd decoupling. The drv_en-low decks, which place the trim, are as before, so the trained codes do not move. The figures below take the decks of the CI run with each run's own codes, run again on this machine.

| Setting, trained code | Model clock, after | Lane clock, 35 ps step | Model, after (clock + skew_ps) | Lane output, 35 ps |
|---|---|---|---|---|
| tt -8%, 55 | +12.88 | +12.84 | +12.91 | +14.25 |
| tt +8%, 10 | +6.48 | +7.15 | +6.51 | +6.03 |
| slow -8%, 56 | +4.94 | +5.62 | +4.84 | +9.86 |
| slow +8%, 8 | -5.67 | -5.02 | -5.77 | -8.51 |
| fast -8%, 54 | -4.53 | -4.79 | -5.49 | -2.34 |
| fast +8%, 10 | +4.09 | +4.84 | +3.13 | +3.03 |

Against the lane at the 35 ps step the model's clock now lies within 0.76 ps of the lane's at all six settings, where before it missed by up to 1.85 ps (slow, +8%). Against the lane at its own 50 ps step the largest difference is 3.5 ps (tt, +8%), which is mostly the lane's step. At 0% the model's even/odd moves from -0.23, -0.62 and -1.07 ps to +0.07, -0.15 and -0.81 ps at tt, slow and fast (code 32). The predrivers on the mux outputs would bring the clock within 0.25 ps of the lane's at five settings (0.75 ps at slow, -8%), but they add about a tenth to the deck's CPU time, so they were left out.

Not fixed: the data path's share at the trimmed codes. In the lane at 35 ps it is +1.4, -1.1, +4.2, -3.5, +2.5 and -1.8 ps (output less clock, in the order of the table), where skew_ps is -1.0 to 0. The model's even/odd therefore still misses the lane's by +1.3, -0.5, +5.0, -2.7, +3.2 and -0.1 ps, where before the clock's miss took up part of it (+1.0, +0.3, +4.6, -1.5, +2.8 and +0.7 ps). Against the CI lane at 50 ps it misses by +3.0, -0.1, +4.0, -3.7, +6.1 and -0.5 ps (before +2.6, +0.7, +3.6, -2.5, +5.7 and +0.3 ps).

A skew deck whose mux clock replays the drv_en-high deck's clock at the trained code, through 1 ohm, was tried by hand at all six settings, with the drv_en-high deck as it is now. Its data path's share (output less the replayed clock at the mux pins) came out as below, against the lane's at 35 ps.

| Setting, trained code | Replayed skew deck | Lane at 35 ps | Model with it, less lane at 35 ps |
|---|---|---|---|
| tt -8%, 55 | +1.34 | +1.41 | -0.03 |
| tt +8%, 10 | -2.50 | -1.12 | -2.05 |
| slow -8%, 56 | +4.30 | +4.24 | -0.62 |
| slow +8%, 8 | -4.43 | -3.49 | -1.59 |
| fast -8%, 54 | +1.22 | +2.45 | -0.97 |
| fast +8%, 10 | -1.51 | -1.81 | -0.45 |

With it the model would meet the lane at 35 ps within 2.1 ps at every setting. It was not adopted, because the replayed clock's PWL corners force ngspice's steps: the skew deck took 5532 time points and 48.7 CPU s against 1060 and 18.6 s with its own clock (tt, -8%, the two run side by side). The same deck with linear ramps at the measured edge rates of the clock gave +2.3 and +0.5 ps at tt and fast -8% and was dropped as well. A replay with fewer corners, loose away from the crossings, is the next thing to try. The lane's largest step is not changed here. At 35 ps the six lane decks took 282 to 299 s of wall time against 218 to 269 s at 50 ps, not side by side, so about a fifth more, and no CPU time has been found to pay for it.
