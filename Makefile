# ------------------------------------------------------------------------------
# Makefile  Iroise-Quad build, tests and sign-off
# ------------------------------------------------------------------------------
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS     := quadgen lo_balun balun_dac quad micromixer if_amp bias level_shifter test_bus
SCHEMATIC := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS  := $(SCHEMATIC:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists probes
.DELETE_ON_ERROR:
all: netlists probes irr model

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem $*.sch >/dev/null
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@! grep -H 'IS MISSING' $@ || { rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# npn13G2 probe lists for the Vce figures
# ------------------------------------------------------------------------------
SPICE_LEVELS  := spice/iroise_quad.spice spice/rx_front.spice spice/lo_core.spice spice/inductor.lib

probes: build/probes/macro.save

build/probes/macro.save: benches/macro.inc tools/npn_probes.py $(SPICE_LEVELS) $(NETLISTS)
	@mkdir -p build/probes
	python3 tools/npn_probes.py --flat lo_core $< xdut build/probes/macro $(SPICE_LEVELS) $(NETLISTS)

include $(wildcard mk/*.mk)

# ------------------------------------------------------------------------------
# Whole-macro run, tests and sign-off
# ------------------------------------------------------------------------------
.PHONY: run check signoff

run: netlists probes irr model extract
	signoff sim signoff/iroise_quad.toml chip --corner typical

signoff: netlists probes irr model layout extract
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/iroise_quad.toml

check: all test signoff
