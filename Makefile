VENV ?= .venv
PYTHON := $(VENV)/bin/python
# The bench commands that signoff starts call python3, so the venv comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all views check test signoff sizer clean

all: views

# Python packages that the project imports
$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check klayout numpy
	touch $@

$(VENV)/installed-test: | $(VENV)/installed
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest
	touch $@

# The sizer's search and plot; Optuna is pinned, because its sampler's
# draws for a fixed seed follow its version
$(VENV)/installed-sizer: | $(VENV)/installed
	$(PYTHON) -m pip install -q --disable-pip-version-check optuna==5.1.0 matplotlib
	touch $@

# One array from the user's inputs: make ARRAY=12x7 [CELL=6t] [SIZING=file]
ARRAY ?=
CELL ?= 5t
SIZING ?=
ARRAY_ARGS = --array '$(ARRAY)' --cell '$(CELL)' $(if $(SIZING),--sizing '$(SIZING)')

# Every layout, netlist, LEF and Verilog model, from the sizing files; with
# ARRAY set, only that array's
views: | $(VENV)/installed
ifeq ($(ARRAY),)
	$(PYTHON) -m purl_tiles.build build
else
	$(PYTHON) -m purl_tiles.build build $(ARRAY_ARGS)
endif

test: views | $(VENV)/installed-test
	$(PYTHON) -m pytest -q tests

# With ARRAY set, signoff's drawn checks of that array alone
signoff: views
ifeq ($(ARRAY),)
	signoff run signoff/sram.toml
else
	signoff run signoff/array.toml -D array=$$($(PYTHON) -m purl_tiles.build $(ARRAY_ARGS) --name) \
		--only drc,lvs,pex,lef
endif

# Tiers 1 and 2 of the recorded search, written to tests/cases/sizer
sizer: views | $(VENV)/installed-sizer
	$(PYTHON) -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1

check: test signoff

clean:
	rm -rf build
