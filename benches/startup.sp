taitune start-up with avdd and dvdd ramping in 1 us
xchip rf_inp rf_inn rf_outp rf_outn ibias clk cal_en band0 band1 code0 code1 code2 code3 done avdd dvdd 0 taitune
.include ../spice/ta_tank.spice
.include ../spice/taitune.spice

vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
iibias avdd ibias 100u
vband0 band0 0 0
vband1 band1 0 0
rinp rf_inp 0 50
rinn rf_inn 0 50
cloadp rf_outp loadp 100p
cloadn rf_outn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50
vclock clock_s 0 pulse(0 {dvdd} 5n 200p 200p 9.8n 20n)
rclock clock_s clk 50
renable cal_en 0 50
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f

.option klu
.save i(vavdd) i(vdvdd)
.control
set wr_singlescale
set wr_vecnames
tran 49.3p 3u 0 197.3p
let supply = -(i(vavdd) + i(vdvdd))
wrdata startup.txt supply
meas tran final avg supply from=2.8u to=3u
let final_ma = 1000 * final
print final_ma
.endc
.end
