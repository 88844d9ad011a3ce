ta_capbank capacitance and loss per code at 1.8 GHz
.param code = 0

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* code through std-cell buffers
vc0 c0in 0 {dvdd*(code - 2*floor(code/2))}
vc1 c1in 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2in 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3in 0 {dvdd*floor(code/8)}
xbuf0 c0in 0 0 dvdd dvdd code0 sky130_fd_sc_hd__buf_2
xbuf1 c1in 0 0 dvdd dvdd code1 sky130_fd_sc_hd__buf_2
xbuf2 c2in 0 0 dvdd dvdd code2 sky130_fd_sc_hd__buf_2
xbuf3 c3in 0 0 dvdd dvdd code3 sky130_fd_sc_hd__buf_2

* differential drive of 1 v, outputs held at avdd
vp outp avdd dc 0 ac 0.5
vn outn avdd dc 0 ac 0.5 180

xcb outp outn code0 code1 code2 code3 avdd dvdd 0 ta_capbank

.control
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1 1.8g 1.8g
  let ys = i(vn) - i(vp)
  let c = imag(ys)/(2*pi*1.8e9)*1e12
  let rp = 1/real(ys)
  echo "c_pf_$k = $&c"
  echo "rp_ohm_$k = $&rp"
end
.endc
.end
