# Real-number model

The model stands in for the analog blocks when the logic is trained or checked in Icarus. Each analog block has one SystemVerilog module under `model/`, written as its equation with real ports. The defaults are the plan's figures, so a bench with no corner (the logic bench) runs on them. When a run gives `+params=PATH`, every module takes its figures from that file instead, which the block characterisation writes from transistor runs at one corner. The shared reader is the package `block_params` in `model/block_params.sv`.

Icarus needs a package ahead of the modules that import it. The file name sorts first in `model/`, so a sorted list of `model/*.sv` compiles. A model module that no bench instantiates becomes a top of its own and still reads the file, so a bench that leaves one out should be built with `-s`.

## Modules

| Module | Ports | Equation | Defaults |
|---|---|---|---|
| dcc_adjust_model | code[5:0], drv_en, duty_in, duty_out, mean_mv | duty_out = table[code] (drv_en low) or high_table[code] (drv_en high), mean_mv = mean_table[code]; without a file duty_out = duty_in + (code - 32) STEP + drv_en DRV_EN_DUTY and mean_mv = MEAN_MV (duty_in + (code - 32) STEP - 0.5) 100 | STEP = 0.0038, MEAN_MV = 11.05 mV/%, DRV_EN_DUTY = 0 |
| clock_path_model | duty, even_odd_ps | even_odd_ps = (2 duty - 1) period_ps + skew_ps | period 2500 ps, skew 0 |
| duty_sense_model | mean_mv, chop, half, vdiff_mv | x = scale mean_mv + half h, u = chop ? -x : x, first-order sections in cascade on u | scale 1, h 2.1 mV, three sections of 13, 5 and 2.5 ns |
| strongarm_model | clk, vdiff_mv, q | q <= (vdiff_mv + vos_mv > 0) on each rising clk | vos 0, q starts low |
| driver_model | clk200, d[3:0], post_en[9:0], measure, line, eye_height_v | see below | see below |

Every default is also a module parameter (STEP, MEAN_MV, DRV_EN_DUTY, PERIOD_PS, SKEW_PS, SCALE, HALF_MV, TAU1_NS to TAU3_NS, VOS_MV, MAIN_V, POST_V, SLICES), so a bench can change one instance without a file. The comparator's offset is the variable `vos_mv`, which a bench may also set at run time. Without a file the clock path takes its period as twice `+ui_ps` when that plusarg is given.

dcc_adjust_model holds its last outputs while the code is unknown, which is the case before reset. The tables from a file are taken at the run's own input duty error, so duty_in is not used then. Every duty must lie between 0 and 1.

The chip trains with drv_en low and runs with it high, and raising drv_en moves the mux clock's duty. With a file, the model therefore gives the drv_en-low duty at every code and the drv_en-high duty only at the six codes from duty_high_first, which the characterisation centres on the sensor's zero. The loop's trim lies within about 0.8 LSB of that zero, so training ends inside those codes and the even/odd after training is the drv_en-high one. If drv_en is high at any other code, the run stops with `$fatal`. After a time-out drv_en stays low, and the even/odd is that of the drv_en-low table, as on the chip.

