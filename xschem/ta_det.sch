v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=sela}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=selb}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=outa}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=outb}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=vbdet}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=vndet}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=avdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=dvdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gatep}
T {0.17 pf coupling} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CCN W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=gaten}
T {0.17 pf coupling} 350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RBP W=0.69 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 620 0 0 0 {name=l7 sig_type=std_logic lab=gnd}
T {10 kohm, 5 kohm or more at res low} 670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RBN W=0.69 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l8 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 960 30 0 0 {name=l9 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {10 kohm, 5 kohm or more at res low} 990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MFP L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l13 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {follower, matches bias copy} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MFN L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {follower, matches bias copy} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 0 0 0 {name=MSK L=2 W=4 nf=2 mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l19 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 sig_type=std_logic lab=vndet}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {50 ua, settles in 20 ns at ss_hot} 1960 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2240 0 0 0 {name=XIR VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l23 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l24 sig_type=std_logic lab=rstn}
T {rst inverse} 2210 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2560 0 0 0 {name=XD1 VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l25 sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l26 sig_type=std_logic lab=rst1}
T {delay so that clear rises after the hold switch opens} 2530 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2880 0 0 0 {name=XD2 VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l27 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l28 sig_type=std_logic lab=rst2}
T {delay} 2850 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 260 0 0 {name=XD3 VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 260 0 0 {name=l29 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 40 260 0 1 {name=l30 sig_type=std_logic lab=rstd}
T {delay} -30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 260 0 0 {name=MLR1 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l31 sig_type=std_logic lab=shiftr1}
C {devices/lab_pin.sym} 300 260 0 0 {name=l32 sig_type=std_logic lab=rstd}
C {devices/lab_pin.sym} 340 290 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 340 260 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {same shifter as the holds} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 260 0 0 {name=MLR2 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l35 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 660 290 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 660 260 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {same as the hold shifters} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 260 0 0 {name=MPR1 L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 940 260 0 0 {name=l40 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 980 290 0 1 {name=l41 sig_type=std_logic lab=shiftr1}
C {devices/lab_pin.sym} 980 260 0 1 {name=l42 sig_type=std_logic lab=avdd}
T {weak, 1.62 v inputs must win} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 260 0 0 {name=MPR2 L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l44 sig_type=std_logic lab=shiftr1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l45 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l46 sig_type=std_logic lab=avdd}
T {slow rising edge: clear follows hold switch opening} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 260 0 0 {name=MRS L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l48 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {clears 0.75 pf within a cycle} 1640 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 260 0 0 {name=CWP m=1 value=20f}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l51 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {wire load estimate} 1950 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 260 0 0 {name=CPK W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l53 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 2240 290 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {holds the peak between rf cycles} 2270 300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2560 260 0 0 {name=XIA VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2520 260 0 0 {name=l55 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 2600 260 0 1 {name=l56 sig_type=std_logic lab=selan}
T {shifter input pair} 2530 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2880 260 0 0 {name=XIB VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 260 0 0 {name=l57 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 2920 260 0 1 {name=l58 sig_type=std_logic lab=selbn}
T {shifter input pair} 2850 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=MLA1 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l59 sig_type=std_logic lab=shifta1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l60 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 20 550 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {level shifter to avdd} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 520 0 0 {name=MLA2 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 1 {name=l63 sig_type=std_logic lab=switcha}
C {devices/lab_pin.sym} 300 520 0 0 {name=l64 sig_type=std_logic lab=selan}
C {devices/lab_pin.sym} 340 550 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 340 520 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {fast turn-off edge drives the switch} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 520 0 0 {name=MPA1 L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 520 0 0 {name=l68 sig_type=std_logic lab=switcha}
C {devices/lab_pin.sym} 660 550 0 1 {name=l69 sig_type=std_logic lab=shifta1}
C {devices/lab_pin.sym} 660 520 0 1 {name=l70 sig_type=std_logic lab=avdd}
T {weak, 1.62 v inputs must win} 680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 520 0 0 {name=MPA2 L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l71 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 940 520 0 0 {name=l72 sig_type=std_logic lab=shifta1}
C {devices/lab_pin.sym} 980 550 0 1 {name=l73 sig_type=std_logic lab=switcha}
C {devices/lab_pin.sym} 980 520 0 1 {name=l74 sig_type=std_logic lab=avdd}
T {weak, 1.62 v inputs must win} 1000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 520 0 0 {name=MSA L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l75 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l76 sig_type=std_logic lab=switcha}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l77 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {thick, gate at avdd: a thin gate is too weak at ss_cold} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 520 0 0 {name=MLB1 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l79 sig_type=std_logic lab=shiftb1}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l80 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l81 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {level shifter to avdd} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 520 0 0 {name=MLB2 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 490 0 1 {name=l83 sig_type=std_logic lab=switchb}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l84 sig_type=std_logic lab=selbn}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l85 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {fast turn-off edge drives the switch} 1960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 520 0 0 {name=MPB1 L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2260 490 0 1 {name=l87 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l88 sig_type=std_logic lab=switchb}
C {devices/lab_pin.sym} 2260 550 0 1 {name=l89 sig_type=std_logic lab=shiftb1}
C {devices/lab_pin.sym} 2260 520 0 1 {name=l90 sig_type=std_logic lab=avdd}
T {weak, 1.62 v inputs must win} 2280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 520 0 0 {name=MPB2 L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2580 490 0 1 {name=l91 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l92 sig_type=std_logic lab=shiftb1}
C {devices/lab_pin.sym} 2580 550 0 1 {name=l93 sig_type=std_logic lab=switchb}
C {devices/lab_pin.sym} 2580 520 0 1 {name=l94 sig_type=std_logic lab=avdd}
T {weak, 1.62 v inputs must win} 2600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 520 0 0 {name=MSB L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2900 490 0 1 {name=l95 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l96 sig_type=std_logic lab=switchb}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l97 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {thick, gate at avdd: a thin gate is too weak at ss_cold} 2920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CHA W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l99 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 0 810 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {0.5 pf hold} 30 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 780 0 0 {name=CHB W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l101 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 320 810 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {0.5 pf hold} 350 820 0 0 0.2 0.2 {}
T {generated by tools/aux_cells.py from its size table} -400 -480 0 0 0.2 0.2 {}
