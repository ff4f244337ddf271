PYTHON ?= python3

.PHONY: all views check test signoff clean

all: views

# Every layout and netlist, from the sizing files
views:
	$(PYTHON) -m purl_tiles.build build

test: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/sram.toml

check: test signoff

clean:
	rm -rf build
