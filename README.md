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

The table gives the schematic figures of the run `signoff run signoff/onasigma.toml`
made on 2026-12-22 on a clean clone of this design, before layout. Every figure
is a schematic figure (estimated wire loads, no extraction). The trim sweep at ss_cold did not finish within its
60-minute limit, so its rows stand in signoff/pending. Rows that depend on
the loop model or the sequencer's flow are not measured yet and stand in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Enable to data-valid (wake) | at most 10 us | 6.60 us | 6.60 us | 6.60 us |
| OTA1 common mode at data-valid | at most 20 mV | 2.4 mV | 1.9 mV | 2.1 mV |
| OTA2 common mode at data-valid | at most 20 mV | 4.8 mV | 3.4 mV | 7.3 mV |
| Bias currents at data-valid | at most 2 % | 0.19 % | 0.10 % | 2.23 % (missed) |
| OTA1 phase margin | at least 60 deg | 89.8 deg | 91.2 deg | 89.1 deg |
| OTA1 CMFB phase margin | at least 45 deg | 86.3 deg | 85.3 deg | 85.9 deg |
| OTA2 phase margin | at least 60 deg | 90.4 deg | 97.2 deg | 88.8 deg |
| OTA2 CMFB phase margin | at least 45 deg | 84.6 deg | 83.6 deg | 84.6 deg |
| First-integrator settling error | at most 0.1 % | 0.034 % | 0.025 % | 0.030 % |
| Trim range, positive | at least 15 mV | 22.3 mV | not finished | 22.2 mV |
| Trim range, negative | at least 15 mV | 22.4 mV | not finished | 22.1 mV |
| Smallest trim step | at least 0 mV | 0.67 mV | not finished | 0.48 mV |
| Largest trim step | at most 1 mV | 0.77 mV | not finished | 0.98 mV |
| Active power | at most 0.5 mW | 0.315 mW | | |
| Power-down current | at most 0.2 uA | 0.080 uA | | |
| Converting a sine, rms error | at most 1 % | 0.051 % | | |
| Converting DC, worst error | at most 1 % | 0.110 % | 0.049 % | 0.098 % |

The offset rows run at the typical process over eight mismatch samples at
-40 C, 27 C and 85 C, with the code chosen at 27 C by the production search.
The untrimmed offset ranged from -1.93 mV to 2.38 mV, and the trimmed offset
was at most 0.50 mV (limit 1.5 mV), so the 0.5 mV stretch row is met as well.
Until the loop model exists, the search runs the production procedure on the
offset and DAC steps just measured on transistors.

The project's own bit-timing rows come from bit_timing. The DAC lines change
at least 0.34 ns, 0.45 ns and 0.29 ns after the delayed phase 2 falls at tt,
ss_cold and ff_hot (limit above 0), and the least non-overlap gap is 3.6 ns,
5.4 ns and 2.6 ns (limit 1 ns). DOUT changes 7.2 ns, 10.8 ns and 5.3 ns after
the rising edge of CLK, so it is sampled on the falling edge.

The project's own start-up row comes from bias_startup, which releases the
bias cell from power-down with both integrators in reset as its loads. The
last of the IBIAS pin current, the two OTA tails and VCMI comes within 1 % of
its final value 3.31 us, 3.95 us and 2.41 us after PD falls at tt, ss_cold
and ff_hot (`signoff sim signoff/onasigma.toml bias_startup --corner X`).
The limit is 2 us, so the row is missed and stands in signoff/pending, and
design note 1.10 gives the causes. The power-down current is also printed at
ff_hot, with no limit. It was 3.78 uA there, of which 2.63 uA came from VREFP
(`signoff sim signoff/onasigma.toml power --corner ff_hot`).

## 3 Commands

Two commands do all the set-up. Each installs the Debian packages that the
project uses where they are missing (tcl, tcllib, make, patch, rsync), builds
the leaf-cell netlists with xschem and the sequencer with Yosys, and then runs.

| Command | What it does |
|---|---|
| `make demo` | the main job: the whole modulator, every block as transistors, converting a 5 kHz sine at -6 dBFS at the typical corner (`signoff sim signoff/onasigma.toml convert_sine --corner tt`) |
| `make test` | the tests: the measurement-script cases (`tclsh tests/run.tcl`), then `signoff run` on every configuration in signoff/, then the list of open items |

CI runs `.ci/run`, which calls `make test`.

## 4 Tools

The project needs these tools on the machine: ngspice 45, xschem, Yosys with
read_slang, Tcl 8.6 with tcllib, the sky130A PDK under `$PDK_ROOT`, and
`signoff`. signoff judges the project against the specification's limits,
which the project keeps as an unedited copy in signoff/onasigma.limits.toml.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed is listed in signoff/pending, which is the
one list of unmet figures and unbuilt parts.

## 5 Sources

The table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: ota1, ota2, bias, tgate_small, tgate_large, trimdac, comparator, srlatch, clkgen |
| spice/ | hand-written SPICE above the cells: int1, int2, adder and the top level onasigma |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice testbenches and the trim search driver |
| scripts/ | bitstream, SNDR and trim-search scripts, and the gate-level netlist writer |
| tests/ | cases for the scripts, and the planted circuit fault |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the design review and the CI time table |
