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

.PHONY: all venv layouts netlists signoff rules test check pending klayout-race study

all: signoff

# PYTHON ENVIRONMENT
venv: $(STAMP)

$(STAMP): pyproject.toml
	@test -n "$(HOST_PYTHON)" || { echo "error: python3 is not on PATH"; exit 1; }
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

# BUILD
# The kit's SG13_dev autorun writes each preprocessed PCell module to one fixed file in the temp folder, and KLayout
# runs that share a temp folder race on it, so every KLayout command gets a temp folder of its own.
# KLayout's Python imports that module from the temp folder and would leave a __pycache__ there.
layouts:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/tmp/layouts && TMPDIR=$(CURDIR)/build/tmp/layouts PYTHONDONTWRITEBYTECODE=1 $(KLAYOUT) -zz -r yanora/layout/build.py -rd out=build/gds$(if $(CELLS), -rd cells=$(CELLS))

# The primitives, the OTA cells with the study copy of ota_damping whose tail is halved, and the filter
netlists: $(STAMP)
	$(PYTHON) -m yanora.netlist build/cells --design design/primitives.toml --ota design/ota.toml --bandpass design/bandpass.toml

# SIGN-OFF AND TESTS
signoff: $(STAMP) layouts netlists
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/ota.toml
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

# STUDIES
# Outside CI: THD curves of the OTA cells, the degeneration trade-off of the loop OTA and the OTA cells in
# their filter roles, written to doc/data, then the nonlinear model's predictions from them and its plots,
# and the mismatch of two loop OTAs on one bias cell. Then the transistor-level data of the model's proofs
# (the ac fits of the filter and its Q = 30 copy, the large-signal frequency steps and the amplitude steps)
# and the proofs of both forms of the model against them, with their plots.
# JOBS ngspice runs at once, one thread each.
JOBS ?= 2

study: $(STAMP)
	$(PYTHON) -m yanora.study.ota_thd --jobs $(JOBS)
	$(PYTHON) -m yanora.study.ota_tradeoff --jobs $(JOBS)
	$(PYTHON) -m yanora.study.ota_roles --jobs $(JOBS)
	$(PYTHON) -m yanora.model.predict
	$(PYTHON) -m yanora.model.figures
	$(PYTHON) -m yanora.study.loop_mismatch --jobs $(JOBS)
	$(PYTHON) -m yanora.study.tau_q --jobs $(JOBS)
	$(PYTHON) -m yanora.study.large_signal --jobs $(JOBS)
	$(PYTHON) -m yanora.study.hysteresis --jobs $(JOBS)
	$(PYTHON) -m yanora.model.proofs

# Outside CI: eight layout builds at once, five rounds, with a temp folder each and then with the shared one.
klayout-race:
	benches/study/klayout_race.sh own 8 5
	benches/study/klayout_race.sh shared 8 5
