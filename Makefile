# REBAR readout channel

PYTHON ?= python3
CONFIG := signoff/rebar.toml
CORNER ?= tt
DEPS := build/.deps

.PHONY: sim test pytest signoff op noise bench clean

sim: $(DEPS)
	signoff sim $(CONFIG) step --corner $(CORNER) --schematic

test: pytest signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q

signoff: $(DEPS)
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# one bench at one corner while designing, e.g. make bench BENCH=noise CORNER=ss_hot
bench: $(DEPS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic

op: $(DEPS)
	$(PYTHON) scripts/gen_op_bench.py
	signoff sim $(CONFIG) op --corner $(CORNER) --schematic

# Python packages the measurement code and its tests import
$(DEPS): pyproject.toml
	$(PYTHON) -m pip install -q numpy spicelib pytest
	mkdir -p build && touch $@

# the drawn core and its picture; the GDS stays in build/
.PHONY: layout
layout: build/venv/bin/python
	build/venv/bin/python layout/rebar_gain_core.py --gds build/gds/rebar_gain_core.gds --png doc/img/rebar_gain_core.png

build/venv/bin/python:
	python3 -m venv build/venv && build/venv/bin/pip install -q numpy spicelib pytest klayout

clean:
	rm -rf build
