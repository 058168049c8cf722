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
# Magic writes every MOS finger as a device of its own, which simulates about
# six times slower than the schematic; the fingers are merged back into one
# device a schematic instance, with their junctions summed.
build/layout/%.reduced.spice: build/layout/%.gds build/layout/%.spice signoff/%.toml tools/reduce_mos.py
	signoff extract signoff/$*.toml $* -D extracted=
	$(PYTHON) tools/reduce_mos.py build/extracted/$*.spice $@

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
