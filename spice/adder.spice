* ----------------------------------------------------------------------------
* adder.spice  passive adder at the comparator input
* ----------------------------------------------------------------------------
* C_A (one 50 fF unit) carries v1 and C_B (two units) carries v2, so k = 1/2.

.subckt adder VDDA VSSA V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2D P2DB QP QN

* P side
XtopP  QP VCMO P1 P1B VDDA VSSA tgate_small
Xa1P   BOTAP VCMO P1D P1DB VDDA VSSA tgate_small
Xa2P   BOTAP V1P P2D P2DB VDDA VSSA tgate_small
Xb1P   BOTBP VCMO P1D P1DB VDDA VSSA tgate_small
Xb2P   BOTBP V2P P2D P2DB VDDA VSSA tgate_small
XCaP   QP BOTAP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCbP_1 QP BOTBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCbP_2 QP BOTBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* N side
XtopN  QN VCMO P1 P1B VDDA VSSA tgate_small
Xa1N   BOTAN VCMO P1D P1DB VDDA VSSA tgate_small
Xa2N   BOTAN V1N P2D P2DB VDDA VSSA tgate_small
Xb1N   BOTBN VCMO P1D P1DB VDDA VSSA tgate_small
Xb2N   BOTBN V2N P2D P2DB VDDA VSSA tgate_small
XCaN   QN BOTAN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCbN_1 QN BOTBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCbN_2 QN BOTBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* estimated wire loads
CwQP QP VSSA 10f
CwQN QN VSSA 10f
.ends adder
