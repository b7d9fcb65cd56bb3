# ---------------------------------------------------------------------------
# ngspice.py : batch runs of ngspice and their printed figures
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import Error, kit

FIGURE     = re.compile(r"^\s*([A-Za-z_][\w.]*) = (.*?)\s*$")
LOG_FAULTS = re.compile(r"^[ \t]*(error|fatal)\b|aborted|timestep too small|singular matrix|failed!|"
                        r"^[ \t]*undefined parameter|cannot compute substitute|unable to open",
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
# Kit
# ---------------------------------------------------------------------------

def kit_models():
    """The kit's combined model folder, once ngspice, its library and spinit are found."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    folder = Path(root) / kit.MODELS
    for name in ("sky130.lib.spice", "spinit"):
        if not (folder / name).is_file():
            raise NgspiceError(f"{folder / name} is missing")
    return folder


def spiceinit(folder):
    """The kit's spinit for a run folder, on one thread and without reference values."""
    return (Path(folder) / "spinit").read_text().rstrip("\n") + "\nset num_threads=1\nset norefvalue\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# spicelib reads LTspice and QSPICE logs only, so the ngspice log is read here.
# One thread a run: the command line defines num_threads, and OpenMP is held
# to one thread as well.
COMMAND = ["ngspice", "-b", "-D", "num_threads=1"]
LOG     = "ngspice.log"

# A run still going after this many seconds is stopped as hung. The
# longest runs of the project (a sweep of the device tables, a bench of a
# study) take about a minute on a loaded machine.
GUARD_S = 600


def simulate(deck, folder, where, log_name=LOG, guard_s=None):
    """Runs one deck in batch in folder, keeps its log, and returns the checked log text."""
    if shutil.which("ngspice") is None:
        raise NgspiceError(f"{where}: ngspice is not on the PATH")
    guard_s = GUARD_S if guard_s is None else guard_s
    folder = Path(folder)
    log = folder / log_name
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as stream:
        try:
            result = subprocess.run([*COMMAND, str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment, check=False, timeout=guard_s)
        except subprocess.TimeoutExpired:
            raise NgspiceError(f"{where}: ngspice was still running after {guard_s:g} s and was stopped "
                               f"as hung (see {log})") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NgspiceError(f"{where}: ngspice returned {result.returncode} (see {log})")
    check_log(text, f"{where} (see {log})")
    return text


def run(deck, folder, names, where):
    """Runs one deck and returns the named figures, each printed once as `name = value`."""
    text = simulate(deck, folder, where)
    return read_figures(text, names, f"{where} (see {Path(folder) / LOG})")


def run_all(tasks, jobs):
    """Runs {key: (function, arguments)} with jobs at a time; the first failure cancels the rest and is raised."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in tasks.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception:
                for other in futures.values():
                    other.cancel()
                raise
    return results
