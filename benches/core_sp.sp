taitune core S22 and gain per code at a band centre
.include ../spice/ta_tank.spice
.param band = 0
.param code = 0

* supplies and bias
* vgb comes from one replica finger and cascode at 0.25 ma, servoed by an ideal source in place of ta_bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcas vcas 0 2.9
irep avdd rx 0.25m
xrepc rx vcas rd 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrep rd vgb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
evgb vgb 0 rx 0 0.5
.nodeset v(rx)=2.8 v(vgb)=1.4
vfc fc 0 {1.8e9 + 0.2e9*band}
rfc fc 0 1

* band and code through std-cell buffers
vb0 b0in 0 {dvdd*(band - 2*floor(band/2))}
vb1 b1in 0 {dvdd*floor(band/2)}
vc0 c0in 0 {dvdd*(code - 2*floor(code/2))}
vc1 c1in 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2in 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3in 0 {dvdd*floor(code/8)}
xbb0 b0in 0 0 dvdd dvdd band0 sky130_fd_sc_hd__buf_2
xbb1 b1in 0 0 dvdd dvdd band1 sky130_fd_sc_hd__buf_2
xbc0 c0in 0 0 dvdd dvdd code0 sky130_fd_sc_hd__buf_2
xbc1 c1in 0 0 dvdd dvdd code1 sky130_fd_sc_hd__buf_2
xbc2 c2in 0 0 dvdd dvdd code2 sky130_fd_sc_hd__buf_2
xbc3 c3in 0 0 dvdd dvdd code3 sky130_fd_sc_hd__buf_2

* gain copy: antiphase 50 ohm sources, ac-coupled 50 ohm loads
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50
xamp inp inn outp outn vgb vcas band0 band1 avdd dvdd 0 ta_amp
xcb outp outn code0 code1 code2 code3 avdd dvdd 0 ta_capbank
xtank outp outn avdd ta_tank
cdetp outp 0 0.2p
cdetn outn 0 0.2p
clp outp lp 1u
cln outn ln 1u
rlp lp 0 50
rln ln 0 50

* impedance copy: input terminated, test current at the output
rtp zinp 0 50
rtn zinn 0 50
xampz zinp zinn zoutp zoutn vgb vcas band0 band1 avdd dvdd 0 ta_amp
xcbz zoutp zoutn code0 code1 code2 code3 avdd dvdd 0 ta_capbank
xtankz zoutp zoutn avdd ta_tank
cdetzp zoutp 0 0.2p
cdetzn zoutn 0 0.2p
itp 0 zoutp dc 0 ac 1
itn 0 zoutn dc 0 ac 1 180

.control
op
let fcv = v(fc)
let idd = -i(vavdd)*1000
echo "cs_drain_v = $&v(xamp.dp)"
echo "vgb_v = $&v(vgb)"
echo "idd_avdd_ma = $&idd"
set fcs = "$&fcv"
set best = 0
set bests = 100
set bestg = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  ac lin 1 $fcs $fcs
  let zd = v(zoutp) - v(zoutn)
  let s22 = 20*log10(abs((zd - 100)/(zd + 100)))
  let gt = 20*log10(abs(v(outp) - v(outn)))
  echo "s22_db_$k = $&s22"
  echo "gt_db_$k = $&gt"
  if s22 < $bests
    set bests = "$&s22"
    set best = $k
    set bestg = "$&gt"
  end
end
echo "best_code = $best"
echo "s22_db_best = $bests"
echo "gt_db_best = $bestg"
.endc
.end
