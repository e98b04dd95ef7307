* wake  enable to data-valid with common modes and bias currents
* ----------------------------------------------------------------------------

.include whole_circuit.spice

* The sequencer as kit cells at transistor level, for its timing and leakage
.include ../build/rtl/sequencer.spice
* breakpoints at the clock edges while the clock generator is held
Xmarks 0 clock_edge_marks

* ---------------------------------------------------------------- OTA1 tail current
* The extracted core has no device names, so the tail current is read on a
* copy of OTA1's tail source. Buffers hold its gate at VBP and its drain at
* the tail node, so it loads neither, and its own supply stays out of the pin
* currents. The tail node is xota.tail in the schematic and tail in the
* extracted core, and signoff renames neither below the top level, so both
* names are joined to the sense node. The one that does not exist is a node
* of its own with no other element, so no current flows in either resistor.
.include ../build/schematic/ota1_tail.spice
Rtail1_schematic xdut.xint1.xota.tail tail1_sense 1
Rtail1_extracted xdut.xint1.tail tail1_sense 1
Vtail1 tail1_supply 0 {vdd}
Egate1 tail1_gate  0 xdut.vbp 0 1
Etail1 tail1_drain 0 tail1_sense 0 1
Xtail1 tail1_drain tail1_gate tail1_supply ota1_tail

* ---------------------------------------------------------------- stimulus
* Zero differential input, EN rising at 0.3 us, 64 cycles in all
Ven   en_source 0 pwl(0 0 300n 0 301n {vdd})
Vsrcp srcp 0 {vdd/2}
Vsrcn srcn 0 {vdd/2}

* ---------------------------------------------------------------- run
.control
save v(en) v(dvalid) v(clk) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
+ i(vdda) i(vibias) v(xdut.vcmi) v(tail1_sense)
+ @m.xtail1.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xint2.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 20.0125u
set run = $curplot
set wr_singlescale
set wr_vecnames
wrdata wake_waves.dat v(en) v(dvalid) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.vcmi)
let t_stop = 20.0125u

let cm1     = 0.5*(v(xdut.v1p) + v(xdut.v1n))
let cm2     = 0.5*(v(xdut.v2p) + v(xdut.v2n))
let incm1   = 0.5*(v(xdut.xint1.sump) + v(xdut.xint1.sumn))
let incm2   = 0.5*(v(xdut.xint2.sump) + v(xdut.xint2.sumn))
let supply  = -i(vdda)
let tail1   = @m.xtail1.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let tail2   = @m.xdut.xint2.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias   = i(vibias)

* A failed measure keeps its old value, and a window past the end of the run
* reads 0. The windows are therefore checked, and each new figure starts from
* a sentinel that stops the run if it remains.
let t_enable = -1
let t_valid  = -1
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_valid  when v(dvalid)=0.9 rise=1
let t_valid_end = t_valid + 312.5n
let t_last      = t_stop - 312.5n
if (t_enable le 0) | (t_valid le t_enable) | (t_valid_end gt t_last)
  echo "error: EN or DVALID not found in the run"
  quit 1
end

* one clock cycle from DVALID against the last cycle of the run
meas tran cm1_valid    avg cm1    from=t_valid to=t_valid_end
meas tran cm1_final    avg cm1    from=t_last  to=t_stop
meas tran cm2_valid    avg cm2    from=t_valid to=t_valid_end
meas tran cm2_final    avg cm2    from=t_last  to=t_stop
meas tran incm1_valid  avg incm1  from=t_valid to=t_valid_end
meas tran incm2_valid  avg incm2  from=t_valid to=t_valid_end
meas tran supply_valid avg supply from=t_valid to=t_valid_end
meas tran supply_final avg supply from=t_last  to=t_stop
meas tran tail1_valid  avg tail1  from=t_valid to=t_valid_end
meas tran tail1_final  avg tail1  from=t_last  to=t_stop
meas tran tail2_valid  avg tail2  from=t_valid to=t_valid_end
meas tran tail2_final  avg tail2  from=t_last  to=t_stop
meas tran ibias_valid  avg ibias  from=t_valid to=t_valid_end
meas tran ibias_final  avg ibias  from=t_last  to=t_stop

