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
.PHONY: all netlists trim-array check-generated test signoff clock osc model logic flow datasheet clean layout layout-png core-minutes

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
build/generated/bt_trim_array.sch: tools/gen_trim_array.py
	@mkdir -p $(@D)
	$(PYTHON) tools/gen_trim_array.py $@

trim-array: build/generated/bt_trim_array.sch
	cp $< xschem/bt_trim_array.sch

# every patch is tried on a copy of the folders that the patches name
check-generated: build/generated/bt_trim_array.sch
	cmp $< xschem/bt_trim_array.sch
	@dirs=$$(sed -n 's|^+++ b/\([^/]*\)/.*|\1|p' tests/faults/*.patch | sort -u); \
	  mkdir -p build/patched && for d in $$dirs; do rm -rf build/patched/$$d; done && cp -r $$dirs build/patched/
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
clock: netlists layout
	signoff sim $(CONFIG) trim --corner tt --samples 0

osc: netlists layout
	signoff sim $(CONFIG) osc --corner tt

model: netlists layout
	signoff sim $(CONFIG) model --corner tt

logic: netlists layout
	signoff sim $(CONFIG) logic

flow:
	signoff sim $(CONFIG) flow

# tables and curves of doc/datasheet.rst from a whole run; RUN names it
RUN_FOLDER ?= build/signoff/bugle_tick
datasheet:
	@test -n "$(RUN)" || { echo "give RUN, the name of the whole run that made $(RUN_FOLDER)"; exit 1; }
	$(PYTHON) tools/datasheet.py $(RUN_FOLDER) "$(RUN)"

signoff: netlists layout
	signoff run $(CONFIG)

# core-minutes of each bench and planted fault of a whole run in RUN_FOLDER
core-minutes:
	$(PYTHON) tools/core_minutes.py $(RUN_FOLDER)

clean:
	rm -rf build
