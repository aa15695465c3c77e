Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan and the specification added cases S1 and S2, a reading of the first transistor lane's runs added R7 to R9 and the minor points m8 to m14, the first runs of the stress bench added S3 and S4, a reading of the whole built lane against the specification added R10 to R17 and the minor points m15 to m19, and a reading of the limiter sensor and the DAC loop as built, with their 100-sample runs, added R18, R20 to R22 and the minor points m20 to m24, a reading of the lane's even/odd against its budget added R19 and R23, a stress case that steps the DCC code added R24, runs of fast supply ramps added R25, and runs of fast reset releases added R26. Each finding below held for the plan, and the plan was changed to fix it. No limit was eased. The last column says whether the test or run that covers the finding exists yet; a finding whose test is not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C2 switched from 1.2 V logic. At the fast corner the off arm holds VG at 1.6 V or more, so an hv NMOS switch with a 1.26 V gate never conducts and every code acts as no C2. An hv PMOS there is turned on by each rising edge coupled onto VG.
     - serious
     - hv NMOS switches on the VG side, driven by a cascoded level shifter in drv between a rail near VB and VHV, with an rhigh bleed on each off plate.
     - The switches are in ``circuits/drv_stage.sp`` and the level shifters in ``circuits/drv_ctrl.sp``; both run in every lane. The stress bench runs C2 codes 0 and 7 with a write between them at FFE 0 and 10, at every corner (rows lv_stress, hv_stress), and ``make c2-sweep`` runs every code.
   * - R2
     - Even/odd budget at +8% input duty error did not close: 50 to 60 ps against 40 ps, from filter ripple, a one-sided trim range, comparator offset and mux skew.
     - serious
     - Three RC sections (sampled ripple under 0.1 mV), chopped comparator, four trips with a half-LSB step, trim range bounded on both sides, clkbuf loads sized for 0.3% mismatch. New budget 31 ps.
     - Row even_odd in the lane at +-8% at every corner, with the DCC code that training on the model found, row model_even_odd, and the dcc bench with 10 mismatch samples (row even_odd_mismatch).
   * - R3
     - A trim range of +-14.8% with +0.5% clock-path error leaves -15% input error inside the range, so the loop locks instead of timing out.
     - serious
     - Trim range of +-11.5% to +-13.5% at every corner.
     - ``benches/unit/clk_tb.sp`` and the clock deck of the characterisation print the range at a corner. The ``logic`` bench's +-15% cases end in a flagged time-out (row dcc_timeout).
   * - R4
     - The logic clock depended on the bias it controls, and the main tap had no enable. A bias enable reset low stops clk200 for good; one tied high cannot remove the 44 mA main tap after a time-out.
     - serious
     - The clock path is biased from power-up and never by the sequencer. drv_en gates every driver tail and the data path bias, low from reset.
     - The lane starts from reset with drv_en low and then raises it. The ``logic`` bench checks drv_en low through training and after a time-out with STATUS readable, and its reset test counts unknown outputs (row reset_unknowns). The stress bench's drv_en_low case drops drv_en under PRBS7 at full vhv.
   * - R5
     - A dcc bench of 20 samples costs about 100 CPU minutes and pushes CI past 30 minutes.
     - serious
     - 10 samples at +8% only, faster two-pole sensor, all 64 codes in one transient.
     - The lane, model and dcc benches print their CPU seconds. A dcc sample took 318 to 516 CPU s (``signoff/pending``, row cpu_dcc).
   * - R6
     - De-emphasis read through the trace, whose impedance is about 55 ohm at 400 MHz and higher below, reads +1.6 to +2.0 dB at code 0.
     - serious
     - The ffe bench has pads, bond wires and the modulator load but no trace.
     - The ``ffe`` deck (rows deemph_zero, deemph_max, deemph_steps) and the known-answer tests of its measurement in ``tests/test_ffe.py``.
   * - S1
     - A 6 mV comparator offset against 4.2 mV an LSB makes the two chopped decisions disagree near the trip point. Holding the code times out a healthy part; following one decision keeps 27 ps of offset.
     - serious
     - One search at each chop setting and the trim at the mean of the two trip codes, as set down in ``doc/dcc_loop.md``. The logic bench must run with offsets of both signs larger than two LSBs.
     - The four-trip rule of ``doc/dcc_loop.md`` in ``rtl/dcc_loop.sv``, and the ``logic`` bench cases with offsets of +-6.9 mV and +-10 mV (row logic_failures).
   * - S2
     - The order of the word's bits on the line was not defined, so ser84 and ser42 could each pick a different convention and the PRBS lane would not notice.
     - moderate
     - word[0] goes first, the low nibble first, d0 earliest, as stated in ``doc/ports.md``.
     - ser42's order is checked by the lane, whose bits come from the logic in line order and are compared without a search over bit order, and whose 1010 segment is the word 8'h55 through ser84. The ``logic`` bench sends 8'h01 and 8'hA5 through ser84 to the model's line and checks the order.
   * - m1
     - Predriver currents not in the 25:10 slice ratio skew the post cursor's edge.
     - minor
     - One predriver unit instanced with m=25 and m=10.
     - ``circuits/tx_lane.sp``.
   * - m2
     - The ESD diode does not clamp the bond wire's 0.07 to 0.19 V overshoot.
     - minor
     - The claim is dropped; the stress bench measures the overshoot.
     - The stress bench reports the junction peak of every device, the ESD diodes included (row junction_report).
   * - m3
     - The pad capacitance is nearer 1.2 pF than 0.5 pF.
     - minor
     - Return loss budget of about 16 dB at 800 MHz.
     - The ``rl`` deck (row return_loss), on the schematic until the output stage is drawn.
   * - m4
     - A TIMEOUT default of 256 does not fit an 8-bit register.
     - minor
     - The register holds the log2 of the decision limit.
     - ``rtl/regs.sv``; the ``logic`` bench's register and decision-limit cases.
   * - m5
     - A disabled post slice's cascode gate held at 0 V would put 4.5 V across an hv device.
     - minor
     - The disabled slice keeps its switch gates on the predriver and its cascode gate on the shared VG.
     - ``circuits/drv_stage.sp``. The stress bench's FFE 0 cases hold every post slice disabled at every corner.
   * - m6
     - Even/odd read from PRBS crossings carries pattern-dependent ISI unevenly.
     - minor
     - The lane reads even/odd on a 1010 segment after the PRBS run.
     - ``kamrail/lane.py`` and the known-answer tests in ``tests/test_measure.py``.
   * - m7
     - The skin loss reaches down to about 150 kHz, so a 64-bit run settles to 94 to 96% of DC.
     - minor
     - 5% of the swing budget is taken for the trace.
     - The ``swing`` deck reads the swing at the end of 64-bit runs through the trace (row lf_swing).
   * - R7
     - Slow corner, FFE off, the lane's own deck with the bias block: 1.39 mA a slice against 1.75 mA and 1.63 Vppd at the modulator against the 1.6 Vppd row, because the tails sit at 0.38 V of drain against the reference diode's 0.56 to 0.62 V.
     - serious
     - The tails are biased from a replica of the slice's operating point, the reference device at the tail node's drain voltage.
     - The ``swing`` deck at every corner (row lf_swing at slow), which prints the slice current.
   * - R8
     - tt, +8%, 4.52 mV an LSB, zero at code 10.47 and 6.9 mV of offset: the two-search rule keeps code 9, 1.47 LSB and 44.5 ps in total. With no offset it keeps the lower code, up to 1 LSB.
     - serious
     - Four trips (chop and half step each off and on), trim at the code nearest S/4 + 0.75, half step at 0.5 LSB within 30%, one step a decision.
     - The ``logic`` bench cases at k + 0.9 with no offset and at k + 0.47 with offsets of +-6.9 mV and +-10 mV (row logic_failures); the sensor's half step in ``benches/unit/sense_tb.sp`` at every corner; rows model_even_odd and even_odd.
   * - R9
     - A linear search of about 48 decisions with 320 ns of settle costs about 2,500 CPU s a mismatch sample.
     - serious
     - Three sensor sections and a bisection in the dcc bench. The built sensor's slowest pole is 29 ns, not 13 ns, because a 13 ns pole left 0.75 mV of sampled ripple at fast. It settles a one-LSB step to 0.05 LSB in 128 ns at slow, so SETTLE defaults to 13 clk100 cycles.
     - The sensor's settle time and ripple in ``benches/unit/sense_tb.sp`` at every corner. The dcc bench bisects in 13 to 22 decisions a sample, but a sample still takes 318 to 516 CPU s (``signoff/pending``, row cpu_dcc).
   * - m8
     - The sensor adds the half step ahead of the chop swap. A model that adds it after the swap tests another loop.
     - minor
     - ``duty_sense_model`` adds it ahead of the swap, as the circuit does.
     - The model's known-answer test of the half step's sign under chop.
   * - m9
     - ser84 took its load phase from clk100 sampled on clk200, a race of about 0.25 ns.
     - minor
     - The load phase comes from a flop released with the reset.
     - The ``logic`` bench case with the words 8'h01 and 8'hA5 on the line, in order.
   * - m10
     - A TIMEOUT of 4 or 5 times out a healthy part, which needs about 50 decisions.
     - minor
     - TIMEOUT writes below 6 clamp to 6.
     - The ``logic`` bench case of out-of-range register writes.
   * - m11
     - A trip at (0, 1) or (62, 63) was taken as a time-out.
     - minor
     - Only a search that reaches code 0 or 63 with no change of decision times out.
     - ``rtl/dcc_loop.sv``; the +-15% cases of the ``logic`` bench time out and the +-8% cases lock.
   * - m12
     - A jump of the code back to 32 moves the logic's own clock edges by about 100 ps.
     - minor
     - The code moves one step a decision, and each search starts from the previous trip.
     - ``rtl/dcc_loop.sv``; the training trace in ``doc/img/training_tt.png``.
   * - m13
     - Splitting drv would drop the estimated load of the run from the stage to the pads, and extraction is capacitance only.
     - minor
     - The load moves to txpad, and the 61 mA output bus is sized by hand.
     - ``circuits/txpad.sp`` (``cw``, 20 fF); ``layout/drv_stage.py`` (12 um TopMetal1 buses, 0.43 ohm from the pin to the farthest slice at 21 mohm/sq), ``doc/layout.md``.
   * - m14
     - The power row is total power, but the lane does not simulate the synthesised logic.
     - minor
     - The logic's power comes from the flow's report and is added in the datasheet.
     - The ``flow`` bench prints the logic's power (3.7 and 5.6 mW at the slow and fast Liberty, above the 2 mW planned); the datasheet's power section adds it to the lane's figure.
   * - S3
     - Fast corner, lane PRBS7: the middle node of two-device stacks in ser42 (clocked inverters), strongarm (NOR SR latch) and clkdiv (reset NOR gates) floats while its outer device is off and is kicked 0.2 to 0.3 V past a rail, so the device beside it carries up to 1.55 V drain-source against 1.32 V.
     - serious
     - Transmission-gate latches and selectors in ser42, a ratioed SR latch in strongarm, reset gates fed from an inverter on rst in clkdiv (``doc/failures/stack_nodes.md``). The lane's peak at fast fell to 1.40 V, set by the gate-drain kick of ordinary CMOS edges, and row lv_stress stays unmet at fast.
     - The stress bench's lane case at every corner (row lv_stress); ``signoff/pending`` holds the three attempts.
   * - S4
     - Fast corner: the vdd bond wire rang against the lane's few pF of device capacitance, 1.327 V inside the wire at drv_en rise and 1.345 V when drv_en fell, which put 1.35 V across static logic.
     - serious
     - 22 pF of vdd decoupling and 108 pF behind 2.5 ohm in drv, and a data path bias that falls over about 100 ns (``doc/failures/vdd_ring.md``). The lane's vdd stays within 1.254 to 1.276 V at fast.
     - The stress bench's lane and drv_en_low cases at every corner (row lv_stress).
   * - R10
     - Fast corner, lane PRBS7: 1.401 V gate-drain on ``xclkdiv.xquarter.xt2p`` against 1.32 V. A 3u/6u buffer drives clk200 into 0.5u/1u transmission gates, and the same kick of 0.06 to 0.14 V past the rail stands in ser42 and at the mux21 inputs. At the bench's 50 ps largest step a kick reads about 20 mV low, so the true peak is near 1.42 V.
     - serious
     - ser42 and clkdiv rebuilt from minimum gates, each node loaded to about six times the input of the gate that drives it, with matched complementary outputs into mux21; cross capacitors at the mux21 outputs; loads on the strongarm's latch; enable gates in drv_ctrl without a stacked node (``doc/failures/kick_clock_buffers.md``, ``kick_gate_loads.md``, ``kick_timing.md``). The stress bench gained a case of its own for the CMOS cells at a 4 ps step, and its lane case runs at 20 ps, because the lane's 50 ps read the kicks up to 44 mV high, not low (``doc/failures/enable_kick.md``).
     - Row lv_stress at every corner from the stress bench's lane_prbs7 and cmos_cells cases; ``make stress-step`` for the CMOS case's step. The row is met at tt and slow and still missed at fast, where en_main in drv_ctrl is kicked below vss as drv_en rises (``signoff/pending``, with six attempts).
   * - R11
     - Slow corner, +8%, no mismatch: the dcc bench's transistor search leaves 32.6 ps of even/odd where the model's code gives 8.5 ps, because the sensor balances the clock's mean and not its crossings (-3.7 mV at the crossings' zero at typical).
     - serious
     - The sensor averages the switched tail current of a limiter on the mux clock instead of the clock voltage, so the unequal levels and edges that the trim leaves do not reach the average (``doc/failures/duty_sense.md``). The model's sensor reads the clock's mean table, taken on transistors with drv_en low.
     - Rows sensor_zero_offset and sensor_zero_model of ``signoff/kamrail.toml``, printed by the model bench at +-8% at every corner; the dcc bench at tt, slow and fast without mismatch beside the model's code in ``doc/dcc_loop.md``. ``make dcc-100`` on the sized design: no time-out in 100 samples at typical and +8%, 100 at slow and +8% and 30 at slow and -8% (``doc/dcc_loop.md``).
   * - R12
     - ff with wcs passives at 1.26 V and -40 C (clk_tb): the trim range is -15.2% and +14.7%, and at ss with bcs passives -10.7% and +10.3%. The half step is 0.30 LSB and 0.83 LSB there, outside 0.5 LSB within 30%.
     - serious
     - A loop that sets the DAC's whole current from two replicas of the ramp and sharpening stages held at a fixed shift against the 400 MHz clock (see R14), a half-step string of rppd 128 times the limiter load, and the clkbuf tail raised by 8%.
     - The crossed bench's rows in ``signoff/kamrail.toml``; clk_tb and sense_tb at all seven corners in ``doc/crossed_corners.md``; the logic bench's case with the widest crossing's table at +15% input.
   * - R13
     - The clean-clone CI took 222 CPU minutes on 8 cores. On a machine with two cores that is past the 120-minute limit, and nothing lands.
     - serious
     - KLU in the lane, dcc, swing and ffe decks; pulse responses only in the runs that judge an eye, with a short deck for the 1010 skew elsewhere; the characterisation's steps chosen by halving at each corner; the sensor chop fault aimed at model_eye_height, a row with one run. Lane runs at +-8% carrying only the warm-up and the 1010 segment were tried and dropped, because their even/odd read 18.4 ps against 9.2 ps for the whole stream at the same code.
     - ``kamrail/cpu_report.py`` sums the CPU seconds that the command benches print, and ``.ci/run`` prints the CPU of the whole run. Both stand in the README beside the CI time; ``signoff/pending`` (ci_time) holds the gap to 110 CPU minutes.
   * - R14
     - A DAC current drawn through rppd cancels R but not cap_cmim (+10% at wcs) or its reference voltage (+11% at ff and 1.26 V): at ff with wcs the range becomes 15.2%, at ss with bcs 9.9%.
     - serious
     - The whole DAC current is set by the replica loop of R12, so the range follows the clock period (``doc/failures/dac_loop.md``).
     - clk_tb at all seven corners in ``doc/crossed_corners.md``; the crossed bench's range rows.
   * - R15
     - KLU, the short +-8% lane runs and a faster dcc settle save about 60 of the 222 CPU minutes; the characterisation inside all 18 lane and model runs (58 to 75 minutes) was not a lever.
     - serious
     - As R13. KLU made the characterisation's clock deck slower (142 against 75 CPU s at tt, run side by side), so the characterisation decks run without it.
     - What each lever saved, in the datasheet's verification section, ``doc/lane.md``, ``doc/model.md`` and ``signoff/pending`` (ci_time, cpu_lane_model, cpu_stress). The faster sensor is built; the dcc bench still takes more than its 150 CPU s a sample (cpu_dcc).
   * - R16
     - The characterisation's clock deck holds drv_en high while the chip trains with it low (2.5 to 4.0 ps of high phase). A test of codes within one passes today's design at tt and fast, where the gap is 0.6 and 0.7 LSB.
     - serious
     - The characterisation takes the mean and duty tables with drv_en low and the duty table that sets even/odd with drv_en high, and compares the model's sensor zero with the transistor sensor's zero, read at fixed codes and averaged over chop.
     - Row sensor_zero_model, printed by the model bench at +-8% at every corner.
   * - R17
     - Slow, +8%: one LSB is 20.7 ps, and the rule may leave up to 0.5 LSB with a perfect sensor, so a residual target of 10 ps could be met only with a tuned offset.
     - moderate
     - The target is the sensor's zero within 0.15 LSB of the crossings' zero; the budget gains that line (3 ps) and the drv_en step (4 ps), 38 ps of the 40 ps row.
     - Row sensor_zero_offset at +-8% at every corner.
   * - m15
     - The model's rate estimate assumes 5 mV and 3 ps and sits on a floor of 1e-40.
     - minor
     - Noise from a .noise run of the driver end and jitter from one of the clock path; the eye stated at 1e-12.
     - ``kamrail/noise.py`` in every model and lane run that judges an eye; ``make bathtub`` (``doc/model.md``, Rate estimate).
   * - m16
     - The lane's vdd reaches 1.276 V at fast, so an aim of 40 mV past a rail left 4 mV.
     - minor
     - The CMOS cells aim at 20 mV past their local rail, and their stress case carries the lane's supply network and load currents.
     - The stress bench's cmos_cells case at every corner (row lv_stress). The 20 mV aim is not met: nodes still reach 40 to 47 mV past vdd at fast (``doc/failures/kick_timing.md``).
   * - m17
     - Only the stress bench's lane case shows clkbuf, dcc_adjust, duty_sense and bias the PRBS.
     - minor
     - The lane case keeps its 127 PRBS7 bits.
     - The stress bench's lane_prbs7 case at every corner (row lv_stress).
   * - m18
     - The dcc bench reads the clock at the mux inputs, so the mux and predriver even/odd skew under mismatch (5 ps in the budget) is never simulated.
     - minor
     - A recorded mismatch run of those blocks.
     - ``make mux-skew``, 10 samples at slow. The skew misses the 5 ps budget line (``signoff/pending``, mux_skew_mismatch).
   * - m19
     - A simulation step picked by the measurements' known-answer tests says nothing about the transistors.
     - minor
     - Each step is chosen by halving it on transistors at each corner.
     - The CMOS case's 4 ps (``make stress-step``) and the lane case's 20 ps in ``doc/stress.md``, and each characterisation deck's step in ``doc/characterisation.md``.
   * - R18
     - ``make dcc-100`` at +8% input: 13 of 100 mismatch samples time out at typical and 32 of 100 at slow, each with a search at code 0 and the decision still 1. Chop moves the offset behind the swap (comparator 4u/0.26u, sensor buffer 16u/0.25u and its resistors), so the chop-low and chop-high trips lie up to 14 codes apart, while the zero lies 8 to 9.5 codes from the end of the range. The plan counted that offset only where chopping cancels it.
     - serious
     - A range budget under mismatch (Kamrail architecture, Range under mismatch). The sensor's bias follows a threshold, so the limiter's swing no longer falls at slow. The buffer pair is 32u/0.5u with wide rppd loads, and the comparator has a static 16u/1u preamplifier ahead of a 2u/0.5u clocked pair (``doc/failures/strongarm.md``, ``doc/failures/duty_sense.md``). The range stays, so +-15% still times out.
     - Rows sigma_v and sigma_z of the mismatch bench at slow; ``make dcc-100`` at three settings and ``make dcc-fit``: on the sized design no sample of 230 timed out, with trip margins of 2 to 11 codes (``doc/dcc_loop.md``, Runs on the sized design).
   * - R19
     - The lane's even/odd is read on a 1010 segment that follows the PRBS run, whose baseline offset the segment turns into even/odd at 1.0 to 1.5 ps a millivolt, and the even/odd budget was never closed with measured lines. The muxes and predrivers under mismatch give 10.5 to 14.7 ps at three sigma against the budget's 5 ps, and no bench ran the lane with mismatch.
     - moderate
     - The row keeps the segment's figure, and the lane prints beside it a least-squares fit of parity and of six bits of intersymbol interference over the checked PRBS7 crossings (``doc/lane.md``), which reads 1.2 to 5.1 ps lower in the clean-clone CI run of b84b1e2. ``make lane-mismatch`` runs the whole lane with mismatch samples at slow and +-8%, every characterisation deck drawing the lane deck's numbers (``doc/lane.md``, Runs with mismatch). The mux clock pair carries the mux skew (1.1 ps a millivolt), and larger pairs lifted a floating node past the sg13_lv limit while the mux tail is off (``doc/failures/mux21.md``).
     - ``make lane-mismatch``: 10 samples at slow at each of -8% and +8% give 35.1 and 27.9 ps at mean plus three sigma with no bit errors (one lane deck lost its operating point with KLU, and the bench now reruns such a deck without it, ``doc/lane.md``). ``make mux-skew`` and the datasheet's even/odd budget table; the mux and predriver line is still missed after four attempts (``signoff/pending``, mux_skew_mismatch).
   * - R20
     - The extracted stage holds 31 fF from en_main to enb_main of en_main's 65 fF of wire capacitance, so as drv_en rises enb_main pulls en_main about 64 mV below vss, and the enable buffer's pmos reaches 1.3245 V at fast. The tail-gate path that the failure note blamed gives 1 to 6 mV.
     - serious
     - vss shields between en_main, enb_main, the three C2 switch buses and vb under the array, tied down at every slice (``doc/layout.md``). The stress bench's CMOS case carries the extracted stage's en_main and enb_main wiring, read from the simulated netlist, so both cases judge the same node. The comparator's hold pmos and output buffer, the next devices, were mended with its resizing.
     - Row lv_stress at tt, slow and fast; ``signoff/drv_stage.toml`` (DRC, LVS, stage_rl) on the shielded stage.
   * - R21
     - At -8% the highest threshold ``z + |v|`` must stay below 63, and at slow that end leaves 7 LSB against 7.5 at +8%. Independent spreads fitted to the trained samples predict 2.6% and 9.7% of time-outs where 13% and 32% were measured, and ten samples with a least trip distance of 2 codes pass a design with five times the target spreads two times in three.
     - serious
     - Both end conditions; a fit of zero and offset over every sample with the time-outs censored, which predicts 27 of 100 time-outs at slow where 32 were measured (the missing term was the censoring); a mismatch bench in CI at slow whose rows hold the spreads at the values that the fit gives 0.3% of time-outs; ``make dcc-100`` at +8% at typical and slow and at -8% at slow.
     - Rows sigma_v and sigma_z; ``make dcc-fit`` (``doc/dcc_loop.md``, Fit on the design before the mismatch sizing). ``make dcc-100`` on the sized design, whose censored fits give sigma_z 1.11 to 1.27 LSB and sigma_v 0.71 to 0.92 LSB at its three settings (``doc/dcc_loop.md``, Runs on the sized design).
   * - R22
     - dcc_adjust's sharpening pair at four times the area adds 17 to 22 fF to each 0.44 pF ramp node while the replica keeps its own, so the range at ff_wcs passes -13.5%; a clkbuf pair at four times the area behind the same 1.5 kohm slows its edge about 2.5 times.
     - moderate
     - An enlarged pair's added capacitance goes into the replica or off the ramp's MIM capacitor, and a stage that drives an enlarged pair scales its current and resistor. The crossed bench is rerun after each change.
     - The crossed bench's range and half-step rows and row sigma_z. dcc_adjust has larger sharpening, ramp, output and loop amplifier pairs with replicas at one fifth of the ramp stage and the ramp MIM set for the range, and every crossed row holds. Its faster edges moved the sensor's zero to -0.185 LSB at tt through the limiter pair's own edge charge, so the limiter pair is 8u/0.25u (``doc/failures/clock_path_mismatch.md``, ``doc/failures/duty_sense.md``).
   * - R23
     - The lane and the model printed even/odd magnitudes, which change sign with the loop's rounding and cannot be subtracted, so the data path's share came out anywhere from -3 to +11 ps. Signed fits gave the lane 5 to 8 ps away from the model's clock at the trained code at +-8%, a line that the budget did not have.
     - moderate
     - The lane and the model print signed even/odd (high phase less low phase), and the lane prints the model's trained code and the crossings' zero of its own run; the measurement lives in one module, shared by the lane, dcc, mismatch and mux_skew benches. Read at the mux inputs, the model's clock missed drv_ctrl's vdd decoupling, which the drv_en-high clock deck now carries, so the model's clock lies within 0.8 ps of the lane's at all six +-8% settings (``doc/failures/model_clock_miss.md``). The rest is the data path's response to the trimmed clock's unequal edges, which the skew deck's equal ramps do not show.
     - The lane's printed signed figures at every corner; the datasheet's budget table from ``make evenodd-budget``. The lane's PRBS fit still departs from the model by up to +5.8 ps (fast, -8%, clean-clone run of 5a5b711; ``signoff/pending``, even_odd_model_lane).
   * - R24
     - The logic's code steps kicked dcc_adjust's lightly loaded code inverters over 100 mV past the rails, 1.377 V at fast.
     - moderate
     - 20 fF on code and codeb, inverters scaled with the switches.
     - Stress case dcc_code_steps, row lv_stress.
   * - R25
     - A 20 ns vhv ramp put 3.99 V on the bias replica's cascode at tt, and a 100 ns vdd fall overstressed the switching pair.
     - moderate
     - Datasheet and ports note set the ramps.
     - Stress case vdd_absent (2 us ramp).
   * - R26
     - A fast rst fall near a falling clk400c edge took clkdiv's divide-by-two slave pass gates above 1.32 V at fast.
     - moderate
     - The ports note sets rst's fall.
     - None; lane and stress benches release rst mid low phase (``signoff/pending``, rst_fall).
   * - m20
     - The smallest TIMEOUT setting (64 decisions) fails a healthy part: at slow with z = 8 and v = 5 the four searches take 66 decisions.
     - minor
     - The floor is 7 (128 decisions). The worst part within three sigma of the spread rows takes 65 decisions at +8% and 63 at -8%.
     - Logic bench case 12, which writes 6, reads 7 back and trains both three-sigma parts within the limit (row logic_failures).
   * - m21
     - One time-out in 100 samples passes a design at three times the aim 74% of the time.
     - minor
     - ``make dcc-100`` confirms, and the spread rows judge.
     - Rows sigma_v and sigma_z.
   * - m22
     - An amplifier ahead of the chop swap adds an unchopped offset that moves the sensor's zero.
     - minor
     - Gain ahead of the swap comes from the limiter's own swing, whose bias now follows a threshold; the comparator's preamplifier sits behind the swap.
     - Row sensor_zero_offset; the mismatch bench's sigma_z_sensor share.
   * - m23
     - The range loop's replica sharpening pair and its 1u/1u amplifier each move the zero by about half a code at one sigma at +-8%.
     - minor
     - On the list of devices to enlarge.
     - The mismatch bench's dcc_adjust share of sigma_z.
   * - m24
     - The plan's text described the earlier three-section sensor at 4.2 mV an LSB.
     - minor
     - The plan gives the limiter sensor's 2.5 to 4.0 mV.
     - The sensor's gain in ``doc/blocks.md`` from sense_tb at each corner.
