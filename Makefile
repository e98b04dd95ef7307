# ----------------------------------------------------------------------------
# Makefile  builds netlists, runs the modulator and the tests
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TT    := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice

CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER_PORTS := CLK EN GCLK PD PD_B RST RST_B DVALID

.PHONY: all deps cells rtl demo test check-scripts signoff precision clean
.DELETE_ON_ERROR:

PACKAGES := tcl tcllib make patch rsync

all: deps cells rtl

# ---------------------------------------------------------------- packages
# ngspice, xschem, yosys and signoff come with the machine; the Debian
# packages below are installed where they are missing.
deps:
	@missing=$$(for package in $(PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	  apt-get install -y -qq --no-install-recommends $$missing; fi
	@for tool in ngspice xschem yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

# ---------------------------------------------------------------- leaf cells
cells: $(CELLS:%=build/cells/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells --tcl 'set undo_type memory' $<
	@test -s $@

# ---------------------------------------------------------------- sequencer
rtl: build/rtl/sequencer.spice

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

# ---------------------------------------------------------------- main job
# The whole modulator converting a sine at the typical corner.
demo: all
	signoff sim signoff/onasigma.toml convert_sine --corner tt

# ---------------------------------------------------------------- tests
test: all check-scripts signoff

check-scripts: deps
	tclsh tests/run.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------- studies
# Once, outside CI: the first-integrator benches with every tolerance
# tightened tenfold, for comparison with the figures of the signoff run.
# signoff empties a bench's run folder for each run, so the runs go one
# after another (about 90 minutes of CPU).
STUDIES := build/studies

$(STUDIES)/%_tight.sp: benches/%.sp scripts/tighten.tcl
	tclsh scripts/tighten.tcl -deck $< -out $@

precision: all $(STUDIES)/trim_sweep_tight.sp $(STUDIES)/int1_settle_tight.sp $(STUDIES)/trim_point_tight.sp
	@mkdir -p $(STUDIES)
	@status=0; for corner in tt ss_cold ff_hot; do \
	  for bench in int1_settle trim_sweep; do \
	    signoff sim studies/precision.toml $${bench}_tight --corner $$corner \
	      > $(STUDIES)/$${bench}_tight.$$corner.log 2>&1 || status=1; \
	  done; \
	done; \
	signoff sim studies/precision.toml trim_search_tight --corner tt --samples 2 --at temp=-40 \
	  > $(STUDIES)/trim_search_tight.tt.log 2>&1 || status=1; \
	grep -h "^int1_settle_tight\|^trim_sweep_tight\|^trim_search_tight" $(STUDIES)/*.log; \
	exit $$status

clean:
	rm -rf build/cells build/rtl build/signoff
