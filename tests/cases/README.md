# Test cases

Inputs that the project's tests read.

| file | origin |
|---|---|
| wrdata_rc_ac.txt | written by ngspice from wrdata_rc_ac.sp (`ngspice -b wrdata_rc_ac.sp` in this folder) |
| wrdata_pulse_tran.txt | typed in: a short transient in the layout ngspice gives |
| wrdata_empty.txt, wrdata_header_only.txt, wrdata_no_header.txt, wrdata_short_row.txt, wrdata_garbled.txt | typed in: files the reader must refuse |
| ta_cal_misses.txt | listed misses of the logic's loop bench, one line each as the bench prints it; empty while it has none |
| logic_loop.log, logic_reset.log | typed in: logs of the logic's benches with a known count |
| logic_empty.log, logic_loop_unfinished.log, logic_loop_miscounted.log, logic_loop_twice.log, logic_reset_garbled.log | typed in: logs that the logic bench must refuse |
