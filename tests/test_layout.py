# ---------------------------------------------------------------------------
# test_layout.py : Magic runner and the rampsink layout
# ---------------------------------------------------------------------------

import copy
import dataclasses
import re
from pathlib import Path

import pytest

from arorampbias import Error, kit, layout, spec
from arorampbias.__main__ import main
from arorampbias.cells import rampsink

import design_case

ROOT  = Path(__file__).resolve().parents[1]
POINT = ROOT / kit.DEFAULT_POINT

# Points apart from the default: branches, cascode sizes, finger counts
SPREAD = {
    "two_large":   ({"branches": 2}, {"output_cascode_w": 40.0, "cascode_w": 40.0, "cascode_l": 0.5,
                                      "gate_capacitor_fingers": 200, "cascode_capacitor_fingers": 10,
                                      "output_cascode_capacitor_fingers": 10}),
    "eight_small": ({"branches": 8}, {"output_cascode_w": 3.0, "cascode_w": 3.0, "cascode_l": 1.0,
                                      "gate_capacitor_fingers": 17, "cascode_capacitor_fingers": 13,
                                      "output_cascode_capacitor_fingers": 11}),
    "eight_large": ({"branches": 8}, {"output_cascode_w": 40.0, "cascode_l": 0.5,
                                      "gate_capacitor_fingers": 150, "cascode_capacitor_fingers": 60,
                                      "output_cascode_capacitor_fingers": 200}),
}

# Magic script that extracts the written cell, once with its ports and once flat
EXTRACT = """\
crashbackups stop
load rampsink
extract all
ext2spice lvs
ext2spice -o rampsink_ports.spice
ext2spice hierarchy off
ext2spice -o rampsink_flat.spice
quit -noprompt
"""


@pytest.fixture
def point():
    return design_case.design()


def port_labels(mag):
    """Port names of a .mag file: each rlabel that a port line follows."""
    lines = mag.read_text().splitlines()
    return [line.split()[-1] for line, after in zip(lines, lines[1:])
            if line.startswith("rlabel") and after.startswith("port ")]


def plans(log):
    """The PLAN lines of a Magic log, by what they size."""
    text = log.read_text()
    capacitors = {match[1]: (float(match[2]), float(match[3]), [int(n) for n in match[4].split()])
                  for match in re.finditer(r"^PLAN capacitor (\S+) \d+ fingers of w (\S+) l (\S+) in rows of (.*)$",
                                           text, re.M)}
    outputs = re.search(r"^PLAN output cascodes (\d+) x (\d+) fingers of w (\S+) l (\S+)$", text, re.M)
    reference = re.search(r"^PLAN reference cascode (\d+) fingers of w (\S+) l (\S+)$", text, re.M)
    cascode = re.search(r"^PLAN cascode (\d+) fingers of w (\S+) l (\S+)$", text, re.M)
    return capacitors, outputs, reference, cascode


def assert_drawn_as_planned(point, out):
    sizes = point["rampsink"]
    assert sorted(port_labels(out / "rampsink.mag")) == sorted(rampsink.ports(point))
    capacitors, outputs, reference, cascode = plans(out / "rampsink.magic.log")

    # capacitor fingers at the schematic's own size, as many as it has
    for line, key in (("iref", "gate_capacitor_fingers"), ("vcasc", "cascode_capacitor_fingers"),
                      ("vcasco", "output_cascode_capacitor_fingers")):
        w, l, rows = capacitors[line]
        assert (w, l) == (sizes["capacitor_w"], sizes["capacitor_l"])
        assert sum(rows) == sizes[key]

    # cascodes whose fingers add up within the 1 % that LVS allows
    assert int(outputs[1]) == point["array"]["branches"]
    assert int(outputs[2]) * float(outputs[3]) == pytest.approx(sizes["output_cascode_w"], rel=0.005)
    assert float(outputs[4]) == sizes["cascode_l"]
    assert int(reference[1]) * float(reference[2]) == pytest.approx(sizes["output_cascode_w"], rel=0.005)
    assert float(reference[3]) == sizes["cascode_l"]
    assert int(cascode[1]) * float(cascode[2]) == pytest.approx(sizes["cascode_w"], rel=0.005)


def resize_units(monkeypatch, role, **sizes):
    """Gives every array unit of one role other sizes in the device plan."""
    devices = rampsink.devices
    monkeypatch.setattr(rampsink, "devices", lambda point: [
        dataclasses.replace(device, **sizes) if device.role == role else device for device in devices(point)])


