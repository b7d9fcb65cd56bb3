# ---------------------------------------------------------------------------
# rampsink.py : distribution array and cascoded ramp sink
# ---------------------------------------------------------------------------

from collections import Counter

from .. import kit, spec
from ..layout import LayoutError
from . import Device

NAME          = "rampsink"
LAYOUT_TCL    = "rampsink.tcl"
LAYOUT_CHECKS = ("check_guard_ring", "check_centroid")

# ---------------------------------------------------------------------------
# Spec point
# ---------------------------------------------------------------------------

# Keys of the table [rampsink] and what each must hold
KEYS = {
    "unit_device":                      "device",
    "unit_w":                           "size",
    "unit_l":                           "size",
    "cascode_device":                   "device",
    "cascode_w":                        "size",
    "cascode_l":                        "size",
    "output_cascode_w":                 "size",
    "capacitor_device":                 "device",
    "capacitor_w":                      "size",
    "capacitor_l":                      "size",
    "gate_capacitor_fingers":           "count",
    "cascode_capacitor_fingers":        "count",
    "output_cascode_capacitor_fingers": "count",
    "cascode_shift_v":                  "size",
}

# Earlier names of the keys, refused with the new name
RENAMED = {
    "casc_device":             "cascode_device",
    "casc_w":                  "cascode_w",
    "casc_l":                  "cascode_l",
    "output_casc_w":           "output_cascode_w",
    "cap_device":              "capacitor_device",
    "cap_w":                   "capacitor_w",
    "cap_l":                   "capacitor_l",
    "cap_fingers":             "gate_capacitor_fingers",
    "casc_cap_fingers":        "cascode_capacitor_fingers",
    "output_casc_cap_fingers": "output_cascode_capacitor_fingers",
    "vcasc_shift_v":           "cascode_shift_v",
}

# Each device's W key, its model key and its L key
SIZES = (
    ("unit_w",           "unit_device",      "unit_l"),
    ("cascode_w",        "cascode_device",   "cascode_l"),
    ("output_cascode_w", "cascode_device",   "cascode_l"),
    ("capacitor_w",      "capacitor_device", "capacitor_l"),
)


# Keys of a degenerated sink's resistor, one under each array unit
DEGENERATION_KEYS = ("degeneration_device", "degeneration_w", "degeneration_l")


def check(point, where):
    """Currents of the array in whole units, after spec.py has checked every key, and the resistor keys
    that the topology asks for."""
    sizes = point.get(NAME)
    if sizes is not None:
        _check_degeneration(point, sizes, where)
    unit = point["array"]["unit_ua"]
    for current in (point["ramp"]["current_ua"], point["array"]["branch_ua"], point["array"]["ref_ua"]):
        ratio = current / unit
        if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
            raise spec.SpecError(f"{where}: {current} uA is not a whole number of {unit} uA units")


def _check_degeneration(point, sizes, where):
    present = [key for key in DEGENERATION_KEYS if key in sizes]
    if spec.topology(point) != "degenerated":
        if present:
            raise spec.SpecError(f"{where}: [{NAME}] {', '.join(present)} belong to a degenerated sink, "
                                 f"and the topology is {spec.topology(point)}")
        return
    missing = [key for key in DEGENERATION_KEYS if key not in sizes]
    if missing:
        raise spec.SpecError(f"{where}: [{NAME}] {', '.join(missing)} missing for the degenerated sink")
    model = sizes["degeneration_device"]
    if model not in kit.RESISTORS:
        raise spec.SpecError(f"{where}: [{NAME}] degeneration_device = {model!r} is not a kit resistor "
                             f"that a cell may draw ({', '.join(kit.RESISTORS)})")
    widths = kit.RESISTORS[model]["widths_um"]
    if sizes["degeneration_w"] not in widths:
        raise spec.SpecError(f"{where}: [{NAME}] degeneration_w = {sizes['degeneration_w']!r} um is none of "
                             f"the kit's widths {', '.join(f'{w:g}' for w in widths)} um")
    length = sizes["degeneration_l"]
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not 0 < length < float("inf"):
        raise spec.SpecError(f"{where}: [{NAME}] degeneration_l = {length!r} must be a positive, finite number")


