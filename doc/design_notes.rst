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
-0.56 V at ff_hot, against a floor of -0.1 V. Note 1.11 gives the fix.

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

1.9 First-integrator gain at the loop's peaks
---------------------------------------------

int1_settle now takes v1 to 0.47 of full scale in both signs before the
worst steps, and judges each step against the ideal charge (note 2.5).
OTA1 then misses the 0.1 % row at every corner. The table gives the run
``signoff sim signoff/onasigma.toml int1_settle --corner X``.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_error_pct
     - Charge error from 0 to +0.38 (fC)
     - Charge error from +0.47 to +0.09 (fC)
   * - tt
     - 0.151
     - -2.94
     - 4.38
   * - ss_cold
     - 0.119
     - -2.33
     - 2.98
   * - ff_hot
     - 0.249
     - -4.34
     - 8.11

The ideal charge of a worst step is 3.4 pC, so the error is the finite gain
of OTA1 more than its settling. The former bench, with its smaller steps
judged against v1 after the switches open, read 0.035 % to 0.047 %
at the three corners. The error grows
with the v1 that a step starts from, which points at the output stack. An
operating point of the ff_hot run at +0.47 of full scale shows the PMOS
cascode on the high output at 0.12 V across it against a saturation voltage
of 0.215 V, and the NMOS cascode on the low output at 0.18 V against
0.17 V. Both cascodes leave the OTA1 output about 0.45 V of swing a side at
ff_hot, where the loop's peak needs 0.445 V.

Three changes were tried on copies of the ff_hot run deck, without a change
of the bias currents:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - settle_error_pct at ff_hot
   * - 1
     - NMOS cascodes 24/2 instead of 12/1
     - 0.235
   * - 1
     - PMOS sources 120/4, PMOS cascodes 144/3
     - 0.161
   * - 1
     - PMOS sources 180/6, PMOS cascodes 144/3
     - 0.144
   * - 2
     - PMOS cascodes 384/2, NMOS cascodes 48/1
     - 0.204
   * - 3
     - as 2, and the VCP diode of the bias 1.5/3 instead of 0.42/3
     - 0.317

Longer devices raise the output resistance where the cascodes are still in
saturation, but do not give back the lost headroom. The wider cascodes
lower their saturation voltages, but the PMOS sources keep 0.16 V more
than they need, and moving VCP in the bias also moves the currents of the
cells that share it, so attempt 3 is no fair trial. The mend needs a new
output stack with the mirror and cascode voltages of the bias sized with it
(lower saturation voltages at the same currents, or gain-boosted cascodes),
checked on ota1_loop, int1_settle and every whole-circuit bench. The row
stays in signoff/pending until then.

Three further attempts changed the schematic itself, each run by
``signoff sim signoff/onasigma.toml int1_settle --corner X`` on a copy of
the project, and for attempt 6 by ``signoff run signoff/int1.toml --only
drc,lvs,spec -j 3`` on the drawn core with the new sizes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 4
     - every cascode of OTA1, OTA2 and the bias twice as wide, VCP diode
       0.8/3, VCN diode 0.42/4
     - 0.154
     - 0.120
     - 0.217
   * - 5
     - every device of the VBP and VBN families in the bias, OTA1 and OTA2
       three times as wide at the same currents, VCN diode 0.42/6
     - 0.092
     - 0.110
     - 0.107
   * - 6
     - every OTA1 device 1.5 times as wide, so OTA1 draws 180 uA and slews
       45 uA a side (adopted)
     - 0.128
     - 0.089
     - 0.238
   * - 6, drawn core
     - as 6, extracted
     - 0.203
     - 0.153
     - 0.392

Attempt 4 pushed the sources towards triode (0.30 V across the PMOS
sources and 0.18 V across the NMOS sinks at ff_hot) and lowered the gain
at the centre to 57 to 61 dB, so it gained nothing. Attempt 5 runs the
bias lines in moderate inversion and frees about 0.1 V a side, but it
moves every bias line of the macro and triples the gate load on the bias
cell, which would need the start-up and wake rows closed again, and it
still misses at ss_cold, where OTA1 slews for 73 ns of the 150 ns phase.
Attempt 6 attacks the slewing, which sets the error of the drawn core:
the slewing of the worst step falls from 61 ns to 46 ns at tt, and the
drawn core falls from 0.847 % to 0.203 % at tt and from 1.009 % to
0.153 % at ss_cold. It costs 0.108 mW, and active power reads 0.426 mW at
tt against 0.5 mW. Copies of ota1_loop, wake and power at every corner of
their rows met every row with it (phase margins 88.6 to 91.4 degrees,
bias start-up 4.86 to 5.06 us, wake_bias at most 0.18 %).

The ff_hot figure is the static gain of the output stack at the loop's
peaks, which attempt 6 leaves where it was. Six attempts show that the
folded cascode with simple cascodes cannot hold 60 dB at 0.445 V of swing
a side at ff_hot; meeting the row there needs gain-boosted cascodes or a
second stage, which changes the OTA1 topology and its layout.

The output lanes of 5.13 brought the drawn core to 0.111 % at tt, 0.060 %
at ss_cold and 0.350 % at ff_hot. The OTA1 output common mode then sat
about 30 mV above VCMO at tt and about 85 mV above it at ff_hot, so at
the peaks the PMOS stack had the least room at ff_hot. Attempt 7 moved the
common mode down by widening the CMFB devices M12 and M13, in copies of
the int1_settle run decks of 5.13 with the merged devices changed and the
wiring kept:

.. list-table::
   :header-rows: 1

   * - Attempt
     - M12 and M13
     - tt (%)
     - ff_hot (%)
   * - 7
     - 12/1 instead of 10.5/1
     - 0.132
     - 0.284
   * - 7
     - 14/1
     - 0.225
     - 0.249

The lower common mode helps the PMOS stack at ff_hot and starves the NMOS
stack at tt, where the two were already balanced, so no common mode meets
the row at both corners, and the design keeps 10.5/1.

Copies of the same tt deck with the capacitance from each output to VSSA
set to 0.25 pF, 0.8 pF and 1.2 pF, against about 0.52 pF as drawn, read
0.127 %, 0.137 % and 0.153 %, so neither less nor more load on the outputs
brings tt under the row.

1.10 Bias start-up with its loads
---------------------------------

The first start-up deck, bias_startup, released the bias cell from power-down with both integrators,
the adder and the phase generator as its loads. The integrators stayed in
reset, as in the first 20 cycles after EN, and PD and PDB came from the kit
cells that drive them in the sequencer. Each figure was the time from PD
falling until a value, averaged over the clock cycle that ends there, stayed
within 1 % of its final value. The bias missed its 2 us row at every corner.
The table gives one run of that deck at each corner, before the power-up
order of 1.11.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - IBIAS pin current settled (us)
     - 0.91
     - 1.50
     - 0.66
   * - OTA1 tail settled (us)
     - 2.82
     - 2.24
     - 2.31
   * - OTA2 tail settled (us)
     - 2.82
     - 2.24
     - 2.31
   * - VCMI settled (us)
     - 3.31
     - 3.95
     - 2.41
   * - IBIAS pin current, final (uA)
     - 4.986
     - 4.968
     - 5.001
   * - OTA1 tail, final (uA)
     - 62.13
     - 60.98
     - 63.03
   * - OTA2 tail, final (uA)
     - 15.53
     - 15.22
     - 15.77
   * - VCMI, final (V)
     - 0.599
     - 0.566
     - 0.640

VCMI is the last to settle at every corner. Within 0.4 us of EN the OTA
outputs fall, and Ci1 carries that step through the reset switches onto
VCMI, whose cycle mean reaches -0.57 V at tt and -0.35 V at ss_cold. This is
the power-up dip of 1.7. The resistor string then restores VCMI through about
82 kOhm against the integrator capacitance that the reset holds on it, with
a time constant of about 0.45 us at tt and 0.7 us at ss_cold.

The tails overshoot before they settle. VCP is pulled down from VDDA by its
1.25 uA sink against the gates of the OTA cascodes, and while it is high the
cascode of the VBP branch is off, so VBP falls to 1.00 V against 1.139 V at
tt (0.71 V against 0.876 V at ss_cold). The OTA1 tail peaks at 168 uA at tt
and 221 uA at ss_cold, and the VDDA current averages 367 uA over the worst
cycle at ss_cold. The last percent of the tails then follows VCMI, which sets
the tail node of each input pair.

At ss_cold the IBIAS pin current also drops to about 3.4 uA for 1 us. The
start-up follower and its series switch are two NMOS devices in series from
VDDA, and they lift VCN only to about 0.8 V, against 1.14 V in operation, so
the cascoded VBN diode cannot sink the reference current. The pin then rises
to 1.6 V, where the PMOS mirror of the bench leaves saturation. At every
corner the pin is first discharged onto VBN when it is released, so the
follower does nothing until the reference current has charged the VBN line
to about 0.7 V (0.25 us at tt).

Copies of the run decks were changed one way at a time to size the causes.
None of the changes is in the design. With an ideal source holding VCMI at
its final value on the integrators, the tails settled in 1.96 us at tt and
2.31 us at ss_cold, so at ss_cold the bias cell is too slow even without the
VCMI dip. The table gives the other copies.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - none (the bench)
     - 3.31 us
     - 3.95 us
     - 2.41 us
   * - VCP branch doubled (M9, M10 and M11 repeated)
     - 2.85 us
     - not run
     - not run
   * - string resistors halved (twice the current)
     - 1.89 us
     - 2.82 us
     - 2.04 us
   * - both
     - not run
     - 2.93 us
     - not run

No change tried on the bias cell alone brought every corner under 2 us.

The power-up order of 1.11 then changed the loads that the bias starts
into, and a separate deck would have had to copy the sequencer's intervals.
The start-up is therefore measured in the wake run, with the same cycle
means and 1 % band, from EN and with the synthesised sequencer. Its row
holds the IBIAS pin current and both OTA tails to at most 6.25 us, 20
cycles after EN and one cycle before DVALID, because the tails must be
final before the wake rows are judged at DVALID. The 2 us of the first
deck had no such reason. The table gives the figures of
``signoff sim signoff/onasigma.toml wake --corner X`` from ``make times``.

.. list-table::
   :header-rows: 1

   * - Settled from EN (us)
     - tt
     - ss_cold
     - ff_hot
   * - IBIAS pin current
     - 0.82
     - 1.44
     - 0.57
   * - OTA1 tail
     - 4.94
     - 5.07
     - 4.79
   * - OTA2 tail
     - 4.94
     - 5.16
     - 4.79
   * - VCMI (printed only)
     - 5.98
     - 5.32
     - 6.03

The tails now settle last, after the clock restarts about 4.1 us after EN,
because joining the summing nodes to VCMI at the end of the clamp interval
takes VCMI to about 0.1 V, and the tail node of each input pair follows it.
VCMI itself comes within 1 % only during the reset, where the wake rows show
the summing-node common modes within 7 mV of their final values at DVALID.

1.11 Summing nodes at power-up
------------------------------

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

1.12 Wake-up on the extracted core
----------------------------------

With the drawn first integrator, wake missed three rows at ss_cold, while the
schematic passed them. The table gives one run of
``signoff sim signoff/onasigma.toml wake --corner ss_cold``, with and
without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - schematic
     - extracted
   * - OTA1 common-mode error (mV)
     - 1.59
     - 25.47
   * - OTA2 common-mode error (mV)
     - 1.21
     - 23.36
   * - Bias error (%)
     - 0.19
     - 0.70
   * - Bias start-up (us)
     - 5.05
     - 6.84
   * - Lowest int1 summing node, EN to DVALID (V)
     - -0.052
     - -0.088

The extracted core adds about 46 fF to VSSA, 39 fF to VBN and 32 fF to each
of CSN and DCN on the CTRL node of OTA1. While the phase clock is held in
phase 2, only the small CMFB capacitor senses the outputs, and the extra
load on CTRL lowers that path's gain. At the end of the clamp interval the
OTA1 outputs stood at 1.3 V against 0.75 V in the schematic, and they then
fell to 0.6 V over the charge interval. Ci carried that fall onto VCMI,
which was joined to the summing nodes, and VCMI went to -0.09 V and took
until after DVALID to recover through the 82 kOhm of the string. VCMO
followed it, so both output common modes were still rising at DVALID.

The string at L=15 failed in a different way, and so did a wake-up string
on VCMI alone (the first change below). OTA2 stayed with its outputs at
0.14 V, CTRL at 0.11 V and its CMFB device M12 carrying no current. At
ss_cold the fixed sink M10 of OTA2 carries 14.0 uA to 14.8 uA, depending
on the folding node, against 13.3 uA from M4 and half the tail, so the
outputs fall to ground whatever CTRL does. In operation CTRL sat at 0.66 V,
100 mV below VBN, with M12 near 0.4 uA, so the CMFB of OTA2 had almost no
range at that corner. The tail loses 10 % when its node rises with the
input common mode, because its source-drain voltage is then only about
0.3 V at 1.71 V. A truncated copy of the unchanged deck reached the same
stuck state between 3.3 us and 7 us, so the unchanged design was already
only marginally clear of it.

