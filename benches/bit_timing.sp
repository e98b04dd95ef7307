* bit_timing  clock generator, comparator and bit latch timing
* ----------------------------------------------------------------------------

.include stimulus.spice

.param period=312.5n clock_delay=10n

* ---------------------------------------------------------------- supplies
Vdd         vdd         0           {vdd}
Vclkgen     vdd         vdd_clkgen  0
Vcomparator vdd         vdd_compare 0
Vmid        mid         0           {vdd/2}

* ---------------------------------------------------------------- clock
* CLK reaches the clock generator through the sequencer's enable and phase
* gates.
Xdriver     clk         vdd 0       clock_driver
Xgate       clk         vdd 0 0 vdd vdd enabled sky130_fd_sc_hd__dlclkp_1
Xphase      enabled     vdd 0 0 vdd vdd ck      sky130_fd_sc_hd__dlclkp_1
Cwire_ck    ck          0           20f

Xclkgen     vdd_clkgen 0 ck p1 p1b p1d p1db p2 p2b p2d p2db  clkgen

* ---------------------------------------------------------------- adder stand-in
* A bench stimulus stands in for the adder: each top plate is 150 fF charged
* through 20 kOhm from a PWL source, which rests at VDD/2 in phase 1, as the
* top plates are reset by their own switches, and steps to the next input
* 11 ns into phase 2.
* Decisions 0 to 15 see +200 +200 +200 -1 +1 +1 -200 +1 -1 -1 +200 +1 -200
* -1 +1 -1 mV, so large inputs precede small ones of either sign.
Vinput_p source_p 0 pwl(0 {vdd/2+100m} 20n {vdd/2+100m} 21n {vdd/2} 176.25n {vdd/2}
+   177.25n {vdd/2+100m} 332.5n {vdd/2+100m} 333.5n {vdd/2} 488.75n {vdd/2}
+   489.75n {vdd/2+100m} 645n {vdd/2+100m} 646n {vdd/2} 801.25n {vdd/2}
+   802.25n {vdd/2-0.5m} 957.5n {vdd/2-0.5m} 958.5n {vdd/2} 1113.75n {vdd/2}
+   1114.75n {vdd/2+0.5m} 1270n {vdd/2+0.5m} 1271n {vdd/2} 1426.25n {vdd/2}
+   1427.25n {vdd/2+0.5m} 1582.5n {vdd/2+0.5m} 1583.5n {vdd/2} 1738.75n {vdd/2}
+   1739.75n {vdd/2-100m} 1895n {vdd/2-100m} 1896n {vdd/2} 2051.25n {vdd/2}
+   2052.25n {vdd/2+0.5m} 2207.5n {vdd/2+0.5m} 2208.5n {vdd/2} 2363.75n {vdd/2}
+   2364.75n {vdd/2-0.5m} 2520n {vdd/2-0.5m} 2521n {vdd/2} 2676.25n {vdd/2}
+   2677.25n {vdd/2-0.5m} 2832.5n {vdd/2-0.5m} 2833.5n {vdd/2} 2988.75n {vdd/2}
+   2989.75n {vdd/2+100m} 3145n {vdd/2+100m} 3146n {vdd/2} 3301.25n {vdd/2}
+   3302.25n {vdd/2+0.5m} 3457.5n {vdd/2+0.5m} 3458.5n {vdd/2} 3613.75n {vdd/2}
+   3614.75n {vdd/2-100m} 3770n {vdd/2-100m} 3771n {vdd/2} 3926.25n {vdd/2}
+   3927.25n {vdd/2-0.5m} 4082.5n {vdd/2-0.5m} 4083.5n {vdd/2} 4238.75n {vdd/2}
+   4239.75n {vdd/2+0.5m} 4395n {vdd/2+0.5m} 4396n {vdd/2} 4551.25n {vdd/2}
+   4552.25n {vdd/2-0.5m})
Vinput_n source_n 0 pwl(0 {vdd/2-100m} 20n {vdd/2-100m} 21n {vdd/2} 176.25n {vdd/2}
+   177.25n {vdd/2-100m} 332.5n {vdd/2-100m} 333.5n {vdd/2} 488.75n {vdd/2}
+   489.75n {vdd/2-100m} 645n {vdd/2-100m} 646n {vdd/2} 801.25n {vdd/2}
+   802.25n {vdd/2+0.5m} 957.5n {vdd/2+0.5m} 958.5n {vdd/2} 1113.75n {vdd/2}
+   1114.75n {vdd/2-0.5m} 1270n {vdd/2-0.5m} 1271n {vdd/2} 1426.25n {vdd/2}
+   1427.25n {vdd/2-0.5m} 1582.5n {vdd/2-0.5m} 1583.5n {vdd/2} 1738.75n {vdd/2}
+   1739.75n {vdd/2+100m} 1895n {vdd/2+100m} 1896n {vdd/2} 2051.25n {vdd/2}
+   2052.25n {vdd/2-0.5m} 2207.5n {vdd/2-0.5m} 2208.5n {vdd/2} 2363.75n {vdd/2}
+   2364.75n {vdd/2+0.5m} 2520n {vdd/2+0.5m} 2521n {vdd/2} 2676.25n {vdd/2}
+   2677.25n {vdd/2+0.5m} 2832.5n {vdd/2+0.5m} 2833.5n {vdd/2} 2988.75n {vdd/2}
+   2989.75n {vdd/2-100m} 3145n {vdd/2-100m} 3146n {vdd/2} 3301.25n {vdd/2}
+   3302.25n {vdd/2-0.5m} 3457.5n {vdd/2-0.5m} 3458.5n {vdd/2} 3613.75n {vdd/2}
+   3614.75n {vdd/2+100m} 3770n {vdd/2+100m} 3771n {vdd/2} 3926.25n {vdd/2}
+   3927.25n {vdd/2+0.5m} 4082.5n {vdd/2+0.5m} 4083.5n {vdd/2} 4238.75n {vdd/2}
+   4239.75n {vdd/2-0.5m} 4395n {vdd/2-0.5m} 4396n {vdd/2} 4551.25n {vdd/2}
+   4552.25n {vdd/2+0.5m})
Rplate_p    source_p    qp          20k
Rplate_n    source_n    qn          20k
Cplate_p    qp          0           150f
Cplate_n    qn          0           150f
Xreset_p    qp mid p1 p1b vdd 0     tgate_small
Xreset_n    qn mid p1 p1b vdd 0     tgate_small

