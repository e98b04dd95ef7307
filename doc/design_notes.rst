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

2 Simulation
============

2.1 Sequencer count slipping at a 5 ns step
-------------------------------------------

A transistor-level run of the synthesised sequencer gave DVALID 8.97 us
after EN against 6.6 us in Icarus, because the count sometimes repeated or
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
