* int1_settle  first integrator settling and summing-node dip
* ----------------------------------------------------------------------------

.include ../spice/adder.spice
.include ../spice/wire_loads.spice
.include stimulus.spice
.include int1_load.spice

* ---------------------------------------------------------------- parameters
.param period      = 312.5n
.param clock_delay = 20n

* reltol, vntol and chgtol are tightened tenfold from their defaults, at
* which the settling error read half its converged value. abstol is raised
* instead, because at ss_cold its default held Newton on picoampere currents
* for five times the CPU. Design note 2.7 gives the runs.
.option klu reltol=1e-4 abstol=1e-10 vntol=1e-7 chgtol=1e-15

* ---------------------------------------------------------------- supplies
Vdda    vdda    0       {vdd}
Vssa    vssa    0       0
Vddd    vddd    0       {vdd}
Vssd    vssd    0       0
Vrefp   vrefp   0       {vdd}
Vrefn   vrefn   0       0
Vpd     pd      0       0
Vpdb    pdb     0       {vdd}
Vtrim   trim    0       0
Vvalid  valid   0       {vdd}

* ---------------------------------------------------------------- clock and bias
xclock  ck      vddd    vssd    clock_driver
xclkgen vddd vssd ck p1 p1b p1d p1db p2 p2b p2d p2db clkgen
xref    ibias   vdda    vssa    ibias_source
xbias   vdda vssa ibias pd pdb vbp vcp vcn vbn vcmi vcmo 0 vdda bias

* ---------------------------------------------------------------- input
* Cycle k samples u(k) in its phase 1 and integrates with bit y(k) in its
* phase 2. Cycles 0 and 1 are in reset. The steps after reset are
*   cycle   2     3     4     5     6     7     8     9    10    11    12    13
*   u     +0.9 -0.55 -0.9  -0.9  +0.1  +0.9  +0.5  -0.5  +0.9  -0.9  +0.5  -0.5
*   y     -1    -1    +1    +1    +1    -1    -1    +1    +1    -1    +1    -1
* and v1 ends each cycle at 0.2 (u - y) of full scale more, at +0.47 after
* cycle 3 and -0.47 after cycle 6, the loop's peaks, before the worst steps
* of cycles 4 and 7. The input moves in the middle of phase 2 of the cycle
* before.
Vinp    inp_src 0 pwl(0 {vdd/2 + 0.45*vdd}
+       {clock_delay + 2.75*period} {vdd/2 + 0.45*vdd} {clock_delay + 2.75*period + 2n} {vdd/2 - 0.275*vdd}
+       {clock_delay + 3.75*period} {vdd/2 - 0.275*vdd} {clock_delay + 3.75*period + 2n} {vdd/2 - 0.45*vdd}
+       {clock_delay + 5.75*period} {vdd/2 - 0.45*vdd} {clock_delay + 5.75*period + 2n} {vdd/2 + 0.05*vdd}
+       {clock_delay + 6.75*period} {vdd/2 + 0.05*vdd} {clock_delay + 6.75*period + 2n} {vdd/2 + 0.45*vdd}
+       {clock_delay + 7.75*period} {vdd/2 + 0.45*vdd} {clock_delay + 7.75*period + 2n} {vdd/2 + 0.25*vdd}
+       {clock_delay + 8.75*period} {vdd/2 + 0.25*vdd} {clock_delay + 8.75*period + 2n} {vdd/2 - 0.25*vdd}
+       {clock_delay + 9.75*period} {vdd/2 - 0.25*vdd} {clock_delay + 9.75*period + 2n} {vdd/2 + 0.45*vdd}
+       {clock_delay + 10.75*period} {vdd/2 + 0.45*vdd} {clock_delay + 10.75*period + 2n} {vdd/2 - 0.45*vdd}
+       {clock_delay + 11.75*period} {vdd/2 - 0.45*vdd} {clock_delay + 11.75*period + 2n} {vdd/2 + 0.25*vdd}
+       {clock_delay + 12.75*period} {vdd/2 + 0.25*vdd} {clock_delay + 12.75*period + 2n} {vdd/2 - 0.25*vdd})
Vinn    inn_src 0 pwl(0 {vdd/2 - 0.45*vdd}
+       {clock_delay + 2.75*period} {vdd/2 - 0.45*vdd} {clock_delay + 2.75*period + 2n} {vdd/2 + 0.275*vdd}
+       {clock_delay + 3.75*period} {vdd/2 + 0.275*vdd} {clock_delay + 3.75*period + 2n} {vdd/2 + 0.45*vdd}
+       {clock_delay + 5.75*period} {vdd/2 + 0.45*vdd} {clock_delay + 5.75*period + 2n} {vdd/2 - 0.05*vdd}
+       {clock_delay + 6.75*period} {vdd/2 - 0.05*vdd} {clock_delay + 6.75*period + 2n} {vdd/2 - 0.45*vdd}
+       {clock_delay + 7.75*period} {vdd/2 - 0.45*vdd} {clock_delay + 7.75*period + 2n} {vdd/2 - 0.25*vdd}
+       {clock_delay + 8.75*period} {vdd/2 - 0.25*vdd} {clock_delay + 8.75*period + 2n} {vdd/2 + 0.25*vdd}
+       {clock_delay + 9.75*period} {vdd/2 + 0.25*vdd} {clock_delay + 9.75*period + 2n} {vdd/2 - 0.45*vdd}
+       {clock_delay + 10.75*period} {vdd/2 - 0.45*vdd} {clock_delay + 10.75*period + 2n} {vdd/2 + 0.45*vdd}
+       {clock_delay + 11.75*period} {vdd/2 + 0.45*vdd} {clock_delay + 11.75*period + 2n} {vdd/2 - 0.25*vdd}
+       {clock_delay + 12.75*period} {vdd/2 - 0.25*vdd} {clock_delay + 12.75*period + 2n} {vdd/2 + 0.25*vdd})
Rinp    inp_src inp     1k
Rinn    inn_src inn     1k

