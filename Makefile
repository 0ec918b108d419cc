CELLS := master ota fbnet pdctl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(CELLS:%=build/sch/%.sch)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ota fbnet
GDS := $(LAYOUTS:%=build/layout/%.gds)
CONFIG := signoff/bias_driver.toml

.PHONY: all netlists schematics layout main test pytest signoff plots clean

all: main

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# fresh copies from the generators, which sign-off compares with the committed ones
schematics: $(SCHEMATICS)

build/sch/%.sch: xschem/%.py
	@mkdir -p $(dir $@)
	python3 $< $@

# each script draws its block in the current folder and writes NAME.gds there
layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

main: netlists
	signoff sim $(CONFIG) main --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists schematics
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# datasheet plots; needs matplotlib
plots: netlists
	signoff sim $(CONFIG) stability wake --corner tt --out build/plots
	python3 doc/plots.py

clean:
	rm -rf build
