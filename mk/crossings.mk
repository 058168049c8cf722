# ------------------------------------------------------------------------------
# crossings.mk  Block benches at the process and supply crossings
# ------------------------------------------------------------------------------
# Outside CI. Each run's summary lands in build/crossings/BENCH.CORNER.txt and
# its full log in BENCH.CORNER.log, and doc/crossings.rst tabulates them.
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_bcs_passives fast_wcs_passives
CROSSING_BENCHES := if_loop test_bus lo_path startup mismatch chip
CROSSING_RUNS    := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),build/crossings/$(b).$(c).txt))

.PHONY: crossings

crossings: netlists probes irr $(CROSSING_RUNS)

# a bench shares one run folder over its corners, so its corners run in turn
build/crossings/%.txt: benches/crossings.toml signoff/iroise_quad.toml
	@mkdir -p $(@D)
	flock build/crossings/.$(firstword $(subst ., ,$*)).lock \
	  signoff sim benches/crossings.toml $(firstword $(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) $(if $(filter mismatch.%,$*),--samples 0) > $@.tmp
	cat build/signoff/crossings.sim.$(firstword $(subst ., ,$*))/spec/$(firstword $(subst ., ,$*))/*/run.log > $(@:.txt=.log)
	mv $@.tmp $@
