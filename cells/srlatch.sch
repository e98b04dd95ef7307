v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srlatch.sch  bit latch, DAC switch drive and DOUT buffer} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=S_B}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=R_B}
C {ipin.sym} -200 0 0 0 {name=p5 lab=P1}
C {ipin.sym} -200 40 0 0 {name=p6 lab=P1B}
C {ipin.sym} -200 80 0 0 {name=p7 lab=P2D}
C {ipin.sym} -200 120 0 0 {name=p8 lab=P2DB}
C {ipin.sym} -200 160 0 0 {name=p9 lab=VALID}
C {opin.sym} -200 200 0 0 {name=p10 lab=DOUT}
C {opin.sym} -200 240 0 0 {name=p11 lab=DAC1}
C {opin.sym} -200 280 0 0 {name=p12 lab=DAC1B}
C {opin.sym} -200 320 0 0 {name=p13 lab=DAC0}
C {opin.sym} -200 360 0 0 {name=p14 lab=DAC0B}
T {The comparator sets the SR latch as P2 falls. P2D falls next and turns the DAC} 140 -380 0 0 0.25 0.25 {}
T {lines off. The hold latch opens when P1 rises, so the new bit reaches DOUT} 140 -350 0 0 0.25 0.25 {}
T {then and the DAC lines only with the next P2D.} 140 -320 0 0 0.25 0.25 {}
T {NAND SR latch} 140 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 140 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MSETPA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=S_B}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=bit}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDDD}
T {minimum size, equal loads on both comparator outputs} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MSETPB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=bit_b}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=bit}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MSETNA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=bit}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=S_B}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=bit_stack}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSETNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=bit_stack}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=bit_b}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MRESETPA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=R_B}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=bit_b}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MRESETPB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} 180 460 0 0 {name=l22 lab=bit}
C {lab_pin.sym} 220 490 0 1 {name=l23 lab=bit_b}
C {lab_pin.sym} 220 460 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=MRESETNA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l25 lab=bit_b}
C {lab_pin.sym} 180 560 0 0 {name=l26 lab=R_B}
C {lab_pin.sym} 220 590 0 1 {name=l27 lab=bit_b_stack}
C {lab_pin.sym} 220 560 0 1 {name=l28 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MRESETNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l29 lab=bit_b_stack}
C {lab_pin.sym} 180 660 0 0 {name=l30 lab=bit}
C {lab_pin.sym} 220 690 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 220 660 0 1 {name=l32 lab=VSSD}
T {hold latch, open while P1 is high} 940 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 940 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPASSPD L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=bit}
C {lab_pin.sym} 1020 -70 0 1 {name=l35 lab=held_b_mpass_up}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 lab=VDDD}
T {passes the bit only in phase 1, after P2D has fallen} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPASSPC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=held_b_mpass_up}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=held_b}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MPASSNC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l41 lab=held_b}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=P1}
C {lab_pin.sym} 1020 130 0 1 {name=l43 lab=held_b_mpass_down}
C {lab_pin.sym} 1020 100 0 1 {name=l44 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MPASSND L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l45 lab=held_b_mpass_down}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=bit}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=VSSD}
C {lab_pin.sym} 1020 200 0 1 {name=l48 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 360 0 0 {name=MHELDP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 980 360 0 0 {name=l50 lab=held_b}
C {lab_pin.sym} 1020 390 0 1 {name=l51 lab=held}
C {lab_pin.sym} 1020 360 0 1 {name=l52 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MHELDN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l53 lab=held}
C {lab_pin.sym} 980 460 0 0 {name=l54 lab=held_b}
C {lab_pin.sym} 1020 490 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 1020 460 0 1 {name=l56 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 620 0 0 {name=MKEEPPD L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 980 620 0 0 {name=l58 lab=held}
C {lab_pin.sym} 1020 650 0 1 {name=l59 lab=held_b_mkeep_up}
C {lab_pin.sym} 1020 620 0 1 {name=l60 lab=VDDD}
T {keeper, static through phase 2} 1060 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MKEEPPC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l61 lab=held_b_mkeep_up}
C {lab_pin.sym} 980 720 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 1020 750 0 1 {name=l63 lab=held_b}
C {lab_pin.sym} 1020 720 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 820 0 0 {name=MKEEPNC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 790 0 1 {name=l65 lab=held_b}
C {lab_pin.sym} 980 820 0 0 {name=l66 lab=P1B}
C {lab_pin.sym} 1020 850 0 1 {name=l67 lab=held_b_mkeep_down}
C {lab_pin.sym} 1020 820 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=MKEEPND L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 890 0 1 {name=l69 lab=held_b_mkeep_down}
C {lab_pin.sym} 980 920 0 0 {name=l70 lab=held}
C {lab_pin.sym} 1020 950 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 1020 920 0 1 {name=l72 lab=VSSD}
T {DAC switch drive} 1740 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 1740 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MDAC1BPA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l74 lab=held}
C {lab_pin.sym} 1820 -70 0 1 {name=l75 lab=DAC1B}
C {lab_pin.sym} 1820 -100 0 1 {name=l76 lab=VDDD}
T {about 40 fF of tgate pfets and wire} 1860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDAC1BPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l77 lab=VDDD}
C {lab_pin.sym} 1780 0 0 0 {name=l78 lab=P2D}
C {lab_pin.sym} 1820 30 0 1 {name=l79 lab=DAC1B}
C {lab_pin.sym} 1820 0 0 1 {name=l80 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MDAC1BNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l81 lab=DAC1B}
C {lab_pin.sym} 1780 100 0 0 {name=l82 lab=held}
C {lab_pin.sym} 1820 130 0 1 {name=l83 lab=DAC1B_stack}
C {lab_pin.sym} 1820 100 0 1 {name=l84 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MDAC1BNB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l85 lab=DAC1B_stack}
C {lab_pin.sym} 1780 200 0 0 {name=l86 lab=P2D}
C {lab_pin.sym} 1820 230 0 1 {name=l87 lab=VSSD}
C {lab_pin.sym} 1820 200 0 1 {name=l88 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=MDAC1PA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l89 lab=VDDD}
C {lab_pin.sym} 1780 360 0 0 {name=l90 lab=held_b}
C {lab_pin.sym} 1820 390 0 1 {name=l91 lab=DAC1_stack}
C {lab_pin.sym} 1820 360 0 1 {name=l92 lab=VDDD}
T {about 30 fF of tgate nfets and wire} 1860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=MDAC1PB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l93 lab=DAC1_stack}
C {lab_pin.sym} 1780 460 0 0 {name=l94 lab=P2DB}
C {lab_pin.sym} 1820 490 0 1 {name=l95 lab=DAC1}
C {lab_pin.sym} 1820 460 0 1 {name=l96 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=MDAC1NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l97 lab=DAC1}
C {lab_pin.sym} 1780 560 0 0 {name=l98 lab=held_b}
C {lab_pin.sym} 1820 590 0 1 {name=l99 lab=VSSD}
C {lab_pin.sym} 1820 560 0 1 {name=l100 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MDAC1NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l101 lab=DAC1}
C {lab_pin.sym} 1780 660 0 0 {name=l102 lab=P2DB}
C {lab_pin.sym} 1820 690 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 1820 660 0 1 {name=l104 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 820 0 0 {name=MDAC0BPA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 790 0 1 {name=l105 lab=VDDD}
C {lab_pin.sym} 1780 820 0 0 {name=l106 lab=held_b}
C {lab_pin.sym} 1820 850 0 1 {name=l107 lab=DAC0B}
C {lab_pin.sym} 1820 820 0 1 {name=l108 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 920 0 0 {name=MDAC0BPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 890 0 1 {name=l109 lab=VDDD}
C {lab_pin.sym} 1780 920 0 0 {name=l110 lab=P2D}
C {lab_pin.sym} 1820 950 0 1 {name=l111 lab=DAC0B}
C {lab_pin.sym} 1820 920 0 1 {name=l112 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=MDAC0BNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l113 lab=DAC0B}
C {lab_pin.sym} 1780 1020 0 0 {name=l114 lab=held_b}
C {lab_pin.sym} 1820 1050 0 1 {name=l115 lab=DAC0B_stack}
C {lab_pin.sym} 1820 1020 0 1 {name=l116 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MDAC0BNB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l117 lab=DAC0B_stack}
C {lab_pin.sym} 1780 1120 0 0 {name=l118 lab=P2D}
C {lab_pin.sym} 1820 1150 0 1 {name=l119 lab=VSSD}
C {lab_pin.sym} 1820 1120 0 1 {name=l120 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1280 0 0 {name=MDAC0PA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 1780 1280 0 0 {name=l122 lab=held}
C {lab_pin.sym} 1820 1310 0 1 {name=l123 lab=DAC0_stack}
C {lab_pin.sym} 1820 1280 0 1 {name=l124 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1380 0 0 {name=MDAC0PB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 1 {name=l125 lab=DAC0_stack}
C {lab_pin.sym} 1780 1380 0 0 {name=l126 lab=P2DB}
C {lab_pin.sym} 1820 1410 0 1 {name=l127 lab=DAC0}
C {lab_pin.sym} 1820 1380 0 1 {name=l128 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1480 0 0 {name=MDAC0NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1450 0 1 {name=l129 lab=DAC0}
C {lab_pin.sym} 1780 1480 0 0 {name=l130 lab=held}
C {lab_pin.sym} 1820 1510 0 1 {name=l131 lab=VSSD}
C {lab_pin.sym} 1820 1480 0 1 {name=l132 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1580 0 0 {name=MDAC0NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1550 0 1 {name=l133 lab=DAC0}
C {lab_pin.sym} 1780 1580 0 0 {name=l134 lab=P2DB}
C {lab_pin.sym} 1820 1610 0 1 {name=l135 lab=VSSD}
C {lab_pin.sym} 1820 1580 0 1 {name=l136 lab=VSSD}
T {data output} 2540 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 2540 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MVALIDPA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l137 lab=VDDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l138 lab=held}
C {lab_pin.sym} 2620 -70 0 1 {name=l139 lab=dout_b}
C {lab_pin.sym} 2620 -100 0 1 {name=l140 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MVALIDPB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l141 lab=VDDD}
C {lab_pin.sym} 2580 0 0 0 {name=l142 lab=VALID}
C {lab_pin.sym} 2620 30 0 1 {name=l143 lab=dout_b}
C {lab_pin.sym} 2620 0 0 1 {name=l144 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MVALIDNA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l145 lab=dout_b}
C {lab_pin.sym} 2580 100 0 0 {name=l146 lab=held}
C {lab_pin.sym} 2620 130 0 1 {name=l147 lab=dout_b_stack}
C {lab_pin.sym} 2620 100 0 1 {name=l148 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MVALIDNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l149 lab=dout_b_stack}
C {lab_pin.sym} 2580 200 0 0 {name=l150 lab=VALID}
C {lab_pin.sym} 2620 230 0 1 {name=l151 lab=VSSD}
C {lab_pin.sym} 2620 200 0 1 {name=l152 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 360 0 0 {name=MDOUTP L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l153 lab=VDDD}
C {lab_pin.sym} 2580 360 0 0 {name=l154 lab=dout_b}
C {lab_pin.sym} 2620 390 0 1 {name=l155 lab=DOUT}
C {lab_pin.sym} 2620 360 0 1 {name=l156 lab=VDDD}
T {50 fF pin load} 2660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 460 0 0 {name=MDOUTN L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 430 0 1 {name=l157 lab=DOUT}
C {lab_pin.sym} 2580 460 0 0 {name=l158 lab=dout_b}
C {lab_pin.sym} 2620 490 0 1 {name=l159 lab=VSSD}
C {lab_pin.sym} 2620 460 0 1 {name=l160 lab=VSSD}
