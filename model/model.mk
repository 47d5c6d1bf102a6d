# Real-number model: sweeps that CI cannot afford, and its tests
MODEL_PARAMS ?= model/params/tt.params

.PHONY: model-sweeps model-test

model-sweeps:
	tclsh scripts/model_sweeps.tcl $(MODEL_PARAMS) build/model

model-test:
	tclsh tests/model.test
