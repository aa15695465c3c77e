Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan and the specification added cases S1 and S2. Each finding below held for the plan, and the plan was changed to fix it. No limit was eased. The last column says whether the test or run that covers the finding exists yet; a finding whose test is not built stands in ``signoff/pending``.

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
     - The switches and level shifter are in ``circuits/drv.sp`` and run in every lane. The stress bench at C2 codes 0 and 7 and with a C2 write while running is not built yet.
   * - R2
     - Even/odd budget at +8% input duty error did not close: 50 to 60 ps against 40 ps, from filter ripple, a one-sided trim range, comparator offset and mux skew.
     - serious
     - Two 30 ns RC sections, chopped comparator, half-LSB decision, trim range bounded on both sides, clkbuf loads sized for 0.3% mismatch. New budget 30 ps.
     - Row even_odd runs in the lane at +-8% at every corner, with the code fixed at 32 until training exists, so it is unmet and pending. The dcc bench (row even_odd_mismatch) is not built yet.
   * - R3
     - A trim range of +-14.8% with +0.5% clock-path error leaves -15% input error inside the range, so the loop locks instead of timing out.
     - serious
     - Trim range of +-11.5% to +-13.5% at every corner.
     - ``benches/unit/clk_tb.sp`` prints the range at a corner. The logic bench's +-15% cases (row dcc_timeout) are not built yet.
   * - R4
     - The logic clock depended on the bias it controls, and the main tap had no enable. A bias enable reset low stops clk200 for good; one tied high cannot remove the 44 mA main tap after a time-out.
     - serious
     - The clock path is biased from power-up and never by the sequencer. drv_en gates every driver tail and the data path bias, low from reset.
     - The lane starts from reset with drv_en low and then raises it. The reset test and the stress bench with the driver disabled are not built yet.
   * - R5
     - A dcc bench of 20 samples costs about 100 CPU minutes and pushes CI past 30 minutes.
     - serious
     - 10 samples at +8% only, faster two-pole sensor, all 64 codes in one transient.
     - The lane prints its CPU seconds. The dcc bench is not built yet.
   * - R6
     - De-emphasis read through the trace, whose impedance is about 55 ohm at 400 MHz and higher below, reads +1.6 to +2.0 dB at code 0.
     - serious
     - The ffe bench has pads, bond wires and the modulator load but no trace.
     - Not built yet (rows deemph_zero, deemph_max, deemph_steps).
   * - S1
     - A 6 mV comparator offset against 4.2 mV an LSB makes the two chopped decisions disagree near the trip point. Holding the code times out a healthy part; following one decision keeps 27 ps of offset.
     - serious
     - One search at each chop setting and the trim at the mean of the two trip codes, as set down in ``doc/dcc_loop.md``. The logic bench must run with offsets of both signs larger than two LSBs.
     - Not built yet (pending key dcc_chop_split_pair).
   * - S2
     - The order of the word's bits on the line was not defined, so ser84 and ser42 could each pick a different convention and the PRBS lane would not notice.
     - moderate
     - word[0] goes first, the low nibble first, d0 earliest, as stated in ``doc/ports.md``.
     - ser42's order is checked by the lane, whose PRBS bits come from the RTL in line order and are compared without a search over bit order. ser84 and the model check of an asymmetric word are not built yet (pending key word_bit_order).
   * - m1
     - Predriver currents not in the 25:10 slice ratio skew the post cursor's edge.
     - minor
     - One predriver unit instanced with m=25 and m=10.
     - ``circuits/tx_lane.sp``.
   * - m2
     - The ESD diode does not clamp the bond wire's 0.07 to 0.19 V overshoot.
     - minor
     - The claim is dropped; the stress bench measures the overshoot.
     - Not built yet.
   * - m3
     - The pad capacitance is nearer 1.2 pF than 0.5 pF.
     - minor
     - Return loss budget of about 16 dB at 800 MHz.
     - Not built yet (row return_loss).
   * - m4
     - A TIMEOUT default of 256 does not fit an 8-bit register.
     - minor
     - The register holds the log2 of the decision limit.
     - Not built yet (logic).
   * - m5
     - A disabled post slice's cascode gate held at 0 V would put 4.5 V across an hv device.
     - minor
     - The disabled slice keeps its switch gates on the predriver and its cascode gate on the shared VG.
     - ``circuits/drv.sp``. The stress bench is not built yet.
   * - m6
     - Even/odd read from PRBS crossings carries pattern-dependent ISI unevenly.
     - minor
     - The lane reads even/odd on a 1010 segment after the PRBS run.
     - ``kamrail/lane.py`` and the known-answer tests in ``tests/test_measure.py``.
   * - m7
     - The skin loss reaches down to about 150 kHz, so a 64-bit run settles to 94 to 96% of DC.
     - minor
     - 5% of the swing budget is taken for the trace.
     - Not built yet (swing bench).
