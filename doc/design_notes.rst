============
Design notes
============

Each design failure met while building the schematic is kept here with its
cause and fix. Figures are schematic figures from ``signoff sim`` runs of the
named bench at the typical corner unless a corner is given.

1 Circuit
=========

1.1 Transmission gates open at mid-rail
---------------------------------------

The adder top plates did not reset at ss_cold, so a 1 mV input reached the
comparator as 0.13 mV, and a 40 mV residue was still 32 mV after 70 ns of
phase 1. The gates were regular-Vt devices. At mid-rail both devices have
about 0.85 V of gate drive less the body effect, so the small gate measured
27 kOhm at tt and 1.17 MOhm at ss_cold, and the large one 4.1 kOhm and
40 kOhm, against the 2 kOhm that Cs1 needs. Both gates now use low-Vt devices
(large: nfet 4/0.15, pfet 8/0.35; small: nfet 1/0.15, pfet 2/0.35), which
give 0.59 kOhm and 1.52 kOhm for the large gate at tt and ss_cold, and
2.7 kOhm and 9.0 kOhm for the small one (operating point at VDD/2).

1.2 DAC bit changing under the delayed phase 2
----------------------------------------------

Phase 2 falls, the Cs1 top-plate switches open and the comparator fires on
the same edge. The bottom-plate DAC switches stay on until the delayed phase 2
falls, so a latch that follows the comparator at once swings a Cs1 bottom
plate between the rails while its top plate floats, and the top plate goes
below ground. With such a latch, bit_timing measured the DAC lines changing
1.35 ns, 2.24 ns and 0.89 ns before the delayed phase 2 fell at tt, ss_cold
and ff_hot. The bit now passes through a hold latch that is transparent only
while phase 1 is high, which begins after the delayed phase 2 has fallen, and
the DAC lines are gated by the delayed phase 2. bit_hold_ns is then 0.27 ns,
0.38 ns and 0.22 ns.

1.3 Bias that did not start
---------------------------

The wake bench at tt found the OTA1 tail at 0.12 uA when DVALID rose, 6.6 us
after EN, and the bias came up only after about 20 us. The cascode lines are
self-biased: VCN needs current from a PMOS whose gate is VCP, and VCP needs
current from an NMOS whose gate is VCN, so with both lines released from
their power-down clamps no branch conducts. The long diode from VBN to VCN
lifted VCN only to 0.41 V against a long NMOS diode. A source follower from
VDDA now lifts VCN while the IBIAS pin stands high with no current flowing,
and a series switch on PDB opens it in power-down, where the pin floats high.
Running, the pin sits about 0.4 V below VCN and the follower is off. The
reference current reaches 5.0 uA within 2 us of the release at tt, ss_cold
and ff_hot (a private start-up deck of the bias cell alone).

1.4 OTA1 loop, gain and common mode
-----------------------------------

The first cut of OTA1 had 42 dB of DC gain, because its current sources sat at
the edge of triode with 0.21 V across them. A lower VCP and longer devices
give 65.6 dB to 67.4 dB over the corners. The CMFB did not settle during the
reset because the control devices put 560 fF on the control node against
380 fF of CMFB capacitance. Each 60 uA sink is now split into 45 uA on VBN
and 15 uA on the control node, which carries about 95 fF.

1.5 Summing-node dip
--------------------

At the worst step 64 % of the reference step reached the summing node, which
fell to about -0.5 V. A fixed load of 0.75 pF across the OTA1 outputs lowers
the share, and the lowest summing-node voltage is -0.046 V at ff_hot. The
charge error of that step was -10 fC at ff_hot, because the PMOS cascodes
reached triode at the top of the swing. Wider cascodes bring it to -7.7 fC.

1.6 Reference leakage in power-down
-----------------------------------

The low-Vt transmission gates of 1.1 leak about 45 nA from VREFP to VREFN
through the open DAC switches in power-down at tt, which raises the
power-down current from 36 nA to 80 nA against the 0.2 uA limit. The DAC
switches carry only the rails and could return to regular-Vt devices in a
cell of their own.

1.7 Second-integrator common mode
---------------------------------