def array_plan(log):
    """Pitch of the array and the width of each unit cell, from the PLAN lines of a Magic log."""
    text = log.read_text()
    pitch = float(re.search(r"^PLAN array 2 rows of \d+ units at a pitch of (\S+) um$", text, re.M)[1])
    units = {name: float(w) for name, w in re.findall(r"^PLAN unit (\S+) w (\S+) l \S+$", text, re.M)}
    return pitch, units


def extract(out):
    """Ports of the cell that Magic extracts from out, and its transistors as (drain, gate, source, w, l)."""
    script = out / "extract.tcl"
    script.write_text(EXTRACT)
    done = layout.run_magic(script.name, out)
    assert done.returncode == 0, done.stdout + done.stderr
    ports = re.search(r"^\.subckt rampsink (.*)$", (out / "rampsink_ports.spice").read_text(), re.M)[1].split()
    devices = []
    for line in (out / "rampsink_flat.spice").read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields[6:])
            devices.append((*fields[1:4], float(sizes["w"]), float(sizes["l"])))
    return ports, devices


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

def test_driver_names_every_device_once(point):
    text = layout.driver(rampsink, point)
    for device in rampsink.devices(point):
        assert len(re.findall(rf"\b{device.name}\b", text)) == 1, device.name


def test_driver_passes_every_port_in_order(point):
    text = layout.driver(rampsink, point)
    ports = re.search(r"^set ports \{(.*)\}$", text, re.M)[1].split()
    assert ports == rampsink.ports(point)


def test_driver_rows_follow_the_array_order(point):
    text = layout.driver(rampsink, point)
    roles = re.findall(r"^        \{\S+\s+(\S+)\s", text, re.M)
    assert roles == [role for row in rampsink.array_rows(point) for role in row]


def test_driver_sources_the_shared_library_and_the_cell(point):
    text = layout.driver(rampsink, point)
    sources = re.findall(r"^source \{(.*)\}$", text, re.M)
    assert sources == [str(layout.PROCS / "draw.tcl"), str(layout.PROCS / "rampsink.tcl")]
    assert "    rampsink::draw rampsink vss $unit $rows $cascode $outputs $capacitors $ports\n" in text
    assert "    draw::write rampsink\n" in text


def test_driver_follows_the_spec_point(point):
    point["rampsink"]["unit_w"] = 1.25
    point["rampsink"]["unit_l"] = 16.0
    point["rampsink"]["gate_capacitor_fingers"] = 60
    point["rampsink"]["output_cascode_w"] = 12.5
    point["rampsink"]["cascode_l"] = 0.75
    text = layout.driver(rampsink, point)
    assert "set unit    {model sky130_fd_pr__nfet_01v8_lvt w 1.25 l 16}" in text
    assert "set outputs {model sky130_fd_pr__nfet_01v8_lvt w 12.5 l 0.75 gate vcasco devices {" in text
    assert "XCAP60" in text and "XCAP61" not in text


def test_driver_wires_each_output_cascode(point):
    text = layout.driver(rampsink, point)
    for k in range(1, point["array"]["branches"] + 1):
        assert f"    {{XOCASC{k} iout{k} output_drain{k}}}" in text


def test_driver_wires_the_reference_cascode(point):
    text = layout.driver(rampsink, point)
    assert re.search(r"^\} reference \{XRCASC iref reference_drain\}\}$", text, re.M)
    rows = re.findall(r"^        \{(\S+)\s+reference\s+(\S+)\s+(\S+)\s", text, re.M)
    assert rows == [("XREF1", "reference_drain", "iref"), ("XREF2", "reference_drain", "iref")]


def test_driver_groups_the_capacitors_by_line(point):
    text = layout.driver(rampsink, point)
    groups = re.findall(r"^    \{model \S+ w \S+ l \S+ gate (\S+) names \{\n(.*?)\n    \}\}$", text, re.M | re.S)
    sizes = point["rampsink"]
    counts = {line: len(names.split()) for line, names in groups}
    assert counts == {"iref": sizes["gate_capacitor_fingers"], "vcasc": sizes["cascode_capacitor_fingers"],
                      "vcasco": sizes["output_cascode_capacitor_fingers"]}


# ---------------------------------------------------------------------------
# Units of unequal width
# ---------------------------------------------------------------------------