The sensor reads the mean of the clock it averages, not the duty. The mean differs from a multiple of duty - 0.5 by a few mV at each code, because dcc_adjust trims the duty by slowing one edge and clkbuf restores it only in part (Kamrail architecture, Where the sensor's zero lies). The mean table is taken with drv_en low, the only state in which the loop reads the sensor, so mean_mv does not change with drv_en.

### Duty sensor

The sensor is time-stepped every 0.1 ns. We discretise the whole cascade exactly for an input held over the step. The exponential of the augmented matrix [A b; 0 0] times the step, summed as a Taylor series at start-up, gives the state matrix and the input gains. A step response therefore matches the continuous formula at every step point, and equal time constants need no special case. A file may give one to eight sections, and the defaults are three. The scale is the circuit's own, avgp - avgn per mV of the sensed clock's mean, which is about 1 for an RC filter on the clock itself. An input change is taken at the next step point, up to 0.1 ns late. The half step is added ahead of the chop swap, as in the circuit, so chop inverts it together with the duty term. The sections start at 0 mV, and the time loop runs for the whole simulation, so a bench ends with `$finish`.

### Driver and channel

On each rising clk200 edge the model takes d[0] to d[3] as four line bits, d[0] first, and plays them on `line` one UI apart. The UI is a quarter of the last clk200 period. A bit of 1 is the symbol a = +1 and a bit of 0 is a = -1. At phase p (0 to 31) of bit n the differential voltage at the modulator is

v_n(p) = sum_m a_m h_main[i0 + p + 32(n - m)] - k sum_m a_(m-1) h_post[i0 + p + 32(n - m)]

over every m whose index lies inside the pulse, with k the number of ones in post_en and i0 = argmax(h_main) - 16, held at 0 or above. The post stream is the main stream one UI later, so we fold both taps into one pulse per phase, g[i] = h_main[i] - k h_post[i - 32], and rebuild it whenever k changes. A bit is evaluated once every later bit whose precursor reaches it has arrived, which is floor((i0 + 31) / 32) bits after it (the `lead`, 2 bits with the default pulse).

Bits that arrive on a clk200 edge with `measure` high belong to the current eye. For every phase the model keeps the smallest v over ones and the largest v over zeros, and eye_height_v is the largest difference over the 32 phases. It is NaN until both a one and a zero have been measured, and a rising `measure` starts a fresh eye. Note that the last measured bits are evaluated `lead` bits after they arrive, so a bench reads the eye a few clk200 cycles after dropping `measure`.

The default pulse is sampled at UI/32 over 32 UI (1024 samples). h_main is a raised cosine of one UI at half height peaking at 0.50 V two UI after launch (sample 64), plus a second one of 0.10 V a UI later, which is the first post-cursor. h_post is h_main / 25, one slice of the 25-slice main tap. Raised cosines one UI apart sum to a flat level, so a long run of ones sits at 0.6 V. The default eye is 2 (0.5 - |0.1 - 0.02 k| - 0.004 k) V, which is 0.80 V at FFE 0 and largest at FFE 5 (0.96 V).

The sweep of 11 FFE codes over 160 bits costs about 1.5 million multiply-adds, about 2 CPU seconds in Icarus.

## Parameter file

The file is plain text with one key a line, `key value [value ...]`, and `#` starts a comment line. The reader checks every line at the first request and stops the run with `$fatal` on a line that does not parse, on a key that a module needs and the file lacks, on a repeated key and on a wrong count of values. A number must be a whole decimal word (`1.5x`, `1,5` and `nan` are refused). Only `corner` takes a word.

| Key | Values | Read by | Meaning |
|---|---|---|---|
| corner | 1 word | (checked only) | corner name |
| duty_error | 1 | train_tb | input duty error of the run, fraction |
| ui_ps | 1 | driver_model, train_tb | unit interval |
| period_ps | 1 | clock_path_model | clock period, 2 UI |
| duty_table | 64 | dcc_adjust_model | mux clock duty with drv_en low for codes 0 to 63, fraction |
| mean_table_mv | 64 | dcc_adjust_model | mean of the sensed differential clock with drv_en low for codes 0 to 63 |
| duty_high_first | 1 | dcc_adjust_model | first code of duty_table_high, a whole number from 0 to 58 |
| duty_table_high | 6 | dcc_adjust_model | mux clock duty with drv_en high from code duty_high_first on, fraction |
| skew_ps | 1 | clock_path_model | even minus odd UI added after the sensor point |
| sense_scale | 1 | duty_sense_model | avgp - avgn per mV of the sensed clock's mean, chop and half low |
| sense_half_mv | 1 | duty_sense_model | change of avgp - avgn when half rises, chop low |
| sense_tau_ns | 1 to 8 | duty_sense_model | section time constants, slowest first, each at least 0.1 ns (the characterisation writes one for each section of the circuit) |
| cmp_vos_mv | 1 | strongarm_model | comparator offset added to inp - inn |
| pulse_step_ps | 1 | driver_model | pulse sample spacing, ui_ps / 32 within 0.1% |
| pulse_main | N | driver_model | h_main, V, from the launch of the bit at the mux |
| pulse_post | N | driver_model | h_post, V, positive for a slice that subtracts |

The two pulses must have the same length of at least 32 samples (1024 from the characterisation). With a file, the driver also stops the run if clk200 gives a UI more than 1% away from ui_ps.

The three pulse keys (pulse_step_ps, pulse_main, pulse_post) are written together or not at all. A file without them comes from a run that judges no eye (see below). The driver then plays the line bits as before but has no eye, and a bench that raises `measure` is stopped with `$fatal`. A file that holds one or two of the three keys is refused by the writer, the Python reader and the driver.

## What the model leaves out

- Noise of every kind in transient. The sensor, the comparator and the driver are noiseless, and the comparator has no metastability or hysteresis.
- The even/odd timing of the driver's bits. The line plays equal UIs whatever the clock duty, so the eye carries no even/odd closure. The clock path's even/odd is reported on its own.
- Supply ripple and the clock edges that the trim code moves in the logic.
- The settling of dcc_adjust. Its output follows the code at once, and only the sensor filters the change.
- Any dependence of the pulses on the C2 code or on drv_en. The driver model plays whatever the logic sends.

## Training bench

`benches/train_tb.sv` runs `tx_logic` around the whole model. The bench makes clk200 with a period of 4 UI and clk100 from it, rising with a clk200 rising edge. The input duty error sets duty_in = 0.5 + error, and the optional offset is added between the sensor and the comparator, after the chop swap, as a comparator offset is.

| Plusarg | Default | Use |
|---|---|---|
| +params=PATH | none | corner parameter file for every module |
| +duty_error=REAL | from the file | input duty error, fraction; required without a file |
| +ui_ps=REAL | from the file, else 1250 | unit interval |
| +offset_mv=REAL | 0 | added to the comparator offset |
| +trace=PATH | none | decision log |

With a file, `+duty_error` and `+ui_ps` must agree with its `duty_error` and `ui_ps` to within one part in a million, because its duty table and pulses were taken at those values.

The bench releases reset and lets the sequencer train. It polls STATUS over the register bus until ready or dcc_timeout is set, with a limit of ((2^TIMEOUT + 8)(2 SETTLE + 8) + 2048) clk200 cycles taken from the registers. It then reads STATUS and DCC, and requires DCC to match the code in use. Unless the loop timed out or the file has no pulses, it sets CTRL.prbs_on and, for each FFE code from 0 to 10, writes FFE, plays 32 warm-up bits and then 128 measured bits (the PRBS7 period and one repeated bit, which cannot change the eye). It keeps the code with the largest eye, the lower one on a tie, and writes it back. After a time-out drv_en stays low, so the bench prints no FFE lines, and without pulses FFE stays at its reset value (0).

| Line | Value |
|---|---|
| train.status = N | STATUS as an integer |
| train.timed_out = 0 or 1 | STATUS.dcc_timeout |
| train.dcc_code = N | DCC register |
| train.decisions = N | decisions of the loop from reset |
| train.even_odd_ps = X | absolute even/odd of the clock path after training |
| train.even_odd_signed_ps = X | the same with its sign, even UI less odd UI, which is the clock's high phase less its low phase |
| train.ffe_swept = 0 or 1 | 1 when the FFE sweep below ran |
| train.ffe_eye FFE k X | eye height in V at FFE code k (11 lines) |
| train.ffe_code = N | chosen FFE code |
| train.eye_height_vppd = X | eye height at that code |
| train.done | last line |

The trace has one line per decision, `time_ns search chop half code q dec`, where search is 2 half + chop (0 to 3 in the order of the searches), code is the code at which the decision is taken, q is the synchronised comparator output and dec = q ^ chop. The decision strobe and q are internal to the loop, so the bench reads them as `dut.dcc.decide` and `dut.dcc.q`.

The figures below come from the model on its defaults, with no parameter file. Each run with the FFE sweep took 3 to 5 CPU seconds on a shared machine, and a run that times out about 1 s.

| Case | dcc_code | decisions | even_odd_signed_ps | ffe_code | eye (V) |
|---|---|---|---|---|---|
| +8% | 11 | 29 | +1.0 | 5 | 0.960 |
| -8% | 53 | 29 | -1.0 | 5 | 0.960 |
| +8%, +10 mV offset | 11 | 44 | +1.0 | 5 | 0.960 |
| +8%, -10 mV offset | 11 | 37 | +1.0 | 5 | 0.960 |
| -8%, 1.0 Gb/s | 53 | 29 | -0.8 | 5 | 0.960 |
| +15% | 0, time-out (STATUS 4) | 33 | +142 | | |
| -15% | 63, time-out (STATUS 4) | 32 | -161 | | |

## What runs when

Every lane and model run characterises the blocks again and trains the logic, since runs share nothing. Signoff judges the rows that carry no `at` only at 0% input duty error, and at +-8% it judges even_odd (lane) and model_even_odd (model) alone. A run at a nonzero duty error therefore characterises no pulse responses. It takes the 1010 skew from the short skew deck instead, and the training bench skips the FFE sweep.

| Run | Rows judged | Decks | FFE code | Model figures printed |
|---|---|---|---|---|
| model, 0% (tt, slow) | model_ber (tt), model_eye_height (slow) | clock_low, pulse_main, pulse_post, sense, compare, then clock_high; after training noise_data, noise_clock and slope_clock | swept, largest model eye | eye, eye at 1e-12, noise and jitter, rate estimate, FFE, even/odd (magnitude and signed), DCC code |
| model, +-8% | model_even_odd, sensor_zero_offset, sensor_zero_model | clock_low, skew, sense, compare, then zero and clock_high | not swept | even/odd (magnitude and signed), DCC code, sensor zeros |
| lane, 0% | every lane row except even_odd and prbs_1g0 | as model at 0% | swept | as model at 0% |
| lane, 0%, 1.0 Gb/s (tt) | prbs_1g0 | as model at 0% | swept | as model at 0% |
| lane, +-8% | even_odd | as model at +-8%, without the zero deck | 0, the register's reset value | even/odd (magnitude and signed), DCC code |

The lane at 1.0 Gb/s is judged on its bit errors alone. It still sweeps FFE, because the chip runs there with the trained code. The lane note gives the transistor run's own figures.

The model bench's runs at +-8% also print the sensor zeros of their characterisation (sensor_zero_model_error_lsb, sensor_zero_offset_lsb and the three zero codes, defined in the characterisation note), so the model's sensor is compared with the transistor sensor at every corner at both input duty errors. The lane's runs and the model's runs at 0% leave the zero deck out to save its CPU time.

Two pairs of runs of `signoff sim signoff/kamrail.toml BENCH --corner tt --at duty_error=E --at bitrate_gbps=0.8` show what this arrangement saves and moves. Each pair ran at the same time on one loaded machine, before on commit 0e7b8f6 and after on the same circuits with the benches described here, with the schematic blocks and the extracted drv_stage.

| Run | CPU s, before / after | What moved |
|---|---|---|
| model, tt, +8% | 163.4 / 97.9 | even/odd 7.17 / 7.21 ps, skew -0.39 / -0.44 ps (pulse_main / skew deck), DCC code 9 and 30 decisions in both |
| lane, tt, 0% | 526.8 / 465.1 | model eye 1.4998 / 1.4986 Vppd, model agreement 1.31 / 1.23%, the lane's bits, eye, even/odd and power unchanged |

After a DCC time-out the sequencer holds drv_en low, so the driver carries no current and there is no signal at the modulator. A run at 0% then prints eye_height_vppd = 0 and no rate estimate. It prints even/odd, the code and the decision count as usual, and the lane stops before its transistor run.

The planted fault sense_chop_inverted (the sensor's chop gates take chop and its complement the wrong way round) is therefore aimed at model_eye_height, which has one run (slow, 0%), rather than at model_even_odd, which has six. With the fault the characterisation reads a sensor gain of -13.0 mV/%, the loop times out at code 0 after 33 decisions, and the run prints 0 Vppd (and 667.87 ps of even/odd). On the clean tree the same run prints 1.5886 Vppd at FFE 2 and DCC code 32. Both runs were `signoff sim signoff/kamrail.toml model --corner slow --at duty_error=0 --at bitrate_gbps=0.8` on the circuits of commit 0e7b8f6 (schematic blocks, extracted drv_stage), the first with the fault's patch applied.

## Rate estimate

A run that judges an eye (0% input duty error, loop trained, FFE swept) ends with a statistical eye of its own pulses at the chosen FFE code. The noise and jitter in it come from three more decks that the run writes and simulates on transistors after training, one at a time, since they need the trained DCC and FFE codes. Runs at +-8% and runs that time out have no eye and run none of them. Every figure below is an estimate.

| Deck | What it simulates | Figure |
|---|---|---|
| noise_data | .noise of the muxes, predrivers, bias, drv_ctrl, drv_stage, pads, bond wires, trace and the modulator's terminations, with drv_en high, the trained FFE code, C2 at its reset value, the mux clock holding the even side on and ones on both taps | noise_mv, differential rms at the modulator |
| noise_clock | .noise of dcc_adjust at the trained code and clkbuf, loaded by both muxes, duty_sense and clkdiv as in the lane, with both bench clock inputs at their mid level | clock_noise_mv, differential rms at the mux clock |
| slope_clock | the same path and loads in a transient from the bench clock, two periods | clock_slope_mv_per_ps, the gentler of the rising and the falling crossing in the second period |

The bench's data, mux clock and bench clock sources reach their nodes through noiseless resistors (`noisy=0`), so the figures hold the chip, the trace and the modulator's terminations, and the bench clock's own jitter is left out. The .noise decks ask for the sparse solver (`.options sparse`), because KLU breaks .noise.

We integrate both spectra from fb/1667 to 10 fb (0.48 MHz to 8 GHz at 0.8 Gb/s), sweeping 20 points a decade. The eye is sampled, so every component inside the path's bandwidth reaches the sample. Below fb/1667 a receiver's clock recovery follows timing wander and its gain control follows amplitude wander. Above 10 fb, well past the bandwidth of a modulator and receiver built for this rate, only the white noise of the terminations is left. Between points the density is taken as a power of frequency, which integrates white, 1/f and single-pole spectra exactly.

Each .noise run keeps every device's share (`set sqrnoise`, one summary point), because the kit gives a fully-on sg13_hv switch a negative thermal noise that the total would hide. A negative or non-finite share, a spectrum that is not in V^2/Hz, or a missing or garbled file fails the run. No share was negative at tt or slow, including those of the fully-on hv devices in drv_ctrl (the vdd-absent pull-down and the C2 level shifters' input devices).

The random jitter at the mux clock is clock_noise_mv over clock_slope_mv_per_ps. The noise deck biases every stage of the path at its balance point, which is where its own output crosses. The ramp stage of dcc_adjust crosses after its input has switched, so its share of the noise is a first-order figure. The deck fails if the operating point leaves the output more than 10% of the clock swing (130 mV) from a crossing, and it read under 10 nV at tt and slow with code 32. The mux launches every bit on a crossing of its clock, and the predrivers, stage and trace add their own noise as voltage in noise_data, so we take the jitter at the mux clock 1:1 at the modulator, the usual first-order assumption.

The residual even/odd after training enters as deterministic jitter. An even UI is half the even/odd longer than the UI and an odd one half of it shorter, so every other crossing sits half the even/odd from the grid of the others. Folded onto one UI, that is a dual Dirac whose peak to peak (dj_ps) is half the even/odd, a quarter of it either side.

`kamrail/stateye.py` builds the eye from the combined pulse h_main - k h_post (the post tap one UI later). At a sampling phase every cursor but the main one adds +-1 times itself with equal chance, kept exactly up to 4096 levels and then spread onto a grid that keeps the mean. Noise and random jitter add in power, the jitter through the rms slope of the waveform over all patterns at that phase. The dual Dirac takes the sample half of dj_ps early or late with equal chance, so every chance is the mean of the two instants. The pulse is interpolated linearly between its UI/32 samples.

| Line | Meaning |
|---|---|
| eye_height_1e12_vppd | largest distance over phases between the level that ones fall below and the level that zeros rise above, each at a chance of 1e-12 |
| eye_width_1e12_ui | span of phases around the best one where both stay clear of 0 V at 1e-12, its walls found to 1e-3 of a sample |
| noise_mv, jitter_ps, dj_ps | the noise, random jitter rms and dual-Dirac jitter of the eye |
| clock_noise_mv, clock_slope_mv_per_ps | the two terms of jitter_ps |
| ber_log10 | log10 of the mean error rate at the best phase and threshold |
| noise_cpu_seconds | CPU of the three decks |

The rate is printed as -40 when it falls below 1e-40. Gaussian tails fitted to a .noise run say nothing that far out, since any mechanism that the model leaves out would set the rate there, so the eye at 1e-12 is the figure to read.

The figures below come from `signoff sim signoff/kamrail.toml model --corner tt --at duty_error=0` and from `make bathtub`, which runs the same at slow, on this tree (schematic blocks, extracted drv_stage). Both trained DCC code 32 and FFE code 2.

| Figure | tt | slow |
|---|---|---|
| noise_mv (share below 10 MHz, above 2.4 GHz) | 0.431 (91%, 2.7%) | 0.285 (84%, 7.4%) |
| clock_noise_mv (share below 10 MHz, above 2.4 GHz) | 2.226 (6%, 6.5%) | 2.102 (6%, 6.6%) |
| clock_slope_mv_per_ps | 3.749 | 3.111 |
| jitter_ps | 0.594 | 0.676 |
| even_odd_ps, dj_ps | 0.46, 0.23 | 0.93, 0.46 |
| eye_height_vppd (PRBS7 model eye) | 1.5001 | 1.5874 |
| eye_height_1e12_vppd | 1.4449 | 1.5336 |
| eye_width_1e12_ui | 0.9541 | 0.9549 |
| ber_log10 | -40 (below the floor) | -40 (below the floor) |
| noise_cpu_seconds (noise_data, noise_clock, slope_clock) | 28.2 (14.2, 5.1, 8.9) | 22.9 (8.3, 4.9, 9.8) |
| cpu_seconds of the whole run | 719.8 | 712.9 |

The noise at the modulator is mostly the bias's flicker below 10 MHz, carried by the tail currents, so it grows slowly with a lower start of the band. The eye at 1e-12 lies below the PRBS7 eye because it takes every pattern of the 32 cursors beside the main one, not only those of PRBS7. Against the same eye without noise or jitter, the noise and jitter take 2.5 mV and 0.0024 UI off it at tt and 1.7 mV and 0.0031 UI at slow (stateye on the pulses of those two runs). The CPU figures were taken on a shared machine with a load average between 6 and 13.

`tests/test_noise.py` integrates white, 1/f and single-pole densities over a band against their formulas, divides a known noise by a known slope, picks the gentler edge of a trapezoid clock in both orders, and makes a negative device share, a NaN, a garbled or truncated file, a spectrum in V/sqrt(Hz) and a missing file fail. `tests/test_stateye.py` checks the eye at 1e-12 of a single cursor against 2 (A - 7.034 sigma), the width of a triangle pulse against its formula with and without random jitter, the best phase in both orders, and that a dual Dirac narrows the width by exactly its size against the eye at 2e-12 without it.

## Tests

`tests/test_model.py` builds the small benches in `tests/cases/` and checks each module against a known answer:

- the sensor's step response against the formula of its sections to 1e-6, with the defaults, with reordered time constants and a negative scale from a file, and with four equal, four distinct and a single section; a file with nine sections must stop the run;
- the settled sensor output for each setting of chop and half, which fixes the half step ahead of the swap;
- comparators with no offset and with +2 and -2 mV, at four levels, changing only on the rising edge;
- the default adjuster table and mean, and tables from a file, where the mean follows its own table and drv_en high switches the duty to the drv_en-high table; drv_en high outside that table, a missing table, a bad first code, a short table and a table in percent each stop the run;
- the clock path's sign and factor of the period;
- the driver's eye for every FFE code on the default pulse, and 2 (A - |B - k C|) for a two-tap pulse (cursor A, post-cursor B, post slice C), at 0.8 and 1.0 Gb/s, with every line bit read back in the middle of its UI;
- a missing key, garbled numbers, a repeated key and an absent file, each of which must stop the run;
- the training bench at +8%, and without its duty error;
- the training bench with a whole corner file without pulses (no sweep, code 11) and with two-tap pulses (sweep, code 3);
- the training bench with the mean table 4 LSB above and below the duty's zero, which must train codes 15 and 7 with the even/odd of the drv_en-high table there (signed positive at code 15, where the duty is above 50%, and negative at code 7), and with a drv_en-high table that misses the trained code, which must stop;
- a driver with a file that has no pulses, which must stop when `measure` rises, and files with part of the pulse keys, which must stop at once.
