* ----------------------------------------------------------------------------
* wire_loads.spice  estimated loads of the lines between blocks
* ----------------------------------------------------------------------------
* Phase and DAC lines run across the whole macro, and the common-mode lines
* reach both integrators. They stay estimates until the top level is drawn.

.subckt wire_loads VSSA VSSD P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DAC1 DAC1B DAC0 DAC0B VCMI VCMO

* ---------------------------------------------------------------- phases
Cwp1    P1    VSSD 40f
Cwp1b   P1B   VSSD 40f
Cwp1d   P1D   VSSD 40f
Cwp1db  P1DB  VSSD 40f
Cwp2    P2    VSSD 40f
Cwp2b   P2B   VSSD 40f
Cwp2d   P2D   VSSD 40f
Cwp2db  P2DB  VSSD 40f

* ---------------------------------------------------------------- DAC bit
Cwdac1  DAC1  VSSD 20f
Cwdac1b DAC1B VSSD 20f
Cwdac0  DAC0  VSSD 20f
Cwdac0b DAC0B VSSD 20f

* ---------------------------------------------------------------- common modes
Cwvcmi  VCMI  VSSA 30f
Cwvcmo  VCMO  VSSA 30f
.ends wire_loads
