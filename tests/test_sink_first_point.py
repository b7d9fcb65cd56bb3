# ---------------------------------------------------------------------------
# test_sink_first_point.py : figures and picks of the sink study
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
MODULE = ROOT / "studies" / "sink_first_point" / "measure.py"

_spec   = importlib.util.spec_from_file_location("sink_first_point_measure", MODULE)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

SWEEP = [round(0.3 + 0.005 * k, 3) for k in range(141)]


def _linear_ramp(change_pct, current=2e-6):
    """A sink current that moves change_pct of its 0.65 V value over the sweep."""
    slope = change_pct / 100 / (SWEEP[-1] - SWEEP[0])
    return [current * (1 + slope * (v - 0.65)) for v in SWEEP]


def _curve(folder, text):
    path = folder / "curve.txt"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Flatness against the limit
# ---------------------------------------------------------------------------

def test_flatness_just_past_the_limit():
    value = measure.flatness_pct(SWEEP, _linear_ramp(1.001))
    assert value == pytest.approx(1.001, rel=1e-9)
    assert not measure.meets(value, 1.0)


def test_flatness_just_under_the_limit():
    value = measure.flatness_pct(SWEEP, _linear_ramp(0.999))
    assert value == pytest.approx(0.999, rel=1e-9)
    assert measure.meets(value, 1.0)


def test_flatness_of_a_knee_by_hand():
    # 1.980 uA at 0.3 V, 1.995 uA at 0.4 V, 2.000 uA at 0.65 V, 2.010 uA at 1.0 V:
    # flatness (2.010 - 1.980) / 2.000 = 1.5 %, low end (1.995 - 1.980) / 2.000 = 0.75 %.
    vcap    = [0.3, 0.4, 0.65, 1.0]
    current = [1.980e-6, 1.995e-6, 2.000e-6, 2.010e-6]
    assert measure.flatness_pct(vcap, current) == pytest.approx(1.5, rel=1e-9)
    assert measure.change_pct(vcap, current, 0.3, 0.4) == pytest.approx(0.75, rel=1e-9)


def test_flatness_needs_a_sink_current_and_a_rising_sweep():
    with pytest.raises(measure.MeasureError):
        measure.flatness_pct(SWEEP, [0.0] * len(SWEEP))
    with pytest.raises(measure.MeasureError):
        measure.flatness_pct(list(reversed(SWEEP)), _linear_ramp(0.5))
    with pytest.raises(measure.MeasureError):
        measure.flatness_pct([0.7, 1.0], [2e-6, 2e-6])


# ---------------------------------------------------------------------------
# gm/ID and the gate line's kT/C share
# ---------------------------------------------------------------------------

def test_kt_c_share_by_hand():
    # kT at 125 C is 1.380649e-23 x 398.15 = 5.4971e-21 J. Over 20 pF that is
    # 2.7486e-10 V^2, or 16.579 uV rms; times gm/ID x span = 8 x 0.8 = 6.4
    # it gives 0.10611 mV. Holding 0.1 mV takes 20 pF x 1.0611^2 = 22.52 pF.
    assert measure.kt_c_share_mv(8.0, 0.8, 125, 20e-12) == pytest.approx(0.10611, rel=1e-4)
    assert measure.cap_for_share_f(8.0, 0.8, 125, 0.1) == pytest.approx(22.52e-12, rel=1e-3)


def test_gm_over_id_ratio_and_capacitance():
    assert measure.gm_over_id(4e-6, 0.5e-6) == pytest.approx(8.0)
    with pytest.raises(measure.MeasureError):
        measure.gm_over_id(4e-6, 0.0)
    # 0.500 uA per output unit against 0.480 uA per sink unit: 0.5 / 0.48 - 1 = 4.1667 %
    assert measure.ratio_error_pct(0.5e-6, 0.48e-6) == pytest.approx(4.1667, rel=1e-4)
    assert measure.capacitance_f(2 * math.pi * 1e5 * 20e-12, 1e5) == pytest.approx(20e-12)
    with pytest.raises(measure.MeasureError):
        measure.kt_c_share_mv(8.0, 0.8, 125, 0.0)


