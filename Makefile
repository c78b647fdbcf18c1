# ==============================================================================
# Makefile    netlists, layouts and sign-off of the DAC-less SAR cells
# ==============================================================================
PYTHON ?= python3
VENV   := .venv
SIZER  := $(VENV)/bin/tarn-sizer
CONFIG := signoff/dlsar.toml

.PHONY: all venv netlists layout signoff test clean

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
# Views
# ------------------------------------------------------------------------------
netlists: venv
	$(SIZER) netlists

layout: venv
	$(SIZER) layout

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
signoff: netlists layout
	signoff run $(CONFIG)

test: venv
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
