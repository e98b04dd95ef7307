* ----------------------------------------------------------------------------
* trim_fixture.spice  open-loop first integrator for offset and trim
* ----------------------------------------------------------------------------
* Needs int1 (from signoff), adder.spice, wire_loads.spice, stimulus.spice and
* int1_load.spice, and the parameters vdd, period and clock_delay. The
* source nodes drive kit inverters, so each pin is the complement of its
* source.

.subckt trim_fixture RESET_SOURCE TRIM_SOURCE0 TRIM_SOURCE1 TRIM_SOURCE2
+ TRIM_SOURCE3 TRIM_SOURCE4 TRIM_SOURCE5 V1P V1N

* ---------------------------------------------------------------- supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0

* ---------------------------------------------------------------- input shorted at mid-rail
Vmid  mid   0   {vdd/2}
Rinp  mid   inp 1k
Rinn  mid   inn 1k

* ---------------------------------------------------------------- bias and clock
Xreference ibias vdda vssa ibias_source
Xbias   vdda vssa ibias vssd vddd vbp vcp vcn vbn vcmi vcmo vssd vddd bias
Xclock  ck vddd vssd clock_driver
Xclkgen vddd vssd ck p1 p1b p1d p1db p2 p2b p2d p2db clkgen

* ---------------------------------------------------------------- alternating bit
* S_B and R_B fall in turn for most of phase 1, as the comparator's outputs
* would, so the DAC bit alternates and 32 cycles hold 16 of each.
Vset   set_source   0 pulse(0 {vdd} {clock_delay + 2n} 1n 1n {period/2 - 6n} {2*period})
Vclear clear_source 0 pulse(0 {vdd} {clock_delay + period + 2n} 1n 1n {period/2 - 6n} {2*period})
Xset   set_source   vssd vssd vddd vddd s_b sky130_fd_sc_hd__inv_1
Xclear clear_source vssd vssd vddd vddd r_b sky130_fd_sc_hd__inv_1
Xlatch vddd vssd s_b r_b p1 p1b p2d p2db vddd dout dac1 dac1b dac0 dac0b srlatch

* ---------------------------------------------------------------- reset and trim pins
Xreset  RESET_SOURCE vssd vssd vddd vddd rst  sky130_fd_sc_hd__inv_1
Xresetb rst          vssd vssd vddd vddd rstb sky130_fd_sc_hd__inv_1
Xtrim0 TRIM_SOURCE0 vssd vssd vddd vddd trim0 sky130_fd_sc_hd__inv_1
Xtrim1 TRIM_SOURCE1 vssd vssd vddd vddd trim1 sky130_fd_sc_hd__inv_1
Xtrim2 TRIM_SOURCE2 vssd vssd vddd vddd trim2 sky130_fd_sc_hd__inv_1
Xtrim3 TRIM_SOURCE3 vssd vssd vddd vddd trim3 sky130_fd_sc_hd__inv_1
Xtrim4 TRIM_SOURCE4 vssd vssd vddd vddd trim4 sky130_fd_sc_hd__inv_1
Xtrim5 TRIM_SOURCE5 vssd vssd vddd vddd trim5 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- first integrator
* power-up clamp off, summing-node reset with rst
Xint1 vdda vssa vddd vssd inp inn vrefp vrefn vcmi vcmo vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dac1 dac1b dac0 dac0b rst rstb vssd rst rstb
+ trim0 trim1 trim2 trim3 trim4 trim5 V1P V1N int1

* ---------------------------------------------------------------- load and wires
Xload  vdda vssa V1P V1N vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db int1_load
Xwires vssa vssd p1 p1b p1d p1db p2 p2b p2d p2db dac1 dac1b dac0 dac0b vcmi vcmo wire_loads
.ends trim_fixture
