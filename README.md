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

@@RESULTS@@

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
