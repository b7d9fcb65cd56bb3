# ---------------------------------------------------------------------------
# spec.py : reads and checks a spec point
# ---------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from . import Error

KITS    = ("sky130",)
DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "nfet_03v3_nvt", "pfet_01v8_lvt")

# Model ranges of the kit, in um: the bins' shortest and longest L and
# narrowest W. Past the longest bin ngspice finds no model for the device.
# The last nfet_03v3_nvt bin ends at 9.0799999e-7 m, so 0.908 um itself is
# refused and 0.905 um is the longest length on the 5 nm grid.
DEVICE_LIMITS = {
    "nfet_01v8_lvt": {"l_min": 0.15,  "l_max": 20.2,  "w_min": 0.42},
    "nfet_01v8":     {"l_min": 0.15,  "l_max": 20.2,  "w_min": 0.42},
    "nfet_03v3_nvt": {"l_min": 0.5,   "l_max": 0.905, "w_min": 0.42},
    "pfet_01v8_lvt": {"l_min": 0.35,  "l_max": 20.2,  "w_min": 0.42},
}

REQUIRED = {
    "ramp":     ("current_ua", "cap_ff", "span_v", "vcap_min_v", "vcap_max_v", "noise_max_mv"),
    "supply":   ("vdd_v", "vdd_min_v", "vdd_max_v"),
    "array":    ("branches", "branch_ua", "unit_ua", "ref_ua"),
    "rampsink": ("unit_device", "unit_w", "unit_l", "casc_device", "casc_w", "casc_l",
                 "output_casc_w", "cap_device", "cap_w", "cap_l", "cap_fingers",
                 "casc_cap_fingers", "output_casc_cap_fingers", "vcasc_shift_v"),
    "bench":    ("bias_source_kohm",),
}


class SpecError(Error, ValueError):
    """A spec point that can't be used."""


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: spec point not found")
    try:
        point = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a readable TOML file ({error})") from None
    check(point, str(path))
    return point


def check(point, where="spec point"):
    kit = point.get("kit")
    if kit not in KITS:
        raise SpecError(f"{where}: kit {kit!r} is not on this machine (known: {', '.join(KITS)})")

    for table, keys in REQUIRED.items():
        if not isinstance(point.get(table), dict):
            raise SpecError(f"{where}: table [{table}] is missing")
        for key in keys:
            if key not in point[table]:
                raise SpecError(f"{where}: [{table}] {key} is missing")

    for table, keys in REQUIRED.items():
        for key in keys:
            value = point[table][key]
            if key.endswith("_device"):
                if value not in DEVICES:
                    raise SpecError(f"{where}: [{table}] {key} = {value!r} is not a known device")
                continue
            _positive(value, f"{where}: [{table}] {key}")

    _whole(point["array"]["branches"], f"{where}: [array] branches")
    for key in ("cap_fingers", "casc_cap_fingers", "output_casc_cap_fingers"):
        _whole(point["rampsink"][key], f"{where}: [rampsink] {key}")
    for part in ("ramp", "array", "ref"):
        _units(point, part, where)

    sink = point["rampsink"]
    for prefix, device in (("unit", "unit"), ("casc", "casc"), ("output_casc", "casc"), ("cap", "cap")):
        limits = DEVICE_LIMITS[sink[f"{device}_device"]]
        w, l = sink[f"{prefix}_w"], sink[f"{device}_l"]
        if not limits["l_min"] <= l <= limits["l_max"]:
            raise SpecError(f"{where}: [rampsink] {device}_l = {l} um is outside the model's "
                            f"{limits['l_min']} to {limits['l_max']} um")
        if w < limits["w_min"]:
            raise SpecError(f"{where}: [rampsink] {prefix}_w = {w} um is under the model's "
                            f"{limits['w_min']} um")

    ramp = point["ramp"]
    if ramp["vcap_min_v"] >= ramp["vcap_max_v"]:
        raise SpecError(f"{where}: [ramp] vcap_min_v must lie below vcap_max_v")
    supply = point["supply"]
    if not supply["vdd_min_v"] <= supply["vdd_v"] <= supply["vdd_max_v"]:
        raise SpecError(f"{where}: [supply] vdd_v must lie within vdd_min_v and vdd_max_v")


# ---------------------------------------------------------------------------
# Derived counts
# ---------------------------------------------------------------------------

def unit_counts(point):
    """Units of the reference diode, of each output and of the ramp sink."""
    array = point["array"]
    unit = array["unit_ua"]
    return {
        "ref":    round(array["ref_ua"] / unit),
        "output": round(array["branch_ua"] / unit),
        "ramp":   round(point["ramp"]["current_ua"] / unit),
    }


# ---------------------------------------------------------------------------
# Value checks
# ---------------------------------------------------------------------------

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{name} = {value!r} is not a number")
    if math.isnan(value) or math.isinf(value) or value <= 0:
        raise SpecError(f"{name} = {value!r} must be a positive, finite number")


def _whole(value, name):
    if not isinstance(value, int) or isinstance(value, bool):
        raise SpecError(f"{name} = {value!r} must be a whole number")


def _units(point, part, where):
    unit = point["array"]["unit_ua"]
    current = {"ramp":  point["ramp"]["current_ua"],
               "array": point["array"]["branch_ua"],
               "ref":   point["array"]["ref_ua"]}[part]
    ratio = current / unit
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise SpecError(f"{where}: {current} uA is not a whole number of {unit} uA units")
