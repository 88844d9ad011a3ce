taitune supply current during calibration
xchip rf_inp rf_inn rf_outp rf_outn ibias clk cal_en band0 band1 code0 code1 code2 code3 done avdd dvdd 0 taitune
.include ../spice/ta_tank.spice
.include ../spice/taitune.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 100u
vband0 band0 0 0
vband1 band1 0 0

* calibration tone, 50 ohm per side
vtonep tonep 0 dc 0 sin(0 0.25 1.8g 0 0 0)
vtonen tonen 0 dc 0 sin(0 0.25 1.8g 0 0 180)
rtonep tonep rf_inp 50
rtonen tonen rf_inn 50

cloadp rf_outp loadp 100p
cloadn rf_outn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50

vclock clock_s 0 pulse(0 {dvdd} 5n 200p 200p 9.8n 20n)
rclock clock_s clk 50
venable enable_s 0 pulse(0 {dvdd} 40n 200p 200p 10u 20u)
renable enable_s cal_en 50
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f

.option klu
.save i(vavdd) i(vdvdd)
.control
tran 24.7p 400n 0 24.7p
meas tran iavdd avg i(vavdd) from=100n to=400n
meas tran idvdd avg i(vdvdd) from=100n to=400n
let idd_ma = -1000 * (iavdd + idvdd)
let idd_avdd_ma = -1000 * iavdd
let idd_dvdd_ma = -1000 * idvdd
print idd_ma idd_avdd_ma idd_dvdd_ma
.endc
.end
