# ------------------------------------------------------------------------------
# layout.mk  Drawn cells, their LVS netlists, extractions and plots
# ------------------------------------------------------------------------------
MAGIC     ?= magic
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LO_CHILD  := quadgen balun_dac lo_balun quad

# Every script under layout/ but the shared procedures draws one cell, and
# signoff/CELL.toml signs it off alone.
DRAWN     := $(filter-out draw,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
LEAVES    := $(filter-out lo_core,$(DRAWN))

.PHONY: layout layout-png extract

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

extract: $(DRAWN:%=build/layout/%.reduced.spice)

# ------------------------------------------------------------------------------
# GDS from the Magic scripts
# ------------------------------------------------------------------------------
# Each script runs in a folder of its own, so that parallel runs keep their
# .mag files apart. Magic writes rppd without EXTBlock, so the post step adds
# it over every resistor body and contact head before any check reads the GDS.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout/$*
	rm -f build/layout/$*/*.mag
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 || \
	  { tail -20 magic.log; exit 1; }
	@grep -q '$*.tcl done' build/layout/$*/magic.log || { tail -20 build/layout/$*/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/$*/$*.raw.gds $@

# ------------------------------------------------------------------------------
# Schematic side for LVS
# ------------------------------------------------------------------------------
# The cparasitic instances (XCW*) only stand in for wiring until a cell is
# drawn, so they are dropped here and the extraction brings the real wire
# capacitance.
build/layout/lo_core.spice: spice/lo_core.spice $(LO_CHILD:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	{ echo '* lo_core LVS netlist, wire-load estimates removed'; \
	  for f in $(LO_CHILD:%=build/xschem/%.spice); do \
	    grep -v -i '^XCW' $$f; echo; done; \
	  grep -v '^\*' $<; } >$@

build/layout/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	{ echo '* $* LVS netlist, wire-load estimates removed'; \
	  grep -v -i '^XCW' $<; } >$@

# ------------------------------------------------------------------------------
# Extraction for simulation
# ------------------------------------------------------------------------------
# Magic writes every MOS finger and every resistor segment as a device of its
# own, which simulates several times slower than the schematic. The fingers
# are merged back into one device a schematic instance, with their junctions
# summed, and the segments into the schematic's resistors.
#
# In the leaf cells each floating resistor body is eliminated and couplings
# under 1 fF go to vss, which keeps every net's capacitance. The wiring
# capacitors, not the devices, made the drawn leaf cells dearer to simulate. lo_core keeps its
# capacitors as extracted, because its quadrature rows, the trim model and
# the production trim's step table were measured on them.
KEEP_CAPS := lo_core

build/layout/%.reduced.spice: build/layout/%.gds build/layout/%.spice signoff/%.toml \
                              tools/reduce_mos.py tools/merge_series.py tools/ground_caps.py
	signoff extract signoff/$*.toml $* -D extracted=
	$(PYTHON) tools/reduce_mos.py build/extracted/$*.spice build/extracted/$*.fingers.spice
	$(PYTHON) tools/merge_series.py build/extracted/$*.fingers.spice build/extracted/$*.merged.spice
	$(if $(filter $*,$(KEEP_CAPS)),cp build/extracted/$*.merged.spice $@,\
	  $(PYTHON) tools/ground_caps.py build/extracted/$*.merged.spice vss $@)

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/lo_core_layout.png: build/layout/lo_core.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@ --cell lo_core --width 900

doc/%_layout.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@ --cell $* --width 600

# ------------------------------------------------------------------------------
# Sign-off of the drawn cells
# ------------------------------------------------------------------------------
.PHONY: signoff-cells signoff-lo-core

signoff-cells: layout extract
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

signoff-lo-core: build/layout/lo_core.gds build/layout/lo_core.spice build/layout/lo_core.reduced.spice
	signoff run signoff/lo_core.toml

# ------------------------------------------------------------------------------
# Cases of the series-resistor merge
# ------------------------------------------------------------------------------
.PHONY: test-merge-series

test: test-merge-series

test-merge-series:
	$(PYTHON) tests/cases/merge_series/run_cases.py
