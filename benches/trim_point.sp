* trim_point  offset trim of one mismatch sample, open-loop first integrator
* ----------------------------------------------------------------------------
* trim_search.tcl copies this deck into the run folder and fills in every
* field between at signs. int1 comes from @NETLIST@, extracted from its layout
* unless signoff runs the schematic. The header's own .temp is overridden by
* "option temp" before each transient, and the sample's mismatch stays the
* same through all three, because the circuit is never reloaded.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/adder.spice
.include @ROOT@/spice/wire_loads.spice
.include @ROOT@/benches/stimulus.spice
.include @ROOT@/benches/int1_load.spice
.include @ROOT@/benches/trim_fixture.spice

* ---------------------------------------------------------------- timing
* Every transient starts the OTA1 outputs and CMFB control near balance
* (.ic below) and holds the reset for 4 cycles while the bias and CMFB
* settle. Segments then follow from cycle 5 with no reset between them: 8
* cycles for code 0 and the chosen code, and 4 for each weight, which is a
* larger shift.
.param period      = 312.5n
.param clock_delay = 50n

* abstol is raised, because at -40 C the default held Newton for 10
* iterations a timepoint on picoampere currents, which carry no charge that
* matters here. Design note 2.7 gives the run with every tolerance below
* tightened tenfold.
.option klu reltol=1e-3 abstol=1e-10 vntol=1e-6 chgtol=1e-14

* ---------------------------------------------------------------- stimulus
* The trim sources are rewritten before each transient. Each drives an
* inverter, so it is low while its pin is high.
Vreset reset_source 0 pwl(0 0 {clock_delay + 4*period + 10n} 0 {clock_delay + 4*period + 11n} {vdd})
Vtrim0 trim_source0 0 pwl(0 {vdd} 1 {vdd})
Vtrim1 trim_source1 0 pwl(0 {vdd} 1 {vdd})
Vtrim2 trim_source2 0 pwl(0 {vdd} 1 {vdd})
Vtrim3 trim_source3 0 pwl(0 {vdd} 1 {vdd})
Vtrim4 trim_source4 0 pwl(0 {vdd} 1 {vdd})
Vtrim5 trim_source5 0 pwl(0 {vdd} 1 {vdd})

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

.control
save v(v1p) v(v1n)

* Each transient opens a new plot. Constants made before the first one stay
* visible, and measured figures are carried on as variables. A failed measure
* keeps its sentinel and is counted.
let high    = @VDD@
let period  = 312.5n
let cycles  = 8
let weight_cycles  = 4
let segment = cycles*period
let weight_segment = weight_cycles*period
let start   = 50n + 5*period
let first   = start + period/2 - 15n
let stop_code0   = start + segment + period/2
let stop_weights = start + 5*weight_segment + period/2
let stop_checks  = start + 2*segment + period/2

* Pin k changes 20 + 3k ns into a segment, in phase 1. Edges that should
* coincide but come from different arithmetic stop the transient (timestep
* too small), so no two sources switch together.
let weight_on0  = start + 20n
let weight_on1  = start + weight_segment + 23n
let weight_on2  = start + 2*weight_segment + 26n
let weight_on3  = start + 3*weight_segment + 29n
let weight_on4  = start + 4*weight_segment + 32n
let weight_up0  = weight_on0 + 1n
let weight_up1  = weight_on1 + 1n
let weight_up2  = weight_on2 + 1n
let weight_up3  = weight_on3 + 1n
let weight_up4  = weight_on4 + 1n
let weight_off0 = weight_on0 + weight_segment
let weight_off1 = weight_on1 + weight_segment
let weight_off2 = weight_on2 + weight_segment
let weight_off3 = weight_on3 + weight_segment
let weight_off4 = weight_on4 + weight_segment
let weight_end0 = weight_off0 + 1n
let weight_end1 = weight_off1 + 1n
let weight_end2 = weight_off2 + 1n
let weight_end3 = weight_off3 + 1n
let weight_end4 = weight_off4 + 1n
let chosen_on0  = start + segment + 20n
let chosen_on1  = start + segment + 23n
let chosen_on2  = start + segment + 26n
let chosen_on3  = start + segment + 29n
let chosen_on4  = start + segment + 32n
let chosen_on5  = start + segment + 35n
let chosen_up0  = chosen_on0 + 1n
let chosen_up1  = chosen_on1 + 1n
let chosen_up2  = chosen_on2 + 1n
let chosen_up3  = chosen_on3 + 1n
let chosen_up4  = chosen_on4 + 1n
let chosen_up5  = chosen_on5 + 1n
set failures = 0

* begin of the 27 C measurement
* ---------------------------------------------------------------- code 0 at 27 C
option temp=27
tran 2n $&stop_code0
let v1diff  = v(v1p) - v(v1n)
let level_start = 1e3
let level_end   = 1e3
let t_end = first + segment
meas tran level_start find v1diff at=$&first > /dev/null
meas tran level_end   find v1diff at=$&t_end > /dev/null
let failures = $failures + ((level_start gt 10) | (level_end gt 10))
let offset_27c_mv = (level_end - level_start)*5/cycles*1000
set failures = $&failures
set offset_27c_mv = $&offset_27c_mv

