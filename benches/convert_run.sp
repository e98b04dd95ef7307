* convert_run  one run of a whole-modulator conversion
* ----------------------------------------------------------------------------
* convert_runs.tcl copies this deck into the run folder and fills in every
* field between at signs. int1 comes from @NETLIST@, extracted from its layout
* unless signoff runs the schematic. The sequencer's flip-flops and their
* logic run event-driven in Icarus (d_cosim), and its clock gates and output
* cells stay kit transistors.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/whole_circuit.spice
.include @SEQUENCER@

* ---------------------------------------------------------------- stimulus
* EN rises at 0.3 us and DVALID in clock cycle 22. The run ends 12 ns after
* the rising edge that completes cycle 22 + @RECORD@, so @RECORD@ cycles from
* DVALID pair a bit with an input.
Ven   en_source 0 pwl(0 0 300n 0 301n {vdd})
Vsrcp srcp 0 @SOURCE_P@
Vsrcn srcn 0 @SOURCE_N@

* ---------------------------------------------------------------- run
* The d_cosim bridges make ngspice lower trtol to 1 unless xtrtol is set,
* which doubles the timepoints. Gear stays, because the trapezoidal rule rang
* on DOUT at a truncation-error factor of 15 and gave another bitstream at 7.
* Gear at 10 keeps DVALID's cycle and the kit-cell run's bits for about 100
* cycles at tt, and 15 does not.
.control
save v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
set xtrtol=10
let stop = 20n + (23 + @RECORD@)*312.5n + 12n
tran 5n $&stop
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(clk) v(dout) v(dvalid) v(vrefp) v(srcp) v(srcn)
.endc

.end
