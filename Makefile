# Cretau build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/netlist.tcl
	@mkdir -p build/xschem
	tclsh scripts/netlist.tcl $< build/xschem

clean:
	rm -rf build
