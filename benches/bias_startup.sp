* bias_startup  bias start-up from power-down release
* ----------------------------------------------------------------------------

.include ../spice/int1.spice
.include ../spice/int2.spice
.include ../spice/adder.spice
.include ../spice/wire_loads.spice
.include stimulus.spice

* Gear integration for the kit latch of the clock gate, as in the
* whole-circuit decks
.options klu method=gear

.param period      = 312.5n
.param clock_delay = 20n

* ---------------------------------------------------------------- supplies
Vdda    vdda   0  {vdd}
Vddd    vddd   0  {vdd}
Vrefp   vrefp  0  {vdd}
Vrefn   vrefn  0  0
Vssa    vssa   0  0
Vssd    vssd   0  0
Vbench  vbench 0  {vdd}

* ---------------------------------------------------------------- bias reference
Vbiasref vbiasref    0        {vdd}
Xibias   ibias_meter vbiasref 0 ibias_source
Vibias   ibias_meter ibias    0

* ---------------------------------------------------------------- enable and clock
* PD and PDB come from the same kit cells as in the sequencer, and the clock
* reaches the phase generator through its clock gate.
Ven     en_source 0 pwl(0 0 300n 0 301n {vdd})
Xenable en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xpd     en vssd vssd vddd vddd pd  sky130_fd_sc_hd__clkinv_1
Xpdb    en vssd vssd vddd vddd pdb sky130_fd_sc_hd__buf_2
Xclock  clk vbench 0 clock_driver
Xgate   clk en vssd vssd vddd vddd gclk sky130_fd_sc_hd__dlclkp_1
Xclkgen vddd vssd gclk p1 p1b p1d p1db p2 p2b p2d p2db clkgen

* ---------------------------------------------------------------- bias and loads
Xbias   vdda vssa ibias pd pdb vbp vcp vcn vbn vcmi vcmo bias

* The integrators stay in reset, as in the first 20 cycles after EN, with the
* bit held at +1 on the delayed phase 2 and trim code 0.
Vsrc    src 0 {vdd/2}
Rinp    src inp 1k
Rinn    src inn 1k
Xint1 vdda vssa vddd vssd inp inn vrefp vrefn vcmi vcmo vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db vssd vddd vddd vssd
+ vssd vssd vssd vssd vssd vssd v1p v1n int1
Xint2 vdda vssa v1p v1n vrefp vrefn vcmi vcmo vbp vcp vcn vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db vssd vddd vddd vssd v2p v2n int2
Xadder vdda vssa v1p v1n v2p v2n vcmo p1 p1b p1d p1db p2d p2db qp qn adder
Xwires vssa vssd p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db vssd vddd vcmi vcmo wire_loads

* ---------------------------------------------------------------- run
.control
save v(pd) i(vibias) v(vcmi)
+ @m.xint1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xint2.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 8.3u
set run = $curplot
let ibias = i(vibias)
let tail1 = @m.xint1.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let tail2 = @m.xint2.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let vcmi  = v(vcmi)

* A failed measure keeps its old value, so each figure starts from a
* sentinel that stops the run if it remains.
let t_stop    = 8.3u
let t_last    = t_stop - 312.5n
let t_earlier = t_stop - 1.3125u
let pd_half   = 0.5*v(pd)[0]
let t_release = -1
meas tran t_release when v(pd)=$&pd_half fall=1
if (t_release le 0) | (t_release gt 1u)
  echo "error: PD does not fall in the run"
  quit 1
end

* final values over the last clock cycle, and one microsecond earlier
let ibias_final   = -1
let tail1_final   = -1
let tail2_final   = -1
let vcmi_final    = -1
let ibias_earlier = -1
let tail1_earlier = -1
let tail2_earlier = -1
let vcmi_earlier  = -1
meas tran ibias_final   avg ibias from=t_last    to=t_stop
meas tran tail1_final   avg tail1 from=t_last    to=t_stop
meas tran tail2_final   avg tail2 from=t_last    to=t_stop
meas tran vcmi_final    avg vcmi  from=t_last    to=t_stop
meas tran ibias_earlier avg ibias from=t_earlier to=t_earlier+312.5n
meas tran tail1_earlier avg tail1 from=t_earlier to=t_earlier+312.5n
meas tran tail2_earlier avg tail2 from=t_earlier to=t_earlier+312.5n
meas tran vcmi_earlier  avg vcmi  from=t_earlier to=t_earlier+312.5n
let failures = (ibias_final le 0) + (tail1_final le 0) + (tail2_final le 0) + (vcmi_final le 0)
let failures = failures + (ibias_earlier le 0) + (tail1_earlier le 0)
let failures = failures + (tail2_earlier le 0) + (vcmi_earlier le 0)
if failures gt 0
  echo "error: $&failures final values failed"
  quit 1
end

* A value still moving by 0.1 % over the last microsecond is not final, and
* its 1 % band would mean nothing.
let drift = (abs(ibias_earlier/ibias_final - 1) gt 1m) + (abs(tail1_earlier/tail1_final - 1) gt 1m)
let drift = drift + (abs(tail2_earlier/tail2_final - 1) gt 1m) + (abs(vcmi_earlier/vcmi_final - 1) gt 1m)
if drift gt 0
  echo "error: $&drift values still drift at the end of the run"
  quit 1
end

* Cycle means
* Each value is averaged over the clock cycle that ends at each time point,
* which removes the switching ripple (VCMI kicks by several percent at the
* phase edges) and can only delay a settling time. The running sum comes
* from avg() on a uniform grid, and its copy one cycle earlier from
* interpolate() in a plot whose scale is shifted by one cycle.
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

* last entry into the 1 % band
let t_ibias = -1
let t_tail1 = -1
let t_tail2 = -1
let t_vcmi  = -1
meas tran t_ibias when error_ibias=0.01 cross=last
meas tran t_tail1 when error_tail1=0.01 cross=last
meas tran t_tail2 when error_tail2=0.01 cross=last
meas tran t_vcmi  when error_vcmi=0.01  cross=last
let release  = {$run}.t_release
let failures = (t_ibias le release) + (t_tail1 le release)
let failures = failures + (t_tail2 le release) + (t_vcmi le release)
if failures gt 0
  echo "error: $&failures settling times failed"
  quit 1
end

let ibias_startup_us = (t_ibias - release)/1u
let tail1_startup_us = (t_tail1 - release)/1u
let tail2_startup_us = (t_tail2 - release)/1u
let vcmi_startup_us  = (t_vcmi - release)/1u
* larger of two as (a + b + |a - b|)/2
let worst_current    = 0.5*(ibias_startup_us + tail1_startup_us + abs(ibias_startup_us - tail1_startup_us))
let worst_current    = 0.5*(worst_current + tail2_startup_us + abs(worst_current - tail2_startup_us))
let bias_startup_us  = 0.5*(worst_current + vcmi_startup_us + abs(worst_current - vcmi_startup_us))
let ibias_ua         = {$run}.ibias_final/1u
let tail1_ua         = {$run}.tail1_final/1u
let tail2_ua         = {$run}.tail2_final/1u
let vcmi_v           = {$run}.vcmi_final

print bias_startup_us
print ibias_startup_us tail1_startup_us tail2_startup_us vcmi_startup_us
print ibias_ua tail1_ua tail2_ua vcmi_v
.endc
