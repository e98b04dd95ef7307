v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  dynamic regenerative latch comparator} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 0 0 0 {name=p5 lab=CLK}
C {opin.sym} -200 40 0 0 {name=p6 lab=DECP_B}
C {opin.sym} -200 80 0 0 {name=p7 lab=DECN_B}
T {CLK is P2B, so the decision is made as P2 falls. The bit latch passes it on} 140 -350 0 0 0.25 0.25 {}
T {only after P2D has fallen and opened the DAC switches, when P1 rises.} 140 -320 0 0 0.25 0.25 {}
T {input pair and tail} 140 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 140 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=VSSD}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSSD}
T {wider than each input device, so the tail adds little to the decision time} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSSD}
T {small enough to keep kickback onto 150 fF moderate} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MINN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=VSSD}
T {regenerative latch} 940 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 940 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MLATNP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l13 lab=latch_p}
C {lab_pin.sym} 980 -100 0 0 {name=l14 lab=latch_n}
C {lab_pin.sym} 1020 -70 0 1 {name=l15 lab=drain_p}
C {lab_pin.sym} 1020 -100 0 1 {name=l16 lab=VSSD}
T {cross-coupled pair} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MLATNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=latch_n}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=latch_p}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=drain_n}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MLATPP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} 1020 130 0 1 {name=l23 lab=latch_p}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MLATPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=latch_p}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=latch_n}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=VDDD}
T {precharge} 1740 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 1740 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPREP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 1820 -70 0 1 {name=l31 lab=latch_p}
C {lab_pin.sym} 1820 -100 0 1 {name=l32 lab=VDDD}
T {resets the latch high while CLK is low} 1860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPREN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=latch_n}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPREIP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l37 lab=VDDD}
C {lab_pin.sym} 1780 100 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 1820 130 0 1 {name=l39 lab=drain_p}
C {lab_pin.sym} 1820 100 0 1 {name=l40 lab=VDDD}
T {resets the pair drains too, so no decision is remembered} 1860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPREIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1820 230 0 1 {name=l43 lab=drain_n}
C {lab_pin.sym} 1820 200 0 1 {name=l44 lab=VDDD}
T {output buffers} 2540 -200 0 0 0.3 0.3 {}
T {----------------------------------------} 2540 -175 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MBUFP1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l46 lab=latch_p}
C {lab_pin.sym} 2620 -70 0 1 {name=l47 lab=buffer_p}
C {lab_pin.sym} 2620 -100 0 1 {name=l48 lab=VDDD}
T {both buffers start every decision in the same state, so the SR latch state cannot load one side more and leave hysteresis} 2660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MBUFP1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l49 lab=buffer_p}
C {lab_pin.sym} 2580 0 0 0 {name=l50 lab=latch_p}
C {lab_pin.sym} 2620 30 0 1 {name=l51 lab=VSSD}
C {lab_pin.sym} 2620 0 0 1 {name=l52 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 160 0 0 {name=MBUFP2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l53 lab=VDDD}
C {lab_pin.sym} 2580 160 0 0 {name=l54 lab=buffer_p}
C {lab_pin.sym} 2620 190 0 1 {name=l55 lab=DECP_B}
C {lab_pin.sym} 2620 160 0 1 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=MBUFP2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l57 lab=DECP_B}
C {lab_pin.sym} 2580 260 0 0 {name=l58 lab=buffer_p}
C {lab_pin.sym} 2620 290 0 1 {name=l59 lab=VSSD}
C {lab_pin.sym} 2620 260 0 1 {name=l60 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 420 0 0 {name=MBUFN1P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l61 lab=VDDD}
C {lab_pin.sym} 2580 420 0 0 {name=l62 lab=latch_n}
C {lab_pin.sym} 2620 450 0 1 {name=l63 lab=buffer_n}
C {lab_pin.sym} 2620 420 0 1 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=MBUFN1N L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l65 lab=buffer_n}
C {lab_pin.sym} 2580 520 0 0 {name=l66 lab=latch_n}
C {lab_pin.sym} 2620 550 0 1 {name=l67 lab=VSSD}
C {lab_pin.sym} 2620 520 0 1 {name=l68 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 680 0 0 {name=MBUFN2P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 650 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 2580 680 0 0 {name=l70 lab=buffer_n}
C {lab_pin.sym} 2620 710 0 1 {name=l71 lab=DECN_B}
C {lab_pin.sym} 2620 680 0 1 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 780 0 0 {name=MBUFN2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l73 lab=DECN_B}
C {lab_pin.sym} 2580 780 0 0 {name=l74 lab=buffer_n}
C {lab_pin.sym} 2620 810 0 1 {name=l75 lab=VSSD}
C {lab_pin.sym} 2620 780 0 1 {name=l76 lab=VSSD}
