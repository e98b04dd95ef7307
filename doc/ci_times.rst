==============
CI time table
==============

1 Budgets
=========

The whole CI run may cost at most 2.5 CPU-hours of simulation, and no
single ngspice run may take over 15 minutes, so that CI stays under 30
minutes on 8 cores and under its 120-minute limit on 2 cores. The plan also
sets targets per clock cycle of 1.5 s of CPU for a whole-circuit run and
0.3 s for a first-integrator run. Both targets are missed on the schematic,
and the misses stand in signoff/pending as the project's own rows.

2 Cost of every bench
=====================

The table of this section was measured on the design before the first
integrator was drawn, with its schematic in every bench. ``make times``
(run on 2026-12-23) runs ``signoff sim signoff/onasigma.toml
BENCH --corner X`` once for every bench at every corner of its rows, five
at a time on this machine, and times each with /usr/bin/time, which counts
the ngspice sessions that signoff waits for (scripts/bench_times.sh). The
figures are CPU seconds of those loaded runs. The trim_search line holds
its 24 points of eight mismatch samples at -40 C, 27 C and 85 C. Each
conversion bench holds two ngspice sessions of 344 cycles.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Corner
     - Cycles
     - CPU (s)
     - CPU per cycle (s)
   * - convert_sine
     - whole
     - tt
     - 688
     - 1080
     - 1.57
   * - convert_dc
     - whole
     - tt
     - 688
     - 1085
     - 1.58
   * - convert_dc
     - whole
     - ss_cold
     - 688
     - 1145
     - 1.66
   * - convert_dc
     - whole
     - ff_hot
     - 688
     - 1011
     - 1.47
   * - wake
     - whole
     - tt
     - 64
     - 220
     - 3.44
   * - wake
     - whole
     - ss_cold
     - 64
     - 267
     - 4.18
   * - wake
     - whole
     - ff_hot
     - 64
     - 227
     - 3.54
   * - power
     - whole
     - tt
     - 61
     - 154
     - 2.52
   * - power
     - whole
     - ff_hot
     - 61
     - 109
     - 1.79
   * - ota1_loop
     - OTA1 with its loads
     - tt
     - ac and op
     - 10
     - 
   * - ota1_loop
     - OTA1 with its loads
     - ss_cold
     - ac and op
     - 5
     - 
   * - ota1_loop
     - OTA1 with its loads
     - ff_hot
     - ac and op
     - 8
     - 
   * - ota2_loop
     - OTA2 with its loads
     - tt
     - ac and op
     - 10
     - 
   * - ota2_loop
     - OTA2 with its loads
     - ss_cold
     - ac and op
     - 2
     - 
   * - ota2_loop
     - OTA2 with its loads
     - ff_hot
     - ac and op
     - 4
     - 
   * - int1_settle
     - first integrator
     - tt
     - 14.6
     - 36
     - 2.48
   * - int1_settle
     - first integrator
     - ss_cold
     - 14.6
     - 92
     - 6.32
   * - int1_settle
     - first integrator
     - ff_hot
     - 14.6
     - 31
     - 2.14
   * - trim_sweep
     - first integrator
     - tt
     - 101
     - 169
     - 1.67
   * - trim_sweep
     - first integrator
     - ss_cold
     - 101
     - 347
     - 3.44
   * - trim_sweep
     - first integrator
     - ff_hot
     - 101
     - 161
     - 1.59
   * - trim_search
     - first integrator
     - tt, 8 samples, 3 temperatures
     - 1416
     - 1465
     - 1.03
   * - bit_timing
     - clock, comparator, latch
     - tt
     - 15.8
     - 52
     - 3.28
   * - bit_timing
     - clock, comparator, latch
     - ss_cold
     - 15.8
     - 52
     - 3.27
   * - bit_timing
     - clock, comparator, latch
     - ff_hot
     - 15.8
     - 46
     - 2.94

The sum over every bench is 7789 s of CPU, 2.16 CPU-hours, against the
budget of 2.5. The longest single ngspice session is the low-level run of
convert_dc at ss_cold, 584 s or 9.7 minutes from its deck to its record
(file times in its run folder), against 15.

The agreement bench came after that run, and the table does not hold it.
Its transistor run is the conversion deck over 278 cycles. Run once a
corner on a shared machine (``signoff sim signoff/onasigma.toml agreement
--corner X``, design note 7.10), the bench took 961 s, 994 s and 895 s
of CPU at tt, ss_cold and ff_hot, 3.1 s to 3.5 s a cycle in its transistor
run. At the 1.47 s to 1.66 s a cycle of the conversion benches above, its
transistor run would take about 410 s to 460 s a corner, and the bench,
with its OTA loop decks, about 1350 s over its three corners.

3 Clean-clone run of the schematic design
=========================================

A clean clone of that design (``git clone``, then ``HOME=$(mktemp -d)
.ci/run``) ran on 2026-12-23 on this machine with 8 cores in 1426 s of wall
time, 23.8 minutes. It ended in SIGNOFF OPEN with every failed item in
signoff/pending. The run's own CPU count, which ``.ci/run`` prints with the
shell's ``times`` on exit, was 7310 s of user and 39 s of system time for
all its children, 2.04 CPU-hours, with the script tests, xschem and Yosys
included.

4 Whole-circuit settings
========================

