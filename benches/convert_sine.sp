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
.control
save v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
tran 5n 207.5u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
.endc
