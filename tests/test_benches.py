# ---------------------------------------------------------------------------
# test_benches.py : bench figures against hand calculations
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
POINT   = ROOT / "designs" / "rampbias.toml"

# Stand-in for the cell: the ramp port draws i0 + (V - 0.65 V) / r, the
# other ports draw nothing. Only the bench's arithmetic is under test.
STAND_IN = """
.subckt rampsink iref vcasc iout1 iout2 iout3 iout4 iramp vss
Rref  iref  vss 100k
Rcasc vcasc vss 1g
Gramp iramp vss value={{ {i0} + (v(iramp, vss) - 0.65) / {r} }}
.ends rampsink
"""


def _run(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def _flatness(tmp_path, i0, r):
    bench = (BENCHES / "flatness.sp").read_text()
    title, rest = bench.split("\n", 1)
    return _run(title + "\n" + STAND_IN.format(i0=i0, r=r) + rest, tmp_path)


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


def test_flatness_bench_follows_the_spec_point():
    point = tomllib.loads(POINT.read_text())
    bench = (BENCHES / "flatness.sp").read_text()
    shift = float(re.search(r"^\.param vcasc_shift\s*=\s*(\S+)", bench, re.M).group(1))
    iref = float(re.search(r"^\.param iref_ua\s*=\s*(\S+)", bench, re.M).group(1))
    assert shift == point["rampsink"]["vcasc_shift_v"]
    assert iref == point["array"]["ref_ua"]