def test_driver_writes_each_unit_width(point, monkeypatch):
    unit_w = point["rampsink"]["unit_w"]
    resize_units(monkeypatch, "output2", w=2 * unit_w)
    text = layout.driver(rampsink, point)
    entries = re.findall(r"^        \{(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)\}$", text, re.M)
    assert len(entries) == sum(len(row) for row in rampsink.array_rows(point))
    for name, role, w in entries:
        assert float(w) == (2 * unit_w if role == "output2" else unit_w), name
    assert f"set unit    {{model sky130_fd_pr__nfet_01v8_lvt w {unit_w:g} l " in text


def test_plan_refuses_a_reference_cascode_off_the_reference_drain(point, monkeypatch):
    devices = rampsink.devices
    monkeypatch.setattr(rampsink, "devices", lambda point: [
        dataclasses.replace(device, source="output_drain1") if device.role == "reference_cascode" else device
        for device in devices(point)])
    with pytest.raises(layout.LayoutError, match="must be the drain net of the reference units, reference_drain"):
        rampsink.layout_plan(point)


def test_plan_refuses_two_reference_cascodes(point, monkeypatch):
    devices = rampsink.devices

    def doubled(point):
        plan = devices(point)
        reference = next(device for device in plan if device.role == "reference_cascode")
        return [*plan, dataclasses.replace(reference, name="XRCASC2")]

    monkeypatch.setattr(rampsink, "devices", doubled)
    with pytest.raises(layout.LayoutError, match="one reference cascode"):
        rampsink.layout_plan(point)


@pytest.mark.parametrize("sizes, message", [
    ({"l": 14.5},            "one L"),
    ({"model": "nfet_01v8"}, "one model"),
    ({"w": 0.3},             "under the model's"),
])
def test_plan_refuses_units_it_cannot_draw(point, monkeypatch, sizes, message):
    resize_units(monkeypatch, "output2", **sizes)
    with pytest.raises(layout.LayoutError, match=message):
        rampsink.layout_plan(point)


def test_widest_unit_sets_the_pitch(point, tmp_path, monkeypatch):
    sizes = point["rampsink"]
    unit_w, unit_l = sizes["unit_w"], sizes["unit_l"]
    layout.write(rampsink, point, tmp_path / "equal")
    pitch, units = array_plan(tmp_path / "equal" / "rampsink.magic.log")
    assert units == {"rampsink_unit": unit_w}

    # one output's units twice as wide, in a cell of their own
    resize_units(monkeypatch, "output2", w=2 * unit_w)
    out = tmp_path / "unequal"
    layout.write(rampsink, point, out)
    wide_pitch, wide_units = array_plan(out / "rampsink.magic.log")
    wide_cell = "rampsink_unit_" + f"w{2 * unit_w:g}_l{unit_l:g}".replace(".", "p")
    assert wide_units == {"rampsink_unit": unit_w, wide_cell: 2 * unit_w}
    assert wide_pitch == pytest.approx(pitch + unit_w, abs=0.005)
    assert_drawn_as_planned(point, out)

    # extracted unit width behind each output and the gate line, through its cascode
    ports, devices = extract(out)
    outputs = {}
    for drain, gate, source, w, l in devices:
        if gate == "vcasco" and l == sizes["cascode_l"]:
            port, node = (drain, source) if drain in ports else (source, drain)
            outputs[node] = port
    widths = {}
    for drain, gate, source, w, l in devices:
        node = source if drain == "vss" else drain
        if gate == "iref" and l == unit_l and node in outputs:
            widths[outputs[node]] = widths.get(outputs[node], 0.0) + w
    counts = rampsink.unit_counts(point)
    expected = {f"iout{k}": counts["output"] * unit_w for k in range(1, point["array"]["branches"] + 1)}
    expected["iout2"] = counts["output"] * 2 * unit_w
    expected["iref"] = counts["reference"] * unit_w
    assert widths == pytest.approx(expected)


