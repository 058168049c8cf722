# ------------------------------------------------------------------------------
# symbol.mk  Macro symbol against its subcircuit
# ------------------------------------------------------------------------------
.PHONY: test-symbol

test: test-symbol

test-symbol:
	python3 tests/cases/symbol/run_cases.py
