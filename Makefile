# ============================================================================
# Makefile   Build, simulate and test the pectherm channel
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIG  := signoff/pectherm.toml
CORNER  ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup transfer bench test pytest signoff fit plots crossings lock clean model yield fine

all: transfer

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Main job: the untrimmed transfer curve at the typical corner
transfer: setup extract model
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# Any other bench: make bench BENCH=step CORNER=slow_cold
bench: setup extract model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Line leg counts from the core and converter at the typical corner
fit: setup extract model
	signoff sim $(CONFIG) fit_table --corner tt
	$(PYTHON) -m pectherm.fit cells/line_fit_table.csv --out cells/line_params.spice \
	    --wrdata build/signoff/pectherm.sim.fit_table/spec/fit_table/tt/fit_table.dat

# Channel power-ups at the crossing corners, outside CI
crossings: setup extract model
	$(PYTHON) -m pectherm.crossings > build/crossings.txt; status=$$?; cat build/crossings.txt; exit $$status

# Records on the model, outside CI (pectherm.records)
yield: setup extract model
	signoff sim model/records.toml blocks --corner tt --samples 30
	$(PYTHON) -m pectherm.records yield build/signoff/records.sim.blocks/spec/blocks/tt_sample_*/model_params.json

fine: setup extract model
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot
	$(PYTHON) -m pectherm.records fine build/signoff/pectherm.sim.model/spec/model/*/model_params.json

# Datasheet plots from the finished run in build/signoff/pectherm (make
# signoff); RUN_LABEL names that run, e.g. make plots RUN_LABEL='CI run of abc1234'
RUN_LABEL ?= signoff run of $(shell git describe --always --dirty)

plots: setup
	$(PYTHON) -m pectherm.plots build/signoff/pectherm --run "$(RUN_LABEL)"

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

# openvaf stops when the output folder is missing
model: build/model/pectherm.osdi

build/model/pectherm.osdi: model/pectherm.va
	mkdir -p build/model
	openvaf model/pectherm.va -o $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

.PHONY: layout extract

LINEARIZER := linearizer line_mirror current_comparator current_mux

# Linearizer cells into build/layout, and the picture doc/layout.png
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/linearizer.tcl </dev/null
	klayout -zz -r layout/render.py

# Extracted cells with their parallel fingers merged, which both
# configurations simulate (build/merged). signoff checks a configuration's
# own extracted netlists before it extracts, so Magic's extraction runs on a
# copy of the linearizer's configuration without them.
extract: setup layout
	grep -v '^extracted' signoff/linearizer.toml > build/linearizer_magic.toml
	signoff extract build/linearizer_magic.toml $(LINEARIZER)
	mkdir -p build/merged
	for cell in $(LINEARIZER); do \
	    $(PYTHON) -m pectherm.merge build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Both configurations run, and the target fails if either fails
signoff: setup extract model
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/linearizer.toml || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
