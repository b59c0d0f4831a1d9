PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := rc_detector trigger_latch hold_timer clamp_driver observe tm_input tm_pad clamp_unit
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SUBCELLS := tm_input trigger_latch observe rc_detector hold_timer clamp_driver

# PDK CHECK
# A wrong PDK_ROOT stops make before the first recipe, since the tools would
# otherwise fail later with messages that do not name it.
PDK_FREE_GOALS := setup datasheet clean
ifneq ($(filter-out $(PDK_FREE_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT is '$(PDK_ROOT)', and '$(PDK_ROOT)/sky130A' does not exist. Set PDK_ROOT to the folder that holds sky130A)
endif
endif

# PYTHON
# Debian's python3 is externally managed, so the packages go into a virtual
# environment. It sees the system's site packages, which hold numpy and the
# KLayout module. signoff starts the bench scripts as python3, so the
# environment's bin comes first on PATH for every recipe.
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup netlists layout demo test printed tm-early crossings plots model maps datasheet clean

all: netlists layout

netlists: $(NETLISTS) $(BUILD)/spice/trigger_core.spice $(BUILD)/spice/trigger_core_wired.spice \
	$(BUILD)/spice/clamp_array.spice $(BUILD)/spice/clamp_array_wired.spice $(BUILD)/spice/tm_clamp.spice \
	$(BUILD)/spice/vdd5_clamp_macro.spice

# xschem exits 1 at random when HOME has no .xschem, and when many start at once
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# CORE NETLISTS
# The LVS view leaves out the estimated wire loads; the wired view keeps
# them for schematic runs.
$(BUILD)/spice/trigger_core.spice: spice/trigger_core.spice $(NETLISTS)
	@mkdir -p $(@D)
	cat $(NETLISTS) >$@
	sed '/^xwires /d' $< >>$@

$(BUILD)/spice/trigger_core_wired.spice: spice/trigger_core.spice spice/trigger_core_wires.spice $(NETLISTS)
	@mkdir -p $(@D)
	cat $(NETLISTS) spice/trigger_core.spice spice/trigger_core_wires.spice >$@

# ARRAY NETLISTS
# The LVS view puts every unit on the ports and leaves out the estimated
# feeds, buses and gate line; the wired view keeps them for core_delay, where
# the array stays schematic.
$(BUILD)/spice/clamp_array.spice: spice/clamp_array.spice $(BUILD)/xschem/clamp_unit.spice
	@mkdir -p $(@D)
	cat $(BUILD)/xschem/clamp_unit.spice >$@
	sed -e '/^xwires /,/ clamp_array_wires$$/d' \
	  -e 's/^\(xu[0-9]*\) d[0-9]* g[0-9]* s[0-9]* clamp_unit$$/\1 VDD5 GATE VSS clamp_unit/' $< >>$@
	test $$(grep -c '^xu[0-9]* VDD5 GATE VSS clamp_unit$$' $@) -eq 26
	! grep -q 'clamp_array_wires\|^+ [dgs][0-9]' $@

$(BUILD)/spice/clamp_array_wired.spice: spice/clamp_array.spice spice/clamp_array_wires.spice $(BUILD)/xschem/clamp_unit.spice
	@mkdir -p $(@D)
	cat $(BUILD)/xschem/clamp_unit.spice >$@
	cat $< spice/clamp_array_wires.spice >>$@

$(BUILD)/spice/tm_clamp.spice: spice/tm_clamp.spice $(BUILD)/xschem/clamp_unit.spice
	@mkdir -p $(@D)
	cat $(BUILD)/xschem/clamp_unit.spice $< >$@

# MACRO NETLIST
# every level of the IP without wire loads or the arrays' lumped buses, for
# the macro's LVS
MACRO_LEVELS := spice/trigger_core.spice spice/tm_clamp.spice spice/tm_protect.spice spice/vdd5_clamp.spice

$(BUILD)/spice/vdd5_clamp_macro.spice: $(NETLISTS) $(MACRO_LEVELS) $(BUILD)/spice/clamp_array.spice
	@mkdir -p $(@D)
	cat $(NETLISTS) >$@
	sed '/^xwires /d' spice/trigger_core.spice >>$@
	sed -n '/^\.subckt clamp_array /,/^\.ends clamp_array/p' $(BUILD)/spice/clamp_array.spice >>$@
	cat spice/tm_clamp.spice >>$@
	sed -e '/^xbus /d' -e 's/^xclamp tm_array vss_array /xclamp TM VSS /' \
	  -e 's/^xarray vdd5_array vss_array /xarray VDD5 VSS /' spice/tm_protect.spice spice/vdd5_clamp.spice >>$@
	! grep -q 'vdd5_array\|vss_array\|tm_array' $@

# LAYOUT
# Magic can end a failed batch script with status 0, so each rule checks
# that its GDS was written.
layout: $(BUILD)/layout/vdd5_clamp.gds $(BUILD)/clamp_channel.inc

# ARRAY CURRENTS
# Magic numbers the arrays' devices on each extraction, so the benches' saves
# and the script that sums them after each run are written from the
# extracted arrays, as the IP's configuration extracts them.
ARRAYS := clamp_array tm_clamp

$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/spice/%.spice signoff/vdd5_clamp.toml signoff/views/drawn_blocks.toml
	rm -f $@
	signoff extract signoff/vdd5_clamp.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

$(BUILD)/clamp_channel.inc $(BUILD)/array_sums.sp &: $(ARRAYS:%=$(BUILD)/extracted/%.spice) benches/array_probes.py
	python3 benches/array_probes.py $(BUILD)/clamp_channel.inc $(BUILD)/array_sums.sp $(ARRAYS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/layout/trigger_latch.gds $(BUILD)/layout/observe.gds: layout/inv1.tcl
$(BUILD)/layout/tm_clamp.gds: layout/clamp_array.tcl
# the scripts that source the drawing helpers
$(patsubst %,$(BUILD)/layout/%.gds,rc_detector hold_timer clamp_driver tm_input trigger_core clamp_array tm_clamp tm_pad vdd5_clamp): \
		layout/draw.tcl

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS for $*, see $(@D)/$*.log"; exit 1; }

$(BUILD)/layout/trigger_core.gds: $(SUBCELLS:%=$(BUILD)/layout/%.gds)

# The macro script also writes the LEF.
$(BUILD)/layout/vdd5_clamp.gds: $(patsubst %,$(BUILD)/layout/%.gds,trigger_core clamp_array tm_clamp tm_pad)
$(BUILD)/layout/vdd5_clamp.lef: $(BUILD)/layout/vdd5_clamp.gds

setup: $(VENV)/requirements.txt

$(PYTHON):
	@python3 -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "Python 3.11 or later is needed, $$(command -v python3) is $$(python3 -V)"; exit 1; }
	python3 -m venv --system-site-packages $(VENV)

$(VENV)/requirements.txt: requirements.txt | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r $<
	cp $< $@

# HBM and TLP peaks at the typical corner
demo: setup netlists layout
	for bench in hbm tlp; do signoff sim signoff/vdd5_clamp.toml $$bench --corner tt || exit 1; done

# The rules between diffusion and HVI that the sign-off's DRC decks do not
# run (diff/tap.21 and diff/tap.23), on each cell that a configuration draws.
HVI_CELLS := trigger_core clamp_array vdd5_clamp

test: setup netlists layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/hvi_rules.py $(HVI_CELLS:%=$(BUILD)/layout/%.gds)
	for config in $(RUNS); do \
	  signoff run $$config || { echo "failed: signoff run $$config"; exit 1; }; \
	  echo "done: signoff run $$config"; \
	done

# Benches with figures and no row: the decision of latch and driver on a
# powered rail, and the 1.5 V step and train. Each run prints its line, and
# the README records them.
PRINTED := decision glitch15

printed: setup netlists layout
	for bench in $(PRINTED); do for corner in tt ss_cold ff_hot; do echo $$bench $$corner; done; done | \
	  xargs -n 2 -P 6 sh -c 'out=$$(signoff sim signoff/vdd5_clamp.toml $$0 --corner $$1 --out $(BUILD)/printed/$$0/$$1 2>&1) && \
	    echo "$$out" | grep "^$$0 $$1:" || { echo "$$out"; echo "printed: $$0 $$1 failed"; exit 1; }'

# no row uses tm_early, so signoff run leaves it out
tm-early: setup netlists layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/vdd5_clamp.toml tm_early --corner $$corner || { echo "tm-early: $$corner failed"; exit 1; }; \
	  echo "tm-early: $$corner ok"; \
	done

# The configuration lies outside signoff/, so CI leaves these runs out. A
# failed run fails the target once all the others have finished.
CROSSING_CORNERS := ss_cold_rc_low ff_hot_4v5_rc_high tt_rc_high tt_rc_low
CROSSING_BENCHES := hbm tlp glitch step tm fast_ramp obs_unpowered idle power_cycle

crossings: setup netlists
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -n 2 -P 4 sh -c 'if signoff sim crossings/vdd5_clamp_crossings.toml $$0 --corner $$1 --out $(BUILD)/crossings/$$0/$$1; \
	    then echo "crossings: $$0 $$1 ok"; else echo "crossings: $$0 $$1 failed"; exit 1; fi'

# doc/plots/main_curves.png and trigger_core_layout.png are written here
PYTHON_EXE ?= python3

plots: setup netlists layout
	for bench in hbm step; do signoff sim signoff/vdd5_clamp.toml $$bench --corner tt >/dev/null || exit 1; done
	$(PYTHON) doc/plot_curves.py
	$(PYTHON_EXE) doc/plot_layout.py

# MODEL
# The model bench at each corner leaves its fitted parameters in its run
# folder, where the maps read them beside the transistor points.
MODEL_CORNERS := tt ss_cold ff_hot

model: setup netlists layout
	for corner in $(MODEL_CORNERS); do echo $$corner; done | \
	  xargs -n 1 -P 3 sh -c 'if signoff sim signoff/vdd5_clamp.toml model --corner $$0 --out $(BUILD)/model/$$0; \
	    then echo "model: $$0 ok"; else echo "model: $$0 failed"; exit 1; fi'

maps: model
	$(PYTHON) model/maps.py

# the results table, from the values of the last signoff run (make test)
datasheet: setup
	$(PYTHON) doc/datasheet_table.py

# longer transistor sweeps, results and plots committed in doc/
include sweeps/transistor_sweeps.mk sweeps/false_trigger.mk

clean:
	rm -rf $(BUILD)