Two changes were made together.

* The bias cell has a second string, 2 x L=30 above VCMI and 1 x L=30
  below, about 20 kOhm onto VCMI. A pair of pfets in series (gates PD and
  RSTB) connects its top to VDDA, and a pair of nfets (gates RST and PDB)
  connects its bottom to VSSA, so it only conducts from EN to DVALID. It
  draws about 19 uA then, and with both ends open it carries no current
  afterwards. The bias cell now has RST and RSTB inputs, which the
  block benches tie low and high.
* M10 and M11 of OTA2 are 7.5/2 (two fingers) against 9/2, so M4 and half
  the tail exceed the fixed sink at ss_cold and CTRL keeps range in both
  directions.

The table gives copies of the ss_cold run deck with the changes made one at
a time (M10 and M11 at 6/2 there). The copies ran ngspice directly on the
deck that signoff wrote.

.. list-table::
   :header-rows: 1

   * - Change
     - OTA1 error (mV)
     - OTA2 error (mV)
     - Bias start-up (us)
   * - string at L=15
     - 5.4
     - 502.8
     - 19.10
   * - wake-up string on VCMI
     - 5.1
     - 613.1
     - 19.49
   * - M10 and M11 at 6/2
     - 27.2
     - 28.8
     - 6.87
   * - both
     - 10.7
     - 8.6
     - 4.89

At 6/2 the design passed every wake row at each corner, but the OTA2 output
common mode settled 70 mV above that of OTA1, and ota2_loop at tt stopped
with its CTRL balance more than 60 mV from VBN. At 7.5/2 ota2_loop passes
with a phase margin of 90.2 deg and a common-mode margin of 87.5 deg
(``signoff sim signoff/onasigma.toml ota2_loop --corner tt``). A 6/3
device (2 um fingers) cannot be simulated, because the ss model bin for it
has a negative Pclm.

The table gives the wake figures of the design, each from one run of
``signoff sim signoff/onasigma.toml wake --corner X`` on the extracted
core. Before the changes ff_hot read 31.1 mV on OTA2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Enable to DVALID (us)
     - 6.596
     - 6.596
     - 6.595
   * - OTA1 common-mode error (mV)
     - 12.86
     - 10.24
     - 0.41
   * - OTA2 common-mode error (mV)
     - 2.31
     - 7.17
     - 11.68
   * - Bias error (%)
     - 0.34
     - 0.46
     - 0.17
   * - Bias start-up (us)
     - 4.66
     - 4.87
     - 3.50
   * - Lowest int1 summing node, EN to DVALID (V)
     - -0.026
     - -0.027
     - -0.025
   * - Lowest int2 summing node, EN to DVALID (V)
     - -0.019
     - -0.030
     - -0.019
   * - Highest summing node (V)
     - 0.822
     - 0.780
     - 0.865
   * - OTA1 output common mode at the end (V)
     - 0.933
     - 0.830
     - 1.013
   * - OTA2 output common mode at the end (V)
     - 0.951
     - 0.878
     - 1.025

The OTA2 output common mode now sits 12 mV to 48 mV above that of OTA1,
against 7 mV below it before. The printed VCMI start-up reads about 19 us
at each corner, as it did before the changes (19.1 us at ss_cold), because
the cycle mean of VCMI touches the 1 % band late in the run once the
modulator switches. No row holds it.

``signoff sim signoff/onasigma.toml power --corner tt`` gives 0.453 mW
active and 52 nA in power-down. At ff_hot the active power is 0.492 mW, and
the power-down current reads 3.14 uA, against 3.09 uA for the design
before the changes. That figure is a printed row with no limit, because
the specification limits power-down current at the typical corner only.
The wake-up string adds about 50 nA there through its off pfet.

These runs used the core before the trim DAC was drawn again (5.11). In
the clean-clone ``make test`` with both changes, wake_cm_ota1 read
18.21 mV, 9.09 mV and 21.03 mV at tt, ss_cold and ff_hot, and
wake_cm_ota2 10.70 mV, 9.40 mV and 9.23 mV, so the OTA1 row misses at
ff_hot by 1.03 mV and stands in signoff/pending. bias_startup read
3.57 us, 4.88 us and 3.41 us. The redrawn DAC moves the loads on the
lines that OTA1's common-mode feedback senses while the phase clock is
held, and the next attempt must widen that margin at ff_hot.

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

int1_settle samples v1 at the end of phase 2, before the top-plate switch
starts to open (note 2.7), and judges each step against the ideal charge
(u - y) Cs1 VREF. It first compared the sample with v1 after the following
phase 1, once Cs1 had left the summing node, which shows only about 0.84 of
an unsettled step's error and none of the finite gain. The steps also used
to return v1 to zero every second cycle, so v1 reached only 0.38 of full
scale. They now reach +0.47 and -0.47 of full scale, the loop's peaks, and
the worst steps of 1.9 start from there. The figure is the worst over the
steps against the bit, where ``|u - y|`` is 1.5 or 1.9. A step with the bit
is 0.1 or 0.5 of full scale, and a shift of about 0.1 mV reads 0.3 % of it,
so only its charge error, against v1 after the switches open, is printed.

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

On the extracted core, with Sparse as the solver (5.12), trim_sweep cost
384 s to 422 s of CPU a corner. It now measures each weight over 4 cycles,
as trim_search does, and +0 and -0 over 8, which leaves 61 cycles a corner
and 211 s to 224 s of CPU. The table compares the bench (``signoff sim
signoff/onasigma.toml trim_sweep --corner X``) with its 32-cycle record
(``signoff sim studies/records.toml trim_sweep_long --corner X``, 1039 s
to 1125 s of CPU), both on the core of 5.13. The largest step moved by at
most 0.025 mV (ff_hot), against a tenth of its margin of 0.032 mV, the
smallest by at most 0.017 mV and the ranges by at most 0.065 mV. With 8
cycles for every weight the largest step at ff_hot read 0.6750 mV, 0.022 mV
from the long record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Bench record
     - 32 cycles
   * - trim_step_max_mv
     - tt, ss_cold, ff_hot
     - 0.6645, 0.6824, 0.6781
     - 0.6631, 0.6766, 0.6527
   * - trim_step_min_mv
     - tt, ss_cold, ff_hot
     - 0.6581, 0.6484, 0.6338
     - 0.6545, 0.6654, 0.6342
   * - trim_pos_mv
     - tt, ss_cold, ff_hot
     - 20.530, 20.933, 19.964
     - 20.505, 20.883, 19.958
   * - trim_neg_mv
     - tt, ss_cold, ff_hot
     - 20.447, 20.806, 19.941
     - 20.493, 20.845, 20.006

2.7 Figures against the simulator's error
-----------------------------------------

Each bench whose figure is a small difference of node voltages states
reltol, abstol, vntol and chgtol on one line, and ``make precision`` runs it
again with all four divided by ten (scripts/study_deck.tcl writes the
copies). The figure must move by less than a tenth of its margin to the
limit, or of its distance to the limit where the row is missed
(settle_error_pct, note 1.9). The int1_settle pair was run before the
power-up clamps of 1.11 were added, which moved the bench figure by
0.0004 %, 0.0006 % and 0.0008 % at tt, ss_cold and ff_hot. The table gives both runs, each made with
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
     - 0.1506
     - 0.1509
     - 0.0003
     - 0.0051
   * - settle_error_pct
     - ss_cold
     - 0.1193
     - 0.1179
     - 0.0014
     - 0.0019
   * - settle_error_pct
     - ff_hot
     - 0.2490
     - 0.2494
     - 0.0004
     - 0.0149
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
phase 2 starts to fall, and read 0.047 % at ss_cold with the former steps and measure of note 2.5. The figure was lower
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

2.9 Wake record length
----------------------

wake took its final values over the last cycle of a 41 us run, 34 us after
DVALID. It now stops 20 us after its start, because its CPU rose to about
550 s a corner with the held phase clock of 1.11 and the marks of 2.8. A
copy of the ss_cold run deck (schematic, after the power-up change) measured
the same errors against final values taken at several ends. The table gives
them. Every end from 15 us on gives the same errors within 0.9 mV and
0.015 %, against limits of 20 mV and 2 %, which is the loop's own
cycle-to-cycle movement of the common modes.

.. list-table::
   :header-rows: 1

   * - End of the final cycle
     - cm1_error_mv
     - cm2_error_mv
     - OTA2 tail error (%)
   * - 15 us
     - 4.32
     - 7.10
     - 0.135
   * - 20 us
     - 4.21
     - 6.99
     - 0.133
   * - 25 us
     - 3.76
     - 6.26
     - 0.129
   * - 30 us
     - 4.13
     - 6.93
     - 0.131
   * - 40.95 us
     - 4.36
     - 6.88
     - 0.120

2.10 Shared 27 C measurement of the trim search
-----------------------------------------------

Each of the three points of a mismatch sample (-40 C, 27 C and 85 C) used
to measure the offset and weights at 27 C and run the search again, 38 of
its 59 cycles. The first point of a sample to finish them now leaves its
27 C figures and search result in build/trim_cache, under a key of the
header without its title and temperature, the netlist, the deck template
and the search scripts and model. A later point of the same sample runs
only its 21 cycles at its own temperature. Points that start together
both measure. With the OTA1 of attempt 6 (note 1.9), ``signoff sim
signoff/onasigma.toml trim_search --corner tt --samples 2 --at
temp=-40,27`` ran once with an empty cache (three points measured, one
shared) and once with the cache full (all four shared). Every trimmed and
untrimmed offset agreed to the four decimals printed (0.6958 mV and
0.0877 mV at -40 C, 0.6016 mV and 0.1264 mV at 27 C), and a shared point
cost 40 s to 55 s of CPU against 134 s to 192 s for a measuring one on the
loaded machine. Each point prints shared_27c.

2.11 CPU on the extracted core
------------------------------

The extracted core costs 1.6 to 1.9 times the CPU of the schematic in the
first-integrator benches (design note 5.9), and most of it is the
evaluation of its 312 transistors, one for each finger. Two savings were
measured on the tt runs of note 5.9. The first is now in use, and the
second is not.

A copy of the extracted int1_settle run deck with the parallel fingers of
each device merged into one instance (same nets, model, w and l, with
``mult`` and ``m`` set to the count and the diffusion areas and perimeters
averaged, and the six shorted dummies dropped) has 167 transistors and
1866 equations, as many as the schematic. It took 90.5 s of analysis
against 142.5 s for the deck as extracted, and read a settle_error_pct of
0.8449 % against 0.8454 %. At a corner this merge is exact, because every
finger sees the same nodes. Over mismatch it is not the same draw, since
the kit's models draw one offset for each instance and scale it by
1/sqrt(w l mult), so the offset rows of trim_search would move by a new
draw of their samples. signoff takes such a netlist through the cell's
``extracted`` key.

The first clean-clone run on the extracted core cost 8.4 CPU-hours and
stopped convert_dc and convert_sine at their time limits, so the merged
netlist is now the one that every bench simulates. ``make layout`` draws
the core, extracts it flat with Magic (layout/extract.tcl, capacitance
only, as signoff's own extraction), and scripts/merge_fingers.tcl merges the
fingers, keeping the shorted dummies as merged devices. signoff/int1.toml
and signoff/onasigma.toml name the result in the ``extracted`` key of int1,
and signoff's LVS and its capacitance check pass on it (286 devices and 39
ports, 9411 fF of wiring). The netlist holds 168 transistors against 416
fingers. The layout names every internal lane with a label, so that the
extracted nets keep the names that the benches probe (TAIL, CTRL).

A whole-circuit copy of convert_dc's low-input deck at tt, cut to 40
cycles from DVALID and run alone, took 163.5 s of CPU as extracted and
101.3 s merged, and the two gave the same 41 bits. At corners the merge
is exact: the wake run at ss_cold read the same figures as the clean-clone
run to four digits (``signoff sim signoff/onasigma.toml wake --corner
ss_cold``), and int1_settle at tt read 0.2032 % as before. Over mismatch
the offset rows of trim_search now see another draw of each sample.

convert_dc judges each DC level by the worst output of a sinc3 filter
(decimation 32) over 256 cycles after 64 cycles of settling, which gives
six outputs. The records of the tt run cut to 192 measured cycles (four
outputs, the least that scripts/convert.tcl accepts), which a shorter
transient reproduces because the simulation is causal, read a
dc_error_pct of 0.2380 % against 0.2502 %, a change of 0.012 % against a
tenth of the margin of 0.075 %. That would save 64 of the 344 cycles of
each session, but it was measured at tt only and drops two of the six
outputs that the row judges.