* ---------------------------------------------------------------- comparator and latch
Xcomparator vdd_compare 0 qp qn p2b decp_b decn_b  comparator
Xsrlatch    vdd 0 decp_b decn_b p1 p1b p2d p2db vdd dout dac1 dac1b dac0 dac0b  srlatch
Cdout       dout        0           50f

* ---------------------------------------------------------------- switch loads
* The switch gates of the other blocks, as tgates with both ends at VDD/2:
* int1, OTA1 and OTA2 (as large tgates of the same gate width), int2, the
* adder's bottom plates and the trim DAC.
Xp1_01  mid mid p1 p1b vdd 0  tgate_large
Xp1_02  mid mid p1 p1b vdd 0  tgate_large
Xp1_03  mid mid p1 p1b vdd 0  tgate_large
Xp1_04  mid mid p1 p1b vdd 0  tgate_large
Xp1_05  mid mid p1 p1b vdd 0  tgate_large
Xp1_06  mid mid p1 p1b vdd 0  tgate_large
Xp1_07  mid mid p1 p1b vdd 0  tgate_large
Xp1_08  mid mid p1 p1b vdd 0  tgate_large
Xp1_09  mid mid p1 p1b vdd 0  tgate_small
Xp1_10  mid mid p1 p1b vdd 0  tgate_small
Xp1_11  mid mid p1 p1b vdd 0  tgate_small
Xp1_12  mid mid p1 p1b vdd 0  tgate_small
Xp1_13  mid mid p1 p1b vdd 0  tgate_small
Xp1_14  mid mid p1 p1b vdd 0  tgate_small
Xp1_15  mid mid p1 p1b vdd 0  tgate_small

