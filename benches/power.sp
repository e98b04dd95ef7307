* power  active power and power-down current of every pin
* ----------------------------------------------------------------------------

.include whole_circuit.spice

* The sequencer as kit cells at transistor level, for its timing and leakage
.include ../build/rtl/sequencer.spice
* breakpoints at the clock edges while the clock generator is held
Xmarks 0 clock_edge_marks

* ---------------------------------------------------------------- stimulus
* EN high from 0.3 us for 40 cycles, then low for 20 cycles with CLK running
* and the bias reference left on. The input sits at half of full scale.
Ven   en_source 0 pwl(0 0 300n 0 301n {vdd} 12.8u {vdd} 12.801u 0)
Vsrcp srcp 0 {0.5*vdd + 0.25*vdd}
Vsrcn srcn 0 {0.5*vdd - 0.25*vdd}

* ---------------------------------------------------------------- run
.control
save v(dvalid) v(vdda) i(vdda) i(vddd) i(vrefp) i(vrefn) i(vibias) i(vssa) i(vssd)
tran 5n 19.07u

* active: 16 cycles from 24 cycles after EN, after DVALID
* power-down: the last 16 cycles
let pins = -i(vdda) - i(vddd) - i(vrefp) + i(vibias)
meas tran i_active  avg pins      from=7.82u  to=12.82u
meas tran valid_at  find v(dvalid) at=7.82u
meas tran supply_v  find v(vdda)   at=7.82u
meas tran i_down    avg pins      from=14.07u to=19.07u
meas tran vdda_down avg i(vdda)   from=14.07u to=19.07u
meas tran vddd_down avg i(vddd)   from=14.07u to=19.07u
meas tran vrefp_down avg i(vrefp) from=14.07u to=19.07u
meas tran vrefn_down avg i(vrefn) from=14.07u to=19.07u
meas tran ibias_down avg i(vibias) from=14.07u to=19.07u
meas tran vdda_active avg i(vdda) from=7.82u  to=12.82u
meas tran vddd_active avg i(vddd) from=7.82u  to=12.82u
meas tran vrefp_active avg i(vrefp) from=7.82u to=12.82u
meas tran ibias_active avg i(vibias) from=7.82u to=12.82u

let active_mw       = 1000*supply_v*i_active
let pd_current_ua   = i_down/1u
let vdda_pd_na      = -vdda_down/1n
let vddd_pd_na      = -vddd_down/1n
let vrefp_pd_na     = -vrefp_down/1n
let vrefn_pd_na     = vrefn_down/1n
let ibias_pd_na     = ibias_down/1n
let vdda_active_ua  = -vdda_active/1u
let vddd_active_ua  = -vddd_active/1u
let vrefp_active_ua = -vrefp_active/1u
let ibias_active_ua = ibias_active/1u
let dvalid_v        = valid_at
print active_mw pd_current_ua dvalid_v
print vdda_active_ua vddd_active_ua vrefp_active_ua ibias_active_ua
print vdda_pd_na vddd_pd_na vrefp_pd_na vrefn_pd_na ibias_pd_na
.endc
