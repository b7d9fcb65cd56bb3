# ---------------------------------------------------------------------------
# spec.py : reads and checks a spec point
# ---------------------------------------------------------------------------

import json
import math
import tomllib
from pathlib import Path

from . import Error, cells, kit

# Tables of the block's requirements and bench conditions. The sizes of
# each cell come from the sizer, in a file of their own.
REQUIRED = {
    "ramp":   ("current_ua", "cap_ff", "span_v", "vcap_min_v", "vcap_max_v", "noise_max_mv", "flatness_max_pct"),
    "supply": ("vdd_v", "vdd_min_v", "vdd_max_v"),
    "array":  ("branches", "branch_ua", "unit_ua", "ref_ua", "sigma_max_pct", "sigma_samples"),
    "bench":  ("bias_source_kohm",),
}
WHOLE = (("array", "branches"), ("array", "sigma_samples"))

# Sizes file of the sizer, and where the commands look for it
SIZES_FORMAT = 1
SIZES_FOLDER = "build/sizes"


class SpecError(Error, ValueError):
    """A spec point that can't be used."""


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def load(path):
    """A spec point of requirements, checked."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: spec point not found")
    try:
        point = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a readable TOML file ({error})") from None
    check(point, str(path))
    return point


def find_sizes(point_path, given=None):
    """The sizes file of a spec point: the one given, or build/sizes/NAME.json."""
    return Path(given) if given else Path(SIZES_FOLDER) / f"{Path(point_path).stem}.json"


def load_design(point_path, sizes=None):
    """A spec point with the sizes that the sizer wrote for it, every cell's table checked."""
    point = load(point_path)
    sizes_path = find_sizes(point_path, sizes)
    if not sizes_path.is_file():
        raise SpecError(f"{sizes_path}: sizes not found; run python -m arorampbias size --point {point_path}")
    try:
        record = json.loads(sizes_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{sizes_path}: not a readable sizes file ({error})") from None
    if not isinstance(record, dict) or record.get("format") != SIZES_FORMAT or not isinstance(record.get("cells"), dict):
        raise SpecError(f"{sizes_path}: not a sizes file of format {SIZES_FORMAT} with a table of cells")
    if record.get("point") != point:
        raise SpecError(f"{sizes_path}: written for other requirements than {point_path}; size again")
    return design(point, record["cells"], str(sizes_path))


def design(point, sizes, where="sizes"):
    """The spec point with one table of sizes for each cell, checked."""
    merged = dict(point)
    for name, table in sizes.items():
        merged[name] = dict(table)
    check_design(merged, where)
    return merged


def check(point, where="spec point"):
    """The requirements alone; a table of cell sizes is refused, since the sizer writes them."""
    check_requirements(point, where)
    for cell in cells.every():
        if cell.NAME in point:
            raise SpecError(f"{where}: [{cell.NAME}] holds sizes, which come from the sizer now "
                            "(python -m arorampbias size)")
        cell.check(point, where)


def check_design(point, where="design"):
    """Requirements and the sizes of every cell."""
    check_requirements(point, where)
    for cell in cells.every():
        check_cell(point, cell, where)


def check_requirements(point, where):
    kit_name = point.get("kit")
    if kit_name not in kit.KITS:
        raise SpecError(f"{where}: kit {kit_name!r} is not on this machine (known: {', '.join(kit.KITS)})")

    if "sink" in point:
        _table(point, "sink", where)
        _present(point, "sink", "topology", where)
        if point["sink"]["topology"] not in kit.TOPOLOGIES:
            raise SpecError(f"{where}: [sink] topology = {point['sink']['topology']!r} is none of "
                            f"{', '.join(kit.TOPOLOGIES)}")

    for table, keys in REQUIRED.items():
        _table(point, table, where)
        for key in keys:
            _present(point, table, key, where)
            _positive(point[table][key], f"{where}: [{table}] {key}")
    for table, key in WHOLE:
        _whole(point[table][key], f"{where}: [{table}] {key}")
    if point["array"]["sigma_samples"] < 2:
        raise SpecError(f"{where}: [array] sigma_samples must be at least 2 for a sigma")

    ramp = point["ramp"]
    if ramp["vcap_min_v"] >= ramp["vcap_max_v"]:
        raise SpecError(f"{where}: [ramp] vcap_min_v must lie below vcap_max_v")
    supply = point["supply"]
    if not supply["vdd_min_v"] <= supply["vdd_v"] <= supply["vdd_max_v"]:
        raise SpecError(f"{where}: [supply] vdd_v must lie within vdd_min_v and vdd_max_v")


def topology(point):
    """The ramp sink's topology of a checked point; a point without [sink] takes the kit's default."""
    return point.get("sink", {}).get("topology", kit.DEFAULT_TOPOLOGY)


def check_cell(point, cell, where):
    """The table of one cell: its keys by kind, each device's size within the model, then the cell's own checks."""
    table = cell.NAME
    _table(point, table, where)
    sizes = point[table]
    if not isinstance(sizes, dict):
        raise SpecError(f"{where}: [{table}] is not a table of sizes")
    for old, new in cell.RENAMED.items():
        if old in sizes:
            raise SpecError(f"{where}: [{table}] {old} is an old name; the key is now {new}")
    for key in cell.KEYS:
        _present(point, table, key, where)

    for key, kind in cell.KEYS.items():
        name = f"{where}: [{table}] {key}"
        if kind == "device":
            if sizes[key] not in kit.DEVICES:
                raise SpecError(f"{name} = {sizes[key]!r} is not a known device")
            continue
        _positive(sizes[key], name)
        if kind == "count":
            _whole(sizes[key], name)

    for w_key, device_key, l_key in cell.SIZES:
        limits = kit.DEVICE_LIMITS[sizes[device_key]]
        w, l = sizes[w_key], sizes[l_key]
        if not limits["l_min"] <= l <= limits["l_max"]:
            raise SpecError(f"{where}: [{table}] {l_key} = {l} um is outside the model's "
                            f"{limits['l_min']} to {limits['l_max']} um")
        if w < limits["w_min"]:
            raise SpecError(f"{where}: [{table}] {w_key} = {w} um is under the model's {limits['w_min']} um")

    cell.check(point, where)


# ---------------------------------------------------------------------------
# Value checks
# ---------------------------------------------------------------------------

def _table(point, table, where):
    if not isinstance(point.get(table), dict):
        raise SpecError(f"{where}: table [{table}] is missing")


def _present(point, table, key, where):
    if key not in point[table]:
        raise SpecError(f"{where}: [{table}] {key} is missing")


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{name} = {value!r} is not a number")
    if math.isnan(value) or math.isinf(value) or value <= 0:
        raise SpecError(f"{name} = {value!r} must be a positive, finite number")


def _whole(value, name):
    if not isinstance(value, int) or isinstance(value, bool):
        raise SpecError(f"{name} = {value!r} must be a whole number")