def unit_counts(point):
    """Units of the reference diode, of each output and of the ramp sink."""
    array = point["array"]
    unit = array["unit_ua"]
    return {
        "reference": round(array["ref_ua"] / unit),
        "output":    round(array["branch_ua"] / unit),
        "ramp":      round(point["ramp"]["current_ua"] / unit),
    }


# ---------------------------------------------------------------------------
# Ports and devices
# ---------------------------------------------------------------------------

def ports(point):
    outputs = [f"iout{k}" for k in range(1, point["array"]["branches"] + 1)]
    return ["iref", "vcasc", "vcasco", *outputs, "iramp", "vss"]


def array_rows(point):
    """Two rows of unit roles in common-centroid order, dummies at the ends.

    The second row is the first turned end for end, so every group has its
    centroid at the centre of the array.
    """
    counts = unit_counts(point)
    branches = point["array"]["branches"]
    for role, count in counts.items():
        if count % 2:
            raise spec.SpecError(f"the {role} group has {count} units; two rows need an even count")

    left  = [f"output{k}" for k in range(1, branches // 2 + 1)]
    right = [f"output{k}" for k in range(branches // 2 + 1, branches + 1)]
    ramp_half = counts["ramp"] // 2
    centre = (["ramp"] * (ramp_half // 2) + ["reference"] * (counts["reference"] // 2)
              + ["ramp"] * (ramp_half - ramp_half // 2))

    row = []
    for _ in range(counts["output"] // 2):
        row += left
    row += centre
    for _ in range(counts["output"] // 2):
        row += right

    first = ["dummy"] + row + ["dummy"]
    return [first, list(reversed(first))]


def devices(point):
    """Every device of the cell, unit by unit in array order, then the cascodes and capacitor fingers."""
    sizes = point[NAME]
    unit = dict(model=sizes["unit_device"], w=sizes["unit_w"], l=sizes["unit_l"], body="vss", source="vss")
    branches = range(1, point["array"]["branches"] + 1)
    drains = {"reference": "reference_drain", "ramp": "sink", "dummy": "vss"}
    drains.update({f"output{k}": f"output_drain{k}" for k in branches})
    names = {"reference": "XREF", "ramp": "XSINK", "dummy": "XDUM"}
    names.update({f"output{k}": f"XOUT{k}_" for k in branches})

    degenerated = spec.topology(point) == "degenerated"
    plan, resistors = [], []
    used = Counter()
    for row in array_rows(point):
        for role in row:
            used[role] += 1
            name = f"{names[role]}{used[role]}"
            gate = "vss" if role == "dummy" else "iref"
            group = "output" if role.startswith("output") else role
            source = unit["source"]
            if degenerated and role != "dummy":
                source = f"{name.lower()}_source"
                resistors.append(Device(name=f"XR{name[1:]}", role="degeneration", drain=source, gate="",
                                        source="vss", body="vss", model=sizes["degeneration_device"],
                                        w=sizes["degeneration_w"], l=sizes["degeneration_l"],
                                        group="degeneration"))
            plan.append(Device(name=name, role=role, drain=drains[role], gate=gate, group=group,
                               **dict(unit, source=source)))

    plan.append(Device(name="XCASC", role="cascode", drain="iramp", gate="vcasc", source="sink", body="vss",
                       model=sizes["cascode_device"], w=sizes["cascode_w"], l=sizes["cascode_l"],
                       group="cascode"))
    for k in branches:
        plan.append(Device(name=f"XOCASC{k}", role="output_cascode", drain=f"iout{k}", gate="vcasco",
                           source=f"output_drain{k}", body="vss", model=sizes["cascode_device"],
                           w=sizes["output_cascode_w"], l=sizes["cascode_l"], group="output_cascode"))

    # The reference branch carries an output's current through a cascode of
    # the output cascodes' size on their line, so that the reference units
    # sit at the drain voltage of the output units.
    plan.append(Device(name="XRCASC", role="reference_cascode", drain="iref", gate="vcasco",
                       source="reference_drain", body="vss", model=sizes["cascode_device"],
                       w=sizes["output_cascode_w"], l=sizes["cascode_l"], group="reference_cascode"))

    # MOS capacitors of the gate line and the two cascode lines
    for prefix, role, line in CAPACITORS:
        for k in range(1, sizes[f"{role}_fingers"] + 1):
            plan.append(Device(name=f"{prefix}{k}", role=role, drain="vss", gate=line, source="vss", body="vss",
                               model=sizes["capacitor_device"], w=sizes["capacitor_w"], l=sizes["capacitor_l"],
                               group=role))
    return plan + resistors


# Capacitor fingers: instance prefix, role and the line that each holds
CAPACITORS = (
    ("XCAP",  "gate_capacitor",           "iref"),
    ("XCCAP", "cascode_capacitor",        "vcasc"),
    ("XOCAP", "output_cascode_capacitor", "vcasco"),
)

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Device groups in the order of the netlist, with their titles
GROUPS = [
    ("reference",                "reference diode"),
    ("reference_cascode",        "reference diode cascode"),
    ("output",                   "outputs"),
    ("output_cascode",           "output cascodes"),
    ("ramp",                     "ramp sink"),
    ("degeneration",             "degeneration resistors"),
    ("cascode",                  "ramp cascode"),
    ("gate_capacitor",           "gate-line capacitor"),
    ("cascode_capacitor",        "ramp cascode line capacitor"),
    ("output_cascode_capacitor", "output cascode line capacitor"),
    ("dummy",                    "dummies"),
]


def bench_parameters(point):
    """Conditions of the bench stand-in for the reference and the cascode-line bias branches."""
    return {
        "iref_ua":     f"{point['array']['ref_ua']:g}",
        "vcasc_shift": f"{point[NAME]['cascode_shift_v']:g}",
        "r_bias":      f"{point['bench']['bias_source_kohm']:g}k",
        "ramp_ratio":  f"{point['ramp']['current_ua'] / point['array']['branch_ua']:g}",
        "copy_ratio":  f"{point['array']['branch_ua'] / point['array']['ref_ua']:g}",
    }


# ---------------------------------------------------------------------------
# Layout plan
# ---------------------------------------------------------------------------

# Models that the Tcl draws, and the longest unit L and widest capacitor
# finger whose diffusion the taps still reach within 15 um (LU.2)
DRAWN_MODELS = ("nfet_01v8", "nfet_01v8_lvt")
UNIT_L_MAX   = 26.0
FINGER_W_MAX = 26.0


def layout_plan(point):
    """The devices grouped as the Tcl draws them, after every check."""
    spec.check_design(point)
    if spec.topology(point) != "plain":
        raise LayoutError(f"the writer draws the plain sink only, not the {spec.topology(point)} one; "
                          "its resistors or booster are not drawn yet")
    plan = devices(point)
    rows = array_rows(point)
    names = ports(point)

    strangers = sorted({device.model for device in plan} - set(DRAWN_MODELS))
    if strangers:
        raise LayoutError(f"the writer draws only {' and '.join(DRAWN_MODELS)}, not {', '.join(strangers)}")

    grounds = {device.body for device in plan}
    if len(grounds) != 1 or not grounds <= set(names):
        raise LayoutError(f"every body must be on one ground port, not {sorted(grounds)}")
    ground = grounds.pop()

    placed = _array(plan, rows, ground)
    units = [device for row in placed for device in row]
    others = plan[len(units):]

    cascodes = [device for device in others if device.role == "cascode"]
    references = [device for device in others if device.role == "reference_cascode"]
    outputs = [device for device in others if device.role == "output_cascode"]
    groups = {role: [device for device in others if device.role == role] for _, role, _ in CAPACITORS}
    if len(cascodes) != 1 or len(references) != 1 \
            or 2 + len(outputs) + sum(map(len, groups.values())) != len(others):
        raise LayoutError("the plan must hold one ramp cascode, one reference cascode, the output cascodes "
                          "and the capacitor fingers")
    if not outputs:
        raise LayoutError("the plan holds no output cascode")
    cascode = cascodes[0]
    reference = references[0]

    # Reference cascode. The writer draws it as one more output cascode, so
    # it must have their model and size.
    line = {device.gate for device in units if device.role != "dummy"}.pop()
    reference_drains = sorted({device.drain for device in units if device.role == "reference"})
    if reference_drains != [reference.source]:
        raise LayoutError(f"the reference cascode's source {reference.source} must be the drain net "
                          f"of the reference units, {', '.join(reference_drains) or 'none'}")
    if reference.drain != line or reference.source == line or reference.gate != outputs[0].gate:
        raise LayoutError(f"the reference cascode must have its drain on the gate line {line}, its source "
                          f"off it, and its gate on the output cascodes' line {outputs[0].gate}")
    if (reference.model, reference.w, reference.l) != (outputs[0].model, outputs[0].w, outputs[0].l):
        raise LayoutError("the reference cascode must have the output cascodes' model and size")

    branches = [f"iout{k}" for k in range(1, len(outputs) + 1)]
    drains = {device.drain for device in units}
    if [device.drain for device in outputs] != branches or not set(branches) <= set(names):
        raise LayoutError(f"the output cascodes must drive the ports {', '.join(branches)} in order")
    if len({(device.model, device.w, device.l, device.gate) for device in outputs}) != 1:
        raise LayoutError("the output cascodes differ in model, size or gate")
    if any(device.source not in drains for device in [cascode, reference, *outputs]):
        raise LayoutError("every cascode source must be the drain net of array units")
    if len({cascode.source, reference.source, *(device.source for device in outputs)}) != len(outputs) + 2:
        raise LayoutError("every cascode needs a source net of its own")

    lines = {"gate_capacitor": line, "cascode_capacitor": cascode.gate, "output_cascode_capacitor": outputs[0].gate}
    if len(set(lines.values())) != 3:
        raise LayoutError("the gate line and the two cascode lines must be three nets")
    for role, fingers in groups.items():
        if not fingers:
            raise LayoutError(f"the plan holds no {role} fingers")
        if len({(d.model, d.w, d.l, d.gate, d.drain, d.source) for d in fingers}) != 1 \
                or {fingers[0].drain, fingers[0].source} != {ground} or fingers[0].gate != lines[role]:
            raise LayoutError(f"the {role} fingers must be alike, with gate {lines[role]} "
                              f"and drain and source on {ground}")
    if len({(fingers[0].model, fingers[0].w, fingers[0].l) for fingers in groups.values()}) != 1:
        raise LayoutError("the three capacitors must have fingers of one model and size")
    if groups["gate_capacitor"][0].w > FINGER_W_MAX:
        raise LayoutError(f"capacitor_w = {groups['gate_capacitor'][0].w} um is over the {FINGER_W_MAX} um "
                          "that the taps beside a capacitor row reach within 15 um (LU.2)")

    return {"ground": ground, "rows": placed, "cascode": cascode, "outputs": outputs, "reference": reference,
            "capacitors": [groups[role] for _, role, _ in CAPACITORS], "ports": names}


def _array(plan, rows, ground):
    """The array units row by row, after checking that the Tcl can draw them."""
    count = sum(len(row) for row in rows)
    units = plan[:count]
    if len({len(row) for row in rows}) != 1:
        raise LayoutError("the two array rows differ in length")
    placed, k = [], 0
    for row in rows:
        if row[0] != "dummy" or row[-1] != "dummy":
            raise LayoutError("every array row must end in a dummy at each side")
        placed.append(units[k:k + len(row)])
        for device, role in zip(units[k:k + len(row)], row):
            if device.role != role:
                raise LayoutError(f"{device.name} is a {device.role} unit where the array order has {role}")
        k += len(row)

    models = sorted({device.model for device in units})
    if len(models) != 1:
        raise LayoutError(f"the array units mix the models {' and '.join(models)}; "
                          "every unit must have one model, and only W may differ")
    lengths = sorted({device.l for device in units})
    if len(lengths) != 1:
        raise LayoutError(f"the array units have the lengths {', '.join(f'{l:g}' for l in lengths)} um; "
                          "every unit must have one L, and only W may differ")
    least = kit.DEVICE_LIMITS[models[0]]["w_min"]
    narrow = [device.name for device in units if device.w < least]
    if narrow:
        raise LayoutError(f"the W of {', '.join(narrow)} is under the model's {least} um")
    if any(device.source != ground for device in units):
        raise LayoutError(f"every array unit must have its source on {ground}")
    if len({device.gate for device in units if device.role != "dummy"}) != 1:
        raise LayoutError(f"the array units must share one gate line, not "
                          f"{sorted({device.gate for device in units if device.role != 'dummy'})}")
    if units[0].l > UNIT_L_MAX:
        raise LayoutError(f"unit_l = {units[0].l} um is over the {UNIT_L_MAX} um that the array's taps "
                          "reach within 15 um (LU.2); the writer draws no tap across the rows")
    return placed


# ---------------------------------------------------------------------------
# Magic driver
# ---------------------------------------------------------------------------

def driver(point):
    """The Tcl that sets the cell's sizes, array order and names, and its draw command."""
    layout = layout_plan(point)
    units = [device for row in layout["rows"] for device in row]
    unit = units[0]
    common = Counter(device.w for device in units).most_common(1)[0][0]
    cascode = layout["cascode"]
    outputs = layout["outputs"]
    reference = layout["reference"]
    name_width = max(len(device.name) for device in units)
    role_width = max(len(device.role) for device in units)
    drain_width = max(len(device.drain) for device in units)

    lines = [
        "# devices",
        f"set unit    {{model {unit.subckt} w {common:g} l {unit.l:g}}}",
        f"set cascode {{name {cascode.name} model {cascode.subckt} w {cascode.w:g} l {cascode.l:g} "
        f"drain {cascode.drain} gate {cascode.gate} source {cascode.source}}}",
        f"set outputs {{model {outputs[0].subckt} w {outputs[0].w:g} l {outputs[0].l:g} "
        f"gate {outputs[0].gate} devices {{",
        *(f"    {{{device.name} {device.drain} {device.source}}}" for device in outputs),
        f"}} reference {{{reference.name} {reference.drain} {reference.source}}}}}",
        "",
        "# capacitor fingers, one group for each line",
        "set capacitors {",
    ]
    for fingers in layout["capacitors"]:
        names = [device.name for device in fingers]
        lines += [
            f"    {{model {fingers[0].subckt} w {fingers[0].w:g} l {fingers[0].l:g} gate {fingers[0].gate} names {{",
            *("        " + " ".join(names[k:k + 10]) for k in range(0, len(names), 10)),
            "    }}",
        ]
    lines += [
        "}",
        "",
        "# array rows, left to right: name, role, drain, gate, W",
        "set rows {",
    ]
    for row in layout["rows"]:
        lines.append("    {")
        for device in row:
            lines.append(f"        {{{device.name:<{name_width}} {device.role:<{role_width}} "
                         f"{device.drain:<{drain_width}} {device.gate:<4} {device.w:g}}}")
        lines.append("    }")
    lines += [
        "}",
        "",
        f"set ports {{{' '.join(layout['ports'])}}}",
    ]
    command = f"{NAME}::draw {NAME} {layout['ground']} $unit $rows $cascode $outputs $capacitors $ports"
    return "\n".join(lines), command
