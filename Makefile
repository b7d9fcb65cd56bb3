# ---------------------------------------------------------------------------
# Makefile : build, sign-off and tests of arorampbias
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
POINT  ?= designs/rampbias.toml
CONFIG := signoff/rampbias.toml

.PHONY: all venv netlist layout signoff test study study-noise clean

all: signoff

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

netlist: venv
	$(PY) -m arorampbias netlist --point $(POINT)

layout: netlist
	$(PY) -m arorampbias layout --point $(POINT)

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: netlist layout
	signoff run $(CONFIG)

test: venv
	$(PY) -m pytest -q tests

study: venv
	$(PY) studies/sink_first_point/study.py

study-noise: venv
	$(PY) studies/sink_noise/study.py

clean:
	rm -rf build
