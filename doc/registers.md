# Registers and sequencer

The logic (`rtl/tx_logic.sv`) runs on clk200 with one active-low reset, rst_n. The reset is asserted at once and released on the second clk200 edge after rst_n rises, through a two-flop synchroniser. Every flop has an asynchronous reset, so all outputs are known as soon as rst_n falls, before any clock edge. Training starts by itself after reset.

## Bus

The register bus is a plain synchronous port on clk200 (addr[3:0], wdata[7:0], we, rdata[7:0]).

- A write takes effect on the clk200 edge at which we is high.
- rdata is registered. It holds the register at addr as sampled on the previous edge, so addr must be set one cycle before rdata is read.
- A read on the edge of a write to the same address returns the old value.
- STATUS shows a restart two cycles after the write, because both the restart pulse and rdata are registered. A host should wait two cycles before polling.

## Register map

| Addr | Name | Fields | Reset | Out-of-range write |
|---|---|---|---|---|
| 0 | CTRL | [0] restart, [1] prbs_on, [2] prbs31, [3] dcc_manual | 0 | [7:4] are ignored and read 0 |
| 1 | FFE | [3:0] post tap code, 0 to 10 | 0 | any value above 10 sets 10 |
| 2 | C2 | [2:0] C2 code, 0 to 7 | 0 | any value above 7 sets 7 |
| 3 | DCC | code in use when read, manual code (0 to 63) when written | manual 32 | any value above 63 sets 63 |
| 4 | TIMEOUT | log2 of the decision limit, 7 to 12 | 8 | below 7 sets 7, above 12 sets 12 |
| 5 | STATUS | [0] ready, [1] dcc_locked, [2] dcc_timeout, [3] training | 0 | read-only, writes are ignored |
| 6 | SETTLE | clk100 cycles of settle after every code, chop or half change | 10 | 0 sets 1 |
| 7 to 15 | unused | | | read 0, writes are ignored |

A clamped field is compared as the whole byte, so a write of 8'h13 to FFE sets 10 rather than 3.

Writing 1 to CTRL.restart gives a pulse of one cycle and the bit always reads 0. The other CTRL bits are stored as written.

FFE code k enables post_en[k-1:0] one cycle after the write. The C2 field drives c2 directly.

C2 resets to 0, the code that leaves the output stage the most stress margin at every corner. `make c2-sweep` runs the stress bench's driver end (bias, predrivers, driver, pads, trace and modulator, 127 bits of PRBS7) at every C2 code with FFE codes 0 and 10, at tt, slow and fast, and compares the peak terminal voltages of the switching pairs and cascodes with their ratings. A larger C2 lifts VG further on each rising output, which moves stress from the cascode to the switching pair. The cascode never comes near its rating (3.10 V at most at fast, FFE 10, code 0, against 3.63 V), while the switching pair is the tighter device (1.22 V at fast with FFE 0 at every code, and 1.17 V at code 0 against 1.20 V at code 7 with FFE 10, against 1.32 V). The smallest margin, 7.4%, is the same at every code, and the next smallest falls from 11.3% at code 0 to 9.4% at code 7, so code 0 is the default. The figures are from the schematic, from one run of `make c2-sweep`.

The DCC register reads the code on dcc_code at that moment. That is the trained code, the search code during training, or the manual code when dcc_manual is set. A manual code is reached one step per clk200 cycle, never by a jump, because each step of the code moves the edges of the logic's own clock by about 5 ps.

STATUS.dcc_locked and STATUS.dcc_timeout are sticky and are cleared only by a restart or a reset. STATUS.ready and STATUS.training follow the sequencer.

## Sequencer

| State | drv_en | ready | Leaves for |
|---|---|---|---|
| RESET | 0 | 0 | TRAIN, or BIAS_WAIT when dcc_manual is set |
| TRAIN | 0 | 0 | BIAS_WAIT on lock, FAULT on a DCC time-out |
| BIAS_WAIT | 1 | 0 | READY after 128 clk200 cycles (640 ns) |
| READY | 1 | 1 | |
| FAULT | 0 | 0 | |

A restart sends every state to RESET, so drv_en and ready fall three cycles before the loop moves the code. dcc_manual is looked at only in RESET. Setting it during training lets the search finish, after which the manual code is used. FAULT is left only through a restart or a reset. clk200 keeps running in FAULT, so STATUS stays readable over the bus.

## DCC loop

The loop runs four searches, one for each (chop, half) in the order (0,0), (1,0), (0,1), (1,1). The comparator output cmp_q passes two flops before use, and the decision is dec = q ^ chop. With dec = 1 the duty is above 50% and the code steps down.

