# ---------------------------------------------------------------------------
# Makefile : build, sign-off and tests of arorampbias
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CONFIG := signoff/rampbias.toml

# POINT=FILE takes another spec point; the package knows the default
POINT        ?=
POINT_OPTION := $(if $(POINT),--point $(POINT))
POINT_FILE   := $(or $(POINT),$(shell $(PYTHON) -c 'from arorampbias import kit; print(kit.DEFAULT_POINT)'))
SIZES        := build/sizes/$(basename $(notdir $(POINT_FILE))).json

.PHONY: all venv size netlist layout check-layout lut signoff record mc test study study-noise \
        study-reference-noise study-resistors study-topology clean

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

# Sizes and the sizing report, from the spec point, the device tables and
# the reference noise study
size: $(SIZES)

$(SIZES): $(VENV)/.installed $(POINT_FILE) $(wildcard arorampbias/*.py arorampbias/cells/*.py) \
          $(wildcard lut/*.npz) studies/reference_noise/density.json $(wildcard doc/signoff_run.json)
	$(PY) -m arorampbias size $(POINT_OPTION)

# Every cell of the list in arorampbias/cells, in build order
netlist: $(SIZES)
	$(PY) -m arorampbias netlist $(POINT_OPTION)

layout: netlist
	$(PY) -m arorampbias layout $(POINT_OPTION)

# The project's own layout checks of each cell, on its built GDS. KLayout's
# module is in the machine's $(PYTHON_EXE), not in the venv.
check-layout:
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE, a Python with KLayout's module, is not set" >&2; exit 1; }
	@checks=$$($(PYTHON_EXE) -m arorampbias.cells --checks) || exit 1; \
	test -n "$$checks" || { echo "error: no cell lists a layout check" >&2; exit 1; }; \
	status=0; \
	set -- $$checks; \
	while [ $$# -ge 2 ]; do \
	    $(PYTHON_EXE) -m arorampbias.layout.$$2 --cell $$1 $(POINT_OPTION) --sizes $(SIZES) build/layout/$$1.gds || status=1; \
	    shift 2; \
	done; \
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

# The worst figures of the last sign-off run, which the sizing report sets
# beside its predictions; commit the record with the commit it names
record: venv
	$(PY) -m arorampbias.record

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

study-reference-noise: venv
	$(PY) studies/reference_noise/study.py

study-resistors: venv
	$(PY) studies/sink_topology/resistors.py

study-topology: venv
	$(PY) studies/sink_topology/study.py --candidates plain,plain_slope,degenerated,degenerated_small,degenerated_50mv

clean:
	rm -rf build
