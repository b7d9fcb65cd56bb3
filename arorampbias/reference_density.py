# ---------------------------------------------------------------------------
# density.py : loader of the reference's output current noise
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from . import Error

PATH   = Path(__file__).resolve().parents[1] / "studies" / "reference_noise" / "density.json"
FORMAT = 1

# Corners of the study: tt at 27 C, and every process at 125 C
CORNERS = ("tt_27", "tt_125", "ss_125", "ff_125", "sf_125", "fs_125")

# Band of every spectrum, in Hz
BAND_HZ    = (1.0, 100e6)
BAND_SLACK = 1e-6


class DensityError(Error, ValueError):
    """A density file that the sizer cannot take S_I,ref from."""


def _array(record, key, where):
    values = record.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise DensityError(f"{where}: {key} is not a list of at least two numbers")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise DensityError(f"{where}: {key} holds an entry that is not a number")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise DensityError(f"{where}: {key} holds a value that is not finite")
    return array


def load(path=PATH):
    """The study's record, each corner's frequency_hz and density_a2_per_hz as arrays, once every check holds."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: file not found; run studies/reference_noise/study.py")
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DensityError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise DensityError(f"{path}: not a record")
    if record.get("format") != FORMAT:
        raise DensityError(f"{path}: format {record.get('format')!r}, {FORMAT} expected")

    corners = record.get("corners")
    if not isinstance(corners, dict):
        raise DensityError(f"{path}: no corners")
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DensityError(f"{path}: corners missing: {', '.join(missing)}")

    low, high = BAND_HZ
    for name in CORNERS:
        corner = corners[name]
        where  = f"{path}: corner {name}"
        if not isinstance(corner, dict):
            raise DensityError(f"{where}: not a record")
        freq    = _array(corner, "frequency_hz", where)
        density = _array(corner, "density_a2_per_hz", where)
        if freq.shape != density.shape:
            raise DensityError(f"{where}: {freq.size} frequencies against {density.size} densities")
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise DensityError(f"{where}: frequencies must be positive and rising")
        if abs(freq[0] / low - 1) > BAND_SLACK or abs(freq[-1] / high - 1) > BAND_SLACK:
            raise DensityError(f"{where}: spectrum spans {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz, "
                               f"not {low:.4g} Hz to {high:.4g} Hz")
        if np.any(density <= 0):
            raise DensityError(f"{where}: a density is zero or negative")
        decades = math.log10(high / low)
        if freq.size < 2 * decades + 1:
            raise DensityError(f"{where}: {freq.size} points over {decades:g} decades, fewer than two a decade")
        corner["frequency_hz"]      = freq
        corner["density_a2_per_hz"] = density
    return record
