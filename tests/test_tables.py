# ---------------------------------------------------------------------------
# test_tables.py : device tables against fresh simulations and the kit
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from arorampbias import gmid, kit, ngspice, tables

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# One grid point a device, on both the DC and the noise grid, at tt, 27 C:
# (L um, V_DS, V_GS)
POINTS = {
    "nfet_01v8_lvt": (13.5, 0.2, 0.5),
    "pfet_01v8_lvt": (2.0, 0.3, 0.6),
    "nfet_03v3_nvt": (0.5, 0.3, 0.2),
}

# The slice regenerated here is bit-identical to the committed table on this
# machine; 1e-4 leaves room for another build of ngspice's arithmetic.
SLICE_TOLERANCE = 1e-4


def committed(device):
    return gmid.load(device)


# ---------------------------------------------------------------------------
# Second simulation at one point a device
# ---------------------------------------------------------------------------

def point_files(folder, device, length, vds, vgs):
    """point.spice written here, apart from the generator's own wiring."""
    kit = ngspice.kit_models()
    subckt = f"sky130_fd_pr__{device}"
    if device.startswith("p"):
        sources = [f"vd 0 d dc {vds}", f"vg 0 g dc {vgs} ac 1"]
    else:
        sources = [f"vd d 0 dc {vds}", f"vg g 0 dc {vgs} ac 1"]
    lines = ["* point.spice", f".lib {kit / 'sky130.lib.spice'} tt", ".temp 27", *sources,
             "hs sn 0 vd 1", f"xdut d g 0 0 {subckt} w=2 l={length:g}",
             ".control", f"set vgs_low = {vgs - 1e-3:.6f} vgs_high = {vgs + 1e-3:.6f}", ".endc", ""]
    (folder / "point.spice").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(ngspice.spiceinit(kit))
    shutil.copy(CASES / "lut_point.sp", folder / "lut_point.sp")


@pytest.mark.parametrize("device", sorted(POINTS))
def test_table_agrees_with_a_second_simulation(tmp_path, device):
    length, vds, vgs = POINTS[device]
    point_files(tmp_path, device, length, vds, vgs)
    fresh = ngspice.run("lut_point.sp", tmp_path, ("id_a", "gm_s", "cgg_f", "cdd_f", "sfl_a2", "sth_a2"), device)
    table = committed(device)
    query = {"L": length, "VDS": vds, "VGS": vgs, "corner": "tt", "temp": 27}

    assert table.lookup("ID_W", **query) == pytest.approx(fresh["id_a"] / 2.0, rel=0.01)
    assert table.lookup("GM_ID", **query) == pytest.approx(fresh["gm_s"] / fresh["id_a"], rel=0.01)
    assert table.lookup("CGG", **query) == pytest.approx(fresh["cgg_f"], rel=0.01)
    assert table.lookup("CDD", **query) == pytest.approx(fresh["cdd_f"], rel=0.01)
    assert table.lookup("STH", **query) == pytest.approx(fresh["sth_a2"], rel=0.01)
    assert table.lookup("SFL", **query) == pytest.approx(fresh["sfl_a2"], rel=0.01)


def test_excess_noise_factor_against_hand_calculation(tmp_path):
    # GAMMA is S_th / ((2/3) 4kT gm), here from the fresh run's own figures
    length, vds, vgs = POINTS["nfet_01v8_lvt"]
    point_files(tmp_path, "nfet_01v8_lvt", length, vds, vgs)
    fresh = ngspice.run("lut_point.sp", tmp_path, ("gm_s", "sth_a2"), "nfet_01v8_lvt")
    hand = fresh["sth_a2"] / ((2 / 3) * 4 * 1.380649e-23 * 300.15 * fresh["gm_s"])
    table = committed("nfet_01v8_lvt")
    assert table.lookup("GAMMA", L=length, VDS=vds, VGS=vgs) == pytest.approx(hand, rel=0.01)


# ---------------------------------------------------------------------------
# Regenerated slice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("device, corner, temp, length", [
    ("nfet_01v8_lvt", "tt", 27, 13.5),
    ("pfet_01v8_lvt", "ss", 125, 2.0),
])
def test_regenerated_slice_matches_committed_table(tmp_path, device, corner, temp, length):
    written, _ = tables.build([device], tmp_path, corners=(corner,), temps=(temp,), lengths=(length,),
                              pairs=False, jobs=1, build_dir=tmp_path / "build")
    table = committed(device)
    i, j = table.corners.index(corner), table.temps.index(temp)
    k = list(table.axes["L"]).index(length)
    with np.load(written[0]) as fresh:
        for name in (*gmid.BASE, *gmid.NOISE):
            old = table.values[name][i, j, k]
            new = np.asarray(fresh[name][0, 0, 0], dtype=float)
            assert new.shape == old.shape, name
            assert np.allclose(new, old, rtol=SLICE_TOLERANCE, atol=0, equal_nan=True), name


