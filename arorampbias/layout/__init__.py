# ---------------------------------------------------------------------------
# __init__.py : Magic runner that draws a cell from its Tcl
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import Error, kit

PROCS    = Path(__file__).resolve().parent
LIBRARY  = "draw.tcl"
CHECKOUT = PROCS.parents[1]
DONE     = "LAYOUT WRITTEN"

# A Magic run still going after this many seconds is stopped as hung. The
# largest cell of the tests draws in about ten seconds.
GUARD_S  = 600


class LayoutError(Error):
    """A layout that can't be drawn."""


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

def driver(cell, point):
    """The Tcl script that Magic runs: the shared library, the cell's procs, its values and its draw command."""
    values, command = cell.driver(point)
    return "\n".join([
        "# " + "-" * 75,
        f"# {cell.NAME}.tcl : Magic driver that draws the cell {cell.NAME}",
        "# " + "-" * 75,
        "# Written by arorampbias.layout; rerun `python -m arorampbias layout`.",
        "",
        "crashbackups stop",
        f"source {{{PROCS / LIBRARY}}}",
        f"source {{{PROCS / cell.LAYOUT_TCL}}}",
        "",
        values,
        "",
        "# draw and write",
        "if {[catch {",
        f"    {command}",
        f"    draw::write {cell.NAME}",
        "} problem]} {",
        '    puts "LAYOUT FAILED: $problem"',
        "    puts $::errorInfo",
        "} else {",
        f'    puts "{DONE}"',
        "}",
        "quit -noprompt",
        "",
    ])


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def magic_command(script):
    """The batch command line for a script, after checking that Magic and the kit are there."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(root) / kit.MAGICRC
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile} not found; is the {kit.NODE} kit installed under PDK_ROOT?")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def run_magic(script, folder, guard_s=None):
    """Runs one Tcl script in Magic's batch mode in folder; a hung run is stopped and refused."""
    command = magic_command(script)
    guard_s = GUARD_S if guard_s is None else guard_s
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=guard_s)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic was still running {script} after {guard_s:g} s and was stopped as hung") from None


def outputs(name, folder):
    """The top cell, every subcell that it uses, and the GDS."""
    top = folder / f"{name}.mag"
    used = re.findall(r"^use (\S+)", top.read_text(), re.M) if top.is_file() else []
    return [top, *(folder / f"{part}.mag" for part in sorted(set(used))), folder / f"{name}.gds"]


def write(cell, point, out, draw=True):
    """Writes the driver of one cell and, with draw, runs Magic on it. Returns the paths written."""
    text = driver(cell, point)
    folder = Path(out)
    place = folder.resolve()
    if place.is_relative_to(CHECKOUT) and not place.is_relative_to(CHECKOUT / "build"):
        raise LayoutError(f"{folder} lies in the source tree; give a folder under build/")
    script = folder / f"{cell.NAME}.tcl"
    if draw:
        magic_command(script.name)

    folder.mkdir(parents=True, exist_ok=True)
    for path in [*outputs(cell.NAME, folder), *folder.glob(f"{cell.NAME}_*.mag")]:
        path.unlink(missing_ok=True)
    script.write_text(text)
    if not draw:
        return [script]

    log = folder / f"{cell.NAME}.magic.log"
    result = run_magic(script.name, folder)
    log.write_text(result.stdout + result.stderr)
    failure = next((line for line in result.stdout.splitlines() if line.startswith("LAYOUT FAILED")), None)
    if failure or result.returncode != 0 or DONE not in result.stdout:
        raise LayoutError(f"magic failed ({failure or f'exit {result.returncode}'}); see {log}")
    missing = [path for path in outputs(cell.NAME, folder) if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise LayoutError(f"magic wrote no {', '.join(path.name for path in missing)}; see {log}")
    return [script, *outputs(cell.NAME, folder), log]
