# ---------------------------------------------------------------------------
# test_layout_checks.py : guard-ring and common-centroid checks on GDS cases
# ---------------------------------------------------------------------------

import os
import random
import re
import shutil
import struct
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from arorampbias import kit

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "layout_checks"
GENERATOR = CASES / "make_cases.py"
POINT     = ROOT / kit.DEFAULT_POINT
SIZES     = ROOT / "tests" / "cases" / "sizes" / "default.json"
CELL      = "rampsink"

RING     = "guard ring"
CENTROID = "common centroid"
CHECKS   = {RING:     "arorampbias.layout.check_guard_ring",
            CENTROID: "arorampbias.layout.check_centroid"}

# Units of each row of the array
TOP_ROW    = "XDUM1, XDUM2, XOUT1_1, XOUT2_1, XOUT3_1, XOUT4_1, XREF1, XSINK1, XSINK2"
BOTTOM_ROW = "XDUM3, XDUM4, XOUT1_2, XOUT2_2, XOUT3_2, XOUT4_2, XREF2, XSINK3, XSINK4"

# Last line of each check on each case
ODRAIN1_OFF = "FAIL common centroid: centroid off the centre by over 0.1 pitch for output_drain1"
NO_RING     = "FAIL guard ring: no p-tap ring around the array"
VERDICTS = {
    "ring_closed":        ("PASS guard ring", "PASS common centroid"),
    "ring_gap_wide":      ("FAIL guard ring: a gap of 0.420 um, over the 0.41 um tolerance",
                           "PASS common centroid"),
    "ring_gap_narrow":    ("PASS guard ring", "PASS common centroid"),
    "ring_nsdm":          (NO_RING, "PASS common centroid"),
    "ring_missing":       (NO_RING, "PASS common centroid"),
    "ring_sheet":         (NO_RING, "PASS common centroid"),
    "ring_one_row":       (f"FAIL guard ring: units outside the ring: {BOTTOM_ROW}", "PASS common centroid"),
    "ring_two_top":       (f"FAIL guard ring: units outside the ring: {BOTTOM_ROW}", "PASS common centroid"),
    "ring_two_bottom":    (f"FAIL guard ring: units outside the ring: {TOP_ROW}", "PASS common centroid"),
    "output_right_over":  ("PASS guard ring", ODRAIN1_OFF),
    "output_left_over":   ("PASS guard ring", ODRAIN1_OFF),
    "output_right_under": ("PASS guard ring", "PASS common centroid"),
    "output_left_under":  ("PASS guard ring", "PASS common centroid"),
    "output_up_over":     ("PASS guard ring", ODRAIN1_OFF),
    "output_up_under":    ("PASS guard ring", "PASS common centroid"),
    "output_down_over":   ("PASS guard ring", ODRAIN1_OFF),
    "output_down_under":  ("PASS guard ring", "PASS common centroid"),
    "row_end_open":       ("PASS guard ring",
                           "FAIL common centroid: centroid off the centre by over 0.1 pitch for output_drain4; "
                           "a row does not end in a dummy"),
    "row_copied":         ("PASS guard ring",
                           "FAIL common centroid: centroid off the centre by over 0.1 pitch for "
                           "output_drain1, output_drain2, output_drain3, output_drain4"),
    "unit_missing":       ("units missing from the GDS: XOUT1_2; units not in the plan: none",) * 2,
    "unit_extra":         ("units missing from the GDS: none; units not in the plan: XOUT5_1",) * 2,
    "unit_wide":          ("PASS guard ring", "PASS common centroid"),
    "unit_unnamed":       ("an instance of rampsink_unit at 18.690, 0.000 um carries no name",) * 2,
    "unit_named_twice":   ("two array units are named XOUT1_1",) * 2,
    "unit_arrayed":       ("XDUM1 is an array instance, which the checks do not read",) * 2,
}

# GDS library name of every case, and the GDS records that hold it and start a cell
LIBRARY = "make_cases.py"
LIBNAME = 0x02
BGNSTR  = 0x05

# Gap line of the guard-ring report
GAPS = {
    "ring_closed":     "gap: none (tolerance 0.41 um)",
    "ring_gap_narrow": "gap: 0.400 um, the widest that the taps must bridge to enclose the array "
                       "(tolerance 0.41 um)",
    "ring_gap_wide":   "gap: 0.420 um, the widest that the taps must bridge to enclose the array "
                       "(tolerance 0.41 um)",
    "ring_nsdm":       "ring: none encloses the array, even grown by 20 um",
    "ring_missing":    "ring: none encloses the array, even grown by 20 um",
    "ring_sheet":      "ring: none; the p-tap, grown by 0.205 um, covers the gates",
}

