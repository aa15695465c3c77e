# Logic flow

The logic's top, tx_logic, goes through the kit's stock OpenROAD flow (ORFS) for ihp-sg13g2, from the RTL in `rtl/` to a routed and filled layout. `flow/run.sh [WORK_HOME]` calls `make -C $FLOW_HOME` with `flow/config.mk` and puts the flow's logs, objects, reports and results under WORK_HOME (`build/flow` by default). It deletes those four folders first, so every run starts from the RTL and no stage is taken from an earlier run. The flow runs on two threads.

The flow bench, `python3 -m kamrail.flow`, runs the script in $SIGNOFF_DIR (or `build/flow` outside signoff), reads the flow's own reports and prints the slack of each corner, the routing violations, the logic's power and its cell count. A failed flow, a missing report or section, or a line it cannot parse makes it exit non-zero.

## Settings

| Variable | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's built-in read_slang |
| CORNERS | slow fast | the flow repairs both corners, not only one |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the platform's Liberty at the two extremes |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repair aims above zero |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.40 | shortest detailed routing of the three settings tried (below) |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing converges quickly |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is read again on the built tree, then timing is repaired |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| POST_FINAL_REPORT_TCL | `flow/corner_report.tcl` | worst paths of each corner (see Figures) |

SKIP_REPORT_METRICS is not set, because report_checks finishes on this design. The flow's `make lvs` is not used.

## Constraints

The SDC (`flow/tx_logic.sdc`) has clk200 at 5.0 ns, 0.20 ns of setup and 0.05 ns of hold uncertainty, and a derate of 0.95 early and 1.05 late on every cell and net. Every input is driven by sg13g2_buf_4 and every output carries 10 fF. Port delays count from the mean clock arrival at the registers, through `at_mean_arrival` of the signoff SDC helpers. Before the tree that is the clock edge itself, and `flow/post_cts.tcl` reads the SDC again once the tree is built, so the budgets then follow the tree.

| Ports | Input or output delay, max / min | Reason |
|---|---|---|
| addr, wdata, we | 2.0 / 0.2 ns | register bus on clk200 |
| word[7:0] | 5.0 / 0.2 ns, multicycle 2 for setup and 1 for hold | the host holds a word for two clk200 cycles and ser84 takes it only on the edge that word_load marks |
| cmp_q, rst_n | 2.5 ns max delay, no hold or removal check | asynchronous to clk200, each into a two-flop synchroniser |
| d[3:0] | 3.0 / 0.0 ns | ser42 passes d0 and d1 on from the falling edge of clk200 |
| rdata, word_load, ready | 2.0 / 0.0 ns | host side |
| dcc_code, chop, half, drv_en, post_en, c2 | 2.0 / 0.0 ns | analog controls |

## Figures

| Figure | Source in the flow's output |
|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | `reports/.../6_finish_corners.rpt`, the worst path of every path group at each corner, after extraction (RCX) of the routed design |
| route_violations | entries of the detailed router's `5_route_drc.rpt`, plus the nets of the last antenna check in `logs/.../5_2_route.log` |
| power_mw | total power of `6_finish.rpt`, the larger of the two corners |
| cells | cell type report in `logs/.../6_report.log`, fill cells left out |

The flow's own final report (`6_finish.rpt`) gives the worst setup slack and the worst paths over both corners only. The bench requires the worst of the two corners in the corner report to agree with it within 0.01 ns, for setup and for hold. The router's last violation count in its log must equal the number of entries in its DRC report.

## Results

From `python3 -m kamrail.flow` (build/flow) before the SETTLE default moved from 13 to 10, and the same figures from `signoff sim` of the bench and from the clean-clone `make test` run of that tree. The clean-clone run of commit ab7976b gave setup slack of 0.674 / 1.618 ns and hold slack of 0.238 / 0.071 ns at slow / fast, with no routing violations:

| Figure | Value |
|---|---|
| Worst setup slack, slow / fast | 0.598 / 1.607 ns |
| Worst hold slack, slow / fast | 0.230 / 0.067 ns |
| Routing violations (DRC and antenna) | 0 |
| Total power, slow / fast | 3.66 / 5.58 mW |
| Cells (fill left out) | 1313, of which 175 flip-flops |
| Die | 283 x 283 um, core utilization 32% |
| CPU | 219 and 246 s (two bench runs), 196 s (signoff sim), 278 s in the clean-clone `make test` run with nine other runs sharing the machine |

The worst setup path at slow runs from the SETTLE register into the DCC loop's trip sum. The worst hold path at both corners is the comparator synchroniser's second flip-flop, fed straight from the first. The power comes from the flow's report_power with its default switching activity, not from the logic's own pattern, and is above the plan's 2 mW for the logic. About half of it is the internal power of the flip-flops and a quarter the clock tree, at 200 MHz.

## Tool notes

- `make -C $FLOW_HOME` runs in FLOW_HOME, so a relative WORK_HOME would put the flow's folders there. `flow/run.sh` passes an absolute path.
- ORFS make skips stages whose results are newer than their inputs. The script removes the flow's folders before each run.
- The DRC report and the antenna report are empty files when routing is clean. The bench therefore checks the counts that the router and the antenna checker print in the routing log.
- The cell type report goes to the log of the final step, not to a report file.
- The platform takes ABC's clock period from the first `-period` in the SDC, so create_clock must stay the first line that has one.
- Detailed routing took most of the CPU. With 35% utilization and a density of 0.60 it needed 262 CPU s (396 s for the whole flow), with 35% and 0.45 170 s (288 s), and with 30% and 0.40 121 s (239 s). All three routed clean and met timing.