Once the integrator reset opened, nothing set the common mode of the OTA2
summing nodes. The bottom plates of Cs2 were only shorted to each other in
phase 2, and those of Cf2 in phase 1, so neither capacitor carried
common-mode charge, and the nodes drifted on switch leakage and channel
charge. At ff_hot their common mode fell from 0.58 V in the first cycle after
DVALID to -0.04 V within about 10 us, single nodes reached -0.19 V, and the
OTA2 tail rose from 15.82 uA to 16.18 uA as its input pair came down to
ground. That rise was the 2.23 % of the bias row. Each shorted pair is now
also switched to VCMO in the delayed phase in which it is shorted, Cs2 in
phase 2 and Cf2 in phase 1, and both capacitors then pull the summing nodes
back toward VCMI every cycle.

The table compares the wake figures before the fix at ff_hot with those
after it at each corner. Each column is one run of
``signoff sim signoff/onasigma.toml wake --corner X``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, before
     - tt
     - ss_cold
     - ff_hot
   * - OTA2 input common mode at DVALID (V)
     - 0.578
     - 0.587
     - 0.562
     - 0.640
   * - OTA2 input common mode at the end (V)
     - -0.039
     - 0.586
     - 0.574
     - 0.612
   * - Lowest OTA2 summing node after DVALID (V)
     - -0.191
     - 0.435
     - 0.390
     - 0.469
   * - OTA2 tail at the end (uA)
     - 16.18
     - 15.55
     - 15.20
     - 15.79
   * - Bias error at DVALID (%)
     - 2.23
     - 0.064
     - 0.18
     - 0.091
   * - OTA1 common-mode error (mV)
     - 2.1
     - 1.8
     - 2.6
     - 6.8
   * - OTA2 common-mode error (mV)
     - 7.3
     - 4.2
     - 3.4
     - 8.9

At the end of the runs VCMI was 0.598 V at tt, 0.567 V at ss_cold and
0.658 V at ff_hot (from the waveforms of copies of those runs), so the OTA2 input
common mode settles 12 mV below, 7 mV above and 46 mV below VCMI.

The fix loads VCMO with leakage at ff_hot. The pfet of an off VREFP switch
of Cf2 has its gate and source at the supply, and this low-Vt device passes
0.40 uA at ff_hot with 0.95 V across it, against 4.6 nA at tt (operating
points of tgate_small). Both Cf2 plates now sit on VCMO in phase 1, and in
phase 2 the VCMO switch of the plate on VREFP leaks in the same way, so the
current flows into VCMO instead of into a floating pair. At ff_hot VCMO sat
at 0.990 V against 0.940 V unloaded, and VCMI at 0.658 V against 0.627 V
before the fix. That matches about 0.6 uA into the divider, since 0.5 uA
moves VCMO by 42 mV in an operating point of the bias cell at ff_hot. Both
OTA output common modes follow VCMO, which raised the OTA1 common-mode error
from 2.1 mV to 6.8 mV. A regular-Vt pfet of the same size leaks 1.7 pA
there, so the regular-Vt DAC switches proposed in 1.6 would remove the
shift.

The OTA2 load changed slightly as well. ota2_loop at tt gives a phase margin
of 90.1 deg against 90.4 deg before, and the common-mode margin rises from
84.6 deg to 87.9 deg because Cs2 now loads the common-mode loop
(``signoff sim signoff/onasigma.toml ota2_loop --corner tt``). The
power-down current at tt rose from 80 nA to 85 nA, with VREFP at 53 nA
(``signoff sim signoff/onasigma.toml power --corner tt``).

The power-up dip of the summing nodes is not changed by the fix. VCMI itself
falls below ground within 0.5 us of EN, and the reset holds every summing
node on it. The lowest summing node from EN to DVALID was -0.69 V (int1) and
-0.65 V (int2) at tt, -0.52 V and -0.43 V at ss_cold, and -0.65 V and
-0.56 V at ff_hot, against a floor of -0.1 V. Note 1.9 gives the fix.

1.8 Regular-Vt reference switches
---------------------------------

The DAC reference switches of Cs1 and Cf2 only ever pass VREFP or VREFN, but
they used the low-Vt gates of 1.1, whose off leakage caused the power-down
current of 1.6 and the VCMO shift of 1.7. The eight switches (XrefpP, XrefnP,
XrefpN and XrefnN of int1 and of int2) now use two regular-Vt gates,
tgate_reference_large for Cs1 and tgate_reference_small for Cf2. At a rail
one device has the whole supply as gate drive, so a regular-Vt device of
about the low-Vt size reaches the same on-resistance there. The pfets are
0.2 um long, because at 0.15 um an off pfet of the large gate still leaks
0.36 uA across the rails at ff_hot, against 56 pA at 0.2 um.

