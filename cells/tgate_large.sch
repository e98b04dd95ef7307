v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_large.sch  transmission gate for Cs1} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VSS}
T {low Vt, 0.6 kohm at mid-rail (1.5 kohm at ss_cold), under 2 kohm for Cs1} 180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 60 0 0 {name=M2 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 120 90 0 0 {name=l7 lab=B}
C {lab_pin.sym} 120 60 0 0 {name=l8 lab=VDD}
T {low Vt at minimum length, carries VREFP and inputs near the upper rail} 180 50 0 0 0.2 0.2 {}
