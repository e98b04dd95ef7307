=============
Design review
=============

1 Findings of the plan
======================

The plan was reviewed before design work by reading and hand calculation, and
a second reading found one more case in the bit timing. Each finding below was
worked as a failing case. The table gives its severity, the fix carried by the
design, the run that covers it and the figure of that run. Every figure is a
schematic figure from ``make times`` (run on 2026-12-23), which runs
``signoff sim signoff/onasigma.toml BENCH --corner X`` for every bench at every
corner of its rows.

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
     - wake prints both OTA input common modes at DVALID: 0.595 V and 0.588 V at tt, 0.564 V and 0.563 V at ss_cold, 0.638 V and 0.625 V at ff_hot. The agreement bench runs the whole circuit from EN through the reset and compares the mean of 256 bits from DVALID at +0.5 of full scale with the loop model from the same reset, in runs of its own apart from ``make times`` (design note 7.10): 0.098 %, 0.244 % and 0.000 % at tt, ss_cold and ff_hot against 1 %, and with its first bit matched the noiseless model gives the transistors' bits for the first 199, 8 and 3 cycles.
   * - R2
     - A single trim coupling capacitor steered by the sign bit carried the 45 mV between the summing nodes and VCMI to one side, so the step across zero broke the step and monotonic rows.
     - Serious
     - One divider and coupling capacitor per side, both switched onto their summing nodes every cycle. The sign bit only chooses which divider steps.
     - trim_sweep prints the steps from -1 to 0 and from 0 to +1: on the schematic 0.718 mV and 0.722 mV at tt, 0.723 mV and 0.730 mV at ss_cold, 0.714 mV and 0.712 mV at ff_hot; on the extracted core in the clean-clone ``make test`` of 50c4563, 0.661 mV and 0.661 mV at tt, 0.664 mV and 0.682 mV at ss_cold, 0.657 mV and 0.634 mV at ff_hot.
   * - R3
     - OTA1 at 60 uA could not slew the worst step (bit against 0.9 of full scale) and settle to 0.1 % within phase 2 at ss_cold.
     - Serious
     - OTA1 at 180 uA with a 90 uA tail, 45 uA of slew current a side (design note 1.9, attempt 6), and a 0.75 pF fixed load across its outputs (see R5).
     - int1_settle prints the slewing time of the worst step: 49.3 ns at ss_cold on the schematic (``signoff sim signoff/onasigma.toml int1_settle --corner ss_cold`` on the sizes of attempt 6). Its error against the ideal charge, 0.089 % there, meets the row on the schematic, and the extracted core reads 0.060 % in the clean-clone ``make test`` of 50c4563 (C3).
   * - R4
     - A long pfet_01v8 pair has a threshold near 1.17 V at ss_cold, which left the OTA1 tail with no headroom at VCMI = 0.4 V.
     - Serious
     - pfet_01v8_lvt input pairs, VCMI near 0.6 V, input common mode VDDA/2 plus or minus 50 mV.
     - ota1_loop and int1_settle print the tail voltage and the input common mode: 0.367 V and 0.567 V at ss_cold in ota1_loop.
   * - R5
     - At the start of phase 2 a summing node takes about 0.6 of its bottom-plate step, fell to -0.39 V, and off switches then conduct.
     - Serious
     - VCMI near 0.6 V and a fixed load of 0.75 pF across the OTA1 outputs, which lowers the share of the step that reaches the node.
     - int1_settle prints the lowest summing-node voltage (-0.038 V at ff_hot, -0.090 V at tt, -0.180 V at ss_cold) and the charge error of each step (worst 8.1 fC at ff_hot). The ss_cold dip is below the plan's -0.1 V, and the off switches there stay at least 0.4 V below threshold.
   * - R6
     - The IBIAS pin was clamped in power-down, so the 5 uA reference kept flowing.
     - Serious
     - A series switch opens IBIAS in power-down. A start-up follower, itself opened in power-down, lifts VCN while the pin stands high.
     - power prints the current of every pin in power-down with the reference left on: 5.6 nA on VDDA, 28.7 nA on VDDD, 23.7 nA on VREFP and 0.002 nA into IBIAS at tt, 0.058 uA in all.
   * - R7
     - Sweeping all 63 codes for each trim_search point would take about 15,000 s of CPU.
     - Serious
     - One ngspice session a point with code 0, the five weights of the needed sign and the chosen code.
     - The 24 points of trim_search cost 1465 s of CPU in all (CI time table).
   * - R8
     - The port table allowed an input common mode of 0.9 V plus or minus 0.15 V.
     - Moderate
     - Covered by the narrower range of R4.
     - As R4.
   * - S1
     - The new bit could reach the DAC switches while the delayed phase 2 still held them on, so a Cs1 top plate floated below ground and Ci1 lost charge whenever the bit changed.
     - Serious
     - A hold latch in srlatch takes the bit only while phase 1 is high, which starts after the delayed phase 2 has fallen, and the DAC lines are gated by the delayed phase 2. The order is stated in clkgen, comparator and srlatch.
     - bit_timing prints bit_hold_ns, the time from the fall of the delayed phase 2 to the first change of a DAC line: 0.36 ns, 0.47 ns and 0.30 ns at tt, ss_cold and ff_hot, a project row with a limit above 0. Without the hold latch it was -1.35 ns at tt.

