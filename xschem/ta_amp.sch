v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vgb}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vcas}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=band1}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=avdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=dvdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cinp W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inp}
T {3.5 pf ac coupling} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=Rbp W=1 L=14.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=gnd}
T {5k gate bias} 350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=Rsp W=40 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l6 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {15 ohm gate stopper} 670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mcsp L=0.15 W=192 nf=96 mult=1
ad=27.84 as=28.42 pd=219.84 ps=224.42
nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l9 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {96 replica fingers at 0.25 ma, 85 ms at tt} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=Mcgp L=0.5 W=384 nf=96 mult=1
ad=55.68 as=56.84 pd=411.84 ps=420.42
nrd=0.0008 nrs=0.0008 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {96 replica fingers of 4 um, low vgs keeps the cs drain at 1 v at ss_hot} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cfbp W=45.8 L=45.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=outp}
T {4.2 pf, 21 ohm at 1.8 ghz, a tenth of band 3 rf} 1630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R0p W=2 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l19 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l20 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {1100 ohm, band 0 feedback} 1950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=R1p W=2 L=20.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l22 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l23 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {3400 ohm, one conductance step} 2270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 0 0 0 {name=Msw1p L=0.5 W=60 nf=6 mult=1
ad=8.7 as=11.6 pd=61.74 ps=82.32
nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l25 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l26 sig_type=std_logic lab=b0h}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l27 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {60 um for low ron at 1.5 v vgs} 2600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=R2p_0 W=2 L=20.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l29 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l30 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {two r1 units} 2910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=Msw2p_0 L=0.5 W=60 nf=6 mult=1
ad=8.7 as=11.6 pd=61.74 ps=82.32
nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l32 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l33 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 20 290 0 1 {name=l34 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} 20 260 0 1 {name=l35 sig_type=std_logic lab=gnd}
T {two sw1 units} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 260 0 0 {name=R2p_1 W=2 L=20.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l36 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} 320 290 0 0 {name=l37 sig_type=std_logic lab=gpx}
C {devices/lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 260 0 0 {name=Msw2p_1 L=0.5 W=60 nf=6 mult=1
ad=8.7 as=11.6 pd=61.74 ps=82.32
nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l39 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 620 260 0 0 {name=l40 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 660 290 0 1 {name=l41 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} 660 260 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=Cinn W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l43 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 0 550 0 0 {name=l44 sig_type=std_logic lab=inn}
T {3.5 pf ac coupling} 30 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 520 0 0 {name=Rbn W=1 L=14.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 490 0 0 {name=l45 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 320 550 0 0 {name=l46 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 300 520 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {5k gate bias} 350 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 520 0 0 {name=Rsn W=40 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 490 0 0 {name=l48 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 640 550 0 0 {name=l49 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 520 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {15 ohm gate stopper} 670 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=Mcsn L=0.15 W=192 nf=96 mult=1
ad=27.84 as=28.42 pd=219.84 ps=224.42
nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l51 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 940 520 0 0 {name=l52 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 980 550 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 980 520 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {96 replica fingers at 0.25 ma, 85 ms at tt} 1000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 520 0 0 {name=Mcgn L=0.5 W=384 nf=96 mult=1
ad=55.68 as=56.84 pd=411.84 ps=420.42
nrd=0.0008 nrs=0.0008 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l56 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l57 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {96 replica fingers of 4 um, low vgs keeps the cs drain at 1 v at ss_hot} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=Cfbn W=45.8 L=45.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l59 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l60 sig_type=std_logic lab=outn}
T {4.2 pf, 21 ohm at 1.8 ghz, a tenth of band 3 rf} 1630 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 520 0 0 {name=R0n W=2 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 490 0 0 {name=l61 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l62 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l63 sig_type=std_logic lab=gnd}
T {1100 ohm, band 0 feedback} 1950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 520 0 0 {name=R1n W=2 L=20.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 490 0 0 {name=l64 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 2240 550 0 0 {name=l65 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {3400 ohm, one conductance step} 2270 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 520 0 0 {name=Msw1n L=0.5 W=60 nf=6 mult=1
ad=8.7 as=11.6 pd=61.74 ps=82.32
nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2580 490 0 1 {name=l67 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l68 sig_type=std_logic lab=b0h}
C {devices/lab_pin.sym} 2580 550 0 1 {name=l69 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 2580 520 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {60 um for low ron at 1.5 v vgs} 2600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 520 0 0 {name=R2n_0 W=2 L=20.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 490 0 0 {name=l71 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 2880 550 0 0 {name=l72 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l73 sig_type=std_logic lab=gnd}
T {two r1 units} 2910 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=Msw2n_0 L=0.5 W=60 nf=6 mult=1
ad=8.7 as=11.6 pd=61.74 ps=82.32
nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l74 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l75 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 20 810 0 1 {name=l76 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 20 780 0 1 {name=l77 sig_type=std_logic lab=gnd}
T {two sw1 units} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 780 0 0 {name=R2n_1 W=2 L=20.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l78 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 320 810 0 0 {name=l79 sig_type=std_logic lab=gnx}
C {devices/lab_pin.sym} 300 780 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 780 0 0 {name=Msw2n_1 L=0.5 W=60 nf=6 mult=1
ad=8.7 as=11.6 pd=61.74 ps=82.32
nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 1 {name=l81 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 620 780 0 0 {name=l82 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 660 810 0 1 {name=l83 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 660 780 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {devices/capa.sym} 0 1040 0 0 {name=Cwgp m=1 value=20f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l85 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {estimate, gate wire} 30 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1040 0 0 {name=Cwdp m=1 value=30f}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l87 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {estimate, cascode source wire} 350 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1040 0 0 {name=Cwop m=1 value=50f}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {estimate, output wire to the pad} 670 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1040 0 0 {name=Cwgn m=1 value=20f}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l91 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {estimate, gate wire} 990 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1040 0 0 {name=Cwdn m=1 value=30f}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l93 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {estimate, cascode source wire} 1310 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1040 0 0 {name=Cwon m=1 value=50f}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {estimate, output wire to the pad} 1630 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Ccas W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l97 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {vcas bypass} 30 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1300 0 0 {name=Cvgb W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l99 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {vgb bypass} 350 1340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1560 0 0 {name=xs0inv VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1560 0 0 {name=l101 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 40 1560 0 1 {name=l102 sig_type=std_logic lab=s0_b}
T {dvdd complement} -30 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1560 0 0 {name=Ms0n1 L=0.5 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l103 sig_type=std_logic lab=b0l}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l104 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l105 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l106 sig_type=std_logic lab=gnd}
T {8u to win over the pfet at ss_cold} 360 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1560 0 0 {name=Ms0n2 L=0.5 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l107 sig_type=std_logic lab=b0h}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l108 sig_type=std_logic lab=s0_b}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l109 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 660 1560 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1560 0 0 {name=Ms0p1 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l111 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l112 sig_type=std_logic lab=b0h}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l113 sig_type=std_logic lab=b0l}
C {devices/lab_pin.sym} 980 1560 0 1 {name=l114 sig_type=std_logic lab=avdd}
T {weak cross-coupled pair} 1000 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1560 0 0 {name=Ms0p2 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l115 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l116 sig_type=std_logic lab=b0l}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l117 sig_type=std_logic lab=b0h}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l118 sig_type=std_logic lab=avdd}
C {sky130_stdcells/inv_1.sym} 0 1820 0 0 {name=xs1inv VGND=gnd VNB=gnd VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1820 0 0 {name=l119 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 40 1820 0 1 {name=l120 sig_type=std_logic lab=s1_b}
T {dvdd complement} -30 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1820 0 0 {name=Ms1n1 L=0.5 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l121 sig_type=std_logic lab=b1l}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l122 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 340 1820 0 1 {name=l124 sig_type=std_logic lab=gnd}
T {8u to win over the pfet at ss_cold} 360 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1820 0 0 {name=Ms1n2 L=0.5 W=8 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l125 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l126 sig_type=std_logic lab=s1_b}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l127 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1820 0 0 {name=Ms1p1 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l129 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 940 1820 0 0 {name=l130 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l131 sig_type=std_logic lab=b1l}
C {devices/lab_pin.sym} 980 1820 0 1 {name=l132 sig_type=std_logic lab=avdd}
T {weak cross-coupled pair} 1000 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1820 0 0 {name=Ms1p2 L=0.5 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l133 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 1820 0 0 {name=l134 sig_type=std_logic lab=b1l}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l135 sig_type=std_logic lab=b1h}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l136 sig_type=std_logic lab=avdd}
T {generated by tools/rf_cells.py from its size table} -400 -480 0 0 0.2 0.2 {}
