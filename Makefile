# sutleakcal build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all setup netlist test test-tcl signoff crossed clean
all: setup netlist cosim

# Install what Debian packages, and check the tools that it doesn't
setup:
	@command -v tclsh >/dev/null && echo 'package require tcltest' | tclsh >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y -qq tcl tcllib; }
	@for tool in ngspice xschem iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }
	@mkdir -p $(HOME)/.xschem

include mk/logic.mk

netlist: $(NETLISTS)

# Give every xschem run a private undo store, because runs started in the same second can fail
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# Tcl suites and the calcore testbench, summed on the last line
test: all build/rtl/calcore_tb.vvp
	tclsh tests/all.tcl

test-tcl:
	tclsh tests/all.tcl -tcl-only

signoff: all
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	signoff run signoff/sutleakcal.toml

# Shortest bench of each block at the crossed corners, outside CI
crossed: all
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	signoff run crossed/crossed.toml

clean:
	rm -rf build
