# ---------------------------------------------------------------------------
# test_reference_noise.py : the reference's noise density and its loader
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


from arorampbias import reference_density as density


def _write(tmp_path, change):
    """The committed file with change applied to its parsed record."""
    record = json.loads(density.PATH.read_text())
    change(record)
    path = tmp_path / "density.json"
    path.write_text(json.dumps(record))
    return path


# ---------------------------------------------------------------------------
# Committed file
# ---------------------------------------------------------------------------

def test_every_corner_is_present():
    record = density.load()
    assert set(density.CORNERS) <= set(record["corners"])
    assert density.CORNERS == ("tt_27", "tt_125", "ss_125", "ff_125", "sf_125", "fs_125")


@pytest.mark.parametrize("corner", density.CORNERS)
def test_spectrum_shape(corner):
    entry   = density.load()["corners"][corner]
    freq    = entry["frequency_hz"]
    values  = entry["density_a2_per_hz"]
    assert freq.shape == values.shape and freq.size >= 2 * 8 + 1
    assert freq[0] == pytest.approx(1.0) and freq[-1] == pytest.approx(100e6)
    assert np.all(np.diff(freq) > 0)
    assert np.all(np.isfinite(values)) and np.all(values > 0)


def test_record_names_its_run_and_core():
    record = density.load()
    assert len(record["commit"]) == 40 and int(record["commit"], 16) >= 0
    assert record["command"] == ".venv/bin/python studies/reference_noise/study.py"
    assert record["sizes"]["mn2"]["units"] == 8 and record["sizes"]["r1"]["w_um"] == 0.35
    nominal = record["corners"]["tt_27"]["core_current_ua"]
    assert nominal["mn1"] == pytest.approx(0.5, rel=0.02)
    assert nominal["mn2"] == pytest.approx(0.5, rel=0.02)


# ---------------------------------------------------------------------------
# Refused files
# ---------------------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(density.DensityError, match="file not found"):
        density.load(tmp_path / "density.json")


@pytest.mark.parametrize("text", ["", "{\"format\": 1, \"corners\": {", "\x00\xff garbled", "[1, 2, 3]"])
def test_garbled_file_is_refused(tmp_path, text):
    path = tmp_path / "density.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(density.DensityError, match="not JSON|not a record"):
        density.load(path)


def test_truncated_file_is_refused(tmp_path):
    path = tmp_path / "density.json"
    text = density.PATH.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(density.DensityError, match="not JSON"):
        density.load(path)


def _drop_corner(record):
    del record["corners"]["sf_125"]


def _falling(record):
    record["corners"]["tt_125"]["frequency_hz"][5] = record["corners"]["tt_125"]["frequency_hz"][3]


def _negative(record):
    record["corners"]["ff_125"]["density_a2_per_hz"][10] = -1e-24


def _not_finite(record):
    record["corners"]["ss_125"]["density_a2_per_hz"][0] = math.inf


def _short(record):
    record["corners"]["fs_125"]["density_a2_per_hz"].pop()


def _narrow(record):
    for key in ("frequency_hz", "density_a2_per_hz"):
        del record["corners"]["tt_27"][key][-10:]


def _text_entry(record):
    record["corners"]["tt_27"]["density_a2_per_hz"][2] = "1e-24"


def _old_format(record):
    record["format"] = 0


@pytest.mark.parametrize("change, message", [
    (_drop_corner, "corners missing: sf_125"),
    (_falling,     "tt_125: frequencies must be positive and rising"),
    (_negative,    "ff_125: a density is zero or negative"),
    (_not_finite,  "ss_125: density_a2_per_hz holds a value that is not finite"),
    (_short,       "fs_125: 81 frequencies against 80 densities"),
    (_narrow,      "tt_27: spectrum spans 1 Hz to 1e\\+07 Hz"),
    (_text_entry,  "tt_27: density_a2_per_hz holds an entry that is not a number"),
    (_old_format,  "format 0, 1 expected"),
])
def test_damaged_record_is_refused(tmp_path, change, message):
    with pytest.raises(density.DensityError, match=message):
        density.load(_write(tmp_path, change))
