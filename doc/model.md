# Real-number model

The model stands in for the analog blocks when the logic is trained or checked in Icarus. Each analog block has one SystemVerilog module under `model/`, written as its equation with real ports. The defaults are the plan's figures, so a bench with no corner (the logic bench) runs on them. When a run gives `+params=PATH`, every module takes its figures from that file instead, which the block characterisation writes from transistor runs at one corner. The shared reader is the package `block_params` in `model/block_params.sv`.

Icarus needs a package ahead of the modules that import it. The file name sorts first in `model/`, so a sorted list of `model/*.sv` compiles. A model module that no bench instantiates becomes a top of its own and still reads the file, so a bench that leaves one out should be built with `-s`.

## Modules

| Module | Ports | Equation | Defaults |
|---|---|---|---|
| dcc_adjust_model | code[5:0], duty_in, duty_out | duty_out = table[code], table[c] = duty_in + (c - 32) STEP without a file | STEP = 0.0038 |
| clock_path_model | duty, even_odd_ps | even_odd_ps = (2 duty - 1) period_ps + skew_ps | period 2500 ps, skew 0 |
| duty_sense_model | duty, chop, half, vdiff_mv | x = gain (duty - 0.5) 100 + half h, u = chop ? -x : x, three first-order sections on u | gain 11.05 mV/%, h 2.1 mV, taus 13, 5 and 2.5 ns |
| strongarm_model | clk, vdiff_mv, q | q <= (vdiff_mv + vos_mv > 0) on each rising clk | vos 0, q starts low |
| driver_model | clk200, d[3:0], post_en[9:0], measure, line, eye_height_v | see below | see below |

Every default is also a module parameter (STEP, PERIOD_PS, SKEW_PS, GAIN_MV, HALF_MV, TAU1_NS to TAU3_NS, VOS_MV, MAIN_V, POST_V, SLICES), so a bench can change one instance without a file. The comparator's offset is the variable `vos_mv`, which a bench may also set at run time. Without a file the clock path takes its period as twice `+ui_ps` when that plusarg is given.

dcc_adjust_model holds its last output while the code is unknown, which is the case before reset. The table from a file is taken at the run's own input duty error, so duty_in is not used then. Every entry must lie between 0 and 1.

### Duty sensor

The sensor is time-stepped every 0.1 ns. We discretise the whole cascade exactly for an input held over the step. The exponential of the augmented matrix [A b; 0 0] times the step, summed as a Taylor series at start-up, gives the state matrix and the input gains. A step response therefore matches the continuous three-pole formula at every step point, and equal time constants need no special case. An input change is taken at the next step point, up to 0.1 ns late. The half step is added ahead of the chop swap, as in the circuit, so chop inverts it together with the duty term. The sections start at 0 mV, and the time loop runs for the whole simulation, so a bench ends with `$finish`.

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
| duty_table | 64 | dcc_adjust_model | mux clock duty for codes 0 to 63, fraction |
| skew_ps | 1 | clock_path_model | even minus odd UI added after the sensor point |
| sense_gain_mv | 1 | duty_sense_model | avgp - avgn per 1% of duty above 50%, chop and half low |
| sense_half_mv | 1 | duty_sense_model | change of avgp - avgn when half rises, chop low |
| sense_tau_ns | 3 | duty_sense_model | section time constants, slowest first, each at least 0.1 ns |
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
| train.ffe_swept = 0 or 1 | 1 when the FFE sweep below ran |
| train.ffe_eye FFE k X | eye height in V at FFE code k (11 lines) |
| train.ffe_code = N | chosen FFE code |
| train.eye_height_vppd = X | eye height at that code |
| train.done | last line |

The trace has one line per decision, `time_ns search chop half code q dec`, where search is 2 half + chop (0 to 3 in the order of the searches), code is the code at which the decision is taken, q is the synchronised comparator output and dec = q ^ chop. The decision strobe and q are internal to the loop, so the bench reads them as `dut.dcc.decide` and `dut.dcc.q`.

The figures below come from the model on its defaults, with no parameter file. Each run with the FFE sweep took 3 to 5 CPU seconds on a shared machine, and a run that times out about 1 s.

| Case | dcc_code | decisions | even_odd_ps | ffe_code | eye (V) |
|---|---|---|---|---|---|
| +8% | 11 | 29 | 1.0 | 5 | 0.960 |
| -8% | 53 | 29 | 1.0 | 5 | 0.960 |
| +8%, +10 mV offset | 11 | 44 | 1.0 | 5 | 0.960 |
| +8%, -10 mV offset | 11 | 37 | 1.0 | 5 | 0.960 |
| -8%, 1.0 Gb/s | 53 | 29 | 0.8 | 5 | 0.960 |
| +15% | 0, time-out (STATUS 4) | 33 | 142 | | |
| -15% | 63, time-out (STATUS 4) | 32 | 161 | | |