2.12 Whole-circuit run shared by convert_dc and agreement
---------------------------------------------------------

The agreement bench needs the whole circuit from EN at +0.5 of full scale,
which is convert_dc's high-input run. Both benches now write that run's
deck alike (convert_run.sp with 321 recorded cycles, in the bench's own
folder) and run it through bench::shared_ngspice, which keeps the log and
data of a finished run under build/run_cache. Its key holds the deck with
the bench's folder taken out, every project file that the deck reads with
its comment lines left out (the netlist's title names its bench), and the
compiled sequencer logic, and kit files by name. agreement takes the first
256 cycles from DVALID of the 322 recorded. The first runs found two keys
that differed only by the title of the netlist and by the deck's own path,
which are now left out. A copy of the tt pair's folders gave one key for
both after that change.

Benches that started the run together each simulated it at first. The
bench that starts the run now holds a lock file beside the cache folder
with its process number, and a bench that finds the lock waits for the
cache folder. A lock whose process has gone is taken over, so a bench that
signoff stops for its time does not hold the other. A test with a
three-second deck in two folders, the second started 0.5 s after the
first, read the second as shared, and with the first process killed the
second took over and simulated. Both benches also take the record length
and the input sources from benches/convert_settings.tcl, so that their
decks cannot drift apart.

The first clean-clone run on the extracted core found agreement without
int1 in its cell list, so its deck named a subcircuit that its cells file
did not hold, and ngspice stopped at every corner. int1 is now the first of
its cells, as in convert_dc, so that both cells files are alike.

3 Crossing corners
==================

3.1 Block benches at the crossings
----------------------------------

The locked corners pair the slow process with the low supply, the cold end
and the high passives, and the fast process with the high supply, the hot
end and the low passives. The block benches and wake were run once more at
the other combinations that the specification's ranges allow, which are
listed in the next table. studies/crossings.toml adds these corners to the
sign-off configuration, so the benches and rows are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.89 V
     - 85 C
     - high
   * - ff_low_hot
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ss_low_hot
     - ss
     - 1.71 V
     - 85 C
     - typical

``make crossings`` runs ``signoff sim studies/crossings.toml ota1_loop
ota2_loop int1_settle bit_timing wake --corner
ss_cold_low_rc,ff_hot_high_rc,ff_low_hot,ss_low_hot -j 2 --out
build/studies/crossings``, which took 2224 s of CPU. trim_sweep,
trim_search, convert_dc and convert_sine were not run at the crossings,
because they are the longest benches. power was not run either, because its
rows hold at the typical corner only.

The table gives every locked and project row of those benches at each
crossing. Every row but the first-integrator settling is met at every
crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low_rc
     - ff_hot_high_rc
     - ff_low_hot
     - ss_low_hot
     - Result
   * - Enable to data-valid (wake)
     - at most 10 us
     - 6.60 us
     - 6.60 us
     - 6.60 us
     - 6.60 us
     - met
   * - OTA1 common mode at data-valid
     - at most 20 mV
     - 2.9 mV
     - 13.8 mV
     - 13.5 mV
     - 2.3 mV
     - met
   * - OTA2 common mode at data-valid
     - at most 20 mV
     - 5.0 mV
     - 12.3 mV
     - 13.2 mV
     - 5.3 mV
     - met
   * - Bias currents at data-valid
     - at most 2 %
     - 0.16 %
     - 0.13 %
     - 0.086 %
     - 0.058 %
     - met
   * - OTA1 phase margin
     - at least 60 deg
     - 90.5 deg
     - 89.6 deg
     - 89.5 deg
     - 90.2 deg
     - met
   * - OTA1 CMFB phase margin
     - at least 45 deg
     - 84.2 deg
     - 86.3 deg
     - 86.3 deg
     - 86.9 deg
     - met
   * - OTA2 phase margin
     - at least 60 deg
     - 93.7 deg
     - 89.6 deg
     - 89.7 deg
     - 91.6 deg
     - met
   * - OTA2 CMFB phase margin
     - at least 45 deg
     - 88.0 deg
     - 87.9 deg
     - 87.9 deg
     - 88.6 deg
     - met
   * - First-integrator settling error
     - at most 0.1 %
     - 0.0048 %
     - 0.306 %
     - 0.078 %
     - 0.063 %
     - missed at ff_hot_high_rc
   * - DAC bit hold (bit_timing)
     - at least 0 ns
     - 0.46 ns
     - 0.30 ns
     - 0.33 ns
     - 0.45 ns
     - met
   * - Clock gap (bit_timing)
     - at least 1 ns
     - 4.37 ns
     - 3.25 ns
     - 3.47 ns
     - 5.05 ns
     - met

No block stops working at a crossing. The next table gives the printed
figures that show it, from the same run. The comparator made no wrong
decision, and the summing nodes of both integrators stay above ground once
DVALID has risen. The power-up dip of the summing nodes from EN to DVALID
is the open fault of 1.7, and it reaches -0.64 V at ff_hot_high_rc against
the floor of -0.1 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low_rc
     - ff_hot_high_rc
     - ff_low_hot
     - ss_low_hot
   * - Wrong comparator decisions (bit_timing)
     - 0
     - 0
     - 0
     - 0
   * - OTA1 loop unity-gain frequency (ota1_loop)
     - 18.4 MHz
     - 10.7 MHz
     - 11.8 MHz
     - 12.5 MHz
   * - Slewing time of the worst step (int1_settle)
     - 56 ns
     - 81 ns
     - 64 ns
     - 65 ns
   * - Lowest summing node (int1_settle)
     - -0.155 V
     - -0.050 V
     - -0.048 V
     - -0.077 V
   * - Lowest int1 summing node, EN to DVALID (wake)
     - -0.52 V
     - -0.64 V
     - -0.56 V
     - -0.60 V
   * - Lowest int2 summing node, EN to DVALID (wake)
     - -0.37 V
     - -0.59 V
     - -0.55 V
     - -0.56 V
   * - Lowest int1 summing node after DVALID (wake)
     - 0.20 V
     - 0.28 V
     - 0.25 V
     - 0.24 V
   * - Lowest int2 summing node after DVALID (wake)
     - 0.41 V
     - 0.45 V
     - 0.41 V
     - 0.41 V

3.2 First-integrator settling, hot with high capacitors
-------------------------------------------------------

At ff_hot_high_rc the first integrator misses the settling row with
0.306 % against 0.1 %. The worst step is +0.9 of full scale against a low
bit, where v1 is sampled at 0.7148 V against a final 0.7170 V, 2.2 mV short.
The waveform of a copy of that run deck shows v1 still on its exponential
tail when phase 2 falls, about 2 mV below its final value, against 0.25 mV
at ff_hot. The slewing time is 81 ns against 63 ns at ff_hot, and the
OTA1 loop unity-gain frequency is 10.7 MHz against 13.3 MHz
(``signoff sim signoff/onasigma.toml int1_settle ota1_loop --corner
tt,ss_cold,ff_hot``, which also gives the figures of ss_cold below).

ff_hot_high_rc differs from ff_hot only in its passives, and OTA1 draws
the same 124 uA at both, so the miss comes from the MIM capacitance. By the
kit's area and edge parameters a 250 fF unit of cap_mim_m3_1 is 284 fF at
the high corner and 219 fF at the low one. Cs1, Ci1 and the MIM load of
OTA1 are therefore about 30 % larger than at ff_hot, while the
transconductance of OTA1 is lowest at 85 C. The locked corners never
combine the two. ss_cold has the high capacitors at -40 C and reads
0.047 %, and ff_hot has the low capacitors at 85 C and reads 0.035 %.

Two more runs at 85 C with the high capacitors, at 1.71 V, also miss the
row. The slow process reads 0.230 % (``signoff sim signoff/onasigma.toml
int1_settle --corner ss_cold --at temp=85``) and the fast process 0.233 %
(``signoff sim studies/crossings.toml int1_settle --corner ff_hot_high_rc
--at vdd=1.71``). The circuit is unchanged, and the miss stands in
signoff/pending.

The figures above come from the former int1_settle, which judged a step
against v1 after the following phase 1. Against the ideal charge, with the
steps to the loop's peaks of note 2.5 and the power-up clamps of note 1.11,
the crossings read 0.480 % at ff_hot_high_rc, 0.475 % at ff_low_hot,
0.475 % at ss_low_hot and 0.087 % at ss_cold_low_rc
(``signoff sim studies/crossings.toml int1_settle --corner
ss_cold_low_rc,ff_hot_high_rc,ff_low_hot,ss_low_hot``), against 0.151 %,
0.119 % and 0.249 % at the locked corners. Every hot crossing misses by
more than at ff_hot, which fits the output-stack headroom of note 1.9 at
the lower supply.

4 Trim-DAC steps over mismatch
==============================

The trim rows are judged on the mismatch-free schematic, while the offset
rows run eight fixed-seed mismatch samples. ``make trim_mismatch`` runs
trim_sweep at tt over the same eight samples through
studies/trim_mismatch.toml, which holds each of the four trim rows at
every sample with the specification's limit. The command is
``signoff sim studies/trim_mismatch.toml trim_sweep --corner tt --samples 8
-j 2 --out build/studies/trim_mismatch``, and the run without mismatch and
the eight samples took 1719 s of CPU.

The table gives the four figures of each sample, with the codes between
which the smallest and largest steps lie (from each run's
trim_offsets.txt) and the offset at code 0.

.. list-table::
   :header-rows: 1

   * - Sample
     - trim_pos_mv
     - trim_neg_mv
     - trim_step_min_mv
     - trim_step_max_mv
     - Offset at code 0
   * - none
     - 22.336
     - 22.342
     - 0.7159 (-29 to -28)
     - 0.7384 (-16 to -15)
     - 0.086 mV
   * - 1
     - 22.446
     - 22.265
     - 0.6916 (15 to 16)
     - 0.7533 (-16 to -15)
     - -4.130 mV
   * - 2
     - 22.363
     - 22.400
     - 0.7165 (-8 to -7)
     - 0.7417 (15 to 16)
     - 0.979 mV
   * - 3
     - 22.417
     - 22.302
     - 0.7019 (7 to 8)
     - 0.7492 (-16 to -15)
     - -3.307 mV
   * - 4
     - 22.271
     - 22.505
     - 0.6768 (-16 to -15)
     - 0.7667 (15 to 16)
     - 2.766 mV
   * - 5
     - 22.502
     - 22.173
     - 0.6605 (15 to 16)
     - 0.7736 (-16 to -15)
     - -6.920 mV
   * - 6
     - 22.407
     - 22.399
     - 0.7008 (15 to 16)
     - 0.7432 (-16 to -15)
     - -2.738 mV
   * - 7
     - 22.323
     - 22.290
     - 0.7099 (-28 to -27)
     - 0.7400 (-16 to -15)
     - -1.674 mV
   * - 8
     - 22.360
     - 22.438
     - 0.6971 (-16 to -15)
     - 0.7310 (-30 to -29)
     - 1.154 mV

Every sample meets the four rows. No step passes 1 mV and none reverses.
The largest step is 0.774 mV and the smallest 0.661 mV, both in sample 5 and
both at the carry into the 16-unit weight, where that weight meets the sum
of the four below it. In seven of the eight samples the largest step lies
at that carry.
The spread of the largest step over the samples (0.731 mV to 0.774 mV) is
about three times the 0.014 mV by which tenfold tighter tolerances moved it
at tt (2.7).

Samples 1 and 2 read -4.13 mV and 0.98 mV at code 0, near the untrimmed
offsets of -4.08 mV and 0.89 mV that trim_search gives them at -40 C (2.6).
Both benches use the same fixture and the same seed for a sample, so they
draw the same mismatch.

5 Layout
========

The first integrator is drawn in Magic as one cell, int1, by
layout/int1.tcl, which ``make layout`` runs as ``magic -dnull -noconsole
-rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl``.
Every device is a cell of the kit's generators (sky130A.tcl through
magic::gencell) with the sizes of the schematic, and the script draws only
its own wires. It writes build/layout/int1.gds, prints Magic's DRC count of
int1, and fails on any DRC error. The signoff target of the Makefile runs
``make layout`` first, so CI judges the layout through signoff/int1.toml.

5.1 Floorplan
-------------

