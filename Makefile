# sutleakcal build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all setup netlist layout layout-picture test test-tcl signoff crossed clean
all: setup netlist cosim layout

# Install what Debian packages, and check the tools that it doesn't
setup:
	@command -v tclsh >/dev/null && echo 'package require tcltest' | tclsh >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y -qq tcl tcllib; }
	@for tool in ngspice xschem iverilog vvp magic; do \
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

# Draw the cells in Magic, from build/layout so that the EXTBlock marker cells land there too
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := dac7 reflector
layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell).pex.spice)

build/layout/%.gds: layout/%.tcl layout/prims.tcl layout/markers.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@[ -s $@ ] || { echo "Magic wrote no $@"; exit 1; }

# Extract each drawn cell for the whole-circuit benches
build/layout/%.pex.spice: build/layout/%.gds build/netlist/%.spice layout/extract.tcl
	@rm -f $@
	cd $(@D) && CELL=$* SCHEMATIC=$(CURDIR)/build/netlist/$*.spice magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl </dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "Magic wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# Render the layout pictures in KLayout's batch mode, with the kit's layer colours
layout-picture: doc/dac7_layout.png doc/reflector_layout.png

doc/%_layout.png: build/layout/%.gds
	printf '%s\n' 'import klayout.lay as lay' 'view = lay.LayoutView()' 'view.load_layout(gds, True)' \
	  'view.load_layer_props(lyp)' 'view.max_hier()' 'view.zoom_fit()' 'view.save_image(png, 900, 560)' \
	  > build/layout/$*_picture.py
	klayout -b -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	  -r build/layout/$*_picture.py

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
