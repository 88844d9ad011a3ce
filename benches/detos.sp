detos: ta_det held A less held B at equal tone, with the loop's timing

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias 0 ibias 100u
xbias ibias vgb vcas vbdet vndet avdd 0 ta_bias

* equal tone for both holds, 0.35 V per side, from 50 ohm at the tank's dc level
.param freq=2e9 amp=0.35
vrfp rfp_src 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 0)
vrfn rfn_src 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 180)
rsp rfp_src rfp 50
rsn rfn_src rfn 50

* one comparison of ta_cal: reset with A, track A, reset with B, track B, clock half a period after B opens
vrst rst_src 0 pwl(0 0 30n 0 30.1n {dvdd} 40n {dvdd} 40.1n 0 70n 0 70.1n {dvdd} 80n {dvdd} 80.1n 0)
vsela sela_src 0 pwl(0 0 30n 0 30.1n {dvdd} 60n {dvdd} 60.1n 0)
vselb selb_src 0 pwl(0 0 70n 0 70.1n {dvdd} 100n {dvdd} 100.1n 0)
vclk clk_src 0 pwl(0 0 110n 0 110.1n {dvdd} 120n {dvdd} 120.1n 0)
xbrst rst_src 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
xbsela sela_src 0 0 dvdd dvdd sela sky130_fd_sc_hd__buf_2
xbselb selb_src 0 0 dvdd dvdd selb sky130_fd_sc_hd__buf_2
xbclk clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2

xdet rfp rfn rst sela selb outa outb vbdet vndet avdd dvdd 0 ta_det
xcmp outa outb clk outp outn dvdd 0 ta_cmp
xlp outp 0 0 dvdd dvdd outp_load sky130_fd_sc_hd__buf_1
xln outn 0 0 dvdd dvdd outn_load sky130_fd_sc_hd__buf_1

.control
save outa outb clk xdet.peak xdet.switcha xdet.switchb
tran 2p 125n 0 12.5p
meas tran held_a find v(outa) at=60.5n
meas tran a_at_clock find v(outa) at=109.9n
meas tran b_at_clock find v(outb) at=109.9n
meas tran a_late find v(outa) at=124n
meas tran b_late find v(outb) at=124n
let offset_mv = (a_at_clock - b_at_clock) * 1000
let droop_a_mv = (held_a - a_at_clock) * 1000
let kick_mv = ((a_late - b_late) - (a_at_clock - b_at_clock)) * 1000
let held_v = b_at_clock
print offset_mv droop_a_mv kick_mv held_v

* the same with the tone 6.25 MHz off the clock's harmonics, so that A and B open at different RF phases
alterparam freq=2.00625e9
reset
tran 2p 125n 0 12.5p
meas tran a_off find v(outa) at=109.9n
meas tran b_off find v(outb) at=109.9n
let offset_off_mv = (a_off - b_off) * 1000
print offset_off_mv
.endc
.end
