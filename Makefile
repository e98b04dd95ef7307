# ----------------------------------------------------------------------------
# Makefile  builds netlists, runs the modulator and the tests
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TT    := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
HD_VLOG  := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER_PORTS := CLK EN GCLK PD PD_B RST RST_B CLAMP SUMRST SUMRST_B DVALID

.PHONY: all deps cells rtl schematic demo test check-scripts signoff precision records crossings \
        trim_mismatch times layout model_records plots datasheet clean
.DELETE_ON_ERROR:

PACKAGES := tcl tcllib make patch rsync

all: deps cells rtl schematic

# ---------------------------------------------------------------- packages
# ngspice, xschem, yosys, iverilog, magic and signoff come with the machine; the Debian
# packages below are installed where they are missing.
deps:
	@missing=$$(for package in $(PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	  apt-get install -y -qq --no-install-recommends $$missing; fi
	@for tool in ngspice xschem yosys iverilog magic signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

# ---------------------------------------------------------------- leaf cells
cells: $(CELLS:%=build/cells/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells --tcl 'set undo_type memory' $<
	@test -s $@

# ---------------------------------------------------------------- sequencer
rtl: build/rtl/sequencer.spice build/rtl/sequencer_cosim.spice build/rtl/sequencer_logic.vvp

build/rtl/sequencer.json: rtl/sequencer.sv
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "\
	  read_liberty -lib $(HD_TT); \
	  read_slang $< --top sequencer; \
	  hierarchy -check -top sequencer; \
	  synth -top sequencer -flatten; \
	  dfflibmap -liberty $(HD_TT); \
	  abc -liberty $(HD_TT) -dont_use *lpflow* -dont_use *probe*; \
	  opt_clean; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  opt_clean; \
	  check -assert; \
	  write_verilog -noattr build/rtl/sequencer.v; \
	  write_json $@"

build/rtl/sequencer.spice: build/rtl/sequencer.json scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl -json $< -cells $(HD_SPICE) -top sequencer \
	  -ports "$(SEQUENCER_PORTS)" -out $@

# The conversion benches run the flip-flops and their logic in Icarus. The
# clock gates and the cells that drive the ports stay kit transistors.
build/rtl/sequencer_cosim.spice build/rtl/sequencer_logic.v &: build/rtl/sequencer.json scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl -json $< -cells $(HD_SPICE) -top sequencer \
	  -ports "$(SEQUENCER_PORTS)" -out build/rtl/sequencer_cosim.spice \
	  -logic build/rtl/sequencer_logic.v -vvp '$$ROOT/build/rtl/sequencer_logic.vvp' \
	  -keep sky130_fd_sc_hd__dlclkp_1 -liberty $(HD_TT)

# Flip-flops switch 1 ps after the clock, which only orders events in Icarus.
# d_cosim adds the clock-to-output delay.
build/rtl/sequencer_logic.vvp: build/rtl/sequencer_logic.v
	iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY=#0.001 -s sequencer_logic -o $@ $(HD_VLOG) $<

# ---------------------------------------------------------------- main job
# The loop model on the block benches of the typical corner, int1 extracted
# from its layout.
demo: all layout
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }
	signoff sim signoff/onasigma.toml sndr --corner tt --out build/demo/sndr
	tclsh scripts/model_records.tcl -params build/demo/sndr/spec/sndr/tt/model/tone.params \
	  -out build/demo -sweeps 0
	gnuplot -e "records='build/demo'; plots='build/demo'; spectrum_only=1" doc/model_plots.gp
	@echo "demo: the spectrum is build/demo/model_spectrum.png"
	@echo "demo: the transistor runs are make test (every bench at every corner) and,"
	@echo "      one at a time, signoff sim signoff/onasigma.toml convert_sine --corner tt"

# ---------------------------------------------------------------- tests
test: all check-scripts signoff

check-scripts: deps
	tclsh tests/run.tcl

signoff: all layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------- studies
# Once, outside CI. precision runs the first-integrator benches with every
# tolerance tightened tenfold, and records runs the trim benches with 32
# cycles in every segment, for comparison with the figures of signoff run.
# crossings runs the block benches and wake at the crossing corners, and
# trim_mismatch runs the trim sweep over the mismatch samples of the offset
# rows.
STUDIES   := build/studies
CROSSINGS := ss_cold_low_rc,ff_hot_high_rc,ff_low_hot,ss_low_hot

$(STUDIES)/%_tight.sp: benches/%.sp scripts/study_deck.tcl
	tclsh scripts/study_deck.tcl -deck $< -out $@

$(STUDIES)/%_long.sp: benches/%.sp scripts/study_deck.tcl
	tclsh scripts/study_deck.tcl -deck $< -out $@ -factor 1 -cycles 32

precision: all layout $(STUDIES)/trim_sweep_tight.sp $(STUDIES)/int1_settle_tight.sp $(STUDIES)/trim_point_tight.sp
	signoff sim studies/precision.toml int1_settle_tight trim_sweep_tight \
	  --corner tt,ss_cold,ff_hot -j 3 --out $(STUDIES)/precision
	signoff sim studies/precision.toml trim_search_tight --corner tt --samples 2 --at temp=-40 \
	  -j 2 --out $(STUDIES)/precision_search

records: all layout $(STUDIES)/trim_sweep_long.sp $(STUDIES)/trim_point_long.sp
	signoff sim studies/records.toml trim_sweep_long --corner tt,ss_cold,ff_hot -j 3 \
	  --out $(STUDIES)/records
	signoff sim studies/records.toml trim_search_long --corner tt --samples 2 --at temp=-40 \
	  -j 2 --out $(STUDIES)/records_search

# The datasheet plots of the transistor runs: wake and the trim sweep at tt,
# from the waveforms and offsets that the two benches write.
PLOTS := build/plots

plots: all layout
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }
	signoff sim signoff/onasigma.toml wake trim_sweep --corner tt -j 2 --out $(PLOTS)/runs
	gnuplot -e "wake='$$(find $(PLOTS)/runs -name wake_waves.dat | head -1)'; \
	  trim='$$(find $(PLOTS)/runs -name trim_offsets.txt | head -1)'" doc/datasheet_plots.gp

# The datasheet's results tables from the values of the last make test
datasheet:
	tclsh scripts/datasheet_table.tcl -values build/signoff/onasigma/spec/values.csv \
	  -run "make test of $$(git rev-parse --short HEAD)" -out doc/datasheet_results.rst \
	  signoff/onasigma.limits.toml signoff/onasigma.toml
	tclsh scripts/datasheet_table.tcl -values build/signoff/int1/spec/values.csv \
	  -run "make test of $$(git rev-parse --short HEAD)" -out doc/datasheet_int1.rst \
	  signoff/int1.limits.toml signoff/int1.toml

crossings: all layout
	signoff sim studies/crossings.toml ota1_loop ota2_loop int1_settle bit_timing wake \
	  --corner $(CROSSINGS) -j 2 --out $(STUDIES)/crossings

trim_mismatch: all layout
	signoff sim studies/trim_mismatch.toml trim_sweep --corner tt --samples 8 -j 2 \
	  --out $(STUDIES)/trim_mismatch

# CPU time of every bench at every corner, for the CI time table
times: all layout
	bash scripts/bench_times.sh 5

# ---------------------------------------------------------------- model records
# Outside CI. The sndr bench gives the model its tt parameters, and the model
# then sweeps amplitude, tone frequency and DC level. The tables stay in
# build/model_records, and gnuplot draws the datasheet plots into doc/.
MODEL_RECORDS := build/model_records
MODEL_CORNER  := ff_hot

model_records: all layout
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }
	@# signoff sim exits 1 where a row misses; the records need only the parameters
	-signoff sim signoff/onasigma.toml sndr --corner $(MODEL_CORNER) --out $(MODEL_RECORDS)/sndr
	test -s $(MODEL_RECORDS)/sndr/spec/sndr/$(MODEL_CORNER)/model/tone.params
	tclsh scripts/model_records.tcl \
	  -params $(MODEL_RECORDS)/sndr/spec/sndr/$(MODEL_CORNER)/model/tone.params -out $(MODEL_RECORDS)
	gnuplot -e "records='$(MODEL_RECORDS)'; corner='$(MODEL_CORNER)'" doc/model_plots.gp

