# ---------------------------------------------------------------------------
# test_gmid.py : look-up of the device tables on synthetic tables
# ---------------------------------------------------------------------------

import json
import math
import re

import numpy as np
import pytest

from arorampbias import gmid

K = 1.380649e-23

# ---------------------------------------------------------------------------
# Synthetic table
# ---------------------------------------------------------------------------

# A square-law device whose every quantity has a closed form, so each
# look-up has a hand calculation: I_D = 1 uA (V_GS/0.5)^2 (2/L) (1 + 0.1 V_DS),
# so gm/I_D = 2/V_GS exactly.
AXES = {
    "CORNER":    np.array(["tt", "ss"]),
    "TEMP":      np.array([27.0, 125.0]),
    "L":         np.array([1.0, 2.0, 4.0]),
    "VDS":       np.array([0.1, 0.2, 0.4]),
    "VGS":       np.round(np.arange(0.1, 1.0001, 0.05), 6),
    "NOISE_VDS": np.array([0.1, 0.2]),
    "NOISE_VGS": np.round(np.arange(0.1, 1.0001, 0.1), 6),
}


def square_law(corner, temp, length, vds, vgs):
    current = 1e-6 * (vgs / 0.5) ** 2 * (2 / length) * (1 + 0.1 * vds) * (1 + 0.5 * corner)
    return {
        "ID":    current,
        "GM":    2 * current / vgs,
        "GDS":   current / (10 * length),
        "GMB":   0.2 * 2 * current / vgs,
        "VTH":   0.4 + 0 * current,
        "VDSAT": 0.5 * vgs + 0 * current,
        "CGG":   1e-15 * length * (1 + vgs) + 0 * current,
        "CGD":   0.3e-15 * length + 0 * current,
        "CDD":   1e-15 * (1 + 0.5 / (vds + 0.1)) + 0 * current,
    }


def arrays(header=None, **changes):
    grids = np.meshgrid(np.arange(2), AXES["TEMP"], AXES["L"], AXES["VDS"], AXES["VGS"], indexing="ij")
    data = {name: values.astype(np.float32) for name, values in square_law(*grids).items()}
    noise = np.meshgrid(np.arange(2), AXES["TEMP"], AXES["L"], AXES["NOISE_VDS"], AXES["NOISE_VGS"], indexing="ij")
    dc = square_law(*noise)
    data["NOISE_GM"] = dc["GM"]
    data["NOISE_ID"] = dc["ID"]
    data["STH"] = 2 * 4 * K * (noise[1] + 273.15) * dc["GM"]
    data["SFL"] = 1e-20 / noise[2] + 0 * dc["GM"]
    data.update(AXES)
    record = {"format": 1, "device": "nfet_01v8_lvt", "kit": {"name": "sky130"}, "w_um": 2.0}
    record.update(header or {})
    data["HEADER"] = np.array(json.dumps(record))
    data.update(changes)
    return data


@pytest.fixture
def folder(tmp_path):
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **arrays())
    return tmp_path


@pytest.fixture
def table(folder):
    return gmid.load("nfet_01v8_lvt", folder=folder)


def at(**query):
    return dict({"L": 2.0, "VDS": 0.2, "corner": "tt", "temp": 27}, **query)


# ---------------------------------------------------------------------------
# Grid points and interpolation
# ---------------------------------------------------------------------------

def test_grid_point_returns_table_value(table):
    expected = square_law(0, 27, 2.0, 0.2, 0.5)
    assert table.lookup("ID", **at(VGS=0.5)) == pytest.approx(expected["ID"], rel=1e-6, abs=0)
    assert table.lookup("CGG", **at(VGS=0.5)) == pytest.approx(expected["CGG"], rel=1e-6, abs=0)
    assert table.lookup("ID_W", **at(VGS=0.5)) == pytest.approx(expected["ID"] / 2.0, rel=1e-6, abs=0)
    assert table.lookup("GM_ID", **at(VGS=0.5)) == pytest.approx(4.0, rel=1e-6, abs=0)


def test_other_corner_and_temperature_are_their_own_slices(table):
    assert table.lookup("ID", **at(VGS=0.5, corner="ss", temp=125)) == pytest.approx(
        1.5 * table.lookup("ID", **at(VGS=0.5)), rel=1e-6, abs=0)


def test_between_gate_points_current_is_geometric_and_capacitance_arithmetic(table):
    low, high = square_law(0, 27, 2.0, 0.2, 0.5), square_law(0, 27, 2.0, 0.2, 0.55)
    assert table.lookup("ID", **at(VGS=0.525)) == pytest.approx(math.sqrt(low["ID"] * high["ID"]), rel=1e-6, abs=0)
    assert table.lookup("CGG", **at(VGS=0.525)) == pytest.approx((low["CGG"] + high["CGG"]) / 2, rel=1e-6, abs=0)


