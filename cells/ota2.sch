v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch  quarter-scale folded-cascode OTA} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=INN}
C {opin.sym} -200 0 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 40 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -200 80 0 0 {name=p7 lab=SENSEP}
C {ipin.sym} -200 120 0 0 {name=p8 lab=SENSEN}
C {ipin.sym} -200 160 0 0 {name=p9 lab=VBP}
C {ipin.sym} -200 200 0 0 {name=p10 lab=VCP}
C {ipin.sym} -200 240 0 0 {name=p11 lab=VCN}
C {ipin.sym} -200 280 0 0 {name=p12 lab=VBN}
C {ipin.sym} -200 320 0 0 {name=p13 lab=VCMO}
C {ipin.sym} -200 360 0 0 {name=p14 lab=P1}
C {ipin.sym} -200 400 0 0 {name=p15 lab=P1B}
C {ipin.sym} -200 440 0 0 {name=p16 lab=P2}
C {ipin.sym} -200 480 0 0 {name=p17 lab=P2B}
C {ipin.sym} -200 520 0 0 {name=p18 lab=RST}
C {ipin.sym} -200 560 0 0 {name=p19 lab=RSTB}
T {input pair and tail} 200 -300 0 0 0.3 0.3 {}
T {------------------------------------------} 200 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=M1 L=2 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 180 -160 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -130 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 -160 0 0 {name=l4 lab=VDDA}
T {a quarter of OTA1, 15 uA} 270 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 20 0 0 {name=M2 L=1 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 20 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 50 0 0 {name=l7 lab=FN}
C {lab_pin.sym} 220 20 0 0 {name=l8 lab=TAIL}
T {same density and length as OTA1} 270 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 20 0 0 {name=M3 L=1 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -10 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 880 20 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 920 50 0 0 {name=l11 lab=FP}
C {lab_pin.sym} 920 20 0 0 {name=l12 lab=TAIL}
T {folded cascode} 200 200 0 0 0.3 0.3 {}
T {------------------------------------------} 200 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 340 0 0 {name=M4 L=2 W=15 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 180 340 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 220 370 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 220 340 0 0 {name=l16 lab=VDDA}
T {7.5 uA per branch} 270 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=M6 L=2 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l17 lab=XP}
C {lab_pin.sym} 180 520 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 220 550 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 220 520 0 0 {name=l20 lab=VDDA}
T {same density as OTA1} 270 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M8 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 180 700 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 220 730 0 0 {name=l23 lab=FP}
C {lab_pin.sym} 220 700 0 0 {name=l24 lab=VSSA}
T {same density as OTA1} 270 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M10 L=2 W=7.5 nf=2 mult=1 ad=1.0875 as=2.175 pd=8.08 ps=16.16 nrd=0.0387 nrs=0.0387 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l25 lab=FP}
C {lab_pin.sym} 180 880 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 220 910 0 0 {name=l27 lab=VSSA}
C {lab_pin.sym} 220 880 0 0 {name=l28 lab=VSSA}
T {two thirds of the OTA1 share, so CTRL keeps range} 270 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=M12 L=1 W=1.75 nf=1 mult=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.1657 nrs=0.1657 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l29 lab=FP}
C {lab_pin.sym} 180 1060 0 0 {name=l30 lab=CTRL}
C {lab_pin.sym} 220 1090 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 220 1060 0 0 {name=l32 lab=VSSA}
T {a quarter of OTA1, on CTRL} 270 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 340 0 0 {name=M5 L=2 W=15 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 880 340 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 920 370 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 920 340 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=M7 L=2 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 880 520 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 920 550 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 920 520 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M9 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 880 700 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 920 730 0 0 {name=l43 lab=FN}
C {lab_pin.sym} 920 700 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M11 L=2 W=7.5 nf=2 mult=1 ad=1.0875 as=2.175 pd=8.08 ps=16.16 nrd=0.0387 nrs=0.0387 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l45 lab=FN}
C {lab_pin.sym} 880 880 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 920 910 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 920 880 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1060 0 0 {name=M13 L=1 W=1.75 nf=1 mult=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.1657 nrs=0.1657 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l49 lab=FN}
C {lab_pin.sym} 880 1060 0 0 {name=l50 lab=CTRL}
C {lab_pin.sym} 920 1090 0 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 920 1060 0 0 {name=l52 lab=VSSA}
T {common-mode feedback} 200 1240 0 0 0.3 0.3 {}
T {------------------------------------------} 200 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1380 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1350 0 0 {name=l53 lab=CSP}
C {lab_pin.sym} 200 1410 0 0 {name=l54 lab=CCP}
T {main CMFB capacitor 47 fF, a quarter of OTA1} 270 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1380 0 0 {name=C2 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 0 {name=l55 lab=DSP}
C {lab_pin.sym} 520 1410 0 0 {name=l56 lab=DCP}
T {refresh capacitor 11 fF} 590 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1560 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l57 lab=SENSEP}
C {lab_pin.sym} 180 1560 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 220 1590 0 0 {name=l59 lab=CSP}
C {lab_pin.sym} 220 1560 0 0 {name=l60 lab=VSSA}
T {main capacitor on the output while not in reset} 270 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l61 lab=CSP}
C {lab_pin.sym} 500 1560 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 540 1590 0 0 {name=l63 lab=SENSEP}
C {lab_pin.sym} 540 1560 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1680 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l65 lab=SENSEP}
C {lab_pin.sym} 180 1680 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 220 1710 0 0 {name=l67 lab=CSP}
C {lab_pin.sym} 220 1680 0 0 {name=l68 lab=VSSA}
T {and in phase 1 of reset, ping-pong with the refresh capacitor} 270 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1680 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1650 0 0 {name=l69 lab=CSP}
C {lab_pin.sym} 500 1680 0 0 {name=l70 lab=P1B}
C {lab_pin.sym} 540 1710 0 0 {name=l71 lab=SENSEP}
C {lab_pin.sym} 540 1680 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1800 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l73 lab=CCP}
C {lab_pin.sym} 180 1800 0 0 {name=l74 lab=RSTB}
C {lab_pin.sym} 220 1830 0 0 {name=l75 lab=CTRL}
C {lab_pin.sym} 220 1800 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1800 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l77 lab=CTRL}
C {lab_pin.sym} 500 1800 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 540 1830 0 0 {name=l79 lab=CCP}
C {lab_pin.sym} 540 1800 0 0 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1920 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l81 lab=CCP}
C {lab_pin.sym} 180 1920 0 0 {name=l82 lab=P1}
C {lab_pin.sym} 220 1950 0 0 {name=l83 lab=CTRL}
C {lab_pin.sym} 220 1920 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1920 0 0 {name=M21 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l85 lab=CTRL}
C {lab_pin.sym} 500 1920 0 0 {name=l86 lab=P1B}
C {lab_pin.sym} 540 1950 0 0 {name=l87 lab=CCP}
C {lab_pin.sym} 540 1920 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2040 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2010 0 0 {name=l89 lab=CSP}
C {lab_pin.sym} 180 2040 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 220 2070 0 0 {name=l91 lab=MSP}
C {lab_pin.sym} 220 2040 0 0 {name=l92 lab=VSSA}
T {preset to VCMO and VBN in phase 2 of reset} 270 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2040 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2010 0 0 {name=l93 lab=MSP}
C {lab_pin.sym} 500 2040 0 0 {name=l94 lab=RSTB}
C {lab_pin.sym} 540 2070 0 0 {name=l95 lab=CSP}
C {lab_pin.sym} 540 2040 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2160 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l97 lab=MSP}
C {lab_pin.sym} 180 2160 0 0 {name=l98 lab=P2}
C {lab_pin.sym} 220 2190 0 0 {name=l99 lab=VCMO}
C {lab_pin.sym} 220 2160 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2160 0 0 {name=M25 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2130 0 0 {name=l101 lab=VCMO}
C {lab_pin.sym} 500 2160 0 0 {name=l102 lab=P2B}
C {lab_pin.sym} 540 2190 0 0 {name=l103 lab=MSP}
C {lab_pin.sym} 540 2160 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2280 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2250 0 0 {name=l105 lab=CCP}
C {lab_pin.sym} 180 2280 0 0 {name=l106 lab=RST}
C {lab_pin.sym} 220 2310 0 0 {name=l107 lab=MCP}
C {lab_pin.sym} 220 2280 0 0 {name=l108 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2280 0 0 {name=M27 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2250 0 0 {name=l109 lab=MCP}
C {lab_pin.sym} 500 2280 0 0 {name=l110 lab=RSTB}
C {lab_pin.sym} 540 2310 0 0 {name=l111 lab=CCP}
C {lab_pin.sym} 540 2280 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2400 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l113 lab=MCP}
C {lab_pin.sym} 180 2400 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 220 2430 0 0 {name=l115 lab=VBN}
C {lab_pin.sym} 220 2400 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2400 0 0 {name=M29 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 500 2400 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 540 2430 0 0 {name=l119 lab=MCP}
C {lab_pin.sym} 540 2400 0 0 {name=l120 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2520 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2490 0 0 {name=l121 lab=DSP}
C {lab_pin.sym} 180 2520 0 0 {name=l122 lab=P1}
C {lab_pin.sym} 220 2550 0 0 {name=l123 lab=VCMO}
C {lab_pin.sym} 220 2520 0 0 {name=l124 lab=VSSA}
T {refresh capacitor charged in phase 1} 270 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2520 0 0 {name=M31 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2490 0 0 {name=l125 lab=VCMO}
C {lab_pin.sym} 500 2520 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 540 2550 0 0 {name=l127 lab=DSP}
C {lab_pin.sym} 540 2520 0 0 {name=l128 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2640 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l129 lab=DCP}
C {lab_pin.sym} 180 2640 0 0 {name=l130 lab=P1}
C {lab_pin.sym} 220 2670 0 0 {name=l131 lab=VBN}
C {lab_pin.sym} 220 2640 0 0 {name=l132 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2640 0 0 {name=M33 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2610 0 0 {name=l133 lab=VBN}
C {lab_pin.sym} 500 2640 0 0 {name=l134 lab=P1B}
C {lab_pin.sym} 540 2670 0 0 {name=l135 lab=DCP}
C {lab_pin.sym} 540 2640 0 0 {name=l136 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2760 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2730 0 0 {name=l137 lab=DSP}
C {lab_pin.sym} 180 2760 0 0 {name=l138 lab=P2}
C {lab_pin.sym} 220 2790 0 0 {name=l139 lab=SENSEP}
C {lab_pin.sym} 220 2760 0 0 {name=l140 lab=VSSA}
T {and shared with the main one in phase 2} 270 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2760 0 0 {name=M35 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2730 0 0 {name=l141 lab=SENSEP}
C {lab_pin.sym} 500 2760 0 0 {name=l142 lab=P2B}
C {lab_pin.sym} 540 2790 0 0 {name=l143 lab=DSP}
C {lab_pin.sym} 540 2760 0 0 {name=l144 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2880 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l145 lab=DCP}
C {lab_pin.sym} 180 2880 0 0 {name=l146 lab=P2}
C {lab_pin.sym} 220 2910 0 0 {name=l147 lab=CTRL}
C {lab_pin.sym} 220 2880 0 0 {name=l148 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2880 0 0 {name=M37 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2850 0 0 {name=l149 lab=CTRL}
C {lab_pin.sym} 500 2880 0 0 {name=l150 lab=P2B}
C {lab_pin.sym} 540 2910 0 0 {name=l151 lab=DCP}
C {lab_pin.sym} 540 2880 0 0 {name=l152 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1380 0 0 {name=C3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1350 0 0 {name=l153 lab=CSN}
C {lab_pin.sym} 1600 1410 0 0 {name=l154 lab=CCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1380 0 0 {name=C4 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 0 {name=l155 lab=DSN}
C {lab_pin.sym} 1920 1410 0 0 {name=l156 lab=DCN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1560 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l157 lab=SENSEN}
C {lab_pin.sym} 1580 1560 0 0 {name=l158 lab=RSTB}
C {lab_pin.sym} 1620 1590 0 0 {name=l159 lab=CSN}
C {lab_pin.sym} 1620 1560 0 0 {name=l160 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1560 0 0 {name=M39 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 0 {name=l161 lab=CSN}
C {lab_pin.sym} 1900 1560 0 0 {name=l162 lab=RST}
C {lab_pin.sym} 1940 1590 0 0 {name=l163 lab=SENSEN}
C {lab_pin.sym} 1940 1560 0 0 {name=l164 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1680 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 0 {name=l165 lab=SENSEN}
C {lab_pin.sym} 1580 1680 0 0 {name=l166 lab=P1}
C {lab_pin.sym} 1620 1710 0 0 {name=l167 lab=CSN}
C {lab_pin.sym} 1620 1680 0 0 {name=l168 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1680 0 0 {name=M41 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=l169 lab=CSN}
C {lab_pin.sym} 1900 1680 0 0 {name=l170 lab=P1B}
C {lab_pin.sym} 1940 1710 0 0 {name=l171 lab=SENSEN}
C {lab_pin.sym} 1940 1680 0 0 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l173 lab=CCN}
C {lab_pin.sym} 1580 1800 0 0 {name=l174 lab=RSTB}
C {lab_pin.sym} 1620 1830 0 0 {name=l175 lab=CTRL}
C {lab_pin.sym} 1620 1800 0 0 {name=l176 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1800 0 0 {name=M43 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 0 {name=l177 lab=CTRL}
C {lab_pin.sym} 1900 1800 0 0 {name=l178 lab=RST}
C {lab_pin.sym} 1940 1830 0 0 {name=l179 lab=CCN}
C {lab_pin.sym} 1940 1800 0 0 {name=l180 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1920 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l181 lab=CCN}
C {lab_pin.sym} 1580 1920 0 0 {name=l182 lab=P1}
C {lab_pin.sym} 1620 1950 0 0 {name=l183 lab=CTRL}
C {lab_pin.sym} 1620 1920 0 0 {name=l184 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1920 0 0 {name=M45 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 0 {name=l185 lab=CTRL}
C {lab_pin.sym} 1900 1920 0 0 {name=l186 lab=P1B}
C {lab_pin.sym} 1940 1950 0 0 {name=l187 lab=CCN}
C {lab_pin.sym} 1940 1920 0 0 {name=l188 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2040 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2010 0 0 {name=l189 lab=CSN}
C {lab_pin.sym} 1580 2040 0 0 {name=l190 lab=RST}
C {lab_pin.sym} 1620 2070 0 0 {name=l191 lab=MSN}
C {lab_pin.sym} 1620 2040 0 0 {name=l192 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2040 0 0 {name=M47 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2010 0 0 {name=l193 lab=MSN}
C {lab_pin.sym} 1900 2040 0 0 {name=l194 lab=RSTB}
C {lab_pin.sym} 1940 2070 0 0 {name=l195 lab=CSN}
C {lab_pin.sym} 1940 2040 0 0 {name=l196 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2160 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l197 lab=MSN}
C {lab_pin.sym} 1580 2160 0 0 {name=l198 lab=P2}
C {lab_pin.sym} 1620 2190 0 0 {name=l199 lab=VCMO}
C {lab_pin.sym} 1620 2160 0 0 {name=l200 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2160 0 0 {name=M49 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2130 0 0 {name=l201 lab=VCMO}
C {lab_pin.sym} 1900 2160 0 0 {name=l202 lab=P2B}
C {lab_pin.sym} 1940 2190 0 0 {name=l203 lab=MSN}
C {lab_pin.sym} 1940 2160 0 0 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2280 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2250 0 0 {name=l205 lab=CCN}
C {lab_pin.sym} 1580 2280 0 0 {name=l206 lab=RST}
C {lab_pin.sym} 1620 2310 0 0 {name=l207 lab=MCN}
C {lab_pin.sym} 1620 2280 0 0 {name=l208 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2280 0 0 {name=M51 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2250 0 0 {name=l209 lab=MCN}
C {lab_pin.sym} 1900 2280 0 0 {name=l210 lab=RSTB}
C {lab_pin.sym} 1940 2310 0 0 {name=l211 lab=CCN}
C {lab_pin.sym} 1940 2280 0 0 {name=l212 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2400 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l213 lab=MCN}
C {lab_pin.sym} 1580 2400 0 0 {name=l214 lab=P2}
C {lab_pin.sym} 1620 2430 0 0 {name=l215 lab=VBN}
C {lab_pin.sym} 1620 2400 0 0 {name=l216 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2400 0 0 {name=M53 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 0 {name=l217 lab=VBN}
C {lab_pin.sym} 1900 2400 0 0 {name=l218 lab=P2B}
C {lab_pin.sym} 1940 2430 0 0 {name=l219 lab=MCN}
C {lab_pin.sym} 1940 2400 0 0 {name=l220 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2520 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2490 0 0 {name=l221 lab=DSN}
C {lab_pin.sym} 1580 2520 0 0 {name=l222 lab=P1}
C {lab_pin.sym} 1620 2550 0 0 {name=l223 lab=VCMO}
C {lab_pin.sym} 1620 2520 0 0 {name=l224 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2520 0 0 {name=M55 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2490 0 0 {name=l225 lab=VCMO}
C {lab_pin.sym} 1900 2520 0 0 {name=l226 lab=P1B}
C {lab_pin.sym} 1940 2550 0 0 {name=l227 lab=DSN}
C {lab_pin.sym} 1940 2520 0 0 {name=l228 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2640 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 0 {name=l229 lab=DCN}
C {lab_pin.sym} 1580 2640 0 0 {name=l230 lab=P1}
C {lab_pin.sym} 1620 2670 0 0 {name=l231 lab=VBN}
C {lab_pin.sym} 1620 2640 0 0 {name=l232 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2640 0 0 {name=M57 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2610 0 0 {name=l233 lab=VBN}
C {lab_pin.sym} 1900 2640 0 0 {name=l234 lab=P1B}
C {lab_pin.sym} 1940 2670 0 0 {name=l235 lab=DCN}
C {lab_pin.sym} 1940 2640 0 0 {name=l236 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2760 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 0 {name=l237 lab=DSN}
C {lab_pin.sym} 1580 2760 0 0 {name=l238 lab=P2}
C {lab_pin.sym} 1620 2790 0 0 {name=l239 lab=SENSEN}
C {lab_pin.sym} 1620 2760 0 0 {name=l240 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2760 0 0 {name=M59 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2730 0 0 {name=l241 lab=SENSEN}
C {lab_pin.sym} 1900 2760 0 0 {name=l242 lab=P2B}
C {lab_pin.sym} 1940 2790 0 0 {name=l243 lab=DSN}
C {lab_pin.sym} 1940 2760 0 0 {name=l244 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2880 0 0 {name=M60 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 0 {name=l245 lab=DCN}
C {lab_pin.sym} 1580 2880 0 0 {name=l246 lab=P2}
C {lab_pin.sym} 1620 2910 0 0 {name=l247 lab=CTRL}
C {lab_pin.sym} 1620 2880 0 0 {name=l248 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2880 0 0 {name=M61 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 2850 0 0 {name=l249 lab=CTRL}
C {lab_pin.sym} 1900 2880 0 0 {name=l250 lab=P2B}
C {lab_pin.sym} 1940 2910 0 0 {name=l251 lab=DCN}
C {lab_pin.sym} 1940 2880 0 0 {name=l252 lab=VDDA}
T {small lvt transmission gates for the small capacitors} 1670 1230 0 0 0.2 0.2 {}
