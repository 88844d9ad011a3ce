taitune stability factor, both modes, every band and code
.param band=0 code=0

xcore rf_inp rf_inn rf_outp rf_outn ibias band0 band1 code0 code1 code2 code3
+ det_rst det_sela det_selb cmp_clk cmp avdd dvdd 0 taitune_core
.include ../spice/ta_tank.spice
.include ../spice/taitune.spice

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 100u

* static logic levels through 50 ohm
vband0 band0_s 0 {dvdd*(band-2*floor(band/2))}
vband1 band1_s 0 {dvdd*floor(band/2)}
rband0 band0_s band0 50
rband1 band1_s band1 50
vcode0 code0_s 0 {dvdd*(code-2*floor(code/2))}
vcode1 code1_s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_s 0 {dvdd*floor(code/8)}
rcode0 code0_s code0 50
rcode1 code1_s code1 50
rcode2 code2_s code2 50
rcode3 code3_s code3 50
rrst det_rst 0 50
rsela det_sela 0 50
rselb det_selb 0 50
rclk cmp_clk 0 50
ccmp cmp 0 5f

* four 50 ohm ports, outputs through ideal dc blocks
vp1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
cblk3 rf_outp p3 1u
cblk4 rf_outn p4 1u

.control
set wr_singlescale
set wr_vecnames
let b = 0
while b < 4
  let c = 0
  while c < 16
    alterparam band = $&b
    alterparam code = $&c
    reset
    sp dec 40 10meg 10g
    set name = sp_b{$&b}_c{$&c}.txt
    wrdata $name S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
    destroy all
    let c = c + 1
  end
  let b = b + 1
end
echo sweeps = 64
.endc
.end
