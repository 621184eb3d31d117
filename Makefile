# Jamgm build: leaf netlists from xschem, sequencer synthesis, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON := $(CURDIR)/.venv/bin/python
export PDK_ROOT
# the posts that signoff runs call python3, which must be the one with numpy and scipy
export PATH := $(CURDIR)/.venv/bin:$(PATH)
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)
CELLS := jamgm_gm jamgm_ptcbvg jamgm_cmfb jamgm_ref jamgm_buf jamgm_hold
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist venv test characterise clean layout layout-rules plots datasheet-temperature datasheet-plots flow model model-records

all: venv netlist synth layout model

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1
	test -s $@

build/netlist/jamgm_ptcbvg.spice: xschem/jamgm_ptcbvg.sch xschem/jamgm_ptcbvg.sym tools/sym_params.py
	mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/jamgm_ptcbvg.log 2>&1
	test -s $@
	$(PYTHON) tools/sym_params.py xschem/jamgm_ptcbvg.sym $@

model: build/model/jamgm_filter.osdi

build/model/jamgm_filter.osdi: model/jamgm_filter.va
	mkdir -p build/model
	openvaf $< -o $@

# Long linearity records of the model, not in CI. Each corner's parameters come from its model bench run,
# and a corner whose bench fails leaves failed rows in the CSV rather than none.
MODEL_RUNS := build/model_runs
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

model-records: all
	rm -rf $(MODEL_RUNS)
	mkdir -p $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
		rm -f build/signoff/jamgm.sim.model/spec/model/$$corner/jamgm_filter.model; \
		signoff sim signoff/jamgm.toml model --corner $$corner --samples 0 > $(MODEL_RUNS)/model_$$corner.log 2>&1; \
		cp -r build/signoff/jamgm.sim.model/spec/model/$$corner $(MODEL_RUNS)/bench_$$corner; \
		cp build/signoff/jamgm.sim.model/spec/model/$$corner/jamgm_filter.model $(MODEL_RUNS)/jamgm_filter_$$corner.model; \
		OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/model_records.py --corner $$corner \
			--params $(MODEL_RUNS)/jamgm_filter_$$corner.model --out $(MODEL_RUNS) > $(MODEL_RUNS)/records_$$corner.log 2>&1; \
	done
	cat $(MODEL_RUNS)/records_*.log

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

DRAWN := jamgm_gm jamgm_ptcbvg_a jamgm_ptcbvg_b
GDS := $(DRAWN:%=build/gds/%.gds)

PTCBVG_VIEWS := build/netlist/jamgm_ptcbvg_drawn.spice build/netlist/jamgm_ptcbvg_widths.spice

layout: $(GDS) $(PTCBVG_VIEWS)

build/gds/jamgm_gm.gds: layout/jamgm_gm.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/jamgm_gm.py

# the two bias generators at the widths in their wrappers (a for vt2, b for vt3), and their schematics
build/gds/jamgm_ptcbvg_%.gds: layout/jamgm_ptcbvg.py layout/ptcbvg_variants.py sizing/schematic.py \
		build/netlist/jamgm_ptcbvg.spice spice/jamgm_ptcbvg_a.spice spice/jamgm_ptcbvg_b.spice
	mkdir -p build/gds
	$(KLAYOUT) -rd variant=$* -r layout/jamgm_ptcbvg.py

build/netlist/jamgm_ptcbvg_widths.spice: layout/ptcbvg_variants.py spice/jamgm_ptcbvg_a.spice spice/jamgm_ptcbvg_b.spice
	mkdir -p build/netlist
	$(PYTHON) layout/ptcbvg_variants.py $@

# LVS schematic of the drawn generator: its wire loads go, because the extraction carries the wiring
build/netlist/jamgm_ptcbvg_drawn.spice: build/netlist/jamgm_ptcbvg.spice
	sed '/ cparasitic /d' $< > $@

# LU.b and the space beside wide metal, measured by our own script
layout-rules: $(GDS)
	$(PYTHON) -m tools.layout_rules $(GDS)

# committed pictures, remade by hand after a layout change
plots: doc/jamgm_gm_layout.png doc/jamgm_ptcbvg_layout.png doc/jamgm_seq_layout.png

# Datasheet curves, from the last signoff run of jamgm.toml (build/signoff/jamgm), the cutoff over
# temperature at the three MOS corners, and the model's THD record; remade by hand and committed
DATASHEET := build/datasheet
DATASHEET_RUN ?= signoff run signoff/jamgm.toml

datasheet-temperature: all
	rm -rf $(DATASHEET)/temperature
	mkdir -p $(DATASHEET)/temperature
	for corner in tt ss_hot ff_hot; do \
		signoff sim signoff/jamgm.toml ac --corner $$corner --samples 0 --at temp=-40,-15,10,27,55,85 \
			> $(DATASHEET)/temperature_$$corner.log 2>&1; \
		cp -r build/signoff/jamgm.sim.ac/spec/ac/$${corner}_temp_* $(DATASHEET)/temperature/ || exit 1; \
	done

datasheet-plots:
	$(PYTHON) -m tools.datasheet_plots --spec build/signoff/jamgm/spec --temperature $(DATASHEET)/temperature \
		--model-thd build/model_runs/model_records.csv --run "$(DATASHEET_RUN)"

doc/jamgm_gm_layout.png: build/gds/jamgm_gm.gds layout/jamgm_gm_png.py
	$(KLAYOUT) -r layout/jamgm_gm_png.py

doc/jamgm_ptcbvg_layout.png: build/gds/jamgm_ptcbvg_a.gds layout/jamgm_ptcbvg_png.py
	$(KLAYOUT) -r layout/jamgm_ptcbvg_png.py

doc/jamgm_seq_layout.png: build/flow/results/6_final.gds flow/layout_png.py
	klayout -zz -r flow/layout_png.py

include synth/seq.mk

# Sequencer place and route through the stock OpenROAD flow, and its figures
flow:
	flow/run.sh build/flow
	$(PYTHON) -m meas.flow build/flow

include review.mk

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# the sequencer's logic bench runs under signoff run, so seq-sim is left out here
test: all layout-rules
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Every bench at tt, then one table against the limits. signoff sim exits 1 on a missed row too, so the
# table's step tells a missed row from a bench that could not run, and fails only on the latter. A bench's
# old folder goes first, so that a run that dies early leaves no stale table behind.
CHARACTERISE := build/characterise
CHARACTERISE_BENCHES := ac thd noise supply powerdown enable startup cmfb function offset headroom model logic flow

characterise: all
	rm -rf $(CHARACTERISE)
	mkdir -p $(CHARACTERISE)
	for bench in $(CHARACTERISE_BENCHES); do \
		rm -rf build/signoff/jamgm.sim.$$bench; \
		signoff sim signoff/jamgm.toml $$bench --corner tt --samples 0 > $(CHARACTERISE)/$$bench.log 2>&1; \
		echo $$? > $(CHARACTERISE)/$$bench.exit; \
		cat $(CHARACTERISE)/$$bench.log; \
		if [ -f build/signoff/jamgm.sim.$$bench/spec/table.md ]; then \
			cp build/signoff/jamgm.sim.$$bench/spec/table.md $(CHARACTERISE)/$$bench.md; \
		fi; \
	done
	$(PYTHON) -m tools.characterise $(CHARACTERISE) $(CHARACTERISE_BENCHES)

clean:
	rm -rf build spec
