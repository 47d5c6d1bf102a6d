# Calibration controller: RTL image for d_cosim, tests, flow
CTRL_RTL := rtl/cretau_ctrl.sv rtl/cretau_codes.svh
CTRL_COSIM := build/rtl/cretau_ctrl_cosim.vvp

.PHONY: rtl ctrl-test ctrl-cosim ctrl-flow

rtl: $(CTRL_COSIM)

$(CTRL_COSIM): rtl/cretau_ctrl_cosim.sv $(CTRL_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -s cretau_ctrl_cosim -o $@ rtl/cretau_ctrl_cosim.sv rtl/cretau_ctrl.sv

ctrl-test:
	tclsh tests/ctrl/ctrl_bench.test
	tclsh tests/ctrl/ctrl_reset.test
	tclsh tests/ctrl/ctrl_flow.test
	tclsh tests/ctrl/icarus.test

ctrl-cosim: $(CTRL_COSIM)
	@mkdir -p build/work/ctrl
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/work/ctrl/
	cd build/work/ctrl && ngspice -b ../../../benches/hand/ctrl_cosim_demo.sp

ctrl-flow:
	tclsh benches/ctrl_flow.tcl
