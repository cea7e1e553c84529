# gmc_bpf build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := nauta_ota nauta_ota_scaled input_coupler opamp rail_driver divider soft_start trim_ladder offset_generator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/gmc_bpf.toml
# every sign-off configuration: the drawn leaves and the core first, then the whole filter as
# signed off (drawn blocks extracted) and as its schematic
CONFIGS := input_coupler divider trim_ladder offset_generator gmc_resonator gmc_bpf gmc_bpf_schematic
CROSSINGS := benches/crossings.toml
FLOW_CONFIG := flow/qtrim/config.mk
FLOW_RESULTS := build/flow/results/sky130hd/qtrim/base
CURVES := benches/curves.toml
CURVE_RUNS := build/signoff/curves

.PHONY: all netlists logic layout layout-plot flow flow-plot test signoff check drift crossings leaf-crossings mismatch curves guide plots model-records results clean

all: netlists logic layout

netlists: $(NETLISTS) build/lvs/gmc_resonator.spice

# xschem exits 0 on some failures, so the netlist itself is checked
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; exit 1; }

# LVS netlist of the drawn core: its schematic without the estimated wire loads, which the
# layout draws as wiring
build/lvs/gmc_resonator.spice: spice/gmc_resonator.spice
	@mkdir -p build/lvs
	grep -v '^Cwire_' $< > $@
	@grep -q '^xota_a1 ' $@ || { echo "no core devices in $@"; exit 1; }

logic: build/qtrim.vvp

# drawn blocks, each rebuilt from scratch on every run from layout/NAME.tcl, with Magic's
# output in build/layout/NAME.log
LAYOUTS := gmc_resonator input_coupler divider trim_ladder offset_generator

layout:
	rm -rf build/layout
	@mkdir -p build/layout
	@for block in $(LAYOUTS); do \
		log=build/layout/$$block.log; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$block.tcl \
			> $$log 2>&1 || { tail -n 30 $$log; echo "magic failed on layout/$$block.tcl"; exit 1; }; \
		test -s build/layout/$$block.gds || { tail -n 30 $$log; echo "no GDS written for $$block"; exit 1; }; \
		grep '^layout:' $$log; \
	done

# layout figures for the datasheet, the leaves at a smaller width
LEAF_PLOTS := input_coupler divider trim_ladder offset_generator

layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/gmc_resonator.gds -rd png=doc/figures/gmc_resonator_layout.png
	@for block in $(LEAF_PLOTS); do \
		klayout -zz -r layout/plot_layout.py -rd gds=build/layout/$$block.gds \
			-rd png=doc/figures/$${block}_layout.png -rd width=500 || exit 1; \
	done

# qtrim through the stock OpenROAD flow, rebuilt from scratch, with the flow's output in build/flow.log
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf build/flow
	@mkdir -p build/flow
	cd build/flow && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(FLOW_CONFIG) \
		> ../flow.log 2>&1 || { tail -n 30 ../flow.log; exit 1; }
	@test -s $(FLOW_RESULTS)/6_final.gds || { tail -n 30 build/flow.log; echo "no GDS written"; exit 1; }

# layout figure of the routed trim logic
flow-plot: flow
	klayout -zz -r layout/plot_layout.py -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=doc/figures/qtrim_layout.png -rd width=700

build/qtrim.vvp: rtl/qtrim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

# run every configuration even when one fails, then fail
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

check: test signoff

# trim at 27 C and 3.3 V, then Q and gain at both ends of the temperature range
drift: all
	signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --samples 0 \
		--out build/signoff/drift

# each block's shortest bench where the ranges cross, then the process skews, outside CI; both
# runs go ahead even when one misses a row, and the target fails after them
crossings: all
	@status=0; \
	signoff sim $(CROSSINGS) tuning stability startup trim --samples 0 -j 3 --out build/signoff/crossings \
		--corner ff_cold,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives,fs_hot_high_passives || status=1; \
	signoff sim $(CROSSINGS) tuning trim im3 stability startup --samples 0 -j 3 --out build/signoff/crossings_skew \
		--corner sf_cold,sf_hot,fs_cold,fs_hot,sf_typical,fs_typical || status=1; \
	exit $$status

# each drawn block's own bench at the process skews, outside CI
LEAF_SKEWS := sf_cold,sf_hot,sf_typical,fs_cold,fs_hot,fs_typical
LEAF_BENCHES := input_coupler:coupler divider:divider trim_ladder:ladder offset_generator:generator gmc_resonator:core

leaf-crossings: all
	@for pair in $(LEAF_BENCHES); do \
		block=$${pair%%:*}; bench=$${pair##*:}; \
		signoff sim benches/$${block}_crossings.toml $$bench --corner $(LEAF_SKEWS) --samples 0 -j 2 \
			--out build/signoff/leaf_crossings/$$block || exit 1; \
	done

# trim of 100 mismatch samples at tt, outside CI
mismatch: all
	signoff sim $(CONFIG) trim --corner tt --samples 100 --out build/signoff/mismatch

# model bench at three temperatures of each process and 10 mismatch samples at tt, the im3 and
# noise benches that the records compare with, then the model's long records; a failed model run
# is listed in the records, so make goes on past it
MODEL_RUNS := build/signoff/model_records
RECORDS := benches/records.toml

model-records: all
	-signoff sim $(RECORDS) model_grid -j 4 --corner tt,ss_cold,ff_hot --at temp=-20,27,85 --samples 0 \
		--out $(MODEL_RUNS)/temperature
	-signoff sim $(RECORDS) model_grid -j 4 --corner tt --samples 10 --out $(MODEL_RUNS)/mismatch
	signoff sim $(CONFIG) im3 noise -j 4 --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out $(MODEL_RUNS)/benches
	$(PYTHON) model/records.py $(MODEL_RUNS) $(MODEL_RUNS)/benches/spec/values.csv doc/model_records.md


# datasheet curves, outside CI, each bench in its own folder because signoff sim empties its --out
curves: all
	signoff sim $(CURVES) law --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out $(CURVE_RUNS)/law
	signoff sim $(CURVES) codes --corner tt --samples 0 --out $(CURVE_RUNS)/codes
	signoff sim $(CURVES) spectrum --corner tt --samples 0 --out $(CURVE_RUNS)/spectrum
	signoff sim $(CURVES) tones --corner tt --samples 0 --out $(CURVE_RUNS)/tones

# datasheet's pins, supplies, thresholds, droops, rail impedance and code-load settling at the four
# corners, outside CI, each bench in its own folder; every bench runs even when one misses a row
GUIDE := benches/guide.toml
GUIDE_RUNS := build/signoff/guide
SIGNOFF_CORNERS := tt,ss_cold,ss_hot,ff_hot,fs_hot

guide: all
	@status=0; \
	for bench in pins code_settling supplies; do \
		signoff sim $(GUIDE) $$bench --corner $(SIGNOFF_CORNERS) --samples 0 -j 2 --out $(GUIDE_RUNS)/$$bench || status=1; \
	done; \
	for bench in brownout startup stability; do \
		signoff sim $(CONFIG) $$bench --corner $(SIGNOFF_CORNERS) --samples 0 -j 2 --out $(GUIDE_RUNS)/$$bench || status=1; \
	done; \
	exit $$status

# datasheet figures: the response from the tuning and trim benches at tt, the rest from make curves
plots: all
	signoff sim $(CONFIG) tuning --corner tt
	signoff sim $(CONFIG) trim --corner tt --samples 0
	$(PYTHON) doc/figures/plot_response.py
	$(PYTHON) doc/figures/plot_curves.py

# README results table from the sign-off runs of make check
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
