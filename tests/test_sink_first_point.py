# ---------------------------------------------------------------------------
# test_sink_first_point.py : figures and picks of the sink study
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "studies" / "sink_first_point"


def _load(name, path):
    found  = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


measure = _load("sink_first_point_measure", FOLDER / "measure.py")
study   = _load("sink_first_point_study", FOLDER / "study.py")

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
    assert measure.cap_for_share_f(8.0, 0.8, 125, 0.1) == pytest.approx(22.52e-12, rel=1e-3, abs=0)


def test_gm_over_id_and_capacitance():
    assert measure.gm_over_id(4e-6, 0.5e-6) == pytest.approx(8.0)
    with pytest.raises(measure.MeasureError):
        measure.gm_over_id(4e-6, 0.0)
    assert measure.capacitance_f(2 * math.pi * 1e5 * 20e-12, 1e5) == pytest.approx(20e-12, rel=1e-6, abs=0)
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


@pytest.mark.parametrize("values", [{"c8x0.5": 5.2, "c4x0.5": 3.1, "c16x1": 9.0},
                                    {"c16x1": 9.0, "c4x0.5": 3.1, "c8x0.5": 5.2}])
def test_ordered_runs_from_least_to_greatest(values):
    assert measure.ordered(values) == ["c4x0.5", "c8x0.5", "c16x1"]


@pytest.mark.parametrize("order", [(0.10, 0.14, 0.18), (0.18, 0.14, 0.10)])
def test_least_holding_skips_a_guard_past_its_ceiling(order):
    # the least slope, at 0.10 V, has a flatness past 0.9 %, so 0.14 V wins
    slopes   = {0.10: 2.4, 0.14: 3.3, 0.18: 5.7}
    flatness = {0.10: 0.901, 0.14: 0.899, 0.18: 0.85}
    picked = measure.least_holding({k: slopes[k] for k in order}, {k: flatness[k] for k in order}, 0.9)
    assert picked == (0.14, 3.3)


def test_least_holding_with_no_guard_under_the_ceiling_raises():
    with pytest.raises(measure.MeasureError):
        measure.least_holding({0.1: 2.0, 0.2: 3.0}, {0.1: 1.2, 0.2: 1.1}, 0.9)


def test_picks_from_nothing_raise():
    for pick in (measure.worst, measure.least, measure.ordered):
        with pytest.raises(measure.MeasureError):
            pick({})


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


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    LOG + "Error: no such vector iramp\n",
    LOG + "doAnalyses: TRAN:  Timestep too small\n",
    LOG + " meas tran a_seg6 trig v(ramp) val=0.45 fall=1 targ v(ramp) val=0.35 fall=1 failed!\n",
    "Netlist line no. 35:\nUndefined parameter [vdd]\nCannot compute substitute\n",
    LOG + "Unable to open input file bench_bias.spice\n",
])
def test_log_faults_raise(text):
    with pytest.raises(measure.MeasureError):
        measure.check_log(text, "case")


def test_a_clean_log_passes():
    measure.check_log(LOG, "case")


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


# ---------------------------------------------------------------------------
# Slope estimate
# ---------------------------------------------------------------------------

EDGES  = (0.95, 0.85, 0.75, 0.65, 0.55, 0.45, 0.35)
MIDDLE = (0.70, 0.60)
PORT   = [0.3, 1.0]


def _segments_for(change_pct):
    """Six segment slopes whose spread is change_pct of a middle slope of 1."""
    return [1.0, 1.0 + change_pct / 100, 1.0, 1.0, 1.0, 1.0], 1.0


def test_slope_just_past_the_limit():
    value = measure.slope_change_pct(*_segments_for(1.001))
    assert value == pytest.approx(1.001, rel=1e-9)
    assert not measure.meets(value, 1.0)


def test_slope_just_under_the_limit():
    value = measure.slope_change_pct(*_segments_for(0.999))
    assert value == pytest.approx(0.999, rel=1e-9)
    assert measure.meets(value, 1.0)


def test_slope_estimate_of_a_port_step_by_hand():
    # 2 uA throughout; the port adds 1 fF at and below 0.45 V only. The last
    # segment then charges 101 fF against 100 fF elsewhere, so its slope is
    # 100/101 of the others: 100 (1 - 100/101) = 0.990099 %.
    vcap      = [0.3, 1.0]
    current   = [2e-6, 2e-6]
    port_vcap = [0.3, 0.45, 0.4500001, 1.0]
    port_cap  = [1e-15, 1e-15, 0.0, 0.0]
    value = measure.quasi_static_slope_pct(vcap, current, port_vcap, port_cap, 100e-15, EDGES, MIDDLE)
    assert value == pytest.approx(100 * (1 - 100 / 101), rel=1e-4)


