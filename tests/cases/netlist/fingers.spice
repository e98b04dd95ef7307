* three fingers, one turned, a dummy, a gate capacitor and wiring
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.2 ps=2 w=1 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1
+ w=1 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=2 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=5 ps=9 w=1 l=0.15
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1 ps=1 w=1 l=0.15
X6 A B sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 A G 1.5e-15
.ends