The core measures 387.4 um by 443.4 um. The capacitor array (section 5.2)
sits in the lower left corner, and nine rows of devices stand above it.
Each row stands on a channel of horizontal metal3 lanes, one a net. Drains
and sources drop metal2 stubs into the channel below their row, and gates
and guard rings rise into the channel above. A MIM capacitor does the same
on metal4 with its bottom and top plate. Every MOS has its own guard ring,
tied to its body net. The rows are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Block
     - Devices
     - Width (um)
   * - 0
     - int1_network: 13 transmission gates, the clamps as two 4/0.15 fingers each
     - 30
     - 115.5
   * - 1
     - trim DAC: sign, phase and enable logic, coupling switches
     - 38
     - 144.3
   * - 2
     - trim DAC: bit switches
     - 40
     - 152.0
   * - 3
     - trim DAC: P-side capacitors, coupling 2.4 um and 31 units of 2 um
     - 32
     - 185.9
   * - 4
     - trim DAC: N-side capacitors
     - 32
     - 185.9
   * - 5
     - OTA1: CMFB switches, 24 transmission gates
     - 48
     - 187.6
   * - 6
     - OTA1: CMFB pair, mirrors and n cascodes
     - 12
     - 109.4
   * - 7
     - OTA1: tail, input pair between two dummies, p sources and p cascodes
     - 19
     - 321.5
   * - 8
     - OTA1: CMFB capacitors
     - 4
     - 42.8

Every pair of OTA1 is split into units placed in common-centroid order,
ABBA for two units a device and ABBAABBA for the input pair. The input pair
has a dummy unit at each end with all four terminals on TAIL, which LVS
drops. The device sizes of each block stand in a table at the head of its
section of the script. The generator's w is the width of one finger, so
the script divides the schematic's W by nf.

Nets that stay within one block (switches, trim DAC or OTA1) join on
vertical metal4 spines right of that block's rows. The ports, the array's
nets and the nets shared between blocks run on spines right of everything.
The array's spines step down to its buses in bus order, so no bus crosses
another net's spine. Every port of int1 is labelled on its spine in the
order of the subcircuit, and SUMP and SUMN are labelled for probes. P2DB has
no device in int1 and is a labelled spine alone.

The summing-node and top-plate lanes (SUMP, TOPP, TOPN, SUMN) come first in
their channel, between two VSSA shield lanes with a free lane either side.
The other lanes follow in name order with the P-side nets apart from the
N-side ones. The nfets whose body is VSSD (trim DAC logic) or VREFN (trim
DAC bit switches) each sit on their own substrate under the isosub layer
(GDS 81/53), because every guard ring taps the substrate and VSSA, VSSD and
VREFN would otherwise be shorted in the extraction.

5.2 Capacitor array
-------------------

Cs1, Ci1 and the fixed load of both sides are units of
sky130_fd_pr__cap_mim_m3_1 (W = L = 11.03 um) in one array, cell
int1_capacitors, of 11 rows by 9 columns (217.0 um by 157.9 um). Each unit
is placed by the kit's generator (sky130::sky130_fd_pr__cap_mim_m3_1_draw
through magic::gencell). The codes of the placement are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Code
     - Units
     - Top plate
     - Bottom plate
   * - SP (CsP)
     - 4
     - TOPP
     - BOTP
   * - SN (CsN)
     - 4
     - TOPN
     - BOTN
   * - IP (CiP)
     - 20
     - SUMP
     - V1P
   * - IN (CiN)
     - 20
     - SUMN
     - V1N
   * - FX (Cfix)
     - 3
     - V1P
     - V1N
   * - DM (dummy)
     - 48
     - VSSA
     - VSSA

The placement, top row first, is::

    DM DM DM DM DM DM DM DM DM
    DM DM DM IP IN IP DM DM DM
    DM IN DM IN IP IN IP DM DM
    DM IP IN SN IN IP IN IP DM
    DM IN IP SP FX SP IP IN DM
    DM IP IN SN FX SN IN IP DM
    DM IN IP SP FX SP IP IN DM
    DM IP IN IP IN SN IN IP DM
    DM DM IP IN IP IN DM IN DM
    DM DM DM IP IN IP DM DM DM
    DM DM DM DM DM DM DM DM DM

Every group is symmetric about the centre unit, which is a unit of Cfix,
so every centroid lies on the array centre. Ci1 is a checkerboard of the
two sides. The corner dummies inside the ring are placed so that each side
of Ci1 gets exactly 20 units of the checkerboard. CsP and CsN sit in the
two columns either side of the centre, so no channel carries the top and
the bottom plate of Cs1 together.

Every unit has its top plate on metal4 and its bottom plate on metal3, with
a metal4 strip on its right edge. A vertical metal3 track for each net runs
in the channel between two columns, taking the top plates of the column to
its right and the bottom plates of the column to its left through metal4
stubs. Every track rises to a metal4 bus of its net above the array. The
tracks of a channel are ordered V1P, BOTP, VSSA, SUMP, TOPP, TOPN, SUMN,
SHIELD, BOTN, V1N at a pitch of 1.5 um. SHIELD is a second VSSA track,
joined to VSSA above the device rows, so every summing and top-plate track
lies between two grounded tracks and runs beside no driven net.

5.3 DRC and LVS
---------------

``signoff run signoff/int1.toml -j 2`` judges the GDS. Magic's full rules
and the kit's KLayout deck (one thread) both find no error, and Magic's
count in ``make layout`` is 0 as well. LVS (Magic's flat extraction and
netgen) reports that 286 devices and 39 ports match, after parallel units
are merged and the shorted dummies dropped. ``make layout`` took 6.5 s of
wall time and 6.4 s of CPU, and the whole ``signoff run`` 108 s of wall
time and 173 s of CPU. The three settling runs took 98 s of that wall time.

5.4 Extracted wiring capacitance
--------------------------------

signoff's extraction (capacitance only) gives 7636 fF of wiring
capacitance in all (int1.wiring_fF). The next table gives the net pairs
that set the charge of the integrator, from
build/signoff/int1/netlists/int1.spice. Each Cs1 unit and each Ci1 unit
holds 11.4 fF of its own between the plates, which Magic adds to the
device, so Cs1 carries 45.6 fF and Ci1 228 fF of it. It scales both alike
and leaves their ratio unchanged.

.. list-table::
   :header-rows: 1

   * - Net pair
     - Extracted (fF)
   * - TOPP to BOTP (on CsP)
     - 46.6
   * - TOPN to BOTN (on CsN)
     - 46.5
   * - SUMP to V1P (on CiP)
     - 231.8
   * - SUMN to V1N (on CiN)
     - 236.9
   * - SUMP to V1N
     - 8.5
   * - SUMN to V1P
     - 3.7
   * - SUMP to SUMN
     - 107.0
   * - SUMP to VSSA
     - 232.3
   * - SUMN to VSSA
     - 224.8
   * - V1P to V1N
     - 79.7

In all, SUMP carries 686 fF and SUMN 676 fF, and V1P 780 fF and V1N 798 fF,
each counted with the plate capacitance above. The int1_network schematic
estimated 50 fF on each summing node and each output.

5.5 Settling on the extracted core
----------------------------------

``signoff run signoff/int1.toml -j 2`` runs int1_settle on the extracted
core at every corner. The deck benches/int1_settle_drawn.sp takes int1
from the sign-off netlist and the other cells of the bench from
build/schematic/int1_bench.spice, and includes benches/int1_settle.sp for
the stimulus and measures.
The next table compares the figure with the same deck on the schematic of
int1 without wire loads (``signoff sim signoff/int1.toml int1_settle
--corner X --schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (%)
     - Extracted (%)
     - Slewing, extracted (ns)
   * - tt
     - 0.142
     - 0.847
     - 76.9
   * - ss_cold
     - 0.105
     - 1.009
     - 82.1
   * - ff_hot
     - 0.242
     - 0.756
     - 70.6

Every figure misses the limit of 0.1 %. The charge error after the
switches have opened (the qerr figures) is at most 10.4 fC at tt, against
4.3 fC on the schematic, so most of the miss is charge that has not yet
arrived when the figure is sampled. Copies of the tt run deck with parts of the extracted
capacitance removed read 0.166 % with none of it, 0.156 % with only the
capacitance at the summing and top-plate nets, 0.206 % with only the load
on V1P and V1N, 0.189 % with only OTA1's own nets and bias lines, and
0.407 % with everything but OTA1's nets. No single group causes the miss.
Each adds load to an OTA1 that already misses on the schematic
(onasigma:spec:int1_settling), and the slewing time grows from 61 ns to
77 ns at tt.

5.6 Failures met
----------------

The first LVS run reported every multi-finger device nf times too wide.
The generator's w is the width of one finger, so the script now divides W
by nf.

The first DRC run found via1 without the metal1 and metal2 overlap of
0.03 um in one direction that via.5a and met2.5 want, and gate pads under
the metal1 minimum area. Every via1 now has its own metal1 pad, and every
stub runs 0.05 um past its via.

The first full run read 2.77 % at tt, 2.81 % at ss_cold and 2.99 % at
ff_hot. SUMP to V1P was then 360.9 fF and SUMN to V1N 363.6 fF. The array's
tracks were ordered SUMP, V1P, TOPP, BOTP, VSSA, BOTN, TOPN, V1N, SUMN, so
the summing tracks ran beside the output tracks over the whole array, and
the device rows' lanes were in name order, which put INP beside SUMN
(24.4 fF) and TOPP beside V1N. A coupling from a summing or top-plate net
to a driven net adds to Ci1 or Cs1, or injects the input's step, and every
5 fF on Ci1 moves the charge by 0.1 %. The array's tracks and the lanes
were reordered as in 5.1 and 5.2, with VSSA shields, which brought SUMP to
V1P down to 231.8 fF (plate capacitance and 3.8 fF of wiring) and INP to
SUMN to 0.4 fF. The figure fell to 1.42 % at tt. Putting the P-side and
N-side lanes apart and giving the nets of one block their own spines,
which shortened the OTA1 lanes (FP to FN fell from 55.7 fF to 8.2 fF),
brought it to 0.98 %. A track pitch of 1.5 um in the array and free lanes
beside the shields brought it to 0.85 %.

The first wake run on the extracted core stopped at its operating point
with a singular matrix. signoff renames OTA1's inner nets (xota.tail
becomes xota_tail) only where int1 is instantiated at the top of a deck,
and wake reaches int1 through the modulator (xdut.xint1), so the buffer of
the OTA1 tail copy (note 5.9) sensed a node that nothing else touched. The
first trim_sweep run stopped on its .ic line for the same reason, because
with ngspice's hsa behaviour an .ic on a node that does not exist is an
error. Each bench now joins both names of such a net through 1 Ohm to a
node of its own, and sets or reads that node.

The first sndr run on the extracted core failed because sndr.tcl reads
the steps and charge-error names from the text of int1_settle.sp, which
then held only an include of the shared body. The stimulus and measures
are back in int1_settle.sp, and int1_settle_drawn.sp includes it.

5.7 Planted layout fault
------------------------

tests/faults/int1_reference_switch_bit.patch draws the N-side VREFN switch
of int1_network on DAC0 and DAC0B, as on the P side, in place of DAC1 and
DAC1B. signoff/int1.toml lists it as a fault with ``make layout`` as its
build, and ``signoff run signoff/int1.toml --only faults`` reports it caught
by LVS, which finds DAC1 and DAC1B with one gate fewer and DAC0 and DAC0B
with one more.

5.8 Picture
-----------

doc/int1_layout.png shows the core, drawn with ``$PYTHON_EXE
scripts/layout_png.py build/layout/int1.gds doc/int1_layout.png --size 1000
--layers 64/20,65/20,66/20,68/20,69/20,70/20,71/20,89/44``.

5.9 Extracted core in the modulator benches
-------------------------------------------

signoff/onasigma.toml gives int1 the layout key of signoff/int1.toml, so
signoff extracts build/layout/int1.gds (capacitance only) and hands the
extracted core to every bench that instantiates int1: wake, power,
int1_settle and trim_sweep as decks, and convert_sine, convert_dc,
trim_search and the int1_settle step of sndr as commands, whose cell lists
name int1. spice/int1.spice holds no estimated wire loads any more, and no
deck includes it. The loads on the lines between blocks stay in
spice/wire_loads.spice, which the top level includes once. V1P and V1N
carried an estimate of 50 fF a side inside int1, and the route from int1
to int2 and the adder has no estimate now. The conversion benches print
``int1: extracted core`` (or ``schematic`` under ``--schematic``), from the
form of int1 in the netlist that signoff hands over.

wake read the OTA1 tail current on the device probe of the schematic, which
the extracted core does not have. It now reads it on a copy of OTA1's tail
source (build/schematic/ota1_tail.spice, cut from the ota1 netlist by
``make schematic``) whose gate and drain are held at VBP and at the tail
node by buffers.

