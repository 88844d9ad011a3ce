rc low-pass for the wrdata reader test
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 1 1k 1meg
wrdata wrdata_rc_ac.txt v(out) v(in) i(v1)
.endc
.end
