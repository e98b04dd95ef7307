* ota1_loop  OTA1 loop gain in the integration phase
* ----------------------------------------------------------------------------

.include ../spice/int1.spice
.include ../spice/adder.spice
.include stimulus.spice

* ---------------------------------------------------------------- supplies
Vdda    vdda    0       {vdd}
Vssa    vssa    0       0
Vddd    vddd    0       {vdd}
Vssd    vssd    0       0
Vrefp   vrefp   0       {vdd}
Vrefn   vrefn   0       0

* ---------------------------------------------------------------- phase 2 levels
Vp1     p1      0       0
Vp1b    p1b     0       {vdd}
Vp1d    p1d     0       0
Vp1db   p1db    0       {vdd}
Vp2     p2      0       {vdd}
Vp2b    p2b     0       0
Vp2d    p2d     0       {vdd}
Vp2db   p2db    0       0
Vrst    rst     0       0
Vrstb   rstb    0       {vdd}
Vdac1   dac1    0       {vdd}
Vdac1b  dac1b   0       0
Vdac0   dac0    0       0
Vdac0b  dac0b   0       {vdd}
Vtrim   trim    0       0
Vpd     pd      0       0
Vpdb    pdb     0       {vdd}

* ---------------------------------------------------------------- input and bias
Vin     vin     0       {vdd/2}
Rinp    vin     inp     1k
Rinn    vin     inn     1k

xref    ibias   vdda    vssa    ibias_source
xbias   vdda vssa ibias pd pdb vbp vcp vcn vbn vcmi vcmo 0 vdda bias

* ---------------------------------------------------------------- OTA1 and its integrator
Vprobe  vdda    vdda_ota 0
xdut    vdda_ota vssa sumn sump outp outn loadp loadn vbp vcp vcn vbn vcmo
+       p1 p1b p2 p2b rst rstb ota1

* power-up clamp off, summing-node reset with rst
xint    vdda vssa vddd vssd inp inn vrefp vrefn vcmi
+       p1 p1b p1d p1db p2 p2b p2d p2db dac1 dac1b dac0 dac0b rst rstb vssd rst rstb
+       trim trim trim trim trim trim sump sumn loadp loadn int1_network

* ---------------------------------------------------------------- next-stage load
* Second integrator: its open sampling switches, with Cs2 behind them on the
* OTA2 summing nodes, which rest at VCMI
xs2p    loadp   bots2p  p1d p1db vdda vssa tgate_small
xs2n    loadn   bots2n  p1d p1db vdda vssa tgate_small
xs2sh   bots2p  bots2n  p2d p2db vdda vssa tgate_small
XCs2p   vcmi    bots2p  sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCs2n   vcmi    bots2n  sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Adder: C_A follows v1, C_B sits on v2, held at its common mode, and the
* top plates float to the comparator
xadd    vdda vssa loadp loadn vcmo vcmo vcmo p1 p1b p1d p1db p2d p2db qp qn adder
xcmp    vddd vssd qp qn p2b decp_b decn_b comparator

* ---------------------------------------------------------------- held nodes
* The summing nodes and CTRL only hold charge in phase 2. Each is tied to
* its settled level through 1e12 H, a short for the operating point and
* open above a few hertz. The summing nodes rest at VCMI. A search below
* sets CTRL to VBN + output CM - VCMO, where the refreshed CMFB capacitors
* leave it.
Lsump   sump    vcmi    1e12
Lsumn   sumn    vcmi    1e12
Lctrl   xdut.ctrl ctrl_dc 1e12
Vctrl   ctrl_dc 0       0.75
Lqp     qp      vcmo    1e12
Lqn     qn      vcmo    1e12

* Without more steps a point, gmin and source stepping fail at ss_cold.
.options itl2=500


* ---------------------------------------------------------------- loop probes
* Middlebrook voltage and current injection at the OTA outputs
Vinjp   loadp   outp    DC 0 AC 0
Vinjn   loadn   outn    DC 0 AC 0
Iinjp   0       loadp   DC 0 AC 0
Iinjn   0       loadn   DC 0 AC 0

* ---------------------------------------------------------------- analysis
.control
save v(vdda) v(vbn) v(vcmi) v(vcmo) v(ctrl_dc) v(xdut.ctrl) v(xdut.tail) i(vprobe)
save v(sump) v(sumn) v(outp) v(outn) v(loadp) v(loadn) i(vinjp) i(vinjn)

* CTRL by a bracketed secant search (Illinois) over VBN +-60 mV. An output
* CM above VCMO + CTRL - VBN means CTRL is too low. Every operating point
* starts cold (a dc sweep restarts each point too), and the bounds live in
* the const plot, so that they keep their precision and outlast each op
* plot. The search stops with the output CM within 0.5 mV of its held level.
op
set op_plot = $curplot
setplot const
let ctrl_low  = {$op_plot}.v(vbn) - 60m
let ctrl_high = {$op_plot}.v(vbn) + 60m

