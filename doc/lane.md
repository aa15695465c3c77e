# Lane bench

The lane bench (`python3 -m kamrail.lane`, bench `lane` in `signoff/kamrail.toml`) runs the whole transistor lane at the corner that signoff gives it. It first does all that the model bench does (`python3 -m kamrail.model`): the block characterisation on transistors at the corner and the run's input duty error, then the RTL trained around the model in Icarus. The lane then runs with the DCC code that training found, the FFE code with the largest model eye and the C2 register's reset value. It includes the corner's models from `$SIGNOFF_HEADER`, the leaf blocks from `$SIGNOFF_NETLIST` and `circuits/tx_lane.sp`, and writes and runs its own ngspice deck in `$SIGNOFF_DIR`. Nothing is carried from one run to another.

## Stimulus

- The bits come from the logic itself, `tx_logic` simulated in Icarus by `benches/logic_stream_tb.sv`: 43 nibbles of PRBS7 (x^7 + x^6 + 1, four bits a clk200 cycle) with CTRL.prbs_on, then 8 nibbles of 1010 sent as the word 8'h55 through the word port and ser84, then 3 nibbles of zeros, 216 bits in line order.
- Four kit flip-flops (sg13g2_dfrbp_1) clocked by the lane's own clk200 launch the nibbles into ser42. Their D inputs come from PWL sources through 200 ohm, changing half a clk200 cycle ahead of each launch edge.
- The clock is a differential 400 MHz source (bit rate / 2), 0.8 to 1.2 V a side through 50 ohm, with 100 ps linear edges (60 ps from 20 to 80%). Its p-side high time is (0.5 + duty_error) of the period.
- rst and drv_en come from PWL sources through 200 ohm and kit buffers. The lane leaves reset 2.75 clock periods in, in the middle of a low phase, so clkdiv's first edge is the next rising one. drv_en rises 0.75 periods later.
- Register bits (DCC code, FFE thermometer code, C2 code, chop, half) come from kit tie cells set to the trained codes.
- vdd and vhv reach the die through 1 nH bond wires. Each pad has a 1 nH bond wire to the trace (`benches/channel.sp`), and each arm ends in 45 ohm to vhv with 150 fF.

## Figures

