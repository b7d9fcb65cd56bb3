# ---------------------------------------------------------------------------
# test_sink_topology_study.py : ranking, picks and decks of the topology study
# ---------------------------------------------------------------------------

import math

import pytest

import study_module
from arorampbias.cells import Device

study = study_module.load("sink_topology_study", "studies/sink_topology/study.py")

PLAIN_PORTS   = ["iref", "vcasc", "vcasco", "iout1", "iout2", "iout3", "iout4", "iramp", "vss"]
BOOSTED_PORTS = ["vdd", "iref", "vcasc", "vcasco", "iout1", "iout2", "iout3", "iout4", "iramp", "vss"]

BENCH = """* bench : one cell
.include bench_bias.spice
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 rampsink
Xbias  iref vcasc vcasco bias_standin
Vramp  ramp 0 0.65
.control
set num_threads=1
dc Vramp 0.3 1.0 0.005
let iramp = -i(vramp)
.endc
.end
"""


def _rows(slope_limit=1.0):
    return [study.Row("ramp_flatness", "flatness", "ramp_change_pct", 1.0, "%", "specification"),
            study.Row("ramp_slope", "ramp", "slope_change_pct", slope_limit, "%", "project")]


def _results(candidate, flatness, slope):
    """Runs of one candidate, {corner: value} for each of the two figures."""
    results = {}
    for corner, value in flatness.items():
        results[(candidate, "flatness", corner)] = {"ramp_change_pct": value}
    for corner, value in slope.items():
        results[(candidate, "ramp", corner)] = {"slope_change_pct": value}
    return results


# ---------------------------------------------------------------------------
# Worst of the corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [("ss_125", "tt_27"), ("tt_27", "ss_125")])
def test_worst_takes_the_greatest_in_either_order(corners):
    results = _results("plain", {"ss_125": 0.91, "tt_27": 0.42}, {})
    assert study.worst(results, "plain", "flatness", "ramp_change_pct", corners) == (0.91, "ss_125")


def test_worst_gives_a_tie_to_the_first_corner():
    results = _results("plain", {"ss_125": 0.5, "tt_27": 0.5}, {})
    assert study.worst(results, "plain", "flatness", "ramp_change_pct", ("tt_27", "ss_125")) == (0.5, "tt_27")


@pytest.mark.parametrize("value", [None, "0.5", math.nan, math.inf, True])
def test_a_figure_that_is_no_finite_number_raises(value):
    results = _results("plain", {"ss_125": 0.4, "tt_27": value}, {})
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.worst(results, "plain", "flatness", "ramp_change_pct", ("ss_125", "tt_27"))


def test_a_missing_figure_or_run_raises():
    results = _results("plain", {"ss_125": 0.4}, {})
    results[("plain", "flatness", "tt_27")] = {"rout_mohm": 110.0}
    with pytest.raises(study.StudyError, match="figure ramp_change_pct is missing"):
        study.worst(results, "plain", "flatness", "ramp_change_pct", ("ss_125", "tt_27"))
    with pytest.raises(study.StudyError, match="no run"):
        study.worst(results, "plain", "flatness", "ramp_change_pct", ("ss_125", "ff_125"))


def test_a_figure_at_the_limit_meets_the_row():
    results = _results("plain", {"tt_27": 1.0}, {"tt_27": 1.0001})
    table = study.standing(results, "plain", _rows(), ("tt_27",))
    assert table["ramp_flatness"]["meets"] and not table["ramp_slope"]["meets"]


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

def _standings(entries):
    """Standings from {candidate: (rows missed, worst slope)}, the slope row missed last."""
    standings = {}
    for candidate, (count, slope) in entries.items():
        table = {f"row{k}": {"worst": 2.0, "corner": "ss_125", "meets": k >= count} for k in range(3)}
        table["ramp_slope"] = {"worst": slope, "corner": "ss_125", "meets": True}
        standings[candidate] = table
    return standings


@pytest.mark.parametrize("order", [("plain", "boosted"), ("boosted", "plain")])
def test_fewer_rows_missed_ranks_first_in_either_order(order):
    entries = {"plain": (2, 1.5), "boosted": (1, 4.0)}
    assert study.rank(_standings({key: entries[key] for key in order})) == ["boosted", "plain"]


@pytest.mark.parametrize("order", [("plain", "degenerated"), ("degenerated", "plain")])
def test_equal_rows_missed_ranks_by_worst_slope_in_either_order(order):
    entries = {"plain": (1, 5.05), "degenerated": (1, 2.31)}
    assert study.rank(_standings({key: entries[key] for key in order})) == ["degenerated", "plain"]


def test_a_tie_keeps_the_given_order():
    entries = {"degenerated_small": (1, 2.0), "plain": (1, 2.0), "boosted": (0, 9.0)}
    assert study.rank(_standings(entries)) == ["boosted", "degenerated_small", "plain"]