The whole-circuit decks run KLU with Gear integration at a 5 ns step. The
first runs used the default trapezoidal rule and cost 2.8 s per cycle. A
truncation-error factor of 15 brought that to about 1 s per cycle, but the
trapezoidal rule then rang on the kit flip-flops and the comparator, and the
sequencer lost or gained counts at ff_hot even with ``chgtol=1e-16`` and
``xmu=0.3``. Gear counted correctly at every corner. wake and power keep the
synthesised sequencer as kit cells at transistor level, with breakpoints at
the clock edges while the phase clock is held (design note 2.8). The
conversion benches run its flip-flops and logic event-driven in Icarus
through d_cosim, with the clock gates and the cells that drive the analog
blocks kept as kit transistors, at a truncation-error factor of 10. Design
notes 2.1, 2.2 and 2.9 give the details.

5 Drawn first integrator
========================

CI runs ``make layout`` before sign-off and judges the drawn first
integrator with ``signoff run signoff/int1.toml``. On this machine
``make layout`` took 6.5 s of wall time and 6.4 s of CPU. ``signoff run
signoff/int1.toml -j 2`` took 108 s of wall time and 173 s of CPU. The
int1_settle runs on the extracted core at three corners took 98 s of that
wall time, and the planted layout fault 9 s. The clean-clone run of section 3 predates
this configuration.

6 Extracted first integrator
============================

Every bench that uses int1 simulates its extracted core, with the fingers
of each device merged into one instance (design note 2.11). The table
gives the CPU of each such bench at one corner on that netlist, measured
with ``/usr/bin/time signoff sim signoff/onasigma.toml BENCH --corner X``
on this machine on 2026-12-23, with up to five other runs sharing it, and
the trim_sweep lines on 2026-12-24 with up to seven.
Before the merge, the extracted core cost 1.6 to 1.9 times the CPU of the
schematic in the first-integrator benches and 4.5 s a cycle in convert_dc
on a loaded machine, and the first clean-clone run on it stopped convert_dc
and convert_sine at their time limits after 8.4 CPU-hours.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Cycles
     - CPU (s)
     - CPU per cycle (s)
   * - int1_settle
     - tt
     - 14.6
     - 62
     - 4.2
   * - trim_sweep (Sparse, 4 cycles a weight, design notes 2.6 and 5.12)
     - tt
     - 61
     - 212
     - 3.5
   * - trim_sweep (same)
     - ss_cold
     - 61
     - 224
     - 3.7
   * - trim_sweep (same)
     - ff_hot
     - 61
     - 211
     - 3.5
   * - wake
     - ss_cold
     - 64
     - 278
     - 4.3
   * - wake
     - ff_hot
     - 64
     - 241
     - 3.8
   * - sndr
     - tt
     - 
     - 142
     - 
   * - agreement, with its whole-circuit run
     - tt
     - 344
     - 779
     - 2.17
   * - trim_search, 24 points
     - tt
     - 1416
     - 1659
     - 1.17

7 Clean-clone run of the present design
=======================================

A clean clone of 50c4563 (``git clone``, then ``HOME=$(mktemp -d)
.ci/run``) ran on 2026-12-24 on this machine twice and ended both times
with exit status 0, both configurations in SIGNOFF OPEN. The CPU figures
are the run's own count, which ``.ci/run`` prints with the shell's
``times`` on exit, for all its children, so they also hold the tests, the
netlisting, the layout and the sequencer flow.

.. list-table::
   :header-rows: 1

   * - Cores
     - Wall time
     - User and system CPU (s)
     - CPU-hours
   * - 8 (all of the machine)
     - 31.7 minutes
     - 9871 and 76
     - 2.76
   * - 2 (``taskset -c 0,1``, so nproc and signoff saw 2 cores)
     - 84.1 minutes
     - 9224 and 68
     - 2.58

A clean clone of 2300899, whose changes after 50c4563 are only documents,
ran the same way on 8 cores in 34.3 minutes with 10731 s of user and 84 s
of system time, 3.00 CPU-hours, and exit status 0. Its figures were equal
to those of 50c4563 in every row. For its first minutes a run of
int1_settle at four corners, two at a time, shared the machine with it.
The CPU count on 8 cores therefore moves by about 10 % from run to run
with the load.

A clean clone of 81efbca, whose changes after 50c4563 are also only
documents, ran the same way on 8 cores on 2026-12-24 with nothing else on
the machine: 37.0 minutes, 11145 s of user and 85 s of system time, 3.12
CPU-hours, exit status 0, both configurations in SIGNOFF OPEN. Its datasheet
tables, written from its values, are equal to those of 50c4563. Its longest
ngspice session, from the deck's file to the last write of its log, was
convert_low of convert_dc at ss_cold, 749 s.

With eight runs at once each ngspice session costs more CPU than alone:
wake at tt took 199 s alone beside one other run, against 381 s in the
8-core run. The 2-core run is the machine that the 120-minute limit is
set for, and it ended 36 minutes inside it, but its CPU stays about 3 %
over the budget of 2.5 CPU-hours, so the budget stands in signoff/pending.
Every trim_sweep run completed in both (design note 5.12), where the
run of 65b373b before, at 2.34 CPU-hours on 8 cores, had every trim_sweep
run stop early. Each whole-circuit session ended within the 15-minute
limit.

The run of 50c4563 on 8 cores gave these wall times from the first to the
last file of each run folder, in seconds, summed over the corners:
trim_search 2840 (24 points), convert_dc 2140 (each waits for the
high-input run that agreement shares), agreement 1664, convert_sine 1140,
wake 1139, trim_sweep 659, sndr 447, power 380, int1_settle 229,
bit_timing 169 and seq_flow 66.
