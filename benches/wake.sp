* wake  enable to data-valid with common modes and bias currents
* ----------------------------------------------------------------------------

.include whole_circuit.spice

* The sequencer as kit cells at transistor level, for its timing and leakage
.include ../build/rtl/sequencer.spice

* ---------------------------------------------------------------- stimulus
* Zero differential input, EN rising at 0.3 us, 130 cycles in all
Ven   en_source 0 pwl(0 0 300n 0 301n {vdd})
Vsrcp srcp 0 {vdd/2}
Vsrcn srcn 0 {vdd/2}

* ---------------------------------------------------------------- run
.control
save v(en) v(dvalid) v(clk) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
+ i(vdda) i(vibias) @m.xdut.xint1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xint2.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 40.95u

let cm1     = 0.5*(v(xdut.v1p) + v(xdut.v1n))
let cm2     = 0.5*(v(xdut.v2p) + v(xdut.v2n))
let incm1   = 0.5*(v(xdut.xint1.sump) + v(xdut.xint1.sumn))
let incm2   = 0.5*(v(xdut.xint2.sump) + v(xdut.xint2.sumn))
let supply  = -i(vdda)
let tail1   = @m.xdut.xint1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let tail2   = @m.xdut.xint2.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias   = i(vibias)

meas tran t_enable when v(en)=0.9 rise=1
meas tran t_valid  when v(dvalid)=0.9 rise=1
let t_valid_end = t_valid + 312.5n
let t_last      = 40.95u - 312.5n

* one clock cycle from DVALID against the last cycle of the run
meas tran cm1_valid    avg cm1    from=t_valid to=t_valid_end
meas tran cm1_final    avg cm1    from=t_last  to=40.95u
meas tran cm2_valid    avg cm2    from=t_valid to=t_valid_end
meas tran cm2_final    avg cm2    from=t_last  to=40.95u
meas tran incm1_valid  avg incm1  from=t_valid to=t_valid_end
meas tran incm2_valid  avg incm2  from=t_valid to=t_valid_end
meas tran supply_valid avg supply from=t_valid to=t_valid_end
meas tran supply_final avg supply from=t_last  to=40.95u
meas tran tail1_valid  avg tail1  from=t_valid to=t_valid_end
meas tran tail1_final  avg tail1  from=t_last  to=40.95u
meas tran tail2_valid  avg tail2  from=t_valid to=t_valid_end
meas tran tail2_final  avg tail2  from=t_last  to=40.95u
meas tran ibias_valid  avg ibias  from=t_valid to=t_valid_end
meas tran ibias_final  avg ibias  from=t_last  to=40.95u

let wake_us         = (t_valid - t_enable)/1u
let cm1_error_mv    = 1000*abs(cm1_valid - cm1_final)
let cm2_error_mv    = 1000*abs(cm2_valid - cm2_final)
let supply_error    = abs(supply_valid/supply_final - 1)
let tail1_error     = abs(tail1_valid/tail1_final - 1)
let tail2_error     = abs(tail2_valid/tail2_final - 1)
let ibias_error     = abs(ibias_valid/ibias_final - 1)
* larger of two as (a + b + |a - b|)/2, since ngspice has no max of scalars
let worst_supply    = 0.5*(supply_error + ibias_error + abs(supply_error - ibias_error))
let worst_tail      = 0.5*(tail1_error + tail2_error + abs(tail1_error - tail2_error))
let bias_error_pct  = 50*(worst_supply + worst_tail + abs(worst_supply - worst_tail))
let ota1_input_cm_v = incm1_valid
let ota2_input_cm_v = incm2_valid
let supply_ua       = supply_final/1u
let tail1_ua        = tail1_final/1u
let tail2_ua        = tail2_final/1u
print wake_us cm1_error_mv cm2_error_mv bias_error_pct
print ota1_input_cm_v ota2_input_cm_v supply_ua tail1_ua tail2_ua
.endc
