CELLS := master ota fbnet pdctl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ota fbnet master pdctl
GDS := $(LAYOUTS:%=build/layout/%.gds)
CONFIG := signoff/bias_driver.toml

.PHONY: all netlists layout macro place-check layout-plots main test pytest signoff datasheet crossings model model-params model-record clean

all: netlists layout macro

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# each script draws its block in the current folder and writes NAME.gds there
layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# the macro: the drawn blocks placed and wired by layout/bias_driver.tcl, which also writes the
# LEF abstract; its LVS netlist is the top level over the blocks' netlists
macro: build/layout/bias_driver.gds build/layout/bias_driver.lef build/macro/bias_driver.spice

build/layout/bias_driver.gds: $(GDS)

build/layout/bias_driver.lef: build/layout/bias_driver.gds
	@test -s $@ || { echo "layout/bias_driver.tcl wrote no $@"; exit 1; }

build/macro/bias_driver.spice: $(NETLISTS) spice/bias_driver.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

# the macro's LEF in a small floorplan with the flow's stock sky130hd grid, routed to IO pins;
# prints only the check's figures, and keeps OpenROAD's log in PLACE_DIR
PLACE_DIR ?= build/place_check
place-check:
	@mkdir -p $(PLACE_DIR)
	@PLACE_DIR=$(PLACE_DIR) openroad -no_init -exit layout/place_check.tcl > $(PLACE_DIR)/openroad.log 2>&1 \
	    || { tail -5 $(PLACE_DIR)/openroad.log; exit 1; }
	@cat $(PLACE_DIR)/figures.txt

# layout pictures for the README; needs KLayout's Python module in $PYTHON_EXE
layout-plots: layout macro
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUTS) bias_driver

# the whole circuit at tt alone, a quick look while designing
main: netlists layout
	signoff sim $(CONFIG) main --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration runs whole, and any that fails fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists layout macro
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# every bench once at each crossing of the specification's ranges, without mismatch, and the
# saturation margins of the schematic at those and the sign-off corners; outside CI
CROSSINGS := ff_lowv_hot,ss_lowv_hot,ss_cold_plow,ff_hot_phigh,sf_cold,fs_cold,sf_hot,fs_hot,sf_lowv_hot,fs_lowv_hot
CROSSING_BENCHES := stability noise kickback kickback_1pc wake supply main late_ref ref_ramp ref_return ref_break psrr supply_step
crossings: netlists layout
	@mkdir -p build/crossings
	signoff sim crossings/bias_driver.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/benches > build/crossings/benches.log
	signoff sim crossings/bias_driver.toml saturation --corner tt,ss_cold,ff_hot,$(CROSSINGS) --schematic \
	    --out build/crossings/saturation > build/crossings/saturation.log
	signoff sim crossings/bias_driver.toml ds_wake --corner $(CROSSINGS) --samples 0 --at cload=10p \
	    --out build/crossings/wake > build/crossings/wake.log
	signoff sim crossings/ota.toml follower --corner $(CROSSINGS) --out build/crossings/ota > build/crossings/ota.log
	signoff sim crossings/fbnet.toml network --corner $(CROSSINGS) --out build/crossings/fbnet > build/crossings/fbnet.log
	python3 crossings/table.py build/crossings/benches build/crossings/saturation build/crossings/wake Crossings \
	    build/crossings/ota build/crossings/fbnet > build/crossings/table.rst
	@grep -h '^row' build/crossings/benches.log build/crossings/ota.log build/crossings/fbnet.log

# datasheet plots in doc/plots/ and their figures in build/datasheet/figures.txt, with ota and
# fbnet extracted; outside CI. The runs marked - hold rows that signoff/pending lists as out of
# reach, so signoff sim exits 1 there; doc/datasheet.py stops on any run that printed no figure.
DATASHEET := datasheet/bias_driver.toml
DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_LOADS := 10p,22p,47p,100p,150p,220p,300p
DATASHEET_SIM := signoff sim $(DATASHEET) --corner $(DATASHEET_CORNERS) --samples 0 -j 3
datasheet: netlists layout
	python3 -m pip install -q matplotlib numpy
	$(DATASHEET_SIM) ds_kickback --at cload=$(DATASHEET_LOADS) --out $(DATASHEET_RUNS)/kickback
	-$(DATASHEET_SIM) stability zout noise --at cload=$(DATASHEET_LOADS) --out $(DATASHEET_RUNS)/stability
	-$(DATASHEET_SIM) kickback_1pc --at cload=10p --out $(DATASHEET_RUNS)/kick_1pc
	-$(DATASHEET_SIM) noise ds_noise_wide psrr ds_wake --at cload=10p,100p --out $(DATASHEET_RUNS)/loads
	$(DATASHEET_SIM) supply ds_powerdown ds_power_up ds_cell_delay --out $(DATASHEET_RUNS)/supply
	$(DATASHEET_SIM) ref_ramp ref_return --at tail=700u --out $(DATASHEET_RUNS)/reference
	signoff sim $(DATASHEET) accuracy --corner tt --samples 50 -j 3 --out $(DATASHEET_RUNS)/accuracy
	python3 doc/datasheet.py $(DATASHEET_RUNS)

# the real-number model alone in Icarus at tt, from the committed parameters; needs no kit
MODEL_RUN := build/model/tt
MODEL_SOURCES := $(abspath model)
MODEL_TB = cd $(MODEL_RUN) && iverilog -g2012 -I . -I $(MODEL_SOURCES) -o $(1).vvp \
    $(MODEL_SOURCES)/bias_driver.sv $(MODEL_SOURCES)/$(1).sv && vvp -n $(1).vvp
model:
	@mkdir -p $(MODEL_RUN)
	cp model/params_tt.svh $(MODEL_RUN)/bias_driver_params.svh
	cp model/kick_period_tt.txt $(MODEL_RUN)/kick_period.txt
	$(call MODEL_TB,tb_kickback)
	$(call MODEL_TB,tb_wake)
	$(call MODEL_TB,tb_pd_pulse)

# renews the committed parameters from the model bench at tt, on the extracted blocks
MODEL_BENCH_RUN := build/model/params/spec/model/tt_cload_10p
model-params: netlists layout
	signoff sim $(CONFIG) model --corner tt --out build/model/params
	{ echo "// Copied by make model-params from the run of: signoff sim $(CONFIG) model --corner tt"; \
	  cat $(MODEL_BENCH_RUN)/bias_driver_params.svh; } > model/params_tt.svh
	{ echo "# Copied by make model-params from the run of: signoff sim $(CONFIG) model --corner tt"; \
	  cat $(MODEL_BENCH_RUN)/kick_period.txt; } > model/kick_period_tt.txt

# the long record: 1 ms of the delay line at 100 MHz on the model, its ripple and spectrum
model-record: model
	python3 -m pip install -q matplotlib numpy
	$(call MODEL_TB,tb_long)
	python3 model/record.py $(MODEL_RUN) doc/plots/long_record.png \
	    "make model-record, model/params_tt.svh" | tee build/model/record.txt

clean:
	rm -rf build