The next table compares each figure at tt with the schematic figure of the
results table in the README (estimated wire loads). Each extracted figure
comes from ``signoff sim signoff/onasigma.toml BENCH --corner tt --out
build/core_runs/BENCH_tt``, and trim_search's from the two points of note
5.10.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Schematic
     - Extracted
   * - Enable to data-valid
     - wake
     - 6.60 us
     - 6.60 us
   * - OTA1 common mode at data-valid
     - wake
     - 0.4 mV
     - 8.24 mV
   * - OTA2 common mode at data-valid
     - wake
     - 3.1 mV
     - 4.01 mV
   * - Bias currents at data-valid
     - wake
     - 0.10 %
     - 0.143 %
   * - Bias start-up
     - wake
     - 4.94 us
     - 5.33 us
   * - Lowest first-integrator summing node, waking and running
     - wake
     - 
     - -0.040 V, 0.338 V
   * - First-integrator error against the ideal charge
     - int1_settle
     - 0.151 %
     - 0.845 %
   * - Active power
     - power
     - 0.316 mW
     - 0.336 mW
   * - Power-down current
     - power
     - 0.058 uA
     - 0.055 uA
   * - Trim range, positive and negative
     - trim_sweep
     - 22.33 mV, 22.36 mV
     - 47.18 mV, 55.37 mV
   * - Smallest and largest trim step
     - trim_sweep
     - 0.714 mV, 0.732 mV
     - -5.031 mV, 4.666 mV
   * - Converting a sine, rms error
     - convert_sine
     - 0.028 %
     - 0.200 %
   * - Converting DC, worst error
     - convert_dc
     - 0.073 %
     - 0.250 %
   * - Trimmed offset, samples 1 and 2 at 27 C
     - trim_search
     - 
     - 2.230 mV, 2.181 mV
   * - SNDR at -6 dBFS (model)
     - sndr
     - 62.3 dB
     - 62.6 dB
   * - Dynamic range (model)
     - sndr
     - 73.7 dB
     - 72.2 dB

The wake waveforms (summing nodes, common modes and outputs, written by
the bench to wake_waves.dat in its run folder) show every summing node
above -0.05 V from EN on, VCMI settled by about 6 us, and both output common
modes near 0.91 V after DVALID with a ripple of a few millivolts at the
bit pattern of the idle loop. The larger OTA1 common-mode figure is that
ripple averaged over one cycle at DVALID against the last cycle.

The first-integrator error is the row that misses on the schematic
already (note 5.5). In the sndr bench it raises the charge errors of the
steps that end at the loop's peaks, yet the model's SNDR at -6 dBFS moved
by only 0.3 dB, while the dynamic range fell by 1.5 dB.

CPU is given in the next table, as /usr/bin/time counts the whole
``signoff sim`` with its extraction (about 6 s). The machine was shared
with other runs during these measurements (load average 2 to 8 on 8
cores), which inflates CPU. Run at the same time on the same load, the
int1_settle deck took 73.4 s of analysis on the schematic and 142.5 s on
the extracted core (``rusage all`` in copies of both run decks), a ratio
of 1.9, and trim_sweep with ``--schematic`` took 412 s against 670 s on
the extracted core a few minutes earlier, a ratio of 1.6. The schematic
figures of the CI time table were 36 s and 169 s, so the load alone
raised CPU about twofold. The extracted core has 312 transistors, one for each finger, and
2621 equations against 1866, and the device evaluation dominates (108.9 s
of the 142.5 s is matrix load).

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic CPU (s), CI time table
     - Extracted CPU (s), tt
   * - wake
     - 220
     - 509
   * - power
     - 154
     - 331
   * - int1_settle
     - 36
     - 141
   * - trim_sweep
     - 169
     - 670
   * - convert_dc
     - 1085
     - 3078
   * - convert_sine
     - 1080
     - 3167
   * - sndr
     - 93
     - 231
   * - trim_search, one point (bench's own count)
     - 61
     - 213 to 220

Each of the two ngspice sessions of convert_dc ran for 25 to 26 minutes of
wall time at full load of one core, against the limit of 15 minutes of CPU
for one session.

5.10 Trim DAC on the extracted core
-----------------------------------

trim_sweep on the extracted core at tt (``signoff sim
signoff/onasigma.toml trim_sweep --corner tt --out
build/core_runs/trim_sweep_tt``) read weights that do not follow the
binary sizes: code 0 at 3.68 mV with no mismatch, the +1 weight 0.158 mV
and the -1 weight 4.377 mV against 0.72 mV on the schematic, and the +16
and -16 weights 25.74 mV and 25.02 mV against 11.5 mV. The largest step is
4.666 mV and the smallest -5.031 mV, so trim_step and trim_monotonic miss.
The same bench on the schematic of int1 (``--schematic``, run at the same
time) read 22.33 mV, 22.35 mV, 0.716 mV and 0.735 mV, so the bench
reads the schematic as before and the change comes from the layout.

trim_search on two mismatch samples at 27 C (``signoff sim
signoff/onasigma.toml trim_search --corner tt --samples 2 --at temp=27
--out build/core_runs/trim_search_tt_s2``) measured weights of 4.64 mV,
3.94 mV, 7.61 mV, 14.95 mV and 25.29 mV for bits 1 to 16 of sample 2. The
production search assumes binary weights, and it chose codes -4 and 0,
which left 2.230 mV and 2.181 mV against the 1.5 mV of offset_trimmed.
Each point cost 213 s to 220 s of CPU by the bench's own count, against
61 s a point in the CI time table.

The wiring capacitance of the extracted netlist (build/core_runs/trim_sweep_tt/spec/trim_sweep/tt/cells.spice)
couples the P-side and N-side trim nets by about as much as a trim unit,
one MIM capacitor of 2 um by 2 um. The largest couplings are given in the
following table. The wiring between BOTP0 and DIVP alone is 16.2 fF, and
SUMP carries 6.1 fF to CPLP against 5.0 fF from SUMN to CPLN. A copy of
the tt run deck without the 51 capacitors (56.8 fF) between P-side and
N-side trim nets read a +1 weight of 2.014 mV, a -1 weight of 4.688 mV and
a largest step of 4.758 mV, so those couplings are not the whole cause,
and the wiring on each side (16.2 fF from BOTP0 to DIVP) and to the
summing nodes must be looked at too. The trim DAC's lanes and spines need
to be drawn again with the P-side and N-side nets apart and shielded, as
the array's were (note 5.6), and its weights checked with trim_sweep on
the extracted core.

.. list-table::
   :header-rows: 1

   * - Net pair
     - Wiring (fF)
   * - CPLP to DIVN
     - 8.59
   * - DIVP to DIVN
     - 8.59
   * - CPLP to CPLN
     - 8.38
   * - BOTP0 to BOTN4
     - 7.57
   * - DIVP to BOTN0
     - 7.36
   * - CPLN to BOTP4
     - 2.99

5.11 Trim DAC drawn again
-------------------------

The weights of note 5.10 came from the trim DAC's wiring. Each side's bit
lines, DIV and CPL shared two channels, so DIVP ran beside BOTP0 over the
whole width of the capacitor row, and the P-side and N-side capacitor rows
shared the channel between them. The trim spines stood at a pitch of 1 um
right of the rows, DIVP, DIVN, CPLP and CPLN among the bit lines. A bit
line beside DIV adds to its own bit's weight, and one beside CPL or a
summing node adds its full swing to the charge, about two trim steps for
every femtofarad.

Each side is now a stack of its own rows, and the logic row is shared, as
given in the following table. The bit lines use only the two channels below
the units, and DIV and CPL only the two above them, with the summing node.
DIV, CPL and the summing nodes run between VSSA shield lanes, as SUMP and
SUMN do (note 5.6). The trim DAC's spines stand left of its rows, DIV and
CPL innermost, so no lane of a bit line or enable crosses a DIV, CPL or
summing-node lane. The devices, their sizes and their instance names are
unchanged, and the trim nets are labelled, so the extracted netlist names
them.

.. list-table::
   :header-rows: 1

   * - Row
     - Trim DAC devices
     - Width (um)
   * - 1
     - sign, phase and enable logic, bit inverters
     - 105.7
   * - 2, 6
     - P-side and N-side bit switches
     - 74.9
   * - 3, 7
     - 31 units of 2 um
     - 179.7
   * - 4, 8
     - coupling capacitor of 2.4 um and divider reset
     - 8.1
   * - 5, 9
     - coupling switches
     - 13.4

The core now measures 563.1 um by 527.9 um (0.297 mm2, against 0.237 mm2).
In build/layout/int1_merged.spice the only wiring from a bit line to DIV
is 0.657 fF a unit (0.657 fF to 10.24 fF from bit 0 to bit 4 on each
side), which follows the binary sizes. DIV has 34.3 fF to VSSA and CPL
has 2.37 fF to its summing node, and both only scale the weights. No bit
line, enable or logic net couples to CPL or to a summing node, and no
P-side trim net couples to an N-side one except the driven pairs ENPB to
ENNB (8.51 fF) and BOTP4 to ENNB (2.38 fF).

The redraw was measured with the CTRL lane labelled xota_ctrl, the name
that the benches used before every lane was labelled with its own net name
(2.11). The benches now join ctrl, and the layout has one label a lane.

The figures of the following table come from ``signoff sim
signoff/onasigma.toml trim_sweep --corner CORNER --out
build/trimwork/CORNER`` on the extracted core. ``signoff run
signoff/int1.toml --only lvs,drc,pex`` passes, and the DRC count of
int1.tcl is 0.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Smallest step (trim_monotonic, at least 0)
     - 0.658
     - 0.643
     - 0.634
   * - Largest step (trim_step, at most 1)
     - 0.668
     - 0.684
     - 0.676
   * - Trim range, positive
     - 20.53
     - 20.94
     - 19.96
   * - Trim range, negative
     - 20.44
     - 20.80
     - 19.93
   * - Code 0
     - 0.104
     - 0.055
     - 0.162
   * - Weight of bit 4, positive and negative
     - 10.60, 10.55
     - 10.79, 10.74
     - 10.32, 10.29

The weights are about 9 % under those of the schematic (0.714 mV to
0.732 mV a step at tt), because of the shield capacitance on DIV. The
waveforms of a copy of the tt deck cut to four segments show DIVN
stepping by about 50 mV a cycle at code +1 while DIVP stays at 0 V, and
the summing nodes back at VCMI within about 60 ns of each step.

5.12 Trim benches on the merged core
------------------------------------

With every lane labelled (2.11), trim_sweep at tt stopped at 25.4 us with
a timestep too small on the fixture's input node, where the run of 5.11
with one label had passed. Only the order of the nodes differs, so the
trapezoidal rule was at the edge of failing before. Two copies of the run
deck completed. With ``xmu=0.3`` the smallest and largest steps read
0.6578 mV and 0.6674 mV in 514 s of CPU, and with ``method=gear`` 0.6584 mV
and 0.6652 mV in 456 s, against 0.658 mV and 0.668 mV in the run of 5.11.
trim_sweep then integrated with Gear. The change of 0.003 mV is a small
part of the margins of 0.34 mV and 0.66 mV.

In the clean-clone run with the wake-up string of 1.12, Gear at its default
order stopped the same way at ss_cold (8.8 us, input node) and ff_hot
(24.9 us, VCMI). Copies of those run decks were run three ways. The
trapezoidal rule with ``xmu=0.3`` stopped at 0.52 us at ff_hot, and a
maximum step of 1 ns read 0.6344 mV and 0.6723 mV at ff_hot in 695 s.
Second-order Gear with a gmin of 1e-11 S completed at both corners and
read 0.6441 mV and 0.6838 mV at ss_cold and 0.6349 mV and 0.6710 mV at
ff_hot, against 0.643 mV and 0.684 mV and 0.634 mV and 0.676 mV in the
trapezoidal runs of 5.11. trim_sweep now uses it. The added gmin passes
about 10 pA at 1 V, about 3 aC in a cycle, which is under 0.5 % of the
charge of one trim step.

That setting completed at tt in a copy of the earlier tt deck, but in the
next clean-clone run (f8724f6) trim_sweep stopped at tt after 1.8 us on
VCMI. The two decks were the same and their netlists held the same
elements in another order, because Magic writes the extracted elements in
an order that changes from one extraction to the next, and ngspice numbers
its nodes in the order it meets them. scripts/merge_fingers.tcl now sorts
the elements and names them again, and two builds of ``make layout`` wrote
the same file. With that netlist, trim_sweep stopped at every corner with
second-order Gear and gmin (0.2 us at tt, 0.8 us at ss_cold, 1.6 us at
ff_hot), and copies of the decks with 1 pF on each fixture input and the
trapezoidal rule, default Gear or second-order Gear stopped at every
corner too, now on VBN, between 0.37 us and 4.6 us. The runs that
completed before had no wake-up string in the bias cell (note 1.12), but a
copy of the tt deck with the string taken out of the bias cell stopped as
well (6.2 us, VCMI), so the string is not the cause. The stops move with
the order of the elements and the settings, which points at a marginal
step control on the extracted fixture rather than at one node. The trim
rows stand in signoff/pending as not measured, with the figures of the
runs that completed.

trim_search at tt on the merged core (``signoff sim signoff/onasigma.toml
trim_search --corner tt``) chose codes that left at most 0.695 mV of
offset over its 24 points (sample 1 at 85 C), against the 1.5 mV of
offset_trimmed. The stretch bar of 0.5 mV is missed at five points, by
samples 1 and 5 at -40 C and 27 C and by sample 1 at 85 C. The draws
differ from those of the schematic, because each merged device draws one
offset (2.11). The bench took 1659 s of CPU.

The stops come from the matrix solver. Six copies of the tt deck that
stopped at 6.6 us, each with one change and KLU as before, stopped as well:
a Newton limit of 100 iterations a timepoint (at 4.4 us), a largest step of
0.5 ns (5.5 us), the trapezoidal rule with that Newton limit (0.37 us),
1 Ohm instead of 1 kOhm behind the inputs (2.7 us), 1e12 Ohm from every
node to ground (5.8 us) and an abstol of 1 pA (55 ns). Every stop fell 1 ns
to 8 ns after an edge of the clock source, where the phase generator
switches, and cut the step to 2.5e-21 s, about one unit in the last place
of the time. With 1 Ohm behind the inputs the named node was still the
fixture's input, where a Newton error of 91 uV would take 91 mA, so the
named node is only where the collapse ends. Two more copies with Sparse in
place of KLU completed: the trapezoidal rule read steps of 0.6579 mV to
0.6676 mV, and second-order Gear with the gmin of 1e-11 S 0.6583 mV to
0.6654 mV. trim_sweep now solves with Sparse, at the default integration
and with the tolerances of 2.7. On the core with the output lanes of 5.13,
``signoff sim signoff/onasigma.toml trim_sweep --corner X`` completed at
every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest step (mV)
     - Largest step (mV)
     - Range up (mV)
     - Range down (mV)
     - CPU (s)
   * - tt
     - 0.6583
     - 0.6651
     - 20.530
     - 20.447
     - 384
   * - ss_cold
     - 0.6475
     - 0.6831
     - 20.933
     - 20.806
     - 422
   * - ff_hot
     - 0.6346
     - 0.6750
     - 19.963
     - 19.946
     - 386

trim_sweep then took 4 cycles for each weight (2.6). Its figures against a
run with every tolerance tightened tenfold (``signoff sim
studies/precision.toml trim_sweep_tight --corner X``, 490 s to 505 s of
CPU) are given in the table. The steps moved by at most 0.0021 mV and the
ranges by at most 0.004 mV, against tenths of margin of 0.032 mV (largest
step at ff_hot), 0.063 mV (smallest step) and 0.49 mV (ranges).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Bench tolerances
     - Tenfold tighter
   * - trim_step_min_mv
     - tt, ss_cold, ff_hot
     - 0.6581, 0.6484, 0.6338
     - 0.6579, 0.6464, 0.6343
   * - trim_step_max_mv
     - tt, ss_cold, ff_hot
     - 0.6645, 0.6824, 0.6781
     - 0.6643, 0.6829, 0.6761
   * - trim_pos_mv
     - tt, ss_cold, ff_hot
     - 20.530, 20.933, 19.964
     - 20.531, 20.936, 19.967
   * - trim_neg_mv
     - tt, ss_cold, ff_hot
     - 20.447, 20.806, 19.941
     - 20.447, 20.805, 19.942

5.13 Output lanes beside the common-mode feedback
-------------------------------------------------

In the clean-clone run of 65b373b, wake_cm_ota1 read 21.03 mV at ff_hot
against 20 mV. The waveforms of that run show that the mean OTA1 output
common mode of each cycle after DVALID swung between 1.012 V and 1.045 V
with the sign of v1: about 1.040 V in the cycles where v1 sat at
-0.23 V, and 1.020 V where it sat at +0.23 V. The figure compares one
cycle at DVALID with the last cycle of the run, so it was mostly that
swing.

The extracted core held 30.1 fF from V1P to CCN, the plate of the N-side
sense capacitor that is joined to CTRL while the modulator runs, against
0.78 fF from V1N, because V1P and CCN ran on neighbouring lanes of the
channel under the common-mode switches. In all V1P coupled 33.4 fF onto
CTRL and the plates joined to it, and V1N 2.1 fF, beside about 200 fF of
sense capacitor a side. The feedback therefore held at VCMO a mean
weighted 7 % toward V1P, which moves the output common mode by about 4 %
of the differential output, 9 mV at v1 = 0.23 V. The outputs also lay
beside VREFP (38.8 fF to V1P), VCMI (38.1 fF to V1N), VBN (35.0 fF to V1N)
and the folding nodes. The lane order had a second flaw: after the nets
that end in P, its pattern ``*`` took every other net, so the N-side nets
were not kept apart as its comment said.

Each output now runs between two VSSA shield lanes in every channel where
it has a lane. V1P and V1N couple 1.0 fF and 1.6 fF onto CTRL and its
plates, and at most 0.2 fF each to VREFP, VCMI and VBN. Each gains about
250 fF to VSSA (523 fF and 509 fF against 253 fF and 291 fF). The table
compares the clean-clone run of 65b373b with runs of ``signoff sim
signoff/onasigma.toml BENCH --corner X`` on the redrawn core, and for the
model rows with the clean-clone run of 50c4563, whose other figures are the
same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - OTA1 common-mode error at DVALID (mV)
     - tt, ss_cold, ff_hot
     - 18.21, 9.07, 21.03
     - 8.63, 3.83, 11.02
   * - OTA2 common-mode error at DVALID (mV)
     - tt, ss_cold, ff_hot
     - 10.71, 9.46, 9.23
     - 10.02, 10.01, 6.68
   * - First-integrator settling error (%)
     - tt, ss_cold, ff_hot
     - 0.140, 0.064, 0.433
     - 0.111, 0.060, 0.350
   * - SNDR at -6 dBFS, model (dB)
     - tt, ss_cold, ff_hot
     - 88.05, 75.57, 68.68
     - 86.50, 76.72, 70.30
   * - Dynamic range, model (dB)
     - tt, ss_cold, ff_hot
     - 88.66, 85.14, 73.84
     - 85.20, 85.78, 73.88
   * - Model against transistors (%)
     - tt, ss_cold, ff_hot
     - 0.147, 0.049, 0.147
     - 0.147, 0.732, 0.147

At ff_hot the common mode of each cycle now follows v1 by about 2 mV
either way, and what remains of the figure is the common mode settling by
about 10 mV over the first ten cycles after DVALID (waveforms of the
ff_hot run). The settling error fell with the couplings from each output
to the other side's nodes, but it still misses its row at tt and ff_hot.
The model rows moved with the charge-error table of the new core: SNDR
rose at ss_cold and ff_hot and fell by 1.5 dB at tt, and at ss_cold the
model's bit mean over 256 cycles now differs from the transistors' by
0.73 % against 1 %, where it differed by 0.05 %. The transistors' mean was
0.4922 and the noiseless model's 0.5000, one count of 2/256 (0.78 % of full
scale), and the means of the model's noise seeds ran from 0.4922 to 0.5000
(command log of that run). A second count of difference would miss the row.

