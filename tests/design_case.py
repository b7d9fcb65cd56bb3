# ---------------------------------------------------------------------------
# design_case.py : the default spec point with its committed sizes case
# ---------------------------------------------------------------------------

from pathlib import Path

from arorampbias import kit, spec

ROOT  = Path(__file__).resolve().parents[1]
POINT = ROOT / kit.DEFAULT_POINT
SIZES = ROOT / "tests" / "cases" / "sizes" / "default.json"


def design():
    """The default spec point with the sizes of tests/cases/sizes/default.json, checked."""
    return spec.load_design(POINT, SIZES)
