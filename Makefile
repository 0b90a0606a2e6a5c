# ============================================================================
# Makefile   Build, simulate and test the pectherm channel
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIG  := signoff/pectherm.toml
CORNER  ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup transfer bench test pytest signoff fit plots crossings lock clean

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
transfer: setup extract
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# Any other bench: make bench BENCH=step CORNER=slow_cold
bench: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Line leg counts from the core and converter at the typical corner
fit: setup extract
	signoff sim $(CONFIG) fit_table --corner tt
	$(PYTHON) -m pectherm.fit cells/line_fit_table.csv --out cells/line_params.spice \
	    --wrdata build/signoff/pectherm.sim.fit_table/spec/fit_table/tt/fit_table.dat

# Channel power-ups at the crossing corners, outside CI
crossings: setup extract
	$(PYTHON) -m pectherm.crossings > build/crossings.txt; status=$$?; cat build/crossings.txt; exit $$status

plots: setup extract
	for corner in tt slow_cold fast_hot; do \
	    signoff sim $(CONFIG) transfer --corner $$corner && \
	    signoff sim $(CONFIG) trim --corner $$corner || exit 1; \
	done
	$(PYTHON) -m pectherm.plots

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
signoff: setup extract
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/linearizer.toml || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