* input common modes at the end, lowest and highest summing nodes before
* and after DVALID
let incm1_final   = 1e3
let incm2_final   = 1e3
let sum1p_waking  = 1e3
let sum1n_waking  = 1e3
let sum2p_waking  = 1e3
let sum2n_waking  = 1e3
let sum1p_running = 1e3
let sum1n_running = 1e3
let sum2p_running = 1e3
let sum2n_running = 1e3
let sum1p_waking_high  = -1e3
let sum1n_waking_high  = -1e3
let sum2p_waking_high  = -1e3
let sum2n_waking_high  = -1e3
let sum1p_running_high = -1e3
let sum1n_running_high = -1e3
let sum2p_running_high = -1e3
let sum2n_running_high = -1e3
meas tran incm1_final   avg incm1 from=t_last to=t_stop
meas tran incm2_final   avg incm2 from=t_last to=t_stop
meas tran sum1p_waking  min v(xdut.xint1.sump) from=t_enable to=t_valid
meas tran sum1n_waking  min v(xdut.xint1.sumn) from=t_enable to=t_valid
meas tran sum2p_waking  min v(xdut.xint2.sump) from=t_enable to=t_valid
meas tran sum2n_waking  min v(xdut.xint2.sumn) from=t_enable to=t_valid
meas tran sum1p_running min v(xdut.xint1.sump) from=t_valid  to=t_stop
meas tran sum1n_running min v(xdut.xint1.sumn) from=t_valid  to=t_stop
meas tran sum2p_running min v(xdut.xint2.sump) from=t_valid  to=t_stop
meas tran sum2n_running min v(xdut.xint2.sumn) from=t_valid  to=t_stop
meas tran sum1p_waking_high  max v(xdut.xint1.sump) from=t_enable to=t_valid
meas tran sum1n_waking_high  max v(xdut.xint1.sumn) from=t_enable to=t_valid
meas tran sum2p_waking_high  max v(xdut.xint2.sump) from=t_enable to=t_valid
meas tran sum2n_waking_high  max v(xdut.xint2.sumn) from=t_enable to=t_valid
meas tran sum1p_running_high max v(xdut.xint1.sump) from=t_valid  to=t_stop
meas tran sum1n_running_high max v(xdut.xint1.sumn) from=t_valid  to=t_stop
meas tran sum2p_running_high max v(xdut.xint2.sump) from=t_valid  to=t_stop
meas tran sum2n_running_high max v(xdut.xint2.sumn) from=t_valid  to=t_stop
let failures = (incm1_final gt 100) + (incm2_final gt 100)
let failures = failures + (sum1p_waking gt 100) + (sum1n_waking gt 100)
let failures = failures + (sum2p_waking gt 100) + (sum2n_waking gt 100)
let failures = failures + (sum1p_running gt 100) + (sum1n_running gt 100)
let failures = failures + (sum2p_running gt 100) + (sum2n_running gt 100)
let failures = failures + (sum1p_waking_high lt -100) + (sum1n_waking_high lt -100)
let failures = failures + (sum2p_waking_high lt -100) + (sum2n_waking_high lt -100)
let failures = failures + (sum1p_running_high lt -100) + (sum1n_running_high lt -100)
let failures = failures + (sum2p_running_high lt -100) + (sum2n_running_high lt -100)
if failures gt 0
  echo "error: $&failures measures failed"
  quit 1
end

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

let ota1_input_cm_end_v    = incm1_final
let ota2_input_cm_end_v    = incm2_final
let int1_sum_min_waking_v  = (sum1p_waking lt sum1n_waking) ? sum1p_waking : sum1n_waking
let int2_sum_min_waking_v  = (sum2p_waking lt sum2n_waking) ? sum2p_waking : sum2n_waking
let int1_sum_min_running_v = (sum1p_running lt sum1n_running) ? sum1p_running : sum1n_running
let int2_sum_min_running_v = (sum2p_running lt sum2n_running) ? sum2p_running : sum2n_running
let int1_sum_max_waking_v  = (sum1p_waking_high gt sum1n_waking_high) ? sum1p_waking_high : sum1n_waking_high
let int2_sum_max_waking_v  = (sum2p_waking_high gt sum2n_waking_high) ? sum2p_waking_high : sum2n_waking_high
let int1_sum_max_running_v = (sum1p_running_high gt sum1n_running_high) ? sum1p_running_high : sum1n_running_high
let int2_sum_max_running_v = (sum2p_running_high gt sum2n_running_high) ? sum2p_running_high : sum2n_running_high

