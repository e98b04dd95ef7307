* trim_sweep  trim DAC codes -31 to +31 on the open-loop first integrator
* ----------------------------------------------------------------
* Schematic. Offsets are input-referred and positive where the modulator
* would read a positive input. A positive code moves the offset up.

.include ../spice/int1.spice
.include ../spice/adder.spice
.include stimulus.spice
.include trim_fixture.spice

* ---------------------------------------------------------------- timing
* A segment is a 2-cycle reset, one cycle to settle and 16 measured cycles.
* The plan's 32 cycles a code would cost 70 minutes at ss_cold, so 16 are
* measured; the drift is still 16 bit cycles with 8 of each DAC bit.
* The first reset lasts 8 cycles more, for the bias and CMFB to settle, and
* KLU runs this circuit about a third faster than the default solver.
.param period      = 312.5n
.param clock_delay = 50n
.param segment     = {20*period}
.param start       = {clock_delay + 8*period}
.option klu

* ---------------------------------------------------------------- codes
* Segment i holds code +i below 32 and -(i - 32) from 32 on, so -0 follows
* +31. Each source drives an inverter, so it is low while its pin is high.
* The pins change 3 ns apart, because edges that should coincide but come
* from different pulse arithmetic stop the transient (timestep too small).
Vreset reset_source 0 pulse(0     {vdd} {start + 2*period + 5n} 1n 1n {segment - 2*period - 1n} {segment})
Vtrim0 trim_source0 0 pulse({vdd} 0     {start + segment + 20n}    1n 1n {segment - 1n}    {2*segment})
Vtrim1 trim_source1 0 pulse({vdd} 0     {start + 2*segment + 23n}  1n 1n {2*segment - 1n}  {4*segment})
Vtrim2 trim_source2 0 pulse({vdd} 0     {start + 4*segment + 26n}  1n 1n {4*segment - 1n}  {8*segment})
Vtrim3 trim_source3 0 pulse({vdd} 0     {start + 8*segment + 29n}  1n 1n {8*segment - 1n}  {16*segment})
Vtrim4 trim_source4 0 pulse({vdd} 0     {start + 16*segment + 32n} 1n 1n {16*segment - 1n} {32*segment})
Vtrim5 trim_source5 0 pulse({vdd} 0     {start + 32*segment + 35n} 1n 1n {64*segment}      {128*segment})

Xfixture reset_source trim_source0 trim_source1 trim_source2 trim_source3 trim_source4
+ trim_source5 v1p v1n trim_fixture

* ---------------------------------------------------------------- measurement
* Vos = delta(v1) Ci1 / (16 Cs1), with v1 taken 15 ns before the end of
* phase 1. A failed measure keeps its sentinel and is counted.
.control
save v(v1p) v(v1n)
tran 2n 402.6u
let v1diff = v(v1p) - v(v1n)

let period    = 312.5n
let segment   = 20*period
let first     = 50n + 8*period + 3*period + period/2 - 15n
let offsets   = vector(64)*0
let failures  = 0

let index = 0
while index lt 64
  let t_start = first + index*segment
  let t_end   = t_start + 16*period
  let level_start = 1e3
  let level_end   = 1e3
  meas tran level_start find v1diff at=$&t_start > /dev/null
  meas tran level_end   find v1diff at=$&t_end   > /dev/null
  if (level_start gt 10) | (level_end gt 10)
    let failures = failures + 1
  end
  let offsets[index] = (level_end - level_start)*5/16*1000
  let index = index + 1
end

* TRIM[5], TRIM[4:0] and the offset of each segment, for the datasheet
echo "sign magnitude offset_mv" > trim_offsets.txt
let index = 0
while index lt 64
  let sign      = (index gt 31) ? 1 : 0
  let magnitude = index - 32*sign
  let value     = offsets[index]
  echo "$&sign $&magnitude $&value" >> trim_offsets.txt
  let index = index + 1
end

* code c sits at index c, and code -c at index 32 + c
let step_min = 1e3
let step_max = -1e3
let code = -31
while code lt 31
  if code lt 0
    let lower = offsets[32 - code]
  else
    let lower = offsets[code]
  end
  if code lt -1
    let upper = offsets[31 - code]
  else
    let upper = offsets[code + 1]
  end
  let step = upper - lower
  let step_min = (step lt step_min) ? step : step_min
  let step_max = (step gt step_max) ? step : step_max
  let code = code + 1
end

let offset_code0_mv      = offsets[0]
let offset_minus_zero_mv = offsets[32]
let step_m1_0_mv         = offsets[0] - offsets[33]
let step_0_p1_mv         = offsets[1] - offsets[0]
let trim_pos_mv          = offsets[31] - offsets[0]
let trim_neg_mv          = offsets[0] - offsets[63]
let trim_step_min_mv     = step_min
let trim_step_max_mv     = step_max

echo "measure_failures = $&failures"
if failures = 0
  echo "trim_pos_mv = $&trim_pos_mv"
  echo "trim_neg_mv = $&trim_neg_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
  echo "trim_step_max_mv = $&trim_step_max_mv"
  echo "step_m1_0_mv = $&step_m1_0_mv"
  echo "step_0_p1_mv = $&step_0_p1_mv"
  echo "offset_code0_mv = $&offset_code0_mv"
  echo "offset_minus_zero_mv = $&offset_minus_zero_mv"
end
.endc

.end
