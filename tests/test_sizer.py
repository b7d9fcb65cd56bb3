# ---------------------------------------------------------------------------
# test_sizer.py : sizer bounds, refusals and predictions against the benches
# ---------------------------------------------------------------------------

import copy
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from arorampbias import equations, gmid, kit, netlist, ngspice, record, sizer, sizing_report, spec
from arorampbias.__main__ import main
from arorampbias.cells import rampsink
from arorampbias.post import noise as post

import design_case

ROOT    = Path(__file__).resolve().parents[1]
POINT   = ROOT / kit.DEFAULT_POINT
BENCHES = ROOT / "benches" / "rampsink"

# Listed misses: cases that fail today, kept in without failing CI
MISSES = {}


@pytest.fixture(scope="module")
def sizing():
    return sizer.size(spec.load(POINT))


@pytest.fixture(scope="module")
def predicted(sizing):
    return sizer.predictions(sizing)


def _point(**changes):
    point = spec.load(POINT)
    for (table, key), value in changes.items():
        point[table][key] = value
    return point


# ---------------------------------------------------------------------------
# Default point
# ---------------------------------------------------------------------------

def test_default_point_gives_the_committed_sizes(sizing):
    """tests/cases/sizes/default.json holds the sizer's sizes for the default point."""
    committed = json.loads(design_case.SIZES.read_text())
    assert sizing.sizes == committed["cells"][rampsink.NAME]
    spec.design(sizing.point, {rampsink.NAME: sizing.sizes})


def test_chosen_point_keeps_every_bound(sizing, predicted):
    ramp = sizing.facts["ramp"]
    block = max(entry["block_mv"] for entry in predicted["noise"].values())
    assert block <= 1e3 * ramp.noise_max * (1 - sizer.NOISE_MARGIN)
    assert max(predicted["flatness"][corner] for corner in sizer.HOT) <= ramp.flat_max * (1 - sizer.FLATNESS_MARGIN)
    assert predicted["mismatch"][sizer.COLD_MISMATCH]["output_pair_pct"] <= ramp.sigma_target
    assert set(predicted["flatness"]) == set(kit.CORNERS)


def test_sigma_target_from_the_sample_error():
    ramp = sizer.requirements(spec.load(POINT))
    assert ramp.sigma_target == pytest.approx(1.5 / (1 + 2.7 / math.sqrt(78)), rel=1e-12)
    assert ramp.sigma_target == pytest.approx(1.149, abs=1e-3)


def test_committed_sizing_report_is_the_sizer_s(sizing, predicted):
    """doc/sizing.md is the sizing report of the default point beside the recorded run."""
    text = sizing_report.report(sizing, predicted, kit.DEFAULT_POINT, record.load())
    assert (ROOT / "doc" / "sizing.md").read_text() == text


# ---------------------------------------------------------------------------
# Worst and least
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"ss_125": 1.0, "ff_125": 2.0}, (2.0, "ff_125")),
    ({"ff_125": 2.0, "ss_125": 1.0}, (2.0, "ff_125")),
])
def test_worst_takes_the_greatest_in_both_orders(values, expected):
    assert sizer.worst(values) == expected