* Bias start-up
* Each current is averaged over the clock cycle that ends at each time
* point, which removes the switching ripple and can only delay a settling
* time. The running sum comes from avg() on a uniform grid, and its copy one
* cycle earlier from interpolate() in a plot whose scale is shifted by one
* cycle. The start-up time is the last entry into the 1 % band of the final
* value, from EN.
let vcmi = v(xdut.vcmi)
meas tran vcmi_final avg vcmi from=t_last to=t_stop
linearize ibias tail1 tail2 vcmi
set uniform = $curplot
let points    = length(time)
let step      = time[1] - time[0]
let sum_ibias = avg(ibias)*(vector(points) + 1)*step
let sum_tail1 = avg(tail1)*(vector(points) + 1)*step
let sum_tail2 = avg(tail2)*(vector(points) + 1)*step
let sum_vcmi  = avg(vcmi)*(vector(points) + 1)*step
setplot new
set shifted = $curplot
let time_shifted = {$uniform}.time - 312.5n
setscale time_shifted
let sum_ibias = interpolate({$uniform}.sum_ibias)
let sum_tail1 = interpolate({$uniform}.sum_tail1)
let sum_tail2 = interpolate({$uniform}.sum_tail2)
let sum_vcmi  = interpolate({$uniform}.sum_vcmi)
setplot $uniform
let error_ibias = abs((sum_ibias - {$shifted}.sum_ibias)/312.5n/{$run}.ibias_final - 1)
let error_tail1 = abs((sum_tail1 - {$shifted}.sum_tail1)/312.5n/{$run}.tail1_final - 1)
let error_tail2 = abs((sum_tail2 - {$shifted}.sum_tail2)/312.5n/{$run}.tail2_final - 1)
let error_vcmi  = abs((sum_vcmi - {$shifted}.sum_vcmi)/312.5n/{$run}.vcmi_final - 1)
let t_ibias = -1
let t_tail1 = -1
let t_tail2 = -1
let t_vcmi  = -1
meas tran t_ibias when error_ibias=0.01 cross=last
meas tran t_tail1 when error_tail1=0.01 cross=last
meas tran t_tail2 when error_tail2=0.01 cross=last
meas tran t_vcmi  when error_vcmi=0.01  cross=last
let enable   = {$run}.t_enable
let failures = (t_ibias le enable) + (t_tail1 le enable)
let failures = failures + (t_tail2 le enable) + (t_vcmi le enable)
if failures gt 0
  echo "error: $&failures start-up times failed"
  quit 1
end
let ibias_startup_us = (t_ibias - enable)/1u
let tail1_startup_us = (t_tail1 - enable)/1u
let tail2_startup_us = (t_tail2 - enable)/1u
let vcmi_startup_us  = (t_vcmi - enable)/1u
let worst_current    = 0.5*(ibias_startup_us + tail1_startup_us + abs(ibias_startup_us - tail1_startup_us))
let bias_startup_us  = 0.5*(worst_current + tail2_startup_us + abs(worst_current - tail2_startup_us))
setplot $run
let bias_startup_us  = {$uniform}.bias_startup_us
let ibias_startup_us = {$uniform}.ibias_startup_us
let tail1_startup_us = {$uniform}.tail1_startup_us
let tail2_startup_us = {$uniform}.tail2_startup_us
let vcmi_startup_us  = {$uniform}.vcmi_startup_us

print wake_us cm1_error_mv cm2_error_mv bias_error_pct
print ota1_input_cm_v ota2_input_cm_v supply_ua tail1_ua tail2_ua
print ota1_input_cm_end_v ota2_input_cm_end_v
print int1_sum_min_waking_v int1_sum_min_running_v
print int2_sum_min_waking_v int2_sum_min_running_v
print int1_sum_max_waking_v int1_sum_max_running_v
print int2_sum_max_waking_v int2_sum_max_running_v
print bias_startup_us ibias_startup_us tail1_startup_us
print tail2_startup_us vcmi_startup_us
.endc
