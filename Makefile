HOST_PYTHON := $(or $(HOST_PYTHON),$(shell command -v python3))
KLAYOUT ?= klayout
SIGNOFF ?= signoff

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed.stamp

export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# Commands that signoff starts (fault checks) say python3, so the venv goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv layouts netlists signoff rules test check pending

all: signoff

# PYTHON ENVIRONMENT
venv: $(STAMP)

$(STAMP): pyproject.toml
	@test -n "$(HOST_PYTHON)" || { echo "error: python3 is not on PATH"; exit 1; }
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

# BUILD
layouts:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	$(KLAYOUT) -zz -r yanora/layout/build.py -rd out=build/gds

netlists: $(STAMP)
	$(PYTHON) -m yanora.netlist build/cells

# SIGN-OFF AND TESTS
signoff: $(STAMP) layouts netlists
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/bandpass.toml

# Own rule measurements, LU.b and the wide-line spaces, of every built layout.
rules: $(STAMP) layouts
	$(PYTHON) -m yanora.checks.rules build/gds/*.gds --out build/rules.txt

test: $(STAMP) netlists
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*$$' signoff/pending

check: signoff rules test pending