# ---------------------------------------------------------------------------
# Pelgrom fits against the kit's matching constants
# ---------------------------------------------------------------------------

def kit_constant(name):
    text = (ngspice.kit_models() / "continuous" / "models_global.spice").read_text()
    return float(re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", text).group(1))


def hand_avt(device, w):
    """Pair A_VT in mV um: sqrt(2) times the per-device draw of the model's delvto."""
    if device == "nfet_03v3_nvt":
        # delvto = ... + 1.37 * swx_vth * (0.026*10/w + 0.974), and swx_vth
        # holds the native device's draw
        per_device = 1.37 * kit_constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat") * (0.026 * 10 / w + 0.974)
    else:
        per_device = kit_constant(f"sw_mm_vth0_sky130_fd_pr__{device}")
    return math.sqrt(2) * per_device * 1e3


@pytest.mark.parametrize("device", sorted(POINTS))
@pytest.mark.parametrize("temp", ["27", "-40"])
def test_fitted_avt_agrees_with_the_kit(device, temp):
    # 200 pairs give sigma within about 5 % (one sigma); sqrt(2) would be 41 %
    fit = committed(device).header["pelgrom"]["fits"][temp]
    hand = [hand_avt(device, size["w_um"]) for size in fit["sizes"]]
    assert fit["avt_mv_um"] == pytest.approx(np.mean(hand), rel=0.12)
    for size, expected in zip(fit["sizes"], hand):
        assert size["avt_mv_um"] == pytest.approx(expected, rel=0.2)
        assert size["pairs"] == tables.PAIRS


@pytest.mark.parametrize("device", sorted(POINTS))
def test_fitted_abeta_is_near_the_kits_zero(device):
    # The kit draws no mobility or oxide term, so the hand calculation of A_beta is zero
    for temp in ("27", "-40"):
        assert committed(device).header["pelgrom"]["fits"][temp]["abeta_pct_um"] < 0.1


def test_nfet_avt_is_half_the_pfet_avt_in_the_kit():
    nmos = committed("nfet_01v8_lvt").header["pelgrom"]["fits"]["-40"]["avt_mv_um"]
    pmos = committed("pfet_01v8_lvt").header["pelgrom"]["fits"]["-40"]["avt_mv_um"]
    assert 0.4 < nmos / pmos < 0.6


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("device", sorted(POINTS))
def test_header_names_generator_kit_and_simulator(device):
    header = committed(device).header
    assert header["generated"].startswith("Generated by python -m arorampbias.tables")
    assert header["command"].startswith("python -m arorampbias.tables")
    assert header["kit"]["node"] == "sky130A"
    assert header["ngspice"].startswith("ngspice-")
    assert header["grid"]["corners"] == list(kit.PROCESSES)
    assert header["grid"]["temps_c"] == list(kit.TEMPERATURES)
    assert header["grid"]["l_um"] == list(tables.DEVICES[device].lengths)


def test_look_up_knows_every_swept_device():
    assert set(gmid.DEVICES) == set(tables.DEVICES)


def test_unit_and_cascode_lengths_are_swept():
    lengths = committed("nfet_01v8_lvt").axes["L"]
    for length in (13.5, 0.5, 5.0):
        assert length in lengths


# ---------------------------------------------------------------------------
# Terminal conductances
# ---------------------------------------------------------------------------

def test_terminal_gm_against_a_central_difference():
    # nfet_03v3_nvt 2/0.5 at V_GS 0.2 V, V_DS 0.3 V, tt, 27 C: the model's own
    # values, and gm = 2.49496e-4 S from a +-0.1 mV central difference of the
    # drain current in a second ngspice run
    op = {"gm": np.array([2.534342e-4]), "gmbs": np.array([2.781625e-5]), "gds": np.array([9.036618e-5]),
          "vgs": np.array([0.1977058]), "vds": np.array([0.2954116])}
    factor = tables.terminal_factor(op, np.array([6.715290e-5]), 0.2, 0.3)
    assert op["gm"][0] / factor[0] == pytest.approx(2.49496e-4, rel=1e-3)


def test_grid_points_are_found_and_points_between_refused():
    sweep = np.array(tables.VDS_SWEEP)
    assert tables.on_grid(sweep, (0.025, 1.4), "point") == [1, len(sweep) - 1]
    with pytest.raises(tables.TableError, match="point 0.0375 V is not on the 0.025 V sweep"):
        tables.on_grid(sweep, (0.0375,), "point")


def test_terminal_factor_is_one_without_current():
    op = {"gm": np.array([1e-9]), "gmbs": np.array([1e-10]), "gds": np.array([1e-10]),
          "vgs": np.array([0.1]), "vds": np.array([0.0])}
    assert tables.terminal_factor(op, np.array([0.0]), 0.1, 0.0)[0] == 1.0


def test_terminal_factor_refuses_a_negative_resistance():
    # the channel's own V_GS above the applied one
    op = {"gm": np.array([1e-4]), "gmbs": np.array([1e-5]), "gds": np.array([1e-5]),
          "vgs": np.array([0.21]), "vds": np.array([0.3])}
    with pytest.raises(tables.TableError, match="resistances are negative"):
        tables.terminal_factor(op, np.array([1e-5]), 0.2, 0.3)


# ---------------------------------------------------------------------------
# Pair statistics
# ---------------------------------------------------------------------------

def pairs_op(dvt, current=1e-6, slope=-10.0, dbeta=None):
    """Pairs whose threshold differences are dvt and whose currents follow slope, plus dbeta."""
    dvt = np.asarray(dvt, dtype=float)
    dbeta = np.zeros_like(dvt) if dbeta is None else np.asarray(dbeta, dtype=float)
    ratio = slope * dvt + dbeta
    vth = np.empty(2 * dvt.size)
    ids = np.empty(2 * dvt.size)
    vth[0::2], vth[1::2] = 0.4 + dvt / 2, 0.4 - dvt / 2
    ids[0::2], ids[1::2] = current * (1 + ratio / 2), current * (1 - ratio / 2)
    return {"vth": vth, "id": ids, "gm": 10 * ids}


def test_pair_sigma_against_hand_calculation():
    # differences of +-2 mV: sample sigma with ddof 1 of [2, -2, 2, -2] mV
    stats = tables.pair_statistics(pairs_op([2e-3, -2e-3, 2e-3, -2e-3]), 1.0, 4.0)
    hand = math.sqrt(4 * 4e-6 / 3) * 1e3
    assert stats["sigma_dvt_mv"] == pytest.approx(hand, rel=1e-9)
    assert stats["avt_mv_um"] == pytest.approx(hand * 2.0, rel=1e-9)
    assert stats["sigma_dbeta_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pair_beta_is_what_the_threshold_leaves():
    # dbeta is orthogonal to the threshold differences, as the fit assumes
    dbeta = [0.01, -0.01, -0.01, 0.01]
    stats = tables.pair_statistics(pairs_op([1e-3, 2e-3, -2e-3, -1e-3], dbeta=dbeta), 1.0, 1.0)
    assert stats["did_per_dvt"] == pytest.approx(-10.0, rel=1e-6)
    assert stats["sigma_dbeta_pct"] == pytest.approx(np.std(dbeta, ddof=1) * 100, rel=1e-6)


def test_pair_order_within_a_pair_does_not_matter():
    forward = tables.pair_statistics(pairs_op([1e-3, 3e-3, -2e-3, 0.5e-3]), 1.0, 1.0)
    reverse = tables.pair_statistics(pairs_op([-1e-3, -3e-3, 2e-3, -0.5e-3]), 1.0, 1.0)
    assert forward["sigma_dvt_mv"] == pytest.approx(reverse["sigma_dvt_mv"], rel=1e-12)


@pytest.mark.parametrize("op, message", [
    (dict(pairs_op([1e-3, -1e-3]), vth=np.array([0.4, 0.41, 0.42])), "even count"),
    (pairs_op([0.0, 0.0, 0.0]), "no mismatch was drawn"),
])
def test_pair_statistics_refuse_bad_runs(op, message):
    with pytest.raises(tables.TableError, match=message):
        tables.pair_statistics(op, 1.0, 1.0)


def test_pelgrom_fit_is_the_mean_over_sizes():
    sizes = [{"avt_mv_um": 7.0, "abeta_pct_um": 0.1}, {"avt_mv_um": 9.0, "abeta_pct_um": 0.3}]
    fit = tables.pelgrom_fit(sizes)
    assert fit["avt_mv_um"] == pytest.approx(8.0)
    assert fit["abeta_pct_um"] == pytest.approx(0.2)
    with pytest.raises(tables.TableError, match="at least two sizes"):
        tables.pelgrom_fit(sizes[:1])


# ---------------------------------------------------------------------------
# Raw files of a sweep
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nvt_sweep(tmp_path_factory):
    """One short sweep of nfet_03v3_nvt, whose folder the cases below damage."""
    build = tmp_path_factory.mktemp("sweep")
    device = tables.DEVICES["nfet_03v3_nvt"]
    tables.run_sweep(build, device, "tt", 27, (0.5, 0.6))
    return build / device.name / "sweep_tt_27", device


def damaged(source, tmp_path):
    folder = tmp_path / "sweep"
    shutil.copytree(source, folder)
    return folder


def test_sweep_reads_back(nvt_sweep):
    folder, device = nvt_sweep
    dc, noise = tables.read_sweep(folder, device, (0.5, 0.6))
    assert dc["ID"].shape == (2, len(tables.VDS_TABLE), len(tables.vgs_sweep(device)))
    assert noise["STH"].shape == (2, len(tables.NOISE_VDS), len(device.noise_vgs))


def test_missing_raw_file_fails(nvt_sweep, tmp_path):
    folder = damaged(nvt_sweep[0], tmp_path)
    (folder / "noise.raw").unlink()
    with pytest.raises(tables.TableError, match="raw file missing or empty"):
        tables.read_sweep(folder, nvt_sweep[1], (0.5, 0.6))


def test_truncated_raw_file_fails(nvt_sweep, tmp_path):
    folder = damaged(nvt_sweep[0], tmp_path)
    raw = folder / "dc.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 3])
    with pytest.raises(tables.TableError):
        tables.read_sweep(folder, nvt_sweep[1], (0.5, 0.6))


def test_garbled_raw_file_fails(nvt_sweep, tmp_path):
    folder = damaged(nvt_sweep[0], tmp_path)
    (folder / "dc.raw").write_bytes(b"Title: nothing\nPlotname: none\nthis is not a raw file\n")
    with pytest.raises(tables.TableError):
        tables.read_sweep(folder, nvt_sweep[1], (0.5, 0.6))


def test_sweep_of_other_lengths_fails(nvt_sweep):
    # the raw file holds two instances; a third is missing
    folder, device = nvt_sweep
    with pytest.raises(tables.TableError, match="trace @m.xl2"):
        tables.read_sweep(folder, device, (0.5, 0.6, 0.7))


def test_sweep_on_another_gate_grid_fails(nvt_sweep):
    # nfet_01v8_lvt's gate sweep starts at 0 V, not -0.3 V
    folder, _ = nvt_sweep
    with pytest.raises(tables.TableError, match="points|grid"):
        tables.read_sweep(folder, tables.DEVICES["nfet_01v8_lvt"], (0.5, 0.6))


# ---------------------------------------------------------------------------
# Build arguments
# ---------------------------------------------------------------------------

def test_build_refuses_an_unknown_device(tmp_path):
    with pytest.raises(tables.TableError, match="unknown device nfet_01v8_hvt"):
        tables.build(["nfet_01v8_hvt"], tmp_path, build_dir=tmp_path)


def test_build_refuses_a_length_off_the_grid(tmp_path):
    with pytest.raises(tables.TableError, match="L = 0.908 um is not one of the swept lengths"):
        tables.build(["nfet_03v3_nvt"], tmp_path, lengths=(0.908,), build_dir=tmp_path)


def test_build_without_pdk_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceError, match="is missing"):
        tables.build(["nfet_01v8_lvt"], tmp_path, build_dir=tmp_path)


def test_written_table_header_is_json(tmp_path):
    written, _ = tables.build(["nfet_03v3_nvt"], tmp_path, corners=("tt",), temps=(27,), lengths=(0.5, 0.6),
                              pairs=False, jobs=2, build_dir=tmp_path / "build")
    with np.load(written[0]) as data:
        header = json.loads(str(data["HEADER"]))
    assert header["device"] == "nfet_03v3_nvt"
    assert header["grid"]["l_um"] == [0.5, 0.6]
    assert "pelgrom" not in header
