# REBAR readout channel

VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy "spicelib>=1.6.4" pytest klayout
CONFIG := signoff/rebar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?=
SIGNOFF_JOBS := $(if $(JOBS),-j $(JOBS))

.PHONY: venv sim test pytest signoff op bench layout crossings gain-table headroom plots clean

sim: venv
	signoff sim $(CONFIG) step --corner $(CORNER) --schematic $(SIGNOFF_JOBS)

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

# Every configuration runs to its verdict before a failure is reported.
signoff: venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@failed=""; \
	for config in $(CONFIGS); do \
	    signoff run $(SIGNOFF_JOBS) $$config || failed="$$failed $$config"; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed" >&2; exit 1; fi

# one bench at one corner while designing, e.g. make bench BENCH=noise CORNER=ss_hot
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic $(SIGNOFF_JOBS)

op: venv
	$(PYTHON) scripts/gen_op_bench.py
	signoff sim $(CONFIG) op --corner $(CORNER) --schematic $(SIGNOFF_JOBS)

# operating point at the five corners, typed out as doc/headroom.rst
headroom: venv
	$(PYTHON) scripts/gen_op_bench.py
	signoff sim $(CONFIG) op --schematic $(SIGNOFF_JOBS) --out build/op
	$(PYTHON) scripts/headroom_table.py build/op

# Python packages go into a venv because the system python3 refuses a
# system-wide pip install.
venv: $(VENV)/.installed

$(VENV)/.installed: Makefile
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PACKAGES)
	touch $@

# crossings of the specified ranges, run once outside CI
crossings: venv
	signoff run study/crossings.toml $(SIGNOFF_JOBS)

# gain terms over the corners and both supply ends, typed out as doc/gain_table.rst
gain-table: venv
	signoff sim $(CONFIG) gain_terms --schematic --at vdd=1.71,1.8,1.89 $(SIGNOFF_JOBS) --out build/gain_terms
	$(PYTHON) scripts/gain_table.py build/gain_terms

# datasheet plots from the last sign-off run; matplotlib only for this
plots: venv
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py build/signoff/rebar

# the drawn core and its picture; the GDS stays in build/
layout: venv
	$(PYTHON) layout/rebar_gain_core.py --gds build/gds/rebar_gain_core.gds --png doc/img/rebar_gain_core.png

clean:
	rm -rf build
