# ------------------------------------------------------------------------------
# logic.mk  Test controller testbenches and OpenROAD flow
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= $(or $(PYTHON_EXE),python3)

LOGIC_MODEL := $(wildcard model/iroise_model_pkg.sv model/iroise_quad_model.sv)
LOGIC_CASE  := tests/cases/model/planted.txt
LOGIC_TEST  := build/logic/test

.PHONY: logic test-logic flow

# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------
# trim_ctrl is compiled first, so that its timescale also covers the packages.
build/logic/trim_ctrl_reset_tb.vvp: rtl/trim_ctrl.sv tb/trim_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/logic/trim_ctrl_tb.vvp: rtl/trim_ctrl.sv rtl/number_text_pkg.sv rtl/irr_pkg.sv $(LOGIC_MODEL) tb/trim_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

logic: build/logic/trim_ctrl_reset_tb.vvp
ifeq ($(words $(LOGIC_MODEL)),2)
logic: build/logic/trim_ctrl_tb.vvp
else
logic:
	@echo "logic: the model sources are missing, so the trim testbench was not compiled"
endif

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# planted.txt has its optimum at codes 3/12 (2.4 GHz) and 12/3 (5.2 GHz),
# which the trim search must find by measurement alone.
test-logic:
	@mkdir -p $(LOGIC_TEST)
	@$(PYTHON) tools/logic_bench.py --params $(LOGIC_CASE) --dir $(LOGIC_TEST) \
	  > $(LOGIC_TEST)/figures.txt || { cat $(LOGIC_TEST)/figures.txt; exit 1; }
	@cat $(LOGIC_TEST)/figures.txt
	@passed=0; failed=0; \
	for expected in "failures = 0" "unknown_outputs = 0"; do \
	  if grep -qxF "$$expected" $(LOGIC_TEST)/figures.txt; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "test-logic: expected $$expected"; fi; \
	done; \
	for expected in "codes_2g4_var = 3" "codes_2g4_bal = 12" "codes_5g2_var = 12" "codes_5g2_bal = 3"; do \
	  if grep -qxF "$$expected" $(LOGIC_TEST)/bench_report.txt; then passed=$$((passed + 1)); \
	  else failed=$$((failed + 1)); echo "test-logic: expected $$expected"; fi; \
	done; \
	echo "test-logic: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
flow:
	bash flow/run.sh
