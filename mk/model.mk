# ------------------------------------------------------------------------------
# model.mk  Real-number model, trim search and their tests
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= $(or $(PYTHON_EXE),python3)

MODEL_PKG   := rtl/number_text_pkg.sv rtl/irr_pkg.sv model/iroise_model_pkg.sv
MODEL_CASES := tests/cases/model

.PHONY: model test-model

# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
model: build/model/trim_search.vvp

build/model/trim_search.vvp: $(MODEL_PKG) model/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
build/model/quad_law_probe.vvp: $(MODEL_PKG) $(MODEL_CASES)/quad_law_probe.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# The packages carry no time unit, unlike the model and its bench.
build/model/quad_model_tb.vvp: $(MODEL_PKG) model/iroise_quad_model.sv $(MODEL_CASES)/quad_model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

test-model: build/model/trim_search.vvp build/model/quad_law_probe.vvp build/model/quad_model_tb.vvp
	@$(PYTHON) $(MODEL_CASES)/run_cases.py --vvp $(VVP) --trim-search build/model/trim_search.vvp \
	  --probe build/model/quad_law_probe.vvp --testbench build/model/quad_model_tb.vvp \
	  --scratch build/model/cases
