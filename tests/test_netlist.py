# ---------------------------------------------------------------------------
# test_netlist.py : netlists, the cell list and bad spec points
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arorampbias import cells, kit, netlist, spec
from arorampbias.__main__ import main
from arorampbias.cells import rampsink

import design_case

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POINT = ROOT / kit.DEFAULT_POINT


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# Netlist of the default point
# ---------------------------------------------------------------------------

def test_rampsink_units_and_ports():
    point = design_case.design()
    text = netlist.cell_netlist(rampsink, point)
    assert ".subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss" in text
    lines = _instances(text)
    units = [fields for fields in lines if fields[0].startswith(("XREF", "XOUT", "XSINK", "XDUM"))]
    assert len(units) == 2 + 4 * 2 + 4 + 4
    drains = [fields[1] for fields in units if not fields[0].startswith("XDUM")]
    assert drains.count("reference_drain") == 2
    assert all(fields[2] == "iref" for fields in units if not fields[0].startswith("XDUM"))
    assert drains.count("sink") == 4
    for k in range(1, 5):
        assert drains.count(f"output_drain{k}") == 2
    sizes = point["rampsink"]
    assert {(fields[6], fields[7]) for fields in units} == {(f"w={sizes['unit_w']:g}", f"l={sizes['unit_l']:g}")}

    cascode = [fields for fields in lines if fields[0] == "XCASC"]
    assert cascode == [["XCASC", "iramp", "vcasc", "sink", "vss", "sky130_fd_pr__nfet_01v8_lvt",
                        f"w={sizes['cascode_w']:g}", f"l={sizes['cascode_l']:g}"]]
    reference = [fields for fields in lines if fields[0] == "XRCASC"]
    assert reference == [["XRCASC", "iref", "vcasco", "reference_drain", "vss", "sky130_fd_pr__nfet_01v8_lvt",
                          f"w={sizes['output_cascode_w']:g}", f"l={sizes['cascode_l']:g}"]]
    for k in range(1, 5):
        assert [fields for fields in lines if fields[0] == f"XOCASC{k}"] == [[
            f"XOCASC{k}", f"iout{k}", "vcasco", f"output_drain{k}", "vss", "sky130_fd_pr__nfet_01v8_lvt",
            f"w={sizes['output_cascode_w']:g}", f"l={sizes['cascode_l']:g}"]]

    for prefix, line, key in (("XCAP", "iref", "gate_capacitor_fingers"),
                              ("XCCAP", "vcasc", "cascode_capacitor_fingers"),
                              ("XOCAP", "vcasco", "output_cascode_capacitor_fingers")):
        fingers = [fields for fields in lines if re.fullmatch(prefix + r"\d+", fields[0])]
        assert len(fingers) == sizes[key]
        assert all(fields[1:5] == ["vss", line, "vss", "vss"] for fields in fingers)


def test_no_multiplier_on_any_instance():
    text = netlist.cell_netlist(rampsink, design_case.design())
    assert not re.search(r"\bm\s*=", text)


def test_branch_count_is_a_parameter():
    point = spec.load_design(CASES / "sizes" / "six_branches.toml", CASES / "sizes" / "six_branches.json")
    text = netlist.cell_netlist(rampsink, point)
    assert " iout6 iramp vss" in text
    drains = [fields[1] for fields in _instances(text)]
    assert all(drains.count(f"output_drain{k}") == 2 and drains.count(f"iout{k}") == 1 for k in range(1, 7))


def test_array_is_common_centroid():
    rows = rampsink.array_rows(design_case.design())
    assert len(rows) == 2 and rows[1] == rows[0][::-1]
    assert all(row[0] == row[-1] == "dummy" for row in rows)
    centre = (len(rows[0]) - 1) / 2
    for role in {role for row in rows for role in row}:
        places = [k for row in rows for k, name in enumerate(row) if name == role]
        assert sum(places) / len(places) == pytest.approx(centre)


