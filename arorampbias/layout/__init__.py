# ---------------------------------------------------------------------------
# __init__.py : layout writer, Magic Tcl for the cell rampsink
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from .. import Error, cells, spec

CELL          = "rampsink"
PROCS         = Path(__file__).resolve().parent
LIBRARY       = ("draw.tcl", "rampsink.tcl")
CHECKOUT      = PROCS.parents[1]
MAGICRC       = "sky130A/libs.tech/magic/sky130A.magicrc"
DONE          = "LAYOUT WRITTEN"
UNIT_L_MAX    = 26.0
CAP_W_MAX     = 26.0
MODELS        = ("nfet_01v8", "nfet_01v8_lvt")
CAPACITORS    = ("cap", "casc_cap", "output_casc_cap")


class LayoutError(Error):
    """A layout that can't be drawn."""


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def plan(point):
    """The devices of rampsink grouped as the Tcl draws them, after every check."""
    spec.check(point)
    devices = cells.rampsink_devices(point)
    rows = cells.array_rows(point)
    ports = cells.rampsink_ports(point)

    strangers = sorted({device.model for device in devices} - set(MODELS))
    if strangers:
        raise LayoutError(f"the writer draws only {' and '.join(MODELS)}, not {', '.join(strangers)}")

    grounds = {device.body for device in devices}
    if len(grounds) != 1 or not grounds <= set(ports):
        raise LayoutError(f"every body must be on one ground port, not {sorted(grounds)}")
    ground = grounds.pop()

    count = sum(len(row) for row in rows)
    units, others = devices[:count], devices[count:]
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
    least = spec.DEVICE_LIMITS[models[0]]["w_min"]
    narrow = [device.name for device in units if device.w < least]
    if narrow:
        raise LayoutError(f"the W of {', '.join(narrow)} is under the model's {least} um")
    if any(device.source != ground for device in units):
        raise LayoutError(f"every array unit must have its source on {ground}")
    gates = {device.gate for device in units if device.role != "dummy"}
    if len(gates) != 1:
        raise LayoutError(f"the array units must share one gate line, not {sorted(gates)}")
    if units[0].l > UNIT_L_MAX:
        raise LayoutError(f"unit_l = {units[0].l} um is over the {UNIT_L_MAX} um that the array's taps "
                          "reach within 15 um (LU.2); the writer draws no tap across the rows")

    cascodes = [device for device in others if device.role == "cascode"]
    outputs = [device for device in others if device.role == "output_cascode"]
    groups = {role: [device for device in others if device.role == role] for role in CAPACITORS}
    if len(cascodes) != 1 or len(cascodes) + len(outputs) + sum(map(len, groups.values())) != len(others):
        raise LayoutError("the plan must hold one ramp cascode, the output cascodes and the capacitor fingers")
    if not outputs:
        raise LayoutError("the plan holds no output cascode")
    cascode = cascodes[0]

    branches = [f"iout{k}" for k in range(1, len(outputs) + 1)]
    drains = {device.drain for device in units}
    if [device.drain for device in outputs] != branches or not set(branches) <= set(ports):
        raise LayoutError(f"the output cascodes must drive the ports {', '.join(branches)} in order")
    if len({(device.model, device.w, device.l, device.gate) for device in outputs}) != 1:
        raise LayoutError("the output cascodes differ in model, size or gate")
    if any(device.source not in drains for device in [cascode, *outputs]):
        raise LayoutError("every cascode source must be the drain net of array units")
    if len({cascode.source, *(device.source for device in outputs)}) != len(outputs) + 1:
        raise LayoutError("every cascode needs a source net of its own")

    lines = {"cap": gates.pop(), "casc_cap": cascode.gate, "output_casc_cap": outputs[0].gate}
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
    if groups["cap"][0].w > CAP_W_MAX:
        raise LayoutError(f"cap_w = {groups['cap'][0].w} um is over the {CAP_W_MAX} um that the taps "
                          "beside a capacitor row reach within 15 um (LU.2)")

    return {"ground": ground, "rows": placed, "cascode": cascode, "outputs": outputs,
            "capacitors": [groups[role] for role in CAPACITORS], "ports": ports}


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

