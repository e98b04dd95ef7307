==============
CI time table
==============

1 Budgets
=========

The plan allows 1.5 s of CPU per clock cycle for a whole-circuit run and
0.3 s for a first-integrator run, and CI aims at 30 minutes on 8 cores. Both
per-cycle budgets are missed on the schematic, and the misses stand in
signoff/pending as the project's own rows.

2 Measured costs
================

The table gives the CPU time of single runs, each timed as the user time of
the ``signoff sim`` command named beside it. A cycle is one 312.5 ns clock
cycle, and the time includes the operating point and signoff's own start-up.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Corner
     - Cycles
     - CPU (s)
     - CPU per cycle (s)
     - Budget (s)
     - Run
   * - wake
     - whole
     - tt
     - 130
     - 348
     - 2.68
     - 1.5
     - ``signoff sim signoff/onasigma.toml wake --corner tt``
   * - wake
     - whole
     - ss_cold
     - 130
     - 360
     - 2.77
     - 1.5
     - ``signoff sim signoff/onasigma.toml wake --corner ss_cold``
   * - wake
     - whole
     - ff_hot
     - 130
     - 315
     - 2.43
     - 1.5
     - ``signoff sim signoff/onasigma.toml wake --corner ff_hot``
   * - power
     - whole
     - tt
     - 61
     - 133
     - 2.18
     - 1.5
     - ``signoff sim signoff/onasigma.toml power --corner tt``
   * - power
     - whole
     - ff_hot
     - 61
     - 138
     - 2.26
     - 1.5
     - ``signoff sim signoff/onasigma.toml power --corner ff_hot``
   * - bias_startup
     - bias, both integrators in reset
     - tt
     - 26.6
     - 37 to 43
     - 1.38 to 1.62
     - none
     - ``signoff sim signoff/onasigma.toml bias_startup --corner tt``
   * - bias_startup
     - bias, both integrators in reset
     - ss_cold
     - 26.6
     - 33.5
     - 1.26
     - none
     - ``signoff sim signoff/onasigma.toml bias_startup --corner ss_cold``
   * - bias_startup
     - bias, both integrators in reset
     - ff_hot
     - 26.6
     - 30.4
     - 1.14
     - none
     - ``signoff sim signoff/onasigma.toml bias_startup --corner ff_hot``
   * - int1_settle
     - first integrator
     - tt
     - 10.6
     - 12.3 to 14.2
     - 1.16 to 1.34
     - 0.3
     - the same deck from a scratch configuration, ``signoff sim``
   * - int1_settle
     - first integrator
     - ss_cold
     - 10.6
     - 11.1
     - 1.05
     - 0.3
     - as above
   * - int1_settle
     - first integrator
     - ff_hot
     - 10.6
     - 9.5
     - 0.90
     - 0.3
     - as above
   * - trim_search
     - first integrator
     - tt, -40 C, one sample
     - 312
     - 374 to 458
     - 1.20 to 1.47
     - 0.3
     - ``signoff sim`` of the trim_search command bench, printed as cpu_s

3 Whole-circuit settings
========================

The whole-circuit decks run KLU with Gear integration at a 5 ns step. The
first runs used the default trapezoidal rule and cost 2.8 s per cycle. A
truncation-error factor of 15 brought that to about 1 s per cycle, but the
trapezoidal rule then rang on the kit flip-flops and the comparator, and the
sequencer lost or gained counts at ff_hot even with ``chgtol=1e-16`` and
``xmu=0.3``. Gear counted correctly at every corner, and it costs 2.5 s to
2.8 s per cycle. Design notes 2.1 and 2.2 give the details.

The whole ``make test`` in a clean clone took about 80 minutes on 8 cores on
2026-12-22, and trim_sweep at ss_cold timed out at its 60-minute limit.