* ---------------------------------------------------------------- bit and reset
* A high set command pulls S_B low through the inverter, as the comparator
* does after its decision, from early phase 1 until phase 2 precharges it.
* Set gives y = +1, reset gives y = -1.
Vset    set_cmd 0 pwl(0 0
+       {clock_delay + 4*period + 5n} 0 {clock_delay + 4*period + 6n} {vdd}
+       {clock_delay + 4.5*period - 5n} {vdd} {clock_delay + 4.5*period - 4n} 0
+       {clock_delay + 5*period + 5n} 0 {clock_delay + 5*period + 6n} {vdd}
+       {clock_delay + 5.5*period - 5n} {vdd} {clock_delay + 5.5*period - 4n} 0
+       {clock_delay + 6*period + 5n} 0 {clock_delay + 6*period + 6n} {vdd}
+       {clock_delay + 6.5*period - 5n} {vdd} {clock_delay + 6.5*period - 4n} 0
+       {clock_delay + 9*period + 5n} 0 {clock_delay + 9*period + 6n} {vdd}
+       {clock_delay + 9.5*period - 5n} {vdd} {clock_delay + 9.5*period - 4n} 0
+       {clock_delay + 10*period + 5n} 0 {clock_delay + 10*period + 6n} {vdd}
+       {clock_delay + 10.5*period - 5n} {vdd} {clock_delay + 10.5*period - 4n} 0
+       {clock_delay + 12*period + 5n} 0 {clock_delay + 12*period + 6n} {vdd}
+       {clock_delay + 12.5*period - 5n} {vdd} {clock_delay + 12.5*period - 4n} 0)
Vreset  reset_cmd 0 pwl(0 0
+       {clock_delay + 2*period + 5n} 0 {clock_delay + 2*period + 6n} {vdd}
+       {clock_delay + 2.5*period - 5n} {vdd} {clock_delay + 2.5*period - 4n} 0
+       {clock_delay + 3*period + 5n} 0 {clock_delay + 3*period + 6n} {vdd}
+       {clock_delay + 3.5*period - 5n} {vdd} {clock_delay + 3.5*period - 4n} 0
+       {clock_delay + 7*period + 5n} 0 {clock_delay + 7*period + 6n} {vdd}
+       {clock_delay + 7.5*period - 5n} {vdd} {clock_delay + 7.5*period - 4n} 0
+       {clock_delay + 8*period + 5n} 0 {clock_delay + 8*period + 6n} {vdd}
+       {clock_delay + 8.5*period - 5n} {vdd} {clock_delay + 8.5*period - 4n} 0
+       {clock_delay + 11*period + 5n} 0 {clock_delay + 11*period + 6n} {vdd}
+       {clock_delay + 11.5*period - 5n} {vdd} {clock_delay + 11.5*period - 4n} 0
+       {clock_delay + 13*period + 5n} 0 {clock_delay + 13*period + 6n} {vdd}
+       {clock_delay + 13.5*period - 5n} {vdd} {clock_delay + 13.5*period - 4n} 0)
xsetinv set_cmd   vssd vssd vddd vddd s_b  sky130_fd_sc_hd__inv_1
xrstinv reset_cmd vssd vssd vddd vddd r_b  sky130_fd_sc_hd__inv_1

