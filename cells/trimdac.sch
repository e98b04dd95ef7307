v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac.sch  six-bit sign-magnitude trim charge injector} -400 -360 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -400 -330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=VSSD}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=VCMI}
C {ipin.sym} -400 -70 0 0 {name=p8 lab=TRIM0}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -400 -10 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -400 20 0 0 {name=p11 lab=TRIM3}
C {ipin.sym} -400 50 0 0 {name=p12 lab=TRIM4}
C {ipin.sym} -400 80 0 0 {name=p13 lab=TRIM5}
C {ipin.sym} -400 110 0 0 {name=p14 lab=P1}
C {ipin.sym} -400 140 0 0 {name=p15 lab=P1B}
C {ipin.sym} -400 170 0 0 {name=p16 lab=P2}
C {ipin.sym} -400 200 0 0 {name=p17 lab=P2B}
C {ipin.sym} -400 230 0 0 {name=p18 lab=P2D}
C {iopin.sym} -400 260 0 0 {name=p19 lab=SUMP}
C {iopin.sym} -400 290 0 0 {name=p20 lab=SUMN}
T {TRIM5 high steps the p divider and moves the input-referred offset negative} -400 420 0 0 0.25 0.25 {}
T {sign decode} -140 -300 0 0 0.3 0.3 {}
T {----------------------------------------} -140 -275 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -220 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -250 0 0 {name=l1 lab=SIGNB}
C {lab_pin.sym} -120 -220 0 0 {name=l2 lab=TRIM5}
C {lab_pin.sym} -80 -190 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} -80 -220 0 0 {name=l4 lab=VDDD}
T {static inverter} -40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -140 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -170 0 0 {name=l5 lab=SIGNB}
C {lab_pin.sym} -120 -140 0 0 {name=l6 lab=TRIM5}
C {lab_pin.sym} -80 -110 0 0 {name=l7 lab=VSSD}
C {lab_pin.sym} -80 -140 0 0 {name=l8 lab=VSSD}
T {step latch} -140 0 0 0 0.3 0.3 {}
T {----------------------------------------} -140 25 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 80 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 50 0 0 {name=l9 lab=STEP_UP}
C {lab_pin.sym} -120 80 0 0 {name=l10 lab=P1}
C {lab_pin.sym} -80 110 0 0 {name=l11 lab=VDDD}
C {lab_pin.sym} -80 80 0 0 {name=l12 lab=VDDD}
T {NOR latch: set by P2D, cleared by P1, so the dividers fall back only once P1 holds the coupling plates} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 160 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l13 lab=STEP}
C {lab_pin.sym} -120 160 0 0 {name=l14 lab=IDLE}
C {lab_pin.sym} -80 190 0 0 {name=l15 lab=STEP_UP}
C {lab_pin.sym} -80 160 0 0 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l17 lab=STEP}
C {lab_pin.sym} 180 80 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 220 110 0 0 {name=l19 lab=VSSD}
C {lab_pin.sym} 220 80 0 0 {name=l20 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=STEP}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=IDLE}
C {lab_pin.sym} 220 190 0 0 {name=l23 lab=VSSD}
C {lab_pin.sym} 220 160 0 0 {name=l24 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} -100 260 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 230 0 0 {name=l25 lab=IDLE_UP}
C {lab_pin.sym} -120 260 0 0 {name=l26 lab=P2D}
C {lab_pin.sym} -80 290 0 0 {name=l27 lab=VDDD}
C {lab_pin.sym} -80 260 0 0 {name=l28 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 340 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 310 0 0 {name=l29 lab=IDLE}
C {lab_pin.sym} -120 340 0 0 {name=l30 lab=STEP}
C {lab_pin.sym} -80 370 0 0 {name=l31 lab=IDLE_UP}
C {lab_pin.sym} -80 340 0 0 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=IDLE}
C {lab_pin.sym} 180 260 0 0 {name=l34 lab=P2D}
C {lab_pin.sym} 220 290 0 0 {name=l35 lab=VSSD}
C {lab_pin.sym} 220 260 0 0 {name=l36 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l37 lab=IDLE}
C {lab_pin.sym} 180 340 0 0 {name=l38 lab=STEP}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=VSSD}
C {lab_pin.sym} 220 340 0 0 {name=l40 lab=VSSD}
T {side enables, active low} -140 440 0 0 0.3 0.3 {}
T {----------------------------------------} -140 465 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 520 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 490 0 0 {name=l41 lab=ENPB}
C {lab_pin.sym} -120 520 0 0 {name=l42 lab=STEP}
C {lab_pin.sym} -80 550 0 0 {name=l43 lab=VDDD}
C {lab_pin.sym} -80 520 0 0 {name=l44 lab=VDDD}
T {minimum size, five driver gates each} 260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 570 0 0 {name=l45 lab=ENPB}
C {lab_pin.sym} -120 600 0 0 {name=l46 lab=TRIM5}
C {lab_pin.sym} -80 630 0 0 {name=l47 lab=VDDD}
C {lab_pin.sym} -80 600 0 0 {name=l48 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l49 lab=ENPB}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=STEP}
C {lab_pin.sym} 220 550 0 0 {name=l51 lab=ENP_STACK}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=ENP_STACK}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=TRIM5}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=VSSD}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} -100 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 670 0 0 {name=l57 lab=ENNB}
C {lab_pin.sym} -120 700 0 0 {name=l58 lab=STEP}
C {lab_pin.sym} -80 730 0 0 {name=l59 lab=VDDD}
C {lab_pin.sym} -80 700 0 0 {name=l60 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 780 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 750 0 0 {name=l61 lab=ENNB}
C {lab_pin.sym} -120 780 0 0 {name=l62 lab=SIGNB}
C {lab_pin.sym} -80 810 0 0 {name=l63 lab=VDDD}
C {lab_pin.sym} -80 780 0 0 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l65 lab=ENNB}
C {lab_pin.sym} 180 700 0 0 {name=l66 lab=STEP}
C {lab_pin.sym} 220 730 0 0 {name=l67 lab=ENN_STACK}
C {lab_pin.sym} 220 700 0 0 {name=l68 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l69 lab=ENN_STACK}
C {lab_pin.sym} 180 780 0 0 {name=l70 lab=SIGNB}
C {lab_pin.sym} 220 810 0 0 {name=l71 lab=VSSD}
C {lab_pin.sym} 220 780 0 0 {name=l72 lab=VSSD}
T {bit inverters} -140 880 0 0 0.3 0.3 {}
T {----------------------------------------} -140 905 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 960 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 930 0 0 {name=l73 lab=TRIMB0}
C {lab_pin.sym} -120 960 0 0 {name=l74 lab=TRIM0}
C {lab_pin.sym} -80 990 0 0 {name=l75 lab=VDDD}
C {lab_pin.sym} -80 960 0 0 {name=l76 lab=VDDD}
T {static inverters shared by both sides} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1040 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1010 0 0 {name=l77 lab=TRIMB0}
C {lab_pin.sym} -120 1040 0 0 {name=l78 lab=TRIM0}
C {lab_pin.sym} -80 1070 0 0 {name=l79 lab=VSSD}
C {lab_pin.sym} -80 1040 0 0 {name=l80 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} -100 1140 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1110 0 0 {name=l81 lab=TRIMB1}
C {lab_pin.sym} -120 1140 0 0 {name=l82 lab=TRIM1}
C {lab_pin.sym} -80 1170 0 0 {name=l83 lab=VDDD}
C {lab_pin.sym} -80 1140 0 0 {name=l84 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 1220 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1190 0 0 {name=l85 lab=TRIMB1}
C {lab_pin.sym} -120 1220 0 0 {name=l86 lab=TRIM1}
C {lab_pin.sym} -80 1250 0 0 {name=l87 lab=VSSD}
C {lab_pin.sym} -80 1220 0 0 {name=l88 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} -100 1320 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1290 0 0 {name=l89 lab=TRIMB2}
C {lab_pin.sym} -120 1320 0 0 {name=l90 lab=TRIM2}
C {lab_pin.sym} -80 1350 0 0 {name=l91 lab=VDDD}
C {lab_pin.sym} -80 1320 0 0 {name=l92 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 1400 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1370 0 0 {name=l93 lab=TRIMB2}
C {lab_pin.sym} -120 1400 0 0 {name=l94 lab=TRIM2}
C {lab_pin.sym} -80 1430 0 0 {name=l95 lab=VSSD}
C {lab_pin.sym} -80 1400 0 0 {name=l96 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} -100 1500 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1470 0 0 {name=l97 lab=TRIMB3}
C {lab_pin.sym} -120 1500 0 0 {name=l98 lab=TRIM3}
C {lab_pin.sym} -80 1530 0 0 {name=l99 lab=VDDD}
C {lab_pin.sym} -80 1500 0 0 {name=l100 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 1580 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1550 0 0 {name=l101 lab=TRIMB3}
C {lab_pin.sym} -120 1580 0 0 {name=l102 lab=TRIM3}
C {lab_pin.sym} -80 1610 0 0 {name=l103 lab=VSSD}
C {lab_pin.sym} -80 1580 0 0 {name=l104 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} -100 1680 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1650 0 0 {name=l105 lab=TRIMB4}
C {lab_pin.sym} -120 1680 0 0 {name=l106 lab=TRIM4}
C {lab_pin.sym} -80 1710 0 0 {name=l107 lab=VDDD}
C {lab_pin.sym} -80 1680 0 0 {name=l108 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 1760 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1730 0 0 {name=l109 lab=TRIMB4}
C {lab_pin.sym} -120 1760 0 0 {name=l110 lab=TRIM4}
C {lab_pin.sym} -80 1790 0 0 {name=l111 lab=VSSD}
C {lab_pin.sym} -80 1760 0 0 {name=l112 lab=VSSD}
T {P divider} 1360 -300 0 0 0.3 0.3 {}
T {----------------------------------------} 1360 -275 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=l113 lab=DIVP}
C {lab_pin.sym} 1380 -240 0 0 {name=l114 lab=P1}
C {lab_pin.sym} 1420 -210 0 0 {name=l115 lab=VSSA}
C {lab_pin.sym} 1420 -240 0 0 {name=l116 lab=VSSA}
T {divider reset to VSSA, so a full-code step stays below VDDA; nfet only, off for any step} 1860 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 0 {name=l117 lab=CPLP}
C {lab_pin.sym} 1380 -80 0 0 {name=l118 lab=P1}
C {lab_pin.sym} 1420 -50 0 0 {name=l119 lab=VCMI}
C {lab_pin.sym} 1420 -80 0 0 {name=l120 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 0 {name=l121 lab=CPLP}
C {lab_pin.sym} 1780 -80 0 0 {name=l122 lab=P1B}
C {lab_pin.sym} 1820 -50 0 0 {name=l123 lab=VCMI}
C {lab_pin.sym} 1820 -80 0 0 {name=l124 lab=VDDA}
T {coupling plate to VCMI, minimum size for least injection} 1860 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l125 lab=CPLP}
C {lab_pin.sym} 1380 80 0 0 {name=l126 lab=P2}
C {lab_pin.sym} 1420 110 0 0 {name=l127 lab=SUMP}
C {lab_pin.sym} 1420 80 0 0 {name=l128 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 80 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 0 {name=l129 lab=CPLP}
C {lab_pin.sym} 1780 80 0 0 {name=l130 lab=P2B}
C {lab_pin.sym} 1820 110 0 0 {name=l131 lab=SUMP}
C {lab_pin.sym} 1820 80 0 0 {name=l132 lab=VDDA}
T {coupling plate onto the summing node, minimum size for least injection} 1860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -240 0 0 {name=CPCPL model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -270 0 0 {name=l133 lab=CPLP}
C {lab_pin.sym} 2800 -210 0 0 {name=l134 lab=DIVP}
T {13.0 fF coupling, sets the 0.7 mV step with the divider} 2840 -250 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 1360 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l135 lab=UPP0}
C {lab_pin.sym} 1380 300 0 0 {name=l136 lab=TRIMB0}
C {lab_pin.sym} 1420 330 0 0 {name=l137 lab=VREFP}
C {lab_pin.sym} 1420 300 0 0 {name=l138 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l139 lab=BOTP0}
C {lab_pin.sym} 1380 380 0 0 {name=l140 lab=ENPB}
C {lab_pin.sym} 1420 410 0 0 {name=l141 lab=UPP0}
C {lab_pin.sym} 1420 380 0 0 {name=l142 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l143 lab=BOTP0}
C {lab_pin.sym} 1780 300 0 0 {name=l144 lab=TRIMB0}
C {lab_pin.sym} 1820 330 0 0 {name=l145 lab=VREFN}
C {lab_pin.sym} 1820 300 0 0 {name=l146 lab=VREFN}
T {NOR driver on the references, a few ns into 16 units, far inside phase 2} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l147 lab=BOTP0}
C {lab_pin.sym} 1780 380 0 0 {name=l148 lab=ENPB}
C {lab_pin.sym} 1820 410 0 0 {name=l149 lab=VREFN}
C {lab_pin.sym} 1820 380 0 0 {name=l150 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CP0_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l151 lab=DIVP}
C {lab_pin.sym} 2800 330 0 0 {name=l152 lab=BOTP0}
T {9.2 fF unit} 2840 290 0 0 0.2 0.2 {}
T {bit 1: 2 units} 1360 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l153 lab=UPP1}
C {lab_pin.sym} 1380 600 0 0 {name=l154 lab=TRIMB1}
C {lab_pin.sym} 1420 630 0 0 {name=l155 lab=VREFP}
C {lab_pin.sym} 1420 600 0 0 {name=l156 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 680 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 650 0 0 {name=l157 lab=BOTP1}
C {lab_pin.sym} 1380 680 0 0 {name=l158 lab=ENPB}
C {lab_pin.sym} 1420 710 0 0 {name=l159 lab=UPP1}
C {lab_pin.sym} 1420 680 0 0 {name=l160 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l161 lab=BOTP1}
C {lab_pin.sym} 1780 600 0 0 {name=l162 lab=TRIMB1}
C {lab_pin.sym} 1820 630 0 0 {name=l163 lab=VREFN}
C {lab_pin.sym} 1820 600 0 0 {name=l164 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 650 0 0 {name=l165 lab=BOTP1}
C {lab_pin.sym} 1780 680 0 0 {name=l166 lab=ENPB}
C {lab_pin.sym} 1820 710 0 0 {name=l167 lab=VREFN}
C {lab_pin.sym} 1820 680 0 0 {name=l168 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CP1_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l169 lab=DIVP}
C {lab_pin.sym} 2800 630 0 0 {name=l170 lab=BOTP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2890 600 0 0 {name=CP1_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2890 570 0 0 {name=l171 lab=DIVP}
C {lab_pin.sym} 2890 630 0 0 {name=l172 lab=BOTP1}
T {bit 2: 4 units} 1360 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l173 lab=UPP2}
C {lab_pin.sym} 1380 900 0 0 {name=l174 lab=TRIMB2}
C {lab_pin.sym} 1420 930 0 0 {name=l175 lab=VREFP}
C {lab_pin.sym} 1420 900 0 0 {name=l176 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 980 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 950 0 0 {name=l177 lab=BOTP2}
C {lab_pin.sym} 1380 980 0 0 {name=l178 lab=ENPB}
C {lab_pin.sym} 1420 1010 0 0 {name=l179 lab=UPP2}
C {lab_pin.sym} 1420 980 0 0 {name=l180 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l181 lab=BOTP2}
C {lab_pin.sym} 1780 900 0 0 {name=l182 lab=TRIMB2}
C {lab_pin.sym} 1820 930 0 0 {name=l183 lab=VREFN}
C {lab_pin.sym} 1820 900 0 0 {name=l184 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 950 0 0 {name=l185 lab=BOTP2}
C {lab_pin.sym} 1780 980 0 0 {name=l186 lab=ENPB}
C {lab_pin.sym} 1820 1010 0 0 {name=l187 lab=VREFN}
C {lab_pin.sym} 1820 980 0 0 {name=l188 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CP2_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l189 lab=DIVP}
C {lab_pin.sym} 2800 930 0 0 {name=l190 lab=BOTP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2890 900 0 0 {name=CP2_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2890 870 0 0 {name=l191 lab=DIVP}
C {lab_pin.sym} 2890 930 0 0 {name=l192 lab=BOTP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 900 0 0 {name=CP2_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2980 870 0 0 {name=l193 lab=DIVP}
C {lab_pin.sym} 2980 930 0 0 {name=l194 lab=BOTP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3070 900 0 0 {name=CP2_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3070 870 0 0 {name=l195 lab=DIVP}
C {lab_pin.sym} 3070 930 0 0 {name=l196 lab=BOTP2}
T {bit 3: 8 units} 1360 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l197 lab=UPP3}
C {lab_pin.sym} 1380 1200 0 0 {name=l198 lab=TRIMB3}
C {lab_pin.sym} 1420 1230 0 0 {name=l199 lab=VREFP}
C {lab_pin.sym} 1420 1200 0 0 {name=l200 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1280 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l201 lab=BOTP3}
C {lab_pin.sym} 1380 1280 0 0 {name=l202 lab=ENPB}
C {lab_pin.sym} 1420 1310 0 0 {name=l203 lab=UPP3}
C {lab_pin.sym} 1420 1280 0 0 {name=l204 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l205 lab=BOTP3}
C {lab_pin.sym} 1780 1200 0 0 {name=l206 lab=TRIMB3}
C {lab_pin.sym} 1820 1230 0 0 {name=l207 lab=VREFN}
C {lab_pin.sym} 1820 1200 0 0 {name=l208 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l209 lab=BOTP3}
C {lab_pin.sym} 1780 1280 0 0 {name=l210 lab=ENPB}
C {lab_pin.sym} 1820 1310 0 0 {name=l211 lab=VREFN}
C {lab_pin.sym} 1820 1280 0 0 {name=l212 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1200 0 0 {name=CP3_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l213 lab=DIVP}
C {lab_pin.sym} 2800 1230 0 0 {name=l214 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2890 1200 0 0 {name=CP3_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2890 1170 0 0 {name=l215 lab=DIVP}
C {lab_pin.sym} 2890 1230 0 0 {name=l216 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 1200 0 0 {name=CP3_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2980 1170 0 0 {name=l217 lab=DIVP}
C {lab_pin.sym} 2980 1230 0 0 {name=l218 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3070 1200 0 0 {name=CP3_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3070 1170 0 0 {name=l219 lab=DIVP}
C {lab_pin.sym} 3070 1230 0 0 {name=l220 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1200 0 0 {name=CP3_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3160 1170 0 0 {name=l221 lab=DIVP}
C {lab_pin.sym} 3160 1230 0 0 {name=l222 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 1200 0 0 {name=CP3_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 1170 0 0 {name=l223 lab=DIVP}
C {lab_pin.sym} 3250 1230 0 0 {name=l224 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1200 0 0 {name=CP3_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3340 1170 0 0 {name=l225 lab=DIVP}
C {lab_pin.sym} 3340 1230 0 0 {name=l226 lab=BOTP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3430 1200 0 0 {name=CP3_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3430 1170 0 0 {name=l227 lab=DIVP}
C {lab_pin.sym} 3430 1230 0 0 {name=l228 lab=BOTP3}
T {bit 4: 16 units} 1360 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l229 lab=UPP4}
C {lab_pin.sym} 1380 1500 0 0 {name=l230 lab=TRIMB4}
C {lab_pin.sym} 1420 1530 0 0 {name=l231 lab=VREFP}
C {lab_pin.sym} 1420 1500 0 0 {name=l232 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1580 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1550 0 0 {name=l233 lab=BOTP4}
C {lab_pin.sym} 1380 1580 0 0 {name=l234 lab=ENPB}
C {lab_pin.sym} 1420 1610 0 0 {name=l235 lab=UPP4}
C {lab_pin.sym} 1420 1580 0 0 {name=l236 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l237 lab=BOTP4}
C {lab_pin.sym} 1780 1500 0 0 {name=l238 lab=TRIMB4}
C {lab_pin.sym} 1820 1530 0 0 {name=l239 lab=VREFN}
C {lab_pin.sym} 1820 1500 0 0 {name=l240 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1580 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1550 0 0 {name=l241 lab=BOTP4}
C {lab_pin.sym} 1780 1580 0 0 {name=l242 lab=ENPB}
C {lab_pin.sym} 1820 1610 0 0 {name=l243 lab=VREFN}
C {lab_pin.sym} 1820 1580 0 0 {name=l244 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1500 0 0 {name=CP4_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l245 lab=DIVP}
C {lab_pin.sym} 2800 1530 0 0 {name=l246 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2890 1500 0 0 {name=CP4_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2890 1470 0 0 {name=l247 lab=DIVP}
C {lab_pin.sym} 2890 1530 0 0 {name=l248 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 1500 0 0 {name=CP4_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2980 1470 0 0 {name=l249 lab=DIVP}
C {lab_pin.sym} 2980 1530 0 0 {name=l250 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3070 1500 0 0 {name=CP4_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3070 1470 0 0 {name=l251 lab=DIVP}
C {lab_pin.sym} 3070 1530 0 0 {name=l252 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1500 0 0 {name=CP4_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3160 1470 0 0 {name=l253 lab=DIVP}
C {lab_pin.sym} 3160 1530 0 0 {name=l254 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 1500 0 0 {name=CP4_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 1470 0 0 {name=l255 lab=DIVP}
C {lab_pin.sym} 3250 1530 0 0 {name=l256 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1500 0 0 {name=CP4_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3340 1470 0 0 {name=l257 lab=DIVP}
C {lab_pin.sym} 3340 1530 0 0 {name=l258 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3430 1500 0 0 {name=CP4_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3430 1470 0 0 {name=l259 lab=DIVP}
C {lab_pin.sym} 3430 1530 0 0 {name=l260 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1580 0 0 {name=CP4_8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1550 0 0 {name=l261 lab=DIVP}
C {lab_pin.sym} 2800 1610 0 0 {name=l262 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2890 1580 0 0 {name=CP4_9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2890 1550 0 0 {name=l263 lab=DIVP}
C {lab_pin.sym} 2890 1610 0 0 {name=l264 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 1580 0 0 {name=CP4_10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2980 1550 0 0 {name=l265 lab=DIVP}
C {lab_pin.sym} 2980 1610 0 0 {name=l266 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3070 1580 0 0 {name=CP4_11 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3070 1550 0 0 {name=l267 lab=DIVP}
C {lab_pin.sym} 3070 1610 0 0 {name=l268 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 1580 0 0 {name=CP4_12 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3160 1550 0 0 {name=l269 lab=DIVP}
C {lab_pin.sym} 3160 1610 0 0 {name=l270 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 1580 0 0 {name=CP4_13 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3250 1550 0 0 {name=l271 lab=DIVP}
C {lab_pin.sym} 3250 1610 0 0 {name=l272 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1580 0 0 {name=CP4_14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3340 1550 0 0 {name=l273 lab=DIVP}
C {lab_pin.sym} 3340 1610 0 0 {name=l274 lab=BOTP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3430 1580 0 0 {name=CP4_15 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3430 1550 0 0 {name=l275 lab=DIVP}
C {lab_pin.sym} 3430 1610 0 0 {name=l276 lab=BOTP4}
T {N divider} 3960 -300 0 0 0.3 0.3 {}
T {----------------------------------------} 3960 -275 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -240 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -270 0 0 {name=l277 lab=DIVN}
C {lab_pin.sym} 3980 -240 0 0 {name=l278 lab=P1}
C {lab_pin.sym} 4020 -210 0 0 {name=l279 lab=VSSA}
C {lab_pin.sym} 4020 -240 0 0 {name=l280 lab=VSSA}
T {divider reset to VSSA, so a full-code step stays below VDDA; nfet only, off for any step} 4460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -80 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -110 0 0 {name=l281 lab=CPLN}
C {lab_pin.sym} 3980 -80 0 0 {name=l282 lab=P1}
C {lab_pin.sym} 4020 -50 0 0 {name=l283 lab=VCMI}
C {lab_pin.sym} 4020 -80 0 0 {name=l284 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -80 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -110 0 0 {name=l285 lab=CPLN}
C {lab_pin.sym} 4380 -80 0 0 {name=l286 lab=P1B}
C {lab_pin.sym} 4420 -50 0 0 {name=l287 lab=VCMI}
C {lab_pin.sym} 4420 -80 0 0 {name=l288 lab=VDDA}
T {coupling plate to VCMI, minimum size for least injection} 4460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 50 0 0 {name=l289 lab=CPLN}
C {lab_pin.sym} 3980 80 0 0 {name=l290 lab=P2}
C {lab_pin.sym} 4020 110 0 0 {name=l291 lab=SUMN}
C {lab_pin.sym} 4020 80 0 0 {name=l292 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 80 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 50 0 0 {name=l293 lab=CPLN}
C {lab_pin.sym} 4380 80 0 0 {name=l294 lab=P2B}
C {lab_pin.sym} 4420 110 0 0 {name=l295 lab=SUMN}
C {lab_pin.sym} 4420 80 0 0 {name=l296 lab=VDDA}
T {coupling plate onto the summing node, minimum size for least injection} 4460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 -240 0 0 {name=CNCPL model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 -270 0 0 {name=l297 lab=CPLN}
C {lab_pin.sym} 5400 -210 0 0 {name=l298 lab=DIVN}
T {13.0 fF coupling, sets the 0.7 mV step with the divider} 5440 -250 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 3960 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l299 lab=UPN0}
C {lab_pin.sym} 3980 300 0 0 {name=l300 lab=TRIMB0}
C {lab_pin.sym} 4020 330 0 0 {name=l301 lab=VREFP}
C {lab_pin.sym} 4020 300 0 0 {name=l302 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 4000 380 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 350 0 0 {name=l303 lab=BOTN0}
C {lab_pin.sym} 3980 380 0 0 {name=l304 lab=ENNB}
C {lab_pin.sym} 4020 410 0 0 {name=l305 lab=UPN0}
C {lab_pin.sym} 4020 380 0 0 {name=l306 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l307 lab=BOTN0}
C {lab_pin.sym} 4380 300 0 0 {name=l308 lab=TRIMB0}
C {lab_pin.sym} 4420 330 0 0 {name=l309 lab=VREFN}
C {lab_pin.sym} 4420 300 0 0 {name=l310 lab=VREFN}
T {NOR driver on the references, a few ns into 16 units, far inside phase 2} 4460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 380 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 350 0 0 {name=l311 lab=BOTN0}
C {lab_pin.sym} 4380 380 0 0 {name=l312 lab=ENNB}
C {lab_pin.sym} 4420 410 0 0 {name=l313 lab=VREFN}
C {lab_pin.sym} 4420 380 0 0 {name=l314 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 300 0 0 {name=CN0_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 270 0 0 {name=l315 lab=DIVN}
C {lab_pin.sym} 5400 330 0 0 {name=l316 lab=BOTN0}
T {9.2 fF unit} 5440 290 0 0 0.2 0.2 {}
T {bit 1: 2 units} 3960 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 0 {name=l317 lab=UPN1}
C {lab_pin.sym} 3980 600 0 0 {name=l318 lab=TRIMB1}
C {lab_pin.sym} 4020 630 0 0 {name=l319 lab=VREFP}
C {lab_pin.sym} 4020 600 0 0 {name=l320 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 4000 680 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 650 0 0 {name=l321 lab=BOTN1}
C {lab_pin.sym} 3980 680 0 0 {name=l322 lab=ENNB}
C {lab_pin.sym} 4020 710 0 0 {name=l323 lab=UPN1}
C {lab_pin.sym} 4020 680 0 0 {name=l324 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l325 lab=BOTN1}
C {lab_pin.sym} 4380 600 0 0 {name=l326 lab=TRIMB1}
C {lab_pin.sym} 4420 630 0 0 {name=l327 lab=VREFN}
C {lab_pin.sym} 4420 600 0 0 {name=l328 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 4400 680 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 650 0 0 {name=l329 lab=BOTN1}
C {lab_pin.sym} 4380 680 0 0 {name=l330 lab=ENNB}
C {lab_pin.sym} 4420 710 0 0 {name=l331 lab=VREFN}
C {lab_pin.sym} 4420 680 0 0 {name=l332 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 600 0 0 {name=CN1_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 570 0 0 {name=l333 lab=DIVN}
C {lab_pin.sym} 5400 630 0 0 {name=l334 lab=BOTN1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5490 600 0 0 {name=CN1_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5490 570 0 0 {name=l335 lab=DIVN}
C {lab_pin.sym} 5490 630 0 0 {name=l336 lab=BOTN1}
T {bit 2: 4 units} 3960 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 870 0 0 {name=l337 lab=UPN2}
C {lab_pin.sym} 3980 900 0 0 {name=l338 lab=TRIMB2}
C {lab_pin.sym} 4020 930 0 0 {name=l339 lab=VREFP}
C {lab_pin.sym} 4020 900 0 0 {name=l340 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 4000 980 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 950 0 0 {name=l341 lab=BOTN2}
C {lab_pin.sym} 3980 980 0 0 {name=l342 lab=ENNB}
C {lab_pin.sym} 4020 1010 0 0 {name=l343 lab=UPN2}
C {lab_pin.sym} 4020 980 0 0 {name=l344 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 870 0 0 {name=l345 lab=BOTN2}
C {lab_pin.sym} 4380 900 0 0 {name=l346 lab=TRIMB2}
C {lab_pin.sym} 4420 930 0 0 {name=l347 lab=VREFN}
C {lab_pin.sym} 4420 900 0 0 {name=l348 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 4400 980 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 950 0 0 {name=l349 lab=BOTN2}
C {lab_pin.sym} 4380 980 0 0 {name=l350 lab=ENNB}
C {lab_pin.sym} 4420 1010 0 0 {name=l351 lab=VREFN}
C {lab_pin.sym} 4420 980 0 0 {name=l352 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 900 0 0 {name=CN2_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 870 0 0 {name=l353 lab=DIVN}
C {lab_pin.sym} 5400 930 0 0 {name=l354 lab=BOTN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5490 900 0 0 {name=CN2_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5490 870 0 0 {name=l355 lab=DIVN}
C {lab_pin.sym} 5490 930 0 0 {name=l356 lab=BOTN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5580 900 0 0 {name=CN2_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5580 870 0 0 {name=l357 lab=DIVN}
C {lab_pin.sym} 5580 930 0 0 {name=l358 lab=BOTN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5670 900 0 0 {name=CN2_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5670 870 0 0 {name=l359 lab=DIVN}
C {lab_pin.sym} 5670 930 0 0 {name=l360 lab=BOTN2}
T {bit 3: 8 units} 3960 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 0 {name=l361 lab=UPN3}
C {lab_pin.sym} 3980 1200 0 0 {name=l362 lab=TRIMB3}
C {lab_pin.sym} 4020 1230 0 0 {name=l363 lab=VREFP}
C {lab_pin.sym} 4020 1200 0 0 {name=l364 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1280 0 0 {name=M72 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1250 0 0 {name=l365 lab=BOTN3}
C {lab_pin.sym} 3980 1280 0 0 {name=l366 lab=ENNB}
C {lab_pin.sym} 4020 1310 0 0 {name=l367 lab=UPN3}
C {lab_pin.sym} 4020 1280 0 0 {name=l368 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 0 {name=l369 lab=BOTN3}
C {lab_pin.sym} 4380 1200 0 0 {name=l370 lab=TRIMB3}
C {lab_pin.sym} 4420 1230 0 0 {name=l371 lab=VREFN}
C {lab_pin.sym} 4420 1200 0 0 {name=l372 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1280 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1250 0 0 {name=l373 lab=BOTN3}
C {lab_pin.sym} 4380 1280 0 0 {name=l374 lab=ENNB}
C {lab_pin.sym} 4420 1310 0 0 {name=l375 lab=VREFN}
C {lab_pin.sym} 4420 1280 0 0 {name=l376 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1200 0 0 {name=CN3_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1170 0 0 {name=l377 lab=DIVN}
C {lab_pin.sym} 5400 1230 0 0 {name=l378 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5490 1200 0 0 {name=CN3_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5490 1170 0 0 {name=l379 lab=DIVN}
C {lab_pin.sym} 5490 1230 0 0 {name=l380 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5580 1200 0 0 {name=CN3_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5580 1170 0 0 {name=l381 lab=DIVN}
C {lab_pin.sym} 5580 1230 0 0 {name=l382 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5670 1200 0 0 {name=CN3_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5670 1170 0 0 {name=l383 lab=DIVN}
C {lab_pin.sym} 5670 1230 0 0 {name=l384 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 1200 0 0 {name=CN3_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5760 1170 0 0 {name=l385 lab=DIVN}
C {lab_pin.sym} 5760 1230 0 0 {name=l386 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5850 1200 0 0 {name=CN3_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5850 1170 0 0 {name=l387 lab=DIVN}
C {lab_pin.sym} 5850 1230 0 0 {name=l388 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5940 1200 0 0 {name=CN3_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5940 1170 0 0 {name=l389 lab=DIVN}
C {lab_pin.sym} 5940 1230 0 0 {name=l390 lab=BOTN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6030 1200 0 0 {name=CN3_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 6030 1170 0 0 {name=l391 lab=DIVN}
C {lab_pin.sym} 6030 1230 0 0 {name=l392 lab=BOTN3}
T {bit 4: 16 units} 3960 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1500 0 0 {name=M75 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1470 0 0 {name=l393 lab=UPN4}
C {lab_pin.sym} 3980 1500 0 0 {name=l394 lab=TRIMB4}
C {lab_pin.sym} 4020 1530 0 0 {name=l395 lab=VREFP}
C {lab_pin.sym} 4020 1500 0 0 {name=l396 lab=VREFP}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1580 0 0 {name=M76 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1550 0 0 {name=l397 lab=BOTN4}
C {lab_pin.sym} 3980 1580 0 0 {name=l398 lab=ENNB}
C {lab_pin.sym} 4020 1610 0 0 {name=l399 lab=UPN4}
C {lab_pin.sym} 4020 1580 0 0 {name=l400 lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1500 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1470 0 0 {name=l401 lab=BOTN4}
C {lab_pin.sym} 4380 1500 0 0 {name=l402 lab=TRIMB4}
C {lab_pin.sym} 4420 1530 0 0 {name=l403 lab=VREFN}
C {lab_pin.sym} 4420 1500 0 0 {name=l404 lab=VREFN}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1580 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1550 0 0 {name=l405 lab=BOTN4}
C {lab_pin.sym} 4380 1580 0 0 {name=l406 lab=ENNB}
C {lab_pin.sym} 4420 1610 0 0 {name=l407 lab=VREFN}
C {lab_pin.sym} 4420 1580 0 0 {name=l408 lab=VREFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1500 0 0 {name=CN4_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1470 0 0 {name=l409 lab=DIVN}
C {lab_pin.sym} 5400 1530 0 0 {name=l410 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5490 1500 0 0 {name=CN4_1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5490 1470 0 0 {name=l411 lab=DIVN}
C {lab_pin.sym} 5490 1530 0 0 {name=l412 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5580 1500 0 0 {name=CN4_2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5580 1470 0 0 {name=l413 lab=DIVN}
C {lab_pin.sym} 5580 1530 0 0 {name=l414 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5670 1500 0 0 {name=CN4_3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5670 1470 0 0 {name=l415 lab=DIVN}
C {lab_pin.sym} 5670 1530 0 0 {name=l416 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 1500 0 0 {name=CN4_4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5760 1470 0 0 {name=l417 lab=DIVN}
C {lab_pin.sym} 5760 1530 0 0 {name=l418 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5850 1500 0 0 {name=CN4_5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5850 1470 0 0 {name=l419 lab=DIVN}
C {lab_pin.sym} 5850 1530 0 0 {name=l420 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5940 1500 0 0 {name=CN4_6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5940 1470 0 0 {name=l421 lab=DIVN}
C {lab_pin.sym} 5940 1530 0 0 {name=l422 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6030 1500 0 0 {name=CN4_7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 6030 1470 0 0 {name=l423 lab=DIVN}
C {lab_pin.sym} 6030 1530 0 0 {name=l424 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1580 0 0 {name=CN4_8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1550 0 0 {name=l425 lab=DIVN}
C {lab_pin.sym} 5400 1610 0 0 {name=l426 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5490 1580 0 0 {name=CN4_9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5490 1550 0 0 {name=l427 lab=DIVN}
C {lab_pin.sym} 5490 1610 0 0 {name=l428 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5580 1580 0 0 {name=CN4_10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5580 1550 0 0 {name=l429 lab=DIVN}
C {lab_pin.sym} 5580 1610 0 0 {name=l430 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5670 1580 0 0 {name=CN4_11 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5670 1550 0 0 {name=l431 lab=DIVN}
C {lab_pin.sym} 5670 1610 0 0 {name=l432 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5760 1580 0 0 {name=CN4_12 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5760 1550 0 0 {name=l433 lab=DIVN}
C {lab_pin.sym} 5760 1610 0 0 {name=l434 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5850 1580 0 0 {name=CN4_13 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5850 1550 0 0 {name=l435 lab=DIVN}
C {lab_pin.sym} 5850 1610 0 0 {name=l436 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5940 1580 0 0 {name=CN4_14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5940 1550 0 0 {name=l437 lab=DIVN}
C {lab_pin.sym} 5940 1610 0 0 {name=l438 lab=BOTN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6030 1580 0 0 {name=CN4_15 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 6030 1550 0 0 {name=l439 lab=DIVN}
C {lab_pin.sym} 6030 1610 0 0 {name=l440 lab=BOTN4}