Xp2_01  mid mid p2 p2b vdd 0  tgate_large
Xp2_02  mid mid p2 p2b vdd 0  tgate_large
Xp2_03  mid mid p2 p2b vdd 0  tgate_large
Xp2_04  mid mid p2 p2b vdd 0  tgate_large
Xp2_05  mid mid p2 p2b vdd 0  tgate_large
Xp2_06  mid mid p2 p2b vdd 0  tgate_large
Xp2_07  mid mid p2 p2b vdd 0  tgate_large
Xp2_08  mid mid p2 p2b vdd 0  tgate_large
Xp2_09  mid mid p2 p2b vdd 0  tgate_small
Xp2_10  mid mid p2 p2b vdd 0  tgate_small
Xp2_11  mid mid p2 p2b vdd 0  tgate_small
Xp2_12  mid mid p2 p2b vdd 0  tgate_small
Xp2_13  mid mid p2 p2b vdd 0  tgate_small
Xp2_14  mid mid p2 p2b vdd 0  tgate_small

Xp1d_01 mid mid p1d p1db vdd 0  tgate_large
Xp1d_02 mid mid p1d p1db vdd 0  tgate_large
Xp1d_03 mid mid p1d p1db vdd 0  tgate_small
Xp1d_04 mid mid p1d p1db vdd 0  tgate_small
Xp1d_05 mid mid p1d p1db vdd 0  tgate_small
Xp1d_06 mid mid p1d p1db vdd 0  tgate_small
Xp1d_07 mid mid p1d p1db vdd 0  tgate_small
Xp1d_08 mid mid p1d p1db vdd 0  tgate_small
Xp1d_09 mid mid p1d p1db vdd 0  tgate_small
Xp1d_10 mid mid p1d p1db vdd 0  tgate_small
Xp1d_11 mid mid p1d p1db vdd 0  tgate_small

Xp2d_01 mid mid p2d p2db vdd 0  tgate_small
Xp2d_02 mid mid p2d p2db vdd 0  tgate_small
Xp2d_03 mid mid p2d p2db vdd 0  tgate_small
Xp2d_04 mid mid p2d p2db vdd 0  tgate_small
Xp2d_05 mid mid p2d p2db vdd 0  tgate_small
Xp2d_06 mid mid p2d p2db vdd 0  tgate_small
Xp2d_07 mid mid p2d p2db vdd 0  tgate_small
Xp2d_08 mid mid p2d p2db vdd 0  tgate_small

Xdac1_01 mid mid dac1 dac1b vdd 0  tgate_reference_large
Xdac1_02 mid mid dac1 dac1b vdd 0  tgate_reference_large
Xdac1_03 mid mid dac1 dac1b vdd 0  tgate_reference_small
Xdac1_04 mid mid dac1 dac1b vdd 0  tgate_reference_small
Xdac0_01 mid mid dac0 dac0b vdd 0  tgate_reference_large
Xdac0_02 mid mid dac0 dac0b vdd 0  tgate_reference_large
Xdac0_03 mid mid dac0 dac0b vdd 0  tgate_reference_small
Xdac0_04 mid mid dac0 dac0b vdd 0  tgate_reference_small

* estimated wire loads, as at the top level
Cwire_p1    p1          0           40f
Cwire_p1b   p1b         0           40f
Cwire_p1d   p1d         0           40f
Cwire_p1db  p1db        0           40f
Cwire_p2    p2          0           40f
Cwire_p2b   p2b         0           40f
Cwire_p2d   p2d         0           40f
Cwire_p2db  p2db        0           40f
Cwire_dac1  dac1        0           20f
Cwire_dac1b dac1b       0           20f
Cwire_dac0  dac0        0           20f
Cwire_dac0b dac0b       0           20f

* ---------------------------------------------------------------- measurement
* A 1 mV decision is lost in the default relative tolerance of 1e-3 on
* nodes near 1 V, and the kit cells' femtofarad nodes escape the default
* charge tolerance, so both are tightened.
.options reltol=1e-4 chgtol=1e-16

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p2) v(p2b) v(p2d) v(qp) v(qn) v(decp_b) v(decn_b)
+ v(dac1) v(dac1b) v(dac0) v(dac0b) v(dout) i(vclkgen) i(vcomparator)
tran 1n 4.95u

meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
let period = 312.5n
let first = 3
let last = 15
* bit of each decision, and where its input is the 1 mV one
compose expected values 1 1 1 0 1 1 0 1 0 0 1 1 0 0 1 0
compose small    values 0 0 0 1 1 1 0 1 1 1 0 1 0 1 1 1

let failures = 0
let decision_errors = 0
let bit_hold = 1
let gap = 1
let decide = 0
let settle = 1
let delay = 0
let delay_seen = 0
let small_input = 1
let static_current = 0

let cycle = first
while cycle le last
  let edge = cycle + 1

  * clock pin edges
  meas tran ck_rise when v(clk)=$&half rise=$&edge > /dev/null
  meas tran ck_fall when v(clk)=$&half fall=$&edge > /dev/null
  if (ck_rise lt cycle*period) | (ck_rise gt cycle*period + 20n) | (ck_fall lt ck_rise)
    let failures = failures + 1
  end
  let ck_late = ck_rise + 50n
  let fall_late = ck_fall + 50n

  * phase 2 off, then P2D off, then phase 1 on
  meas tran p2_fall when v(p2)=$&half fall=1 td=$&ck_rise > /dev/null
  meas tran p2b_rise when v(p2b)=$&half rise=1 td=$&ck_rise > /dev/null
  meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&ck_rise > /dev/null
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&ck_rise > /dev/null
  meas tran p1b_fall when v(p1b)=$&half fall=1 td=$&ck_rise > /dev/null
  let last_off = (p2_fall gt p2b_rise) ? p2_fall : p2b_rise
  let first_on = (p1_rise lt p1b_fall) ? p1_rise : p1b_fall
  if (p2b_rise lt ck_rise) | (p2_fall lt ck_rise) | (p2d_fall lt last_off) | (first_on lt p2d_fall) | (first_on gt ck_late)
    let failures = failures + 1
  end
  let gap = (first_on - last_off lt gap) ? first_on - last_off : gap

  * phase 1 off, then P1D off, then phase 2 on
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&ck_fall > /dev/null
  meas tran p1b_rise when v(p1b)=$&half rise=1 td=$&ck_fall > /dev/null
  meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&ck_fall > /dev/null
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&ck_fall > /dev/null
  meas tran p2b_fall when v(p2b)=$&half fall=1 td=$&ck_fall > /dev/null
  let last_off = (p1_fall gt p1b_rise) ? p1_fall : p1b_rise
  let first_on = (p2_rise lt p2b_fall) ? p2_rise : p2b_fall
  if (p1_fall lt ck_fall) | (p1b_rise lt ck_fall) | (p1d_fall lt last_off) | (first_on lt p1d_fall) | (first_on gt fall_late)
    let failures = failures + 1
  end
  let gap = (first_on - last_off lt gap) ? first_on - last_off : gap

  * decision from the comparator clock edge
  meas tran input_p find v(qp) at=$&ck_rise > /dev/null
  meas tran input_n find v(qn) at=$&ck_rise > /dev/null
  let input = abs(input_p - input_n)
  if small[cycle] eq 1
    let small_input = (input lt small_input) ? input : small_input
  end
  meas tran decp_late find v(decp_b) at=$&ck_late > /dev/null
  meas tran decn_late find v(decn_b) at=$&ck_late > /dev/null
  if (decp_late lt half) eq (decn_late lt half)
    let failures = failures + 1
  end
  if (decp_late lt half) ne expected[cycle]
    let decision_errors = decision_errors + 1
  end
  if decp_late lt half
    meas tran decision when v(decp_b)=$&half fall=1 td=$&ck_rise > /dev/null
  else
    meas tran decision when v(decn_b)=$&half fall=1 td=$&ck_rise > /dev/null
  end
  if (decision lt ck_rise) | (decision gt ck_late)
    let failures = failures + 1
  end
  if small[cycle] eq 1
    let decide = (decision - p2b_rise gt decide) ? decision - p2b_rise : decide
  end
  let settle = (p1_rise - decision lt settle) ? p1_rise - decision : settle

  * DAC lines from mid phase 2 until after P2D falls
  let phase2_middle = ck_rise - period/4
  let window_end = p2d_fall + 30n
  meas tran dac1_middle find v(dac1) at=$&phase2_middle > /dev/null
  meas tran dac0_middle find v(dac0) at=$&phase2_middle > /dev/null
  if (dac1_middle gt half) eq (dac0_middle gt half)
    let failures = failures + 1
  end
  let change = window_end
  foreach line dac1 dac1b dac0 dac0b
    meas tran line_middle find v($line) at=$&phase2_middle > /dev/null
    meas tran line_high max v($line) from=$&phase2_middle to=$&window_end > /dev/null
    meas tran line_low min v($line) from=$&phase2_middle to=$&window_end > /dev/null
    let line_time = window_end
    if (line_middle gt half) & (line_low lt half)
      meas tran line_time when v($line)=$&half fall=1 td=$&phase2_middle > /dev/null
    end
    if (line_middle lt half) & (line_high gt half)
      meas tran line_time when v($line)=$&half rise=1 td=$&phase2_middle > /dev/null
    end
    let change = (line_time lt change) ? line_time : change
  end
  if (change lt phase2_middle) | (change ge window_end)
    let failures = failures + 1
  end
  let bit_hold = (change - p2d_fall lt bit_hold) ? change - p2d_fall : bit_hold

  * DOUT against the clock pin
  meas tran dout_before find v(dout) at=$&ck_rise > /dev/null
  meas tran dout_after find v(dout) at=$&ck_late > /dev/null
  if (dout_after gt half) ne expected[cycle]
    let decision_errors = decision_errors + 1
  end
  if (dout_before gt half) ne (dout_after gt half)
    meas tran dout_edge when v(dout)=$&half cross=1 td=$&ck_rise > /dev/null
    if (dout_edge lt ck_rise) | (dout_edge gt ck_late)
      let failures = failures + 1
    end
    let delay = (dout_edge - ck_rise gt delay) ? dout_edge - ck_rise : delay
    let delay_seen = delay_seen + 1
  end

  * comparator current, latched in phase 1 and precharged in phase 2
  let window_start = ck_rise + 60n
  let window_stop = ck_rise + 140n
  meas tran latched_current avg i(vcomparator) from=$&window_start to=$&window_stop > /dev/null
  let window_start = ck_fall + 60n
  let window_stop = ck_fall + 140n
  meas tran precharged_current avg i(vcomparator) from=$&window_start to=$&window_stop > /dev/null
  let static_current = (abs(latched_current) gt static_current) ? abs(latched_current) : static_current
  let static_current = (abs(precharged_current) gt static_current) ? abs(precharged_current) : static_current

  let cycle = cycle + 1