* Integrator reset through cycles 0 and 1, released 10 ns into phase 1
Vrstcmd rst_cmd 0 pwl(0 {vdd} {clock_delay + 2*period + 10n} {vdd} {clock_delay + 2*period + 11n} 0)
xrstb   rst_cmd vssd vssd vddd vddd rstb sky130_fd_sc_hd__inv_1
xrst    rstb    vssd vssd vddd vddd rst  sky130_fd_sc_hd__inv_1

xlatch  vddd vssd s_b r_b p1 p1b p2d p2db valid dout dac1 dac1b dac0 dac0b srlatch

* ---------------------------------------------------------------- first integrator and its load
* power-up clamp off, summing-node reset with rst
xint1   vdda vssa vddd vssd inp inn vrefp vrefn vcmi vcmo vbp vcp vcn vbn
+       p1 p1b p1d p1db p2 p2b p2d p2db dac1 dac1b dac0 dac0b rst rstb vssd rst rstb
+       trim trim trim trim trim trim v1p v1n int1

xload   vdda vssa v1p v1n vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db int1_load
xwires  vssa vssd p1 p1b p1d p1db p2 p2b p2d p2db dac1 dac1b dac0 dac0b vcmi vcmo wire_loads

* ---------------------------------------------------------------- initial state
* CTRL and the OTA1 outputs only hold charge, so the operating point leaves
* them anywhere. They start near balance, so that two reset cycles settle
* the CMFB without pumping VCMI and VCMO through Ci. OTA1's inner nets are
* named xota.ctrl in the schematic and ctrl in the extracted core, which
* takes its net names from the layout's labels.
* signoff renames them in a deck of its own, but the sndr bench runs this
* deck as it stands, and an .ic on a node that does not exist stops ngspice.
* Both names of CTRL and of the tail are therefore joined through 1 Ohm to a
* node of the bench. The name that does not exist is a node of its own, and
* no current flows in either resistor once the operating point is found.
Rctrl_schematic xint1.xota.ctrl ota1_ctrl 1
Rctrl_extracted xint1.ctrl ota1_ctrl 1
Rtail_schematic xint1.xota.tail ota1_tail 1
Rtail_extracted xint1.tail ota1_tail 1
.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(ota1_ctrl)={0.4*vdd}

* ---------------------------------------------------------------- analysis
.control
save v(vdda) v(ck) v(p2) v(v1p) v(v1n) v(xint1.sump) v(xint1.sumn) v(ota1_tail)
tran 5n 4.57u

meas tran supply find v(vdda) at=1n
let half   = supply/2
let full   = supply
let ci1    = 5p
let cs1    = 1p
let v1diff = v(v1p) - v(v1n)
let sumdiff = abs(v(xint1.sump) - v(xint1.sumn))
let sumsigned = v(xint1.sump) - v(xint1.sumn)
let late   = 0.9*supply