def test_between_lengths_interpolates_on_log_length(table):
    # I_D goes as 1/L, which ln I_D against ln L follows exactly
    assert table.lookup("ID", **at(L=math.sqrt(2.0), VGS=0.5)) == pytest.approx(
        square_law(0, 27, math.sqrt(2.0), 0.2, 0.5)["ID"], rel=1e-5, abs=0)


def test_between_drain_points_is_linear(table):
    low, high = square_law(0, 27, 2.0, 0.2, 0.5), square_law(0, 27, 2.0, 0.4, 0.5)
    assert table.lookup("CDD", **at(VDS=0.3, VGS=0.5)) == pytest.approx((low["CDD"] + high["CDD"]) / 2, rel=1e-6, abs=0)


def test_gm_id_query_finds_the_gate_voltage(table):
    # gm/ID = 2/V_GS, so 8 is V_GS = 0.25 V and 5 is 0.4 V
    assert table.gate_voltage(L=2.0, VDS=0.2, GM_ID=8.0) == pytest.approx(0.25, abs=1e-6)
    assert table.lookup("ID", **at(GM_ID=5.0)) == pytest.approx(square_law(0, 27, 2.0, 0.2, 0.4)["ID"], rel=1e-5, abs=0)


def test_id_w_query_finds_the_gate_voltage(table):
    target = square_law(0, 27, 2.0, 0.2, 0.6)["ID"] / 2.0
    assert table.gate_voltage(L=2.0, VDS=0.2, ID_W=target) == pytest.approx(0.6, abs=1e-6)


def test_noise_names_use_the_noise_grid(table):
    # S_th was built as 2 x 4kT gm, which is 3 times (2/3) 4kT gm
    assert table.lookup("GAMMA", **at(VGS=0.5)) == pytest.approx(3.0, rel=1e-5, abs=0)
    assert table.lookup("GAMMA", **at(VGS=0.5, temp=125)) == pytest.approx(3.0, rel=1e-5, abs=0)
    assert table.lookup("SFL", **at(VGS=0.5)) == pytest.approx(0.5e-20, rel=1e-5, abs=0)
    assert table.lookup("STH_W", **at(GM_ID=5.0)) == pytest.approx(
        2 * 4 * K * 300.15 * square_law(0, 27, 2.0, 0.2, 0.4)["GM"] / 2.0, rel=1e-4, abs=0)


def test_transit_frequency(table):
    point = square_law(0, 27, 2.0, 0.2, 0.5)
    assert table.lookup("FT", **at(VGS=0.5)) == pytest.approx(point["GM"] / (2 * math.pi * point["CGG"]), rel=1e-6, abs=0)


# ---------------------------------------------------------------------------
# Falling side and monotonic curves
# ---------------------------------------------------------------------------

def curve_table(folder, gm_id=None, current=None):
    """The square-law table with gm/I_D, or I_D, against V_GS replaced at every L, V_DS, corner and temperature."""
    data = arrays()
    if current is not None:
        data["ID"] = np.broadcast_to(np.asarray(current, dtype=np.float32), data["ID"].shape).copy()
    if gm_id is not None:
        data["GM"] = (data["ID"] * np.asarray(gm_id, dtype=np.float32)).astype(np.float32)
    np.savez_compressed(folder / "nfet_01v8_lvt.npz", **data)
    return gmid.load("nfet_01v8_lvt", folder=folder)


def rise_and_fall(peak):
    """gm/I_D rising from 2 at 0.1 V to 30 at peak, then falling to 10 at 1 V, straight between."""
    return np.interp(AXES["VGS"], [0.1, peak, 1.0], [2.0, 30.0, 10.0])


# gm/I_D = 20 lies on both halves: at 0.2286 and 0.65 V for a peak at 0.3 V,
# and at 0.55 and 0.9 V for a peak at 0.8 V; 12 lies at 0.93 and 0.98 V
@pytest.mark.parametrize("peak, target, falling", [
    (0.3, 20.0, 0.65),
    (0.8, 20.0, 0.9),
    (0.3, 12.0, 0.93),
    (0.8, 12.0, 0.98),
])
def test_gm_id_query_takes_the_falling_side(tmp_path, peak, target, falling):
    table = curve_table(tmp_path, gm_id=rise_and_fall(peak))
    assert table.gate_voltage(L=2.0, VDS=0.2, GM_ID=target) == pytest.approx(falling, abs=1e-5)


