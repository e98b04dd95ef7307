# Onasigma

Onasigma is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator, built as a hard macro on SKY130 for the battery current
monitor of a power-management chip. It converts the differential output of the
chip's current-sense amplifier, seen through 1 kOhm per side, into a bitstream
at a 3.2 MHz clock for a coulomb counter. The signal band is 10 kHz, the supply
is 1.71 V to 1.89 V from -40 C to 85 C, and full scale is the rail-to-rail
differential reference. The macro is duty-cycled, wakes in under 10 us, and its
offset is trimmed in production at 27 C by a 6-bit sign-magnitude trim DAC.

## 1 Block diagram

The loop feeds the reference back into both integrators and adds the first
integrator's output to the second's by capacitors at the comparator input, so
no amplifier sums.

```
            Cs1, input and DAC               Cs2        Cf2 (DAC)
INP --1k--+---/ /---+                    +--/ /--+  +--/ /-- VREFP/VREFN
INN --1k--+         |  +------------+ v1 |       |  |   +------------+ v2
                    +--| int1       |----+-------+--+---| int2       |---+
 TRIM[5:0] -> trimdac -| ota1, Ci1  |    |              | ota2, Ci2  |   |
                       +------------+    | C_A     C_B  +------------+   |
                                         +----+  +-----------------------+
                                              q (adder)
                                              |
 CLK -> clock gate -> clkgen           comparator -> srlatch -> DOUT, DAC bit
 EN  -> sequencer -> power-down, integrator reset, DVALID
 IBIAS -> bias -> ota1, ota2, VCMI, VCMO
```

EN must be held low until VDDA and VDDD are within their operating range,
because only EN low clears the sequencer. A power-up with EN already high
fails: DVALID can rise with the clock stopped, and it stays high until EN
falls.

## 2 Results

The datasheet, doc/datasheet.rst, gives every figure of the present design
in its section 5, with the run that made it. The table below gives the
main rows from the clean-clone `make test` of 50c4563 on 2026-12-24. Every
bench that holds the first integrator simulates its extracted layout with
merged fingers (design note 2.11), and SNDR and dynamic range come from
the real-number loop model on the parameters that the sndr bench measured
at each corner. Missed rows stand in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR at -6 dBFS, 3076 Hz (model) | at least 80 dB | 86.5 dB | 76.7 dB (missed) | 70.3 dB (missed) |
| Dynamic range (model, stretch) | at least 90 dB | 85.2 dB | 85.8 dB | 73.9 dB |
| Converting DC, worst error | at most 1 % | 0.110 % | 0.043 % | 0.159 % |
| Converting a sine, rms error | at most 1 % | 0.028 % | | |
| Model against transistors, bit mean at half scale | at most 1 % | 0.147 % | 0.732 % | 0.147 % |
| First-integrator error against the ideal charge | at most 0.1 % | 0.111 % (missed) | 0.060 % | 0.350 % (missed) |
| Enable to data-valid | at most 10 us | 6.60 us | 6.60 us | 6.60 us |
| OTA1 common mode at data-valid (measured with zero input, each averaged over the clock cycle from DVALID and compared with the last cycle of the 20 us wake-up run) | at most 20 mV | 8.6 mV | 3.8 mV | 11.0 mV |
| OTA2 common mode at data-valid (measured with zero input, each averaged over the clock cycle from DVALID and compared with the last cycle of the 20 us wake-up run) | at most 20 mV | 10.0 mV | 10.0 mV | 6.7 mV |
| Bias currents at data-valid | at most 2 % | 0.17 % | 0.27 % | 0.24 % |
| Bias start-up from EN (project row) | at most 6.25 us | 4.65 us | 4.83 us | 3.46 us |
| OTA1 phase margin, CMFB phase margin | at least 60 deg, 45 deg | 89.5, 87.2 deg | 91.5, 85.2 deg | 88.6, 87.0 deg |
| OTA2 phase margin, CMFB phase margin | at least 60 deg, 45 deg | 90.2, 87.5 deg | 95.9, 88.8 deg | 88.9, 87.1 deg |
| Largest trim step | at most 1 mV | 0.665 mV | 0.682 mV | 0.678 mV |
| Smallest trim step (monotonic) | at least 0 mV | 0.658 mV | 0.648 mV | 0.634 mV |
| Trim range, up and down | at least 15 mV | 20.5, 20.4 mV | 20.9, 20.8 mV | 20.0, 19.9 mV |
| Trimmed offset, 8 samples at -40, 27 and 85 C | at most 1.5 mV | 0.664 mV | | |
| Active power | at most 0.5 mW | 0.462 mW | | |
| Power-down current | at most 0.2 uA | 0.052 uA | | 3.14 uA (printed only) |

The trim rows come from trim_sweep, which solves with Sparse and builds
every code from its measured weights (design notes 2.6 and 5.12). The
first integrator alone is judged by signoff/int1.toml in the same run: DRC clean, LVS
matched (286 devices, 39 ports), and its settling row, 0.111 %, 0.060 %
and 0.364 % at tt, ss_cold and ff_hot in its own bench.

