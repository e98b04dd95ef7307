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

## 2 Results

The datasheet, doc/datasheet.rst, gives the figures of the present design
in its section 5, each with the run that made it: OTA1 at 180 uA (design
note 1.9, attempt 6), and the first integrator simulated from its extracted
layout in every bench that uses it (design note 5.9). The table below gives
the schematic figures of `make times` (run on 2026-12-23), which ran every
bench at every corner of its rows before both changes, with estimated wire
loads in place of the drawn core, except the model and agreement rows,
which the paragraphs after it describe. Missed rows stand in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Enable to data-valid (wake) | at most 10 us | 6.60 us | 6.60 us | 6.60 us |
| OTA1 common mode at data-valid | at most 20 mV | 0.4 mV | 4.2 mV | 11.7 mV |
| OTA2 common mode at data-valid | at most 20 mV | 3.1 mV | 7.0 mV | 10.1 mV |
| Bias currents at data-valid | at most 2 % | 0.10 % | 0.13 % | 0.14 % |
| OTA1 phase margin | at least 60 deg | 89.7 deg | 91.1 deg | 89.1 deg |
| OTA1 CMFB phase margin | at least 45 deg | 86.0 deg | 85.1 deg | 85.7 deg |
| OTA2 phase margin | at least 60 deg | 90.0 deg | 95.4 deg | 88.8 deg |
| OTA2 CMFB phase margin | at least 45 deg | 87.9 deg | 89.5 deg | 87.4 deg |
| First-integrator error against the ideal charge | at most 0.1 % | 0.151 % (missed) | 0.120 % (missed) | 0.250 % (missed) |
| Trim range, positive | at least 15 mV | 22.33 mV | 22.49 mV | 22.10 mV |
| Trim range, negative | at least 15 mV | 22.36 mV | 22.50 mV | 22.13 mV |
| Smallest trim step | at least 0 mV | 0.714 mV | 0.711 mV | 0.710 mV |
| Largest trim step | at most 1 mV | 0.732 mV | 0.730 mV | 0.716 mV |
| Active power | at most 0.5 mW | 0.316 mW | | |
| Power-down current | at most 0.2 uA | 0.058 uA | | 3.06 uA (printed only) |
| Converting a sine, rms error | at most 1 % | 0.028 % | | |
| Converting DC, worst error | at most 1 % | 0.073 % | 0.012 % | 0.165 % |
| Model against transistors, bit mean at half scale | at most 1 % | 0.098 % | 0.244 % | 0.000 % |
| SNDR at -6 dBFS, 3076 Hz (model, OTA1 of attempt 6) | at least 80 dB | 85.3 dB | 88.0 dB | 85.8 dB |
| Dynamic range (model, OTA1 of attempt 6) | at least 90 dB | 88.8 dB (printed only) | 90.5 dB (printed only) | 88.0 dB (printed only) |

The two model rows come from `signoff sim signoff/onasigma.toml sndr --corner X`.
That bench simulates the OTA loops, the first-integrator steps and the
comparator at the corner, reads the capacitor ratios from the netlists, and
runs the real-number loop model (model/onasigma_model.sv) on those
parameters, with the static error of OTA1 against v1 traced by the
first-integrator steps (design note 7.3). The ideal loop gives 88.8 dB.
With the extracted first integrator the same bench gives 87.0 dB, 76.6 dB
and 67.3 dB at tt, ss_cold and ff_hot, and the row stands in
signoff/pending.

The agreement row comes from `signoff sim signoff/onasigma.toml agreement
--corner X --out build/agree_runs/X`, run once at each corner apart from
`make times`. That bench runs the whole circuit from EN with a DC input of
+0.5 of full scale (the conversion benches' deck, with the event-driven
sequencer) and the loop model from the same reset, with the OTA loops of
the corner. It compares the mean of the first 256 bits from DVALID with the
model's mean over 16 noise seeds (design note 7.10). The transistor means
are 0.5 at every corner.

The first integrator is drawn in Magic (design note 5), and
signoff/int1.toml judges it alone. Its DRC is clean in Magic and in the
kit's KLayout deck, LVS matches 286 devices and 39 ports, and on the
extracted core (`signoff run signoff/int1.toml` in the clean-clone run of
this design) the first-integrator error reads 0.203 %, 0.153 % and 0.376 %
at tt, ss_cold and ff_hot (limit 0.1 %). On the extracted core the trim DAC's weights move, because of its
wiring in the layout, and the trim step rows miss (design note 5.10).

The offset rows run at the typical process over eight mismatch samples at
-40 C, 27 C and 85 C. At 27 C each sample's offset and trim-DAC steps are
measured on transistors, and the production search then runs on the loop
model with those figures. It counts the ones of 32768 bits at each code it
tries, a count of 0.110 mV (1/6.5 of a trim step), and sets the sign first
and then the magnitude bits from the top (design note 7.8). The chosen code
is measured on transistors at the row's temperature. In `signoff sim
signoff/onasigma.toml trim_search --corner tt` the untrimmed offset ranged
from -4.26 mV to 7.65 mV, and the trimmed offset was at most 0.611 mV
(limit 1.5 mV). The 0.5 mV stretch row is missed at five of the 24 points,
by samples 6 and 7 (at most 0.611 mV at 27 C), because the search keeps the
largest code that does not overshoot and leaves up to one trim step on the
side of the untrimmed offset.

The project's own rows come from bit_timing and wake. The DAC lines change
at least 0.36 ns, 0.47 ns and 0.30 ns after the delayed phase 2 falls at tt,
ss_cold and ff_hot (limit above 0), and the least non-overlap gap is
3.63 ns, 5.39 ns and 2.62 ns (limit 1 ns). From EN to data-valid the lowest summing
node is -0.056 V at worst (limit -0.1 V), and after data-valid
0.195 V. The IBIAS pin current and both OTA tails come within 1 %
of their final values 4.94 us, 5.16 us and 4.79 us after EN at tt, ss_cold
and ff_hot (limit 6.25 us, one cycle before data-valid). DOUT changes
7.28 ns, 10.88 ns and 5.36 ns after the rising edge of CLK, so it is sampled
on the falling edge.

The wake-up sequencer is judged by two command benches with no corner of
their own, each run once with `signoff sim signoff/onasigma.toml BENCH
--corner tt`. seq_bench runs the testbench rtl/sequencer_tb.sv in Icarus on
the RTL and on the synthesised netlist, and seq_flow takes the sequencer
through the stock OpenROAD flow and times the routed block at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate. Their figures are given in the following table.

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
| `make test` | the tests: the measurement-script cases (`tclsh tests/run.tcl`), then `signoff run` on every configuration in signoff/, then the list of open items |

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
| `make layout` | Magic draws the first integrator into build/layout/int1.gds and checks DRC; the signoff target runs it first |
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
| scripts/ | bitstream, conversion, SNDR, model and trim-search scripts, the model records, the gate-level netlist writer, the study deck writer and the bench timer |
| studies/ | configurations of the studies outside CI |
| layout/ | the Magic script that draws the first integrator |
| tests/ | cases for the scripts and the model, and the planted circuit, logic and layout faults |
| signoff/ | the sign-off configurations of the modulator and of the drawn first integrator, the locked limits and the open items |
| doc/ | design notes, the design review and the CI time table |
