* ota1_loop  OTA1 loop gain in the integration phase

.include ../spice/int1.spice

* ==============================================================
* supplies and integration-phase levels
* ==============================================================
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0

Vp1   p1    0 0
Vp1b  p1b   0 {vdd}
Vp1d  p1d   0 0
Vp1db p1db  0 {vdd}
Vp2   p2    0 {vdd}
Vp2b  p2b   0 0
Vp2d  p2d   0 {vdd}
Vp2db p2db  0 0
Vrst  rst   0 0
Vrstb rstb  0 {vdd}
Vdac1 dac1  0 {vdd}
Vdac1b dac1b 0 0
Vdac0 dac0  0 0
Vdac0b dac0b 0 {vdd}
Vtrim trim  0 0
Vpd   pd    0 0
Vpdb  pdb   0 {vdd}

* input at mid-rail through the source resistance
Vin   vin   0 {vdd/2}
Rinp  vin   inp 1k
Rinn  vin   inn 1k

* ==============================================================
* bias
* ==============================================================
* 5 uA reference mirrored onto the pin
Iref  dref 0 5u
XMref dref  dref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMout ibias dref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xbias vdda vssa ibias pd pdb vbp vcp vcn vbn vcmi vcmo bias

* ==============================================================
* OTA1 and its integrator
* ==============================================================
xdut vdda vssa sumn sump outp outn loadp loadn vbp vcp vcn vbn vcmo p1 p1b p2 p2b rst rstb ota1

xint vdda vssa vddd vssd inp inn vrefp vrefn vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db dac1 dac1b dac0 dac0b rst rstb
+ trim trim trim trim trim trim sump sumn loadp loadn int1_network

* adder input capacitor and the open sampling switch of the second integrator
XCaddp loadp vssa sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCaddn loadn vssa sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xs2p   loadp vcmo p1d p1db vdda vssa tgate_small
xs2n   loadn vcmo p1d p1db vdda vssa tgate_small

* ==============================================================
* bench elements
* ==============================================================
* loop-break probes, Middlebrook voltage and current injection
Vinjp loadp outp DC 0 AC 0
Vinjn loadn outn DC 0 AC 0
Iinjp 0 loadp DC 0 AC 0
Iinjn 0 loadn DC 0 AC 0

* DC levels of the charge-held nodes: summing nodes at VCMI, CTRL where the
* refreshed CMFB capacitors put it.  Off-switch leakage (a few pA) outweighs
* 1 Tohm, so the far end of each 1 Tohm resistor follows a low-passed servo
* that has no AC part above a microhertz.
Beps  eps  0 V = v(vcmi) - v(sump)
Bepn  epn  0 V = v(vcmi) - v(sumn)
Bepc  epc  0 V = 0.5*(v(loadp) + v(loadn)) - v(vcmo) + v(vbn) - v(xdut.ctrl)
Rlps  eps  lps 1e12
Rlpn  epn  lpn 1e12
Rlpc  epc  lpc 1e12
Clps  lps  0 1
Clpn  lpn  0 1
Clpc  lpc  0 1
Bdrs  drs  0 V = v(sump) + 1e6*v(lps)
Bdrn  drn  0 V = v(sumn) + 1e6*v(lpn)
Bdrc  drc  0 V = v(xdut.ctrl) + 1e6*v(lpc)
Rdcs  sump drs 1e12
Rdcn  sumn drn 1e12
Rdcc  xdut.ctrl drc 1e12

* ==============================================================
* analysis
* ==============================================================
.control
op
let tail_v      = v(vdda) - v(xdut.tail)
let input_cm_v  = 0.5*(v(sump) + v(sumn))
let output_cm_v = 0.5*(v(outp) + v(outn))
let ctrl_v      = v(xdut.ctrl)

* differential, voltage then current injection
alter Vinjp acmag=1
alter Vinjn acmag=1 acphase=180
ac dec 40 10 10g
alter Vinjp acmag=0
alter Vinjn acmag=0
alter Iinjp acmag=1
alter Iinjn acmag=1 acphase=180
ac dec 40 10 10g

* common mode, voltage then current injection
alter Iinjp acmag=0
alter Iinjn acmag=0
alter Vinjp acmag=1
alter Vinjn acmag=1 acphase=0
ac dec 40 10 10g
alter Vinjp acmag=0
alter Vinjn acmag=0
alter Iinjp acmag=1
alter Iinjn acmag=1 acphase=0
ac dec 40 10 10g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_dm = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(loadp) - ac1.v(loadn))
let io_dm = ac2.i(vinjp) - ac2.i(vinjn)
let ti_dm = io_dm / (2 - io_dm)
let t_dm  = (tv_dm*ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(outp) + ac3.v(outn)) / (ac3.v(loadp) + ac3.v(loadn))
let io_cm = 0.5*(ac4.i(vinjp) + ac4.i(vinjn))
let ti_cm = io_cm / (1 - io_cm)
let t_cm  = (tv_cm*ti_cm - 1) / (tv_cm + ti_cm + 2)
let a_ota = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(sumn) - ac1.v(sump))
let dm_db  = db(t_dm)
let dm_ph  = 180*cph(t_dm)/pi
let cm_db  = db(t_cm)
let cm_ph  = 180*cph(t_cm)/pi
let ota_db = db(a_ota)

meas ac ugf_hz      when dm_db=0 fall=1
meas ac dm_ph_ugf   find dm_ph at=ugf_hz
meas ac cm_ugf_hz   when cm_db=0 fall=1
meas ac cm_ph_ugf   find cm_ph at=cm_ugf_hz
meas ac dc_gain_db  find ota_db at=100
meas ac loop_db     find dm_db at=100
meas ac cm_loop_db  find cm_db at=100

let pm_deg     = 180 + dm_ph_ugf
let cm_pm_deg  = 180 + cm_ph_ugf
let ugf_mhz    = ugf_hz/1e6
let cm_ugf_mhz = cm_ugf_hz/1e6
print pm_deg cm_pm_deg ugf_mhz cm_ugf_mhz dc_gain_db loop_db cm_loop_db
print tail_v input_cm_v output_cm_v ctrl_v
.endc
.end
