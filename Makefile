# Cretau build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all build netlist test system nominal arrays clean
all: build system

build: netlist rtl layout

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/netlist.tcl
	@mkdir -p build/xschem
	tclsh scripts/netlist.tcl $< build/xschem

include flow/ctrl.mk
include model/model.mk
include model/params.mk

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

# calibration front end: drawn block, its LVS netlist and picture
.PHONY: layout unitcap calfe-mismatch
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/calfe.gds build/layout/calfe_schematic.spice

# unit capacitors alone and in strapped rows, extracted as sign-off extracts, and their fringe a unit
unitcap:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/unitcap.tcl < /dev/null > build/layout/unitcap.log 2>&1
	tclsh scripts/unitcap.tcl

build/layout/calfe.gds: layout/calfe.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/calfe.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)
	klayout -zz -r layout/extblock.py -rd gds=$@

build/layout/calfe_schematic.spice: spice/calfe.spice $(NETLISTS) scripts/calfe_schematic.tcl
	tclsh scripts/calfe_schematic.tcl $@

doc/figures/calfe_layout.png: build/layout/calfe.gds doc/figures/calfe_layout.py
	klayout -zz -r doc/figures/calfe_layout.py -rd gds=build/layout/calfe.gds -rd png=$@

# front-end mismatch at tt, 50 fixed seeds
calfe-mismatch: netlist
	tclsh scripts/calfe_mismatch.tcl 50

# supply rejection outside CI: the psrr row over 50 fixed seeds at tt, and its 12 samples swept over
# each passband. signoff sim runs three samples at once and exits 1 when a sample misses the row, so
# its status is printed and the figures are judged from the run logs, which must all be there.
PSRR_JOBS ?= 3
.PHONY: psrr-mismatch psrr-passband

psrr-mismatch: build
	signoff sim signoff/cretau.toml psrr --corner tt --samples 50 -j $(PSRR_JOBS) --out build/psrr/mismatch \
		|| echo "psrr-mismatch: signoff sim exited $$?, a sample missed 40 dB or its run failed"
	tclsh scripts/psrr_figures.tcl mismatch build/psrr/mismatch build/psrr/mismatch.md

psrr-passband: build
	signoff sim tests/cases/curves.toml psrr_sweep --corner tt --samples 12 -j $(PSRR_JOBS) --out build/psrr/passband \
		|| echo "psrr-passband: signoff sim exited $$?, a run failed"
	tclsh scripts/psrr_figures.tcl passband build/psrr/passband build/psrr/passband.md

clean:
	rm -rf build