* Steps in cycle order, u of full scale and the bit y
compose u_step values 0.9 (-0.55) (-0.9) (-0.9) 0.1 0.9 0.5 (-0.5) 0.9 (-0.9) 0.5 (-0.5)
compose y_step values (-1) (-1) 1 1 1 (-1) (-1) 1 1 (-1) 1 (-1)

* Settling error of the step integrated in cycle k:
*   start   v1diff at the CK fall of cycle k, the end of its phase 1
*   sampled v1diff at the end of the clock source's rising ramp for CK
*           rise k+1, before P2 starts to fall (p2_lead_ns is the least
*           lead), so ahead of the kick that the opening switches give
*   ideal   (u - y) Cs1 VREF, the charge that a settled integrator with
*           infinite gain would take
*   error   100 |Ci1 (sampled - start) - ideal| / |ideal|
* The error thus holds the finite gain of OTA1 as well as its settling, as
* the loop sees them at the end of phase 2. Sampling on the P2 edge itself
* would catch the top-plate switch starting to open. The ramp's end is a
* breakpoint, where the simulator places a timepoint, so the sample needs no
* interpolation on a moving node (design note 2.7). settle_error_pct is the
* worst error over the six steps against the bit (|u - y| of 1.5 and 1.9),
* which slew. A step with the bit is 0.1 or 0.5 of full scale, and a hold
* shift of about 0.1 mV reads as 0.3 % of it, so it reports its charge
* error only.
* The charge error compares Ci1 (final - start), with final the v1diff at
* the CK fall of cycle k+1 after the switches have opened, with the ideal
* charge, in fC, for each step in cycle order.
* The slewing time runs from the P2 rise of the cycle to the last time that
* the OTA1 input differential exceeds 0.2 V, where the input pair carries
* the whole tail current, taken at the |u - y| = 1.9 steps.
let settle_error_pct = 0
let slew_ns = 0
let p2_lead_ns = 1e3
let qerr = vector(12)
let level_v1 = vector(12)
let level_sum = vector(12)
let index = 0
while index < 12
  let cycle = index + 2
  let rise_next = cycle + 2
  let fall_this = cycle + 1
  let fall_next = cycle + 2
  meas tran start_time when v(ck)=half fall=$&fall_this
  meas tran end_time   when v(ck)=half fall=$&fall_next
  meas tran next_rise  when v(ck)=half rise=$&rise_next
  meas tran p2_rise    when v(p2)=half rise=1 td=$&start_time
  meas tran p2_fall    when v(p2)=half fall=1 td=$&p2_rise
  meas tran p2_leave   when v(p2)=late fall=1 td=$&p2_rise
  if (p2_rise < start_time) | (p2_leave < next_rise) | (p2_fall > end_time)
    echo "error: phase 2 edges out of order in cycle $&cycle"
    quit 1
  end
  meas tran v_start   find v1diff at=$&start_time
  let source_edge = 20n + (cycle + 1)*312.5n + 1n
  if source_edge > p2_leave
    echo "error: the clock source edge follows phase 2 in cycle $&cycle"
    quit 1
  end
  let lead = (p2_leave - source_edge)*1e9
  let p2_lead_ns = (lead lt p2_lead_ns) ? lead : p2_lead_ns
  meas tran v_sampled find v1diff at=$&source_edge
  meas tran v_final   find v1diff at=$&end_time
  meas tran sum_final find sumsigned at=$&end_time
  let level_v1[index]  = v_final
  let level_sum[index] = sum_final*1e6
  let step  = v_final - v_start
  let ideal = (u_step[index] - y_step[index])*cs1*full
  let error = 100*abs(ci1*(v_sampled - v_start) - ideal)/abs(ideal)
  let distance = abs(u_step[index] - y_step[index])
  if distance > 1
    let settle_error_pct = (error gt settle_error_pct) ? error : settle_error_pct
  end
  let qerr[index] = (ci1*step - ideal)*1e15
  if distance > 1.8
    meas tran slew_end when sumdiff=0.2 cross=LAST from=$&p2_rise to=$&p2_leave
    let slewing = (slew_end - p2_rise)*1e9
    let slew_ns = (slewing gt slew_ns) ? slewing : slew_ns
  end
  let index = index + 1