# Ring line of the guard-ring report: the drawn ring, not the ring grown over its gap
RING_BOXES = {
    "ring_closed":     "-2.155, -8.160 to 23.515, 25.640 um",
    "ring_gap_narrow": "-2.155, -8.160 to 23.515, 25.640 um",
    "ring_gap_wide":   "-2.155, -8.160 to 23.515, 25.640 um",
    "ring_one_row":    "-2.155, 9.320 to 23.515, 25.640 um",
    "ring_two_top":    "-2.155, 9.320 to 23.515, 25.640 um",
    "ring_two_bottom": "-2.155, -8.160 to 23.515, 8.160 um",
}

# Units outside the ring that holds the most units; the check reads the
# fuller of the two rings last in ring_two_top and first in ring_two_bottom
OUTSIDE = {
    "ring_one_row":    BOTTOM_ROW,
    "ring_two_top":    BOTTOM_ROW,
    "ring_two_bottom": TOP_ROW,
}

# Offsets of the groups that are off the centre: um in x and y, pitch in x and y
OFFSETS = {
    "ring_closed":        {},
    "output_right_over":  {"output_drain1": ("+0.270", "+0.000", "+0.101", "+0.000")},
    "output_left_over":   {"output_drain1": ("-0.270", "+0.000", "-0.101", "+0.000")},
    "output_right_under": {"output_drain1": ("+0.265", "+0.000", "+0.099", "+0.000")},
    "output_left_under":  {"output_drain1": ("-0.265", "+0.000", "-0.099", "+0.000")},
    "output_up_over":     {"output_drain1": ("+0.000", "+1.765", "+0.000", "+0.101")},
    "output_up_under":    {"output_drain1": ("+0.000", "+1.730", "+0.000", "+0.099")},
    "output_down_over":   {"output_drain1": ("+0.000", "-1.765", "+0.000", "-0.101")},
    "output_down_under":  {"output_drain1": ("+0.000", "-1.730", "+0.000", "-0.099")},
    "row_end_open":       {"output_drain4": ("+1.335", "+0.000", "+0.500", "+0.000")},
    "row_copied":         {"output_drain1": ("-8.010", "+0.000", "-3.000", "+0.000"),
                           "output_drain2": ("-5.340", "+0.000", "-2.000", "+0.000"),
                           "output_drain3": ("+5.340", "+0.000", "+2.000", "+0.000"),
                           "output_drain4": ("+8.010", "+0.000", "+3.000", "+0.000")},
}
GROUPS   = {"reference_drain": 2, "output_drain1": 2, "output_drain2": 2, "output_drain3": 2,
            "output_drain4": 2, "sink": 4}
CENTRED  = ("+0.000", "+0.000", "+0.000", "+0.000")
PITCHES  = "pitch 2.670 um in a row, 17.480 um between rows; tolerance 0.1 pitch"

# The built cell's rows stand one channel track further apart than the cases'
BUILT_PITCHES = "pitch 2.990 um in a row, 20.980 um between rows; tolerance 0.1 pitch"
GROUP    = re.compile(r"^  group (\S+): (\d+) units, offset (\S+), (\S+) um \((\S+), (\S+) pitch\)$", re.M)