def driver(point):
    """The Tcl driver for Magic: sizes, array order and names."""
    layout = plan(point)
    units = [device for row in layout["rows"] for device in row]
    unit = units[0]
    common = Counter(device.w for device in units).most_common(1)[0][0]
    cascode = layout["cascode"]
    outputs = layout["outputs"]
    width = max(len(device.name) for device in units)

    lines = [
        "# " + "-" * 75,
        f"# {CELL}.tcl : Magic driver that draws the cell {CELL}",
        "# " + "-" * 75,
        "# Written by arorampbias.layout; rerun `python -m arorampbias layout`.",
        "",
        "crashbackups stop",
        *(f"source {{{PROCS / name}}}" for name in LIBRARY),
        "",
        "# devices",
        f"set unit    {{model {unit.model} w {common:g} l {unit.l:g}}}",
        f"set cascode {{name {cascode.name} model {cascode.model} w {cascode.w:g} l {cascode.l:g} "
        f"drain {cascode.drain} gate {cascode.gate} source {cascode.source}}}",
        f"set outputs {{model {outputs[0].model} w {outputs[0].w:g} l {outputs[0].l:g} "
        f"gate {outputs[0].gate} devices {{",
        *(f"    {{{device.name} {device.drain} {device.source}}}" for device in outputs),
        "}}",
        "",
        "# capacitor fingers, one group for each line",
        "set capacitors {",
    ]
    for fingers in layout["capacitors"]:
        names = [device.name for device in fingers]
        lines += [
            f"    {{model {fingers[0].model} w {fingers[0].w:g} l {fingers[0].l:g} gate {fingers[0].gate} names {{",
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
            lines.append(f"        {{{device.name:<{width}} {device.role:<6} {device.drain:<7} {device.gate:<4} "
                         f"{device.w:g}}}")
        lines.append("    }")
    lines += [
        "}",
        "",
        f"set ports {{{' '.join(layout['ports'])}}}",
        "",
        "# draw and write",
        "if {[catch {",
        f"    rampsink::draw {CELL} {layout['ground']} $unit $rows $cascode $outputs $capacitors $ports",
        f"    rampsink::write {CELL}",
        "} problem]} {",
        '    puts "LAYOUT FAILED: $problem"',
        "    puts $::errorInfo",
        "} else {",
        f'    puts "{DONE}"',
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def magic_command():
    """The batch command line, after checking that Magic and the kit are there."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(root) / MAGICRC
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile} not found; is the sky130A kit installed under PDK_ROOT?")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{CELL}.tcl"]


def outputs(folder):
    """The top cell, every subcell that it uses, and the GDS."""
    top = folder / f"{CELL}.mag"
    used = re.findall(r"^use (\S+)", top.read_text(), re.M) if top.is_file() else []
    return [top, *(folder / f"{name}.mag" for name in sorted(set(used))), folder / f"{CELL}.gds"]


def write(point, out, run_magic=True):
    """Writes the driver and, with run_magic, draws the cell. Returns the paths written."""
    text = driver(point)
    folder = Path(out)
    place = folder.resolve()
    if place.is_relative_to(CHECKOUT) and not place.is_relative_to(CHECKOUT / "build"):
        raise LayoutError(f"{folder} lies in the source tree; give a folder under build/")
    command = magic_command() if run_magic else None

    folder.mkdir(parents=True, exist_ok=True)
    for path in [*outputs(folder), *folder.glob(f"{CELL}_*.mag")]:
        path.unlink(missing_ok=True)
    script = folder / f"{CELL}.tcl"
    script.write_text(text)
    if not run_magic:
        return [script]

    log = folder / f"{CELL}.magic.log"
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    failure = next((line for line in result.stdout.splitlines() if line.startswith("LAYOUT FAILED")), None)
    if failure or result.returncode != 0 or DONE not in result.stdout:
        raise LayoutError(f"magic failed ({failure or f'exit {result.returncode}'}); see {log}")
    missing = [path for path in outputs(folder) if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise LayoutError(f"magic wrote no {', '.join(path.name for path in missing)}; see {log}")
    return [script, *outputs(folder), log]
