* convert_sine  whole modulator converting a 5 kHz sine at -6 dBFS
* ----------------------------------------------------------------------------

.include whole_circuit.spice

* The sequencer's flip-flops and their logic run event-driven in Icarus
* (d_cosim). Its clock gates and output cells stay kit transistors.
.include ../build/rtl/sequencer_cosim.spice

* ---------------------------------------------------------------- stimulus
* EN rises at 0.3 us and DVALID about 21 cycles later. The record then holds
* 640 cycles, one period of the sine.
Ven   en_source 0 pwl(0 0 300n 0 301n {vdd})
Vsrcp srcp 0 sin({vdd/2} {vdd/4} 5k)
Vsrcn srcn 0 sin({vdd/2} {-vdd/4} 5k)

* ---------------------------------------------------------------- run
* The d_cosim bridges make ngspice lower trtol to 1 unless xtrtol is set,
* which doubles the timepoints. Gear stays, because the trapezoidal rule rang
* on DOUT at a truncation-error factor of 15 and gave another bitstream at 7.
* Gear at 10 keeps DVALID's cycle and the kit-cell run's bits for about 100
* cycles at tt, and 15 does not.
.control
save v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
set xtrtol=10
tran 5n 207.5u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
.endc