2 Findings of the first circuit
===============================

The first circuit was read again as netlists and benches, with single runs
and a clean-clone run of CI. The table gives each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - C1
     - The first-integrator benches read figures below the simulator's own error. At the default reltol the trim steps scattered from 0.48 mV to 0.98 mV at ff_hot, where every step carries the same charge.
     - Serious
     - Each bench whose figure is a small difference of node voltages states its tolerances, and ``make precision`` runs it with all of them tightened tenfold. trim_sweep measures +0, -0 and each binary weight of either sign and builds the other codes by superposition.
     - Design note 2.7: tenfold tighter tolerances moved the largest trim step by 0.014 mV at most (tenth of margin 0.026 mV), the trimmed offset by 0.030 mV at most (0.104 mV) and the settling error by 0.0014 % at most. ``make records`` with 32 cycles a segment moved every trim figure by less than 0.06 mV (design note 2.6). On the extracted core, where trim_sweep solves with Sparse and measures each weight over 4 cycles, tenfold tighter tolerances moved its steps by 0.0021 mV at most (design note 5.12), and its 32-cycle record differs from it by 0.025 mV at most in a step (design note 2.6).
   * - C2
     - Nothing set the OTA2 input common mode after reset, and at ff_hot the OTA2 summing nodes drifted from 0.62 V to -0.04 V, which also missed the wake_bias row.
     - Serious
     - Each shorted bottom-plate pair is also switched to VCMO in the phase in which it is shorted (design note 1.7).
     - wake prints both OTA input common modes at DVALID and at the end of its run: OTA2 0.625 V and 0.620 V at ff_hot, 0.588 V and 0.586 V at tt, 0.563 V and 0.572 V at ss_cold. wake_bias reads 0.10 %, 0.13 % and 0.14 % at tt, ss_cold and ff_hot.
   * - C3
     - int1_settle never reached the loop's v1 peaks, and it read its final value after Cs1 had left the summing node, which shows only about 0.84 of an unsettled step's error.
     - Moderate
     - Steps that end at +0.47 and -0.47 of full scale before the worst steps, and each step judged against the ideal charge (design note 2.5).
     - On the schematic with the OTA1 of attempt 6 (design note 1.9), int1_settle read 0.128 %, 0.089 % and 0.238 % at tt, ss_cold and ff_hot, and on the extracted core with the OTA1 output lanes shielded in ``signoff run signoff/int1.toml`` (clean-clone ``make test`` of 50c4563) 0.111 %, 0.060 % and 0.364 %, against 0.1 % (design note 5.13). The rows stand in signoff/pending: at ff_hot OTA1's simple cascodes lose gain at the loop's peaks. The int1_settle steps also trace OTA1's static error against v1, which the model takes as its own term (design note 7.3).
   * - C4
     - The trim search counted in steps of 1/N of full scale, twice as finely as a bitstream of N bits can.
     - Moderate
     - The production search runs on the loop model, given the offset and weights measured on transistors at 27 C, and counts the ones of 32768 bits at each code. A count is 2/32768 of full scale, 0.110 mV at 1.8 V, or 1/6.5 of the 0.72 mV trim step (design note 7.8).
     - trim_search at tt on the extracted core (clean-clone ``make test`` of 50c4563): trimmed offset at most 0.664 mV over the 24 points (limit 1.5 mV), the 0.5 mV stretch row missed at two points. The trim procedure's tests check the count scale on bit files of known mean (three ones over half of 32768 bits read 0.32959 mV at 1800 mV full scale) and the search against a synthetic counter.
   * - C5
     - CI cost about 7 CPU-hours, and trim_sweep at ss_cold ran past its 60-minute limit.
     - Serious
     - Records sized to their figures (trim_sweep by superposition, 8-cycle trim records, each conversion in two runs of 344 cycles), and the sequencer of the conversion benches run event-driven.
     - The CI time table gives 2.16 CPU-hours for the schematic. The extracted core is simulated with the fingers of each device merged (design note 2.11), every conversion session ends within 15 minutes, convert_dc waits for the high-input run that agreement has started, and the trim search shares each sample's 27 C measurement (design note 2.10). The clean-clone ``make test`` of 50c4563 ran in 84.1 minutes on 2 cores at 2.58 CPU-hours, and in 31.7 minutes on 8 cores at 2.76 CPU-hours, against the 2.5 of the budget, which stands in signoff/pending (ci rows, CI time table, section 7).
   * - C6
     - The plan said the trim dividers reset to VCMI, where the circuit resets them to VSSA.
     - Moderate
     - The plan now says VSSA.
     - None needed.
   * - C7
     - During power-up every summing node fell onto a junction clamp, -0.59 V to -0.69 V, before VCMI and the CMFB were up.
     - Moderate
     - Each summing node of int1 and int2 has an nfet to VSSA, and the summing-node reset switches have their own control. After its synchroniser the sequencer holds the phase clock for four cycles with the nodes clamped, runs it for two to bring the OTA outputs to VCMO, holds it for six while VCMI charges Ci, and then runs the usual reset for eight, so DVALID still rises 21 cycles after EN (design note 1.11).
     - wake prints the lowest summing node of each integrator from EN to DVALID and after DVALID as project rows: int1 -0.051 V, -0.056 V and -0.047 V, int2 -0.014 V, -0.010 V and -0.025 V before DVALID at tt, ss_cold and ff_hot (limit -0.1 V).
   * - C8
     - A power-up with EN high leaves the sequencer's flops arbitrary, and DVALID can rise with the clock stopped.
     - Moderate
     - The datasheet and README require EN low until the supplies are in range.
     - None: every bench starts with EN low.

3 Status
========

Every finding has its fix in the schematic, and every run named above is a
bench of signoff/onasigma.toml that CI runs at each corner of its rows. The
runs of R1, R2, R4, R6, S1, C1, C2, C4, C5 and C7 meet their rows on the
schematic. R3 and C3 fix what they were raised for, but the error against the
ideal charge now shows a gain shortfall of OTA1 at the loop's peaks, and the
settling row is missed at tt and ff_hot on the schematic and on the
extracted core, and stands in signoff/pending. On the extracted core the
OTA1 output common mode at DVALID misses its 20 mV row at ff_hot by 1 mV
(design note 1.12), and that row stands in signoff/pending too. The
ss_cold dip of R5 stays below the plan's -0.1 V, which no row holds. The
agreement run of R1 meets its row at every corner. The production search
of C4 runs on the loop model and meets the offset row, and the stretch row
that it misses is printed only. The per-cycle CPU targets of R7 and C5 are
missed and stand in signoff/pending as the project's own rows, and so
does the budget of 2.5 CPU-hours, which the clean-clone run on the
extracted core exceeds (CI time table, section 7).
