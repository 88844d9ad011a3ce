det_hold: ta_det tracks and holds two tone amplitudes, then ta_cmp compares them

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias 0 ibias 100u
xbias ibias vgb vcas vbdet vndet avdd 0 ta_bias

* tone at the tank nodes, 0.30 V per side for hold a and 0.33 V for hold b
.param freq=2e9
vamp amp 0 pwl(0 0.30 60n 0.30 62n 0.33)
brfp rfp_src 0 v = {vdd} + v(amp) * sin(2 * pi * freq * time)
brfn rfn_src 0 v = {vdd} - v(amp) * sin(2 * pi * freq * time)
rsp rfp_src rfp 50
rsn rfn_src rfn 50

* logic drive through kit buffers, 50 MHz clock edges
vrst rst_src 0 pwl(0 0 20n 0 20.1n {dvdd} 40n {dvdd} 40.1n 0 60n 0 60.1n {dvdd} 80n {dvdd} 80.1n 0)
vsela sela_src 0 pwl(0 0 20n 0 20.1n {dvdd} 60n {dvdd} 60.1n 0)
vselb selb_src 0 pwl(0 0 60n 0 60.1n {dvdd} 100n {dvdd} 100.1n 0)
vclk clk_src 0 pwl(0 0 120n 0 120.1n {dvdd} 140n {dvdd} 140.1n 0)
xbrst rst_src 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
xbsela sela_src 0 0 dvdd dvdd sela sky130_fd_sc_hd__buf_2
xbselb selb_src 0 0 dvdd dvdd selb sky130_fd_sc_hd__buf_2
xbclk clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2

xdet rfp rfn rst sela selb outa outb vbdet vndet avdd dvdd 0 ta_det
xcmp outa outb clk outp outn dvdd 0 ta_cmp
xlp outp 0 0 dvdd dvdd outp_load sky130_fd_sc_hd__buf_1
xln outn 0 0 dvdd dvdd outn_load sky130_fd_sc_hd__buf_1

.control
save outa outb outp outn xdet.peak
tran 2p 145n 0 12.5p
meas tran hold_a find v(outa) at=62n
meas tran hold_b find v(outb) at=102n
meas tran a_end find v(outa) at=119.5n
meas tran b_end find v(outb) at=119.5n
meas tran cmp_outn find v(outn) at=140n
let droop_mv = (hold_a - a_end) * 1000
let diff_mv = (b_end - a_end) * 1000
let dhold_dpeak = diff_mv / 30
print droop_mv diff_mv dhold_dpeak
.endc
.end
