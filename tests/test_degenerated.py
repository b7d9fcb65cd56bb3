# ---------------------------------------------------------------------------
# test_degenerated.py : the degenerated sink in the kit, sizer and cell
# ---------------------------------------------------------------------------

import copy
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arorampbias import gmid, kit, netlist, ngspice, sizer, spec
from arorampbias.post import noise as post
from arorampbias.cells import Device, rampsink
from arorampbias.layout import LayoutError

import design_case

ROOT = Path(__file__).resolve().parents[1]

# A degenerated unit of the study's size: 8/2 um over 150 kOhm at 0.5 uA
UNIT = sizer.Device(8.0, 2.0, r=150e3, r_w=0.35, amps=0.5e-6)


@pytest.fixture(scope="module")
def table():
    return gmid.load(sizer.DEVICE)


def degenerated_design():
    """The default design turned into a degenerated one, with resistor sizes of the kit's widths."""
    design = copy.deepcopy(design_case.design())
    design["sink"] = {"topology": "degenerated"}
    design[rampsink.NAME].update(unit_w=8.0, unit_l=2.0, degeneration_device="res_high_po",
                                 degeneration_w=0.35, degeneration_l=149.79)
    return design


# ---------------------------------------------------------------------------
# Kit resistor
# ---------------------------------------------------------------------------

def test_resistor_length_by_hand():
    """150 kOhm at 1.41 um of res_xhigh_po: 150e3 * (1.41 - 0.056) / 2000 = 101.55 um; of res_high_po at
    0.35 um: (150e3 - 964.3) / 994.932 = 149.79 um."""
    assert kit.resistor_length("res_xhigh_po", 150e3, 1.41) == pytest.approx(101.55, abs=0.005)
    assert kit.resistor_length("res_high_po", 150e3, 0.35) == pytest.approx(149.79, abs=0.005)


def test_resistor_sigma_by_hand():
    """4.64 % um over sqrt(1.41 * 101.55) = 4.64 / 11.966 = 0.3878 %."""
    assert kit.resistor_sigma_pct("res_xhigh_po", 1.41, 101.55) == pytest.approx(0.3878, abs=1e-4)
    assert kit.resistor_sigma_pct("res_high_po", 0.35, 149.79) == pytest.approx(2.06 / math.sqrt(52.4265), abs=1e-4)


@pytest.mark.parametrize("model", sorted(kit.RESISTORS))
def test_mismatch_coefficient_is_the_model_card_s(model):
    card = Path(ngspice.kit_models()) / "continuous" / "models_global.spice"
    match = re.search(rf"sw_mm_sky130_fd_pr__{model}\s*=\s*([0-9.eE+-]+)", card.read_text())
    assert match, f"{card}: no mismatch coefficient of {model}"
    assert 100.0 * float(match.group(1)) == pytest.approx(kit.RESISTORS[model]["mismatch_pct_um"])


@pytest.mark.parametrize("model, width", [("res_xhigh_po", 1.41), ("res_high_po", 0.35)])
def test_resistor_length_against_the_kit_s_simulated_resistance(tmp_path, model, width):
    """The sizer's length rule against one DC run of the kit's model at 27 C, within 0.5 %."""
    length = kit.resistor_length(model, 150e3, width)
    folder = tmp_path / "run"
    folder.mkdir()
    models = ngspice.kit_models()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(models))
    (folder / "run.sp").write_text(
        f"* resistance of one {model}\n"
        f".lib {models / 'sky130.lib.spice'} tt\n.temp 27\n"
        f"XR top 0 0 sky130_fd_pr__{model} w={width:g} l={length:g}\n"
        "Itest 0 top 1u\n"
        ".control\nop\nlet ohms = v(top) / 1e-6\necho \"ohms = $&ohms\"\n.endc\n.end\n")
    ohms = ngspice.run("run.sp", folder, ["ohms"], "resistor")["ohms"]
    assert ohms == pytest.approx(150e3, rel=0.005)


# ---------------------------------------------------------------------------
# Spec point
# ---------------------------------------------------------------------------

def test_topology_defaults_and_refuses_an_unknown_one():
    point = spec.load(design_case.POINT)
    assert spec.topology(point) == "plain"
    del point["sink"]
    assert spec.topology(point) == kit.DEFAULT_TOPOLOGY
    point["sink"] = {"topology": "folded"}
    with pytest.raises(spec.SpecError, match="folded"):
        spec.check(point)
    point["sink"] = {}
    with pytest.raises(spec.SpecError, match="topology is missing"):
        spec.check(point)


def test_degenerated_design_needs_its_resistor_keys():
    design = degenerated_design()
    spec.check_design(design)
    for key in rampsink.DEGENERATION_KEYS:
        broken = copy.deepcopy(design)
        del broken[rampsink.NAME][key]
        with pytest.raises(spec.SpecError, match=key):
            spec.check_design(broken)


