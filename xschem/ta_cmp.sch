v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=dvdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1
ad=3.48 as=5.22 pd=25.16 ps=37.74
nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {12 um2 for 1.5 mv sigma} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1
ad=3.48 as=5.22 pd=25.16 ps=37.74
nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {12 um2 for 1.5 mv sigma} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M0 L=0.15 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {tail, decides within 1 ns} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {latch n, long for matching} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {latch n, long for matching} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=dvdd}
T {latch p, long for matching} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=dvdd}
T {latch p, long for matching} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=dvdd}
T {precharge, long: its vt mismatch times the clk edge} 2280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l33 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l35 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l36 sig_type=std_logic lab=dvdd}
T {precharge, long: its vt mismatch times the clk edge} 2600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l37 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l39 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l40 sig_type=std_logic lab=dvdd}
T {precharge, long: its vt mismatch times the clk edge} 2920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l41 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 290 0 1 {name=l43 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l44 sig_type=std_logic lab=dvdd}
T {precharge, long: its vt mismatch times the clk edge} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l45 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 300 260 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 340 290 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 260 0 1 {name=l48 sig_type=std_logic lab=dvdd}
T {tail precharge isolates inp from inn in reset} 360 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 260 0 0 {name=CWN m=1 value=5f}
C {devices/lab_pin.sym} 640 230 0 0 {name=l49 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 640 290 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {wire load estimate} 670 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 260 0 0 {name=CWP m=1 value=5f}
C {devices/lab_pin.sym} 960 230 0 0 {name=l51 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 960 290 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {wire load estimate} 990 300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1280 260 0 0 {name=XBN VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l53 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l54 sig_type=std_logic lab=latnb}
T {fixed load, so the latch state leaves no offset} 1250 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 260 0 0 {name=XBP VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 260 0 0 {name=l55 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1640 260 0 1 {name=l56 sig_type=std_logic lab=latpb}
T {fixed load, so the latch state leaves no offset} 1570 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1920 260 0 0 {name=XSN VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 240 0 0 {name=l57 sig_type=std_logic lab=latnb}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l58 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 260 0 1 {name=l59 sig_type=std_logic lab=outn}
T {sr latch} 1890 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2240 260 0 0 {name=XSP VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l60 sig_type=std_logic lab=latpb}
C {devices/lab_pin.sym} 2180 280 0 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l62 sig_type=std_logic lab=outp}
T {sr latch} 2210 290 0 0 0.2 0.2 {}
T {generated by tools/aux_cells.py from its size table} -400 -480 0 0 0.2 0.2 {}