## What runs when

Every lane and model run characterises the blocks again and trains the logic, since runs share nothing. Signoff judges the rows that carry no `at` only at 0% input duty error, and at +-8% it judges even_odd (lane) and model_even_odd (model) alone. A run at a nonzero duty error therefore characterises no pulse responses. It takes the 1010 skew from the short skew deck instead, and the training bench skips the FFE sweep.

| Run | Rows judged | Decks | FFE code | Model figures printed |
|---|---|---|---|---|
| model, 0% (tt, slow) | model_ber (tt), model_eye_height (slow) | clock, pulse_main, pulse_post, sense, compare | swept, largest model eye | eye, rate estimate, FFE, even/odd, DCC code |
| model, +-8% | model_even_odd | clock, skew, sense, compare | not swept | even/odd, DCC code |
| lane, 0% | every lane row except even_odd and prbs_1g0 | as model at 0% | swept | as model at 0% |
| lane, 0%, 1.0 Gb/s (tt) | prbs_1g0 | as model at 0% | swept | as model at 0% |
| lane, +-8% | even_odd | as model at +-8% | 0, the register's reset value | as model at +-8% |

The lane at 1.0 Gb/s is judged on its bit errors alone. It still sweeps FFE, because the chip runs there with the trained code. The lane note gives the transistor run's own figures.

Two pairs of runs of `signoff sim signoff/kamrail.toml BENCH --corner tt --at duty_error=E --at bitrate_gbps=0.8` show what this arrangement saves and moves. Each pair ran at the same time on one loaded machine, before on commit 0e7b8f6 and after on the same circuits with the benches described here, with the schematic blocks and the extracted drv_stage.

| Run | CPU s, before / after | What moved |
|---|---|---|
| model, tt, +8% | 163.4 / 97.9 | even/odd 7.17 / 7.21 ps, skew -0.39 / -0.44 ps (pulse_main / skew deck), DCC code 9 and 30 decisions in both |
| lane, tt, 0% | 526.8 / 465.1 | model eye 1.4998 / 1.4986 Vppd, model agreement 1.31 / 1.23%, the lane's bits, eye, even/odd and power unchanged |

After a DCC time-out the sequencer holds drv_en low, so the driver carries no current and there is no signal at the modulator. A run at 0% then prints eye_height_vppd = 0 and no rate estimate. It prints even/odd, the code and the decision count as usual, and the lane stops before its transistor run.

The planted fault sense_chop_inverted (the sensor's chop gates take chop and its complement the wrong way round) is therefore aimed at model_eye_height, which has one run (slow, 0%), rather than at model_even_odd, which has six. With the fault the characterisation reads a sensor gain of -13.0 mV/%, the loop times out at code 0 after 33 decisions, and the run prints 0 Vppd (and 667.87 ps of even/odd). On the clean tree the same run prints 1.5886 Vppd at FFE 2 and DCC code 32. Both runs were `signoff sim signoff/kamrail.toml model --corner slow --at duty_error=0 --at bitrate_gbps=0.8` on the circuits of commit 0e7b8f6 (schematic blocks, extracted drv_stage), the first with the fault's patch applied.

## Tests

`tests/test_model.py` builds the small benches in `tests/cases/` and checks each module against a known answer:

- the sensor's step response against the three-pole formula to 1e-6, with the defaults and with reordered time constants and a negative gain from a file;
- the settled sensor output for each setting of chop and half, which fixes the half step ahead of the swap;
- comparators with no offset and with +2 and -2 mV, at four levels, changing only on the rising edge;
- the default adjuster table and one from a file, and the clock path's sign and factor of the period;
- the driver's eye for every FFE code on the default pulse, and 2 (A - |B - k C|) for a two-tap pulse (cursor A, post-cursor B, post slice C), at 0.8 and 1.0 Gb/s, with every line bit read back in the middle of its UI;
- a missing key, garbled numbers, a repeated key, a short table, a table in percent and an absent file, each of which must stop the run;
- the training bench at +8%, and without its duty error;
- the training bench with a whole corner file without pulses (no sweep, code 11) and with two-tap pulses (sweep, code 3);
- a driver with a file that has no pulses, which must stop when `measure` rises, and files with part of the pulse keys, which must stop at once.
