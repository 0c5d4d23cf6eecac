# Kazan-Anode: build, main job, tests and benches.
#   make event     the main job: the whole channel at typical on one event
#   make test      the tests: measurement unit tests, then signoff run on every configuration
#   make build     synthesise the sequencer and write its SPICE netlist of kit cells; draw the
#                  peak detector; the power_blocks bench's metered copy of the top
#   make layout    the peak detector's layout, build/layout/pkd.gds, from layout/pkd.tcl (Magic)
#   make layout-png doc/pkd_layout.png from build/layout/pkd.gds (KLayout)
#   make sim-BENCH one bench at the typical corner while designing (e.g. make sim-shape)
#   make cpu-table doc/cpu_time.md from the run folders of the last whole signoff run (RUN names it)
#   make datasheet-plots  the datasheet's curves (doc/ds_*.png) from the run folders of a whole
#                  signoff run (SPEC, default the last one in build/signoff/kazan_anode/spec)

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
LIB_TT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VENV       := build/venv
PY         := $(VENV)/bin/python
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
CORNER     ?= tt

RUN        ?= the last whole signoff run in build/signoff/kazan_anode
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all build event test pytest signoff pending clean tools cpu-table layout layout-png \
	datasheet-plots
SPEC       ?= build/signoff/kazan_anode/spec
all: build

tools:
	@for t in yosys ngspice magic signoff iverilog vvp openroad; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -f "$(LIB_TT)" || { echo "missing kit Liberty $(LIB_TT)"; exit 1; }
	@test -f "$(KIT_SPICE)" || { echo "missing kit SPICE $(KIT_SPICE)"; exit 1; }

$(VENV)/.ok: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

build: tools build/rtl/sequencer.spice build/layout/pkd.gds build/power/kazan_anode_metered.spice

layout: build/layout/pkd.gds

# Magic in batch from build/layout, where the generated device cells are written too; the script
# stops with an error on a wiring clash it finds, and prints Magic's DRC count.
build/layout/pkd.gds: layout/pkd.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pkd.tcl > pkd.log 2>&1 \
		|| { tail -20 pkd.log; exit 1; }
	@grep -q '^magic drc: 0$$' build/layout/pkd.log || { grep -A3 'magic drc' build/layout/pkd.log; exit 1; }
	@test -s $@

layout-png: build/layout/pkd.gds scripts/pkd_png.py
	$(PYTHON_EXE) scripts/pkd_png.py build/layout/pkd.gds doc/pkd_layout.png

# The power_blocks bench's copy of the top with a supply meter a block (bench-side only)
build/power/kazan_anode_metered.spice: cells/kazan_anode.spice scripts/metered_top.py
	@mkdir -p build/power
	python3 scripts/metered_top.py $< $@

build/rtl/sequencer_mapped.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp LIB_TT=$(LIB_TT) yosys -q -l build/rtl/synth.log -c scripts/synth_sequencer.tcl

build/rtl/sequencer.spice: build/rtl/sequencer_mapped.v scripts/netlist_cells.py
	python3 scripts/netlist_cells.py $< $(KIT_SPICE) $@

event: build $(VENV)/.ok
	source $(VENV)/bin/activate && signoff sim signoff/kazan_anode.toml event --corner $(CORNER)

sim-%: build $(VENV)/.ok
	source $(VENV)/bin/activate && signoff sim signoff/kazan_anode.toml $* --corner $(CORNER)

pytest: $(VENV)/.ok
	$(PY) -m pytest -q tests

signoff: build $(VENV)/.ok
	@set -e; source $(VENV)/bin/activate; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: rows not met and parts not built yet"; cat signoff/pending

test: pytest signoff pending

cpu-table:
	python3 scripts/cpu_table.py build/signoff/kazan_anode/spec "$(RUN)" > doc/cpu_time.md.new
	mv doc/cpu_time.md.new doc/cpu_time.md

$(VENV)/.plots: requirements-plots.txt $(VENV)/.ok
	$(PY) -m pip install -q -r requirements-plots.txt
	touch $@

datasheet-plots: $(VENV)/.plots
	$(PY) scripts/datasheet_plots.py $(SPEC) doc

clean:
	rm -rf build spec

# --- Real-number model (model/kazan_anode.sv), records too long for CI ---
#   make model-params  the model bench at CORNER; its parameter file to model/params_CORNER.txt
#   make model-records doc/model_records.md from MODEL_PARAMS (linearity, walk, threshold over
#                      the trim codes, event rate; Icarus, two runs at a time, ~15 min)
MODEL_PARAMS ?= model/params_tt.txt
.PHONY: model-params model-records

model-params: build $(VENV)/.ok
	source $(VENV)/bin/activate && signoff sim signoff/kazan_anode.toml model --corner $(CORNER) \
		-j 2 --out build/model_bench
	cp build/model_bench/spec/model/$(CORNER)/model_params.txt model/params_$(CORNER).txt

model-records: $(VENV)/.ok
	$(PY) scripts/model_records.py $(MODEL_PARAMS) doc/model_records.md
