# ---------------------------------------------------------------------------
# studies.py : bench copies and sign-off rows for the studies
# ---------------------------------------------------------------------------

import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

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
