# ------------------------------------------------------------------------------
# trim.mk  Production-trim step table, code sweep, picker tests
# ------------------------------------------------------------------------------
# trim-steps and code-sweep run outside CI and rewrite their committed tables:
# benches/trim_steps.slow.txt, which the mismatch bench's picker reads, and
# doc/code_sweep.rst. Each uses four cores at most.
TRIM_BUILD := build/trim

.PHONY: trim-steps code-sweep trim-plot test-trim

test: test-trim

# ------------------------------------------------------------------------------
# Step table, slow corner, both temperature ends
# ------------------------------------------------------------------------------
trim-steps: netlists irr extract
	signoff sim benches/trim_steps.toml trim_steps --corner slow --samples 0 \
	  --at temp=-20,85 --at dac=0,1 -j 4 --out $(TRIM_BUILD)/steps
	$(PYTHON) tools/trim_steps.py table --out benches/trim_steps.slow.txt \
	  $(TRIM_BUILD)/steps/spec/trim_steps/*/

# ------------------------------------------------------------------------------
# LO at the quads over every code, typical
# ------------------------------------------------------------------------------
code-sweep: netlists irr extract
	signoff sim benches/trim_steps.toml code_sweep --corner typical --out $(TRIM_BUILD)/sweep
	$(PYTHON) tools/trim_steps.py sweep-table --out doc/code_sweep.rst \
	  $(TRIM_BUILD)/sweep/spec/code_sweep/typical/

# ------------------------------------------------------------------------------
# Datasheet plot of the 80-sample mismatch run
# ------------------------------------------------------------------------------
TRIM_RUN ?= build/signoff/iroise_quad.sim.mismatch

trim-plot:
	$(PYTHON) tools/datasheet_plots.py --trim-run $(TRIM_RUN) --out doc

# ------------------------------------------------------------------------------
# Picker tests
# ------------------------------------------------------------------------------
test-trim: build/bin/irr
	@$(PYTHON) tests/cases/trim/run_cases.py --scratch $(TRIM_BUILD)/cases
