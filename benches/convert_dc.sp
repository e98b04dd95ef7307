* convert_dc  whole modulator at -0.5 and +0.5 of full scale
* ----------------------------------------------------------------------------

.include whole_circuit.spice

* The sequencer's flip-flops and their logic run event-driven in Icarus
* (d_cosim). Its clock gates and output cells stay kit transistors.
.include ../build/rtl/sequencer_cosim.spice

* ---------------------------------------------------------------- stimulus
* EN rises at 0.3 us and DVALID in clock cycle 22, which begins at 6.9 us.
* The input steps from -0.5 to +0.5 of full scale 33 ns before cycle 342
* begins, between two of the falling edges at which convert.tcl samples it.
* Each level then gives 64 settling and 256 measured cycles, and the run ends
* once cycle 662 is complete.
Ven  en_source 0 pwl(0 0 300n 0 301n {vdd})

.param step_time = 106.8625u
Vsrcp srcp 0 pwl(0 {0.5*vdd - 0.25*vdd} {step_time} {0.5*vdd - 0.25*vdd}
+                {step_time + 1n} {0.5*vdd + 0.25*vdd})
Vsrcn srcn 0 pwl(0 {0.5*vdd + 0.25*vdd} {step_time} {0.5*vdd + 0.25*vdd}
+                {step_time + 1n} {0.5*vdd - 0.25*vdd})

* ---------------------------------------------------------------- run
* The d_cosim bridges make ngspice lower trtol to 1 unless xtrtol is set,
* which doubles the timepoints. Gear stays, because the trapezoidal rule rang
* on DOUT at a truncation-error factor of 15 and gave another bitstream at 7.
* Gear at 10 keeps DVALID's cycle and the kit-cell run's bits for about 100
* cycles at tt, and 15 does not.
.control
save v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
set xtrtol=10
tran 5n 207.22u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
.endc
