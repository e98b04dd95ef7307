* trim_sweep  trim DAC steps on the open-loop first integrator
* ----------------------------------------------------------------------------
* Offsets are input-referred and positive where the modulator
* would read a positive input. A positive code moves the offset up.
*
* The DAC is binary-weighted, so the bench measures +0, -0 and each weight of
* either sign, and builds every other code by superposition.

.include ../spice/adder.spice
.include ../spice/wire_loads.spice
.include stimulus.spice
.include int1_load.spice
.include trim_fixture.spice

* ---------------------------------------------------------------- timing
* The OTA1 outputs and CMFB control start near balance (.ic below), and the
* reset holds for 4 cycles while the bias and CMFB settle. The segments then
* follow from cycle 5 with no reset between them: 8 cycles for +0 and -0,
* and 4 for each weight, which is a larger shift (design note 2.6). The
* signs alternate, so v1 stays within one segment's drift of zero.
.param period         = 312.5n
.param clock_delay    = 50n
.param cycles         = 8
.param weight_cycles  = 4
.param segment        = {cycles*period}
.param weight_segment = {weight_cycles*period}
.param start          = {clock_delay + 5*period}
.param weights        = {start + 2*segment}

* The steps are a few hundred microvolts, so reltol is tightened tenfold
* from its default of 1e-3. abstol is raised, because at ss_cold the default held
* Newton for 15 iterations a timepoint on picoampere currents, which carry
* no charge that matters here. Design note 2.7 gives the run with every
* tolerance below tightened tenfold. The matrix is solved by Sparse, not
* KLU: with KLU the transient stopped with a timestep too small at a clock
* edge at every corner on the extracted core, whatever the integration
* method (design note 5.12).
.option sparse reltol=1e-4 abstol=1e-10 vntol=1e-6 chgtol=1e-14

* ---------------------------------------------------------------- codes
*   segment  0   1   2   3   4   5   6   7   8   9   10   11
*   code    +0  -0  +1  -1  +2  -2  +4  -4  +8  -8  +16  -16
*   cycles   8   8   4   4   4   4   4   4   4   4   4    4
* Each source drives an inverter, so it is low while its pin is high. The
* pins change in phase 1, 20 + 3k ns into a segment, because edges that
* should coincide but come from different pulse arithmetic stop the
* transient (timestep too small). Bit k is set in segments 2 + 2k and
* 3 + 2k, and the sign in every odd segment.
Vreset reset_source 0 pwl(0 0 {clock_delay + 4*period + 10n} 0 {clock_delay + 4*period + 11n} {vdd})
Vtrim0 trim_source0 0 pulse({vdd} 0 {weights + 20n}                  1n 1n {2*weight_segment - 1n} {24*segment})
Vtrim1 trim_source1 0 pulse({vdd} 0 {weights + 2*weight_segment + 23n} 1n 1n {2*weight_segment - 1n} {24*segment})
Vtrim2 trim_source2 0 pulse({vdd} 0 {weights + 4*weight_segment + 26n} 1n 1n {2*weight_segment - 1n} {24*segment})
Vtrim3 trim_source3 0 pulse({vdd} 0 {weights + 6*weight_segment + 29n} 1n 1n {2*weight_segment - 1n} {24*segment})
Vtrim4 trim_source4 0 pulse({vdd} 0 {weights + 8*weight_segment + 32n} 1n 1n {2*weight_segment - 1n} {24*segment})
Vtrim5 trim_source5 0 pwl(0 {vdd}
+ {start + segment + 35n} {vdd} {start + segment + 36n} 0
+ {start + 2*segment + 35n} 0 {start + 2*segment + 36n} {vdd}
+ {weights + weight_segment + 35n} {vdd} {weights + weight_segment + 36n} 0
+ {weights + 2*weight_segment + 35n} 0 {weights + 2*weight_segment + 36n} {vdd}
+ {weights + 3*weight_segment + 35n} {vdd} {weights + 3*weight_segment + 36n} 0
+ {weights + 4*weight_segment + 35n} 0 {weights + 4*weight_segment + 36n} {vdd}
+ {weights + 5*weight_segment + 35n} {vdd} {weights + 5*weight_segment + 36n} 0
+ {weights + 6*weight_segment + 35n} 0 {weights + 6*weight_segment + 36n} {vdd}
+ {weights + 7*weight_segment + 35n} {vdd} {weights + 7*weight_segment + 36n} 0
+ {weights + 8*weight_segment + 35n} 0 {weights + 8*weight_segment + 36n} {vdd}
+ {weights + 9*weight_segment + 35n} {vdd} {weights + 9*weight_segment + 36n} 0
+ {weights + 10*weight_segment + 35n} 0 {weights + 10*weight_segment + 36n} {vdd})