The table compares the gates in operating points of each gate alone, on
with 1 mV across at its rail and off between VREFP and VDD/2.

.. list-table::
   :header-rows: 1

   * - Gate
     - nfet, pfet (um)
     - On at VREFP, ss_cold
     - On at VREFN, ss_cold
     - Off, tt
     - Off, ff_hot
   * - tgate_large
     - 4/0.15, 8/0.35 low Vt
     - 0.58 kOhm
     - 0.20 kOhm
     - 4.4 nA
     - 0.87 uA
   * - tgate_reference_large
     - 4.5/0.15, 10/0.2
     - 0.52 kOhm
     - 0.19 kOhm
     - 0.04 pA
     - 30 pA
   * - tgate_small
     - 1/0.15, 2/0.35 low Vt
     - 2.54 kOhm
     - 0.88 kOhm
     - 4.6 nA
     - 0.40 uA
   * - tgate_reference_small
     - 1.2/0.15, 2.5/0.2
     - 2.22 kOhm
     - 0.76 kOhm
     - 0.04 pA
     - 29 pA

The next table gives the figures of the modulator before and after the
change. Each comes from ``signoff sim signoff/onasigma.toml BENCH --corner X``
with the bench and corner of its row. The low-Vt figures of power at ff_hot
and of int1_settle, other than its settling error at tt and ss_cold, come
from copies of the same run decks with the low-Vt gates put back. bit_timing
also gained the four VCMO switches of int2 (1.7) as loads on P1D and P2D.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - Low Vt
     - Regular Vt
   * - Power-down current
     - power, tt
     - 85 nA
     - 55 nA
   * - VREFP current in power-down
     - power, tt
     - 53 nA
     - 24 nA
   * - Power-down current
     - power, ff_hot
     - 7.5 uA
     - 3.8 uA
   * - First-integrator settling error
     - int1_settle, tt
     - 0.034 %
     - 0.032 %
   * - First-integrator settling error
     - int1_settle, ss_cold
     - 0.025 %
     - 0.025 %
   * - Lowest summing node
     - int1_settle, ss_cold
     - -0.157 V
     - -0.183 V
   * - Charge error of the worst step
     - int1_settle, ff_hot
     - -7.7 fC
     - -4.7 fC
   * - VCMO at the end of the run
     - wake, ff_hot
     - 0.990 V
     - 0.956 V
   * - VCMI at the end of the run
     - wake, ff_hot
     - 0.658 V
     - 0.637 V
   * - OTA1 common-mode error
     - wake, ff_hot
     - 6.8 mV
     - 11.2 mV
   * - DAC bit hold
     - bit_timing, tt, ss_cold, ff_hot
     - 0.34, 0.45, 0.29 ns
     - 0.36, 0.47, 0.30 ns
   * - Clock gap
     - bit_timing, tt, ss_cold, ff_hot
     - 3.6, 5.4, 2.6 ns
     - 3.6, 5.4, 2.6 ns

Two leakage paths remain, both through low-Vt switches that pass mid-rail
signals. In the power run the clock stops in phase 2, so P2D and one DAC line
stay high and one reference switch of each capacitor stays on. VREFP then
leaks through the off input switch of Cs1 and the off VCMO and short switches
of Cf2. At ff_hot the power run holds DAC0 high, with BOTN at VREFP and
2.63 uA leaving VREFP. A copy of its deck with meters in the input resistors
held DAC1 instead, with BOTP and BOTFP at VREFP, and gave 1.94 uA from VREFP,
of which 0.52 uA flowed out through INP, and 3.1 uA in all against 3.8 uA. The
power-down figure therefore depends on the bit that is held when the clock
stops. Holding every DAC line low in power-down would break this path.

The second path is the VCMO switch of the Cf2 plate that sits on VREFP in
phase 2, which passes about 0.40 uA into VCMO for half of each cycle at
ff_hot. VCMO therefore settles at 0.956 V against 0.940 V unloaded.

At ss_cold the lowest summing node of int1 is 27 mV lower. The bottom plates
switch as fast as before (0.69 ns fall and 1.58 ns rise in the first step of
int1_settle), but the rising plate now starts 49 ps after the falling one,
against 12 ps, most likely because of the higher thresholds. The larger skew
leaves a larger common-mode step on the summing nodes.

