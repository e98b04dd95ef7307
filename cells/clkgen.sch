v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch  non-overlap clock generator with delayed phases} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=CK}
C {opin.sym} -200 -40 0 0 {name=p4 lab=P1}
C {opin.sym} -200 0 0 0 {name=p5 lab=P1B}
C {opin.sym} -200 40 0 0 {name=p6 lab=P1D}
C {opin.sym} -200 80 0 0 {name=p7 lab=P1DB}
C {opin.sym} -200 120 0 0 {name=p8 lab=P2}
C {opin.sym} -200 160 0 0 {name=p9 lab=P2B}
C {opin.sym} -200 200 0 0 {name=p10 lab=P2D}
C {opin.sym} -200 240 0 0 {name=p11 lab=P2DB}
T {Phase order at each CK rise: P2 falls and the comparator decides. P2D falls} 140 -380 0 0 0.25 0.25 {}
T {next and opens the DAC switches. P1 rises last, and the bit latch then takes} 140 -350 0 0 0.25 0.25 {}
T {the new bit for DOUT and for the DAC lines of the next P2D.} 140 -320 0 0 0.25 0.25 {}
T {clock input} 140 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 140 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MCKBP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=ck_b}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDDD}
T {minimum input load on the clock gate output} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCKBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=ck_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MCKAP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 180 160 0 0 {name=l10 lab=ck_b}
C {lab_pin.sym} 220 190 0 1 {name=l11 lab=ck_a}
C {lab_pin.sym} 220 160 0 1 {name=l12 lab=VDDD}
T {same polarity as CK for the phase 2 gate} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MCKAN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l13 lab=ck_a}
C {lab_pin.sym} 180 260 0 0 {name=l14 lab=ck_b}
C {lab_pin.sym} 220 290 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 220 260 0 1 {name=l16 lab=VSSD}
T {cross-coupled NOR gates} 140 380 0 0 0.3 0.3 {}
T {----------------------------------------} 140 405 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MNOR1PA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} 180 480 0 0 {name=l18 lab=ck_b}
C {lab_pin.sym} 220 510 0 1 {name=l19 lab=start1_stack}
C {lab_pin.sym} 220 480 0 1 {name=l20 lab=VDDD}
T {phase 1 starts only once P2D is low, stacked pfets at 1 um} 260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=MNOR1PB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l21 lab=start1_stack}
C {lab_pin.sym} 180 580 0 0 {name=l22 lab=P2D}
C {lab_pin.sym} 220 610 0 1 {name=l23 lab=start1}
C {lab_pin.sym} 220 580 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MNOR1NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l25 lab=start1}
C {lab_pin.sym} 180 680 0 0 {name=l26 lab=ck_b}
C {lab_pin.sym} 220 710 0 1 {name=l27 lab=VSSD}
C {lab_pin.sym} 220 680 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNOR1NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l29 lab=start1}
C {lab_pin.sym} 180 780 0 0 {name=l30 lab=P2D}
C {lab_pin.sym} 220 810 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 220 780 0 1 {name=l32 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 940 0 0 {name=MNOR2PA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 180 940 0 0 {name=l34 lab=ck_a}
C {lab_pin.sym} 220 970 0 1 {name=l35 lab=start2_stack}
C {lab_pin.sym} 220 940 0 1 {name=l36 lab=VDDD}
T {phase 2 starts only once P1D is low} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MNOR2PB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l37 lab=start2_stack}
C {lab_pin.sym} 180 1040 0 0 {name=l38 lab=P1D}
C {lab_pin.sym} 220 1070 0 1 {name=l39 lab=start2}
C {lab_pin.sym} 220 1040 0 1 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MNOR2NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l41 lab=start2}
C {lab_pin.sym} 180 1140 0 0 {name=l42 lab=ck_a}
C {lab_pin.sym} 220 1170 0 1 {name=l43 lab=VSSD}
C {lab_pin.sym} 220 1140 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MNOR2NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l45 lab=start2}
C {lab_pin.sym} 180 1240 0 0 {name=l46 lab=P1D}
C {lab_pin.sym} 220 1270 0 1 {name=l47 lab=VSSD}
C {lab_pin.sym} 220 1240 0 1 {name=l48 lab=VSSD}
T {phase 1 delay and drivers} 940 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 940 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MSLOW1P L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=start1}
C {lab_pin.sym} 1020 -70 0 1 {name=l51 lab=slow1}
C {lab_pin.sym} 1020 -100 0 1 {name=l52 lab=VDDD}
T {long channels and the cap set most of the gap, 2.7 ns at ff_hot} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSLOW1N L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=slow1}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=start1}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 160 0 0 {name=CDLY1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=l57 lab=slow1}
C {lab_pin.sym} 1000 190 0 1 {name=l58 lab=VSSD}
T {delay capacitor, about 24 fF} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=MSHARP1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=VDDD}
C {lab_pin.sym} 980 260 0 0 {name=l60 lab=slow1}
C {lab_pin.sym} 1020 290 0 1 {name=l61 lab=sharp1}
C {lab_pin.sym} 1020 260 0 1 {name=l62 lab=VDDD}
T {small restoring stage limits crowbar current on the slow edge} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MSHARP1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l63 lab=sharp1}
C {lab_pin.sym} 980 360 0 0 {name=l64 lab=slow1}
C {lab_pin.sym} 1020 390 0 1 {name=l65 lab=VSSD}
C {lab_pin.sym} 1020 360 0 1 {name=l66 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=MSPLIT1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 980 520 0 0 {name=l68 lab=sharp1}
C {lab_pin.sym} 1020 550 0 1 {name=l69 lab=sharp1_b}
C {lab_pin.sym} 1020 520 0 1 {name=l70 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MSPLIT1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l71 lab=sharp1_b}
C {lab_pin.sym} 980 620 0 0 {name=l72 lab=sharp1}
C {lab_pin.sym} 1020 650 0 1 {name=l73 lab=VSSD}
C {lab_pin.sym} 1020 620 0 1 {name=l74 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=MDRVB1P L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 980 780 0 0 {name=l76 lab=sharp1}
C {lab_pin.sym} 1020 810 0 1 {name=l77 lab=P1B}
C {lab_pin.sym} 1020 780 0 1 {name=l78 lab=VDDD}
T {about 120 fF of switch gates and wire} 1060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MDRVB1N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l79 lab=P1B}
C {lab_pin.sym} 980 880 0 0 {name=l80 lab=sharp1}
C {lab_pin.sym} 1020 910 0 1 {name=l81 lab=VSSD}
C {lab_pin.sym} 1020 880 0 1 {name=l82 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1040 0 0 {name=MDRV1P L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l83 lab=VDDD}
C {lab_pin.sym} 980 1040 0 0 {name=l84 lab=sharp1_b}
C {lab_pin.sym} 1020 1070 0 1 {name=l85 lab=P1}
C {lab_pin.sym} 1020 1040 0 1 {name=l86 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1140 0 0 {name=MDRV1N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l87 lab=P1}
C {lab_pin.sym} 980 1140 0 0 {name=l88 lab=sharp1_b}
C {lab_pin.sym} 1020 1170 0 1 {name=l89 lab=VSSD}
C {lab_pin.sym} 1020 1140 0 1 {name=l90 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MDSLOW1P L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l92 lab=sharp1}
C {lab_pin.sym} 1420 -70 0 1 {name=l93 lab=dslow1}
C {lab_pin.sym} 1420 -100 0 1 {name=l94 lab=VDDD}
T {second delay, the delayed phase lags by 1.3 to 3.4 ns} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDSLOW1N L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l95 lab=dslow1}
C {lab_pin.sym} 1380 0 0 0 {name=l96 lab=sharp1}
C {lab_pin.sym} 1420 30 0 1 {name=l97 lab=VSSD}
C {lab_pin.sym} 1420 0 0 1 {name=l98 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 160 0 0 {name=CDDLY1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 130 0 1 {name=l99 lab=dslow1}
C {lab_pin.sym} 1400 190 0 1 {name=l100 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MDSHARP1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l101 lab=VDDD}
C {lab_pin.sym} 1380 260 0 0 {name=l102 lab=dslow1}
C {lab_pin.sym} 1420 290 0 1 {name=l103 lab=dsharp1}
C {lab_pin.sym} 1420 260 0 1 {name=l104 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MDSHARP1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l105 lab=dsharp1}
C {lab_pin.sym} 1380 360 0 0 {name=l106 lab=dslow1}
C {lab_pin.sym} 1420 390 0 1 {name=l107 lab=VSSD}
C {lab_pin.sym} 1420 360 0 1 {name=l108 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=MDSPLIT1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l109 lab=VDDD}
C {lab_pin.sym} 1380 520 0 0 {name=l110 lab=dsharp1}
C {lab_pin.sym} 1420 550 0 1 {name=l111 lab=dsharp1_b}
C {lab_pin.sym} 1420 520 0 1 {name=l112 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 620 0 0 {name=MDSPLIT1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 590 0 1 {name=l113 lab=dsharp1_b}
C {lab_pin.sym} 1380 620 0 0 {name=l114 lab=dsharp1}
C {lab_pin.sym} 1420 650 0 1 {name=l115 lab=VSSD}
C {lab_pin.sym} 1420 620 0 1 {name=l116 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=MDDRV1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l117 lab=VDDD}
C {lab_pin.sym} 1380 780 0 0 {name=l118 lab=dsharp1_b}
C {lab_pin.sym} 1420 810 0 1 {name=l119 lab=P1D}
C {lab_pin.sym} 1420 780 0 1 {name=l120 lab=VDDD}
T {about 60 fF of switch gates and wire, plus the feedback NOR} 1460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 880 0 0 {name=MDDRV1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 850 0 1 {name=l121 lab=P1D}
C {lab_pin.sym} 1380 880 0 0 {name=l122 lab=dsharp1_b}
C {lab_pin.sym} 1420 910 0 1 {name=l123 lab=VSSD}
C {lab_pin.sym} 1420 880 0 1 {name=l124 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1040 0 0 {name=MDDRVB1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l125 lab=VDDD}
C {lab_pin.sym} 1380 1040 0 0 {name=l126 lab=dsharp1}
C {lab_pin.sym} 1420 1070 0 1 {name=l127 lab=P1DB}
C {lab_pin.sym} 1420 1040 0 1 {name=l128 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1140 0 0 {name=MDDRVB1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 1 {name=l129 lab=P1DB}
C {lab_pin.sym} 1380 1140 0 0 {name=l130 lab=dsharp1}
C {lab_pin.sym} 1420 1170 0 1 {name=l131 lab=VSSD}
C {lab_pin.sym} 1420 1140 0 1 {name=l132 lab=VSSD}
T {phase 2 delay and drivers} 1740 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 1740 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MSLOW2P L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l133 lab=VDDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l134 lab=start2}
C {lab_pin.sym} 1820 -70 0 1 {name=l135 lab=slow2}
C {lab_pin.sym} 1820 -100 0 1 {name=l136 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSLOW2N L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l137 lab=slow2}
C {lab_pin.sym} 1780 0 0 0 {name=l138 lab=start2}
C {lab_pin.sym} 1820 30 0 1 {name=l139 lab=VSSD}
C {lab_pin.sym} 1820 0 0 1 {name=l140 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 160 0 0 {name=CDLY2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 130 0 1 {name=l141 lab=slow2}
C {lab_pin.sym} 1800 190 0 1 {name=l142 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MSHARP2P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l143 lab=VDDD}
C {lab_pin.sym} 1780 260 0 0 {name=l144 lab=slow2}
C {lab_pin.sym} 1820 290 0 1 {name=l145 lab=sharp2}
C {lab_pin.sym} 1820 260 0 1 {name=l146 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MSHARP2N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l147 lab=sharp2}
C {lab_pin.sym} 1780 360 0 0 {name=l148 lab=slow2}
C {lab_pin.sym} 1820 390 0 1 {name=l149 lab=VSSD}
C {lab_pin.sym} 1820 360 0 1 {name=l150 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MSPLIT2P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l151 lab=VDDD}
C {lab_pin.sym} 1780 520 0 0 {name=l152 lab=sharp2}
C {lab_pin.sym} 1820 550 0 1 {name=l153 lab=sharp2_b}
C {lab_pin.sym} 1820 520 0 1 {name=l154 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=MSPLIT2N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l155 lab=sharp2_b}
C {lab_pin.sym} 1780 620 0 0 {name=l156 lab=sharp2}
C {lab_pin.sym} 1820 650 0 1 {name=l157 lab=VSSD}
C {lab_pin.sym} 1820 620 0 1 {name=l158 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=MDRVB2P L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l159 lab=VDDD}
C {lab_pin.sym} 1780 780 0 0 {name=l160 lab=sharp2}
C {lab_pin.sym} 1820 810 0 1 {name=l161 lab=P2B}
C {lab_pin.sym} 1820 780 0 1 {name=l162 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MDRVB2N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l163 lab=P2B}
C {lab_pin.sym} 1780 880 0 0 {name=l164 lab=sharp2}
C {lab_pin.sym} 1820 910 0 1 {name=l165 lab=VSSD}
C {lab_pin.sym} 1820 880 0 1 {name=l166 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MDRV2P L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l167 lab=VDDD}
C {lab_pin.sym} 1780 1040 0 0 {name=l168 lab=sharp2_b}
C {lab_pin.sym} 1820 1070 0 1 {name=l169 lab=P2}
C {lab_pin.sym} 1820 1040 0 1 {name=l170 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1140 0 0 {name=MDRV2N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 1 {name=l171 lab=P2}
C {lab_pin.sym} 1780 1140 0 0 {name=l172 lab=sharp2_b}
C {lab_pin.sym} 1820 1170 0 1 {name=l173 lab=VSSD}
C {lab_pin.sym} 1820 1140 0 1 {name=l174 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MDSLOW2P L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l175 lab=VDDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l176 lab=sharp2}
C {lab_pin.sym} 2220 -70 0 1 {name=l177 lab=dslow2}
C {lab_pin.sym} 2220 -100 0 1 {name=l178 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MDSLOW2N L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l179 lab=dslow2}
C {lab_pin.sym} 2180 0 0 0 {name=l180 lab=sharp2}
C {lab_pin.sym} 2220 30 0 1 {name=l181 lab=VSSD}
C {lab_pin.sym} 2220 0 0 1 {name=l182 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 160 0 0 {name=CDDLY2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 130 0 1 {name=l183 lab=dslow2}
C {lab_pin.sym} 2200 190 0 1 {name=l184 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 260 0 0 {name=MDSHARP2P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l185 lab=VDDD}
C {lab_pin.sym} 2180 260 0 0 {name=l186 lab=dslow2}
C {lab_pin.sym} 2220 290 0 1 {name=l187 lab=dsharp2}
C {lab_pin.sym} 2220 260 0 1 {name=l188 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=MDSHARP2N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l189 lab=dsharp2}
C {lab_pin.sym} 2180 360 0 0 {name=l190 lab=dslow2}
C {lab_pin.sym} 2220 390 0 1 {name=l191 lab=VSSD}
C {lab_pin.sym} 2220 360 0 1 {name=l192 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 520 0 0 {name=MDSPLIT2P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 490 0 1 {name=l193 lab=VDDD}
C {lab_pin.sym} 2180 520 0 0 {name=l194 lab=dsharp2}
C {lab_pin.sym} 2220 550 0 1 {name=l195 lab=dsharp2_b}
C {lab_pin.sym} 2220 520 0 1 {name=l196 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=MDSPLIT2N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 590 0 1 {name=l197 lab=dsharp2_b}
C {lab_pin.sym} 2180 620 0 0 {name=l198 lab=dsharp2}
C {lab_pin.sym} 2220 650 0 1 {name=l199 lab=VSSD}
C {lab_pin.sym} 2220 620 0 1 {name=l200 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 780 0 0 {name=MDDRV2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 750 0 1 {name=l201 lab=VDDD}
C {lab_pin.sym} 2180 780 0 0 {name=l202 lab=dsharp2_b}
C {lab_pin.sym} 2220 810 0 1 {name=l203 lab=P2D}
C {lab_pin.sym} 2220 780 0 1 {name=l204 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 880 0 0 {name=MDDRV2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 850 0 1 {name=l205 lab=P2D}
C {lab_pin.sym} 2180 880 0 0 {name=l206 lab=dsharp2_b}
C {lab_pin.sym} 2220 910 0 1 {name=l207 lab=VSSD}
C {lab_pin.sym} 2220 880 0 1 {name=l208 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1040 0 0 {name=MDDRVB2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1010 0 1 {name=l209 lab=VDDD}
C {lab_pin.sym} 2180 1040 0 0 {name=l210 lab=dsharp2}
C {lab_pin.sym} 2220 1070 0 1 {name=l211 lab=P2DB}
C {lab_pin.sym} 2220 1040 0 1 {name=l212 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1140 0 0 {name=MDDRVB2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 1 {name=l213 lab=P2DB}
C {lab_pin.sym} 2180 1140 0 0 {name=l214 lab=dsharp2}
C {lab_pin.sym} 2220 1170 0 1 {name=l215 lab=VSSD}
C {lab_pin.sym} 2220 1140 0 1 {name=l216 lab=VSSD}
