* comparator_offset  comparator and bit latch offset by a slow ramp
* ----------------------------------------------------------------------------

.include stimulus.spice

.param period=312.5n clock_delay=10n

* ---------------------------------------------------------------- supplies
Vdd         vdd         0           {vdd}
Vmid        mid         0           {vdd/2}

* ---------------------------------------------------------------- clock
Xdriver     clk         vdd 0       clock_driver
Cwire_ck    clk         0           20f

Xclkgen     vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db  clkgen

* ---------------------------------------------------------------- adder stand-in
* Each top plate is 150 fF charged through 20 kOhm and reset to VDD/2 in
* phase 1, as in bit_timing. The differential input ramps from -1 mV at
* decision 2 to +1 mV at decision 12, 0.2 mV a decision.
Vinput_p    source_p    0  pwl(0 {vdd/2 - 0.7m} {clock_delay + 2*period} {vdd/2 - 0.5m}
+                                {clock_delay + 12*period} {vdd/2 + 0.5m} {clock_delay + 14*period} {vdd/2 + 0.6m})
Vinput_n    source_n    0  pwl(0 {vdd/2 + 0.7m} {clock_delay + 2*period} {vdd/2 + 0.5m}
+                                {clock_delay + 12*period} {vdd/2 - 0.5m} {clock_delay + 14*period} {vdd/2 - 0.6m})
Rplate_p    source_p    qp          20k
Rplate_n    source_n    qn          20k
Cplate_p    qp          0           150f
Cplate_n    qn          0           150f
Xreset_p    qp mid p1 p1b vdd 0     tgate_small
Xreset_n    qn mid p1 p1b vdd 0     tgate_small

* ---------------------------------------------------------------- comparator and latch
Xcomparator vdd 0 qp qn p2b decp_b decn_b  comparator
Xsrlatch    vdd 0 decp_b decn_b p1 p1b p2d p2db vdd dout dac1 dac1b dac0 dac0b  srlatch
Cdout       dout        0           50f

* A 0.2 mV step is lost in the default relative tolerance on nodes near 1 V.
.options reltol=1e-4 chgtol=1e-16

* ---------------------------------------------------------------- measurement
.control
save v(vdd) v(clk) v(qp) v(qn) v(decp_b) v(decn_b) v(dout)
tran 1n 4.2u

meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
let first = 2
let last = 12

* The ramp must be decided low, then high, with one change between
let failures = 0
let changes = 0
let previous = -1
let below_mv = 0
let above_mv = 0
let cycle = first
while cycle le last
  let edge = cycle + 1
  meas tran ck_rise when v(clk)=$&half rise=$&edge > /dev/null
  let ck_late = ck_rise + 50n
  meas tran input_p find v(qp) at=$&ck_rise > /dev/null
  meas tran input_n find v(qn) at=$&ck_rise > /dev/null
  meas tran decp_late find v(decp_b) at=$&ck_late > /dev/null
  meas tran decn_late find v(decn_b) at=$&ck_late > /dev/null
  if (decp_late lt half) eq (decn_late lt half)
    let failures = failures + 1
  end
  let bit = (decp_late lt half) ? 1 : 0
  if (previous ge 0) & (bit ne previous)
    let changes = changes + 1
    let above_mv = (input_p - input_n)*1e3
  end
  if bit eq 0
    let below_mv = (input_p - input_n)*1e3
  end
  let previous = bit
  let cycle = cycle + 1
end
if (changes ne 1) | (previous ne 1)
  let failures = failures + 1
end
echo "measure_failures = $&failures"
echo "decision_changes = $&changes"
if failures eq 0
  let comparator_offset_mv = (below_mv + above_mv)/2
  let offset_resolution_mv = above_mv - below_mv
  echo "comparator_offset_mv = $&comparator_offset_mv"
  echo "offset_resolution_mv = $&offset_resolution_mv"
end
.endc

.end
