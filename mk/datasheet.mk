# ------------------------------------------------------------------------------
# datasheet.mk  Model sweeps, transistor check and datasheet plots
# ------------------------------------------------------------------------------
# Outside CI. model-sweep fits the model with its LO-frequency runs at each
# corner (results in build/model/CORNER/ and build/datasheet/), trim-check
# runs the macro at the LO power where the model's rejection after trim is
# lowest, at the corner where it is lowest (slow), and datasheet-plots draws
# the PNG plots under doc/ from those results.
MODEL_CORNERS := typical slow fast
CHECK_CORNER  := slow

.PHONY: model-sweep trim-check datasheet-plots

model-sweep: netlists irr model extract $(MODEL_CORNERS:%=build/datasheet/model_sweep.%.txt)

trim-check: netlists irr model extract build/datasheet/trim_check.$(CHECK_CORNER).txt

# a bench shares one run folder over its corners, so its corners run in turn
build/datasheet/%.txt: benches/model.toml signoff/iroise_quad.toml
	@mkdir -p $(@D)
	flock build/datasheet/.$(firstword $(subst ., ,$*)).lock \
	  signoff sim benches/model.toml $(firstword $(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) > $@.tmp
	mv $@.tmp $@

datasheet-plots:
	python3 tools/datasheet_plots.py --model build/model --out doc
