# Test cases

Inputs that the project's tests read.

| file | origin |
|---|---|
| wrdata_rc_ac.txt | written by ngspice from wrdata_rc_ac.sp (`ngspice -b wrdata_rc_ac.sp` in this folder) |
| wrdata_pulse_tran.txt | typed in: a short transient in the layout ngspice gives |
| wrdata_empty.txt, wrdata_header_only.txt, wrdata_no_header.txt, wrdata_short_row.txt, wrdata_garbled.txt | typed in: files the reader must refuse |
| ta_cal_misses.txt | listed misses of the logic's loop bench, one line each as the bench prints it; empty while it has none |
| logic_loop.log, logic_reset.log | typed in: logs of the logic's benches with a known count |
| logic_loop_metastable.log | typed in: a loop bench log with the metastable cases' count lines |
| logic_loop_metastable_short.log | typed in: metastable counts that do not add up to the draws, which the logic bench must refuse |
| logic_empty.log, logic_loop_unfinished.log, logic_loop_miscounted.log, logic_loop_twice.log, logic_reset_garbled.log | typed in: logs that the logic bench must refuse |
| flow_corners.rpt | cut from the flow's reports/sky130hd/ta_cal/base/6_corners.rpt (`make flow`): the worst path of each group at each corner |
| flow_final.sdc | written by the flow as results/sky130hd/ta_cal/base/6_final.sdc (`make flow`) |
| flow_no_derate.sdc, flow_late_derate.sdc | flow_final.sdc without its derates, and with a 10 % late derate: SDCs the bench must refuse |
| flow_slow_worse.rpt, flow_fast_worse.rpt | typed in: one path of each type at each corner, the worst at the slow corner for setup and the fast one for hold, then the other way round |
| flow_no_fast.rpt, flow_no_paths.rpt, flow_garbled.rpt | typed in: reports the bench must refuse (no fast corner, no paths, a slack that is not a number) |
| flow_route.json | typed in: the detailed route's metrics with 3 DRC errors and 2 antenna nets |
| flow_route_no_antenna.json, flow_route_text_count.json, flow_route_cut.json | typed in: metrics the bench must refuse (no antenna count, a count as text, a file cut short) |
| bus_column.txt | typed in from the coordinates of layout/ta_core.tcl at commit 3a87aa2: the output bus of that layout, from the power stage's band to the array's column, with the array's taps |