The OTA1 common-mode error at ff_hot rose from 6.8 mV to 11.2 mV (limit
20 mV). After DVALID, VCMO moves by only 3 mV, while the OTA1 output common
mode falls from 28 mV above VCMO in the first cycle to 20 mV above it within
about ten cycles. The error therefore lies in the settling of the OTA1
common-mode loop after the reset, and its cause is not analysed yet.

1.9 Summing nodes at power-up
-----------------------------

In power-down the clock generator rests in phase 2, the OTA outputs float
near 1.6 V, and VCMI, VCMO and every summing node sit at 0 V. VCMI comes
from the resistor string of the bias cell with about 2 pF on it. The reset
tied every summing node to VCMI from EN on. The first phase 1, 0.06 us after
EN, moved the Cs1 bottom plates while VCMI was still near 0 V and took VCMI
and all four summing nodes to about -0.3 V. While the bias and the CMFB
started, the OTA outputs then swung from about 1.7 V to 0.05 V and pulled the
summing nodes through Ci to about -0.6 V, where the switch junctions conduct
(waveforms of a copy of the wake run at ff_hot). The lowest summing node from
EN to DVALID was -0.611 V (int1) and -0.581 V (int2) at ff_hot
(``signoff sim signoff/onasigma.toml wake --corner ff_hot``).

Each summing node of int1 and int2 now has an nfet to VSSA, and the
summing-node reset switches have their own control, apart from the OTA
output shorts and the CMFB preset. The table lists the sequencer outputs
that drive the integrators.

.. list-table::
   :header-rows: 1

   * - Output
     - High
     - Drives
   * - RST, RST_B
     - from EN to DVALID, and in power-down
     - the OTA output shorts and the CMFB preset, as before
   * - CLAMP
     - from EN to the end of the clamp interval, and in power-down
     - the nfet from each summing node to VSSA, 8/0.15 in int1 and 1/0.15 in int2
   * - SUMRST, SUMRST_B
     - from the end of the clamp interval to DVALID
     - the switches from each summing node to VCMI

The sequencer counts four intervals after its two-cycle synchroniser, and
DVALID still rises 21 cycles after EN. A third clock gate, fed by the enable
gate, holds the clock generator in phase 2 while the phase clock is held, so
no bottom plate moves then. The table gives the intervals in counted cycles.
At ff_hot, with EN at 0.30 us, the first phase 1 comes at 1.90 us, the
clamp opens at 2.52 us, the clock restarts at 4.40 us and DVALID rises at
6.90 us.

.. list-table::
   :header-rows: 1

   * - Interval
     - Cycles
     - Phase clock
     - Summing nodes
     - Purpose
   * - Hold
     - 0 to 3
     - held
     - at VSSA
     - the bias and VCMI come up, and the start-up swing of the OTA outputs lands on the clamp
   * - Clamp
     - 4 and 5
     - running
     - at VSSA
     - the CMFB, preset in each phase 2, brings the OTA outputs from about 1.6 V to VCMO
   * - Charge
     - 6 to 11
     - held
     - on VCMI
     - VCMI charges Ci to VCMO - VCMI with no reference step on the nodes
   * - Reset
     - 12 to 19
     - running
     - on VCMI
     - the differential reset of 1.7

Two shorter orders failed first. With one hold of six cycles and then the
usual reset, the summing nodes joined VCMI while the OTA outputs still stood
near 1.6 V, where the stale CMFB capacitors had left them. When the clock
started, the CMFB pulled the outputs to VCMO, and the lowest summing node
was -0.431 V (int1) and -0.286 V (int2) at ff_hot. With the clamp interval
added but the clock running on through the release, the charge of Ci took
VCMI from about 0.4 V to 0.1 V, and the reference step of each phase 2,
about 0.2 V on a summing node in reset at ss_cold, then took int1 to
-0.110 V at ss_cold, -0.078 V at tt and -0.060 V at ff_hot. The clock is
therefore held while VCMI charges the nodes, and it is held before the
release, so the last reference step lands on the clamp. That step took a
node to -0.080 V at ss_cold with a 4/0.15 clamp and to -0.056 V at 8/0.15.