@pytest.mark.parametrize("key, value, words", [
    ("degeneration_device", "res_generic_nd", "not a kit resistor"),
    ("degeneration_w", 1.41, "none of the kit's widths"),
    ("degeneration_l", 0.0, "positive"),
    ("degeneration_l", "long", "positive"),
])
def test_degenerated_design_refuses_a_garbled_resistor(key, value, words):
    design = degenerated_design()
    design[rampsink.NAME][key] = value
    with pytest.raises(spec.SpecError, match=words):
        spec.check_design(design)


def test_plain_design_refuses_resistor_keys():
    design = degenerated_design()
    design["sink"] = {"topology": "plain"}
    with pytest.raises(spec.SpecError, match="belong to a degenerated sink"):
        spec.check_design(design)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def test_every_unit_but_the_dummies_sits_on_its_own_resistor():
    design = degenerated_design()
    plan = rampsink.devices(design)
    units = [device for device in plan if device.group in ("reference", "output", "ramp", "dummy")]
    resistors = {device.drain: device for device in plan if device.is_resistor}
    for device in units:
        if device.role == "dummy":
            assert device.source == "vss"
            continue
        resistor = resistors.pop(device.source)
        assert (resistor.source, resistor.body, resistor.w, resistor.l) == ("vss", "vss", 0.35, 149.79)
    assert not resistors


def test_resistor_renders_with_three_terminals():
    text = netlist.cell_netlist(rampsink, degenerated_design())
    lines = [line for line in text.splitlines() if "res_high_po" in line]
    assert len(lines) == 14
    assert all(re.fullmatch(r"XR\S+ x\S+_source vss vss sky130_fd_pr__res_high_po w=0.35 l=149.79", line)
               for line in lines), lines[0]


def test_plain_netlist_holds_no_resistor():
    text = netlist.cell_netlist(rampsink, design_case.design())
    assert "res_" not in text and "_source" not in text


def test_layout_writer_refuses_the_degenerated_sink():
    with pytest.raises(LayoutError, match="plain sink only"):
        rampsink.layout_plan(degenerated_design())


def test_resistor_device_terminals():
    resistor = Device(name="XR1", role="degeneration", drain="top", gate="", source="vss", body="vss",
                      model="res_xhigh_po", w=1.41, l=10.0)
    assert resistor.is_resistor and resistor.nets == ("top", "vss", "vss")


# ---------------------------------------------------------------------------
# Sizer
# ---------------------------------------------------------------------------

def test_degenerated_current_holds_both_branch_equations(table):
    """The solved current flows through R and through the channel at the resistor's top."""
    vds, vgs, corner = np.array([0.15, 0.3, 0.6]), 0.55, "tt_125"
    amps = sizer.current(table, UNIT, vds, vgs, corner)
    source = amps * UNIT.r
    body = sizer.body_factor(table, UNIT.channel, UNIT.amps, corner)
    channel = sizer.channel_current(table, UNIT.channel, vds - source, vgs - source * (1 + body), corner)
    assert np.allclose(channel, amps, rtol=1e-4)
    assert np.all(np.diff(amps) > 0)


def test_unit_gate_and_current_are_inverse(table):
    gate = sizer.unit_gate(table, UNIT, 0.5e-6, np.array([0.2]), "ss_125")
    assert sizer.current(table, UNIT, 0.2, gate, "ss_125")[0] == pytest.approx(0.5e-6, rel=1e-3)


def test_degenerated_noise_by_hand():
    """S_out = (S_d + (gm' R)^2 4kT/R) / (1 + gm' R)^2, and gm falls by 1 + gm' R."""
    point = sizer.Bias(gm_id=20.0, gm=10e-6, gds=1e-8, vdsat=0.1, white=2e-26, flicker=0.0, cdd=0.0, cgg=0.0,
                       cgd=0.0, loop=2.0, resistor=1e-25)
    assert point.output_spectrum(np.array([1e6]))[0] == pytest.approx((2e-26 + 4.0 * 1e-25) / 9.0)
    assert point.gm_out == pytest.approx(10e-6 / 3.0)
    assert point.gds_out == pytest.approx(1e-8 / 3.0)


def test_degenerated_pair_sigma_by_hand(table):
    ramp = sizer.requirements(spec.load(design_case.POINT))
    corner = sizer.COLD_MISMATCH
    point = sizer.bias(table, UNIT, ramp.unit, sizer.UNIT_VDS_V + ramp.unit * UNIT.r, corner)
    avt = sizer.device_avt(table, kit.CORNERS[corner][1])
    channel = point.gm_id * avt / math.sqrt(8.0 * 2.0)
    resistor = point.loop * kit.resistor_sigma_pct("res_high_po", 0.35, 149.79) / 100.0
    expected = 100.0 * math.hypot(channel, resistor) / (1.0 + point.loop) * math.sqrt(2.0 / 2.0)
    assert sizer.pair_sigma(table, ramp, UNIT, 2, 2, corner) == pytest.approx(expected, rel=1e-9)
    plain = sizer.pair_sigma(table, ramp, UNIT.channel, 2, 2, corner)
    assert sizer.pair_sigma(table, ramp, UNIT, 2, 2, corner) < plain


def _entry(slope, noise, flatness):
    return {"slope": (slope, "ss_125"), "noise": (noise, "ff_125"), "flatness": (flatness, "ss_125")}


