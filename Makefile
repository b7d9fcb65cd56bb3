# ---------------------------------------------------------------------------
# Makefile : build, sign-off and tests of arorampbias
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
GDS    := build/layout/rampsink.gds
POINT  ?= designs/rampbias.toml
CONFIG := signoff/rampbias.toml

.PHONY: all venv netlist layout check-layout lut signoff mc test study study-noise clean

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

# The project's own layout checks, on the built GDS; KLayout's module is
# in the machine's $(PYTHON_EXE), not in the venv
check-layout:
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE, a Python with KLayout's module, is not set" >&2; exit 1; }
	@status=0; \
	$(PYTHON_EXE) -m arorampbias.layout.check_guard_ring --point $(POINT) $(GDS) || status=1; \
	$(PYTHON_EXE) -m arorampbias.layout.check_centroid --point $(POINT) $(GDS) || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------

# Sweeps of the three devices at every corner and temperature, the Pelgrom
# pairs, and the datasheet of the tables
lut: venv
	$(PY) -m arorampbias.tables
	$(PY) lut/report.py

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: netlist layout
	signoff run $(CONFIG)

# 300 mismatch samples of the extracted cell at tt, 27 C, outside CI; the
# sigma of each row is printed and left in build/signoff/rampbias.sim.mismatch/spec/
mc: netlist layout
	signoff sim $(CONFIG) mismatch --corner tt_27 --samples 300

test: venv
	$(PY) -m pytest -q tests

study: venv
	$(PY) studies/sink_first_point/study.py

study-noise: venv
	$(PY) studies/sink_noise/study.py

clean:
	rm -rf build
