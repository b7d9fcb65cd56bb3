# ---------------------------------------------------------------------------
# studies.py : commit, rounding and raw files of the studies
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import Error, ngspice

ROOT = Path(__file__).resolve().parents[1]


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