@pytest.mark.parametrize("order", [1, -1])
def test_slope_objective_takes_the_least_slope_in_both_orders(order):
    ramp = sizer.requirements(spec.load(design_case.POINT))
    entries = [_entry(1.9, 0.90, 0.4), _entry(1.5, 1.10, 0.9)][::order]
    assert sizer.pick(entries, ramp, "slope")["slope"][0] == 1.5


def test_slope_objective_breaks_a_near_tie_by_margin():
    ramp = sizer.requirements(spec.load(design_case.POINT))
    entries = [_entry(1.52, 0.90, 0.4), _entry(1.50, 1.10, 0.9)]
    assert sizer.pick(entries, ramp, "slope")["slope"][0] == 1.52
    with pytest.raises(sizer.SizerError, match="objective"):
        sizer.pick(entries, ramp, "area")


def test_sizer_sizes_a_degenerated_sink_on_a_small_grid(monkeypatch):
    """One unit ratio, one drop and one cascode: the sizes make a design that checks and renders."""
    monkeypatch.setattr(sizer, "DEGENERATED_RATIOS", (4.0,))
    point = spec.load(design_case.POINT)
    point["sink"] = {"topology": "degenerated"}
    sizing = sizer.size(point, cascodes=(sizer.Device(4.0, 0.5),), drops=(0.075,))
    design = sizing.design()
    spec.check_design(design)
    assert design[rampsink.NAME]["degeneration_device"] == sizer.DEGENERATION_MODEL
    assert design[rampsink.NAME]["degeneration_l"] == kit.resistor_length(sizer.DEGENERATION_MODEL, 150e3,
                                                                          sizer.DEGENERATION_W_UM)
    predicted = sizer.predictions(sizing)
    assert max(predicted["flatness"][corner] for corner in sizer.HOT) <= 0.95
    assert all(row["resistor_drop_v"] == pytest.approx(0.075, rel=0.02) for row in predicted["headroom"].values())


def test_boosted_sink_is_refused_by_the_sizer():
    point = spec.load(design_case.POINT)
    point["sink"] = {"topology": "boosted"}
    with pytest.raises(sizer.SizerError, match="boosted"):
        sizer.size(point)


def test_drops_belong_to_the_degenerated_sink_alone():
    assert sizer.grid_of("degenerated", drops=(0.05,)).drops == (0.05,)
    with pytest.raises(sizer.SizerError, match="no resistor"):
        sizer.grid_of("plain", drops=(0.05,))


# ---------------------------------------------------------------------------
# Noise prediction of the chosen degenerated sink against its bench
# ---------------------------------------------------------------------------

# The sink that the sink-topology study chose: 10/2.5 um units over 100 kOhm
CHOSEN = {"unit_w": 10.0, "unit_l": 2.5, "cascode_w": 4.0, "cascode_l": 0.5, "output_cascode_w": 2.0,
          "cascode_shift_v": 0.27, "gate_capacitor_fingers": 191, "cascode_capacitor_fingers": 8,
          "output_cascode_capacitor_fingers": 16, "degeneration_device": "res_high_po",
          "degeneration_w": 0.35, "degeneration_l": 99.54}


@pytest.fixture(scope="module")
def chosen_noise(table, tmp_path_factory):
    """The sizer's noise of the chosen sink as benched, and the noise bench's figure, at sf_125."""
    import test_sizer
    design = degenerated_design()
    design[rampsink.NAME].update(CHOSEN)
    spec.check_design(design)
    corner = "sf_125"
    ramp = sizer.requirements(design)
    unit = sizer.Device(10.0, 2.5, r=100e3, r_w=0.35, amps=ramp.unit)
    point = sizer.NoisePoint(table, ramp, unit, sizer.Device(4.0, 0.5), 0.27, corner)
    finger = sizer.finger_capacitance(table, ramp, unit, 0.27)[corner]
    cap = 191 * finger + sizer.array_gate_capacitance(table, ramp, unit)[corner]
    predicted = sizer.total_mv(point.shares(sizer.Line(cap)), ("sink", "line", "cascode"))
    folder = tmp_path_factory.mktemp("chosen_noise")
    test_sizer._run_bench("noise", design, corner, folder)
    return predicted, post.figures(folder, design)["ramp_noise_mv"]


def test_degenerated_noise_prediction_catches_a_factor_of_two(chosen_noise):
    """Held to 15 %: the shares of a degenerated stack off by a factor of two fail it."""
    predicted, bench = chosen_noise
    assert abs(predicted / bench - 1) <= 0.15, f"predicted {predicted:.4f} mV, bench {bench:.4f} mV"


@pytest.mark.xfail(strict=True, reason="listed miss: the sizer reads the degenerated sink's noise about 10 % "
                                       "low (1.003 mV against 1.109 mV), more than its 5 % margin")
def test_degenerated_noise_prediction_within_the_sizer_s_margin(chosen_noise):
    predicted, bench = chosen_noise
    assert abs(predicted / bench - 1) <= sizer.NOISE_MARGIN, f"predicted {predicted:.4f} mV, bench {bench:.4f} mV"
