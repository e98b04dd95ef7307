* ----------------------------------------------------------------------------
* whole_circuit.spice  modulator with bench supplies, clock and loads
* ----------------------------------------------------------------------------

.include ../spice/onasigma.spice
.include stimulus.spice

* Transient options
* Gear integration. The kit flip-flops have femtofarad nodes, and at a 5 ns
* step the trapezoidal rule rings on them and flips a master latch, so the
* sequencer loses or gains a count (at ff_hot even with chgtol=1e-16 and
* xmu=0.3). Gear does not ring. A truncation-error factor above the default
* brings the slips back, so it stays at 7. The conversion benches run the
* flip-flops in Icarus and set their own factor.
.options klu method=gear

.param period      = 312.5n
.param clock_delay = 20n

* ---------------------------------------------------------------- supplies
* Each pin has its own source, so its current can be measured.
Vdda    vdda   0  {vdd}
Vddd    vddd   0  {vdd}
Vrefp   vrefp  0  {vdd}
Vrefn   vrefn  0  0
Vssa    vssa   0  0
Vssd    vssd   0  0
Vbench  vbench 0  {vdd}

* ---------------------------------------------------------------- bias reference
* The mirror runs from its own copy of VDDA, so IBIAS is a pin current.
Vbiasref vbiasref   0     {vdd}
Xibias   ibias_meter vbiasref 0 ibias_source
Vibias   ibias_meter ibias 0

* ---------------------------------------------------------------- clock and enable
Xclock  clk vbench 0 clock_driver
Xenable en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- input
* srcp and srcn come from the deck, 1 kOhm per side
Rinp    srcp   inp  1k
Rinn    srcn   inn  1k

* ---------------------------------------------------------------- macro
* trim code 0
Xdut vdda vssa vddd vssd vrefp vrefn ibias inp inn clk en
+ 0 0 0 0 0 0 dout dvalid onasigma

* ---------------------------------------------------------------- output loads
Xdout_load   dout   0 0 vbench vbench dout_buffered   sky130_fd_sc_hd__buf_1
Xdvalid_load dvalid 0 0 vbench vbench dvalid_buffered sky130_fd_sc_hd__buf_1
Cdout_pin    dout_buffered   0 20f
Cdvalid_pin  dvalid_buffered 0 20f
