bias_op: ta_bias settled after a supply ramp, one amplifier side as load

vavdd avdd 0 pwl(0 0 1u {vdd})
vblock avdd avdd_bias 0
ibias 0 ibias 100u
xbias ibias vgb vcas vbdet vndet avdd_bias 0 ta_bias

* one side of the amplifier
rgate vgb gate 5k
xcs drain gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=192 nf=96 ad=27.84 as=28.42 pd=219.84 ps=224.42
+ nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0
xcas out vcas drain 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=384 nf=96 ad=55.68 as=56.84 pd=439.68 ps=444.58
+ nrd=0.00075 nrs=0.00075 sa=0 sb=0 sd=0
vload avdd load_top 0
ltank load_top out 0.76n

.control
save vgb vcas vbdet vndet drain i(vload) i(vblock) xbias.rdrain
tran 5n 6u
meas tran vgb avg v(vgb) from=5u to=6u
meas tran vcas avg v(vcas) from=5u to=6u
meas tran vbdet avg v(vbdet) from=5u to=6u
meas tran vndet avg v(vndet) from=5u to=6u
meas tran cs_drain avg v(drain) from=5u to=6u
meas tran replica_drain avg v(xbias.rdrain) from=5u to=6u
meas tran load_a avg i(vload) from=5u to=6u
meas tran bias_a avg i(vblock) from=5u to=6u
let load_ma = load_a * 1000
let bias_ma = bias_a * 1000
print load_ma bias_ma
.endc
.end