After the release VCMI falls to 0.143 V at ff_hot and 0.098 V at ss_cold,
and it is back at 0.55 V and 0.41 V when the clock restarts (copies of the
runs below with the summing nodes written out). wake now prints the highest
summing node as well, and signoff/onasigma.toml holds each lowest node to at
least -0.1 V and each highest node to at most 1.99 V, 0.1 V above the highest
supply of the corners. The table gives the wake figures before the change at
ff_hot and after it at each corner. Each column is one run of
``signoff sim signoff/onasigma.toml wake --corner X``, and the highest nodes
were not printed before.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, before
     - tt
     - ss_cold
     - ff_hot
   * - Enable to DVALID (us)
     - 6.595
     - 6.596
     - 6.596
     - 6.595
   * - OTA1 common-mode error (mV)
     - 11.19
     - 0.65
     - 4.36
     - 11.90
   * - OTA2 common-mode error (mV)
     - 9.29
     - 3.42
     - 6.88
     - 10.36
   * - Bias error (%)
     - 0.099
     - 0.085
     - 0.120
     - 0.123
   * - Lowest int1 summing node, EN to DVALID (V)
     - -0.611
     - -0.051
     - -0.056
     - -0.047
   * - Lowest int2 summing node, EN to DVALID (V)
     - -0.581
     - -0.014
     - -0.010
     - -0.025
   * - Lowest int1 summing node after DVALID (V)
     - 0.280
     - 0.243
     - 0.195
     - 0.281
   * - Lowest int2 summing node after DVALID (V)
     - 0.469
     - 0.435
     - 0.390
     - 0.469
   * - Highest int1 summing node, EN to DVALID (V)
     -
     - 0.800
     - 0.757
     - 0.863
   * - Highest int2 summing node, EN to DVALID (V)
     -
     - 0.648
     - 0.621
     - 0.704
   * - Highest int1 summing node after DVALID (V)
     -
     - 0.911
     - 0.857
     - 0.961
   * - Highest int2 summing node after DVALID (V)
     -
     - 0.698
     - 0.684
     - 0.716
   * - OTA1 input common mode at DVALID (V)
     - 0.638
     - 0.595
     - 0.564
     - 0.638
   * - OTA2 input common mode at DVALID (V)
     - 0.626
     - 0.588
     - 0.563
     - 0.625

The other benches that the change reaches gave the figures below, each
from one run of ``signoff sim signoff/onasigma.toml BENCH --corner X`` with
the bench and corner of its row. bit_timing now feeds the clock generator
through two clock gates in series, as the sequencer does, and DOUT follows
the rising edge of CLK by 7.28 ns, 10.88 ns and 5.36 ns at tt, ss_cold and
ff_hot, against 7.2 ns, 10.8 ns and 5.3 ns through one gate. The power-down
current at tt rose from 55 nA (1.8) to 58 nA with the third clock gate and
the clamps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - After the change
   * - Active power
     - power, tt
     - 0.316 mW
   * - Power-down current
     - power, tt
     - 58 nA
   * - Converting DC, worst error
     - convert_dc, tt
     - 0.073 %
   * - First-integrator settling error
     - int1_settle, tt
     - 0.037 %
   * - Lowest summing node of the worst step
     - int1_settle, tt
     - -0.090 V
   * - Trim range, positive and negative
     - trim_sweep, tt
     - 22.33 mV, 22.36 mV
   * - Smallest and largest trim step
     - trim_sweep, tt
     - 0.714 mV, 0.732 mV
   * - OTA1 phase margin, CMFB phase margin
     - ota1_loop, tt
     - 89.7 deg, 86.0 deg
   * - OTA2 phase margin, CMFB phase margin
     - ota2_loop, tt
     - 90.0 deg, 87.9 deg
   * - DAC bit hold
     - bit_timing, tt, ss_cold, ff_hot
     - 0.358, 0.469, 0.298 ns
   * - Clock gap
     - bit_timing, tt, ss_cold, ff_hot
     - 3.63, 5.40, 2.62 ns
   * - DOUT after the rising edge of CLK
     - bit_timing, tt, ss_cold, ff_hot
     - 7.28, 10.88, 5.36 ns

2 Simulation
============

2.1 Sequencer count slipping at a 5 ns step
-------------------------------------------

A transistor-level run of the synthesised sequencer gave DVALID 8.97 us
after EN against about 21 cycles in Icarus, because the count sometimes repeated or
skipped. The circuit counts correctly at a 0.1 ns step. At 5 ns the kit
flip-flops' femtofarad internal nodes had no step control under the default
charge tolerance, and trapezoidal ringing on them flipped a master latch
while its clock was high. A single clock domain without the second clock
gate failed in the same way, so the logic was kept. The whole-circuit decks
set ``chgtol=1e-16`` and ``xmu=0.3``, and neither alone was enough across
the corners.