alter Vctrl dc = ctrl_low
op
let excess = 0.5*(v(outp) + v(outn)) - v(vcmo) - v(ctrl_dc) + v(vbn)
set excess = "$&excess"
setplot const
let excess_low = $excess
alter Vctrl dc = ctrl_high
op
let excess = 0.5*(v(outp) + v(outn)) - v(vcmo) - v(ctrl_dc) + v(vbn)
set excess = "$&excess"
setplot const
let excess_high = $excess
if (excess_low < 0) | (excess_high > 0)
  echo "error: CTRL balance lies outside VBN +-60 mV"
  quit 1
end

set side = 0
repeat 24
  setplot const
  let ctrl_mid = (ctrl_low*excess_high - ctrl_high*excess_low)/(excess_high - excess_low)
  alter Vctrl dc = ctrl_mid
  op
  let excess = 0.5*(v(outp) + v(outn)) - v(vcmo) - v(ctrl_dc) + v(vbn)
  set excess = "$&excess"
  if abs(excess) < 0.5m
    break
  end
  setplot const
  if $excess > 0
    let ctrl_low = ctrl_mid
    let excess_low = $excess
    if $side = 1
      let excess_high = excess_high/2
    end
    set side = 1
  else
    let ctrl_high = ctrl_mid
    let excess_high = $excess
    if $side = -1
      let excess_low = excess_low/2
    end
    set side = -1
  end
end
alter Vctrl dc = ctrl_mid
op

* An operating point that fails falls back to a transient, which keeps the
* 1e12 H inductors open, so the held levels are checked.
let held_error = abs(0.5*(v(outp) + v(outn)) - v(vcmo) - v(xdut.ctrl) + v(vbn))
let held_error = held_error + abs(v(sump) - v(vcmi)) + abs(v(sumn) - v(vcmi))
if held_error > 2m
  echo "error: operating point $&held_error V from the held levels"
  quit 1
end
let tail_v      = v(vdda) - v(xdut.tail)
let input_cm_v  = 0.5*(v(sump) + v(sumn))
let output_cm_v = 0.5*(v(outp) + v(outn))
let ota_supply_ua = i(vprobe)*1e6
print tail_v input_cm_v output_cm_v ota_supply_ua

* differential, voltage then current injection
* alter takes one parameter a line
alter Vinjp acmag=1
alter Vinjn acmag=1
alter Vinjn acphase=180
ac dec 40 100 10g
set dm_v = $curplot
alter Vinjp acmag=0
alter Vinjn acmag=0
alter Iinjp acmag=1
alter Iinjn acmag=1
alter Iinjn acphase=180
ac dec 40 100 10g
set dm_i = $curplot

* common mode, voltage then current injection
alter Iinjp acmag=0
alter Iinjn acmag=0
alter Vinjp acmag=1
alter Vinjn acmag=1
alter Vinjn acphase=0
ac dec 40 100 10g
set cm_v = $curplot
alter Vinjp acmag=0
alter Vinjn acmag=0
alter Iinjp acmag=1
alter Iinjn acmag=1
alter Iinjn acphase=0
ac dec 40 100 10g
set cm_i = $curplot

* Middlebrook, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_dm = -({$dm_v}.v(outp) - {$dm_v}.v(outn)) / ({$dm_v}.v(loadp) - {$dm_v}.v(loadn))
let iy_dm = {$dm_i}.i(vinjp) - {$dm_i}.i(vinjn)
let ti_dm = iy_dm / (2 - iy_dm)
let t_dm  = (tv_dm*ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -({$cm_v}.v(outp) + {$cm_v}.v(outn)) / ({$cm_v}.v(loadp) + {$cm_v}.v(loadn))
let iy_cm = {$cm_i}.i(vinjp) + {$cm_i}.i(vinjn)
let ti_cm = iy_cm / (2 - iy_cm)
let t_cm  = (tv_cm*ti_cm - 1) / (tv_cm + ti_cm + 2)
let a_ota = ({$dm_v}.v(outp) - {$dm_v}.v(outn)) / ({$dm_v}.v(sumn) - {$dm_v}.v(sump))
let dm_db  = db(t_dm)
let dm_ph  = 180*cph(t_dm)/pi
let cm_db  = db(t_cm)
let cm_ph  = 180*cph(t_cm)/pi
let ota_db = db(a_ota)

* Both loops must feed back negatively, with their phase near zero at 100 Hz,
* or the margins below would read a positive-feedback loop as stable.
meas ac dm_ph_low  find dm_ph at=100
meas ac cm_ph_low  find cm_ph at=100
if (abs(dm_ph_low) > 90) | (abs(cm_ph_low) > 90)
  echo "error: positive feedback at 100 Hz"
  quit 1
end

meas ac ugf_hz     when dm_db=0 fall=1
meas ac dm_ph_ugf  find dm_ph at=ugf_hz
meas ac cm_ugf_hz  when cm_db=0 fall=1
meas ac cm_ph_ugf  find cm_ph at=cm_ugf_hz
meas ac dc_gain_db find ota_db at=100
meas ac loop_db    find dm_db at=100

let pm_deg     = 180 + dm_ph_ugf
let cm_pm_deg  = 180 + cm_ph_ugf
let ugf_mhz    = ugf_hz/1e6
let cm_ugf_mhz = cm_ugf_hz/1e6
print pm_deg cm_pm_deg ugf_mhz cm_ugf_mhz dc_gain_db loop_db
.endc

.end
