# ==============================================================================
# Makefile    netlists, layouts and sign-off of the DAC-less SAR cells
# ==============================================================================
PYTHON ?= python3
VENV   := .venv
SIZER  := $(VENV)/bin/tarn-sizer
CONFIG := signoff/dlsar.toml

.PHONY: all venv tables size netlists layout signoff test benchmark clean

all: signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Tables and sizing
# ------------------------------------------------------------------------------
tables: build/tables/built

build/tables/built: $(VENV)/installed tarn_sizer/sizing/tables.py templates/decks/table_sweep.sp.j2 signoff/dlsar.limits.toml
	$(SIZER) tables
	touch $@

size: tables
	$(SIZER) size

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
netlists: venv
	$(SIZER) netlists

layout: venv
	$(SIZER) layout

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
signoff: tables netlists layout
	signoff run $(CONFIG)

test: venv
	$(VENV)/bin/python -m pytest -q tests

benchmark: tables netlists layout
	$(VENV)/bin/python benchmarks/tables.py
	signoff extract $(CONFIG)
	$(VENV)/bin/python benchmarks/benches.py
	$(VENV)/bin/python benchmarks/model.py

clean:
	rm -rf build
