# ---------------------------------------------------------------------------
# __init__.py : layout writer, Magic Tcl for the cell rampsink
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from .. import Error, cells, spec

CELL          = "rampsink"
PROCS         = Path(__file__).resolve().parent
LIBRARY       = ("draw.tcl", "rampsink.tcl")
CHECKOUT      = PROCS.parents[1]
MAGICRC       = "sky130A/libs.tech/magic/sky130A.magicrc"
SUBCELLS      = ("unit", "cascode", "capacitor_upper", "capacitor_lower")
DONE          = "LAYOUT WRITTEN"
UNIT_L_MAX    = 26.0
MODELS        = ("nfet_01v8", "nfet_01v8_lvt")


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
    if len({(device.model, device.w, device.l) for device in units}) != 1:
        raise LayoutError("the array units differ in model or size")
    if any(device.source != ground for device in units):
        raise LayoutError(f"every array unit must have its source on {ground}")
    if units[0].l > UNIT_L_MAX:
        raise LayoutError(f"unit_l = {units[0].l} um is over the {UNIT_L_MAX} um that the array's taps "
                          "reach within 15 um (LU.2); the writer draws no tap across the rows")

    cascodes = [device for device in others if device.role == "cascode"]
    capacitor = [device for device in others if device.role == "cap"]
    if len(cascodes) != 1 or len(cascodes) + len(capacitor) != len(others):
        raise LayoutError("the plan must hold one cascode and the capacitor fingers")
    if len({(d.model, d.w, d.l, d.gate, d.drain, d.source) for d in capacitor}) != 1 \
            or {capacitor[0].drain, capacitor[0].source} != {ground}:
        raise LayoutError(f"the capacitor fingers must be alike, with drain and source on {ground}")

    return {"ground": ground, "rows": placed, "cascode": cascodes[0],
            "capacitor": capacitor, "ports": ports}


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

def driver(point):
    """The Tcl driver for Magic: sizes, array order and names."""
    layout = plan(point)
    unit = layout["rows"][0][0]
    cascode = layout["cascode"]
    capacitor = layout["capacitor"]
    width = max(len(device.name) for row in layout["rows"] for device in row)
    names = [device.name for device in capacitor]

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
        f"set unit      {{model {unit.model} w {unit.w:g} l {unit.l:g}}}",
        f"set cascode   {{name {cascode.name} model {cascode.model} w {cascode.w:g} l {cascode.l:g} "
        f"drain {cascode.drain} gate {cascode.gate} source {cascode.source}}}",
        f"set capacitor {{model {capacitor[0].model} w {capacitor[0].w:g} l {capacitor[0].l:g} "
        f"gate {capacitor[0].gate} names {{",
        *("    " + " ".join(names[k:k + 10]) for k in range(0, len(names), 10)),
        "}}",
        "",
        "# array rows, left to right: name, role, drain, gate",
        "set rows {",
    ]
    for row in layout["rows"]:
        lines.append("    {")
        for device in row:
            lines.append(f"        {{{device.name:<{width}} {device.role:<6} {device.drain:<5} {device.gate}}}")
        lines.append("    }")
    lines += [
        "}",
        "",
        f"set ports {{{' '.join(layout['ports'])}}}",
        "",
        "# draw and write",
        "if {[catch {",
        f"    rampsink::draw {CELL} {layout['ground']} $unit $rows $cascode $capacitor $ports",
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
    return [folder / f"{CELL}.mag", *(folder / f"{CELL}_{name}.mag" for name in SUBCELLS),
            folder / f"{CELL}.gds"]


def write(point, out, run_magic=True):
    """Writes the driver and, with run_magic, draws the cell. Returns the paths written."""
    text = driver(point)
    folder = Path(out)
    place = folder.resolve()
    if place.is_relative_to(CHECKOUT) and not place.is_relative_to(CHECKOUT / "build"):
        raise LayoutError(f"{folder} lies in the source tree; give a folder under build/")
    command = magic_command() if run_magic else None

    folder.mkdir(parents=True, exist_ok=True)
    for path in outputs(folder):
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
