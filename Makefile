VENV ?= .venv
PYTHON := $(VENV)/bin/python
# The bench commands that signoff starts call python3, so the venv comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all views check test signoff clean

all: views

# Python packages that the project imports
$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check klayout numpy
	touch $@

$(VENV)/installed-test: | $(VENV)/installed
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest
	touch $@

# Every layout and netlist, from the sizing files
views: | $(VENV)/installed
	$(PYTHON) -m purl_tiles.build build

test: views | $(VENV)/installed-test
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/sram.toml

check: test signoff

clean:
	rm -rf build
