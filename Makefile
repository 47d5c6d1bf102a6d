# Cretau build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all build netlist test system nominal arrays clean
all: build system

build: netlist rtl build/calfe/calfe.spice

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/netlist.tcl
	@mkdir -p build/xschem
	tclsh scripts/netlist.tcl $< build/xschem

include flow/ctrl.mk

# main job: the whole circuit at the typical corner
system: build
	@echo "system: the whole circuit at tt, a 36 us transient of about 10,000 nodes (minutes; ngspice prints its run times at the end)"
	signoff sim signoff/cretau.toml system --corner tt

test: build
	tclsh tests/all.tcl

# regenerated sources, committed with their generators
arrays:
	tclsh scripts/arrays.tcl

nominal: build
	tclsh scripts/nominal.tcl

clean:
	rm -rf build

# the front end with its leaves and unit cells, as one schematic for sign-off
build/calfe/calfe.spice: spice/calfe.spice $(NETLISTS)
	@mkdir -p build/calfe
	cat build/xschem/ures.spice build/xschem/ucap.spice build/xschem/calfe_vi.spice \
	    build/xschem/calfe_ramp.spice build/xschem/calfe_div.spice build/xschem/calfe_cmp.spice \
	    spice/calfe.spice > $@