end

meas tran sump_min min v(xint1.sump)
meas tran sumn_min min v(xint1.sumn)
let min_sum_v = (sump_min lt sumn_min) ? sump_min : sumn_min

meas tran tail_at  find v(ota1_tail) at=$&p2_fall
meas tran sump_at  find v(xint1.sump) at=$&p2_fall
meas tran sumn_at  find v(xint1.sumn) at=$&p2_fall
let tail_v     = supply - tail_at
let input_cm_v = 0.5*(sump_at + sumn_at)

* Charge errors by input, bit (0 for -1) and, where a step repeats, the
* peak of v1 that it starts from
let qerr_p09_bit0_fc      = qerr[0]
let qerr_m055_bit0_fc     = qerr[1]
let qerr_m09_bit1_peak_fc = qerr[2]
let qerr_m09_bit1_fc      = qerr[3]
let qerr_p01_bit1_fc      = qerr[4]
let qerr_p09_bit0_peak_fc = qerr[5]
let qerr_p05_bit0_fc      = qerr[6]
let qerr_m05_bit1_fc      = qerr[7]
let qerr_p09_bit1_fc      = qerr[8]
let qerr_m09_bit0_fc      = qerr[9]
let qerr_p05_bit1_fc      = qerr[10]
let qerr_m05_bit0_fc      = qerr[11]
* Settled v1 and summing-node difference at the end of each step, for the
* model's static gain curve
let static_v1_0 = level_v1[0]
let static_sum_uv_0 = level_sum[0]
let static_v1_1 = level_v1[1]
let static_sum_uv_1 = level_sum[1]
let static_v1_2 = level_v1[2]
let static_sum_uv_2 = level_sum[2]
let static_v1_3 = level_v1[3]
let static_sum_uv_3 = level_sum[3]
let static_v1_4 = level_v1[4]
let static_sum_uv_4 = level_sum[4]
let static_v1_5 = level_v1[5]
let static_sum_uv_5 = level_sum[5]
let static_v1_6 = level_v1[6]
let static_sum_uv_6 = level_sum[6]
let static_v1_7 = level_v1[7]
let static_sum_uv_7 = level_sum[7]
let static_v1_8 = level_v1[8]
let static_sum_uv_8 = level_sum[8]
let static_v1_9 = level_v1[9]
let static_sum_uv_9 = level_sum[9]
let static_v1_10 = level_v1[10]
let static_sum_uv_10 = level_sum[10]
let static_v1_11 = level_v1[11]
let static_sum_uv_11 = level_sum[11]
print settle_error_pct slew_ns min_sum_v tail_v input_cm_v p2_lead_ns
print static_v1_0 static_v1_1 static_v1_2 static_v1_3 static_v1_4 static_v1_5
print static_v1_6 static_v1_7 static_v1_8 static_v1_9 static_v1_10 static_v1_11
print static_sum_uv_0 static_sum_uv_1 static_sum_uv_2 static_sum_uv_3 static_sum_uv_4 static_sum_uv_5
print static_sum_uv_6 static_sum_uv_7 static_sum_uv_8 static_sum_uv_9 static_sum_uv_10 static_sum_uv_11
print qerr_p09_bit0_fc qerr_m055_bit0_fc qerr_m09_bit1_peak_fc qerr_m09_bit1_fc
print qerr_p01_bit1_fc qerr_p09_bit0_peak_fc qerr_p05_bit0_fc qerr_m05_bit1_fc
print qerr_p09_bit1_fc qerr_m09_bit0_fc qerr_p05_bit1_fc qerr_m05_bit0_fc
.endc

.end
