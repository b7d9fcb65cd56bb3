# ---------------------------------------------------------------------------
# test_tables.py : device tables against fresh simulations and the kit
# ---------------------------------------------------------------------------

import json
import math
import os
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

# Figures that lut_point.sp prints
FIGURES = ("vth_v", "vdsat_v", "gm_model_s", "id_a", "gm_s", "gds_s", "gmb_s",
           "cgg_f", "cdd_f", "cgd_f", "sfl_a2", "sth_a2")

# A point between grid points at tt, 27 C: L = 14.7 um lies between 13.5
# and 16 um, nearer 16 um in ln L, and V_DS = 0.35 V between 0.3 and 0.4 V
BETWEEN           = ("nfet_01v8_lvt", 14.7, 0.35)
BETWEEN_TOLERANCE = 0.01


def committed(device):
    return gmid.load(device)


# ---------------------------------------------------------------------------
# Second simulation at one point a device
# ---------------------------------------------------------------------------

def sources(device, vgs, vds):
    """Gate, drain and body sources; a PMOS sees them reversed."""
    if device.startswith("p"):
        return [f"vd 0 d dc {vds}", f"vg 0 g dc {vgs} ac 1", "vb 0 b dc 0"]
    return [f"vd d 0 dc {vds}", f"vg g 0 dc {vgs} ac 1", "vb b 0 dc 0"]


def point_files(folder, device, length, vds, vgs, width=2.0):
    """point.spice written here, apart from the generator's own wiring."""
    kit = ngspice.kit_models()
    subckt = f"sky130_fd_pr__{device}"
    lines = ["* point.spice", f".lib {kit / 'sky130.lib.spice'} tt", ".temp 27", *sources(device, vgs, vds),
             "hs sn 0 vd 1", f"xdut d g 0 b {subckt} w={width:g} l={length:g}",
             ".control", f"set model = m{subckt}",
             f"set vgs_low = {vgs - 1e-3:.6f} vgs_high = {vgs + 1e-3:.6f}",
             f"set vds_low = {vds - 1e-3:.6f} vds_high = {vds + 1e-3:.6f}", ".endc", ""]
    (folder / "point.spice").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(ngspice.spiceinit(kit))
    shutil.copy(CASES / "lut_point.sp", folder / "lut_point.sp")


@pytest.mark.parametrize("device", sorted(POINTS))
def test_table_agrees_with_a_second_simulation(tmp_path, device):
    # gm, gds and gmb by central differences at the terminals, which is
    # where the table refers the model's channel values
    length, vds, vgs = POINTS[device]
    point_files(tmp_path, device, length, vds, vgs)
    fresh = ngspice.run("lut_point.sp", tmp_path, FIGURES, device)
    table = committed(device)
    query = {"L": length, "VDS": vds, "VGS": vgs, "corner": "tt", "temp": 27}

    assert table.lookup("ID_W", **query) == pytest.approx(fresh["id_a"] / 2.0, rel=0.01, abs=0)
    assert table.lookup("GM_ID", **query) == pytest.approx(fresh["gm_s"] / fresh["id_a"], rel=0.01, abs=0)
    assert table.lookup("GDS", **query) == pytest.approx(fresh["gds_s"], rel=0.01, abs=0)
    assert table.lookup("GMB", **query) == pytest.approx(fresh["gmb_s"], rel=0.01, abs=0)
    assert table.lookup("VTH", **query) == pytest.approx(fresh["vth_v"], rel=0.01, abs=0)
    assert table.lookup("VDSAT", **query) == pytest.approx(fresh["vdsat_v"], rel=0.01, abs=0)
    assert table.lookup("CGG", **query) == pytest.approx(fresh["cgg_f"], rel=0.01, abs=0)
    assert table.lookup("CGD", **query) == pytest.approx(fresh["cgd_f"], rel=0.01, abs=0)
    assert table.lookup("CDD", **query) == pytest.approx(fresh["cdd_f"], rel=0.01, abs=0)
    assert table.lookup("STH", **query) == pytest.approx(fresh["sth_a2"], rel=0.01, abs=0)
    assert table.lookup("SFL", **query) == pytest.approx(fresh["sfl_a2"], rel=0.01, abs=0)


@pytest.mark.parametrize("device", sorted(POINTS))
def test_width_run_agrees_with_a_second_simulation(tmp_path, device):
    # The narrowest width, off the table's own, so a figure divided by the
    # wrong width shows. The width runs keep the model's own gm, which lies
    # inside the diffusion resistances, so the direct run's is read alike.
    widths = committed(device).header["widths"]
    assert widths["w_um"] == list(tables.WIDTHS_UM)
    width, length, (vgs, vds) = widths["w_um"][0], widths["l_um"], widths["bias_v"]
    assert width != tables.W_UM
    point_files(tmp_path, device, length, vds, vgs, width=width)
    fresh = ngspice.run("lut_point.sp", tmp_path, FIGURES, device)
    assert widths["id_w"][0] == pytest.approx(fresh["id_a"] / width, rel=0.01, abs=0)
    assert widths["gm_id"][0] == pytest.approx(fresh["gm_model_s"] / fresh["id_a"], rel=0.01, abs=0)