end

* clock generator supply over whole cycles
let edge = first + 1
meas tran ck_start when v(clk)=$&half rise=$&edge > /dev/null
let edge = last + 1
meas tran ck_stop when v(clk)=$&half rise=$&edge > /dev/null
meas tran clkgen_current avg i(vclkgen) from=$&ck_start to=$&ck_stop > /dev/null

if delay_seen lt 4
  let failures = failures + 1
end
echo "measure_failures = $&failures"
echo "decision_errors = $&decision_errors"
if (failures eq 0) & (decision_errors eq 0)
  let bit_hold_ns = bit_hold*1e9
  let gap_ns = gap*1e9
  let decide_ns = decide*1e9
  let settle_margin_ns = settle*1e9
  let delay_ns = delay*1e9
  let clkgen_ua = clkgen_current*1e6
  let comparator_static_na = static_current*1e9
  let small_input_mv = small_input*1e3
  echo "bit_hold_ns = $&bit_hold_ns"
  echo "gap_ns = $&gap_ns"
  echo "decide_ns = $&decide_ns"
  echo "settle_margin_ns = $&settle_margin_ns"
  echo "delay_ns = $&delay_ns"
  echo "clkgen_ua = $&clkgen_ua"
  echo "comparator_static_na = $&comparator_static_na"
  echo "small_input_mv = $&small_input_mv"
end
.endc

.end
