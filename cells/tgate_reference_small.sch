v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_reference_small.sch  regular-Vt reference switch for Cf2} -200 -260 0 0 0.4 0.4 {}
T {----------------------------------------------------------------} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VSS}
T {regular Vt with full gate drive at VREFN, 0.76 kohm at ss_cold against 0.88 kohm low Vt} 180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=M2 L=0.2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 120 90 0 0 {name=l7 lab=B}
C {lab_pin.sym} 120 60 0 0 {name=l8 lab=VDD}
T {0.2 um long, since at 0.15 um an off device leaks 99 nA across the rails at ff_hot. 2.2 kohm at VREFP at ss_cold against 2.5 kohm low Vt} 180 50 0 0 0.2 0.2 {}