@pytest.mark.parametrize("values, expected", [
    ({"ss_125": 1.0, "ff_125": 2.0}, (1.0, "ss_125")),
    ({"ff_125": 2.0, "ss_125": 1.0}, (1.0, "ss_125")),
])
def test_least_takes_the_smallest_in_both_orders(values, expected):
    assert sizer.least(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(sizer.SizerError):
        sizer.worst({})


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def test_unit_just_inside_and_just_outside_the_mismatch_target():
    """The unit of a ratio is the least area that meets the target; 0.01 um less W misses it."""
    table = gmid.load(sizer.DEVICE)
    ramp = sizer.requirements(spec.load(POINT))
    unit, sigma = sizer.unit_for_ratio(table, ramp, 0.11)
    assert sigma <= ramp.sigma_target
    shorter = sizer.Device(unit.w, unit.l - sizer.UNIT_LENGTH_STEP)
    assert sizer.output_sigma(table, ramp, shorter) > ramp.sigma_target


def test_fewest_picks_the_least_count_that_passes():
    assert sizer.fewest(lambda count: count >= 37) == 37
    assert sizer.fewest(lambda count: count >= 0) == 0
    assert sizer.fewest(lambda count: False, limit=64) is None


def test_noise_bound_refuses_a_noise_limit_of_0_6_mv(tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(POINT.read_text().replace("noise_max_mv     = 1.2", "noise_max_mv     = 0.6"))
    out = tmp_path / "sizes"
    assert main(["size", "--point", str(point), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "infeasible" in error and "0.6 mV" in error
    assert "tt_m40" in error or "_125" in error
    assert not out.exists()


def test_mismatch_bound_refuses_a_sigma_of_0_3_percent(tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(POINT.read_text().replace("sigma_max_pct = 1.5", "sigma_max_pct = 0.3"))
    out = tmp_path / "sizes"
    assert main(["size", "--point", str(point), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "infeasible: the mismatch bound" in error and "tt_m40" in error
    assert not out.exists()


def test_headroom_bound_refuses_a_ramp_down_to_0_2_v(tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(POINT.read_text().replace("vcap_min_v       = 0.3", "vcap_min_v       = 0.2"))
    out = tmp_path / "sizes"
    assert main(["size", "--point", str(point), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "infeasible" in error and "V_cap = 0.2 V" in error and "_125" in error
    assert not out.exists()


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (lambda base: base.replace('kit = "sky130"', 'kit = "nokit"'), "kit 'nokit' is not on this machine"),
    (lambda base: base.replace("current_ua       = 2.0", "current_ua       = -2.0"), "current_ua = -2.0 must be"),
    (lambda base: base.replace("[ramp]", "[ramp"), "not a readable TOML file"),
    (lambda base: base.replace("sigma_samples = 40", "sigma_samples = 1"), "sigma_samples must be at least 2"),
])
def test_bad_point_stops_the_sizer_and_writes_nothing(text, message, tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(text(POINT.read_text()))
    out = tmp_path / "sizes"
    assert main(["size", "--point", str(point), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_table_stops_the_sizer(tmp_path):
    with pytest.raises(gmid.TableError, match="missing; run make lut"):
        gmid.load(sizer.DEVICE, folder=tmp_path)


@pytest.mark.parametrize("content", ["", "{not json", '{"format": 1, "corners": {}}'])
def test_missing_or_garbled_reference_density_stops_the_sizer(tmp_path, content):
    path = tmp_path / "density.json"
    if content:
        path.write_text(content)
    with pytest.raises(sizer.SizerError, match="reference noise"):
        sizer.reference_density(path)


# ---------------------------------------------------------------------------
# Noise against a hand calculation
# ---------------------------------------------------------------------------

def test_sink_share_against_the_discharge_variance():
    """The sink's share below its node pole is (1/2) S_I T / C^2 with S_I from the table's gm and excess factor."""
    table = gmid.load(sizer.DEVICE)
    ramp = sizer.requirements(spec.load(POINT))
    unit = sizer.Device(1.81, 16.5)
    freq = sizer.band()
    corner = "tt_125"
    share = sizer.sink_noise_mv(table, ramp, unit, corner, freq)

    # hand: four units, each gamma (2/3) 4kT gm, read as gm and GAMMA from the table
    query = dict(L=unit.l, VDS=sizer.UNIT_VDS_V, corner="tt", temp=125, ID_W=ramp.unit / unit.w)
    gm = table.lookup("GM_ID", **query) * ramp.unit
    gamma = table.lookup("GAMMA", **query)
    density = ramp.counts["ramp"] * gamma * equations.current_noise_density(gm, 125.0)
    hand = 1e3 * math.sqrt(equations.discharge_variance(density, ramp.time, ramp.cap))
    assert share == pytest.approx(hand, rel=0.03)


# ---------------------------------------------------------------------------
# Predictions against the benches
# ---------------------------------------------------------------------------

def _run_bench(bench, design, corner, folder):
    """One bench of the project on the schematic of design at a corner, through the runner."""
    process, temp = kit.CORNERS[corner]
    models = ngspice.kit_models()
    (folder / "build" / "netlist").mkdir(parents=True)
    (folder / "build" / "netlist" / "bench_bias.spice").write_text(netlist.bench_bias(design))
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "standin.spice", folder / "benches" / "standin.spice")
    (folder / "rampsink.spice").write_text(netlist.cell_netlist(rampsink, design))
    (folder / ".spiceinit").write_text(ngspice.spiceinit(models))
    title, rest = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(folder)).split("\n", 1)
    header = (f".lib {models / 'sky130.lib.spice'} {process}\n.temp {temp}\n.param vdd = 1.2\n"
              ".include rampsink.spice\n")
    (folder / "run.sp").write_text(f"{title}\n{header}{rest}")
    return ngspice.simulate("run.sp", folder, f"{bench} {corner}", log_name="run.log")


def test_noise_prediction_within_ten_percent_of_the_bench(sizing, predicted, tmp_path):
    log = _run_bench("noise", sizing.design(), "tt_125", tmp_path)
    assert "iramp_ua" in log
    bench = post.figures(tmp_path, sizing.point)["ramp_noise_mv"]
    guess = predicted["noise"]["tt_125"]["bench_mv"]
    assert abs(guess / bench - 1) <= 0.10, f"predicted {guess:.4f} mV, bench {bench:.4f} mV"


def test_flatness_prediction_within_0_15_point_of_the_bench(sizing, predicted, tmp_path):
    log = _run_bench("flatness", sizing.design(), "ss_125", tmp_path)
    bench = ngspice.read_figures(log, ("ramp_change_pct",), "flatness ss_125")["ramp_change_pct"]
    guess = predicted["flatness"]["ss_125"]
    assert abs(guess - bench) <= 0.15, f"predicted {guess:.3f} %, bench {bench:.3f} %"


def test_mismatch_prediction_within_the_sample_error_of_the_recorded_run(sizing, predicted):
    """Each output pair's 40-sample sigma of the recorded run lies within 2.7 sample errors of Pelgrom's."""
    run = record.load()
    assert run is not None, "doc/signoff_run.json is missing"
    ramp = sizing.facts["ramp"]
    spread = sizer.SIGMA_DRAW_ERRORS / math.sqrt(2 * (ramp.samples - 1))
    guess = predicted["mismatch"][sizer.COLD_MISMATCH]["output_pair_pct"]
    for pair in ("out12", "out23", "out34", "out41"):
        bench = run["rows"][f"mismatch_{pair}"]["value"]
        assert abs(bench / guess - 1) <= spread, f"{pair}: Pelgrom {guess:.3f} %, 40 samples {bench:.3f} %"


# ---------------------------------------------------------------------------
# Record of a sign-off run
# ---------------------------------------------------------------------------

REPORT = {
    "verdict": "OPEN",
    "figures": {"spec.ramp_noise": 1.16, "spec.ramp_flatness": 0.92},
    "checks": {"spec": {"items": [
        {"name": "ramp_noise", "status": "pass", "text": "1.16 mV (at most 1.2) at ff_125; 15 values"},
        {"name": "ramp_flatness", "status": "pass", "text": "0.92 % (at most 1) at ss_125; 15 values"},
        {"name": "startup", "status": "fail", "text": "there is no [[bench]] named startup yet"},
    ]}},
}


def test_record_reads_each_row_with_its_corner():
    rows = record.rows(REPORT)
    assert rows == {"ramp_noise": {"value": 1.16, "corner": "ff_125", "status": "pass"},
                    "ramp_flatness": {"value": 0.92, "corner": "ss_125", "status": "pass"}}


@pytest.mark.parametrize("change", [
    lambda report: report["checks"].pop("spec"),
    lambda report: report["checks"]["spec"]["items"][0].update(text="1.16 mV somewhere"),
    lambda report: report.update(figures={}),
])
def test_record_refuses_a_garbled_report(change):
    report = copy.deepcopy(REPORT)
    change(report)
    with pytest.raises(record.RecordError):
        record.rows(report)