2.2 Whole-circuit CPU time
--------------------------

The first whole-circuit runs cost 2.8 s of CPU per clock cycle. KLU cut that
by a third. A truncation-error factor of 15 then halved it, but the
trapezoidal rule rang between timepoints on a slow comparator decision and
DOUT alternated between the rails at successive timepoints, which the
bitstream script rejected as no logic level. The damped trapezoidal rule of
2.1 removes the ringing. Section 3 of the CI time table gives the costs.

2.3 Comparator test at ss_cold
------------------------------

bit_timing found eight wrong decisions on 1 mV inputs at ss_cold and 1.89 V.
The default relative tolerance allows about 2 mV of error on nodes near 1 V,
so the bench runs at ``reltol=1e-4``. A check that the decision follows phase
2's complement through mid-rail also failed on 200 mV inputs, because the
comparator fires before that line reaches mid-rail, so the order is now
checked against the clock edge.

2.4 Loop-gain bench
-------------------

The first OTA1 loop bench read 0 dB at 100 Hz and a unity-gain frequency of
10 Hz. ngspice's ``alter`` takes only the first parameter of a line, so the
injection on the N side stayed in phase and the differential run was a
common-mode run. Each ``alter`` line now sets one parameter. The operating
point figures were also lost, because the ac plots replace the op vectors,
so they are printed right after ``op``.

2.5 First-integrator settling
-----------------------------

int1_settle samples v1 as phase 2 begins to fall (90 % of VDD), not at its
50 % crossing. At 50 % the top-plate switch is half open, and its charge
injection would count as settling error (0.175 % at ff_hot). The figure is
the worst over the steps against the bit, where ``|u - y|`` is 1.5 or 1.9. The
steps with the bit are 36 mV, and a shift of about 0.1 mV that moves with the
time step reads 0.28 % of them, so their charge error is printed instead.

2.6 Trim sweep length
---------------------

trim_sweep first swept all 63 codes with 32 measured cycles each, 2312
cycles in all, and ran for over 70 minutes at ss_cold. With 16 cycles a code
it still did not finish within its 60-minute limit at ss_cold in the signoff
run of 2026-12-22. The trim DAC is binary-weighted, so the bench now
measures +0, -0 and each weight of either sign, and builds every other code
by superposition. Each of the 12 segments holds 8 cycles after one reset of
4 cycles, with the OTA1 outputs and CMFB control started near balance by
.ic, which leaves 101 cycles a corner. The signs alternate from segment to
segment, so v1 stays within one segment's drift (19 mV at code 16) of zero.
Without that order v1 reached 75 mV, and the finite gain of OTA1 moved the
offsets by up to 0.03 mV. trim_search measures code 0 and the chosen code
over 8 cycles and each weight over 4, since a weight is a shift of 0.7 mV
to 11.5 mV, which leaves 59 cycles a point.

``make records`` runs both benches once with 32 cycles in every segment,
through studies/records.toml. The table compares those long records with
the benches' own records (``signoff sim signoff/onasigma.toml BENCH``).
Every figure moved by less than 0.06 mV, against a trim step of 0.72 mV
and a margin of at least 0.26 mV to its limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Bench record
     - 32 cycles
   * - trim_step_max_mv
     - tt, ss_cold, ff_hot
     - 0.7384, 0.7363, 0.7223
     - 0.7294, 0.7293, 0.7197
   * - trim_step_min_mv
     - tt, ss_cold, ff_hot
     - 0.7159, 0.7195, 0.7111
     - 0.7175, 0.7236, 0.7092
   * - trim_pos_mv
     - tt, ss_cold, ff_hot
     - 22.336, 22.474, 22.092
     - 22.316, 22.457, 22.041
   * - trim_neg_mv
     - tt, ss_cold, ff_hot
     - 22.342, 22.471, 22.112
     - 22.381, 22.502, 22.172
   * - offset_trimmed_mv, samples 1 and 2
     - tt, -40 C
     - 0.4634, 0.1697
     - 0.4470, 0.1594
   * - offset_untrimmed_mv, samples 1 and 2
     - tt, -40 C
     - -4.081, 0.890
     - -4.067, 0.885

2.7 Figures against the simulator's error
-----------------------------------------