At the crossings of 3.1, ``signoff sim studies/crossings.toml int1_settle
--corner ss_cold_low_rc,ff_hot_high_rc,ff_low_hot,ss_low_hot`` on the
redrawn core read 0.026 %, 0.416 %, 0.648 % and 0.411 %, against 0.087 %,
0.480 %, 0.475 % and 0.475 % before. The fast process at 1.71 V and 85 C
got worse, and the row still misses at the three hot crossings.

6 Wake-up sequencer
===================

The sequencer (rtl/sequencer.sv) synchronises EN over two edges of the
enabled clock and then counts. Its steps fall on fixed rising edges of CLK,
counted from the first edge after EN rises. They are given in the following
table for the default counts (HOLD_CYCLES 4, CLAMP_CYCLES 6, CHARGE_CYCLES 12,
RESET_CYCLES 20).

.. list-table::
   :header-rows: 1

   * - Step
     - CLK edges
     - GCLK
     - Asserted
   * - Hold
     - 1 to 5
     - held low
     - CLAMP, RST
   * - Clamp
     - 6 and 7
     - runs
     - CLAMP, RST
   * - Charge
     - 8 to 13
     - held low
     - SUMRST, RST
   * - Reset
     - 14 to 21
     - runs
     - SUMRST, RST
   * - Running
     - 22 on
     - runs
     - DVALID

DVALID therefore rises on the 22nd edge, 21 to 22 cycles after EN,
against the specification's 24 cycles (7.5 us at 3.2 MHz). PD and PD_B follow
EN directly, and a falling EN clears every register at once. GCLK leaves
the clock gates with CLK, so a pulse that has begun is never cut short. If
the clock stops high after EN falls, GCLK stays high until CLK falls.

6.1 Testbench and reset test
----------------------------

rtl/sequencer_tb.sv holds a reference of the sequence above and compares
every output with it 1 ps after each change of EN and every 1 ns between
events (never on a CLK edge). GCLK must rise only on a rising CLK edge and
fall only with CLK. DVALID must rise on edge 22 together with the release of
RST, RST_B and SUMRST, and within 24 cycles of EN wherever the clock ran
throughout. From the first time EN is low, an output that is x or z is a
failure, and each output that was ever unknown counts once in x_outputs.
The stimulus covers the cases in the following table, and EN never changes
on a CLK edge.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
   * - Reset
     - EN low for six cycles, then every output checked for x and z
   * - Power-up
     - EN rising in the low phase of CLK, and in the high phase
   * - Drop in the count
     - EN falling in the low phase after edge 10 (charge), low for two
       cycles, then a full count
   * - Short low pulses
     - EN low for 100 ns in the low phase (after DVALID), then 80 ns in the
       high phase and 150 ns across a rising edge (early in the count)
   * - Short high pulses
     - EN high for 100 ns in each phase and 120 ns across a rising edge
   * - Stopped clock
     - CLK held low for 20 cycles after edge 6 and high for 20 cycles after
       edge 16, then EN falling and rising while CLK is held low, and EN
       falling while CLK is held high

seq_bench (benches/seq_bench.tcl) compiles the testbench with
``iverilog -g2012 -DFUNCTIONAL`` against the kit's primitives.v and
sky130_fd_sc_hd.v, once on the RTL and once on the Yosys netlist of
``make rtl`` (build/rtl/sequencer.v), and fails if that netlist is older
than the RTL. It prints the sums of both runs. The results of
``signoff sim signoff/onasigma.toml seq_bench --corner tt --out
build/signoff/try_seq_bench`` are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL
     - Netlist
   * - Failed checks
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0
   * - Checks made
     - 90,822
     - 90,822
   * - Worst EN to DVALID with the clock running
     - 21.70 cycles
     - 21.70 cycles

Two runs took 4.3 s and 6.1 s of CPU (/usr/bin/time), with other runs loading the machine. The testbench was also run on
eleven altered copies of the RTL (steps moved by one count, SUMRST not ended by
DVALID, the phase or count gate left open, the synchroniser or the count
without its clear, the synchroniser shortened to one stage). Every copy
but one gave failed checks, and the copy whose counter lost its
asynchronous clear also gave unknown outputs. The copy that passed took PD
from PD_B, which is the same logic.

6.2 Stock flow
--------------

seq_flow (benches/seq_flow.tcl) empties build/flow/sequencer and runs the
OpenROAD flow scripts under $FLOW_HOME on the settings in
flow/sequencer/config.mk, from read_slang synthesis to the final database
on two threads (``make -C $FLOW_HOME DESIGN_CONFIG=flow/sequencer/config.mk
WORK_HOME=build/flow/sequencer NUM_CORES=2 finish``). The flow repairs both
corners (CORNERS = slow fast) with a hold margin of 0.1 ns. Its tree step
skips its own repair, and flow/sequencer/post_cts.tcl reads the SDC again
and repairs after the tree. Detailed routing stops after at most 64
iterations, the flow's default. flow/sequencer/slack.tcl then reads the
final database with the flow's RCX parasitics and prints the worst setup and
hold slack of each corner.

flow/sequencer/constraint.sdc sets the 312.5 ns clock, a derate of 0.95
early and 1.05 late, and a clock uncertainty of 0.2 ns. EN is asynchronous
to CLK but is given an input delay of a fifth of a period, so that its
paths into the enable gate's latch and into the clears of the count are
bounded. The eight level outputs have an output delay of a fifth of a
period. GCLK is a clock and carries no output delay, so it is the one
unconstrained endpoint. The setup slack is thus set by the port budgets
(EN to PD) rather than by the count.

The results of ``signoff sim signoff/onasigma.toml seq_flow --corner tt
--out build/signoff/try_seq_flow`` are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Setup slack
     - Hold slack
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - 185.698 ns
     - 0.808 ns
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 186.706 ns
     - 0.118 ns

Detailed routing left no violation, and the flow's own antenna check found
none. Synthesis gives 43 cells (10 dfrtp_1 and the three dlclkp_1 gates
among them). The routed block has 69 cells and 30 tap cells on a core of
about 50 um by 50 um (die 70 um by 70 um), with 14 clock buffers, 10 port
buffers and 4 hold buffers, and 886 um2 of cell area. Three runs gave
the same figures and took 63 s to 74 s of CPU as /usr/bin/time counts the
whole ``signoff sim`` (61.6 s to 73.4 s as the bench counts its flow),
with other runs loading the machine.