- Training first returns the code to 32, one step per cycle, with chop and half low. The first search starts at 32 and each later one at the previous trip.
- The code moves one step per decision.
- A decision is taken 2*SETTLE + 4 clk200 edges after the last change of code, chop or half. The synchroniser and the clk100 phase use up to four of those edges, so the comparator samples at least SETTLE clk100 cycles after the change.
- A trip is the lower code k of the first pair k, k+1 between which the decision changes. A trip at (0,1) or (62,63) is valid.
- A search that reaches code 0 with dec = 1 or code 63 with dec = 0 is a time-out. So is a decision that would exceed 2**TIMEOUT decisions in one training.
- With S the sum of the four trips, the trim is (S + 5) >> 2, the code nearest S/4 + 0.75. It lies between 1 and 63 because no trip exceeds 62.
- After the fourth trip chop and half go low and the code moves to the trim one step per cycle. The loop then reports lock.

After a time-out the code stays where the search stopped, so the DCC register shows whether the error was too high (code 0) or too low (code 63).

## Data path

ser84 samples word[7:0] at the end of every cycle in which word_load is high, which is every second clk200 cycle. The phase of word_load is counted from the reset release and not taken from clk100, because the two clocks' edges lie within a quarter of a nanosecond of each other. word[0] is the first bit on the line. The low nibble is sent first, and d[0] is the earliest bit of a nibble.

A word sampled on edge E reaches d after edges E + 1 (low nibble) and E + 2 (high nibble), from flops. With CTRL.prbs_on the PRBS generator replaces the word (PRBS7, x^7 + x^6 + 1, or PRBS31, x^31 + x^28 + 1, with CTRL.prbs31). If CTRL.prbs_on is written on edge W, the first PRBS nibble is on d after edge W + 2. Clearing it on edge V hands d back to the word port after edge V + 1.

## Verification

The logic bench (`benches/logic_tb.sv`, run by `python3 -m kamrail.logic`) checks tx_logic in Icarus around the real-number model with its default parameters. Its decision monitor recomputes the trips and the trim from the decisions that the loop takes, and checks the settle time of every decision and the search order. Throughout every case it also checks that no output is unknown out of reset, that drv_en stays low during training and after a time-out, that the code never jumps, that post_en is a thermometer code and that the bias wait is 128 cycles.

| Case | Result |
|---|---|
| 1. Lock at 50%, +8% and -8% input duty error | trims 32, 11 and 53, residual at most 0.053 LSB |
| 2. +15% and -15% | time-out flagged in both, search stopped at code 0 and 63, drv_en low, STATUS readable, then lock after a restart at 50% |
| 3. Zero at 10.9 and 53.9 without offset, and at 10.47 and 53.47 with comparator offsets of +-6.9 and +-10 mV | residual 0.100 LSB without offset and 0.530 LSB with each offset (limit 0.75 LSB) |
| 4. Words 8'h01 and 8'hA5 through ser84 to the driver model's line | found once, in order, word[0] first |
| 5. Register writes in and out of range, unused addresses | every clamp as in the table, unused addresses read 0, no other register changes |
| 6. Restart in the middle of the second search, and from READY | the code returns to 32 before the first decision and the loop locks, and from READY the code moves only after drv_en and ready have fallen |
| 7. Reset in the middle of the third search | every output known and at its reset value right after rst_n falls, during reset and after release, then training from 32 to lock |
| 8. PRBS7, PRBS31 and PRBS7 again on the line | the recurrences b[n] = b[n-6] ^ b[n-7] and b[n] = b[n-28] ^ b[n-31] hold over 320 and 400 bits, not all zero |
| 9. Reset at power-up | no output unknown after rst_n falls and before any clock edge, nor after release |
| 10. Decision limit with a +90 mV offset at 50% | time-out after exactly 128 decisions with TIMEOUT 7, lock after 156 decisions with TIMEOUT 8 |
| 11. Trim table of the widest crossed corner (ff_wcs) at +15% | time-out flagged, search stopped at code 0, then lock after a restart at 50% |
| 12. TIMEOUT written 6, then the worst parts within three sigma of zero and offset at slow, at both ends | reads 7, lock after 65 decisions (zero 5.95, offset +4.49 LSB) and 63 (zero 58.25, offset -4.49 LSB) |

The figures are from the model with its default parameters, not from transistors. The bench prints logic.failures, logic.cases, logic.timeouts_flagged and logic.reset_unknowns, and the last run gave 0, 12, 3 and 0.
