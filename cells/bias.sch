v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  bias lines, common modes and power-down} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=PD}
C {ipin.sym} -200 0 0 0 {name=p5 lab=PDB}
C {opin.sym} -200 40 0 0 {name=p6 lab=VBP}
C {opin.sym} -200 80 0 0 {name=p7 lab=VCP}
C {opin.sym} -200 120 0 0 {name=p8 lab=VCN}
C {opin.sym} -200 160 0 0 {name=p9 lab=VBN}
C {opin.sym} -200 200 0 0 {name=p10 lab=VCMI}
C {opin.sym} -200 240 0 0 {name=p11 lab=VCMO}
T {reference input} 200 -300 0 0 0.3 0.3 {}
T {------------------------------------------} 200 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 -160 0 0 {name=l2 lab=PDB}
C {lab_pin.sym} 220 -130 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 220 -160 0 0 {name=l4 lab=VSSA}
T {series switch, opens the pin in power-down so the reference stops} 270 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 180 20 0 0 {name=l6 lab=VCN}
C {lab_pin.sym} 220 50 0 0 {name=l7 lab=XBN}
C {lab_pin.sym} 220 20 0 0 {name=l8 lab=VSSA}
T {cascode at the OTA cascode density, 5 uA} 270 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=2 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=XBN}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VSSA}
T {wide-swing diode at the OTA sink density, 1.25 uA/um at L=2} 270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=M4 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 180 380 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 220 410 0 0 {name=l15 lab=VCN}
C {lab_pin.sym} 220 380 0 0 {name=l16 lab=VSSA}
T {start-up: lifts VCN from the pin while VCN is low, off once running} 270 370 0 0 0.2 0.2 {}
T {VBP and VCP} 900 -300 0 0 0.3 0.3 {}
T {------------------------------------------} 900 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -160 0 0 {name=M5 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 880 -160 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 920 -130 0 0 {name=l19 lab=XBP}
C {lab_pin.sym} 920 -160 0 0 {name=l20 lab=VDDA}
T {2.5 uA at the OTA source density, 0.5 uA/um at L=2} 970 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 20 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -10 0 0 {name=l21 lab=XBP}
C {lab_pin.sym} 880 20 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 920 50 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 920 20 0 0 {name=l24 lab=VDDA}
T {OTA cascode density, VBP taken at its drain (wide swing)} 970 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=XS1}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=VSSA}
T {cascode of the 2.5 uA sink} 970 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 350 0 0 {name=l29 lab=XS1}
C {lab_pin.sym} 880 380 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 920 410 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 920 380 0 0 {name=l32 lab=VSSA}
T {half the reference, 2.5 uA} 970 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M9 L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 880 600 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 920 630 0 0 {name=l35 lab=VCP}
C {lab_pin.sym} 920 600 0 0 {name=l36 lab=VDDA}
T {long diode, leaves 0.28 to 0.39 V across the OTA sources} 970 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M10 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l37 lab=VCP}
C {lab_pin.sym} 880 780 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 920 810 0 0 {name=l39 lab=XS2}
C {lab_pin.sym} 920 780 0 0 {name=l40 lab=VSSA}
T {cascode of the 1.25 uA sink} 970 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=M11 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l41 lab=XS2}
C {lab_pin.sym} 880 960 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 920 990 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 920 960 0 0 {name=l44 lab=VSSA}
T {quarter of the reference, 1.25 uA} 970 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1140 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1110 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} 880 1140 0 0 {name=l202 lab=PDB}
C {lab_pin.sym} 920 1170 0 0 {name=l203 lab=XSU}
C {lab_pin.sym} 920 1140 0 0 {name=l204 lab=VSSA}
T {opens the start-up path in power-down, when the pin floats high} 970 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l205 lab=XSU}
C {lab_pin.sym} 880 1320 0 0 {name=l206 lab=IBIAS}
C {lab_pin.sym} 920 1350 0 0 {name=l207 lab=VCN}
C {lab_pin.sym} 920 1320 0 0 {name=l208 lab=VSSA}
T {start-up: while no current flows the pin stands near VDDA and this} 970 1310 0 0 0.2 0.2 {}
T {follower lifts VCN, which turns on every branch. Running, the pin} 970 1330 0 0 0.2 0.2 {}
T {sits 0.4 V below VCN and the follower is off.} 970 1350 0 0 0.2 0.2 {}
T {VCN} 1600 -300 0 0 0.3 0.3 {}
T {------------------------------------------} 1600 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -160 0 0 {name=M12 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1580 -160 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1620 -130 0 0 {name=l47 lab=XS3}
C {lab_pin.sym} 1620 -160 0 0 {name=l48 lab=VDDA}
T {1.25 uA source} 1670 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 20 0 0 {name=M13 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 0 {name=l49 lab=XS3}
C {lab_pin.sym} 1580 20 0 0 {name=l50 lab=VCP}
C {lab_pin.sym} 1620 50 0 0 {name=l51 lab=VCN}
C {lab_pin.sym} 1620 20 0 0 {name=l52 lab=VDDA}
T {cascode at the OTA cascode density} 1670 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M14 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=VCN}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=VSSA}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=VSSA}
T {long diode, holds the fold nodes 0.3 to 0.36 V up} 1670 190 0 0 0.2 0.2 {}
T {common-mode references} 2300 -300 0 0 0.3 0.3 {}
T {------------------------------------------} 2300 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -190 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 2280 -160 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 2320 -130 0 0 {name=l59 lab=RTOP}
C {lab_pin.sym} 2320 -160 0 0 {name=l60 lab=VDDA}
T {opens the divider in power-down} 2370 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 20 0 0 {name=R1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -10 0 0 {name=l61 lab=RTOP}
C {lab_pin.sym} 2300 50 0 0 {name=l62 lab=RA}
C {lab_pin.sym} 2280 20 0 0 {name=l63 lab=VSSA}
T {six equal segments, 370 kohm in all, 4.9 uA at tt} 2370 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 160 0 0 {name=R2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 130 0 0 {name=l64 lab=RA}
C {lab_pin.sym} 2300 190 0 0 {name=l65 lab=RB}
C {lab_pin.sym} 2280 160 0 0 {name=l66 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 300 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 270 0 0 {name=l67 lab=RB}
C {lab_pin.sym} 2300 330 0 0 {name=l68 lab=VCMO}
C {lab_pin.sym} 2280 300 0 0 {name=l69 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 440 0 0 {name=R4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 410 0 0 {name=l70 lab=VCMO}
C {lab_pin.sym} 2300 470 0 0 {name=l71 lab=VCMI}
C {lab_pin.sym} 2280 440 0 0 {name=l72 lab=VSSA}
T {VCMO at 1/2 of VDDA} 2370 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 580 0 0 {name=R5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 550 0 0 {name=l73 lab=VCMI}
C {lab_pin.sym} 2300 610 0 0 {name=l74 lab=RC}
C {lab_pin.sym} 2280 580 0 0 {name=l75 lab=VSSA}
T {VCMI at 1/3 of VDDA} 2370 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 720 0 0 {name=R6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 690 0 0 {name=l76 lab=RC}
C {lab_pin.sym} 2300 750 0 0 {name=l77 lab=VSSA}
C {lab_pin.sym} 2280 720 0 0 {name=l78 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 900 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 870 0 0 {name=l79 lab=VCMI}
C {lab_pin.sym} 2300 930 0 0 {name=l80 lab=VSSA}
T {VCMI reservoir, 1 pF} 2370 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1040 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1010 0 0 {name=l81 lab=VCMI}
C {lab_pin.sym} 2300 1070 0 0 {name=l82 lab=VSSA}
T {VCMI reservoir, 1 pF} 2370 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1180 0 0 {name=C3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1150 0 0 {name=l83 lab=VCMO}
C {lab_pin.sym} 2300 1210 0 0 {name=l84 lab=VSSA}
T {VCMO reservoir, 1 pF} 2370 1170 0 0 0.2 0.2 {}
T {power-down clamps} 1600 600 0 0 0.3 0.3 {}
T {------------------------------------------} 1600 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 740 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 710 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 1580 740 0 0 {name=l86 lab=PDB}
C {lab_pin.sym} 1620 770 0 0 {name=l87 lab=VBP}
C {lab_pin.sym} 1620 740 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 910 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 880 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 1580 910 0 0 {name=l90 lab=PDB}
C {lab_pin.sym} 1620 940 0 0 {name=l91 lab=VCP}
C {lab_pin.sym} 1620 910 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1080 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 1580 1080 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 1620 1110 0 0 {name=l95 lab=VSSA}
C {lab_pin.sym} 1620 1080 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 0 {name=l97 lab=VCN}
C {lab_pin.sym} 1580 1250 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 1620 1280 0 0 {name=l99 lab=VSSA}
C {lab_pin.sym} 1620 1250 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1420 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1390 0 0 {name=l101 lab=VCMI}
C {lab_pin.sym} 1580 1420 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 1620 1450 0 0 {name=l103 lab=VSSA}
C {lab_pin.sym} 1620 1420 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1590 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1560 0 0 {name=l105 lab=VCMO}
C {lab_pin.sym} 1580 1590 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 1620 1620 0 0 {name=l107 lab=VSSA}
C {lab_pin.sym} 1620 1590 0 0 {name=l108 lab=VSSA}
T {clamps hold every line at its off rail in power-down, minimum size} 1970 730 0 0 0.2 0.2 {}
C {ipin.sym} -200 280 0 0 {name=p12 lab=RST}
C {ipin.sym} -200 320 0 0 {name=p13 lab=RSTB}
T {wake-up string} 2800 -300 0 0 0.3 0.3 {}
T {------------------------------------------} 2800 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -190 0 0 {name=l301 lab=VDDA}
C {lab_pin.sym} 2780 -160 0 0 {name=l302 lab=PD}
C {lab_pin.sym} 2820 -130 0 0 {name=l303 lab=WTOP1}
C {lab_pin.sym} 2820 -160 0 0 {name=l304 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 20 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -10 0 0 {name=l305 lab=WTOP1}
C {lab_pin.sym} 2780 20 0 0 {name=l306 lab=RSTB}
C {lab_pin.sym} 2820 50 0 0 {name=l307 lab=WTOP}
C {lab_pin.sym} 2820 20 0 0 {name=l308 lab=VDDA}
T {on from EN to DVALID, 20 kohm onto VCMI} 2870 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 200 0 0 {name=R7 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 0 {name=l309 lab=WTOP}
C {lab_pin.sym} 2800 230 0 0 {name=l310 lab=WMID}
C {lab_pin.sym} 2780 200 0 0 {name=l311 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 380 0 0 {name=R8 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 350 0 0 {name=l312 lab=WMID}
C {lab_pin.sym} 2800 410 0 0 {name=l313 lab=VCMI}
C {lab_pin.sym} 2780 380 0 0 {name=l314 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 560 0 0 {name=R9 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 530 0 0 {name=l315 lab=VCMI}
C {lab_pin.sym} 2800 590 0 0 {name=l316 lab=WBOT}
C {lab_pin.sym} 2780 560 0 0 {name=l317 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 740 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 710 0 0 {name=l318 lab=WBOT}
C {lab_pin.sym} 2780 740 0 0 {name=l319 lab=RST}
C {lab_pin.sym} 2820 770 0 0 {name=l320 lab=WBOT1}
C {lab_pin.sym} 2820 740 0 0 {name=l321 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 920 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 890 0 0 {name=l322 lab=WBOT1}
C {lab_pin.sym} 2780 920 0 0 {name=l323 lab=PDB}
C {lab_pin.sym} 2820 950 0 0 {name=l324 lab=VSSA}
C {lab_pin.sym} 2820 920 0 0 {name=l325 lab=VSSA}