# ---------------------------------------------------------------------------
# Bad spec points
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("point_nokit.toml",       "kit 'nokit' is not on this machine"),
    ("point_garbled.toml",     "not a readable TOML file"),
    ("point_absent.toml",      "spec point not found"),
    ("sizes/with_sizes.toml",  "[rampsink] holds sizes, which come from the sizer now"),
])
def test_bad_point_stops_and_writes_nothing(case, message, tmp_path, capsys):
    out = tmp_path / "netlist"
    sizes = CASES / "sizes" / "default.json"
    assert main(["netlist", "--point", str(CASES / case), "--sizes", str(sizes), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("negative_width.json", "unit_w = -1.5 must be a positive"),
    ("zero_length.json",    "cascode_l = 0.0 must be a positive"),
    ("missing_key.json",    "gate_capacitor_fingers is missing"),
    ("old_names.json",      "[rampsink] casc_device is an old name; the key is now cascode_device"),
    ("other_point.json",    "written for other requirements"),
    ("absent.json",         "sizes not found; run python -m arorampbias size"),
    ("../point_garbled.toml", "not a readable sizes file"),
])
def test_bad_sizes_stop_and_write_nothing(case, message, tmp_path, capsys):
    out = tmp_path / "netlist"
    assert main(["netlist", "--point", str(POINT), "--sizes", str(CASES / "sizes" / case), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


# nfet_01v8_lvt has no bin past 20.2 um; the last nfet_03v3_nvt bin ends at
# 9.0799999e-7 m, so ngspice finds no model for 0.908 um itself
@pytest.mark.parametrize("key, device, length, fits", [
    ("unit_l",    "nfet_01v8_lvt", 20.2,  True),
    ("unit_l",    "nfet_01v8_lvt", 20.25, False),
    ("cascode_l", "nfet_03v3_nvt", 0.905, True),
    ("cascode_l", "nfet_03v3_nvt", 0.908, False),
])
def test_length_stops_inside_the_last_model_bin(key, device, length, fits):
    point = design_case.design()
    point["rampsink"][key.replace("_l", "_device")] = device
    point["rampsink"][key] = length
    if fits:
        spec.check_design(point)
    else:
        with pytest.raises(spec.SpecError, match=rf"{key} = {length:g} um is outside the model's"):
            spec.check_design(point)


def test_good_point_writes_the_netlist(tmp_path):
    out = tmp_path / "netlist"
    assert main(["netlist", "--point", str(POINT), "--sizes", str(design_case.SIZES), "--out", str(out)]) == 0
    assert (out / "rampsink.spice").read_text().startswith("* rampsink.spice")


@pytest.mark.parametrize("old, new", sorted(rampsink.RENAMED.items()))
def test_every_old_key_is_refused_with_its_new_name(old, new):
    point = design_case.design()
    point["rampsink"][old] = point["rampsink"].pop(new)
    with pytest.raises(spec.SpecError, match=rf"\[rampsink\] {old} is an old name; the key is now {new}$"):
        spec.check_design(point)


# ---------------------------------------------------------------------------
# Cell list
# ---------------------------------------------------------------------------

def test_cell_list_matches_the_cell_modules():
    assert cells.names() == ("rampsink",)
    assert [cell.NAME for cell in cells.every()] == ["rampsink"]


@pytest.mark.parametrize("order, modules, message", [
    (("rampsink",),              ("rampsink", "reference"), "cell module reference .* is missing from the cell list"),
    (("rampsink", "rampsink"),   ("rampsink",),             "names rampsink more than once"),
    (("reference", "rampsink"),  ("rampsink",),             "names reference, which has no module"),
])
def test_bad_cell_list_is_refused(tmp_path, order, modules, message):
    for name in ("__init__", *modules):
        (tmp_path / f"{name}.py").write_text("")
    with pytest.raises(cells.CellError, match=message):
        cells.names(order, tmp_path)


@pytest.mark.parametrize("order, message", [
    (("rampsink", "rampsink"), "error: the cell list names rampsink more than once"),
    ((),                       "error: cell module rampsink in .* is missing from the cell list"),
])
def test_make_netlist_stops_on_a_bad_cell_list(tmp_path, monkeypatch, capsys, order, message):
    # make netlist runs this command; a bad list stops it before any file is written
    monkeypatch.setattr(cells, "ORDER", order)
    out = tmp_path / "netlist"
    assert main(["netlist", "--point", str(POINT), "--out", str(out)]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_bench_bias_holds_the_stand_in_conditions():
    point = design_case.design()
    text = netlist.bench_bias(point)
    values = dict(re.findall(r"^\.param (\S+)\s+= (\S+)$", text, re.M))
    assert values == {"iref_ua": "1", "vcasc_shift": "0.1", "r_bias": "100k", "ramp_ratio": "2", "copy_ratio": "1"}