# ---------------------------------------------------------------------------
# Bad spec points
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table, key, value", [
    (None,       "kit",                       "nokit"),
    ("rampsink", "unit_w",                    0),
    ("rampsink", "cascode_l",                 -1.0),
    ("rampsink", "gate_capacitor_fingers",    2.5),
    ("rampsink", "cascode_capacitor_fingers", 0),
    ("rampsink", "output_cascode_w",          -3.0),
    ("rampsink", "unit_l",                    40.0),
    ("rampsink", "capacitor_w",               30.0),
    ("rampsink", "cascode_device",            "pfet_01v8_lvt"),
])
def test_bad_point_raises_and_writes_nothing(point, tmp_path, table, key, value):
    (point[table] if table else point)[key] = value
    out = tmp_path / "layout"
    with pytest.raises(Error):
        layout.write(rampsink, point, out)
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
        layout.write(rampsink, point, target, draw=False)
    assert not target.exists()


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def test_magic_draws_the_cell(point, tmp_path):
    out = tmp_path / "layout"
    written = layout.write(rampsink, point, out)
    gds = out / "rampsink.gds"
    assert gds in written
    assert gds.read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert_drawn_as_planned(point, out)


@pytest.mark.parametrize("name", sorted(SPREAD))
def test_magic_draws_a_spread_of_points(point, tmp_path, name):
    array, sizes = SPREAD[name]
    changed = copy.deepcopy(point)
    changed["array"].update(array)
    changed["rampsink"].update(sizes)
    out = tmp_path / name
    layout.write(rampsink, changed, out)
    assert_drawn_as_planned(changed, out)


# Under 0.26 um the generator staggers the gate contacts of the cascode fingers
@pytest.mark.parametrize("length", [0.15, 0.25])
def test_short_cascodes_extract_with_their_own_ports(point, tmp_path, length):
    point["rampsink"]["cascode_l"] = length
    out = tmp_path / "layout"
    layout.write(rampsink, point, out)
    ports, devices = extract(out)
    assert ports == rampsink.ports(point)

    # every cascode finger on its line and its output or the gate line, none left floating
    widths = {}
    for drain, gate, source, w, l in devices:
        if l == length:
            end = " ".join(sorted({drain, source} & set(ports)))
            widths[gate, end] = widths.get((gate, end), 0.0) + w
    sizes = point["rampsink"]
    expected = {("vcasco", f"iout{k}"): sizes["output_cascode_w"] for k in range(1, point["array"]["branches"] + 1)}
    expected["vcasc", "iramp"] = sizes["cascode_w"]
    expected["vcasco", "iref"] = sizes["output_cascode_w"]
    assert widths == pytest.approx(expected, rel=0.005)


def test_short_capacitor_rows_raise(point, tmp_path):
    point["rampsink"]["capacitor_l"] = 0.15
    with pytest.raises(layout.LayoutError, match="capacitor"):
        layout.write(rampsink, point, tmp_path / "layout")


def test_every_subcell_is_written_and_stale_ones_go(point, tmp_path):
    out = tmp_path / "layout"
    out.mkdir()
    stale = out / "rampsink_capacitor_999.mag"
    stale.write_text("magic\n")
    written = layout.write(rampsink, point, out)
    used = set(re.findall(r"^use (\S+)", (out / "rampsink.mag").read_text(), re.M))
    assert {path.stem for path in written if path.suffix == ".mag"} == used | {"rampsink"}
    assert not stale.exists()


def test_magic_failure_raises(point, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "driver", lambda cell, point: 'puts "LAYOUT FAILED: planted"\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="planted"):
        layout.write(rampsink, point, tmp_path / "layout")


def test_cell_that_does_not_fit_raises(point, tmp_path):
    point["rampsink"]["output_cascode_w"] = 0.6
    with pytest.raises(layout.LayoutError, match="output cascodes"):
        layout.write(rampsink, point, tmp_path / "layout")


def test_missing_gds_raises(point, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "driver", lambda cell, point: f'puts "{layout.DONE}"\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.write(rampsink, point, tmp_path / "layout")


# ---------------------------------------------------------------------------
# Hung runs
# ---------------------------------------------------------------------------

def test_hung_magic_is_stopped_by_its_guard(tmp_path):
    (tmp_path / "hang.tcl").write_text("while {1} {}\n")
    with pytest.raises(layout.LayoutError, match=r"magic was still running hang\.tcl after 2 s and was stopped"):
        layout.run_magic("hang.tcl", tmp_path, guard_s=2)


def test_writer_refuses_a_hung_magic(point, tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "GUARD_S", 2)
    monkeypatch.setattr(layout, "driver", lambda cell, point: "while {1} {}\n")
    with pytest.raises(layout.LayoutError, match="stopped as hung"):
        layout.write(rampsink, point, tmp_path / "layout")