def test_excess_noise_factor_against_hand_calculation(tmp_path):
    # GAMMA is S_th / ((2/3) 4kT gm), here from the fresh run's own figures
    length, vds, vgs = POINTS["nfet_01v8_lvt"]
    point_files(tmp_path, "nfet_01v8_lvt", length, vds, vgs)
    fresh = ngspice.run("lut_point.sp", tmp_path, ("gm_s", "sth_a2"), "nfet_01v8_lvt")
    hand = fresh["sth_a2"] / ((2 / 3) * 4 * 1.380649e-23 * 300.15 * fresh["gm_s"])
    table = committed("nfet_01v8_lvt")
    assert table.lookup("GAMMA", L=length, VDS=vds, VGS=vgs) == pytest.approx(hand, rel=0.01, abs=0)


# ---------------------------------------------------------------------------
# Look-up between grid points
# ---------------------------------------------------------------------------

def nearest_point(table, length, vds, vgs):
    """I_D/W and gm/I_D of the grid point nearest in the look-up's own axes, ln L, V_DS and V_GS, at tt, 27 C."""
    i, j = table.corners.index("tt"), table.temps.index(27)
    k = int(np.argmin(abs(np.log(table.axes["L"]) - math.log(length))))
    m = int(np.argmin(abs(table.axes["VDS"] - vds)))
    n = int(np.argmin(abs(table.axes["VGS"] - vgs)))
    current = float(table.values["ID"][i, j, k, m, n])
    return {"ID_W": current / table.w_um, "GM_ID": float(table.values["GM"][i, j, k, m, n]) / current}


@pytest.mark.parametrize("query", [{"GM_ID": 15.0}, {"ID_W": 2e-7}])
def test_query_between_grid_points_agrees_with_a_direct_run(tmp_path, query):
    # Interpolation is within 0.5 % here, and the nearest grid point at
    # least 2.5 % off in gm/I_D and 15 % in I_D/W
    device, length, vds = BETWEEN
    table = committed(device)
    vgs = table.gate_voltage(L=length, VDS=vds, **query)
    for axis, value in (("L", length), ("VDS", vds), ("VGS", vgs)):
        assert np.min(abs(table.axes[axis] - value)) > 1e-3, axis
    point_files(tmp_path, device, length, vds, vgs)
    fresh = ngspice.run("lut_point.sp", tmp_path, FIGURES, device)
    direct = {"ID_W": fresh["id_a"] / table.w_um, "GM_ID": fresh["gm_s"] / fresh["id_a"]}
    nearest = nearest_point(table, length, vds, vgs)

    (name, target), = query.items()
    assert direct[name] == pytest.approx(target, rel=BETWEEN_TOLERANCE, abs=0)
    for name in ("ID_W", "GM_ID"):
        assert table.lookup(name, L=length, VDS=vds, **query) == pytest.approx(direct[name], rel=BETWEEN_TOLERANCE, abs=0)
        assert abs(nearest[name] / direct[name] - 1) > BETWEEN_TOLERANCE, name


def test_gm_id_peaks_at_the_first_gate_point_in_every_committed_table():
    # so a GM_ID query reads the whole curve as its falling side
    for device in sorted(POINTS):
        table = committed(device)
        for current, gm in (("ID", "GM"), ("NOISE_ID", "NOISE_GM")):
            peaks = np.argmax(table.values[gm] / table.values[current], axis=-1)
            assert np.all(peaks == 0), (device, gm)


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
    assert fit["avt_mv_um"] == pytest.approx(np.mean(hand), rel=0.12, abs=0)
    for size, expected in zip(fit["sizes"], hand):
        assert size["avt_mv_um"] == pytest.approx(expected, rel=0.2, abs=0)
        assert size["pairs"] == tables.PAIRS


@pytest.mark.parametrize("device", sorted(POINTS))
def test_kit_avt_in_the_header_against_hand_calculation(device):
    # Both sides come from one constant and agree to rounding. A per-device
    # figure is 29 % under the pair's, and nfet_03v3_nvt's width factor
    # moves it by 7 % to 11 % between its sizes and the table's width.
    pelgrom = committed(device).header["pelgrom"]
    assert pelgrom["kit_avt_mv_um"] == pytest.approx(hand_avt(device, tables.W_UM), rel=1e-9, abs=0)
    for temp in ("27", "-40"):
        for size in pelgrom["fits"][temp]["sizes"]:
            assert size["kit_avt_mv_um"] == pytest.approx(hand_avt(device, size["w_um"]), rel=1e-9, abs=0)