def test_rank_from_figures_counts_the_slope_row_as_missed():
    results = {**_results("plain", {"tt_27": 0.5}, {"tt_27": 3.0}),
               **_results("degenerated", {"tt_27": 1.2}, {"tt_27": 0.9})}
    standings = {key: study.standing(results, key, _rows(), ("tt_27",)) for key in ("plain", "degenerated")}
    assert [len(study.missed(standings[key])) for key in ("plain", "degenerated")] == [1, 1]
    assert study.rank(standings) == ["degenerated", "plain"]


# ---------------------------------------------------------------------------
# Instances of the cell in a bench
# ---------------------------------------------------------------------------

def test_plain_ports_keep_the_instance_and_add_no_supply():
    text = study.rewrite_instances(BENCH, PLAIN_PORTS, ("Xdut",), "bench")
    assert text == BENCH
    assert "Vdd" not in text


def test_a_vdd_port_gets_its_net_a_supply_and_a_printed_current():
    text  = study.rewrite_instances(BENCH, BOOSTED_PORTS, ("Xdut",), "bench")
    lines = text.splitlines()
    assert "Xdut vdd iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 rampsink" in lines
    assert lines.count("Vdd vdd 0 {vdd}") == 1
    assert lines.index("Vdd vdd 0 {vdd}") < lines.index(".control")
    sweep = lines.index("dc Vramp 0.3 1.0 0.005")
    assert lines[sweep + 1] == "let extra_idd_ua = 1e6 * vecmax(abs(i(Vdd)))"
    assert lines[sweep + 2] == 'echo "extra_idd_ua = $&extra_idd_ua"'


def test_nets_follow_the_cell_port_order_by_name():
    ports = ["vss", "iramp", "iout4", "iout3", "iout2", "iout1", "vcasco", "vcasc", "iref", "vdd"]
    text  = study.rewrite_instances(BENCH, ports, ("Xdut",), "bench")
    assert "Xdut 0 ramp iout4 iout3 iout2 iout1 vcasco vcasc iref vdd rampsink" in text.splitlines()


def test_two_named_instances_are_both_rewritten():
    bench = BENCH.replace("Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 rampsink",
                          "Xshare sref scasc scasco s1 s2 s3 s4 sramp 0 rampsink\n"
                          "Xline  lref lcasc lcasco d1 d2 d3 d4 lramp 0 rampsink")
    lines = study.rewrite_instances(bench, BOOSTED_PORTS, ("Xshare", "Xline"), "bench").splitlines()
    assert "Xshare vdd sref scasc scasco s1 s2 s3 s4 sramp 0 rampsink" in lines
    assert "Xline vdd lref lcasc lcasco d1 d2 d3 d4 lramp 0 rampsink" in lines
    assert lines.count("Vdd vdd 0 {vdd}") == 1


@pytest.mark.parametrize("bench", [
    BENCH.replace("Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 rampsink\n", ""),
    BENCH.replace("Xdut iref", "Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 ramp 0 rampsink\nXdut iref"),
])
def test_no_or_two_instance_lines_raise(bench):
    with pytest.raises(study.StudyError, match="expected one `Xdut ... rampsink` line"):
        study.rewrite_instances(bench, PLAIN_PORTS, ("Xdut",), "bench")


@pytest.mark.parametrize("old, new, message", [
    ("Xdut iref", "Xother iref", "not one of Xdut"),
    ("iout4 ramp 0", "iout4 ramp vss", "where the benches put vss on 0"),
    ("vcasc vcasco", "vcasco vcasc", "net vcasco at the place of port vcasc"),
    ("iout4 ramp 0", "ramp 0", "has 8 nets"),
])
def test_an_instance_that_does_not_fit_the_benches_raises(old, new, message):
    with pytest.raises(study.StudyError, match=message):
        study.rewrite_instances(BENCH.replace(old, new, 1), PLAIN_PORTS, ("Xdut",), "bench")


def test_a_cell_port_without_a_net_or_a_lost_bench_port_raises():
    with pytest.raises(study.StudyError, match="port vbias has no net"):
        study.rewrite_instances(BENCH, PLAIN_PORTS + ["vbias"], ("Xdut",), "bench")
    with pytest.raises(study.StudyError, match="no port vcasco"):
        study.rewrite_instances(BENCH, [port for port in PLAIN_PORTS if port != "vcasco"], ("Xdut",), "bench")


def test_a_bench_that_already_has_vdd_or_runs_no_analysis_raises():
    with pytest.raises(study.StudyError, match="already has an element or net vdd"):
        study.rewrite_instances(BENCH.replace("Vramp  ramp 0", "Vramp  ramp vdd"), BOOSTED_PORTS, ("Xdut",), "bench")
    with pytest.raises(study.StudyError, match="runs no analysis"):
        study.rewrite_instances(BENCH.replace("dc Vramp", "* dc Vramp"), BOOSTED_PORTS, ("Xdut",), "bench")


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