@pytest.mark.parametrize("k", [0.1, -0.1])
def test_slope_estimate_of_a_sloped_current_by_hand(k):
    # I = i0 (1 + k (V - 0.65)) on 100 fF alone: t = C / (i0 k) ln(I(high) / I(low))
    vcap    = [round(0.3 + 0.005 * n, 3) for n in range(141)]
    current = [2e-6 * (1 + k * (v - 0.65)) for v in vcap]

    def slope(high, low):
        ratio = (1 + k * (high - 0.65)) / (1 + k * (low - 0.65))
        return (high - low) / (100e-15 / (2e-6 * k) * math.log(ratio))

    segments = [slope(high, low) for high, low in zip(EDGES, EDGES[1:])]
    expected = 100 * (max(segments) - min(segments)) / slope(*MIDDLE)
    value = measure.quasi_static_slope_pct(vcap, current, PORT, [0.0, 0.0], 100e-15, EDGES, MIDDLE)
    assert value == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(5.0, rel=0.01)


def test_slope_estimate_needs_a_sink_current_and_falling_segments():
    with pytest.raises(measure.MeasureError):
        measure.quasi_static_slope_pct([0.3, 1.0], [-2e-6, 2e-6], PORT, [0, 0], 100e-15, EDGES, MIDDLE)
    with pytest.raises(measure.MeasureError):
        measure.segment_time([0.3, 1.0], [2e-6, 2e-6], PORT, [0, 0], 100e-15, 0.35, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.segment_time([0.3, 1.0], [2e-6, 2e-6], PORT, [0, 0], 0.0, 0.45, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.slope_change_pct([], 1.0)


# ---------------------------------------------------------------------------
# Study decks and picks
# ---------------------------------------------------------------------------

BIAS    = ".include $ROOT/build/netlist/bench_bias.spice\n"
STANDIN = ".include $ROOT/benches/standin.spice\n"
BENCH   = f"""* bench
{BIAS}{STANDIN}
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0 rampsink
Xbias iref vcasc vcasco bias_standin
"""


def test_bench_includes_point_at_the_run_folder():
    text = study.with_local_includes(BENCH, "case")
    assert ".include bench_bias.spice" in text
    assert ".include standin.spice" in text
    assert "$ROOT" not in text


@pytest.mark.parametrize("text", [BENCH.replace(BIAS, ""), BENCH + BIAS, BENCH.replace(STANDIN, ""), BENCH + STANDIN])
def test_bench_without_one_of_each_include_raises(text):
    with pytest.raises(study.StudyError):
        study.with_local_includes(text, "case")


def test_rows_and_limits_come_from_the_signoff_files():
    rows = {row.name: row for row in study.load_rows()}
    assert (rows["ramp_flatness"].limit, rows["ramp_flatness"].kind) == (1.0, "specification")
    assert (rows["ramp_slope"].bench, rows["ramp_slope"].figure) == ("ramp", "slope_change_pct")
    assert rows["ramp_repeat"].limit == 1.56
    assert rows["output_to_output"].kind == "project"
    assert {row.kind for row in rows.values()} == {"specification", "project"}


@pytest.mark.parametrize("ladder", [(4, 10, 20, 40), (40, 20, 10, 4)])
def test_fewest_fingers_takes_the_least_count_within_tolerance(ladder):
    # 4 fingers is 0.10 past the best slope, 10 fingers 0.04 past it
    figures = {4: {"slope": 6.10, "repeat": 0.30}, 10: {"slope": 6.04, "repeat": 0.08},
               20: {"slope": 6.02, "repeat": 0.05}, 40: {"slope": 6.00, "repeat": 0.04}}
    assert study.fewest_fingers(ladder, figures, {"slope": 0.05, "repeat": 0.05}) == 10


@pytest.mark.parametrize("ladder", [(4, 60), (60, 4)])
def test_fewest_fingers_keeps_a_small_count_that_is_best(ladder):
    figures = {4: {"deviation": 1.40}, 60: {"deviation": 1.75}}
    assert study.fewest_fingers(ladder, figures, {"deviation": 0.05}) == 4


def test_fewest_fingers_just_past_and_just_under_the_tolerance():
    past  = {4: {"slope": 5.0501}, 40: {"slope": 5.0}}
    under = {4: {"slope": 5.0499}, 40: {"slope": 5.0}}
    assert study.fewest_fingers((4, 40), past, {"slope": 0.05}) == 40
    assert study.fewest_fingers((4, 40), under, {"slope": 0.05}) == 4


def test_bench_figures_are_read_from_a_ramp_log():
    log = ("repeat_err_mv = 0.0191\nzero_err_mv = -8.39984\nslope_change_pct = 6.54226\n"
           "icap_ua = 1.63334\n")
    figures = measure.read_figures(log, study.BENCH_FIGURES["ramp"], "case")
    assert figures["slope_change_pct"] == pytest.approx(6.54226)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(log.replace("slope_change_pct = 6.54226", "slope_change_pct = "),
                             study.BENCH_FIGURES["ramp"], "case")


def test_a_measure_is_read_with_its_trigger_and_target():
    log = "s_start             =  4.360500e-07\ns_time              =  3.056429e-08 targ=  4.695906e-07 trig=  4.390263e-07\n"
    assert measure.read_measure(log, "s_time", "case") == pytest.approx(3.056429e-08, rel=1e-6, abs=0)
    assert measure.read_measure(log, "s_start", "case") == pytest.approx(4.3605e-07, rel=1e-6, abs=0)
    for text in ("", log.replace("3.056429e-08", "failed"), log + log):
        with pytest.raises(measure.MeasureError):
            measure.read_measure(text, "s_time", "case")
