# ---------------------------------------------------------------------------
# test_tcl_library.py : tests of the shared Magic procs of draw.tcl
# ---------------------------------------------------------------------------

import re

import pytest

from arorampbias import layout

LIBRARY   = layout.PROCS / "draw.tcl"
DEVICES   = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
W, L, NF  = 2, 0.5, 2
TOLERANCE = 0.005   # um, one grid step
DONE      = "LIBRARY TESTED"

# Measures one device cell of each channel type, then two cells that measure
# must refuse: one with no diffusion contact and one with both kinds
MEASURE = """
if {[catch {
    foreach {channel device} [list n $n_device p $p_device] {
        draw::device_cell $channel $device [draw::mos_parameters $w $l $nf 1 0]
        set shape [draw::measure $channel $nf]
        foreach key {columns fingers strip_bottom strip_top} {
            puts "MEASURED $channel $key [dict get $shape $key]"
        }
    }

    draw::edit_cell bare
    draw::rect metal1 0 0 1 1
    draw::edit_cell mixed
    draw::rect ndc 0 0 0.17 0.17
    draw::rect pdc 2 0 2.17 0.17
    foreach cell {bare mixed} {
        if {[catch {draw::measure $cell 1} problem]} {
            puts "REFUSED $cell $problem"
        } else {
            puts "MEASURED $cell"
        }
    }
} problem]} {
    puts "SCRIPT FAILED: $problem"
    puts $::errorInfo
} else {
    puts "%s"
}
quit -noprompt
""" % DONE


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """What Magic printed: the measures by channel and key, and the refusals by cell."""
    folder = tmp_path_factory.mktemp("library")
    script = folder / "library.tcl"
    script.write_text("\n".join([
        "crashbackups stop",
        f"source {{{LIBRARY}}}",
        "units microns",
        "snap internal",
        f"set n_device {DEVICES['n']}",
        f"set p_device {DEVICES['p']}",
        f"set w {W}",
        f"set l {L}",
        f"set nf {NF}",
    ]) + MEASURE)
    done = layout.run_magic(script.name, folder)
    assert done.returncode == 0 and DONE in done.stdout, done.stdout + done.stderr

    shapes, refusals = {}, {}
    for channel, key, values in re.findall(r"^MEASURED (\S+) (\S+) (.*)$", done.stdout, re.M):
        shapes.setdefault(channel, {})[key] = [float(value) for value in values.split()]
    for cell, problem in re.findall(r"^REFUSED (\S+) (.*)$", done.stdout, re.M):
        refusals[cell] = problem
    return shapes, refusals


def test_p_channel_cell_measures(measured):
    shapes, _ = measured
    p = shapes["p"]
    assert len(p["columns"]) == NF + 1
    assert len(p["fingers"]) == NF
    assert p["strip_top"][0] > p["strip_bottom"][0]


# The kit draws both cells with their contact columns at one x; in y the
# p-channel strip lies 25 nm lower, which is why only x is compared
@pytest.mark.parametrize("key", ["columns", "fingers"])
def test_p_and_n_cells_share_their_x(measured, key):
    shapes, _ = measured
    assert shapes["p"][key] == pytest.approx(shapes["n"][key], abs=TOLERANCE)


def test_cell_without_diffusion_contact_is_refused(measured):
    shapes, refusals = measured
    assert "bare" not in shapes
    assert "no diffusion contact" in refusals["bare"]
    assert "ndc" in refusals["bare"] and "pdc" in refusals["bare"]


def test_cell_with_both_contacts_is_refused(measured):
    shapes, refusals = measured
    assert "mixed" not in shapes
    assert "both ndc and pdc" in refusals["mixed"]