The first run met every row. After the tree, repair_timing found three hold
misses, the worst at the GATE pin of the phase gate (-0.317 ns against the
0.1 ns margin). The tree builder had placed eight clock buffers (about
0.6 ns at the fast corner) ahead of the phase gate's CLK pin, while the
path from the running register to GATE is one clock-to-output delay. Two
of the four hold buffers that repair_timing inserted sit on that path, and
the worst hold slack left is 0.118 ns at the fast corner.

6.3 Planted logic fault
-----------------------

tests/faults/sequencer_clamp_release_early.patch releases the clamp on the
compare that also stops the phase clock, count CLAMP_CYCLES - 2 in place of
CLAMP_CYCLES - 1. CLAMP falls and SUMRST rises on edge 7, together with the
last phase-clock pulse of the clamp, in place of a cycle after the clock is
held. In a copy of the project with the patch applied and ``make rtl`` run,
``signoff run signoff/onasigma.toml --only spec --items=sequencer_bench``
failed sequencer_bench with 13,140 failed checks (6,570 on the RTL and 6,570
on the netlist), against 0 on the unchanged project.

7 Loop model
============

The loop model, model/onasigma_model.sv, is real-number SystemVerilog run
in Icarus (``iverilog -g2012``). Each clock cycle follows the difference
equations of the loop, with every non-ideality as a named term around them.

.. code-block:: text

   y[n]    = sign(v2[n] + k v1[n] - comparator_offset)
   u[n]    = input + (offset_v + trim_shift(trim_code)) / full scale + noise
   v1[n+1] = clip(x + step_error(u[n] - y[n]), v1_limit), where
   x + (1 + a1) g(x) = v1[n] + g(v1[n]) + a1 (u[n] - y[n])
   v2[n+1] = clip(pole2 v2[n] + gain2 (a2 v1[n] - f2 y[n]) + noise2, v2_limit)

The terms are listed in the following table. Every parameter comes from
the parameter file, and the model's own defaults are the ideal loop.

.. list-table::
   :header-rows: 1

   * - Term
     - Parameters
     - Source in the sndr bench
   * - Capacitor ratios
     - a1 (input and DAC alike), a2, f2, k
     - unit sizes of spice/int1.spice, int2.spice and adder.spice, with the
       corner's MIM area and edge
   * - Finite OTA gain
     - ota1_gain_db, ota2_gain_db
     - dc_gain_db of ota1_loop and ota2_loop. The pole of each integrator
       moves to (1 + 1/A) / (1 + (1 + Cs/Ci)/A) and its input is scaled by
       1 / (1 + (1 + Cs/Ci)/A)
   * - Second-integrator settling
     - int2_settled
     - 1 - exp(-2 pi UGF t) with the ota2_loop UGF and 150 ns of phase 2
   * - Static error of OTA1
     - static_v1_N, static_error_N
     - g(v1), the summing-node difference that OTA1 holds at each settled
       v1 of int1_settle, in full scale, interpolated against v1. It takes
       the place of ota1_gain_db in the first integrator, and a straight
       g of slope 1/A is the finite gain A
   * - First-integrator charge error
     - charge_step_N, charge_error_N
     - int1_settle's qerr figures, less the part that a1 and g already give
       from the settled level before each step, interpolated against u - y
   * - Swing limits
     - v1_limit, v2_limit
     - differential output of each OTA with 20 mV across its inputs
   * - Comparator offset
     - comparator_offset
     - comparator_offset deck, referred to v2 + k v1 by (C_A + C_B) / C_B
   * - Noise (estimate)
     - cs1_f, cs2_f, cf2_f, ci2_f, ota1_noise_v, temperature_c, seed
     - 4kT/C of Cs1 at the input and of Cs2 and Cf2 at v2, and the .noise
       output of the OTA1 loop in phase 2 scaled by Ci1 / (Ci1 + Cs1)
   * - Offset and trim
     - offset_v, trim_code, and trim_step_v or trim_weight_0 to
       trim_weight_4. The shift is trim_code trim_step_v, or the sum of the
       weights of the code's magnitude bits with the code's sign
     - not set by the sndr bench (zero). trim_search sets the measured
       offset and weights (7.8)
   * - Reset
     - reset_cycles
     - RESET_CYCLES of rtl/sequencer.sv. The integrators are held at zero
       until DVALID, and bits are counted from DVALID

ngspice has no periodic noise analysis, so the noise terms are estimates
from kT/C and from .noise, and the bench prints a note that says so. The
normal draws come from ``$dist_normal`` with the seed of the parameter
file.

scripts/model.tcl compiles the model once, writes a parameter file from a
dict, runs ``vvp`` and returns the bit file (``model::run``). ``model::mean``
and ``model::sndr`` read the bits back, and ``tclsh scripts/model.tcl FILE
-sndr 1`` runs one parameter file from the command line.

7.1 Ideal loop
--------------

With the ideal defaults and a tone at bin 63 (3076 Hz) of 65536, the last
65536 of 66560 bits give 88.8 dB at -6 dBFS and 84.2 dB at -3 dBFS
(tests/cases/model/ideal.test, run by ``make check-scripts``). The test
holds both within 1 dB. An a1 of 1/2.5 gives 83.6 dB and fails it, and k
or a2 of 0.4 give 87.0 dB.

7.2 SNDR at the corners
-----------------------

The table gives the sndr bench at each corner, run with ``signoff sim
signoff/onasigma.toml sndr --corner X --out build/signoff/try_sndr_X``. The
tone is 3076 Hz (bin 63) at -6 dBFS, and the model runs 4096 bits to settle
before the 65536 that the FFT takes. Dynamic range runs from the amplitude
of peak SNDR down to the 0 dB crossing of a line of unit slope through the
SNDR at -40, -55 and -70 dBFS, where the loop is noise-limited.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db at -6 dBFS
     - 62.29
     - 69.91
     - 56.52
   * - dr_db
     - 73.71
     - 74.69
     - 73.78
   * - Peak SNDR (dB, at -20 dBFS)
     - 74.48
     - 75.84
     - 73.15
   * - a1, a2, f2, k
     - 0.2, 0.5, 0.1, 0.5
     - 0.2, 0.5, 0.1, 0.5
     - 0.2, 0.5, 0.1, 0.5
   * - Cs1, Ci1 (pF)
     - 1.000, 5.000
     - 1.134, 5.670
     - 0.875, 4.374
   * - OTA1, OTA2 DC gain (dB)
     - 66.47, 66.35
     - 67.42, 67.38
     - 65.61, 65.47
   * - OTA1, OTA2 loop UGF (MHz)
     - 13.52, 18.49
     - 14.70, 20.82
     - 13.32, 17.79
   * - v1_limit, v2_limit (of full scale)
     - 0.757, 0.755
     - 0.799, 0.799
     - 0.725, 0.723
   * - Comparator offset (mV, 0.2 mV steps)
     - -0.10
     - -0.10
     - 0.10
   * - kT/C of Cs1, input-referred (uV rms a sample)
     - 128.8
     - 106.6
     - 150.4
   * - OTA1 noise, input-referred (uV rms a sample)
     - 146.5
     - 119.1
     - 173.0
   * - settle_error_pct of int1_settle
     - 0.151
     - 0.120
     - 0.250
   * - Largest charge error in the table (ppm of full scale)
     - 336 (step -0.9)
     - 194 (step -1.9)
     - 680 (step -0.9)
   * - CPU of the bench (s)
     - 92.9
     - 150.7
     - 87.8

The CPU is the bench's own count of its children: at tt 16.1 s for
ota1_loop with its swing and noise, 6.9 s for ota2_loop, 15.3 s for
comparator_offset, 35.6 s for int1_settle and 19.0 s for the eight model
runs with their FFTs. At ss_cold int1_settle alone takes 106.9 s.

7.3 Term that costs the SNDR
----------------------------

Each corner's parameter file (build/signoff/try_sndr_X/spec/sndr/X/model/tone.params)
was run again with one term removed, by ``tclsh scripts/model.tcl FILE
-sndr 1``. The table gives SNDR at -6 dBFS.

.. list-table::
   :header-rows: 1

   * - Parameters
     - tt
     - ss_cold
     - ff_hot
   * - All terms
     - 62.29
     - 69.91
     - 56.52
   * - Without the charge-error table (charge_points 0)
     - 86.36
     - 87.86
     - 88.11
   * - Without the OTA1 noise (ota1_noise_v 0)
     - 62.32
     - 69.92
     - 56.53
   * - Infinite OTA gain (ota1_gain_db 400)
     - 62.30
     - 69.89
     - 56.55
   * - Without clipping (v1_limit 100)
     - 62.29
     - 69.91
     - 56.52
   * - Without the comparator offset
     - 62.32
     - 69.93
     - 56.56

In that first form of the bench, the charge-error table cost 18 dB to
32 dB, and every other term less than 0.1 dB. Its large entries were the steps that end at the loop's peaks, 150 ppm
to 680 ppm of full scale, and the steps that end near zero carried less
than 35 ppm. Most of such an entry is static: OTA1 holds a summing-node
difference g(v1) that grows faster than v1 near the peaks (note 1.9), and
the table, being against the step alone, applied the error of a step that
ended at a peak to every step of that size wherever v1 stood (-275 ppm at
+0.45 and +2 ppm at +0.5 at tt).

The model now carries g(v1) as its own term. int1_settle prints the settled
v1 and summing-node difference after each of its twelve steps, which trace
g from -0.47 to +0.47 of full scale, and the sndr bench passes them to the
model as static_v1_N and static_error_N. The charge on the summing node
then gives v1' + (1 + a1) g(v1') = v1 + g(v1) + a1 (u - y), so g only
leaks charge through Cs1 at each step, and the part carried by Ci1
returns in the next step. The table keeps what the static curve does not
explain from the level before each step, which is the charge that did not
settle in phase 2. The summing-node parasitic is left out of the
returning part. With the same OTA1 (the sizes before attempt 6 of note
1.9), ``signoff sim signoff/onasigma.toml sndr --corner tt --out
build/me/sndr_tt`` read g of 517 ppm at +0.47 and 43 ppm at +0.09, a
remaining table of -23 ppm to +22 ppm, and 86.3 dB at -6 dBFS against 62.3
dB before. The small remaining table shows that the static curve and the
ratio explain the int1_settle steps to within about 20 ppm. tests/cases/model/static_gain.test checks the term:
a constant g acts as an input offset of -g, and a straight g of slope 1/100
gives the mean of a 40 dB OTA.

7.4 Planted fault in the second integrator
------------------------------------------

tests/faults/int2_cs2_units.patch draws Cs2 with ten 50 fF units a side in
place of five, so a2 becomes 1 while f2 stays 1/10 and (f2 + k a1) / (a1 a2)
falls from 2 to 1. The ideal model with a2 = 1 (a parameter file with
``a2 1``, run by ``tclsh scripts/model.tcl FILE -sndr 1``) gives 45.9 dB at
-6 dBFS. The sndr bench reads a2 from spice/int2.spice, so the fault reaches
the model through the netlist. The faulted copy, run by ``signoff run
signoff/onasigma.toml --only faults -j 1``, read a2 = 1.000 and gave
53.5 dB, 54.8 dB and 53.0 dB at tt, ss_cold and ff_hot, in the first
form of the bench, when the sndr row missed without the fault too. The
row now passes without it (note 7.7), and the faults check of the whole
sign-off run judges the fault against it.

7.5 Model records
-----------------

``make model_records`` runs the sndr bench at tt, then
``tclsh scripts/model_records.tcl`` on that bench's parameter file, and
gnuplot draws doc/model_spectrum.png and doc/model_sndr.png with
doc/model_plots.gp. The tables are written to build/model_records
(sndr_amplitude.txt, sndr_frequency.txt, dc_linearity.txt and
spectrum_minus6.txt). The figures below and the plots came from the last
two steps run by hand on the parameter file of the tt run of note 7.2
(``tclsh scripts/model_records.tcl -params
build/signoff/try_sndr_tt/spec/sndr/tt/model/tone.params -out
build/model_records``, 274 s of CPU, then the gnuplot line of the target).
Their results are summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Points
     - Result at tt
   * - Amplitude, tone at 3076 Hz
     - -80 dBFS to 0 dBFS in 2 dB steps
     - peak SNDR 74.5 dB at -20 dBFS, 62.3 dB at -6 dBFS, 48.3 dB at 0 dBFS
   * - Tone frequency at -6 dBFS
     - odd bins 21 to 93, 1025 Hz to 4541 Hz
     - 62.1 dB to 62.9 dB
   * - DC level, mean of 65536 bits after 4096
     - -0.9 to +0.9 of full scale in steps of 0.02
     - worst error 0.094 % of full scale (at -0.56)