def test_candidates_are_named_in_the_table_order():
    picked = study.pick_candidates("boosted, plain")
    assert [candidate.key for candidate in picked] == ["plain", "boosted"]
    assert [candidate.key for candidate in study.pick_candidates(None)] == list(study.BY_KEY)
    with pytest.raises(study.StudyError, match="folded is no candidate"):
        study.pick_candidates("plain,folded")


def test_a_cascode_set_the_sizer_lacks_stops_the_candidate(monkeypatch):
    def size(point, table=None, reference=None):
        raise AssertionError("not called")
    monkeypatch.setattr(study.sizer, "size", size)
    with pytest.raises(study.StudyError, match="takes no cascodes keyword"):
        study.sizer_arguments(study.BY_KEY["degenerated"], {"kit": "sky130"})

    def size_with(point, table=None, reference=None, cascodes=None):
        raise AssertionError("not called")
    monkeypatch.setattr(study.sizer, "size", size_with)
    monkeypatch.delattr(study.sizer, "SMALL_CASCODES", raising=False)
    with pytest.raises(study.StudyError, match="has no SMALL_CASCODES"):
        study.sizer_arguments(study.BY_KEY["degenerated_small"], {"kit": "sky130"})


def _device(name, model, w, l):
    return Device(name=name, role=name, drain="d", gate="g", source="s", body="vss", model=model, w=w, l=l)


def test_a_cell_without_its_topology_feature_stops_the_candidate(monkeypatch):
    monkeypatch.setattr(study.rampsink, "devices", lambda design: [_device("XSINK1", "nfet_01v8_lvt", 2.0, 16.0)])
    monkeypatch.setattr(study.rampsink, "ports", lambda design: PLAIN_PORTS)
    study.check_feature(study.BY_KEY["plain"], {})
    with pytest.raises(study.StudyError, match="no kit resistor"):
        study.check_feature(study.BY_KEY["degenerated"], {})
    with pytest.raises(study.StudyError, match="no vdd port"):
        study.check_feature(study.BY_KEY["boosted"], {})


def test_area_sums_gates_and_resistor_bodies(monkeypatch):
    devices = [_device("XSINK1", "nfet_01v8_lvt", 2.0, 16.0), _device("XCAP1", "nfet_01v8_lvt", 5.0, 5.0),
               _device("RDEG1", "res_xhigh_po", 0.35, 20.0)]
    monkeypatch.setattr(study.rampsink, "devices", lambda design: devices)
    assert study.area({}) == {"mos_um2": 57.0, "resistor_um2": pytest.approx(7.0), "total_um2": pytest.approx(64.0)}
    devices.append(_device("CMIM1", "cap_mim_m3_1", 10.0, 10.0))
    with pytest.raises(study.StudyError, match="neither a kit transistor nor a kit resistor"):
        study.area({})


def test_a_cell_without_vdd_draws_no_extra_current(monkeypatch):
    monkeypatch.setattr(study.rampsink, "ports", lambda design: PLAIN_PORTS)
    supply = study.extra_supply({}, "plain", {}, ("tt_27",))
    assert supply == {"port": False, "dc": (0.0, None), "transient": (0.0, None)}


def test_a_cell_with_vdd_needs_its_current_figure(monkeypatch):
    monkeypatch.setattr(study.rampsink, "ports", lambda design: BOOSTED_PORTS)
    results = {("boosted", bench, "tt_27"): {"extra_idd_ua": value}
               for bench, value in (("noise", 9.5), ("flatness", 10.25), ("ramp", 31.0))}
    with pytest.raises(study.StudyError, match="boosted/coupling/tt_27: no run"):
        study.extra_supply(results, "boosted", {}, ("tt_27",))
    results[("boosted", "coupling", "tt_27")] = {"extra_idd_ua": 12.0}
    supply = study.extra_supply(results, "boosted", {}, ("tt_27",))
    assert supply["dc"] == (10.25, "tt_27") and supply["transient"] == (31.0, "tt_27")


def test_rows_come_from_the_signoff_files():
    rows = {row.name: row for row in study.load_rows()}
    assert list(rows) == list(study.ROW_NAMES)
    assert (rows["ramp_noise"].bench, rows["ramp_noise"].figure, rows["ramp_noise"].limit) == \
        ("noise", "ramp_noise_mv", 1.2)
    assert rows["ramp_slope"].kind == "project" and rows["ramp_flatness"].kind == "specification"


def test_sizes_are_what_the_sizer_added_and_the_topology():
    base   = {"ramp": {"current_ua": 2.0}, "sink": {"topology": "plain"}}
    design = {**base, "rampsink": {"source": "arorampbias.sizer", "unit_w": 1.81, "cascode_l": 0.5}}
    assert study.sizes_of(design, base) == {"sink.topology": "plain", "rampsink.unit_w": 1.81,
                                            "rampsink.cascode_l": 0.5}
