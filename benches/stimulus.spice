* ----------------------------------------------------------------------------
* stimulus.spice  bench clock driver and bias reference
* ----------------------------------------------------------------------------

* Clock: 1 ns source edges through two kit inverters
.subckt clock_driver OUT VDD VSS
Vsource raw VSS pulse(0 {vdd} {clock_delay} 1n 1n {period/2 - 1n} {period})
Xfirst  raw   VSS VSS VDD VDD drive sky130_fd_sc_hd__inv_1
Xsecond drive VSS VSS VDD VDD OUT   sky130_fd_sc_hd__inv_2
.ends clock_driver

* Bias reference: 5 uA mirrored by a PMOS pair on the analog supply
.subckt ibias_source OUT VDD VSS
Ireference diode VSS 5u
XMdiode  diode diode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoutput OUT   diode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ibias_source

* Breakpoints at the clock source edges for the first 25 cycles: four a
* source edge, 0.5 ns apart, from 0.25 ns before it starts. The kit
* flip-flops hold about 2 fC on their internal nodes, below the default
* charge tolerance, so only the rest of the circuit limits the step at their
* clock edges. While the clock generator is held nothing else moves there,
* and at 5 ns steps the counter skipped and repeated counts.
.subckt clock_edge_marks VSS
Vmarks marks VSS pulse(0 1 {clock_delay - 0.25n} 0.5n 0.5n 0.5n {period/2} 50)
Rmarks marks VSS 1meg
.ends clock_edge_marks