@pytest.mark.parametrize("peak", [0.3, 0.8])
def test_gm_id_reached_on_the_rising_side_alone_is_refused(tmp_path, peak):
    table = curve_table(tmp_path, gm_id=rise_and_fall(peak))
    with pytest.raises(gmid.TableError, match=r"GM_ID = 5 is outside the 10 to 30"):
        table.gate_voltage(L=2.0, VDS=0.2, GM_ID=5.0)


def bumped(values, factor):
    """values with the point at 0.6 V set to factor times the point at 0.55 V."""
    values = np.array(values, dtype=float)
    values[10] = factor * values[9]
    return values


@pytest.mark.parametrize("curve, query, message", [
    ({"gm_id": bumped(2 / AXES["VGS"], 1.1)}, {"GM_ID": 3.0}, "GM_ID is not monotonic"),
    ({"current": bumped(1e-6 * AXES["VGS"] ** 2, 0.9)}, {"ID_W": 1e-7}, "ID_W is not monotonic"),
])
def test_curve_that_is_not_monotonic_is_refused(tmp_path, curve, query, message):
    table = curve_table(tmp_path, **curve)
    with pytest.raises(gmid.TableError, match=rf"{message} in V_GS at L = 2 um, VDS = 0.2 V, tt, 27 C"):
        table.gate_voltage(L=2.0, VDS=0.2, **query)


# ---------------------------------------------------------------------------
# Least length
# ---------------------------------------------------------------------------

def lengths_table(folder, gains):
    """A table whose intrinsic gain at L = 1, 2 and 4 um is the given list."""
    data = arrays()
    for i, gain in enumerate(gains):
        data["GDS"][:, :, i] = data["GM"][:, :, i] / gain
    np.savez_compressed(folder / "nfet_01v8_lvt.npz", **data)
    return gmid.load("nfet_01v8_lvt", folder=folder)


@pytest.mark.parametrize("gains, minimum, least", [
    ((10.0, 30.0, 20.0), 15.0, 2.0),
    ((30.0, 10.0, 20.0), 15.0, 1.0),
    ((10.0, 20.0, 30.0), 25.0, 4.0),
    ((30.0, 20.0, 10.0), 25.0, 1.0),
])
def test_least_length_picks_the_shortest_that_meets(tmp_path, gains, minimum, least):
    table = lengths_table(tmp_path, gains)
    assert table.least_length("GM_GDS", minimum=minimum, VDS=0.2, VGS=0.5) == least


@pytest.mark.parametrize("gains, maximum, least", [
    ((10.0, 30.0, 20.0), 25.0, 1.0),
    ((30.0, 10.0, 20.0), 25.0, 2.0),
])
def test_least_length_with_a_maximum(tmp_path, gains, maximum, least):
    table = lengths_table(tmp_path, gains)
    assert table.least_length("GM_GDS", maximum=maximum, VDS=0.2, VGS=0.5) == least


def test_least_length_that_nothing_meets_names_the_best(tmp_path):
    table = lengths_table(tmp_path, (10.0, 30.0, 20.0))
    with pytest.raises(gmid.TableError, match="best is 30 at L = 2 um"):
        table.least_length("GM_GDS", minimum=31.0, VDS=0.2, VGS=0.5)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("query, message", [
    (at(L=4.01, VGS=0.5), r"L = 4.01 um is outside the dc grid's 1 to 4 um"),
    (at(L=0.99, VGS=0.5), r"L = 0.99 um is outside"),
    (at(VDS=0.41, VGS=0.5), r"VDS = 0.41 V is outside the dc grid's 0.1 to 0.4 V"),
    (at(VGS=1.01), r"VGS = 1.01 V is outside"),
    (at(GM_ID=20.5), r"GM_ID = 20.5 is outside the 2 to 20"),
    (at(GM_ID=1.9), r"GM_ID = 1.9 is outside"),
    (at(VGS=0.5, corner="ff"), r"corner 'ff' is not swept"),
    (at(VGS=0.5, temp=50), r"temperature 50 C is not swept"),
    (at(), r"give exactly one of VGS, GM_ID and ID_W"),
    (at(VGS=0.5, GM_ID=8.0), r"give exactly one"),
])
def test_query_outside_the_grid_stops(table, query, message):
    with pytest.raises(gmid.TableError, match=message):
        table.lookup("ID", **query)


# Each axis's two ends, and a query 0.9e-12 and 1.1e-12 past it against the
# look-up's 1e-12
EDGES = [("L", 1.0, -1), ("L", 4.0, +1), ("VDS", 0.1, -1), ("VDS", 0.4, +1), ("VGS", 0.1, -1), ("VGS", 1.0, +1)]


def edge_query(axis, value):
    return at(**dict({"VGS": 0.5}, **{axis: value}))


