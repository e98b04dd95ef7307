* bit_timing.sp  clock generator, comparator and bit latch timing
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd         vdd         0           {vdd}
Vmid        mid         0           {vdd/2}
* bench probe for the clock generator current
Vprobe_gen  vdd         vdd_clkgen  0

* ---------------------------------------------------------------- clock
Vclk        clk_source  0           pulse(0 {vdd} 50n 1n 1n 155.25n 312.5n)
xclkbuf     clk_source  0 0 vdd vdd ck  sky130_fd_sc_hd__clkbuf_1

xclkgen     vdd_clkgen 0 ck p1 p1b p1d p1db p2 p2b p2d p2db  clkgen

* estimated gate and wire loads
Cp1         p1          0           150f
Cp1b        p1b         0           150f
Cp2         p2          0           150f
Cp2b        p2b         0           150f
Cp1d        p1d         0           100f
Cp1db       p1db        0           100f
Cp2d        p2d         0           100f
Cp2db       p2db        0           100f

* ---------------------------------------------------------------- adder stand-in
* Bench stimulus, half the differential input on each side of VDD/2. It
* changes 40 ns after each decision, in phase 1. Decisions 1 to 13 see
* +200m -1m +1m +1m -200m -1m +200m +1m -1m -1m +1m -200m +1m (volts).
Vstimp      stimulus_p  mid         pwl(0 100m
+   90n 100m     91n -0.5m    402.5n -0.5m   403.5n 0.5m
+   715n 0.5m    716n 0.5m    1027.5n 0.5m   1028.5n -100m
+   1340n -100m  1341n -0.5m  1652.5n -0.5m  1653.5n 100m
+   1965n 100m   1966n 0.5m   2277.5n 0.5m   2278.5n -0.5m
+   2590n -0.5m  2591n -0.5m  2902.5n -0.5m  2903.5n 0.5m
+   3215n 0.5m   3216n -100m  3527.5n -100m  3528.5n 0.5m)
Vstimn      stimulus_n  mid         pwl(0 -100m
+   90n -100m    91n 0.5m     402.5n 0.5m    403.5n -0.5m
+   715n -0.5m   716n -0.5m   1027.5n -0.5m  1028.5n 100m
+   1340n 100m   1341n 0.5m   1652.5n 0.5m   1653.5n -100m
+   1965n -100m  1966n -0.5m  2277.5n -0.5m  2278.5n 0.5m
+   2590n 0.5m   2591n 0.5m   2902.5n 0.5m   2903.5n -0.5m
+   3215n -0.5m  3216n 100m   3527.5n 100m   3528.5n -0.5m)

* top plates of about 150 fF, charged through tens of kilohms as in the adder
Rsource_p   stimulus_p  inp         20k
Rsource_n   stimulus_n  inn         20k
Cplate_p    inp         0           150f
Cplate_n    inn         0           150f

* ---------------------------------------------------------------- comparator and latch
xcmp        vdd 0 inp inn p2b decp_b decn_b  comparator
xlatch      vdd 0 decp_b decn_b p1 p1b p2d p2db vdd dout dac1 dac1b dac0 dac0b  srlatch

* estimated gate and wire loads: two tgate_large and two tgate_small per line
Cdac1       dac1        0           30f
Cdac1b      dac1b       0           40f
Cdac0       dac0        0           30f
Cdac0b      dac0b       0           40f
Cdout       dout        0           50f

* ---------------------------------------------------------------- measurement
* Every search starts at this cycle's clock edge, so a failed measure keeps
* an older, earlier time and fails the range check below.
.control
save v(ck) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(decp_b) v(decn_b) v(dac1) v(dac0) v(dout) v(vdd) i(vprobe_gen)
tran 0.25n 3.8u

meas tran supply find v(vdd) at=10n
let half = supply/2
let period = 312.5n
let first = 3
let last = 12

let off_edge = 0
let off_other = 0
let on_edge = 0
let on_other = 0
let earliest = 0
let ck_rise = 0
let ck_fall = 0
let previous_rise = 0
let winner_time = 0
let active_time = 0
let other_time = 0
let dout_time = 0

let bit_hold = 1
let gap = 1
let decide = 1
let delay = 0
let delay_seen = 0
let failures = 0

