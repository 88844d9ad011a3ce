v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=vgb}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=vcas}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vbdet}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vndet}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 L=2 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {input diode, long for lambda} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MN1 L=2 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {1:1 into pmos reference} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=MN2 L=2 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {25 ua level-shift sink} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=MP0 L=2 W=80 nf=8 mult=1
ad=11.6 as=14.5 pd=82.32 ps=102.9
nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {pmos reference, long for lambda} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=MP1 L=2 W=220 nf=22 mult=1
ad=31.9 as=34.8 pd=226.38 ps=246.96
nrd=0.0013 nrs=0.0013 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {2.75x, replica plus shift current} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MCR L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=rdrain}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {one amplifier cascode finger} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MR L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=rdrain}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {one cs finger at 0.25 ma, 1:96} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MLS L=0.5 W=20 nf=4 mult=1
ad=2.9 as=4.35 pd=21.16 ps=31.74
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {weak inversion keeps the shift small} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 0 0 0 {name=CR W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l33 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {dominant pole of replica loop} 2590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 0 0 0 {name=MP2 L=2 W=100 nf=10 mult=1
ad=14.5 as=17.4 pd=102.9 ps=123.48
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l36 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l37 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l38 sig_type=std_logic lab=avdd}
T {1.25x, cascode stack current} 2920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MCV L=0.5 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l39 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 260 0 0 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 290 0 1 {name=l41 sig_type=std_logic lab=vcasbot}
C {devices/lab_pin.sym} 20 260 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {twice the cascode density lifts the cs drain} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MTV L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l43 sig_type=std_logic lab=vcasbot}
C {devices/lab_pin.sym} 300 260 0 0 {name=l44 sig_type=std_logic lab=vcasbot}
C {devices/lab_pin.sym} 340 290 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 340 260 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {sets the cs drain voltage} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 260 0 0 {name=CV W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 0 {name=l47 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 640 290 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {vcas decoupling} 670 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 260 0 0 {name=MP3 L=2 W=40 nf=4 mult=1
ad=5.8 as=8.7 pd=41.16 ps=61.74
nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l49 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 940 260 0 0 {name=l50 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 290 0 1 {name=l51 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 980 260 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {0.5x, 50 ua} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 260 0 0 {name=MBT L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l53 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l54 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l55 sig_type=std_logic lab=vbdetbot}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {copy of the detector follower} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MBB L=0.5 W=10 nf=2 mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l57 sig_type=std_logic lab=vbdetbot}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l58 sig_type=std_logic lab=vbdetbot}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {sets the detector level} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 260 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l61 sig_type=std_logic lab=vbdet}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {vbdet decoupling} 1950 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 260 0 0 {name=MP4 L=2 W=20 nf=2 mult=1
ad=2.9 as=5.8 pd=20.58 ps=41.16
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l64 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l65 sig_type=std_logic lab=vndet}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l66 sig_type=std_logic lab=avdd}
T {0.25x} 2280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 260 0 0 {name=MND L=2 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2580 230 0 1 {name=l67 sig_type=std_logic lab=vndet}
C {devices/lab_pin.sym} 2540 260 0 0 {name=l68 sig_type=std_logic lab=vndet}
C {devices/lab_pin.sym} 2580 290 0 1 {name=l69 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2580 260 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {copy of the detector sink} 2600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 260 0 0 {name=CN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 230 0 0 {name=l71 sig_type=std_logic lab=vndet}
C {devices/lab_pin.sym} 2880 290 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {vndet decoupling} 2910 300 0 0 0.2 0.2 {}
T {generated by tools/aux_cells.py from its size table} -400 -480 0 0 0.2 0.2 {}
