PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := rc_detector trigger_latch clamp_driver observe tm_input clamp_unit
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists demo test tm-early plots clean

all: netlists

netlists: $(NETLISTS) $(BUILD)/clamp_channel.inc

# the benches save the drain current of every array device
$(BUILD)/clamp_channel.inc: spice/clamp_array.spice
	@mkdir -p $(@D)
	sed -n 's/^xu\([0-9]*\) .*clamp_unit$$/.save @m.xdut.xarray.xu\1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]/p' $< >$@
	test $$(wc -l <$@) -eq 26

# xschem exits 1 at random when HOME has no .xschem, and when many start at once
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

setup:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# HBM and TLP peaks at the typical corner
demo: setup netlists
	for bench in hbm tlp; do signoff sim signoff/vdd5_clamp.toml $$bench --corner tt || exit 1; done

test: setup netlists
	python3 -m pytest -q tests
	for config in $(RUNS); do signoff run $$config || exit 1; done

# no row uses tm_early, so signoff run leaves it out
tm-early: setup netlists
	for corner in tt ss_cold ff_hot; do signoff sim signoff/vdd5_clamp.toml tm_early --corner $$corner || exit 1; done

# doc/plots/main_curves.png is written here
plots: setup netlists
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	for bench in hbm step; do signoff sim signoff/vdd5_clamp.toml $$bench --corner tt >/dev/null || exit 1; done
	python3 doc/plot_curves.py

clean:
	rm -rf $(BUILD)