@pytest.mark.parametrize("axis, edge, side", EDGES)
def test_query_just_inside_the_grid_tolerance_reads_the_edge(table, axis, edge, side):
    assert table.lookup("ID", **edge_query(axis, edge + side * 0.9e-12)) == pytest.approx(
        table.lookup("ID", **edge_query(axis, edge)), rel=1e-9, abs=0)


@pytest.mark.parametrize("axis, edge, side", EDGES)
def test_query_just_past_the_grid_tolerance_stops(table, axis, edge, side):
    value = edge + side * 1.1e-12
    with pytest.raises(gmid.TableError, match=rf"{axis} = {re.escape(f'{value:.15g}')} \S+ is outside the dc grid"):
        table.lookup("ID", **edge_query(axis, value))


def test_noise_query_outside_the_noise_grid_stops(table):
    # VDS = 0.4 V lies on the DC grid but past the noise grid's 0.2 V
    with pytest.raises(gmid.TableError, match=r"VDS = 0.4 V is outside the noise grid's 0.1 to 0.2 V"):
        table.lookup("STH", **at(VDS=0.4, VGS=0.5))


def test_unknown_quantity_stops(table):
    with pytest.raises(gmid.TableError, match="unknown quantity 'GM_IDX'"):
        table.lookup("GM_IDX", **at(VGS=0.5))


def test_undefined_noise_stops(tmp_path):
    data = arrays()
    data["STH"][0, 0, 1, 1, 4] = np.nan
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **data)
    table = gmid.load("nfet_01v8_lvt", folder=tmp_path)
    assert table.lookup("STH", **at(VGS=0.3)) > 0
    with pytest.raises(gmid.TableError, match="STH is not defined by the model"):
        table.lookup("STH", **at(VGS=0.5))


def test_unknown_device_stops(folder):
    with pytest.raises(gmid.TableError, match="unknown device 'nfet_01v8_hvt'"):
        gmid.load("nfet_01v8_hvt", folder=folder)


def test_wrong_kit_stops(folder):
    with pytest.raises(gmid.TableError, match="kit 'nokit': no device tables"):
        gmid.load("nfet_01v8_lvt", kit="nokit", folder=folder)


def test_table_of_another_kit_stops(tmp_path):
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **arrays(header={"kit": {"name": "nokit"}}))
    with pytest.raises(gmid.TableError, match="table of kit 'nokit'"):
        gmid.load("nfet_01v8_lvt", folder=tmp_path)


def test_missing_table_stops(tmp_path):
    with pytest.raises(gmid.TableError, match="is missing; run make lut"):
        gmid.load("pfet_01v8_lvt", folder=tmp_path)


def test_truncated_table_stops(folder):
    path = folder / "nfet_01v8_lvt.npz"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(gmid.TableError, match="truncated or garbled"):
        gmid.load("nfet_01v8_lvt", folder=folder)


def test_garbled_table_stops(folder):
    (folder / "nfet_01v8_lvt.npz").write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(gmid.TableError, match="truncated or garbled"):
        gmid.load("nfet_01v8_lvt", folder=folder)


def test_table_with_damaged_compressed_data_stops(folder):
    # the zip directory stays whole; bytes inside a compressed array change
    path = folder / "nfet_01v8_lvt.npz"
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(gmid.TableError, match="truncated or garbled"):
        gmid.load("nfet_01v8_lvt", folder=folder)


@pytest.mark.parametrize("changes, message", [
    ({"HEADER": np.array("{not json")}, "header is not JSON"),
    ({"GM": np.zeros((2, 2, 3, 3, 5), dtype=np.float32)}, "GM has shape"),
    ({"L": np.array([1.0, 4.0, 2.0])}, "axis L is not strictly increasing"),
])
def test_inconsistent_table_stops(tmp_path, changes, message):
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **arrays(**changes))
    with pytest.raises(gmid.TableError, match=message):
        gmid.load("nfet_01v8_lvt", folder=tmp_path)


def test_table_without_an_array_stops(tmp_path):
    data = arrays()
    del data["CDD"]
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **data)
    with pytest.raises(gmid.TableError, match="arrays missing: CDD"):
        gmid.load("nfet_01v8_lvt", folder=tmp_path)


def test_negative_current_stops(tmp_path):
    data = arrays()
    data["ID"][0, 0, 0, 0, 0] = -1e-9
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **data)
    with pytest.raises(gmid.TableError, match="ID holds a zero or negative value"):
        gmid.load("nfet_01v8_lvt", folder=tmp_path)


def test_table_of_another_device_stops(tmp_path):
    np.savez_compressed(tmp_path / "nfet_01v8_lvt.npz", **arrays(header={"device": "pfet_01v8_lvt"}))
    with pytest.raises(gmid.TableError, match="holds 'pfet_01v8_lvt'"):
        gmid.load("nfet_01v8_lvt", folder=tmp_path)
