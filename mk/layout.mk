# ------------------------------------------------------------------------------
# layout.mk  Drawn LO core, its LVS netlist and plot
# ------------------------------------------------------------------------------
MAGIC     ?= magic
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LO_CHILD  := quadgen balun_dac lo_balun quad

.PHONY: layout layout-png extract

layout: build/layout/lo_core.gds build/layout/lo_core.spice

extract: build/layout/lo_core.reduced.spice

# ------------------------------------------------------------------------------
# GDS from the Magic script
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock, so the post step adds it over every
# resistor body and contact head before any check reads the GDS.
build/layout/lo_core.gds: layout/lo_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/lo_core.tcl </dev/null >magic.log 2>&1 || \
	  { tail -20 magic.log; exit 1; }
	@grep -q 'lo_core.tcl done' $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $(@D)/lo_core.raw.gds $@

# ------------------------------------------------------------------------------
# Schematic side for LVS
# ------------------------------------------------------------------------------
# The children's cparasitic instances (XCW*) only stand in for wiring until
# the core is drawn, so they are dropped here and the extraction brings the
# real wire capacitance.
build/layout/lo_core.spice: spice/lo_core.spice $(LO_CHILD:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	{ echo '* lo_core LVS netlist, wire-load estimates removed'; \
	  for f in $(LO_CHILD:%=build/xschem/%.spice); do \
	    grep -v -i '^XCW' $$f; echo; done; \
	  grep -v '^\*' $<; } >$@

# ------------------------------------------------------------------------------
# Extraction for simulation
# ------------------------------------------------------------------------------
# Magic writes every MOS finger as a device of its own, which simulates about
# six times slower than the schematic; the fingers are merged back into one
# device a schematic instance, with their junctions summed.
build/layout/lo_core.reduced.spice: build/layout/lo_core.gds build/layout/lo_core.spice tools/reduce_mos.py
	signoff extract signoff/lo_core.toml lo_core -D extracted=
	$(PYTHON) tools/reduce_mos.py build/extracted/lo_core.spice $@

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
layout-png: doc/lo_core_layout.png

doc/lo_core_layout.png: build/layout/lo_core.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@ --cell lo_core --width 900

# ------------------------------------------------------------------------------
# Sign-off of the drawn core
# ------------------------------------------------------------------------------
.PHONY: signoff-lo-core

signoff-lo-core: layout extract
	signoff run signoff/lo_core.toml