def pairs_files(folder, device, pelgrom, size, temp):
    """pairs.spice of one size's pairs, with the corner, bias and seed that the header records."""
    kit = ngspice.kit_models()
    subckt = f"sky130_fd_pr__{device}"
    vgs, vds = pelgrom["bias_v"]
    lines = ["* pairs.spice", f".lib {kit / 'sky130.lib.spice'} {pelgrom['corner']}", f".temp {temp}",
             f".option seed={size['seed']}", *sources(device, vgs, vds)[:2]]
    lines += [f"x{i} d g 0 0 {subckt} w={size['w_um']:g} l={size['l_um']:g}" for i in range(2 * size["pairs"])]
    lines += [".control", f"set model = m{subckt}", f"set pairs = {size['pairs']}", ".endc", ""]
    (folder / "pairs.spice").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(ngspice.spiceinit(kit))
    shutil.copy(CASES / "lut_pairs.sp", folder / "lut_pairs.sp")


def test_pair_sigmas_against_a_second_monte_carlo(tmp_path):
    # The recorded seed draws the same thresholds again, so the figures agree
    # to the printed digits. A sigma with n rather than n - 1 is 0.25 % off,
    # a difference over the sum rather than the mean 50 %.
    device = "nfet_01v8_lvt"
    pelgrom = committed(device).header["pelgrom"]
    size = pelgrom["fits"]["27"]["sizes"][0]
    pairs_files(tmp_path, device, pelgrom, size, 27)
    fresh = ngspice.run("lut_pairs.sp", tmp_path, ("sigma_did_pct", "sigma_dvt_mv"), device)
    assert size["sigma_did_pct"] == pytest.approx(fresh["sigma_did_pct"], rel=1e-4, abs=0)
    assert size["sigma_dvt_mv"] == pytest.approx(fresh["sigma_dvt_mv"], rel=1e-4, abs=0)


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
    assert op["gm"][0] / factor[0] == pytest.approx(2.49496e-4, rel=1e-3, abs=0)


def test_grid_points_are_found_and_points_between_refused():
    sweep = np.array(tables.VDS_SWEEP)
    assert tables.on_grid(sweep, (0.025, 1.4), "point") == [1, len(sweep) - 1]
    with pytest.raises(tables.TableError, match="point 0.0375 V is not on the 0.025 V sweep"):
        tables.on_grid(sweep, (0.0375,), "point")


@pytest.mark.parametrize("offset", [0.9e-9, -0.9e-9])
def test_grid_point_just_inside_the_tolerance_is_found(offset):
    assert tables.on_grid(np.array(tables.VDS_SWEEP), (0.025 + offset,), "point") == [1]


@pytest.mark.parametrize("offset", [1.1e-9, -1.1e-9])
def test_grid_point_just_past_the_tolerance_is_refused(offset):
    value = 0.025 + offset
    with pytest.raises(tables.TableError, match=rf"point {re.escape(f'{value:.15g}')} V is not on"):
        tables.on_grid(np.array(tables.VDS_SWEEP), (value,), "point")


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
    assert stats["sigma_dvt_mv"] == pytest.approx(hand, rel=1e-9, abs=0)
    assert stats["avt_mv_um"] == pytest.approx(hand * 2.0, rel=1e-9, abs=0)
    assert stats["sigma_dbeta_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pair_beta_is_what_the_threshold_leaves():
    # dbeta is orthogonal to the threshold differences, as the fit assumes
    dbeta = [0.01, -0.01, -0.01, 0.01]
    stats = tables.pair_statistics(pairs_op([1e-3, 2e-3, -2e-3, -1e-3], dbeta=dbeta), 1.0, 1.0)
    assert stats["did_per_dvt"] == pytest.approx(-10.0, rel=1e-6, abs=0)
    assert stats["sigma_dbeta_pct"] == pytest.approx(np.std(dbeta, ddof=1) * 100, rel=1e-6, abs=0)


def test_pair_order_within_a_pair_does_not_matter():
    forward = tables.pair_statistics(pairs_op([1e-3, 3e-3, -2e-3, 0.5e-3]), 1.0, 1.0)
    reverse = tables.pair_statistics(pairs_op([-1e-3, -3e-3, 2e-3, -0.5e-3]), 1.0, 1.0)
    assert forward["sigma_dvt_mv"] == pytest.approx(reverse["sigma_dvt_mv"], rel=1e-12, abs=0)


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


def test_version_probe_of_a_hung_ngspice_is_stopped(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexec sleep 60\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "GUARD_S", 1)
    with pytest.raises(tables.TableError, match="ngspice -v was still running after 1 s and was stopped as hung"):
        tables.ngspice_version()
