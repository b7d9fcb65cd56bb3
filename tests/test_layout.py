# ---------------------------------------------------------------------------
# test_layout.py : tests of the rampsink layout writer
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arorampbias import Error, cells, layout, spec
from arorampbias.__main__ import main

ROOT  = Path(__file__).resolve().parents[1]
POINT = ROOT / "designs" / "rampbias.toml"


@pytest.fixture
def point():
    return spec.load(POINT)


def port_labels(mag):
    """Port names of a .mag file: each rlabel that a port line follows."""
    lines = mag.read_text().splitlines()
    return [line.split()[-1] for line, after in zip(lines, lines[1:])
            if line.startswith("rlabel") and after.startswith("port ")]


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

def test_driver_names_every_device_once(point):
    text = layout.driver(point)
    for device in cells.rampsink_devices(point):
        assert len(re.findall(rf"\b{device.name}\b", text)) == 1, device.name


def test_driver_passes_every_port_in_order(point):
    text = layout.driver(point)
    ports = re.search(r"^set ports \{(.*)\}$", text, re.M)[1].split()
    assert ports == cells.rampsink_ports(point)


def test_driver_rows_follow_the_array_order(point):
    text = layout.driver(point)
    roles = re.findall(r"^        \{\S+\s+(\S+)\s", text, re.M)
    assert roles == [role for row in cells.array_rows(point) for role in row]


def test_driver_follows_the_spec_point(point):
    point["rampsink"]["unit_w"] = 1.25
    point["rampsink"]["unit_l"] = 16.0
    point["rampsink"]["cap_fingers"] = 60
    text = layout.driver(point)
    assert "set unit      {model nfet_01v8_lvt w 1.25 l 16}" in text
    assert "XCAP60" in text and "XCAP61" not in text


# ---------------------------------------------------------------------------
# Bad spec points
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table, key, value", [
    (None, "kit", "nokit"),
    ("rampsink", "unit_w", 0),
    ("rampsink", "casc_l", -1.0),
    ("rampsink", "cap_fingers", 2.5),
    ("rampsink", "unit_l", 40.0),
    ("rampsink", "casc_device", "pfet_01v8_lvt"),
])
def test_bad_point_raises_and_writes_nothing(point, tmp_path, table, key, value):
    (point[table] if table else point)[key] = value
    out = tmp_path / "layout"
    with pytest.raises(Error):
        layout.write(point, out)
    assert not out.exists()


@pytest.mark.parametrize("text", ["kit = 'sky130'\n[ramp\ncurrent_ua = 2", "kit = 'nokit'\n"])
def test_command_stops_on_a_garbled_point(tmp_path, capsys, text):
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    out = tmp_path / "layout"
    assert main(["layout", "--point", str(bad), "--out", str(out)]) == 2
    assert "error:" in capsys.readouterr().err
    assert not out.exists()


def test_command_stops_on_a_missing_point(tmp_path):
    out = tmp_path / "layout"
    assert main(["layout", "--point", str(tmp_path / "none.toml"), "--out", str(out)]) == 2
    assert not out.exists()


def test_source_tree_is_refused(point):
    target = layout.PROCS / "out"
    with pytest.raises(layout.LayoutError, match="source tree"):
        layout.write(point, target, run_magic=False)
    assert not target.exists()


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def test_magic_draws_the_cell(point, tmp_path):
    out = tmp_path / "layout"
    written = layout.write(point, out)
    gds = out / "rampsink.gds"
    assert gds in written
    assert gds.read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert sorted(port_labels(out / "rampsink.mag")) == sorted(cells.rampsink_ports(point))

    sink = point["rampsink"]
    plan = re.search(r"^PLAN capacitor 2 x (\d+) fingers of w (\S+) ",
                     (out / "rampsink.magic.log").read_text(), re.M)
    drawn = 2 * int(plan[1]) * float(plan[2])
    assert drawn == pytest.approx(sink["cap_w"] * sink["cap_fingers"], rel=0.002)


def test_magic_failure_raises(point, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "driver", lambda point: 'puts "LAYOUT FAILED: planted"\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="planted"):
        layout.write(point, tmp_path / "layout")


def test_missing_gds_raises(point, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "driver", lambda point: f'puts "{layout.DONE}"\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.write(point, tmp_path / "layout")