* ---------------------------------------------------------------- weights at 27 C
* Segment k holds bit k alone, with the sign that opposes the offset: a
* positive offset needs a negative code (TRIM5 high).
let sign_level = (offset_27c_mv gt 0) ? 0 : high
alter @Vtrim0[pwl] = [ 0 $&high $&weight_on0 $&high $&weight_up0 0 $&weight_off0 0 $&weight_end0 $&high ]
alter @Vtrim1[pwl] = [ 0 $&high $&weight_on1 $&high $&weight_up1 0 $&weight_off1 0 $&weight_end1 $&high ]
alter @Vtrim2[pwl] = [ 0 $&high $&weight_on2 $&high $&weight_up2 0 $&weight_off2 0 $&weight_end2 $&high ]
alter @Vtrim3[pwl] = [ 0 $&high $&weight_on3 $&high $&weight_up3 0 $&weight_off3 0 $&weight_end3 $&high ]
alter @Vtrim4[pwl] = [ 0 $&high $&weight_on4 $&high $&weight_up4 0 $&weight_off4 0 $&weight_end4 $&high ]
alter @Vtrim5[pwl] = [ 0 $&sign_level 1 $&sign_level ]
tran 2n $&stop_weights
let v1diff  = v(v1p) - v(v1n)
let offset  = $offset_27c_mv
let failures = $failures
let weights = vector(5)*0
let bit = 0
while bit lt 5
  let t_start = first + bit*weight_segment
  let t_end   = t_start + weight_segment
  let level_start = 1e3
  let level_end   = 1e3
  meas tran level_start find v1diff at=$&t_start > /dev/null
  meas tran level_end   find v1diff at=$&t_end   > /dev/null
  let failures = failures + ((level_start gt 10) | (level_end gt 10))
  let shifted  = (level_end - level_start)*5/weight_cycles*1000
  let weights[bit] = (offset gt 0) ? offset - shifted : shifted - offset
  let bit = bit + 1
end
let weight1  = weights[0]
let weight2  = weights[1]
let weight4  = weights[2]
let weight8  = weights[3]
let weight16 = weights[4]
set failures    = $&failures
set weight1_mv  = $&weight1
set weight2_mv  = $&weight2
set weight4_mv  = $&weight4
set weight8_mv  = $&weight8
set weight16_mv = $&weight16

* ---------------------------------------------------------------- search
* The production search runs on the loop model, given the offset and weights
* just measured. The call prints the pin word TRIM[5:0] as a number, or
* nothing if the search fails, which leaves the word at -1.
set chosen = `tclsh @ROOT@/benches/trim_search.tcl word @FULLSCALE@ $offset_27c_mv $weight1_mv $weight2_mv $weight4_mv $weight8_mv $weight16_mv`
let trim_word = -1
let trim_word = $chosen
let failures  = $failures + ((trim_word lt 0) | (trim_word gt 63))

* end of the 27 C measurement
* ---------------------------------------------------------------- code 0 and the chosen code at the row's temperature
* Segment 0 holds code 0 and segment 1 the chosen code.
let word    = (trim_word lt 0) ? 0 : trim_word
let level0  = ((floor(word/1)  - 2*floor(word/2) ) gt 0.5) ? 0 : high
let level1  = ((floor(word/2)  - 2*floor(word/4) ) gt 0.5) ? 0 : high
let level2  = ((floor(word/4)  - 2*floor(word/8) ) gt 0.5) ? 0 : high
let level3  = ((floor(word/8)  - 2*floor(word/16)) gt 0.5) ? 0 : high
let level4  = ((floor(word/16) - 2*floor(word/32)) gt 0.5) ? 0 : high
let level5  = ((floor(word/32) - 2*floor(word/64)) gt 0.5) ? 0 : high
alter @Vtrim0[pwl] = [ 0 $&high $&chosen_on0 $&high $&chosen_up0 $&level0 ]
alter @Vtrim1[pwl] = [ 0 $&high $&chosen_on1 $&high $&chosen_up1 $&level1 ]
alter @Vtrim2[pwl] = [ 0 $&high $&chosen_on2 $&high $&chosen_up2 $&level2 ]
alter @Vtrim3[pwl] = [ 0 $&high $&chosen_on3 $&high $&chosen_up3 $&level3 ]
alter @Vtrim4[pwl] = [ 0 $&high $&chosen_on4 $&high $&chosen_up4 $&level4 ]
alter @Vtrim5[pwl] = [ 0 $&high $&chosen_on5 $&high $&chosen_up5 $&level5 ]
set trim_word = $&trim_word
set failures  = $&failures
option temp=@ROW_TEMP@
tran 2n $&stop_checks
let v1diff   = v(v1p) - v(v1n)
let failures = $failures
let offsets  = vector(2)*0
let index = 0
while index lt 2
  let t_start = first + index*segment
  let t_end   = t_start + segment
  let level_start = 1e3
  let level_end   = 1e3
  meas tran level_start find v1diff at=$&t_start > /dev/null
  meas tran level_end   find v1diff at=$&t_end   > /dev/null
  let failures = failures + ((level_start gt 10) | (level_end gt 10))
  let offsets[index] = (level_end - level_start)*5/cycles*1000
  let index = index + 1
end
let offset_untrimmed_mv = offsets[0]
let offset_trimmed_mv   = abs(offsets[1])

echo "measure_failures = $&failures"
if failures = 0
  echo "offset_27c_mv = $offset_27c_mv"
  echo "weight1_mv = $weight1_mv"
  echo "weight2_mv = $weight2_mv"
  echo "weight4_mv = $weight4_mv"
  echo "weight8_mv = $weight8_mv"
  echo "weight16_mv = $weight16_mv"
  echo "trim_word = $trim_word"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_trimmed_mv = $&offset_trimmed_mv"
end
.endc

.end
