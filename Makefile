# REBAR readout channel

VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy "spicelib>=1.6.4" pytest klayout
CONFIG := signoff/rebar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?=
SIGNOFF_JOBS := $(if $(JOBS),-j $(JOBS))

.PHONY: venv sim test pytest signoff model op bench layout crossings gain-table headroom plots \
	linearity noise-spectrum ocm budget budget-runs results rejection clean

sim: venv model
	signoff sim $(CONFIG) step --corner $(CORNER) --schematic $(SIGNOFF_JOBS)

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

# Every configuration runs to its verdict before a failure is reported.
signoff: venv layout model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@failed=""; \
	for config in $(CONFIGS); do \
	    signoff run $(SIGNOFF_JOBS) $$config || failed="$$failed $$config"; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed" >&2; exit 1; fi

# one bench at one corner while designing, e.g. make bench BENCH=noise CORNER=ss_hot
bench: venv model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic $(SIGNOFF_JOBS)

op: venv model
	$(PYTHON) scripts/gen_op_bench.py
	signoff sim $(CONFIG) op --corner $(CORNER) --schematic $(SIGNOFF_JOBS)

# operating point at the five corners, typed out as doc/headroom.rst
headroom: venv model
	$(PYTHON) scripts/gen_op_bench.py
	signoff sim $(CONFIG) op --schematic $(SIGNOFF_JOBS) --out build/op
	$(PYTHON) scripts/headroom_table.py build/op

# the channel's Verilog-A model, loaded by every simulation of signoff/rebar.toml
model: build/osdi/rebar.osdi

build/osdi/rebar.osdi: model/rebar.va
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH" >&2; exit 1; }
	mkdir -p $(@D)
	openvaf $< -o $@

# Python packages go into a venv because the system python3 refuses a
# system-wide pip install.
venv: $(VENV)/.installed

$(VENV)/.installed: Makefile
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PACKAGES)
	touch $@

# crossings of the specified ranges alone (make test runs them too)
crossings: venv layout
	signoff run signoff/rebar_crossings.toml $(SIGNOFF_JOBS)

# gain terms over the corners and both supply ends, typed out as doc/gain_table.rst
gain-table: venv model
	signoff sim $(CONFIG) gain_terms --schematic --at vdd=1.71,1.8,1.89 $(SIGNOFF_JOBS) --out build/gain_terms
	$(PYTHON) scripts/gain_table.py build/gain_terms

# results tables of the last sign-off runs, typed into README.md and doc/datasheet.md
results: venv
	for name in rebar rebar_crossings; do \
	    $(PYTHON) scripts/results_table.py --run build/signoff/$$name --config signoff/$$name.toml \
	        README.md doc/datasheet.md || exit 1; \
	done
	for cell in $(DRAWN); do \
	    $(PYTHON) scripts/results_table.py --run build/signoff/$$cell --config signoff/$$cell.toml \
	        doc/datasheet.md || exit 1; \
	done

# common-mode and supply rejection with mismatch at the five corners, typed into doc/datasheet.md
rejection: venv layout model
	signoff sim $(CONFIG) cmrr psrr --samples 30 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	    $(SIGNOFF_JOBS) --out build/rejection
	$(PYTHON) scripts/rejection_table.py build/rejection

# datasheet plots from the last sign-off run; matplotlib only for this
plots: venv
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py build/signoff/rebar

# the drawn blocks and their pictures; the GDS stays in build/
DRAWN := $(basename $(notdir $(wildcard layout/rebar_*.py)))

layout: venv
	@test -n "$(DRAWN)" || { echo "no layout script in layout/" >&2; exit 1; }
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/$$cell.py --gds build/gds/$$cell.gds --png doc/img/$$cell.png || exit 1; \
	done

# long records of the model at one corner, copied into doc/records with their plots
linearity: venv model
	signoff sim $(CONFIG) linearity --corner $(CORNER) $(SIGNOFF_JOBS) --out build/records/linearity_$(CORNER)
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/records.py linearity build/records/linearity_$(CORNER)/spec/linearity/$(CORNER) $(CORNER)

noise-spectrum: venv model
	signoff sim $(CONFIG) noise_spectrum --corner $(CORNER) $(SIGNOFF_JOBS) --out build/records/noise_$(CORNER)
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/records.py noise build/records/noise_$(CORNER)/spec/noise_spectrum/$(CORNER) $(CORNER)

# output common mode over supply and temperature at typical process
ocm: venv model
	signoff sim $(CONFIG) idle --corner tt --at vdd=1.71,1.8,1.89 --at temp=-20,27,85 $(SIGNOFF_JOBS) --out build/ocm

# runs of the error budget, outside CI
BUDGET_RUNS := build/budget
BUDGET_TEMPS := -20,15,27,45,85
NOISE_CORNERS := tt ss_cold ss_hot

# signoff sim exits non-zero when a row is missed, which is expected off the specified points,
# so the exit status is ignored here. make budget reads every figure and fails on any run that
# left none.
budget-runs: venv model
	-signoff sim $(CONFIG) ac --at vdd=1.71,1.89 $(SIGNOFF_JOBS) --out $(BUDGET_RUNS)/gain
	-signoff sim $(CONFIG) ac --corner tt --at temp=$(BUDGET_TEMPS) --at vdd=1.71,1.8,1.89 --samples 0 \
	    $(SIGNOFF_JOBS) --out $(BUDGET_RUNS)/drift
	-signoff sim $(CONFIG) offset $(SIGNOFF_JOBS) --out $(BUDGET_RUNS)/offset

# error budget in kelvin from the budget runs and the committed records
budget: venv
	$(PYTHON) -m rebar_measure.budget --gain $(BUDGET_RUNS)/gain --drift $(BUDGET_RUNS)/drift \
	    --offset $(BUDGET_RUNS)/offset --linearity doc/records/linearity_dc_tt.csv \
	    $(foreach corner,$(NOISE_CORNERS),--noise doc/records/noise_spectrum_$(corner).csv) \
	    --markdown doc/error_budget.md --datasheet doc/datasheet.md

clean:
	rm -rf build
