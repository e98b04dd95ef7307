.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.3 ps=3 w=1 l=0.15 mult=2 m=2
.ends
