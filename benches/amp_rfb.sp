ta_amp feedback resistance per band
.param sel0 = 0
.param sel1 = 0

* supplies and bias
* vgb comes from one replica finger and cascode at 0.25 ma, servoed by an ideal source in place of ta_bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcas vcas 0 2.9
irep avdd rx 0.25m
xrepc rx vcas rd 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrep rd vgb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
evgb vgb 0 rx 0 0.5
.nodeset v(rx)=2.7 v(vgb)=1.35

* band select through std-cell buffers
vb0 b0in 0 {sel0*dvdd}
vb1 b1in 0 {sel1*dvdd}
xbuf0 b0in 0 0 dvdd dvdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1in 0 0 dvdd dvdd band1 sky130_fd_sc_hd__buf_2

* input on 50 ohm per side
rsp inp 0 50
rsn inn 0 50

xamp inp inn outp outn vgb vcas band0 band1 avdd dvdd 0 ta_amp

* dc feed and test current
vmp avdd fp 0
vmn avdd fn 0
lchp fp outp 1m
lchn fn outn 1m
itp 0 outp dc 0 ac 1
itn 0 outn dc 0 ac 1 180

.control
op
let vds_p = v(xamp.dp)
let vds_n = v(xamp.dn)
let ip = i(vmp)*1000
echo "vgb_v = $&v(vgb)"
echo "vcas_v = $&v(vcas)"
echo "cs_drain_v = $&vds_p"
echo "idd_side_ma = $&ip"

foreach b 0 1 2 3
  let s0 = $b - 2*floor($b/2)
  let s1 = floor($b/2)
  alterparam sel0 = $&s0
  alterparam sel1 = $&s1
  reset
  ac lin 4 1.8g 2.4g
  * rfb is the parallel resistance per side, rezd_half the real part of zd halved
  let zd = v(outp) - v(outn)
  let ys = 2/zd
  let rp = 1/real(ys)
  let cs = imag(ys)/(2*pi*frequency)*1e12
  let rz = real(zd)/2
  let rpb = rp[$b]
  let csb = cs[$b]
  let rzb = rz[$b]
  echo "rfb_b$b = $&rpb"
  echo "cout_pf_b$b = $&csb"
  echo "rezd_half_b$b = $&rzb"
end
.endc
.end
