# ------------------------------------------------------------------------------
# irr.mk  Image-rejection measurement build and tests
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= $(or $(PYTHON_EXE),python3)

IRR_CASES := tests/cases/irr

.PHONY: irr test test-irr test-compression

# ------------------------------------------------------------------------------
# Command-line build
# ------------------------------------------------------------------------------
irr: build/bin/irr

build/irr/irr.vvp: rtl/number_text_pkg.sv rtl/irr_pkg.sv tools/irr_main.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/bin/irr: tools/irr.sh build/irr/irr.vvp
	@mkdir -p $(@D)
	cp $< $@
	chmod +x $@

build/irr/irr_pkg_tb.vvp: rtl/irr_pkg.sv tb/irr_pkg_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: test-irr test-compression test-model test-logic

test-irr: build/bin/irr build/irr/irr_pkg_tb.vvp
	@$(PYTHON) $(IRR_CASES)/run_cases.py --irr build/bin/irr \
	  --testbench build/irr/irr_pkg_tb.vvp --vvp $(VVP) --scratch build/irr/cases

test-compression: build/bin/irr
	@$(PYTHON) tests/cases/compression/run_cases.py --scratch build/compression/cases
