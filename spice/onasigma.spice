* ----------------------------------------------------------------------------
* onasigma.spice  second-order delta-sigma modulator, top level
* ----------------------------------------------------------------------------

* int1 is a drawn cell, which signoff hands to every bench with the leaf
* cells, extracted from build/layout/int1.gds.
.include int2.spice
.include adder.spice
.include wire_loads.spice

.subckt onasigma VDDA VSSA VDDD VSSD VREFP VREFN IBIAS INP INN CLK EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT DVALID

* ---------------------------------------------------------------- control
* Each bench includes the sequencer netlist that it needs.
Xsequencer CLK EN GCLK PD PDB RST RSTB CLAMP SUMRST SUMRSTB DVALID VDDD VSSD sequencer
Xbias      VDDA VSSA IBIAS PD PDB VBP VCP VCN VBN VCMI VCMO RST RSTB bias
Xclkgen    VDDD VSSD GCLK P1 P1B P1D P1DB P2 P2B P2D P2DB clkgen

* ---------------------------------------------------------------- loop filter
Xint1 VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCMI VCMO VBP VCP VCN VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 V1P V1N int1
Xint2 VDDA VSSA V1P V1N VREFP VREFN VCMI VCMO VBP VCP VCN VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ V2P V2N int2
Xadder VDDA VSSA V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2D P2DB QP QN adder

* ---------------------------------------------------------------- quantizer
Xcomparator VDDD VSSD QP QN P2B DECP_B DECN_B comparator
Xsrlatch    VDDD VSSD DECP_B DECN_B P1 P1B P2D P2DB DVALID DOUT DAC1 DAC1B DAC0 DAC0B srlatch

* ---------------------------------------------------------------- estimated wire loads
Xwires VSSA VSSD P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B VCMI VCMO wire_loads
.ends onasigma