Each bench whose figure is a small difference of node voltages states
reltol, abstol, vntol and chgtol on one line, and ``make precision`` runs it
again with all four divided by ten (scripts/study_deck.tcl writes the
copies). The figure must move by less than a tenth of its margin to the
limit. The table gives both runs, each made with
``signoff sim signoff/onasigma.toml BENCH --corner X`` and
``signoff sim studies/precision.toml BENCH_tight --corner X`` on the
schematic, trim_search with ``--samples 2 --at temp=-40``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Bench tolerances
     - Tenfold tighter
     - Moved
     - Tenth of margin
   * - trim_step_max_mv
     - tt
     - 0.7384
     - 0.7244
     - 0.014
     - 0.026
   * - trim_step_max_mv
     - ss_cold
     - 0.7363
     - 0.7264
     - 0.010
     - 0.026
   * - trim_step_max_mv
     - ff_hot
     - 0.7223
     - 0.7193
     - 0.003
     - 0.028
   * - trim_step_min_mv
     - tt
     - 0.7159
     - 0.7199
     - 0.004
     - 0.072
   * - trim_step_min_mv
     - ss_cold
     - 0.7195
     - 0.7249
     - 0.005
     - 0.072
   * - trim_step_min_mv
     - ff_hot
     - 0.7111
     - 0.7109
     - 0.000
     - 0.071
   * - settle_error_pct
     - tt
     - 0.0366
     - 0.0371
     - 0.0005
     - 0.0063
   * - settle_error_pct
     - ss_cold
     - 0.0474
     - 0.0477
     - 0.0003
     - 0.0053
   * - settle_error_pct
     - ff_hot
     - 0.0347
     - 0.0352
     - 0.0005
     - 0.0065
   * - offset_trimmed_mv, sample 1
     - tt, -40 C
     - 0.4634
     - 0.4758
     - 0.012
     - 0.104
   * - offset_trimmed_mv, sample 2
     - tt, -40 C
     - 0.1697
     - 0.1402
     - 0.030
     - 0.133

Three settings were needed to get there. trim_sweep at reltol 3e-4 moved its
largest step by 0.023 mV at ss_cold (0.7498 mV against 0.7266 mV), against a
tenth of margin of 0.025 mV, so it runs at 1e-4. int1_settle at the default
reltol of 1e-3 read 0.034 % at tt and 0.066 % at 1e-4. It then still moved
by 0.003 % at ss_cold between 3e-5 and 3e-6, because it sampled v1 where
phase 2 crosses 90 % of VDD, an interpolated point on a moving edge. It now
samples at the end of the clock source's rising ramp, a breakpoint where the
simulator places a timepoint, 1.1 ns (ff_hot) to 3.4 ns (ss_cold) before
phase 2 starts to fall, and reads 0.047 % at ss_cold. The figure is lower
than before, because the old sample already held the start of the kick of
the opening switches. At the default abstol of 1 pA, Newton needed about
15 iterations a timepoint at ss_cold in the first-integrator benches, on
currents that carry no charge that matters here. An abstol of 0.1 nA cut the
iterations by a third and int1_settle's CPU at ss_cold by a factor of five,
and moved no figure by more than the run-to-run scatter of the tolerances
(0.02 mV on a trim weight, 0.001 % on the settling error).

2.8 Sequencer count while the phase clock is held
-------------------------------------------------

The first wake run with the phase clock held read an enable-to-DVALID time
of 30.97 us at ff_hot, because the counter skipped and repeated counts. The
kit flip-flops hold about 2 fC on their internal nodes, below the default
charge tolerance of 10 fC, so the step at their clock edges is limited only
by the rest of the circuit. While the clock generator runs, its own edges do
that. While it is held, nothing else moves at the clock edges, and two
timepoints of 0.26 ns and 0.52 ns spanned an edge, with a flip-flop output
changing before its clock. ``chgtol=1e-16`` and a 1 ns step limit each
restored the count, but raised the CPU of wake at ff_hot to 995 s and 605 s,
against 433 s before the hold was added. wake and power now instantiate
clock_edge_marks (benches/stimulus.spice), a source that places four
breakpoints 0.5 ns apart at each edge of the clock source for the first 25
cycles. The counter then counts at every corner, and wake costs 551 s, 546 s
and 472 s at tt, ss_cold and ff_hot
(``/usr/bin/time signoff sim signoff/onasigma.toml wake --corner X``). The
conversion benches run the flip-flops in Icarus and need no marks.