| Figure | Definition |
|---|---|
| bit_errors, bits_checked | bits 40 to 166 (127 bits, past the warm-up) are sampled at t0 + i UI; t0 is searched over 24 UIs in steps of UI/32 for the fewest errors and then the largest smallest \|v\|; no search over polarity or bit order |
| eye_height_vppd | largest inner opening (smallest 1 less largest 0 of v(modp) - v(modn)) over the phases of the open run around t0, on the same 127 bits |
| eye_width_ui | length of the run of phases with an open eye around t0, at 0 V, in steps of UI/64 |
| even_odd_ps | difference of the mean even and odd UI lengths between the zero crossings of the 1010 segment, read around the eye centre |
| even_odd_signed_ps | the same difference with its sign, mean even UI less mean odd UI; mux21 passes ser42's me output, which carries the even line bits (d0 and d2 of each nibble), while clkp is above clkn, so a positive figure means that the clock's high phase is the longer, as in the dcc bench's high_minus_low_ps |
| even_odd_prbs_signed_ps | even less odd UI length fitted over the zero crossings of the 127 checked bits (below), same sign |
| even_odd_prbs_standard_error_ps | standard error of that fit's parity term |
| crossings_zero_code | code at which the mux clock's duty with drv_en high crosses 50%, interpolated in the characterisation's drv_en-high table (six codes around the model's sensor zero), so it costs no simulation |
| power_mw | mean power from the vhv and vdd sources over the 127 checked bits; vhv feeds the die and the modulator terminations, so the drive current is counted once at 4.0 V |
| model_* | the model bench's figures of the same run (eye height, even/odd as a magnitude and signed, rate estimate, trained DCC and FFE codes) |
| c2_code, ffe_code | the register codes that the lane ran with |
| eye_height_error_pct | \|model eye height - lane eye height\| / lane eye height, in %, printed only where the model has an eye (0% duty error) |
| cpu_seconds | CPU time of the characterisation, the training, the stream testbench and the lane |

The deck runs with `.options klu`. The deck of a lane run at tt and 0% (circuits of commit 0e7b8f6) was run twice at the same time on one machine, with and without the option. It took 346.5 CPU s with it and 410.3 s without (15.6% less), with the same time points and v(modp) - v(modn) within 4 uV. Two whole runs of `signoff sim signoff/kamrail.toml lane --corner tt --at duty_error=0 --at bitrate_gbps=0.8`, with and without it, printed the same eye (1.4805 Vppd, 0.9688 UI), even/odd (3.23 ps), power (221.18 mW) and model agreement (1.31%).

The power figure leaves out the flip-flops and tie cells, which stand in for the logic and have their own source, and the clock source. The 100 uA reference is drawn from vdd and counted. ngspice devices are silent in transient, so the eye carries intersymbol interference and supply ripple but no noise or random jitter.

## Runs at +-8% input duty error

At +-8% signoff judges even_odd alone. The model side of these runs characterises no pulses and sweeps no FFE (see the model note), so the lane runs with FFE at the register's reset value, code 0, and prints no eye_height_error_pct. It still carries the whole stream, 127 PRBS7 bits included, and prints their bit errors, eye and power, which no row reads there.

We tried shorter streams for these runs, and none keeps the figure. The first carried the 40 warm-up bits and the 1010 segment alone, which then lies at 67 to 101 ns, against 232 to 266 ns in the whole stream. Its even/odd fell from 25 to 15 ps across the segment and read 18.38 ps, where the whole stream at the same DCC code read 9.15 ps.

| Stream at tt, +8%, DCC code 9 | FFE | even_odd_ps |
|---|---|---|
| whole, pulses characterised (commit 0e7b8f6) | 2, swept | 9.15 |
| whole, no pulses | 0 | 8.09 |
| warm-up and segment only (not adopted) | 0 | 18.38 |

Each row is a run of `signoff sim signoff/kamrail.toml lane --corner tt --at duty_error=0.08 --at bitrate_gbps=0.8` on the schematic blocks with the extracted drv_stage. FFE 0 in place of the trained code 2 moved even/odd by 1.06 ps, and the 127 bits stayed free of errors. Every run used the circuits of commit 0e7b8f6. The first two runs were repeated at the same time on one loaded machine, and took 656.3 and 544.2 CPU s, with the same figures.

We then put the segment behind a longer run of PRBS7 bits, where the clock path has settled. The DAC loop's cell bias (vcell in dcc_adjust, in 20 ns means) stays within 0.4 mV of its final value from 60 ns on, in each of the four decks that saved it (the whole stream at +8%, the 88-bit one at -8% and the 120-bit one at both). The even/odd read at 0 V still depends on the bits ahead of the segment. The last PRBS bits leave a baseline offset (the mean of the 1 and 0 levels at the bit centres) of about 110 mV at the segment's first bit pair in the whole stream, about 10 mV at its third, and it reaches the steady value of the 1010 pattern (0.0 at +8%, 2.6 mV at -8%) only near bits 28 and 29. A 1010 pattern turns such an offset into a difference of its even and odd UIs, so streams that end their PRBS part at another place in the sequence read 1.4 to 2.7 ps away from the whole stream's figure. Across the rows below, the figure rises with the offset averaged over the read bits (-0.02 to 4.34 mV at +8%, 2.57 to 6.91 mV at -8%), by 1.0 to 1.5 ps a mV.

| PRBS7 bits ahead of the 1010 segment | Segment | +8%, DCC 10 | -8%, DCC 55 | Lane deck CPU |
|---|---|---|---|---|
| 172 (whole stream) | 232 to 266 ns | 5.73 ps | 25.82 ps | 406 to 449 s |
| 88 | 127 to 161 ns | 7.34 ps | 28.54 ps | 252 to 306 s |
| 120 | 167 to 201 ns | 3.78 ps | 24.37 ps | 320 to 323 s |
| 40, then 164 bits of 1010 read on bits 174 to 201 | 232 to 266 ns | 2.28 ps | 22.72 ps | 400 to 419 s |

Each row is a lane deck run by hand at tt with the netlists of the clean-clone run of ab7976b (schematic blocks, extracted drv_stage), FFE 0 and C2 0, two decks at a time on a loaded machine. The whole stream reproduces that run's figures (5.7 and 25.8 ps). At slow and +8% (DCC 8) and at fast and -8% (DCC 54), the 88-bit stream read 2.47 and 11.92 ps, where the whole stream of the same run read 4.38 and 9.83 ps, so the error takes either sign. No shorter stream can end its PRBS part where the whole stream does, because the sequence repeats every 127 bits and the stream grows in nibbles of four bits, so 172 bits (127 + 45) is the shortest that ends at the same place. The runs at +-8% therefore keep the whole stream, and the segment keeps its place behind the PRBS bits.

The lane deck runs at a largest step of 50 ps, where the characterisation's clock decks run at 35 ps. A drv_en-high clock deck held at the trained code at tt and +8% (schematic, on the netlists of the clean-clone run of b84b1e2) read +7.15 ps at 50 ps against +5.73 ps at 35 ps and +5.82 ps at 17.5 ps, and the lane's output at fast and -8% moved from +0.57 ps at 50 ps to -2.34 ps at 35 ps (failure note, Model clock against the lane at the trained code). The coarser step misreads dcc_adjust's slowed edge, so the lane's even/odd at +-8% carries up to about 3 ps of step error. At 35 ps the +-8% lane decks took about a fifth more time, which the CI budget does not hold, so the step stays.

## Even/odd fitted over the PRBS crossings

The 1010 segment turns the baseline offset that the PRBS bits leave into even/odd (above), so the lane also reads even/odd from the PRBS bits themselves. Every boundary of the 127 checked bits where the bits change must show exactly one zero crossing (63 of them in PRBS7), and no other boundary may show one. Each crossing's time less its nominal boundary is fitted by least squares to a constant, the crossing's direction, the six bits before the boundary and the one after it (each signed by the direction), and a parity term. The parity term is +E/4 where the crossing ends an even UI and -E/4 where it ends an odd one, so E is the even less odd UI length, printed as even_odd_prbs_signed_ps. The direction term takes up a baseline offset and unequal rising and falling edges, which move the two kinds of crossing apart. The fit is printed and not judged.

The channel's tail reaches several bits back. Over the ten runs below, two bits before the boundary leave an rms residual of 4.1 to 5.7 ps, and the figure moves by 1.8 to 2.5 ps from two bits to four but by only 0.1 to 0.2 ps from four to six, where the residual is 1.5 to 2.3 ps. The bit after the boundary moves it by under 0.01 ps. Seven bits before cannot be told apart from the others in PRBS7, because the fit loses rank. With ten terms and 63 crossings the standard error of E is 0.9 to 1.3 ps. It is only a guide, since the residual is unmodelled ISI rather than noise.

Every figure of the table below is printed by the lane runs of the clean-clone CI runs of commits a08ff41 and 4bcdadc, which printed the same figures (schematic blocks, extracted drv_stage). The model's signed figure is (2 duty - 1) period + skew at the trained code, from the drv_en-high table as in the training bench. The last column is the fit less the model, which holds the data path's own even/odd beyond the sensor point and what the model's clock misses.

| Run | even_odd_ps | even_odd_signed_ps | even_odd_prbs_signed_ps | model_even_odd_signed_ps | model_dcc_code | crossings_zero_code | Fit less model |
|---|---|---|---|---|---|---|---|
| tt, 0% | 4.10 | +4.10 | +1.49 ± 1.07 | +0.07 | 32 | 32.00 | +1.42 |
| slow, 0% | 2.73 | +2.73 | +1.57 ± 0.86 | -0.15 | 32 | 32.00 | +1.72 |
| fast, 0% | 3.35 | +3.35 | +1.82 ± 1.00 | -0.81 | 32 | 32.00 | +2.63 |
| tt, -8% | 22.05 | +22.05 | +16.96 ± 1.28 | +12.91 | 55 | 54.35 | +4.05 |
| slow, -8% | 13.43 | +13.43 | +9.23 ± 1.25 | +4.84 | 56 | 55.74 | +4.39 |
| fast, -8% | 3.57 | +3.57 | -0.01 ± 1.33 | -5.49 | 54 | 54.23 | +5.48 |
| tt, +8% | 10.56 | +10.56 | +6.18 ± 1.28 | +6.51 | 10 | 9.67 | -0.33 |
| slow, +8% | 8.79 | -8.79 | -5.06 ± 1.15 | -5.77 | 8 | 8.29 | +0.71 |
| fast, +8% | 6.35 | +6.35 | +2.02 ± 1.31 | +3.13 | 10 | 9.80 | -1.11 |
| tt, 0%, 1.0 Gb/s | 0.53 | +0.53 | -0.13 ± 1.06 | -0.06 | 32 | 32.00 | -0.07 |

All figures are in ps except the codes. At 0% input the clock is not trimmed (code 32 lies on the crossings' zero), and the fit lies 1.4 to 2.6 ps above the model at 0.8 Gb/s, which is the data path's own share. At +-8% the fit less the model ranges from -1.1 to +5.5 ps, positive at -8% and near zero or negative at +8%. The model's clock agrees with the lane's clock at the mux inputs within 0.8 ps, so most of the difference is the data path's response to the trimmed clock's unequal edges (failure note, Model clock against the lane at the trained code). The lane runs printed the same lane figures as the run of b84b1e2; the model's moved by up to 0.8 ps with the decoupling in its drv_en-high clock deck. In every run the 1010 segment reads further from zero than the fit, by 0.4 to 5.1 ps.

Two runs of `signoff sim signoff/kamrail.toml lane --corner tt --at duty_error=0.08` and `--at duty_error=-0.08 --at bitrate_gbps=0.8` on commit b47eb26, before the decoupling, first printed these figures. Their lane figures equal those above, and their model figures those of the run of b84b1e2 (+5.74 and +13.27 ps). They took 334.6 and 348.5 CPU s.

An earlier reading of the clean-clone run of commit ab7976b fitted 1.1, 6.3, 18.9 and 3.5 ps at slow 0%, slow -8%, tt -8% and tt +8%, where that run's lane printed 2.7, 11.5, 25.8 and 5.7 ps. The run above printed 2.73, 13.43, 22.05 and 10.56 ps at the same settings, and the fit follows it (1.57, 9.23, 16.96 and 6.18 ps), 1.2 to 5.1 ps below the printed figure against 1.6 to 6.9 ps then.

## Bring-up

The lane was first closed with behavioural stand-ins for every block and an ideal line for the trace. The stand-in serializer sent d0 of each nibble one nibble late, and the bit comparison showed it as errors at every fourth bit. The transistor blocks then replaced the stand-ins as they were finished, first the nine blocks ahead of the driver together with the real trace (no errors, driver and pads still stand-ins), then drv and txpad. The committed lane has no stand-ins. The first transistor lane at typical read an eye width of 0.75 UI, which was a fault of the measurement, described in `doc/failures/eye_window.md`.

## At 1.0 Gb/s

`make lane-1g0` runs the lane at 1.0 Gb/s (a 500 MHz clock) with 50% input duty at tt, slow and fast, outside CI, where only typical is run as a stretch row. One run of it before the limiter sensor and the DAC loop, with the schematic blocks and the extracted drv_stage (at tt on the present design, one `signoff sim` run gave 0 bit errors with FFE 3 and a 1.40 Vppd eye):

| Figure | tt | slow | fast |
|---|---|---|---|
| Bit errors in 127 bits of PRBS7 | 0 | 0 | 0 |
| Eye height at the modulator | 1.40 Vppd | 1.49 Vppd | 1.29 Vppd |
| Eye width | 0.98 UI | 0.97 UI | 0.97 UI |
| Even/odd | 2.8 ps | 3.2 ps | 2.1 ps |
| Trained FFE code | 3 | 3 | 3 |
| Model against lane, eye height | 0.8% | 0.6% | 3.4% |
| Power | 228 mW | 216 mW | 240 mW |
| CPU | 438 s | 405 s | 456 s |

Every corner is error-free, and the eye keeps 0.39 to 0.59 Vppd above the 0.9 Vppd of the 0.8 Gb/s row.

## Runs with mismatch

`make lane-mismatch JOBS=8` runs the lane with 10 mismatch samples at slow at -8% and at +8% input duty error, outside CI. It runs the lane bench under the name lane_mismatch (`signoff/lane_mismatch.toml`), whose three stretch rows are the only ones that run it, so no plain run comes with the samples. signoff gives sample N a header with the kit's mismatch sections (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch, hbt_wcs_mismatch) and `.option seed=N`, for N from 1 to 10 at both settings. Each sample then does what a lane run does: it characterises the blocks on transistors with its own draw, trains the RTL around that model, and runs the transistor lane with the DCC code that this training found, as the chip trains itself. Every block is on transistors, with the extracted drv_stage. A sample runs one characterisation deck at a time (KAMRAIL_DECK_JOBS=1), so JOBS samples keep JOBS ngspice processes busy.

### Drawing the same part in every deck

ngspice draws each kit device's mismatch numbers as it expands the netlist, in the netlist's order, and every deck that loads the header starts from the same seed. A MOSFET draws 24 numbers, a cap_cmim 2, an rppd, rhigh or rsil 3, and the ESD diodes none. The characterisation's decks hold fewer blocks than the lane and list them in another order, so as written a device draws other numbers in each deck and the model is trained on another part than the lane runs (failure note, Lane with mismatch: decks that drew another part). When the header draws mismatch, `kamrail.draws` therefore rewrites every characterisation deck and the lane deck before it runs:

- The IP's blocks come first, right after the includes, in the order of tx_lane.
- A block that the deck leaves out is stood in for by subcircuits that draw as many numbers into 1 Mohm resistors on a node of their own, as in the dcc bench. Blocks after the deck's last one are left out.
- The clock decks hold clkdiv_front in the place of clkdiv. It is clkdiv's first block, so stand-ins draw the rest of clkdiv's numbers right after it.
- The bench's own devices follow the IP's. In the lane deck, tx_lane goes ahead of the flip-flops, buffers and tie cells of the stimulus.
- The clock decks hold bias itself, where runs without mismatch hold copies of its output devices, so that the sample's bias reaches the model. This takes the two clock decks from about 51 to 86 CPU s at slow.

A block that is instanced twice (mux21, predrv, txpad) draws for each instance. The m=25 and m=10 of the predrivers scale their spread but not their count of numbers. The counts come from the netlist, and a device that is not in the count table stops the run.

Runs without mismatch write their decks unchanged. The 18 decks of three runs of the last clean-clone CI run (lane at tt and at slow and -8%, model at tt and +8%), written again from the same settings, are those of the run byte for byte. The model bench at tt and +8% (`signoff sim signoff/kamrail.toml model --corner tt --at duty_error=0.08` on commit 2fff6bb) gave the run's model parameters, zeros, training trace and printed figures exactly.

Sample N of this run is not sample N of the dcc bench or of the mismatch bench, whose decks draw in orders of their own.

### Check of the draws

`python3 -m kamrail.draws FOLDER` loads the lane deck and every other deck of a sample's folder (the characterisation's) in ngspice without an analysis, and prints the threshold shift (delvto) and mobility factor (factuo) that every MOSFET of the IP has drawn. Each device of the IP in another deck must carry exactly the numbers of the same device in the lane deck, and a deck that holds none fails the check. The target runs the check on every sample and writes `draws.txt` into its folder. The unit tests show on a small netlist that a deck one draw off is caught, and that a device biased alike carries the same drain current in the lane deck and in a deck of its own.

| Deck | MOSFETs of the IP compared |
|---|---|
| lane | 753, the reference |
| clock_low, clock_high | 195 each |
| sense | 50 |
| compare | 23 |
| skew | 443 |

Both samples of the runs below passed at every deck.

### Summary

`python3 -m kamrail.lane_mismatch RUN SAMPLES DUTY_ERRORS` writes `summary.md` into the run folder. It lists every sample with its bit errors, bits checked, even/odd, the model's even/odd and DCC code, and CPU. For each setting it gives the bit errors of all samples and the worst even/odd and its mean plus three sigma against the 40 ps of the even_odd row. Where the lane prints signed even/odd (even_odd_signed_ps, even_odd_prbs_signed_ps), the summary lists them and gives their worst and their magnitude of the mean plus three sigma. A missing or garbled sample, a sample that prints only some of the signed figures, bit errors or a miss of the row fail the target, after every step has run. signoff's own `spec/table.md` in the run folder holds the three stretch rows.

### Results

`make lane-mismatch JOBS=5` on commit a3f1a91 (schematic blocks, extracted drv_stage), beside a clean-clone CI run on the same machine, ran 10 samples at slow at each input duty error. The draw check passed at every deck of every sample. Nineteen samples trained, ran the lane and printed every figure. In sample 9 at +8% the model trained (code 7), but the lane deck's operating point failed with KLU ("timestep too small" at an ESD diode of the p pad), so the target failed (failure note, Lane deck operating point with KLU). The lane bench now runs such a deck again without KLU. Run on that sample's header and netlist, it printed the figures marked in the table below.

| Figure, slow | -8% input duty | +8% input duty |
|---|---|---|
| Samples that ran the lane | 10 of 10 | 9 of 10 in the target, and sample 9 again without KLU |
| Bit errors in 127 bits, all samples | 0 | 0 |
| even_odd_ps (the row's figure), worst sample | 25.11 ps (sample 9) | 19.55 ps (sample 1) |
| even_odd_ps, mean and sigma | 12.88 ps, 7.41 ps | 8.49 ps, 6.49 ps |
| even_odd_ps, mean plus three sigma | 35.10 ps | 27.95 ps |
| Signed 1010 figure, \|mean\| plus three sigma | 35.10 ps | 34.34 ps |
| PRBS-fitted figure, worst and \|mean\| plus three sigma | 21.68 ps, 25.33 ps | 16.09 ps, 24.86 ps |
| Model's even/odd at the trained code, \|mean\| plus three sigma | 23.30 ps | 30.08 ps |
| PRBS fit less the model | -3.08 to +7.67 ps, mean +3.43 ps | -6.14 to +3.31 ps, mean +0.09 ps |
| Trained DCC codes | 52 to 58 | 6 to 12 |
| Lowest eye height | 1.374 Vppd | 1.370 Vppd |
| CPU a sample | 376 to 476 s | 431 to 682 s |

| Sample | Code, -8% | Crossings' zero | Model, signed | Lane 1010, signed | Lane PRBS fit | Code, +8% | Crossings' zero | Model, signed | Lane 1010, signed | Lane PRBS fit |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 56 | 55.88 | +7.14 | +17.63 | +7.78 | 7 | 6.36 | +17.54 | +19.55 | +16.09 |
| 2 | 56 | 56.50 | +0.65 | +11.92 | +2.53 | 10 | 10.07 | +9.24 | +13.13 | +7.02 |
| 3 | 56 | 55.69 | +6.07 | +17.67 | +2.99 | 12 | 11.22 | +16.09 | +17.93 | +9.95 |
| 4 | 56 | 56.42 | -3.55 | +2.94 | +1.30 | 8 | 8.20 | +0.69 | -2.12 | +2.55 |
| 5 | 52 | 51.86 | +1.99 | +15.47 | +7.09 | 8 | 8.38 | -8.91 | -7.60 | -9.01 |
| 6 | 54 | 54.40 | +4.22 | +16.06 | +8.36 | 7 | 7.16 | +8.54 | +9.50 | +9.56 |
| 7 | 54 | 54.72 | -7.81 | +6.38 | -2.39 | 6 | 6.44 | -3.00 | +0.59 | +0.31 |
| 8 | 56 | 55.88 | -6.82 | +1.16 | +0.85 | 10 | 9.71 | -3.07 | -4.19 | +0.08 |
| 9 | 58 | 57.14 | +16.15 | +25.11 | +21.68 | 7 | 7.16 | -2.10 | -5.05 (without KLU) | +0.18 (without KLU) |
| 10 | 55 | 54.66 | +1.68 | +14.45 | +3.86 | 7 | 6.62 | +2.51 | +5.21 | +1.67 |

Even/odd in ps, signed high phase less low phase. Every sample meets the 40 ps row, and mean plus three sigma is 35.1 ps at -8% and 27.9 ps at +8% on the row's figure. Ten samples place three sigma only roughly, so these are estimates. At -8% the 1010 segment reads 1 to 15 ps above the PRBS fit, mostly from the baseline that the PRBS bits leave (above), so the row's figure is the pessimistic one. The trained code lies within 0.9 LSB of the sample's crossings' zero in every sample. The CPU figures are high against the lane runs of CI because the machine ran a CI run at the same time.

Two earlier runs of the target failed in the characterisation's comparator staircase (failure note, Comparator staircase under mismatch): on commit d0ca32a 9 of 20 samples stopped there, and on commit 152cd55, with the wider staircase, samples 4 at both duty errors, while sample 9 at +8% failed as above. The 17 samples of the second run that ran printed the same figures as the table above, so the lane's mismatch runs repeat exactly.

Two samples at each setting were run while the target was built, by `signoff sim signoff/lane_mismatch.toml lane_mismatch --corner slow --at duty_error=-0.08 --samples 2 -j 1` on commit 2fff6bb and the same with `duty_error=0.08` on commit 5ba39e1 (the same decks), beside other simulations on the same machine. Every sample trained without a time-out, and the draw check passed at every deck. `make lane-mismatch LANE_MM_SAMPLES=2 JOBS=1` on commit 130893f then ran the whole target on the same four samples in 27 minutes and gave every figure below again exactly, with 321 to 373 CPU s a sample.

| Sample, slow | Input duty | Model even/odd | DCC code | Lane even/odd | Bit errors | CPU |
|---|---|---|---|---|---|---|
| 1 | -8% | 7.55 ps | 56 | 17.63 ps | 0 | 328.3 s |
| 2 | -8% | 1.01 ps | 56 | 11.92 ps | 0 | 337.6 s |
| 1 | +8% | 16.44 ps | 7 | 19.55 ps | 0 | 322.0 s |
| 2 | +8% | 8.17 ps | 10 | 13.13 ps | 0 | 347.2 s |