let cycle = first
while cycle <= last

  * clock edges
  meas tran ck_rise when v(ck)=$&half rise=$&cycle
  meas tran ck_fall when v(ck)=$&half fall=$&cycle
  let ck_before = ck_rise - 1n
  let ck_late = ck_rise + 100n
  if (ck_rise < previous_rise + period/2) | (ck_fall < ck_rise)
    let failures = failures + 1
  end
  let previous_rise = ck_rise

  * gap after CK rising: P2D off, then P1 on
  meas tran off_edge when v(p2d)=$&half fall=1 td=$&ck_rise
  meas tran off_other when v(p2db)=$&half rise=1 td=$&ck_rise
  meas tran on_edge when v(p1)=$&half rise=1 td=$&ck_rise
  meas tran on_other when v(p1b)=$&half fall=1 td=$&ck_rise
  let p2d_fall = off_edge
  let p1_rise = on_edge
  let switch_off = (off_edge gt off_other) ? off_edge : off_other
  let switch_on = (on_edge lt on_other) ? on_edge : on_other
  let earliest = (off_edge lt off_other) ? off_edge : off_other
  let earliest = (on_edge lt earliest) ? on_edge : earliest
  let earliest = (on_other lt earliest) ? on_other : earliest
  if earliest < ck_rise
    let failures = failures + 1
  end
  let gap = (switch_on - switch_off lt gap) ? switch_on - switch_off : gap

  * gap after CK falling: P1D off, then P2 on
  meas tran off_edge when v(p1d)=$&half fall=1 td=$&ck_fall
  meas tran off_other when v(p1db)=$&half rise=1 td=$&ck_fall
  meas tran on_edge when v(p2)=$&half rise=1 td=$&ck_fall
  meas tran on_other when v(p2b)=$&half fall=1 td=$&ck_fall
  let switch_off = (off_edge gt off_other) ? off_edge : off_other
  let switch_on = (on_edge lt on_other) ? on_edge : on_other
  let earliest = (off_edge lt off_other) ? off_edge : off_other
  let earliest = (on_edge lt earliest) ? on_edge : earliest
  let earliest = (on_other lt earliest) ? on_other : earliest
  if earliest < ck_fall
    let failures = failures + 1
  end
  let gap = (switch_on - switch_off lt gap) ? switch_on - switch_off : gap

  * decision against P1 rising
  meas tran decp_late find v(decp_b) at=$&ck_late
  meas tran decn_late find v(decn_b) at=$&ck_late
  if decp_late < half
    meas tran winner_time when v(decp_b)=$&half fall=1 td=$&ck_rise
  else
    meas tran winner_time when v(decn_b)=$&half fall=1 td=$&ck_rise
  end
  if (decp_late < half) = (decn_late < half)
    let failures = failures + 1
  end
  if winner_time < ck_rise
    let failures = failures + 1
  end
  let decide = (p1_rise - winner_time lt decide) ? p1_rise - winner_time : decide

  * DAC lines from mid phase 2 to P2D falling
  let phase2_middle = ck_rise - period/4
  let window_end = p2d_fall + 20n
  meas tran dac1_middle find v(dac1) at=$&phase2_middle
  meas tran dac0_middle find v(dac0) at=$&phase2_middle
  if (dac1_middle > half) = (dac0_middle > half)
    let failures = failures + 1
  end
  if dac1_middle > half
    meas tran active_time when v(dac1)=$&half fall=1 td=$&phase2_middle
    meas tran other_peak max v(dac0) from=$&phase2_middle to=$&window_end
    let other_time = window_end
    if other_peak > half
      meas tran other_time when v(dac0)=$&half rise=1 td=$&phase2_middle
    end
  else
    meas tran active_time when v(dac0)=$&half fall=1 td=$&phase2_middle
    meas tran other_peak max v(dac1) from=$&phase2_middle to=$&window_end
    let other_time = window_end
    if other_peak > half
      meas tran other_time when v(dac1)=$&half rise=1 td=$&phase2_middle
    end
  end
  let change = (active_time lt other_time) ? active_time : other_time
  if change < phase2_middle
    let failures = failures + 1
  end
  let bit_hold = (change - p2d_fall lt bit_hold) ? change - p2d_fall : bit_hold

  * DOUT against CK rising
  meas tran dout_before find v(dout) at=$&ck_before
  meas tran dout_after find v(dout) at=$&ck_late
  if (dout_before > half) <> (dout_after > half)
    meas tran dout_time when v(dout)=$&half cross=1 td=$&ck_rise
    if dout_time < ck_rise
      let failures = failures + 1
    end
    let delay = (dout_time - ck_rise gt delay) ? dout_time - ck_rise : delay
    let delay_seen = delay_seen + 1
  end

  let cycle = cycle + 1
end

* clock generator supply, whole cycles
meas tran ck_start when v(ck)=$&half rise=$&first
meas tran ck_stop when v(ck)=$&half rise=$&last
meas tran clkgen_current avg i(vprobe_gen) from=$&ck_start to=$&ck_stop

if delay_seen = 0
  let failures = failures + 1
end
echo "measure_failures = $&failures"
if failures = 0
  let bit_hold_ns = bit_hold*1e9
  let gap_ns = gap*1e9
  let decide_ns = decide*1e9
  let delay_ns = delay*1e9
  let clkgen_ua = clkgen_current*1e6
  echo "bit_hold_ns = $&bit_hold_ns"
  echo "gap_ns = $&gap_ns"
  echo "decide_ns = $&decide_ns"
  echo "delay_ns = $&delay_ns"
  echo "clkgen_ua = $&clkgen_ua"
end
.endc

.end
