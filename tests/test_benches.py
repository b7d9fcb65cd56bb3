# ---------------------------------------------------------------------------
# test_benches.py : bench figures against hand calculations
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arorampbias import equations, kit, netlist, ngspice, spec
from arorampbias.cells import rampsink
from arorampbias.post import noise

import design_case
from test_post_resistors import kit_resistance

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "benches" / "rampsink"
STAND_IN_FILE = ROOT / "benches" / "standin.spice"
POINT    = ROOT / kit.DEFAULT_POINT

# Stand-in for the cell: the ramp port draws i0 + (V - 0.65 V) / r, the
# other ports draw nothing. Only the bench's arithmetic is under test.
STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref  iref  vss 100k
Rcasc vcasc vss 1g
Rcasco vcasco vss 1g
Gramp iramp vss value={{ {i0} + (v(iramp, vss) - 0.65) / {r} }}
.ends rampsink
"""


FIGURES = {
    "flatness":   ("ramp_change_pct", "rout_mohm", "iramp_ua"),
    "ramp":       ("repeat_err_mv", "zero_err_mv", "slope_change_pct", "icap_ua"),
    "compliance": ("ratio_pct", "line_pct_per_v"),
    "coupling":   ("rise_err_mv", "fall_err_mv", "ramp_err_mv", "output_dev_pct", "ramp_to_output_pct"),
    "noise":      ("iramp_ua",),
    "supply":     ("branch_ratio_pct", "copy_pct", "iref_ua", "iramp_ua", "iout1_ua", "iout2_ua", "iout3_ua",
                   "iout4_ua"),
    "mismatch":   ("out12_pct", "out23_pct", "out34_pct", "out41_pct", "ramp1_pct", "bound_pct"),
}


RAMP_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref  iref  vss 100k
Rcasc vcasc vss 1g
Rcasco vcasco vss 1g
Gramp iramp vss value={{ {i0} * (1 + {k} * (v(iramp, vss) - 0.65)) * (1 + {boost} * u(time - {t_boost})) }}
.ends rampsink
"""


def _bench(name, stand_in, tmp_path, models=False):
    # $ROOT is the project's root to signoff; here it is a folder with the
    # bias conditions and the bench stand-in
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    bias = netlist.bench_bias(design_case.design())
    (tmp_path / "build" / "netlist" / "bench_bias.spice").write_text(bias)
    (tmp_path / "benches").mkdir()
    shutil.copy(STAND_IN_FILE, tmp_path / "benches" / "standin.spice")
    bench = (BENCHES / f"{name}.sp").read_text().replace("$ROOT", str(tmp_path))
    title, rest = bench.split("\n", 1)
    header = ".param vdd = 1.2\n"
    if models:
        combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
        shutil.copy(combined / "spinit", tmp_path / ".spiceinit")
        header += f".lib {combined / 'sky130.lib.spice'} tt\n"
    (tmp_path / "run.sp").write_text(title + "\n" + header + stand_in + rest)
    return ngspice.run("run.sp", tmp_path, FIGURES[name], name)


def _flatness(tmp_path, i0, r):
    return _bench("flatness", STAND_IN.format(i0=i0, r=r), tmp_path)