# ---------------------------------------------------------------- layout
# Magic draws int1 and fails on any DRC error, and signoff/int1.toml judges
# the GDS, so the signoff target builds it first. A script error leaves
# Magic at its prompt, so stdin is closed and the GDS is checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# int1_merged.spice is the extracted core with the fingers of each device
# merged into one instance, the netlist that signoff checks and simulates
# (design note 2.11).
layout: schematic
	@rm -f build/layout/int1.gds build/layout/int1_extracted.spice build/layout/int1_merged.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null
	@test -s build/layout/int1.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/extract.log
	@test -s build/layout/int1_extracted.spice
	tclsh scripts/merge_fingers.tcl build/layout/int1_extracted.spice build/layout/int1_merged.spice

# The schematic of int1 for LVS and for its schematic runs: both levels of
# spice/int1.spice and the leaf cells that it uses. int1_bench.spice holds the
# other cells of the settling bench of signoff/int1.toml, whose only listed
# cell is int1. ota1_tail.spice is the tail source of OTA1 alone, which wake
# copies to read the tail current, because the extracted core has no device
# names.
INT1_LEAVES := tgate_large tgate_small tgate_reference_large trimdac ota1
BENCH_LEAVES := clkgen bias srlatch tgate_small
SUBCKT_OF_NETLIST := sed -n -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt/,/^\.ends/p'

schematic: build/schematic/int1.spice build/schematic/int1_bench.spice build/schematic/ota1_tail.spice

build/schematic/int1.spice: spice/int1.spice $(INT1_LEAVES:%=build/cells/%.spice)
	@mkdir -p build/schematic
	cp $< $@
	for cell in $(INT1_LEAVES); do $(SUBCKT_OF_NETLIST) build/cells/$$cell.spice; done >> $@

build/schematic/int1_bench.spice: $(BENCH_LEAVES:%=build/cells/%.spice)
	@mkdir -p build/schematic
	for cell in $(BENCH_LEAVES); do $(SUBCKT_OF_NETLIST) build/cells/$$cell.spice; done > $@

build/schematic/ota1_tail.spice: build/cells/ota1.spice
	@mkdir -p build/schematic
	{ echo '.subckt ota1_tail TAIL VBP VDDA'; \
	  sed -n -e '/^XM1 TAIL VBP VDDA VDDA /{p;:more' -e 'n;/^+/{p;b more' -e '};q' -e '}' $<; \
	  echo '.ends ota1_tail'; } > $@
	@grep -q '^XM1 TAIL VBP VDDA VDDA ' $@

clean:
	rm -rf build/cells build/rtl build/signoff build/layout build/schematic build/flow