@pytest.fixture(scope="session")
def python_exe():
    """The machine's Python with KLayout's module; a check that can't run fails."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set; the layout checks need the Python that has KLayout's module")
    try:
        done = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={exe} does not run: {error}")
    if done.returncode != 0:
        pytest.fail(f"PYTHON_EXE={exe} has no klayout module: {done.stderr.strip().splitlines()[-1]}")
    return exe


def check(python_exe, title, gds, *options):
    """One check, run from the project root."""
    command = [python_exe, *options, "-m", CHECKS[title], str(gds), "--cell", CELL, "--point", str(POINT),
               "--sizes", str(SIZES)]
    return subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def verdict(done):
    return done.stdout.rstrip("\n").splitlines()[-1]


def assert_verdict(done, title, expected):
    """Last line, exit code and an empty stderr; a bare cause stands for its FAIL line."""
    last = verdict(done)
    if not expected.startswith(("PASS", "FAIL")):
        assert last.startswith(f"FAIL {title}: ") and last.endswith(expected), done.stdout
    else:
        assert last == expected, done.stdout
    assert done.returncode == (0 if last.startswith("PASS") else 1), done.stdout
    assert done.stderr == ""


def library_name(path):
    """LIBNAME record of a GDS file, read without KLayout; None if it has none before its first cell."""
    data = path.read_bytes()
    at = 0
    while at + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[at:at + 3])
        if length < 4 or kind == BGNSTR:
            return None
        if kind == LIBNAME:
            return data[at + 4:at + length].rstrip(b"\0").decode("ascii", "replace")
        at += length
    return None


def assert_fails_on(python_exe, gds, cause):
    for title in CHECKS:
        done = check(python_exe, title, gds)
        last = verdict(done)
        assert last.startswith(f"FAIL {title}: ") and cause in last, done.stdout + done.stderr
        assert done.returncode == 1
        assert "Traceback" not in done.stderr


# ---------------------------------------------------------------------------
# Generated cases
# ---------------------------------------------------------------------------

def test_every_case_is_in_the_folder():
    assert sorted(path.stem for path in CASES.glob("*.gds")) == sorted(VERDICTS)


@pytest.mark.parametrize("title", sorted(CHECKS))
@pytest.mark.parametrize("case", sorted(VERDICTS))
def test_verdict_on_each_case(python_exe, case, title):
    expected = VERDICTS[case][0 if title == RING else 1]
    assert_verdict(check(python_exe, title, CASES / f"{case}.gds"), title, expected)


@pytest.mark.parametrize("case", sorted(GAPS))
def test_guard_ring_reports_the_gap(python_exe, case):
    done = check(python_exe, RING, CASES / f"{case}.gds")
    lines = done.stdout.splitlines()
    assert f"  {GAPS[case]}" in lines, done.stdout
    assert "  array: 18 units, gates over -0.745, -6.750 to 22.105, 24.230 um" in lines


@pytest.mark.parametrize("case", sorted(RING_BOXES))
def test_guard_ring_reports_the_drawn_ring(python_exe, case):
    done = check(python_exe, RING, CASES / f"{case}.gds")
    assert f"  ring: {RING_BOXES[case]}" in done.stdout.splitlines(), done.stdout


@pytest.mark.parametrize("case", sorted(OUTSIDE))
def test_guard_ring_names_the_units_outside(python_exe, case):
    done = check(python_exe, RING, CASES / f"{case}.gds")
    assert f"  outside the ring: 9 of 18 units, {OUTSIDE[case]}" in done.stdout.splitlines(), done.stdout


@pytest.mark.parametrize("case, shapes", [("ring_closed", 1), ("ring_gap_wide", 1), ("ring_nsdm", 0),
                                          ("ring_missing", 0), ("ring_sheet", 1), ("ring_two_top", 2)])
def test_guard_ring_counts_p_tap_shapes(python_exe, case, shapes):
    done = check(python_exe, RING, CASES / f"{case}.gds")
    assert f"  p-tap: {shapes} merged shapes" in done.stdout.splitlines(), done.stdout


@pytest.mark.parametrize("case", sorted(OFFSETS))
def test_centroid_reports_each_offset(python_exe, case):
    done = check(python_exe, CENTROID, CASES / f"{case}.gds")
    groups = {match[1]: (int(match[2]), match.groups()[2:]) for match in GROUP.finditer(done.stdout)}
    expected = {drain: (count, OFFSETS[case].get(drain, CENTRED)) for drain, count in GROUPS.items()}
    assert groups == expected, done.stdout


# A misplaced group must neither shrink the pitch nor move the centre
@pytest.mark.parametrize("case", sorted(OFFSETS))
def test_centroid_keeps_the_array_pitch_and_centre(python_exe, case):
    done = check(python_exe, CENTROID, CASES / f"{case}.gds")
    lines = done.stdout.splitlines()
    assert f"  centre: 10.680, 8.740 um; {PITCHES}" in lines, done.stdout
    assert "  rows: 2 of 9, 9 units" in lines


def test_centroid_names_the_open_row_end(python_exe):
    done = check(python_exe, CENTROID, CASES / "row_end_open.gds")
    assert "  row ends without a dummy: XOUT4_1" in done.stdout.splitlines(), done.stdout


@pytest.mark.parametrize("case", sorted(VERDICTS))
def test_each_case_names_its_generator(case):
    assert library_name(CASES / f"{case}.gds") == LIBRARY


def test_generator_rewrites_each_case_byte_for_byte(python_exe, tmp_path):
    done = subprocess.run([python_exe, str(GENERATOR), str(tmp_path)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    written = sorted(path.name for path in tmp_path.glob("*.gds"))
    assert written == sorted(path.name for path in CASES.glob("*.gds"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ---------------------------------------------------------------------------
# Unreadable input
# ---------------------------------------------------------------------------

def test_missing_gds_fails(python_exe, tmp_path):
    assert_fails_on(python_exe, tmp_path / "rampsink.gds", "file not found")


def test_empty_gds_fails(python_exe, tmp_path):
    gds = tmp_path / "rampsink.gds"
    gds.write_bytes(b"")
    assert_fails_on(python_exe, gds, "file is empty")


@pytest.mark.parametrize("content", [
    random.Random(61).randbytes(4096),
    b"This is not a GDS file.\nIt holds a line of text.\n",
    (CASES / "ring_closed.gds").read_bytes()[:1000],
], ids=["random", "text", "truncated"])
def test_garbled_gds_fails(python_exe, tmp_path, content):
    gds = tmp_path / "rampsink.gds"
    gds.write_bytes(content)
    assert_fails_on(python_exe, gds, "not a readable GDS")


def test_check_without_klayout_fails(python_exe):
    # -S leaves out site-packages, which holds KLayout's module
    probe = subprocess.run([python_exe, "-S", "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode != 0, "KLayout's module loads without site-packages, so this test proves nothing"
    for title in CHECKS:
        done = check(python_exe, title, CASES / "ring_closed.gds", "-S")
        assert verdict(done) == f"FAIL {title}: this Python has no klayout module; run the check with $PYTHON_EXE"
        assert done.returncode == 1


# ---------------------------------------------------------------------------
# Real cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built_gds():
    """rampsink drawn by Magic into a folder of its own under build/."""
    parent = ROOT / "build" / "tests"
    parent.mkdir(parents=True, exist_ok=True)
    out = Path(tempfile.mkdtemp(prefix="layout_checks_", dir=parent))
    try:
        done = subprocess.run([sys.executable, "-m", "arorampbias", "layout", "--point", str(POINT),
                               "--sizes", str(SIZES), "--out", str(out)], cwd=ROOT, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        yield out / "rampsink.gds"
    finally:
        shutil.rmtree(out)


@pytest.mark.parametrize("title", sorted(CHECKS))
def test_built_cell_passes(python_exe, built_gds, title):
    done = check(python_exe, title, built_gds)
    assert_verdict(done, title, f"PASS {title}")


def test_built_cell_figures(python_exe, built_gds):
    ring = check(python_exe, RING, built_gds).stdout.splitlines()
    assert "  gap: none (tolerance 0.41 um)" in ring
    assert any(line.startswith("  array: 18 units, gates over ") for line in ring)

    centroid = check(python_exe, CENTROID, built_gds).stdout
    assert f"um; {BUILT_PITCHES}" in centroid
    groups = {match[1]: (int(match[2]), match.groups()[2:]) for match in GROUP.finditer(centroid)}
    assert groups == {drain: (count, CENTRED) for drain, count in GROUPS.items()}


# ---------------------------------------------------------------------------
# Cell argument
# ---------------------------------------------------------------------------

def test_check_of_an_unlisted_cell_fails(python_exe):
    for title in CHECKS:
        command = [python_exe, "-m", CHECKS[title], str(CASES / "ring_closed.gds"), "--cell", "nocell",
                   "--point", str(POINT), "--sizes", str(SIZES)]
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        assert verdict(done) == f"FAIL {title}: no cell 'nocell'; the cells are rampsink", done.stdout
        assert done.returncode == 1


def test_gds_of_another_cell_fails(python_exe, tmp_path):
    gds = tmp_path / "other.gds"
    rename = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "layout.top_cell().name = 'other'; layout.write(sys.argv[2])\n")
    done = subprocess.run([python_exe, "-c", rename, str(CASES / "ring_closed.gds"), str(gds)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert_fails_on(python_exe, gds, "top cells ['other'], not the one cell rampsink")
