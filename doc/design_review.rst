=============
Design review
=============

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation, and
a second reading found one more case in the bit timing. Each finding below was
worked as a failing case. The table gives its severity, the fix carried by the
design, the run that covers it and the figure of that run. Every figure is a
schematic figure at the typical corner (tt, 1.8 V, 27 C) unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - The integrator reset shorted Ci, which left the OTA1 input at VCMO at ss_cold, where the PMOS pair is cut off, and gave wrong bits for about 13 cycles after DVALID.
     - Serious
     - Differential reset: the summing nodes go to VCMI and the two outputs of each OTA are shorted, so Ci holds VCMO - VCMI. The CMFB capacitors are preset during the reset.
     - wake prints both OTA input common modes at DVALID. Schematic: 0.594 V and 0.585 V at tt, 0.564 V and 0.560 V at ss_cold (``signoff sim signoff/onasigma.toml wake``). The agreement bench waits for the model.
   * - R2
     - A single trim coupling capacitor steered by the sign bit carried the 45 mV between the summing nodes and VCMI to one side, so the step across zero broke the step and monotonic rows.
     - Serious
     - One divider and coupling capacitor per side, both switched onto their summing nodes every cycle. The sign bit only chooses which divider steps.
     - trim_sweep prints the steps from -1 to 0 and from 0 to +1: 0.72 mV and 0.72 mV at tt, 0.71 mV and 0.69 mV at ff_hot (``signoff run``); the ss_cold run did not finish within its 60-minute limit.
   * - R3
     - OTA1 at 60 uA could not slew the worst step (bit against 0.9 of full scale) and settle to 0.1 % within phase 2 at ss_cold.
     - Serious
     - OTA1 at 120 uA with a 60 uA tail, and a 0.75 pF fixed load across its outputs (see R5).
     - int1_settle at ss_cold: slewing time 72.8 ns, settling error 0.025 % (``signoff sim signoff/onasigma.toml int1_settle --corner ss_cold``).
   * - R4
     - A long pfet_01v8 pair has a threshold near 1.17 V at ss_cold, which left the OTA1 tail with no headroom at VCMI = 0.4 V.
     - Serious
     - pfet_01v8_lvt input pairs, VCMI near 0.6 V, input common mode VDDA/2 plus or minus 50 mV.
     - ota1_loop and int1_settle print the tail voltage and the input common mode: 0.367 V and 0.567 V at ss_cold in ota1_loop.
   * - R5
     - At the start of phase 2 a summing node takes about 0.6 of its bottom-plate step, fell to -0.39 V, and off switches then conduct.
     - Serious
     - VCMI near 0.6 V and a fixed load of 0.75 pF across the OTA1 outputs, which lowers the share of the step that reaches the node.
     - int1_settle prints the lowest summing-node voltage (-0.046 V at ff_hot, -0.089 V at tt, -0.157 V at ss_cold) and the charge error of steps of 0.5 and 0.9 of full scale with either bit (worst 7.7 fC at ff_hot).
   * - R6
     - The IBIAS pin was clamped in power-down, so the 5 uA reference kept flowing.
     - Serious
     - A series switch opens IBIAS in power-down. A start-up follower, itself opened in power-down, lifts VCN while the pin stands high.
     - power prints the current of every pin in power-down with the reference left on: 2.7 nA on VDDA, 28.6 nA on VDDD, 48.5 nA on VREFP and 0.002 nA into IBIAS at tt, 80 nA in all (``signoff run``).
   * - R7
     - Sweeping all 63 codes for each trim_search point would take about 15,000 s of CPU.
     - Serious
     - One ngspice session a point with code 0, the five weights of the needed sign and the chosen code, 256 first-integrator cycles in all.
     - The CI time table gives the measured cost per cycle of the whole circuit and of the first integrator.
   * - R8
     - The port table allowed an input common mode of 0.9 V plus or minus 0.15 V.
     - Moderate
     - Covered by the narrower range of R4.
     - As R4.
   * - S1
     - The new bit could reach the DAC switches while the delayed phase 2 still held them on, so a Cs1 top plate floated below ground and Ci1 lost charge whenever the bit changed.
     - Serious
     - A hold latch in srlatch takes the bit only while phase 1 is high, which starts after the delayed phase 2 has fallen, and the DAC lines are gated by the delayed phase 2. The order is stated in clkgen, comparator and srlatch.
     - bit_timing prints bit_hold_ns, the time from the fall of the delayed phase 2 to the first change of a DAC line: 0.34 ns, 0.45 ns and 0.29 ns at tt, ss_cold and ff_hot (``signoff run``), a project row with a limit above 0. Without the hold latch it was -1.35 ns at tt.

2 Status
========

Every finding has its fix in the schematic, and every run named above is a
bench of signoff/onasigma.toml that CI runs at each corner of its rows. The
runs of R1, R3, R4, R5, R6 and S1 meet their rows on the schematic. The
agreement run of R1 waits for the loop model, and the bias row of the wake
bench is missed at ff_hot (2.23 % against 2 %), as signoff/pending records.
The crossing runs at the input common-mode extremes of R2 and R4 have not
been run yet. The CPU budget of R7 is missed: a whole-circuit run costs about
2.7 s of CPU per cycle and a first-integrator run about 1 s, and both stand
in signoff/pending as the project's own rows.
