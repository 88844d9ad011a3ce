# Test cases

Inputs that the project's tests read.

| file | origin |
|---|---|
| wrdata_rc_ac.txt | written by ngspice from wrdata_rc_ac.sp (`ngspice -b wrdata_rc_ac.sp` in this folder) |
| wrdata_pulse_tran.txt | typed in: a short transient in the layout ngspice gives |
| wrdata_empty.txt, wrdata_header_only.txt, wrdata_no_header.txt, wrdata_short_row.txt, wrdata_garbled.txt | typed in: files the reader must refuse |
| ta_cal_search_misses.txt | listed misses of the Icarus search test, one line each as the test prints it; empty while it has none |