The wake-up sequencer is judged by two command benches with no corner of
their own, each run once with `signoff sim signoff/onasigma.toml BENCH
--corner tt`. seq_bench runs the testbench rtl/sequencer_tb.sv in Icarus on
the RTL and on the synthesised netlist, and seq_flow takes the sequencer
through the stock OpenROAD flow and times the routed block at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate. Their figures in the same clean-clone `make test` of 50c4563 are
given in the following table.

| Row | Limit | Figure |
|---|---|---|
| Failed checks of the sequencer testbench (seq_bench) | 0 | 0 |
| Sequencer outputs unknown after reset (seq_bench) | 0 | 0 |
| Enable to data-valid in the testbench (seq_bench) | at most 24 cycles | 21.70 cycles |
| Setup slack of the routed sequencer (seq_flow) | at least 0 ns | 185.70 ns (slow) |
| Hold slack of the routed sequencer (seq_flow) | at least 0 ns | 0.118 ns (fast) |
| Detailed-route violations (seq_flow) | 0 | 0 |

## 3 Commands

Two commands do all the set-up. Each installs the Debian packages that the
project uses where they are missing (tcl, tcllib, make, patch, rsync), builds
the leaf-cell netlists with xschem and the sequencer with Yosys and Icarus,
and then runs.

| Command | What it does |
|---|---|
| `make demo` | the main job, about 4 minutes: the block benches of the sndr bench at the typical corner on transistors (OTA loops, first-integrator steps, comparator), then the loop model on their parameters, printing SNDR at -6 dBFS and drawing its spectrum into build/demo/model_spectrum.png. The whole-circuit transistor runs are in `make test`, or one at a time as `signoff sim signoff/onasigma.toml convert_sine --corner tt` (about 20 minutes) |
| `make test` | the tests: the measurement-script cases (`tclsh tests/run.tcl`), then `signoff run` on every configuration in signoff/, then the list of open items; about 32 minutes on 8 cores and 84 minutes on 2 (CI time table, section 7) |

CI runs `.ci/run`, which calls `make test`.

Studies that CI does not run are make targets too, and their results are
recorded in doc/design_notes.rst and doc/ci_times.rst.

| Command | What it does |
|---|---|
| `make precision` | the first-integrator benches with every solver tolerance tightened tenfold |
| `make records` | the trim benches with 32 cycles in every segment |
| `make crossings` | the block benches and wake at four crossing corners |
| `make trim_mismatch` | the trim sweep over the eight mismatch samples at tt |
| `make times` | every bench at every corner of its rows, each run timed |
| `make layout` | Magic draws the first integrator into build/layout/int1.gds, checks DRC and extracts it, and scripts/merge_fingers.tcl merges the fingers of each device into build/layout/int1_merged.spice, the netlist that every bench simulates; the signoff target runs it first |
| `make model_records` | the model with the parameters of the sndr bench at MODEL_CORNER (ff_hot, the worst corner, unless given), swept over amplitude, tone frequency and DC level, and the datasheet plots doc/model_spectrum.png and doc/model_sndr.png |
| `make plots` | the datasheet plots of the transistor runs at tt: the wake-up waveform (doc/wake.png) and the offset against trim code (doc/trim.png) |

## 4 Tools

The project needs these tools on the machine: ngspice 45 with its d_cosim
code model, xschem, Yosys with read_slang, Icarus Verilog, Magic, Tcl 8.6 with tcllib, gnuplot for `make model_records` (installed by the target where missing), the sky130A PDK under `$PDK_ROOT`,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`. signoff judges the project against the specification's limits,
which the project keeps as an unedited copy in signoff/onasigma.limits.toml.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed is listed in signoff/pending, which is the
one list of unmet figures and unbuilt parts.

## 5 Sources

The table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: ota1, ota2, bias, tgate_small, tgate_large, tgate_reference_small, tgate_reference_large, trimdac, comparator, srlatch, clkgen |
| spice/ | hand-written SPICE above the cells: int1, int2, adder, the estimated wire loads between blocks and the top level onasigma |
| rtl/ | the wake-up sequencer and its testbench in SystemVerilog |
| flow/ | the stock-flow settings, constraints and timing script of the sequencer |
| model/ | the real-number SystemVerilog model of the loop, run in Icarus by scripts/model.tcl |
| benches/ | ngspice testbenches, the drivers of the trim search, the conversion runs, the sndr bench and the agreement bench, and the sequencer's testbench and flow runs |
| scripts/ | bitstream, conversion, SNDR, model and trim-search scripts, the model records, the gate-level netlist writer, the finger merger of the extracted netlist, the study deck writer and the bench timer |
| studies/ | configurations of the studies outside CI |
| layout/ | the Magic scripts that draw and extract the first integrator |
| tests/ | cases for the scripts and the model, and the planted circuit, logic and layout faults |
| signoff/ | the sign-off configurations of the modulator and of the drawn first integrator, the locked limits and the open items |
| doc/ | design notes, the design review and the CI time table |