# ---------------------------------------------------------------------------
# Picks, with unequal values in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"ss_125": 0.62, "tt_27": 0.41}, {"tt_27": 0.41, "ss_125": 0.62}])
def test_worst_takes_the_greatest(values):
    assert measure.worst(values) == ("ss_125", 0.62)


@pytest.mark.parametrize("values", [{"ff_125": 0.55, "ss_m40": 0.30}, {"ss_m40": 0.30, "ff_125": 0.55}])
def test_least_takes_the_smallest(values):
    assert measure.least(values) == ("ss_m40", 0.30)


@pytest.mark.parametrize("values", [{10: 1.00, 20: 0.80, 40: 0.77, 80: 0.60},
                                    {80: 0.60, 40: 0.77, 20: 0.80, 10: 1.00}])
def test_widen_stops_at_the_first_small_gain(values):
    assert measure.widen(values, 0.05) == (20, 0.80)


def test_picks_from_nothing_raise():
    for pick in (measure.worst, measure.least):
        with pytest.raises(measure.MeasureError):
            pick({})
    with pytest.raises(measure.MeasureError):
        measure.widen({}, 0.05)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

LOG = """
Circuit: * sink_first_point scan
tt_125.s0.gm_id = 8.01234
tt_125.s0.vgs = 5.86E-01
Note: Simulation executed from .control section
"""


def test_figures_are_read():
    figures = measure.read_figures(LOG, ["tt_125.s0.gm_id", "tt_125.s0.vgs"], "case")
    assert figures == {"tt_125.s0.gm_id": 8.01234, "tt_125.s0.vgs": 0.586}


@pytest.mark.parametrize("text", [
    "",
    "tt_125.s0.vgs = 0.586\n",
    "tt_125.s0.gm_id = \ntt_125.s0.vgs = 0.586\n",
    "tt_125.s0.gm_id = 8.0x\ntt_125.s0.vgs = 0.586\n",
    "tt_125.s0.gm_id = nan\ntt_125.s0.vgs = 0.586\n",
    "tt_125.s0.gm_id = 8.0\ntt_125.s0.gm_id = 8.1\ntt_125.s0.vgs = 0.586\n",
])
def test_missing_empty_or_garbled_figures_raise(text):
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["tt_125.s0.gm_id", "tt_125.s0.vgs"], "case")


def test_log_faults_raise():
    measure.check_log(LOG, "case")
    for text in ("", "   \n", LOG + "Error: no such vector iramp\n", LOG + "doAnalyses: TRAN:  Timestep too small\n"):
        with pytest.raises(measure.MeasureError):
            measure.check_log(text, "case")


def test_curve_is_read(tmp_path):
    path  = _curve(tmp_path, " v-sweep iramp vx\n 3.0e-01 1.95e-06 2.50e-01\n 3.05e-01 1.951e-06 2.51e-01\n")
    curve = measure.read_curve(path, ("iramp", "vx"), "case")
    assert curve["scale"] == [0.3, 0.305]
    assert curve["iramp"] == [1.95e-6, 1.951e-6]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep iramp vx\n",
    " v-sweep iramp\n 3.0e-01 1.95e-06\n 3.05e-01 1.95e-06\n",
    " v-sweep iramp vx\n 3.0e-01 1.95e-06 2.5e-01\n 3.05e-01 1.95e-06\n",
    " v-sweep iramp vx\n 3.0e-01 1.95e-06 2.5e-01\n 3.05e-01 garbled 2.5e-01\n",
])
def test_missing_empty_or_garbled_curves_raise(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_curve(_curve(tmp_path, text), ("iramp", "vx"), "case")
    with pytest.raises(measure.MeasureError):
        measure.read_curve(tmp_path / "absent.txt", ("iramp", "vx"), "case")
