# Controller flow

We take the conversion controller, fentherm_ctrl, from its RTL to a routed layout through the stock OpenROAD-flow-scripts (ORFS) flow on the ihp-sg13g2 platform and its sg13g2_stdcell library. The block holds 73 flops in three clock domains and routes to a 166 µm square. `make flow` runs the whole flow, times the routed design at the slow and fast Liberty corners and prints three figures, which the flow bench hands to the rows flow_violations, flow_setup and flow_hold.

![Routed fentherm_ctrl](fentherm_ctrl_layout.png)

## Running it

`make flow` runs scripts/flow.tcl. It empties build/flow, runs ORFS's own Makefile on flow/config.mk with two cores up to 6_final, and then starts one openroad session for the antenna check and one for each corner. It prints these figures.

| figure | meaning |
|---|---|
| violations | markers in the DRC report of detailed routing, plus nets with antenna violations in 6_final.odb |
| setup_slack_ns | worst setup or recovery slack of the routed design, the worse of the slow and fast corners |
| hold_slack_ns | worst hold or removal slack, the worse of the two corners |

Each timing session reads 6_final.odb, the corner's Liberty file as ORFS lists it, the parasitics that the flow extracted into 6_final.spef and then the SDC. Reading the SDC creates the three clocks as ideal ones, so the session then propagates all of them, and every path takes its clock arrival from the built tree. It sets the 5% derate again, early 0.95 and late 1.05, in case the SDC ever loses it. check_setup must be clean before any slack is taken, so an unconstrained port or an unclocked register stops the run instead of dropping out of the figure. The corners are 1.08 V at 125 C and 1.32 V at -40 C. One set of parasitics serves both, because the flow extracts only one.

A clean route leaves the DRC report empty, so an empty report could also be one cut short. Its marker count must therefore equal the last count in the routing log. A timing report in which any path shows "clock network delay (ideal)", or which shows no propagated clock at all, stops the script, because its slacks would leave out the tree's skew. A missing tool, log or report, a report that ends early or holds a line that is not a number, a crash and a time-out all stop the script with an exit code of 1 and no figure. tests/flow.test holds the parsing cases, and `tclsh tests/all.tcl` runs them with the others.

## Constraints

The SDC is flow/fentherm_ctrl.sdc.

| clock | period | reason |
|---|---|---|
| clk | 20 ns | interface clock, 50 MHz at most |
| clk_ref | 400 ns | the fastest reference ring, 2.5 MHz by the specification |
| clk_ptat | 100 ns | a third above the fastest PTAT ring, about three times 2.5 MHz |

The ring domains hold only small counters, so we time them at these bounds rather than ask the flow for speed they never need. The three clocks are asynchronous groups. Every crossing goes through a two-flop synchroniser or carries data that has been still for several cycles (Controller, section Clock domain crossings), and `make lint` checks the synchronisers after synthesis.

en, win_sel and rst_n have input delays against clk, and count, data_valid and en_a have output delays. The host launches and samples on its own clk edges, so we leave 40% of the period, 8 ns, on each side to the host and the wiring and give the controller the other 60%. The minimum delays are zero. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

The port delays count from the clk port, so the clock tree's insertion delay comes out of the controller's 60%. It is 0.3 to 0.42 ns at the slow corner, against 12 ns. Before the tree exists the clocks are ideal. Once the tree is built, flow/post_cts.tcl reads the SDC again, propagates the clocks and repairs timing against the real arrival times. The flow's own steps from global routing on propagate the clocks too, and the SDC that the clock tree step writes carries them forward.

The Liberty files are the stock flow's own copies in its ihp-sg13g2 platform (revision 0.1.3 of sg13g2_stdcell). The kit under $PDK_ROOT holds revision 0.1.4, whose tables and footprints differ, and the flow has not been run on that revision.

## Flow settings

flow/config.mk keeps the stock flow and changes only what this block or this machine needs.

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and Yosys has read_slang built in |
| CORNERS | slow fast | the stock flow repairs one corner unless it is given both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero, which leaves room for the small differences between the flow's timing and the sessions' own |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.6 | room for hold buffers and an easy route |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on clock nets too |
| CTS_BUF_DISTANCE | 100 µm | buffers along the root of the tree, for the same limit |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the SDC is read again with the tree built and the clocks propagated |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks of 0.48 by 0.42 µm on Metal1 to Metal5, the cells' own grid, on which routing took a quarter of the time |
| FASTROUTE_TCL | flow/fastroute.tcl | 30% of each layer held back in global routing, against the platform's 5% |
| FILL_CELLS | sg13g2_fill_1 to sg13g2_fill_8 | no decap cells, whose Metal1 reaches into the row after routing |
| OR_SEED | 42 | repeatable detailed routing |

ORFS unsets SDC_FILE before clock tree synthesis, so the step after the tree reads the SDC under the name FENTHERM_SDC. Yosys's abc hangs where TMPDIR is long and TERM is unset or dumb, so scripts/flow.tcl points TMPDIR at the system's own temporary folder for the run. It asks Tcl for that folder at run time, with TMPDIR unset, rather than naming it. ORFS's `make lvs` does not run as installed, and the flow does not need it.

## Results

The figures below come from `make flow`, which took about a minute and a half. The slacks are those of the routed layout with the parasitics that the flow extracted, and with the clocks propagated through the built tree at both corners.

| figure | value | where |
|---|---|---|
| violations | 0 | no DRC markers after detailed routing and no antenna violations |
| setup_slack_ns | 9.835 | slow corner, en to watchdog[8] |
| hold_slack_ns | 0.109 | fast corner, done_sync[0] to done_sync[1] |

| layout | value |
|---|---|
| die | 166 by 166 µm |
| flops | 73 |
| delay cells from hold repair | 8 sg13g2_dlygate4sd3_1 |

The worst setup path starts at the en port, which has 12 ns of the period after its input budget, and its capturing flop sees the clock 0.37 ns late, which adds to the slack. The paths within the ring domains have more than 97 ns to spare. The worst hold path is the first hop of the done synchroniser, whose clear puts one gate between the two flops, and it sits just above the 0.1 ns margin that hold repair aims for. The count outputs have 0.28 ns of hold slack at the fast corner, since the tree's insertion delay comes before each flop's clock-to-output time.

Hold repair placed three delay cells behind the input ports en, win_sel and rst_n, whose minimum input delay of zero leaves them nothing to spare against the flops' hold time, one on an internal net, and four between the two flops of the window synchroniser and of the three reset synchronisers, where the direct hop came within the 0.1 ns margin. Each of the latter costs up to 0.6 ns of a synchroniser's settling time, against periods of 20 to 400 ns.

`make flow_plot` draws the picture from 6_final.gds of the last `make flow`.
