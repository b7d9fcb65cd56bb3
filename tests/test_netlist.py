# ---------------------------------------------------------------------------
# test_netlist.py : rampsink netlist and bad spec points
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arorampbias import cells, netlist, spec
from arorampbias.__main__ import main

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POINT = ROOT / "designs" / "rampbias.toml"


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# Netlist of the default point
# ---------------------------------------------------------------------------

def test_rampsink_units_and_ports():
    point = spec.load(POINT)
    text = netlist.rampsink(point)
    assert ".subckt rampsink iref vcasc vcasco iout1 iout2 iout3 iout4 iramp vss" in text
    lines = _instances(text)
    units = [fields for fields in lines if fields[0].startswith(("XREF", "XOUT", "XSINK", "XDUM"))]
    assert len(units) == 2 + 4 * 2 + 4 + 4
    drains = [fields[1] for fields in units if not fields[0].startswith("XDUM")]
    assert drains.count("iref") == 2
    assert drains.count("sink") == 4
    for k in range(1, 5):
        assert drains.count(f"odrain{k}") == 2
    sizes = {(fields[6], fields[7]) for fields in units}
    assert sizes == {(f"w={point['rampsink']['unit_w']:g}", f"l={point['rampsink']['unit_l']:g}")}

    cascode = [fields for fields in lines if fields[0] == "XCASC"]
    assert cascode == [["XCASC", "iramp", "vcasc", "sink", "vss", "sky130_fd_pr__nfet_01v8_lvt",
                        f"w={point['rampsink']['casc_w']:g}", f"l={point['rampsink']['casc_l']:g}"]]
    for k in range(1, 5):
        assert [fields for fields in lines if fields[0] == f"XOCASC{k}"] == [[
            f"XOCASC{k}", f"iout{k}", "vcasco", f"odrain{k}", "vss", "sky130_fd_pr__nfet_01v8_lvt",
            f"w={point['rampsink']['output_casc_w']:g}", f"l={point['rampsink']['casc_l']:g}"]]

    for prefix, line, key in (("XCAP", "iref", "cap_fingers"), ("XCCAP", "vcasc", "casc_cap_fingers"),
                              ("XOCAP", "vcasco", "output_casc_cap_fingers")):
        caps = [fields for fields in lines if re.fullmatch(prefix + r"\d+", fields[0])]
        assert len(caps) == point["rampsink"][key]
        assert all(fields[1:5] == ["vss", line, "vss", "vss"] for fields in caps)


def test_no_multiplier_on_any_instance():
    text = netlist.rampsink(spec.load(POINT))
    assert not re.search(r"\bm\s*=", text)


def test_branch_count_is_a_parameter():
    point = spec.load(CASES / "point_six_branches.toml")
    text = netlist.rampsink(point)
    assert " iout6 iramp vss" in text
    drains = [fields[1] for fields in _instances(text)]
    assert all(drains.count(f"odrain{k}") == 2 and drains.count(f"iout{k}") == 1 for k in range(1, 7))


def test_array_is_common_centroid():
    rows = cells.array_rows(spec.load(POINT))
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
    ("point_nokit.toml",          "kit 'nokit' is not on this machine"),
    ("point_negative_width.toml", "unit_w = -1.5 must be a positive"),
    ("point_zero_length.toml",    "casc_l = 0.0 must be a positive"),
    ("point_missing_key.toml",    "cap_fingers is missing"),
    ("point_garbled.toml",        "not a readable TOML file"),
    ("point_absent.toml",         "spec point not found"),
])
def test_bad_point_stops_and_writes_nothing(case, message, tmp_path, capsys):
    out = tmp_path / "netlist"
    assert main(["netlist", "--point", str(CASES / case), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


# nfet_01v8_lvt has no bin past 20.2 um; the last nfet_03v3_nvt bin ends at
# 9.0799999e-7 m, so ngspice finds no model for 0.908 um itself
@pytest.mark.parametrize("key, device, length, fits", [
    ("unit_l", "nfet_01v8_lvt", 20.2, True),
    ("unit_l", "nfet_01v8_lvt", 20.25, False),
    ("casc_l", "nfet_03v3_nvt", 0.905, True),
    ("casc_l", "nfet_03v3_nvt", 0.908, False),
])
def test_length_stops_inside_the_last_model_bin(key, device, length, fits):
    point = spec.load(POINT)
    point["rampsink"][key.replace("_l", "_device")] = device
    point["rampsink"][key] = length
    if fits:
        spec.check(point)
    else:
        with pytest.raises(spec.SpecError, match=rf"{key} = {length:g} um is outside the model's"):
            spec.check(point)


def test_good_point_writes_the_netlist(tmp_path):
    out = tmp_path / "netlist"
    assert main(["netlist", "--point", str(POINT), "--out", str(out)]) == 0
    assert (out / "rampsink.spice").read_text().startswith("* rampsink.spice")
