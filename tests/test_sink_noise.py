# ---------------------------------------------------------------------------
# test_sink_noise.py : picks of the noise sizing study
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from arorampbias import kit

ROOT = Path(__file__).resolve().parents[1]


def _load(name, path):
    found  = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


study = _load("sink_noise_study", ROOT / "studies" / "sink_noise" / "study.py")
Point = study.Point
HOT   = study.HOT


def _results(point, noise, flatness):
    """Hot-corner results of one point: every corner at 90 % of the worst, the worst at the last."""
    results = {}
    for k, corner in enumerate(HOT):
        scale = 1.0 if k == len(HOT) - 1 else 0.9
        results[(point, "noise", corner)] = {"ramp_noise_mv": noise * scale}
        results[(point, "flatness", corner)] = {"ramp_change_pct": flatness * scale}
    return results


# ---------------------------------------------------------------------------
# Limits and grid
# ---------------------------------------------------------------------------

def test_limits_are_the_specification_rows():
    assert (study.NOISE_MAX_MV, study.FLATNESS_MAX_PCT) == (1.2, 1.0)


def test_missing_limit_row_stops_the_study(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rampbias.limits.toml").write_text('[[spec]]\nname = "ramp_flatness"\nmax = 1.0\n')
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(study.StudyError, match="row ramp_noise with a max is missing"):
        study.row_limit("ramp_noise")


def test_unit_size_keeps_the_length_and_rounds_the_width():
    assert study.unit_size(13.5, 0.1156) == (1.56, 13.5)
    assert study.unit_size(13.5, 0.11) == (1.49, 13.5)


def test_grid_stays_inside_the_model_bins():
    limits = kit.DEVICE_LIMITS["nfet_01v8_lvt"]
    for length in study.LENGTHS_UM:
        for ratio in study.RATIOS:
            w, l = study.unit_size(length, ratio)
            assert w >= limits["w_min"] and limits["l_min"] <= l <= limits["l_max"]


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.1, 1.3), (1.3, 1.1)])
def test_worst_takes_the_greatest_in_either_order(values):
    point = Point(1.5, 13.5, 0.08, 140)
    results = {(point, "noise", corner): {"ramp_noise_mv": 1.0} for corner in HOT}
    results[(point, "noise", HOT[0])] = {"ramp_noise_mv": values[0]}
    results[(point, "noise", HOT[1])] = {"ramp_noise_mv": values[1]}
    assert study.worst(results, point, "noise", "ramp_noise_mv", HOT) == (1.3, HOT[values.index(1.3)])


@pytest.mark.parametrize("noise, flatness, expected", [
    (1.14, 0.90, 0.05),      # noise sets the margin
    (1.08, 0.95, 0.05),      # flatness sets it
    (1.2012, 0.5, -0.001),   # just past the noise limit
    (1.0, 1.001, -0.001),    # just past the flatness limit
])
def test_margin_is_the_smaller_of_the_two(noise, flatness, expected):
    assert study.margin(noise, flatness) == pytest.approx(expected, abs=1e-9)


def test_point_margin_reads_the_worst_corner():
    point = Point(1.5, 13.5, 0.08, 140)
    assert study.point_margin(_results(point, 1.14, 0.5), point) == pytest.approx(0.05)


@pytest.mark.parametrize("order", [(0, 70, 140), (140, 70, 0)])
def test_fewest_fingers_within_tolerance_in_either_order(order):
    # 70 fingers lie 0.004 mV over the least, 0 fingers 0.006 mV: 70 is kept
    noise = {0: 1.156, 70: 1.154, 140: 1.150}
    ladder, results = [], {}
    for fingers in order:
        point = Point(1.5, 13.5, 0.08, fingers)
        ladder.append(point)
        results.update(_results(point, noise[fingers], 0.9))
    assert study.fewest_fingers(results, ladder).fingers == 70


def test_fewest_fingers_just_past_tolerance():
    # 0.0051 mV over the least is out, so the larger capacitor stays
    ladder = [Point(1.5, 13.5, 0.08, 70), Point(1.5, 13.5, 0.08, 140)]
    results = {**_results(ladder[0], 1.1551, 0.9), **_results(ladder[1], 1.15, 0.9)}
    assert study.fewest_fingers(results, ladder).fingers == 140


def test_missing_run_stops_the_pick():
    point = Point(1.5, 13.5, 0.08, 140)
    results = _results(point, 1.1, 0.9)
    del results[(point, "noise", HOT[2])]
    with pytest.raises(KeyError):
        study.point_margin(results, point)
