# ------------------------------------------------------------------------------
# noise.mk  Noise bench known-answer cases
# ------------------------------------------------------------------------------
.PHONY: test-noise

test: test-noise

test-noise:
	@$(PYTHON) tests/cases/noise/run_cases.py --scratch build/noise/cases
