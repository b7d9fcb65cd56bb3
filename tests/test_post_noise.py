# ---------------------------------------------------------------------------
# test_post_noise.py : noise post-script against hand calculations
# ---------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from arorampbias import kit, ngspice, spec
from arorampbias.post import noise

ROOT      = Path(__file__).resolve().parents[1]
POINT     = ROOT / kit.DEFAULT_POINT
BENCH     = ROOT / "benches" / "rampsink" / "noise.sp"
SYNTHETIC = ROOT / "tests" / "cases" / "noise_synthetic.sp"

RAMP  = spec.load(POINT)["ramp"]
CAP   = RAMP["cap_ff"] * 1e-15
SPAN  = RAMP["span_v"]
LIMIT = RAMP["noise_max_mv"]
NAMES = ("ramp_noise_mv", "white_noise_mv", "resistor_body_mv", "ramp_time_ns")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ---------------------------------------------------------------------------
# Runs and hand values
# ---------------------------------------------------------------------------

def _synthetic(folder, s_white, f_corner=0.0, i_ramp=2e-6, old=None, new=None, low_shift=0.0, high_shift=0.0):
    """Raw files of the bench's form in folder, with the deck edited old to new and the band edges moved."""
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = SYNTHETIC.read_text().split("\n", 1)
    if old is not None:
        assert old in rest
        rest = rest.replace(old, new)
    values = (f".param s_white={s_white:.12g} f_corner={f_corner:.12g} i_ramp={i_ramp:.12g} "
              f"low_shift={low_shift:.12g} high_shift={high_shift:.12g}\n")
    (folder / "run.sp").write_text(title + "\n" + values + rest)
    ngspice.simulate("run.sp", folder, f"noise synthetic in {folder}")
    return folder


def _post(capsys, folder):
    code = noise.main(["--folder", str(folder), "--point", str(POINT)])
    out, err = capsys.readouterr()
    return code, out, err


def _figures(capsys, folder):
    """The printed figures of one good run, as numbers."""
    code, out, err = _post(capsys, folder)
    assert (code, err) == (0, "")
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert sorted(printed) == sorted(NAMES)
    return {name: float(value) for name, value in printed.items()}


def _ramp_time(current):
    return CAP * SPAN / current


def _density_for(sigma_mv, current):
    """White density in A^2/Hz that gives sigma_mv from (1/2) S T / C^2."""
    return 2 * (sigma_mv * 1e-3 * CAP) ** 2 / _ramp_time(current)


def _weighted_by_quad(density, time):
    """(1/C^2) int S(f) T^2 sinc^2(pi f T) df over the bench's band, 1 Hz to 10 GHz, in V^2."""
    # log pieces up to 1/T, then one piece per lobe of sinc^2
    low, high = noise.BAND_HZ
    lobe  = 1 / time
    edges = np.union1d(np.geomspace(low, lobe, 81), np.append(np.arange(lobe, high, lobe), high))
    integrand = lambda f: density(f) * time**2 * np.sinc(f * time) ** 2
    total = sum(quad(integrand, low, high, limit=200)[0] for low, high in zip(edges, edges[1:]))
    return total / CAP**2


def _spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    assert match, text
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return _synthetic(tmp_path_factory.mktemp("good"), 5e-25)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_white_spectrum_against_discharge_variance(capsys, tmp_path):
    # at 100 fF and 2 uA: T = 40 ns, sqrt(0.5 5e-25 40e-9) / 100 fF = 1 mV
    density = 5e-25
    figures = _figures(capsys, _synthetic(tmp_path, density))
    time = _ramp_time(2e-6)
    hand = 1e3 * math.sqrt(0.5 * density * time) / CAP
    assert figures["ramp_noise_mv"] == pytest.approx(hand, rel=1e-3)
    assert figures["white_noise_mv"] == pytest.approx(hand, rel=1e-5)
    assert figures["ramp_time_ns"] == pytest.approx(1e9 * time, rel=1e-6)