Xfixture reset_source trim_source0 trim_source1 trim_source2 trim_source3 trim_source4
+ trim_source5 v1p v1n trim_fixture
* CTRL is xota.ctrl in the schematic and ctrl in the extracted core,
* and signoff renames neither inside the fixture. An .ic on a node that does
* not exist stops ngspice, so both names are joined to one node through 1 Ohm
* and the .ic is set there. The name that does not exist is a node of its
* own, and no current flows in either resistor once the operating point is
* found.
Rctrl_schematic xfixture.xint1.xota.ctrl ota1_ctrl 1
Rctrl_extracted xfixture.xint1.ctrl ota1_ctrl 1
.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(ota1_ctrl)={0.4*vdd}

* ---------------------------------------------------------------- measurement
* Vos = delta(v1) Ci1 / (n Cs1) over the n cycles of a segment, with v1
* taken 15 ns before the end of phase 1. A failed measure keeps its sentinel
* and is counted.
.control
save v(v1p) v(v1n)
let period         = 312.5n
let cycles         = 8
let weight_cycles  = 4
let segment        = cycles*period
let weight_segment = weight_cycles*period
let first          = 50n + 5*period + period/2 - 15n
let stop           = first + 2*segment + 10*weight_segment + 15n
tran 2n $&stop
let v1diff = v(v1p) - v(v1n)

let measured = vector(12)*0
let failures = 0

let index = 0
while index lt 12
  if index lt 2
    let length  = cycles
    let t_start = first + index*segment
  else
    let length  = weight_cycles
    let t_start = first + 2*segment + (index - 2)*weight_segment
  end
  let t_end = t_start + length*period
  let level_start = 1e3
  let level_end   = 1e3
  meas tran level_start find v1diff at=$&t_start > /dev/null
  meas tran level_end   find v1diff at=$&t_end   > /dev/null
  if (level_start gt 10) | (level_end gt 10)
    let failures = failures + 1
  end
  let measured[index] = (level_end - level_start)*5/length*1000
  let index = index + 1
end

* weights of either sign, from +0 and -0
let plus_zero  = measured[0]
let minus_zero = measured[1]
let weight_plus  = vector(5)*0
let weight_minus = vector(5)*0
let bit = 0
while bit lt 5
  let weight_plus[bit]  = measured[2 + 2*bit] - plus_zero
  let weight_minus[bit] = minus_zero - measured[3 + 2*bit]
  let bit = bit + 1
end

* offset of code c at index c + 31, code 0 taken as +0
let offsets = vector(63)*0
let code = -31
while code lt 32
  let magnitude = abs(code)
  let sum = 0
  let bit = 0
  let place = 1
  while bit lt 5
    let set_bit = floor(magnitude/place) - 2*floor(magnitude/(2*place))
    if code lt 0
      let sum = sum - set_bit*weight_minus[bit]
    else
      let sum = sum + set_bit*weight_plus[bit]
    end
    let bit = bit + 1
    let place = 2*place
  end
  let offsets[code + 31] = ((code lt 0) ? minus_zero : plus_zero) + sum
  let code = code + 1
end

let step_min = 1e3
let step_max = -1e3
let index = 0
while index lt 62
  let step = offsets[index + 1] - offsets[index]
  let step_min = (step lt step_min) ? step : step_min
  let step_max = (step gt step_max) ? step : step_max
  let index = index + 1
end

* TRIM[5], TRIM[4:0] and the offset of each code, for the datasheet
echo "sign magnitude offset_mv" > trim_offsets.txt
echo "1 0 $&minus_zero" >> trim_offsets.txt
let code = -31
while code lt 32
  let sign      = (code lt 0) ? 1 : 0
  let magnitude = abs(code)
  let value     = offsets[code + 31]
  echo "$&sign $&magnitude $&value" >> trim_offsets.txt
  let code = code + 1
end

let offset_code0_mv      = plus_zero
let offset_minus_zero_mv = minus_zero
let step_m1_0_mv         = offsets[31] - offsets[30]
let step_0_p1_mv         = offsets[32] - offsets[31]
let trim_pos_mv          = offsets[62] - offsets[31]
let trim_neg_mv          = offsets[31] - offsets[0]
let trim_step_min_mv     = step_min
let trim_step_max_mv     = step_max
let weight1_plus_mv      = weight_plus[0]
let weight16_plus_mv     = weight_plus[4]
let weight1_minus_mv     = weight_minus[0]
let weight16_minus_mv    = weight_minus[4]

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
  echo "weight1_plus_mv = $&weight1_plus_mv"
  echo "weight16_plus_mv = $&weight16_plus_mv"
  echo "weight1_minus_mv = $&weight1_minus_mv"
  echo "weight16_minus_mv = $&weight16_minus_mv"
end
.endc

.end
