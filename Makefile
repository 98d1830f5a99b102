PYTHON ?= python3
CORNER ?= tt

.PHONY: all cells test lane channel blocks clean

all: cells test

cells: cells/sdl.spice

cells/sdl.spice: cells/sdl_gen.py
	$(PYTHON) cells/sdl_gen.py

test: cells
	$(PYTHON) -m pytest -q tests

lane: cells
	$(PYTHON) -m outdrift.lane --corner $(CORNER)

channel:
	signoff sim signoff/outdriftslice.toml channel --corner tt

blocks: cells
	for deck in benches/blocks/*.sp; do $(PYTHON) -m outdrift.run_block $$deck --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
