* ----------------------------------------------------------------------------
* int2.spice  second integrator with its feedback DAC and OTA2
* ----------------------------------------------------------------------------
* Capacitors are 50 fF units: Cs2 5, Ci2 10, Cf2 1, so a2 = 1/2 and f2 = 1/10.

* ---------------------------------------------------------------- network
.subckt int2_network VDDA VSSA V1P V1N VREFP VREFN VCMI VCMO
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ SUMP SUMN V2P V2N

* P path: Cs2 samples V1P
XinP   V1P BOTSP P1D P1DB VDDA VSSA tgate_small
XcmsP  TOPSP VCMI P1 P1B VDDA VSSA tgate_small
XsumsP TOPSP SUMP P2 P2B VDDA VSSA tgate_small
XCsP_01 TOPSP BOTSP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsP_02 TOPSP BOTSP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsP_03 TOPSP BOTSP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsP_04 TOPSP BOTSP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsP_05 TOPSP BOTSP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* P path: Cf2 feedback DAC
XrefpP BOTFP VREFP DAC1 DAC1B VDDA VSSA tgate_reference_small
XrefnP BOTFP VREFN DAC0 DAC0B VDDA VSSA tgate_reference_small
XcmfP  TOPFP VCMI P1 P1B VDDA VSSA tgate_small
XsumfP TOPFP SUMP P2 P2B VDDA VSSA tgate_small
XCfP_01 TOPFP BOTFP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* P path: Ci2
XCiP_01 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_02 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_03 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_04 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_05 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_06 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_07 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_08 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_09 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiP_10 SUMP V2P sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* N path: Cs2 samples V1N
XinN   V1N BOTSN P1D P1DB VDDA VSSA tgate_small
XcmsN  TOPSN VCMI P1 P1B VDDA VSSA tgate_small
XsumsN TOPSN SUMN P2 P2B VDDA VSSA tgate_small
XCsN_01 TOPSN BOTSN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsN_02 TOPSN BOTSN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsN_03 TOPSN BOTSN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsN_04 TOPSN BOTSN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsN_05 TOPSN BOTSN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* N path: Cf2 feedback DAC
XrefpN BOTFN VREFP DAC0 DAC0B VDDA VSSA tgate_reference_small
XrefnN BOTFN VREFN DAC1 DAC1B VDDA VSSA tgate_reference_small
XcmfN  TOPFN VCMI P1 P1B VDDA VSSA tgate_small
XsumfN TOPFN SUMN P2 P2B VDDA VSSA tgate_small
XCfN_01 TOPFN BOTFN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* N path: Ci2
XCiN_01 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_02 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_03 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_04 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_05 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_06 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_07 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_08 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_09 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCiN_10 SUMN V2N sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* bottom plates shorted across the pair: Cs2 in phase 2, Cf2 in phase 1
Xshorts BOTSP BOTSN P2D P2DB VDDA VSSA tgate_small
Xshortf BOTFP BOTFN P1D P1DB VDDA VSSA tgate_small

* Each shorted pair is also switched to VCMO. A short alone leaves the common
* mode of the pair floating, and nothing then sets the OTA2 input common mode
* once the reset opens.
* Cs2 pair in phase 2
XcmsbP BOTSP VCMO P2D P2DB VDDA VSSA tgate_small
XcmsbN BOTSN VCMO P2D P2DB VDDA VSSA tgate_small
* Cf2 pair in phase 1
XcmfbP BOTFP VCMO P1D P1DB VDDA VSSA tgate_small
XcmfbN BOTFN VCMO P1D P1DB VDDA VSSA tgate_small

* differential reset
Xrstp SUMP VCMI SUMRST SUMRSTB VDDA VSSA tgate_small
Xrstn SUMN VCMI SUMRST SUMRSTB VDDA VSSA tgate_small
Xrsto V2P V2N RST RSTB VDDA VSSA tgate_small

* Power-up clamp to VSSA. Ci is a tenth of the int1 Ci, so 1/0.15.
XMclampp SUMP CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMclampn SUMN CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire loads
Cwsump SUMP VSSA 20f
Cwsumn SUMN VSSA 20f
Cwv2p  V2P VSSA 30f
Cwv2n  V2N VSSA 30f
.ends int2_network

* ---------------------------------------------------------------- integrator
.subckt int2 VDDA VSSA V1P V1N VREFP VREFN VCMI VCMO VBP VCP VCN VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB V2P V2N
Xnetwork VDDA VSSA V1P V1N VREFP VREFN VCMI VCMO
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DAC1 DAC1B DAC0 DAC0B RST RSTB CLAMP SUMRST SUMRSTB
+ SUMP SUMN V2P V2N int2_network

* p summing node on the inverting input, so V2P rises with V1P
Xota VDDA VSSA SUMN SUMP V2P V2N V2P V2N VBP VCP VCN VBN VCMO P1 P1B P2 P2B RST RSTB ota2
.ends int2
