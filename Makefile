# =============================================================================
# Makefile -- build, test and sign-off of the gilt-null channel
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := gilt_reference gilt_span_dac gilt_delay_line gilt_divider \
              gilt_reset_retime gilt_combiner gilt_switch_quad gilt_output_filter
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(wildcard signoff/*.toml)

export PDK_ROOT PDK

.PHONY: all netlist test check sim span clean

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
# Tests and sign-off
# -----------------------------------------------------------------------------
# Every configuration is run whole; the verdict is the tool's last line, and
# the open items are printed after it.

test:
	tclsh tests/all.tcl

check: netlist test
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

SIMDIR := $(BUILD)/signoff

sim: netlist
	signoff sim signoff/gilt_null.toml weight --corner tt
	signoff sim signoff/gilt_null.toml gain --corner tt
	signoff sim signoff/gilt_null.toml phase --corner tt --samples 0
	tclsh sim/plots.tcl $(SIMDIR)/gilt_null.sim.gain/spec/gain/tt/gain.txt \
	    $(SIMDIR)/gilt_null.sim.phase/spec/phase/tt/phases.txt doc

span: netlist
	tclsh sim/span_need.tcl

clean:
	rm -rf $(BUILD)