# ---------------------------------------------------------------------------
# Flatness bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("r_ohm", [70.0 / (0.99 * 2e-6), 70.0 / (1.01 * 2e-6)])
def test_flatness_just_under_and_just_past_one_percent(tmp_path, r_ohm):
    # change = 0.7 V / r / 2 uA * 100: r = 35.35 Mohm gives 0.99 %, 34.65 Mohm 1.01 %
    figures = _flatness(tmp_path, 2e-6, r_ohm)
    expected = 0.7 / r_ohm / 2e-6 * 100
    assert figures["ramp_change_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["rout_mohm"] == pytest.approx(r_ohm / 1e6, rel=1e-3)
    assert figures["iramp_ua"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_flatness_sense_of_slope(tmp_path, sign):
    # a current that rises or falls with the ramp node gives the same change;
    # the output resistance carries the sign of the slope
    figures = _flatness(tmp_path, 2e-6, sign * 70e6)
    assert figures["ramp_change_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["rout_mohm"] == pytest.approx(sign * 70.0, rel=1e-3)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_bench_takes_its_bias_from_the_stand_in(name):
    point = design_case.design()
    bias = netlist.bench_bias(point)
    shift = float(re.search(r"^\.param vcasc_shift\s*=\s*(\S+)", bias, re.M).group(1))
    iref = float(re.search(r"^\.param iref_ua\s*=\s*(\S+)", bias, re.M).group(1))
    assert shift == point["rampsink"]["cascode_shift_v"]
    assert iref == point["array"]["ref_ua"]

    # one include of each, and every bias line from an instance of the stand-in
    bench = (BENCHES / f"{name}.sp").read_text()
    assert bench.count(".include $ROOT/build/netlist/bench_bias.spice\n") == 1
    assert bench.count(".include $ROOT/benches/standin.spice\n") == 1
    assert not re.search(r"^\.param\s+(vcasc_shift|iref_ua|r_bias)\b", bench, re.M)
    assert not re.search(r"\{(iref_ua|vcasc_shift|r_bias)", bench)
    instances = re.findall(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+bias_standin$", bench, re.M)
    cells = re.findall(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+.*\srampsink$", bench, re.M)
    assert instances and sorted(instances) == sorted(cells)


def test_stand_in_is_one_subcircuit_of_ideal_sources():
    text = STAND_IN_FILE.read_text()
    assert re.findall(r"^\.subckt (.*)$", text, re.M) == ["bias_standin iref vcasc vcasco"]
    elements = [line.split()[0][0] for line in text.splitlines() if line[:1].isalpha()]
    assert sorted(elements) == ["E", "I", "R", "R", "V"]


# ---------------------------------------------------------------------------
# Ramp bench
# ---------------------------------------------------------------------------

def _segment_current(i0, k, high, low, cap=100e-15):
    # I = i0 (1 + k (V - 0.65)) discharging C: t = C / (i0 k) ln(I(high) / I(low))
    current = lambda v: i0 * (1 + k * (v - 0.65))
    time = cap / (i0 * k) * math.log(current(high) / current(low))
    return cap * (high - low) / time


@pytest.mark.parametrize("k", [0.1, -0.1])
def test_ramp_slope_change_against_hand_value(tmp_path, k):
    # a current that rises or falls by 10 %/V; segments 0.95 V to 0.35 V
    figures = _bench("ramp", RAMP_STAND_IN.format(i0=2e-6, k=k, boost=0, t_boost=0), tmp_path)
    edges = [0.95, 0.85, 0.75, 0.65, 0.55, 0.45, 0.35]
    segments = [_segment_current(2e-6, k, high, low) for high, low in zip(edges, edges[1:])]
    middle = _segment_current(2e-6, k, 0.7, 0.6)
    expected = 100 * (max(segments) - min(segments)) / middle
    assert expected == pytest.approx(5.0, rel=0.01)
    assert figures["slope_change_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["icap_ua"] == pytest.approx(middle * 1e6, rel=1e-3)
    assert figures["repeat_err_mv"] == pytest.approx(0.0, abs=0.01)


def test_ramp_repeat_error_sense_and_size(tmp_path):
    # From 10 us on, the current is 1 % high, so ramps A and B take 1/1.01
    # of the steady time over 0.5 V and read 0.5 V (1/1.01 - 1) = -4.95 mV.
    figures = _bench("ramp", RAMP_STAND_IN.format(i0=2e-6, k=0, boost=0.01, t_boost=10e-6), tmp_path)
    assert figures["repeat_err_mv"] == pytest.approx(4.95, rel=0.01)
    assert figures["zero_err_mv"] == pytest.approx(-4.95, rel=0.01)
    assert figures["slope_change_pct"] == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------------------
# Compliance bench
# ---------------------------------------------------------------------------

# Outputs 1 and 2 draw 1 uA (1 + a (V - 0.3 V)) with V their own port, the
# others 1 uA, the ramp 2 uA. On a diode load the port follows the load's
# supply one for one, less the diode's small change in V_SG.
COMPLIANCE_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref  iref   vss 100k
Rcasc vcasc  vss 1g
Rcasco vcasco vss 1g
G1    iout1  vss value={{ 1e-6 * (1 + {a1} * (v(iout1, vss) - 0.3)) }}
G2    iout2  vss value={{ 1e-6 * (1 + {a2} * (v(iout2, vss) - 0.3)) }}
G3    iout3  vss value={{ 1e-6 }}
G4    iout4  vss value={{ 1e-6 }}
Gramp iramp  vss value={{ 2e-6 }}
.ends rampsink
"""


@pytest.mark.parametrize("a1, a2", [(0.04, -0.03), (-0.03, 0.04)])
def test_compliance_share_and_line_pick_the_worst_output(tmp_path, a1, a2):
    figures = _bench("compliance", COMPLIANCE_STAND_IN.format(a1=a1, a2=a2), tmp_path, models=True)
    # share: worst |a| over 0.3 V to 1.2 V is 0.04 * 0.9 V = 3.6 %
    assert figures["ratio_pct"] == pytest.approx(3.6, rel=1e-3)
    # line: about 100 a / (1 + a (V_d - 0.3)) %/V for the steeper output, with
    # V_d near 1.2 V - V_SG; 4 %/V less a few percent
    assert 3.6 < figures["line_pct_per_v"] < 4.0


def test_compliance_share_just_past_five_percent(tmp_path):
    # 0.0556 * 0.9 V = 5.004 %
    figures = _bench("compliance", COMPLIANCE_STAND_IN.format(a1=0.0556, a2=0), tmp_path, models=True)
    assert figures["ratio_pct"] == pytest.approx(5.004, rel=1e-3)


# ---------------------------------------------------------------------------
# Coupling bench
# ---------------------------------------------------------------------------

# The ramp draws 2 uA (1 + b (V1 - 0.3 V)) and output 2 draws
# 1 uA (1 + c (V1 - 0.3 V)), with V1 the stepping output's port.
COUPLING_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref  iref   vss 100k
Rcasc vcasc  vss 1g
Rcasco vcasco vss 1g
G1    iout1  vss value={{ 1e-6 }}
G2    iout2  vss value={{ 1e-6 * (1 + {c} * (v(iout1, vss) - 0.3)) }}
G3    iout3  vss value={{ 1e-6 }}
G4    iout4  vss value={{ 1e-6 }}
Gramp iramp  vss value={{ 2e-6 * (1 + {b} * (v(iout1, vss) - 0.3)) }}
.ends rampsink
"""


def _ramp_time(b, step_up, cap=100e-15, i0=2e-6, delay=10e-9, rise=10e-9):
    """Time from 0.95 V to 0.45 V with the output stepping at delay after release."""
    times = np.linspace(0, 60e-9, 600001)
    level = np.clip((times - delay) / rise, 0, 1)
    v1 = 0.3 + 0.9 * (level if step_up else 1 - level)
    current = i0 * (1 + b * (v1 - 0.3))
    charge = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(times))])
    volts = 1.0 - charge / cap
    cross = lambda level: np.interp(-level, -volts, times)
    return cross(0.45) - cross(0.95)


@pytest.mark.parametrize("c", [0.02, -0.02])
def test_coupling_errors_against_integration(tmp_path, c):
    b = 0.01
    figures = _bench("coupling", COUPLING_STAND_IN.format(b=b, c=c), tmp_path)
    still = 0.5 * 100e-15 / 2e-6
    rise = 1e3 * 0.5 / still * (_ramp_time(b, True) - still)
    # ramp C starts with output 1 at 1.2 V, so it runs fast until the step back
    fall = 1e3 * 0.5 / still * (_ramp_time(b, False) - still)
    assert rise < 0 and fall < rise
    assert figures["rise_err_mv"] == pytest.approx(rise, rel=0.02)
    assert figures["fall_err_mv"] == pytest.approx(fall, rel=0.02)
    assert figures["ramp_err_mv"] == pytest.approx(max(abs(rise), abs(fall)), rel=0.02)
    # output 2 moves by c * 0.9 V, and not at all during ramp A
    assert figures["output_dev_pct"] == pytest.approx(100 * abs(c) * 0.9, rel=1e-2)
    assert figures["ramp_to_output_pct"] == pytest.approx(0.0, abs=1e-3)


# ---------------------------------------------------------------------------
# Noise bench
# ---------------------------------------------------------------------------

# The ramp port draws a noiseless 2 uA and holds r to a 0.65 V source. With
# the node at 0.65 V, r carries no DC current and its 4kT/r is the whole
# drain current noise.
NOISE_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref   iref   vss  100k
Rcasc  vcasc  vss  1g
Rcasco vcasco vss  1g
Isink  iramp  vss  2e-6
Rnoise iramp  hold {r}
Vhold  hold   vss  0.65
.ends rampsink
"""


def test_noise_of_a_resistor_against_hand_value(tmp_path):
    # T = 100 fF 0.8 V / 2 uA = 40 ns. 4kT/r at 300.15 K with r = 23 kohm is
    # 7.207e-25 A^2/Hz, so sigma = sqrt(0.5 S T) / C = 1.2006 mV.
    r = 23e3
    figures = _bench("noise", NOISE_STAND_IN.format(r=r), tmp_path)
    assert figures["iramp_ua"] == pytest.approx(2.0, rel=1e-6)

    density = 4 * 1.380649e-23 * (27 + 273.15) / r
    time = 100e-15 * 0.8 / 2e-6
    hand = 1e3 * math.sqrt(0.5 * density * time) / 100e-15
    assert hand == pytest.approx(1.2006, rel=1e-4)
    post = noise.figures(tmp_path, spec.load(POINT))
    assert post["ramp_noise_mv"] == pytest.approx(hand, rel=2e-3)
    assert post["white_noise_mv"] == pytest.approx(hand, rel=1e-4)
    assert post["ramp_time_ns"] == pytest.approx(40.0, rel=1e-6)
    assert post["resistor_body_mv"] == 0.0


# The same port on the kit's res_xhigh_po, whose body ngspice leaves
# noiseless. Its resistance comes from a second run with 1 V across it.
KIT_NOISE_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref   iref   vss  100k
Rcasc  vcasc  vss  1g
Rcasco vcasco vss  1g
Isink  iramp  vss  2e-6
Xnoise iramp  hold vss sky130_fd_pr__res_xhigh_po w=0.35 l=300
Vhold  hold   vss  0.65
.ends rampsink
"""

def test_noise_of_a_kit_resistor_against_hand_value(tmp_path):
    figures = _bench("noise", KIT_NOISE_STAND_IN, tmp_path / "bench", models=True)
    assert figures["iramp_ua"] == pytest.approx(2.0, rel=1e-6)
    r = kit_resistance(tmp_path / "resistance", 0.35, 300, 27)
    assert 2.0e6 < r < 2.5e6

    density = 4 * 1.380649e-23 * (27 + 273.15) / r
    hand = 1e3 * math.sqrt(0.5 * density * 40e-9) / 100e-15
    post = noise.figures(tmp_path / "bench", spec.load(POINT))
    assert post["ramp_noise_mv"] == pytest.approx(hand, rel=0.05)
    assert post["resistor_body_mv"] == pytest.approx(hand, rel=0.05)

    # without the body, only the two ends of about 112 ohm make noise
    freq, density, _ = noise.read_spectrum(tmp_path / "bench" / noise.SPECTRUM)
    bare = 1e3 * math.sqrt(equations.weighted_variance(freq, density, 40e-9, 100e-15))
    assert hand / bare > 50


# A sink of one nfet_01v8_lvt over a kit resistor of about 50 kohm, and
# the same sink over a plain resistor of the kit resistor's value at the
# operating point, which a first run prints
DEGENERATED_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref   iref   vss  100k
Rcasc  vcasc  vss  1g
Rcasco vcasco vss  1g
Vgate  gate   vss  0.75
Xsink  iramp  gate source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
{degeneration}
.ends rampsink
"""
KIT_DEGENERATION   = "Xdeg   source vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7"
PLAIN_DEGENERATION = "Rdeg   source vss {r}"

SOURCE_RESISTANCE = """* source resistance of the degenerated sink at its operating point
.lib {library} tt
.param vdd = 1.2
{stand_in}
Xdut 0 0 0 0 0 0 0 ramp 0 rampsink
Vramp ramp 0 0.65
.control
op
let r = v(xdut.source) / -i(vramp)
echo "r_ohm = $&r"
.endc
.end
"""


def test_degenerated_sink_on_a_kit_resistor_against_a_plain_one(tmp_path):
    kit_stand_in = DEGENERATED_STAND_IN.format(degeneration=KIT_DEGENERATION)
    folder = tmp_path / "resistance"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(ngspice.kit_models()))
    (folder / "deck.sp").write_text(SOURCE_RESISTANCE.format(library=ngspice.kit_models() / "sky130.lib.spice",
                                                             stand_in=kit_stand_in))
    r = ngspice.run("deck.sp", folder, ["r_ohm"], "source resistance")["r_ohm"]
    assert 40e3 < r < 60e3

    _bench("noise", kit_stand_in, tmp_path / "kit", models=True)
    plain_stand_in = DEGENERATED_STAND_IN.format(degeneration=PLAIN_DEGENERATION.format(r=f"{r:.6g}"))
    _bench("noise", plain_stand_in, tmp_path / "plain", models=True)
    kit = noise.figures(tmp_path / "kit", spec.load(POINT))
    plain = noise.figures(tmp_path / "plain", spec.load(POINT))
    assert kit["ramp_time_ns"] == pytest.approx(plain["ramp_time_ns"], rel=1e-3)
    assert kit["ramp_noise_mv"] == pytest.approx(plain["ramp_noise_mv"], rel=0.05)
    assert kit["resistor_body_mv"] > 0 and plain["resistor_body_mv"] == 0.0


# ---------------------------------------------------------------------------
# Ramps too slow for their window
# ---------------------------------------------------------------------------

def test_ramp_too_slow_for_the_steady_window_fails_its_row(tmp_path):
    # 1.3 uA takes 38.5 ns from 0.95 V to 0.45 V, past the 34 ns release
    figures = _bench("ramp", RAMP_STAND_IN.format(i0=1.3e-6, k=0, boost=0, t_boost=0), tmp_path)
    assert figures["repeat_err_mv"] == 999


def test_coupling_ramp_too_slow_gives_no_passing_figure(tmp_path):
    # ramp C never reaches 0.45 V, so its measure fails, which voids the run
    slow = COUPLING_STAND_IN.format(b=0, c=0).replace("2e-6 *", "1.3e-6 *")
    with pytest.raises(ngspice.NgspiceError, match="Error: measure"):
        _bench("coupling", slow, tmp_path)


# ---------------------------------------------------------------------------
# Supply and mismatch benches
# ---------------------------------------------------------------------------

# Stand-in whose ports each draw a fixed current, in uA
BRANCH_STAND_IN = """
.subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss
Rref   iref   vss 100k
Rcasc  vcasc  vss 1g
Rcasco vcasco vss 1g
I1     iout1  vss {i1}u
I2     iout2  vss {i2}u
I3     iout3  vss {i3}u
I4     iout4  vss {i4}u
Iramp  iramp  vss {iramp}u
.ends rampsink
"""


def _branches(name, tmp_path, outputs, iramp=2.0):
    stand_in = BRANCH_STAND_IN.format(i1=outputs[0], i2=outputs[1], i3=outputs[2], i4=outputs[3], iramp=iramp)
    return _bench(name, stand_in, tmp_path)


@pytest.mark.parametrize("outputs, worst", [
    ((1.02, 0.97, 1.0, 1.0), 3.0),
    ((0.97, 1.02, 1.0, 1.0), 3.0),
    ((1.0, 1.0, 1.04, 0.99), 4.0),
    ((1.0, 1.0, 0.99, 1.04), 4.0),
])
def test_supply_branch_ratio_picks_the_worst_output(tmp_path, outputs, worst):
    # each output against half of the 2 uA ramp sink
    figures = _branches("supply", tmp_path, outputs)
    assert figures["branch_ratio_pct"] == pytest.approx(worst, rel=1e-6)
    assert figures["iramp_ua"] == pytest.approx(2.0, rel=1e-9)
    for k, current in enumerate(outputs, 1):
        assert figures[f"iout{k}_ua"] == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("iramp, ratio", [(2.0 / 1.0499, 4.99), (2.0 / 1.0501, 5.01)])
def test_supply_branch_ratio_just_under_and_just_past_five_percent(tmp_path, iramp, ratio):
    # equal outputs of 1 uA against half of a ramp sink 4.99 % or 5.01 % low
    figures = _branches("supply", tmp_path, (1.0, 1.0, 1.0, 1.0), iramp=iramp)
    assert figures["branch_ratio_pct"] == pytest.approx(ratio, abs=1e-6)


@pytest.mark.parametrize("outputs, iramp, copy", [
    ((1.0, 0.97, 1.0, 1.0), 2.0, 3.0),
    ((1.0, 1.0, 1.0, 1.03), 2.0, 3.0),
    ((1.0, 1.0, 1.0, 1.0), 2.0 * 0.95, 5.0),
    ((1.0, 1.0, 1.0, 1.0), 2.0 * 1.0201, 2.01),
])
def test_supply_copy_picks_the_worst_branch_against_the_reference(tmp_path, outputs, iramp, copy):
    # each output against 1 uA and the ramp sink against 2 uA, both from the
    # 1 uA reference; 0.97 uA reads 3 %, where n I_ref / I - 1 would read 3.09 %
    figures = _branches("supply", tmp_path, outputs, iramp=iramp)
    assert figures["iref_ua"] == pytest.approx(1.0, rel=1e-9)
    assert figures["copy_pct"] == pytest.approx(copy, abs=1e-6)


def test_supply_copy_of_the_schematic_against_its_branch_currents(tmp_path):
    # The schematic cell at tt, 27 C, about 0.1 % off. Six printed digits of
    # each current give the hand figure within 3e-4 points, far inside a
    # factor of 2; a current of the wrong sign or against the wrong multiple
    # puts the hand figure itself out of range.
    point = design_case.design()
    figures = _bench("supply", netlist.cell_netlist(rampsink, point), tmp_path, models=True)
    output = point["array"]["branch_ua"] / point["array"]["ref_ua"]
    ramp = point["ramp"]["current_ua"] / point["array"]["ref_ua"]
    branches = [(figures[f"iout{k}_ua"], output) for k in range(1, 5)] + [(figures["iramp_ua"], ramp)]
    hand = max(100 * abs(current / (multiple * figures["iref_ua"]) - 1) for current, multiple in branches)
    assert figures["iref_ua"] == pytest.approx(point["array"]["ref_ua"], rel=1e-9)
    assert 0.05 < hand < 2.0
    assert figures["copy_pct"] == pytest.approx(hand, abs=3e-4)


@pytest.mark.parametrize("garble", [
    lambda line: "",
    lambda line: line.split("=")[0] + "=",
])
def test_supply_log_without_copy_fails_the_figure_reader(tmp_path, garble):
    # a log whose copy_pct line is lost or cut gives no figure at all
    _branches("supply", tmp_path, (1.0, 1.0, 1.0, 1.0))
    lines = (tmp_path / ngspice.LOG).read_text().splitlines()
    garbled = "\n".join(garble(line) if line.startswith("copy_pct = ") else line for line in lines)
    assert garbled != "\n".join(lines)
    with pytest.raises(ngspice.NgspiceError, match="copy_pct"):
        ngspice.read_figures(garbled, FIGURES["supply"], "supply")


def test_supply_prints_no_total(tmp_path):
    # the bench leaves total_ua to the reference that is not built, so the
    # specification's supply row reads no partial total
    bench = (BENCHES / "supply.sp").read_text()
    assert "total_ua" not in bench and "idd_ua" not in bench


def test_mismatch_figures_against_hand_values(tmp_path):
    # out12 = 100 (1.01/1.00 - 1), ramp1 = 100 (1.98/1.01/2 - 1); echo
    # prints six digits
    figures = _branches("mismatch", tmp_path, (1.01, 1.0, 0.98, 1.0), iramp=1.98)
    assert figures["out12_pct"] == pytest.approx(1.0, rel=1e-5)
    assert figures["out23_pct"] == pytest.approx(100 * (1.0 / 0.98 - 1), rel=1e-5)
    assert figures["out34_pct"] == pytest.approx(-2.0, rel=1e-5)
    assert figures["out41_pct"] == pytest.approx(100 * (1.0 / 1.01 - 1), rel=1e-5)
    assert figures["ramp1_pct"] == pytest.approx(100 * (1.98 / 1.01 / 2 - 1), rel=1e-5)
    assert figures["bound_pct"] == pytest.approx(100 * (1.0 / 0.98 - 1), rel=1e-5)


@pytest.mark.parametrize("outputs, iramp, bound", [
    ((1.0, 1.0, 1.0, 1.0), 2.0 * 1.0449, 4.49),
    ((1.0, 1.0, 1.0, 1.0), 2.0 * 1.0451, 4.51),
    ((1.0451, 1.0, 1.0, 1.0), 2.0 * 1.0451, 4.51),
])
def test_mismatch_bound_just_under_and_just_past_the_own_row(tmp_path, outputs, iramp, bound):
    figures = _branches("mismatch", tmp_path, outputs, iramp=iramp)
    assert figures["bound_pct"] == pytest.approx(bound, abs=1e-6)


@pytest.mark.parametrize("outputs, iramp, name", [
    ((1.0, 1.0, 1.0, 1.0), 1.9, "ramp1_pct"),
    ((1.0, 1.0, 1.0, 1.0), 2.1, "ramp1_pct"),
    ((1.0, 1.03, 1.0, 1.0), 2.0, "out23_pct"),
    ((1.03, 1.0, 1.0, 1.0), 2.0, "out12_pct"),
])
def test_mismatch_bound_takes_the_greatest_magnitude_in_both_orders(tmp_path, outputs, iramp, name):
    # ramp1 of -5 % and +5 %, and the largest of out12 and out23 in either
    # position; (1.0, 1.03) gives out12 = -2.91 % and out23 = +3 %
    figures = _branches("mismatch", tmp_path, outputs, iramp=iramp)
    others = [abs(value) for key, value in figures.items() if key not in (name, "bound_pct")]
    assert abs(figures[name]) > max(others)
    assert figures["bound_pct"] == pytest.approx(abs(figures[name]), rel=1e-5)
