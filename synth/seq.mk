# Sequencer synthesis and logic simulation, included by the top Makefile and run from the repository root

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

SEQ_CELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_CELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELL_SPICE := $(SEQ_CELL_DIR)/spice/sg13g2_stdcell.spice
SEQ_CELL_VERILOG := $(SEQ_CELL_DIR)/verilog/sg13g2_stdcell.v
SEQ_BUILD := build/synth
SEQ_SIM_BUILD := build/seq_sim

.PHONY: synth seq-sim

synth: $(SEQ_BUILD)/jamgm_seq.spice $(SEQ_BUILD)/jamgm_seq.v

# Mapped netlist
# yosys-abc writes its scratch files under TMPDIR, which must be writable.
$(SEQ_BUILD)/jamgm_seq.json $(SEQ_BUILD)/jamgm_seq.v &: rtl/jamgm_seq.sv synth/jamgm_seq.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_RTL=rtl/jamgm_seq.sv SEQ_OUT_DIR=$(SEQ_BUILD) \
		yosys -q -l $(SEQ_BUILD)/yosys.log -c synth/jamgm_seq.tcl

# Transistor-level subcircuit
$(SEQ_BUILD)/jamgm_seq.spice: $(SEQ_BUILD)/jamgm_seq.json synth/seq_spice.py
	$(PYTHON) synth/seq_spice.py $< $(SEQ_CELL_SPICE) $@

# Logic benches in Icarus, on the RTL and the mapped netlist
# make test leaves these runs to signoff run, whose logic bench runs the same script.
seq-sim: $(SEQ_BUILD)/jamgm_seq.v
	$(PYTHON) tools/logic_bench.py --work $(SEQ_SIM_BUILD)