The spectrum at -6 dBFS shows the second harmonic near -68 dBFS and the
third near -77 dBFS, both from the charge-error term of note 7.3.

7.6 Model bench failures
------------------------

A DC sweep of the OTA input in the loop decks, to trace the gain against
the output, cost 140 s of CPU at tt, because every step of a DC sweep
starts from a cold operating point in these decks. The swing is now the
output at two operating points with 20 mV across the inputs, which cost
about 2 s.

The first .noise of the OTA1 loop ran nothing, because the deck's save
list holds no noise vector. The bench now adds ``save all`` and an AC
magnitude on the input source before the noise analysis, and removes the
AC magnitude before the loop-gain runs.

The comparator offset deck first drove the clock generator through the two
clock-gate cells of the sequencer and ramped over 20 decisions, which cost
43 s at tt. It now drives the clock generator from the bench clock driver
and ramps over 10 decisions, 15 s.

7.7 SNDR with the static term
-----------------------------

The next table gives the sndr bench with the static term of note 7.3 and
the OTA1 of attempt 6 of note 1.9, on the schematic, run by ``signoff sim
signoff/onasigma.toml sndr --corner X --out build/me/sndr2_X`` three at a
time beside other runs. The figures of note 7.2 are those of the first
form of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db at -6 dBFS
     - 85.30
     - 88.01
     - 85.84
   * - dr_db (stretch row)
     - 88.83
     - 90.51
     - 88.05
   * - g at -0.47 and +0.47 of full scale (ppm)
     - -505, +504
     - -309, +368
     - -812, +825
   * - Remaining charge-error table (ppm)
     - -19.9 to +19.3
     - -16.4 to +19.6
     - -72.7 to +88.4
   * - settle_error_pct of int1_settle
     - 0.128
     - 0.089
     - 0.238
   * - CPU of the bench (s)
     - 197.0
     - 296.2
     - 172.8

Every corner meets 80 dB. The planted Cs2 fault (note 7.4) took the model
to 53 to 55 dB in the first form, so it now falls on a row that passes
without it.

7.8 Production trim on the model
--------------------------------

The offset is trimmed in production at 27 C with the input shorted. The
tester counts the ones of a window of N bits from DVALID at each code it
tries, and the count less N/2 is the residual offset in counts of 2/N of
full scale. The search (scripts/trim_procedure.tcl) first counts code 0,
whose sign sets TRIM[5], and then tries the magnitude bits from TRIM[4]
down. A bit is kept when its count is zero or still has the sign of the
untrimmed count, so the search ends at the largest magnitude that does
not overshoot by a count, after six measurements.

trim_search runs this procedure on the loop model. Its ngspice session
measures the offset at code 0 and the five weights of the sign that opposes
that offset at 27 C on transistors (note 2.6), and then calls the bench's
search step, which runs ``scripts/trim_model.tcl search``. Each measurement
is one model run of N bits with the input shorted, the measured offset as
``offset_v`` and the measured weights as ``trim_weight_0`` to
``trim_weight_4``. Each magnitude bit moves the offset by its own weight in
the direction of the code's sign. The other loop terms stay ideal, because
the open-loop segments already toggle the DAC bit every cycle as the loop
does at zero input, so the offset they measure holds the first
integrator's own errors. The chosen code is then measured on transistors
at the row's temperature, as before.

The window is 32768 bits, 10.2 ms at 3.2 MHz. One count is then 0.110 mV
at 1.8 V, which is 1/6.5 of the nominal trim step of 0.72 mV and 1/6.0 of
the smallest step found over the mismatch samples, 0.661 mV (section 4).
The loop state at the end of the window can add about one count more
(finding C4 of the design review).
The model's input noise is an estimate, kT/C of the nominal 1 pF Cs1 at
27 C and the OTA1 figure of the sndr bench at tt (146.5 uV rms a sample),
and measurement k of a search uses seed k. Averaged over the window, that
noise moves the counted offset by about 1 uV rms.

The weights are measured for one sign only, and the model applies them to
either sign. If the model chose a nonzero magnitude of the other sign, the
code would rest on weights that were never measured, so the search step
fails then. The model reads the sign of the measured offset at every
point of the run below.

The table gives every point of ``signoff sim signoff/onasigma.toml
trim_search --corner tt --out build/trim_runs/tt``. The code, the model's
untrimmed count and the residual counted at the chosen code depend only on
the 27 C measurement, which gave the same figures at every row temperature
of a sample.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset at 27 C (mV)
     - Model, untrimmed (mV)
     - Code
     - Model, residual (mV)
     - Trimmed, -40 C (mV)
     - Trimmed, 27 C (mV)
     - Trimmed, 85 C (mV)
   * - 1
     - -4.229
     - -4.285
     - +6
     - 0.000
     - 0.036
     - 0.126
     - 0.075
   * - 2
     - 4.607
     - 4.614
     - -6
     - 0.330
     - 0.143
     - 0.288
     - 0.291
   * - 3
     - -1.678
     - -1.648
     - +2
     - -0.220
     - 0.104
     - 0.228
     - 0.342
   * - 4
     - 1.403
     - 1.428
     - -2
     - 0.000
     - 0.069
     - 0.039
     - 0.161
   * - 5
     - 3.143
     - 3.186
     - -4
     - 0.220
     - 0.120
     - 0.242
     - 0.246
   * - 6
     - -2.022
     - -2.087
     - +2
     - -0.659
     - 0.435
     - 0.555
     - 0.581
   * - 7
     - -2.770
     - -2.747
     - +3
     - -0.549
     - 0.552
     - 0.611
     - 0.606
   * - 8
     - 7.654
     - 7.690
     - -10
     - 0.549
     - 0.453
     - 0.473
     - 0.450

The trimmed offset is at most 0.611 mV against the 1.5 mV row. The
untrimmed offset ranges from -4.263 mV to 7.655 mV over the 24 points.
The 0.5 mV stretch row is missed at five points, by samples 6 and 7. Both
samples keep a residual of about 0.6 mV on the side of their untrimmed
offset, because the next bit would overshoot by about one count. In sample
7 code +4 leaves +0.108 mV by the linear sum of its weights, which the
model counts as +1, so TRIM[2] is dropped and code +3 leaves -0.613 mV.
The search rule of the former stand-in, which rounded to counts of 2/16384
of full scale, reads that overshoot as zero and chooses code +4, and it
chooses the codes above for the seven other samples
(``tests/cases/trim_search/counter_probe.tcl`` on the measured figures
with a window of 16384). The finer count therefore changes no trimmed
offset but sample 7's, where it follows the procedure and costs the
stretch row. Only a last comparison of the kept code with the next code,
which the procedure does not make, could bring every residual within about
half a step.

The 24 model searches took 82.2 s of CPU in that run, against 3241 s for
the whole bench (2.5 %), 3.25 s to 4.19 s a point. The run shared the
machine with other simulations, which raised the transistor part to about
twice the 1465 s of the CI time table.

7.9 Model CPU in the trim search
--------------------------------

The first model runs of 32768 bits took 1.26 s to 1.30 s of CPU each with
the machine loaded, which would have made about 7.7 s a search. Each bit
called the clip and charge-error functions and drew all three noise terms,
even where a term was off. The model now clips inline and skips every term
that is off. On one parameter file with the input noise on, the inline clip
and the skipped charge-error table alone took two pairs of runs from 0.92 s
and 0.80 s to 0.75 s and 0.64 s. A draw is skipped only while its term is
off, so a parameter file with every term on gave the same bits before and
after the change. A search of six runs, with the model's compilation, took
3.25 s to 4.19 s in the run of 7.8.

7.10 Agreement with the transistors
------------------------------------

The agreement bench (benches/agreement.tcl) runs the whole circuit and the
loop model from the same reset with a DC input of +0.5 of full scale and
compares the means of their first 256 bits from DVALID. The transistor run
is the deck of the conversion benches, benches/convert_run.sp, so the
sequencer's flip-flops and logic run event-driven in Icarus through
d_cosim, and its clock gates and output cells stay kit transistors. EN
rises at 0.3 us, the sources stand at 0.75 VDD and 0.25 VDD behind 1 kOhm
per side, and the run ends after 23 + 255 cycles. ``scripts/convert.tcl
-mode bits`` reads DOUT at the falling edge of CLK in every cycle with
DVALID high, from the first one on. Bits count as +1 and -1, as in every
bitstream figure, so a mean of 1 is full scale and mean_error_pct is 100
times the difference of the two means.

The model holds v1 and v2 at zero for reset_cycles and decides its first
bit from that state, because the transistors' first bit after DVALID is
decided while the reset still shorts both OTA outputs. Its parameters are
the capacitor ratios of the netlists and the OTA loops of the corner
(ota1_loop with its swing and .noise, ota2_loop with its swing), which the
bench runs through the corner's header and cells and turns into model
parameters exactly as the sndr bench does.

The charge-error table of int1_settle and the comparator offset are left
out. int1_settle took 35.6 s of CPU at tt and 106.9 s at ss_cold in the
sndr runs of note 7.2, and both terms together move the model's mean at
half scale by 0.134 % of full scale at most, against the limit of 1 %.
The parameter files of that comparison came from the block decks of
``signoff sim signoff/onasigma.toml sndr --corner X``, turned into model
parameters by the sndr bench's own procedures. Those sndr runs stopped at
the charge table, because the step list of int1_settle now sits in
benches/int1_settle_body.spice, so the steps were read from that file.
Each file, with input_dc 0.5, 256 bits and no tone, was run by
``model::run`` with seeds 1 to 64. The table gives the means over the
seeds.

.. list-table::
   :header-rows: 1

   * - Model mean of 256 bits at +0.5, 64 seeds
     - tt
     - ss_cold
     - ff_hot
   * - All terms of the sndr bench
     - 0.500000
     - 0.499634
     - 0.500000
   * - Without the charge table and the comparator offset
     - 0.499512
     - 0.498291
     - 0.499512
   * - Difference (% of full scale)
     - 0.049
     - 0.134
     - 0.049

The steps at half scale are -0.5 and +1.5, where the charge table holds
at most 9 ppm of full scale at tt and ss_cold and 31 ppm at ff_hot. A single draw of the noise
near a comparator tie moves one seed's mean by one count (2/256, 0.78 %),
as the lowest seed means show. The bench therefore runs the model with
seeds 1 to 16 and compares the transistors' mean with the mean over the
seeds, which is the model's expected mean, because the transistor run has
no noise. It prints the lowest and highest seed mean, the largest error of
a single seed and the noiseless model's mean beside it.

At the reset state the model's adder input is exactly zero, a tie that its
comparison resolves to +1, while the transistors decided -1 there at tt.
With that first bit given the transistors' sign (a comparator offset of
1e-9 of full scale, used for this check only), the noiseless model gives
the transistors' bits up to first_difference_cycle. At ff_hot the
transistors move between the cycles 11111100 and 10110111 of eight bits,
both of mean 0.5, while the model keeps to the second, because the loop at
exactly +0.5 meets a tie every few cycles.

The table gives the bench at each corner, run with ``signoff sim
signoff/onasigma.toml agreement --corner X --out build/agree_runs/X``.
The limit is 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mean_error_pct (%)
     - 0.0977
     - 0.2441
     - 0.0000
   * - Transistor mean
     - 0.500000
     - 0.500000
     - 0.500000
   * - Model mean over 16 seeds
     - 0.499023
     - 0.497559
     - 0.500000
   * - Lowest and highest seed mean
     - 0.492188, 0.500000
     - 0.492188, 0.500000
     - 0.500000, 0.500000
   * - Largest error of one seed (%)
     - 0.7812
     - 0.7812
     - 0.0000
   * - Noiseless model mean
     - 0.500000
     - 0.500000
     - 0.500000
   * - first_difference_cycle
     - 199
     - 8
     - 3
   * - OTA1, OTA2 DC gain (dB)
     - 66.47, 66.35
     - 67.42, 67.38
     - 65.61, 65.47
   * - v1_limit, v2_limit (of full scale)
     - 0.757, 0.755
     - 0.799, 0.799
     - 0.725, 0.723
   * - CPU of the transistor run (s, per cycle)
     - 919.3, 3.31
     - 982.5, 3.53
     - 870.3, 3.13
   * - CPU of the bench (s)
     - 960.8
     - 994.4
     - 894.8

These runs shared the machine with other simulations. At tt the OTA loop
decks took 29.8 s and 11.4 s of CPU, against 16.1 s and 6.9 s in note 7.2,
and the transistor runs took 3.1 s to 3.5 s a cycle, against 1.47 s to
1.66 s for the same deck in the conversion benches of the CI time table.
At the table's rate the transistor run would cost 410 s to 460 s a corner. The bench is listed in
scripts/bench_times.sh, and its cost in CI is known only once ``make
times`` runs it.
