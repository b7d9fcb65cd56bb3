# ---------------------------------------------------------------------------
# ngspice.py : batch runs of ngspice and their printed figures
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import Error

FIGURE     = re.compile(r"^\s*([A-Za-z_][\w.]*) = (.*?)\s*$")
LOG_FAULTS = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix|failed!|"
                        r"^\s*undefined parameter|cannot compute substitute|unable to open",
                        re.IGNORECASE | re.MULTILINE)


class NgspiceError(Error, ValueError):
    """An ngspice run or output that does not give a figure."""


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise NgspiceError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NgspiceError(f"{what}: {text!r} is not a finite number")
    return value


def check_log(text, where):
    if not text or not text.strip():
        raise NgspiceError(f"{where}: ngspice wrote nothing")
    fault = LOG_FAULTS.search(text)
    if fault:
        line = text[text.rfind("\n", 0, fault.start()) + 1:].splitlines()[0]
        raise NgspiceError(f"{where}: ngspice reports a fault: {line.strip()}")


def read_figures(text, names, where):
    """Every name must appear exactly once as `name = value`."""
    wanted = set(names)
    found  = {}
    for line in (text or "").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise NgspiceError(f"{where}: figure {name} is printed twice")
        found[name] = number(value, f"{where}: figure {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"{where}: figures missing from the ngspice output: {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(deck, folder, names, where):
    """Runs `ngspice -b deck` in folder, keeps its log, and returns the named figures."""
    if shutil.which("ngspice") is None:
        raise NgspiceError(f"{where}: ngspice is not on the PATH")
    folder = Path(folder)
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NgspiceError(f"{where}: ngspice returned {result.returncode} (see {log})")
    check_log(text, f"{where} (see {log})")
    return read_figures(text, names, f"{where} (see {log})")
