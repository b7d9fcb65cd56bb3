#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py : spec points and sizes files for the design tests
# ---------------------------------------------------------------------------
#
# Writes the cases beside this file from designs/rampbias.toml and the
# sizes below, which are the sizer's for that point at the commit that
# wrote them; tests/test_sizer.py holds the sizer to them. Rerun after the
# sizer's choice changes: .venv/bin/python tests/cases/sizes/make_cases.py

import copy
import json
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

SIZES = {
    "source":                           "arorampbias.sizer",
    "unit_device":                      "nfet_01v8_lvt",
    "unit_w":                           1.81,
    "unit_l":                           16.5,
    "cascode_device":                   "nfet_01v8_lvt",
    "cascode_w":                        12.0,
    "cascode_l":                        0.5,
    "output_cascode_w":                 6.0,
    "capacitor_device":                 "nfet_01v8_lvt",
    "capacitor_w":                      5.0,
    "capacitor_l":                      5.0,
    "gate_capacitor_fingers":           146,
    "cascode_capacitor_fingers":        20,
    "output_cascode_capacitor_fingers": 39,
    "cascode_shift_v":                  0.1,
}


def record(point, sizes):
    return {"generated": "by tests/cases/sizes/make_cases.py; do not edit", "format": 1, "point": point,
            "cells": {"rampsink": sizes}}


def changed(**values):
    sizes = dict(SIZES)
    for key, value in values.items():
        if value is None:
            del sizes[key]
        else:
            sizes[key] = value
    return sizes


def main():
    point = tomllib.loads((ROOT / "designs" / "rampbias.toml").read_text())
    six = copy.deepcopy(point)
    six["array"]["branches"] = 6

    old = dict(SIZES)
    old["casc_device"] = old.pop("cascode_device")
    cases = {
        "default.json":        record(point, SIZES),
        "six_branches.json":   record(six, SIZES),
        "negative_width.json": record(point, changed(unit_w=-1.5)),
        "zero_length.json":    record(point, changed(cascode_l=0.0)),
        "missing_key.json":    record(point, changed(gate_capacitor_fingers=None)),
        "old_names.json":      record(point, old),
        "other_point.json":    record(six, SIZES),
    }
    for name, data in cases.items():
        (HERE / name).write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {name}")

    # the six-branch spec point that six_branches.json belongs to
    text = (ROOT / "designs" / "rampbias.toml").read_text().replace("branches      = 4", "branches      = 6")
    if "branches      = 6" not in text:
        sys.exit("designs/rampbias.toml: no line 'branches      = 4' to change")
    (HERE / "six_branches.toml").write_text(text.replace("rampbias.toml : default spec point of the ramp bias",
                                                         "six_branches.toml : six outputs, for the netlist tests"))
    (HERE / "with_sizes.toml").write_text((ROOT / "designs" / "rampbias.toml").read_text()
                                          + "\n[rampsink]\nunit_w = 1.81\n")
    print("wrote six_branches.toml and with_sizes.toml")


if __name__ == "__main__":
    main()
