PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all layouts netlists signoff test check pending

all: signoff

layouts:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	$(KLAYOUT) -zz -r yanora/layout/build.py -rd out=build/gds

netlists:
	$(PYTHON) -m yanora.netlist build/cells

signoff: layouts netlists
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/bandpass.toml

test: netlists
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*$$' signoff/pending

check: signoff test pending
