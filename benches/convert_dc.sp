* convert_dc  whole modulator at -0.5 and +0.5 of full scale
* ----------------------------------------------------------------------------

.include whole_circuit.spice

* The sequencer's flip-flops and their logic run event-driven in Icarus
* (d_cosim). Its clock gates and output cells stay kit transistors.
.include ../build/rtl/sequencer_cosim.spice

* ---------------------------------------------------------------- stimulus
* EN rises at 0.3 us. DVALID follows about 21 cycles later, and the input
* steps from -0.5 to +0.5 of full scale 340 cycles after EN.
Ven  en_source 0 pwl(0 0 300n 0 301n {vdd})

.param step_time = 106.55u
Vsrcp srcp 0 pwl(0 {0.5*vdd - 0.25*vdd} {step_time} {0.5*vdd - 0.25*vdd}
+                {step_time + 1n} {0.5*vdd + 0.25*vdd})
Vsrcn srcn 0 pwl(0 {0.5*vdd + 0.25*vdd} {step_time} {0.5*vdd + 0.25*vdd}
+                {step_time + 1n} {0.5*vdd - 0.25*vdd})

* ---------------------------------------------------------------- run
.control
save v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
tran 5n 207.2u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
.endc
