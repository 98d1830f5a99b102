VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt

# the project's own Python environment is built from requirements.txt when it is missing;
# PYTHON=... on the command line uses another one instead
ifeq ($(PYTHON),$(VENV)/bin/python)
ENV := $(VENV)/ready
endif

.PHONY: all cells layout layout-plot pex flow test lane model logic figures channel blocks crossed detector deser-window dq-line venv clean

all: cells test

venv: $(ENV)

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cells: cells/sdl.spice cells/sdl_dq.spice benches/lib/therm.spice

cells/sdl.spice cells/sdl_dq.spice &: cells/sdl_gen.py | $(ENV)
	$(PYTHON) cells/sdl_gen.py

# the sweep's line schedule follows the sdl's stage count
benches/lib/therm.spice: benches/lib/therm_gen.py cells/sdl_gen.py | $(ENV)
	$(PYTHON) benches/lib/therm_gen.py

# the drawn delay lines, build/gds/sdl.gds and build/gds/sdl_dq.gds, from their schematics' sizes
# (klayout's Python module comes from requirements.txt)
layout: cells $(ENV)
	mkdir -p build/gds
	$(PYTHON) layout/sdl_layout.py

# the drawn lines' extraction that signoff/outdriftslice.toml simulates (its cells' `extracted`),
# after make layout: Magic's flat netlist from signoff/sdl.toml, which has no `extracted` of its
# own, in build/extracted/CELL.spice, then its couplings reduced by outdrift.pexreduce into
# build/pex/CELL.spice. signoff checks the reduced netlist against the schematic and Magic's
# capacitance at every run, and fails a bench when it is missing.
PEX_CELLS := sdl sdl_dq
.PRECIOUS: build/extracted/%.spice
pex: $(patsubst %,build/pex/%.spice,$(PEX_CELLS))

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/sdl.toml
	signoff extract signoff/sdl.toml $*

build/pex/%.spice: build/extracted/%.spice outdrift/pexreduce.py | $(ENV)
	$(PYTHON) -m outdrift.pexreduce $< $@

# the layout's plots in doc/plots, from build/gds/sdl.gds
layout-plot: layout
	$(PYTHON) doc/plots/plot_layout.py

test: cells $(ENV)
	$(PYTHON) -m pytest -q tests

lane: cells $(ENV)
	$(PYTHON) -m outdrift.lane --corner $(CORNER)

# the model's cases at CORNER on block figures measured there, and the logic bench on the
# committed figures
model: cells $(ENV)
	$(PYTHON) -m model.bench --corner $(CORNER)

# the logic through the stock OpenROAD flow on sky130hd (flow/), outside CI: routes, both corners'
# worst slacks and the flow's figures, in build/flow
flow: $(ENV)
	mkdir -p build/flow
	$(PYTHON) -m outdrift.flow build/flow

logic: $(ENV)
	$(PYTHON) -m outdrift.logicbench

# the logic bench's committed block figures, measured again on the present cells
figures: cells $(ENV)
	for corner in tt ss_cold ff_hot; do $(PYTHON) -m model.figures --corner $$corner \
	  --write tests/cases/figures_$$corner.json || exit 1; done

channel:
	signoff sim signoff/outdriftslice.toml channel --corner tt

blocks: cells $(ENV)
	for deck in benches/blocks/*.sp; do $(PYTHON) -m outdrift.run_block $$deck --corner $(CORNER) || exit 1; done

# each block's own deck at the crossed corners of outdrift/corners.py, outside CI, JOBS at once;
# fails if any run fails
CROSSED := x_ss_cold_high_vdd x_ff_hot_low_vdd x_ss_cold_low_rc x_ff_hot_high_rc x_sf_cold x_fs_cold
BLOCK_DECKS := $(patsubst cells/%.spice,benches/blocks/%.sp,$(wildcard cells/*.spice))
JOBS ?= 4
crossed: cells $(ENV)
	mkdir -p build/crossed
	for corner in $(CROSSED); do for deck in $(BLOCK_DECKS); do echo "$$deck $$corner"; done; done \
	  | xargs -P $(JOBS) -n 2 sh -c '$(PYTHON) -m outdrift.run_block "$$0" --corner "$$1" \
	      > build/crossed/$$(basename "$$0" .sp).$$1.txt 2>&1 || { echo "failed: $$0 at $$1"; exit 1; }'

# flip points of the master detector flops and deser's window for the edge clocks, bisected at
# the four corners outside CI, each corner's runs two at a time
CORNERS := tt ss_cold ss_hot ff_hot
detector: cells $(ENV)
	for corner in $(CORNERS); do $(PYTHON) -m outdrift.mpd --corner $$corner || exit 1; done

deser-window: $(ENV)
	for corner in $(CORNERS); do $(PYTHON) -m outdrift.deserwin --corner $$corner || exit 1; done

# the DQ line's delay less the strobe line's data section at equal tap and code (sdl_dq.sp)
dq-line: cells $(ENV)
	for corner in $(CORNERS); do $(PYTHON) -m outdrift.sdldq --corner $$corner || exit 1; done

clean:
	rm -rf build
