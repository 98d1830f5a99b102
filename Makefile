VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt

# the project's own Python environment is built from requirements.txt when it is missing;
# PYTHON=... on the command line uses another one instead
ifeq ($(PYTHON),$(VENV)/bin/python)
ENV := $(VENV)/ready
endif

.PHONY: all cells test lane channel blocks venv clean

all: cells test

venv: $(ENV)

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cells: cells/sdl.spice

cells/sdl.spice: cells/sdl_gen.py | $(ENV)
	$(PYTHON) cells/sdl_gen.py

test: cells $(ENV)
	$(PYTHON) -m pytest -q tests

lane: cells $(ENV)
	$(PYTHON) -m outdrift.lane --corner $(CORNER)

channel:
	signoff sim signoff/outdriftslice.toml channel --corner tt

blocks: cells $(ENV)
	for deck in benches/blocks/*.sp; do $(PYTHON) -m outdrift.run_block $$deck --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
