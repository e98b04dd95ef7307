* ----------------------------------------------------------------------------
* int1.spice  first integrator with trim DAC and OTA1
* ----------------------------------------------------------------------------
* MIM top plates (first node) face the summing nodes, bottom plates the driven nodes.
* The cell is drawn (layout/int1.tcl), and its wiring comes from extraction.

* ---------------------------------------------------------------- network
.subckt int1_network VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SUMP SUMN V1P V1N

* P path: sampling switches
XinP   INP BOTP P1D P1DB VDDA VSSA tgate_large
XrefpP BOTP VREFP DAC1 DAC1B VDDA VSSA tgate_reference_large
XrefnP BOTP VREFN DAC0 DAC0B VDDA VSSA tgate_reference_large
XcmP   TOPP VCMI P1 P1B VDDA VSSA tgate_large
XsumP  TOPP SUMP P2 P2B VDDA VSSA tgate_large

* P path: Cs1, 4 units of 250 fF
XCsP_01 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsP_02 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsP_03 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsP_04 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* P path: Ci1, 20 units of 250 fF
XCiP_01 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_02 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_03 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_04 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_05 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_06 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_07 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_08 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_09 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_10 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_11 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_12 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_13 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_14 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_15 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_16 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_17 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_18 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_19 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiP_20 SUMP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* N path: sampling switches
XinN   INN BOTN P1D P1DB VDDA VSSA tgate_large
XrefpN BOTN VREFP DAC0 DAC0B VDDA VSSA tgate_reference_large
XrefnN BOTN VREFN DAC1 DAC1B VDDA VSSA tgate_reference_large
XcmN   TOPN VCMI P1 P1B VDDA VSSA tgate_large
XsumN  TOPN SUMN P2 P2B VDDA VSSA tgate_large

* N path: Cs1, 4 units of 250 fF
XCsN_01 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsN_02 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsN_03 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCsN_04 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* N path: Ci1, 20 units of 250 fF
XCiN_01 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_02 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_03 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_04 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_05 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_06 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_07 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_08 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_09 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_10 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_11 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_12 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_13 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_14 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_15 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_16 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_17 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_18 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_19 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCiN_20 SUMN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* differential reset
Xrstp SUMP VCMI SUMRST SUMRSTB VDDA VSSA tgate_small
Xrstn SUMN VCMI SUMRST SUMRSTB VDDA VSSA tgate_small
Xrsto V1P V1N RST RSTB VDDA VSSA tgate_small

* Power-up clamp to VSSA. While the bias starts, the OTA outputs slew by
* about 1.6 V and drive about 80 uA through each Ci, and with the phase clock
* running each reference step lands on the clamp. At 4/0.15 a step took the
* node to -0.08 V at ss_cold, so 8/0.15 (about 100 Ohm).
XMclampp SUMP CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1
XMclampn SUMN CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 mult=1 m=1

* trim DAC
Xtrim VDDA VSSA VDDD VSSD VREFP VREFN VCMI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ P1 P1B P2 P2B P2D SUMP SUMN trimdac

* Fixed load of 0.75 pF across the outputs, 1.5 pF a side to a differential
* step. It lowers the share of the reference step that reaches the summing
* nodes and holds them above -0.1 V at the worst step at ff_hot.
XCfix_1 V1P V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCfix_2 V1P V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCfix_3 V1P V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
.ends int1_network

* ---------------------------------------------------------------- integrator
.subckt int1 VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCMI VCMO VBP VCP VCN VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 V1P V1N
Xnetwork VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCMI
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SUMP SUMN V1P V1N int1_network

* p summing node on the inverting input, so V1P rises with INP
Xota VDDA VSSA SUMN SUMP V1P V1N V1P V1N VBP VCP VCN VBN VCMO P1 P1B P2 P2B RST RSTB ota1
.ends int1
