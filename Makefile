# ---------------------------------------------------------------------------
# Makefile  builds netlists, runs tests and sign-off
# ---------------------------------------------------------------------------
LEAVES  := bt_vtoi bt_trim_array bt_ramp bt_mirror bt_comparator bt_clock_logic
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= python3
CONFIG   = signoff/bugle_tick.toml

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
.PHONY: all netlists trim-array check-generated test signoff clock osc clean layout layout-png

all: netlists

netlists: $(LEAVES:%=build/netlist/%.spice)

# xschem wants its own folder under HOME and fails quietly without it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Generated schematic
# ---------------------------------------------------------------------------
build/generated/bt_trim_array.sch: tools/gen_trim_array.py tools/spice_to_xschem.py
	@mkdir -p $(@D)
	$(PYTHON) tools/gen_trim_array.py build/generated/bt_trim_array.draft.spice
	$(PYTHON) tools/spice_to_xschem.py build/generated/bt_trim_array.draft.spice $@ \
	  --title "trim resistor array and TC device"

trim-array: build/generated/bt_trim_array.sch
	cp $< xschem/bt_trim_array.sch

check-generated: build/generated/bt_trim_array.sch
	cmp $< xschem/bt_trim_array.sch
	@mkdir -p build/patched && rm -rf build/patched/xschem build/patched/layout && cp -r xschem layout build/patched/
	cd build/patched && for p in ../../tests/faults/*.patch; do patch -p1 --dry-run --quiet < $$p || exit 1; done

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
layout: build/gds/bt_core.gds

# magic runs in build/gds, so that its side files stay there; a Tcl error
# leaves no GDS, because the old one is removed first
build/gds/bt_core.gds: layout/bt_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > bt_core.log 2>&1
	@test -s $@ || { tail -n 20 $(@D)/bt_core.log; echo "no $@"; exit 1; }

layout-png: build/gds/bt_core.gds
	$(PYTHON) tools/layout_png.py $< doc/bt_core_layout.png

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: netlists check-generated
	$(PYTHON) -m pytest -q tests

# trims the oscillator at tt, 27 C, 1.8 V and prints code and frequency
clock: netlists
	signoff sim $(CONFIG) trim --corner tt --samples 0

osc: netlists
	signoff sim $(CONFIG) osc --corner tt

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
