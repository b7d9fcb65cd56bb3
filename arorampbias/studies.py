# ---------------------------------------------------------------------------
# studies.py : bench copies, rows, records and raw files of the studies
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import Error, kit, ngspice

ROOT    = Path(__file__).resolve().parents[1]
POINT   = ROOT / kit.DEFAULT_POINT
CONFIG  = ROOT / "signoff" / "rampbias.toml"
BENCHES = ROOT / "benches" / "rampsink"
STANDIN = ROOT / "benches" / "standin.spice"
DECK    = "run.sp"
LOG     = "run.log"

# Each bench's includes, and the run folder's own file for each
INCLUDES = {
    ".include $ROOT/build/netlist/bench_bias.spice": ".include bench_bias.spice",
    ".include $ROOT/benches/standin.spice":          ".include standin.spice",
}


class StudyError(Error, RuntimeError):
    """A bench, a row, a run or a figure that a study cannot use."""


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:   str
    bench:  str
    figure: str
    limit:  float
    unit:   str
    kind:   str


def load_rows(names, figures, config=CONFIG):
    """The named rows of the sign-off configuration with their max limits.

    figures maps each bench to the figures that the study reads from it; a
    row on any other figure is refused.
    """
    config = Path(config)
    settings = tomllib.loads(config.read_text())
    limits = tomllib.loads((ROOT / settings["include"]).read_text())
    found  = {entry["name"]: entry for entry in settings.get("spec", []) + limits.get("spec", [])}
    rows   = []
    for name in names:
        if name not in found:
            raise StudyError(f"{config}: row {name} is missing")
        entry = found[name]
        if "max" not in entry or "min" in entry:
            raise StudyError(f"row {name}: the study judges rows with a max alone")
        bench, figure = entry["figure"].split(".")
        if figure not in figures.get(bench, ()):
            raise StudyError(f"row {name}: figure {entry['figure']} is not one that the study reads")
        kind = ("stretch" if entry.get("stretch") else
                "specification" if name in {row["name"] for row in limits.get("spec", [])} else "project")
        rows.append(Row(name, bench, figure, float(entry["max"]), entry["unit"], kind))
    return rows


# ---------------------------------------------------------------------------
# Benches and commands
# ---------------------------------------------------------------------------

def with_local_includes(text, where):
    """The bench with its bias and stand-in includes pointed at the run folder's own files."""
    for include, local in INCLUDES.items():
        count = sum(line.strip() == include for line in text.splitlines())
        if count != 1:
            raise StudyError(f"{where}: expected one line `{include}`, found {count}")
        text = text.replace(include, local)
    return text


def simulate(folder, files, where):
    """Writes a run's files into a fresh folder and runs its deck; the checked log text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return ngspice.simulate(DECK, folder, where, log_name=LOG)


def command(main):
    """Runs a study's main; a project error ends it with one line and status 1."""
    try:
        sys.exit(main())
    except Error as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


class StudyFileError(Error, ValueError):
    """A git state or raw file that a study cannot record."""


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def git_state(outputs):
    """HEAD, and whether the tree matches it apart from the study's own outputs and the venv link."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise StudyFileError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout
    allowed = {str(Path(path).resolve().relative_to(ROOT)) for path in outputs} | {".venv"}
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()]
    return git("rev-parse", "HEAD").strip(), all(path in allowed for path in changed)


def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


def rounded(entry):
    """Every float of a nested record to six significant digits."""
    if isinstance(entry, dict):
        return {key: rounded(value) for key, value in entry.items()}
    if isinstance(entry, (list, tuple)):
        return [rounded(value) for value in entry]
    return significant(entry) if isinstance(entry, float) else entry


# ---------------------------------------------------------------------------
# Run folders and raw files
# ---------------------------------------------------------------------------

def run_folder(folder):
    """A fresh folder for one ngspice run, with the kit's spinit on one thread."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(ngspice.kit_models()))
    return folder


def read_raw(path):
    """Plot name and traces of an ngspice raw file, each trace real and finite."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise StudyFileError(f"{path}: no raw file written")
    try:
        raw   = RawRead(str(path), dialect="ngspice", verbose=False)
        plot  = raw.get_raw_property("Plotname")
        waves = {name: np.asarray(raw.get_trace(name).get_wave()) for name in raw.get_trace_names()}
    except Exception as error:          # spicelib raises several kinds on a bad file
        raise StudyFileError(f"{path}: not a readable ngspice raw file ({type(error).__name__}: {error})") from None
    for name, wave in waves.items():
        if np.iscomplexobj(wave) and np.any(wave.imag != 0):
            raise StudyFileError(f"{path}: trace {name} is complex")
        if not np.all(np.isfinite(wave.real)):
            raise StudyFileError(f"{path}: trace {name} holds a value that is not finite")
    return plot, {name: wave.real.astype(float) for name, wave in waves.items()}