@pytest.mark.parametrize("currents", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_figure_grows_as_root_of_ramp_time(capsys, tmp_path, currents):
    runs = [_figures(capsys, _synthetic(tmp_path / f"run{n}", 5e-25, i_ramp=current))
            for n, current in enumerate(currents)]
    for figures, current in zip(runs, currents):
        assert figures["ramp_time_ns"] == pytest.approx(1e9 * _ramp_time(current), rel=1e-6)

    # sigma as sqrt(T), so 1 / sqrt(I)
    ratio = math.sqrt(currents[1] / currents[0])
    first, second = runs
    assert first["ramp_noise_mv"] / second["ramp_noise_mv"] == pytest.approx(ratio, rel=1e-3)
    assert first["white_noise_mv"] / second["white_noise_mv"] == pytest.approx(ratio, rel=1e-5)


def test_white_plus_flicker_against_quadrature(capsys, tmp_path):
    white, corner = 5e-25, 1e6
    figures = _figures(capsys, _synthetic(tmp_path, white, f_corner=corner))
    time = _ramp_time(2e-6)

    # hand value, white and flicker parts
    flat    = _weighted_by_quad(lambda f: white, time)
    flicker = _weighted_by_quad(lambda f: white * corner / f, time)
    assert flicker / (flat + flicker) > 0.4
    assert figures["ramp_noise_mv"] == pytest.approx(1e3 * math.sqrt(flat + flicker), rel=1e-3)

    # white figure from 10 MHz alone
    at_white = white * (1 + corner / 10e6)
    hand = 1e3 * math.sqrt(0.5 * at_white * time) / CAP
    assert figures["white_noise_mv"] == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("factor", [1.002, 0.998])
def test_figure_just_past_and_just_under_the_limit(capsys, tmp_path, factor):
    figures = _figures(capsys, _synthetic(tmp_path, _density_for(LIMIT * factor, 2e-6)))
    assert (figures["ramp_noise_mv"] > LIMIT) == (factor > 1)
    assert (figures["white_noise_mv"] > LIMIT) == (factor > 1)


def test_folder_and_point_defaults(capsys, monkeypatch, good_run):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run))
    monkeypatch.chdir(ROOT)
    assert noise.main([]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert "ramp_noise_mv = " in out


# ---------------------------------------------------------------------------
# Files that give no figure
# ---------------------------------------------------------------------------

def _halve(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def _replace(old, new):
    def edit(path):
        data = path.read_bytes()
        assert old in data
        path.write_bytes(data.replace(old, new))
    return edit


def _fill_data(path):
    # 0xff bytes read as NaN
    data  = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    path.write_bytes(data[:start] + b"\xff" * (len(data) - start))


def _assert_refused(code, out, err, cause):
    assert code == 1
    assert out == ""
    assert err.startswith("noise post: ") and err.count("\n") == 1
    assert re.search(cause, err), err


@pytest.mark.parametrize("name, edit, cause", [
    (noise.SPECTRUM,        Path.unlink,                                 r"noise_spectrum\.raw: file not found"),
    (noise.SPECTRUM,        lambda path: path.write_bytes(b""),          r"noise_spectrum\.raw: file is empty"),
    (noise.SPECTRUM,        _halve,                                      r"noise_spectrum\.raw: not a readable"),
    (noise.SPECTRUM,        _replace(b"No. Points:", b"Nonsense:  "),    r"noise_spectrum\.raw: not a readable"),
    (noise.SPECTRUM,        _replace(b"Plotname: Noise", b"Plotname: Grass"),
                                                                         r"noise_spectrum\.raw: not the bench's"),
    (noise.SPECTRUM,        _replace(b"onoise_spectrum", b"inoise_spectrum"),
                                                                         r"noise_spectrum\.raw: not the bench's"),
    (noise.SPECTRUM,        _fill_data,                                  r"noise_spectrum\.raw: .* not finite"),
    (noise.OPERATING_POINT, Path.unlink,                                 r"noise_op\.raw: file not found"),
    (noise.OPERATING_POINT, _halve,                                      r"noise_op\.raw: not a readable"),
], ids=["spectrum missing", "spectrum empty", "spectrum truncated", "header line garbled",
        "plot name garbled", "trace name garbled", "data garbled", "operating point missing",
        "operating point truncated"])
def test_broken_file_gives_no_figure(capsys, tmp_path, good_run, name, edit, cause):
    folder = tmp_path / "run"
    shutil.copytree(good_run, folder)
    edit(folder / name)
    _assert_refused(*_post(capsys, folder), cause)


@pytest.mark.parametrize("old, new, i_ramp, cause", [
    ("dec 40 1 10g 1",      "dec 40 1 1g 1",      2e-6,  r"spans .* not the bench's"),
    ("dec 40 1 10g 1",      "dec 40 1k 10g 1",    2e-6,  r"spans .* not the bench's"),
    ("Vramp  iramp 0 0.65", "Vramp  iramp 0 0.6", 2e-6,  r"ramp node at 0\.6 V"),
    ("dec 40 1 10g 1",      "dec 40 0.1 10g 1",   2e-6,  r"spans .* not the bench's"),
    ("dec 40 1 10g 1",      "dec 40 1 100g 1",    2e-6,  r"spans .* not the bench's"),
    (None,                  None,                 -2e-6, r"does not sink"),
], ids=["band short of 10 GHz", "band from 1 kHz", "node off 0.65 V", "band from 0.1 Hz",
        "band to 100 GHz", "current reversed"])
def test_run_off_the_bench_gives_no_figure(capsys, tmp_path, old, new, i_ramp, cause):
    folder = _synthetic(tmp_path, 5e-25, i_ramp=i_ramp, old=old, new=new)
    _assert_refused(*_post(capsys, folder), cause)


# The post allows each band edge a relative slack and the node an absolute
# one; half and twice each slack, on each side
@pytest.mark.parametrize("edge", ["low_shift", "high_shift"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift, passes", [(0.5e-6, True), (2e-6, False)])
def test_band_edge_just_inside_and_just_past_its_slack(capsys, tmp_path, edge, sign, shift, passes):
    assert shift / noise.BAND_SLACK == pytest.approx(0.5 if passes else 2.0)
    folder = _synthetic(tmp_path, 5e-25, **{edge: sign * shift})
    if passes:
        assert _figures(capsys, folder)["ramp_noise_mv"] == pytest.approx(1.0, rel=1e-3)
    else:
        _assert_refused(*_post(capsys, folder), r"spans .* not the bench's")


@pytest.mark.parametrize("offset_v, passes", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_node_just_inside_and_just_past_its_slack(capsys, tmp_path, offset_v, passes):
    assert abs(offset_v) / noise.NODE_SLACK == pytest.approx(0.9 if passes else 1.1)
    node = f"{noise.RAMP_NODE_V + offset_v:.4f}"
    folder = _synthetic(tmp_path, 5e-25, old="Vramp  iramp 0 0.65", new=f"Vramp  iramp 0 {node}")
    if passes:
        assert _figures(capsys, folder)["ramp_noise_mv"] == pytest.approx(1.0, rel=1e-3)
    else:
        _assert_refused(*_post(capsys, folder), rf"ramp node at {node} V")


def test_zero_spectrum_gives_no_figure(capsys, tmp_path):
    # a sense on the wrong source reads a noiseless branch, never a pass
    folder = _synthetic(tmp_path, 0.0)
    _assert_refused(*_post(capsys, folder), r"zero or negative")


def test_no_folder_gives_no_figure(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = noise.main(["--point", str(POINT)])
    _assert_refused(code, *capsys.readouterr(), r"no run folder")


# ---------------------------------------------------------------------------
# Bench deck and post
# ---------------------------------------------------------------------------

def test_bench_deck_and_post_agree():
    deck = BENCH.read_text()
    sweeps = re.findall(r"^\s*noise\s+v\(sense\)\s+vramp\s+dec\s+\d+\s+(\S+)\s+(\S+)\s+1\s*$", deck, re.M | re.I)
    assert len(sweeps) == 1
    band = tuple(_spice_number(text) for text in sweeps[0])
    assert band == pytest.approx(noise.BAND_HZ, rel=1e-12)
    assert band[0] <= noise.WHITE_HZ <= band[1]

    holds = re.findall(r"^vramp\s+iramp\s+0\s+(?:dc\s+)?(\S+)", deck, re.M | re.I)
    assert len(holds) == 1
    assert _spice_number(holds[0]) == pytest.approx(noise.RAMP_NODE_V, abs=1e-12)

    # raw file names and the density trace
    assert re.search(rf"^\s*write\s+{re.escape(noise.SPECTRUM)}\s*$", deck, re.M)
    assert re.search(rf"^\s*write\s+{re.escape(noise.OPERATING_POINT)}\s", deck, re.M)

    # synthetic deck of the bench's form
    synthetic = SYNTHETIC.read_text()
    assert re.findall(r"^\s*noise\s.*$", synthetic, re.M) == re.findall(r"^\s*noise\s.*$", deck, re.M)
    assert re.findall(r"^vramp\s.*$", synthetic, re.M | re.I) == re.findall(r"^vramp\s.*$", deck, re.M | re.I)
