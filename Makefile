# =============================================================================
# Makefile -- build, test and sign-off of the gilt-null channel
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := gilt_reference gilt_span_dac gilt_delay_line gilt_divider \
              gilt_reset_retime gilt_combiner gilt_switch_quad gilt_output_filter
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(wildcard signoff/*.toml)

export PDK_ROOT PDK

.PHONY: all netlist layout layout-png test check sim tools powerup span flow clean

all: netlist

# -----------------------------------------------------------------------------
# Schematic netlists
# -----------------------------------------------------------------------------
# xschem writes the top level as a commented subcircuit unless top_is_subckt is
# set; undo_type memory keeps parallel runs from colliding on the undo files.

netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $* is missing or empty"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# Each drawn cell is one Magic script run in build/layout, where it saves
# CELL.mag and writes CELL.gds. Magic exits 0 after a script error, so the old
# GDS is removed first and a missing one fails the target.

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS    := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/gilt_*.tcl))

layout: $(LAYOUTS)

# pictures of the drawn cells for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/gilt_delay_line.gds doc/gilt_delay_line.png 400
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/gilt_span_dac.gds doc/gilt_span_dac.png 1000

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@ || { echo "layout of $* was not written"; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
# Every configuration is run whole; the verdict is the tool's last line, and
# the open items are printed after it.

test:
	tclsh tests/all.tcl

check: netlist layout test
	@status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# Typical runs and plots
# -----------------------------------------------------------------------------
# The four typical runs go side by side, each with its own output folder and
# log. The plots are drawn from whatever runs finished; a run that missed a
# row or did not finish is named at the end, and then the target fails.

SIMDIR  := $(BUILD)/signoff
SIMRUNS := weight gain phase model
SIMSPEC  = $(SIMDIR)/gilt_null.sim.$(1)/spec/$(1)/tt

sim: netlist tools
	-@$(MAKE) --no-print-directory -k -j4 $(addprefix sim-,$(SIMRUNS))
	@status=0; \
	tclsh sim/plots.tcl $(call SIMSPEC,gain)/gain.txt $(call SIMSPEC,phase)/phases.txt doc \
	    $(call SIMSPEC,model)/pattern.txt || status=1; \
	for run in $(SIMRUNS); do \
	    if [ "$$(cat $(SIMDIR)/sim.$$run.status 2>/dev/null)" != 0 ]; then \
	        echo "make sim: the $$run run at tt missed a row or did not finish (log $(SIMDIR)/sim.$$run.log)"; \
	        status=1; \
	    fi; \
	done; \
	exit $$status

sim-%:
	@mkdir -p $(SIMDIR)
	@rm -f $(SIMDIR)/sim.$*.status
	@signoff sim signoff/gilt_null.toml $* --corner tt --samples 0 > $(SIMDIR)/sim.$*.log 2>&1; \
	echo $$? > $(SIMDIR)/sim.$*.status; cat $(SIMDIR)/sim.$*.log

# gnuplot draws the plots; a machine without it gets the Debian package
tools:
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }

# Power-up with the clock running, at tt and ss_cold, outside CI
powerup: netlist layout
	$(MAKE) --no-print-directory -j2 powerup-tt powerup-ss_cold

powerup-%:
	signoff sim sim/powerup.toml powerup --corner $* --out $(SIMDIR)/powerup.$*

# span need of the drawn line and DAC, extracted by signoff
span: netlist layout
	signoff extract signoff/gilt_null_core.toml gilt_delay_line gilt_span_dac --to $(BUILD)/extracted
	GILT_EXTRACTED=$(BUILD)/extracted tclsh sim/span_need.tcl

# decoder through the stock flow, as its sign-off bench runs it
flow:
	SIGNOFF_DIR=$(abspath $(BUILD))/flow tclsh flow/gilt_decoder.tcl

clean:
	rm -rf $(BUILD)
