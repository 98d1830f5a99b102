VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt

# the project's own Python environment is built from requirements.txt when it is missing;
# PYTHON=... on the command line uses another one instead
ifeq ($(PYTHON),$(VENV)/bin/python)
ENV := $(VENV)/ready
endif

.PHONY: all cells layout layout-plot pex flow test lane model logic figures channel blocks crossed detector deser-window dq-line venv clean \
	extracted long rx-pair-300 sweep-taps model-long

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

# after make layout: Magic's flat netlist of each drawn line from signoff/sdl.toml in
# build/extracted/CELL.spice, then its couplings reduced by outdrift.pexreduce into
# build/pex/CELL.spice, outside CI. No configuration simulates the reduction: at ss_cold it moved
# drift_margin from 0.215 to 0.173 UI (doc/notes/pex-reduction.md).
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

# the logic bench's committed block figures, measured again on the present cells, the drawn
# delay lines from Magic's extraction as in the models configuration
figures: extracted $(ENV)
	for corner in tt ss_cold ff_hot; do $(PYTHON) -m model.figures --corner $$corner \
	  --netlist $(LINES) --write tests/cases/figures_$$corner.json || exit 1; done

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

# LONGER RUNS OUTSIDE CI
# The sweeps that CI cannot afford, on the fast ngspice build (FARM_NGSPICE=1; CPU figures from
# them say so), one ngspice thread a run, fixed seeds, LONG_JOBS runs at once. Results in
# build/long; doc/datasheet.md "Longer runs outside CI" holds what they gave.
LONG_JOBS ?= 2
LONG_CORNERS ?= $(CORNERS)
LONG_TAPS := 0 1 2 3 4 5 6 7
LINES := build/extracted/lines.spice

# Magic's extraction of both drawn delay lines (signoff's own match), joined into one file
extracted: layout
	$(MAKE) $(LINES)

# Magic's extraction of each line by the same rule as make pex's, the two files joined
$(LINES): $(patsubst %,build/extracted/%.spice,$(PEX_CELLS))
	cat $^ > $@

long: sweep-taps rx-pair-300 model-long

# (a) the receiver pair (bench rx_pair) with 300 mismatch samples at tt, against CI's 50
rx-pair-300: cells $(ENV)
	mkdir -p build/long
	FARM_NGSPICE=1 signoff sim signoff/outdriftslice.toml rx_pair --corner tt --samples 300 \
	  -j $(LONG_JOBS) --out build/long/rx_pair300 | tee build/long/rx_pair300.txt
	$(PYTHON) -m outdrift.rxpairmc build/long/rx_pair300/spec/rx_pair --samples 300 | tee build/long/rx_pair300_summary.txt

# (b) every fine code at every coarse tap (benches/sdl_sweep_tap.sp, one run a tap and corner) on
# Magic's extraction of the strobe line, then each corner's worst over its taps
sweep-taps: extracted $(ENV)
	mkdir -p build/long/sdl_sweep_tap
	status=0; \
	for corner in $(LONG_CORNERS); do for tap in $(LONG_TAPS); do echo "$$corner $$tap"; done; done \
	  | FARM_NGSPICE=1 xargs -P $(LONG_JOBS) -n 2 sh -c '$(PYTHON) -m outdrift.sweeptap run \
	      --corner "$$0" --tap "$$1" --netlist $(LINES) > build/long/sdl_sweep_tap/$$0.tap$$1.txt 2>&1 \
	      || { echo "failed: tap $$1 at $$0"; exit 1; }' || status=1; \
	for corner in $(LONG_CORNERS); do $(PYTHON) -m outdrift.sweeptap report --corner $$corner \
	  > build/long/sdl_sweep_tap/$$corner.txt || { echo "failed: $$corner"; status=1; }; done; \
	exit $$status

# (c) the model's ramp at ten times CI's rate and a 10% supply step, on block figures measured
# on the extracted lines at each corner, one corner at a time
model-long: extracted $(ENV)
	mkdir -p build/long/model
	status=0; for corner in $(LONG_CORNERS); do FARM_NGSPICE=1 $(PYTHON) -m model.long \
	  --corner $$corner --netlist $(LINES) --jobs $(LONG_JOBS) > build/long/model/$$corner.txt \
	  || { echo "failed: $$corner"; status=1; }; done; exit $$status

clean:
	rm -rf build
