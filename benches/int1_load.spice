* ----------------------------------------------------------------------------
* int1_load.spice  next-stage load of the first integrator
* ----------------------------------------------------------------------------
* Needs adder.spice. Cs2 of 5 units samples v1 through the switches of int2,
* and the adder's C_A follows v1 while C_B sees v2 at VCMO.

.subckt int1_load VDDA VSSA V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB

* ---------------------------------------------------------------- second integrator input
* OTA2 is left out to save time, so both top-plate switches go to VCMI,
* where its virtual ground sits.
Xsample_p  V1P   bot2p P1D P1DB VDDA VSSA tgate_small
Xsample_n  V1N   bot2n P1D P1DB VDDA VSSA tgate_small
Xshort     bot2p bot2n P2D P2DB VDDA VSSA tgate_small
Xbottom_p  bot2p VCMO  P2D P2DB VDDA VSSA tgate_small
Xbottom_n  bot2n VCMO  P2D P2DB VDDA VSSA tgate_small
Xtop1_p    top2p VCMI  P1  P1B  VDDA VSSA tgate_small
Xtop1_n    top2n VCMI  P1  P1B  VDDA VSSA tgate_small
Xtop2_p    top2p VCMI  P2  P2B  VDDA VSSA tgate_small
Xtop2_n    top2n VCMI  P2  P2B  VDDA VSSA tgate_small
XCs2p_1 top2p bot2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2p_2 top2p bot2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2p_3 top2p bot2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2p_4 top2p bot2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2p_5 top2p bot2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2n_1 top2n bot2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2n_2 top2n bot2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2n_3 top2n bot2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2n_4 top2n bot2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCs2n_5 top2n bot2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* ---------------------------------------------------------------- adder
Xadder VDDA VSSA V1P V1N VCMO VCMO VCMO P1 P1B P1D P1DB P2D P2DB qp qn adder
.ends int1_load
