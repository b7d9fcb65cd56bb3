# ---------------------------------------------------------------------------
# test_post_resistors.py : body noise of the kit resistors
# ---------------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from arorampbias import kit, ngspice, spec
from arorampbias.post import noise, resistors

ROOT    = Path(__file__).resolve().parents[1]
POINT   = ROOT / kit.DEFAULT_POINT
XHIGH   = "sky130_fd_pr__res_xhigh_po"
LIBRARY = ngspice.kit_models() / "sky130.lib.spice"

# A top level, a nested cell that holds a kit resistor on continuation
# lines, a plain kit resistor and a cell of an included file
DECK = """* parser case
.lib {library} tt
.temp 125
.param vdd = 1.2
.include cell.spice
.subckt outer a b
Xinner a mid inner
R1 mid b 1k
.ends outer
.subckt inner p q
XR p q 0 sky130_fd_pr__res_xhigh_po
+ w = 0.35 l=20
Xplain p q 0 sky130_fd_pr__res_high_po w=0.35 l=2
.ends inner
Xtop n1 0 outer
Xcell n1 0 cell
V1 n1 0 1
.control
* an X card here is a command, not an instance
op
.endc
.end
"""

CELL = """* cell of the include
.subckt cell a b
Xdeep a b 0 sky130_fd_pr__res_xhigh_po w=1 l=10
.ends cell
"""


def _deck(folder, text=DECK, cell=CELL):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text.format(library=LIBRARY))
    (folder / "cell.spice").write_text(cell)
    return folder / "run.sp"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_kit_resistors_are_found_by_their_path(tmp_path):
    found = resistors.kit_resistors(_deck(tmp_path))
    assert found == [("xtop.xinner.xr", XHIGH, {"w": "0.35", "l": "20"}),
                     ("xtop.xinner.xplain", "sky130_fd_pr__res_high_po", {"w": "0.35", "l": "2"}),
                     ("xcell.xdeep", XHIGH, {"w": "1", "l": "10"})]


def test_header_keeps_the_kit_library_in_its_own_case(tmp_path):
    header, _, _ = resistors.read_deck(_deck(tmp_path))
    assert header == [f".lib {LIBRARY} tt", ".temp 125", ".param vdd=1.2", ".include cell.spice"]


def test_unknown_kit_resistor_is_refused(tmp_path):
    deck = _deck(tmp_path, cell=CELL.replace(XHIGH, "sky130_fd_pr__res_generic_nd"))
    with pytest.raises(resistors.ResistorError, match="xcell.xdeep is a sky130_fd_pr__res_generic_nd"):
        resistors.kit_resistors(deck)


@pytest.mark.parametrize("remove, message", [("run.sp", "deck not found"), ("cell.spice", "cell.spice not found")])
def test_missing_deck_or_include_is_refused(tmp_path, remove, message):
    deck = _deck(tmp_path)
    (tmp_path / remove).unlink()
    with pytest.raises(resistors.ResistorError, match=message):
        resistors.kit_resistors(deck)


def test_size_that_is_no_number_is_refused(tmp_path):
    deck = _deck(tmp_path, cell=CELL.replace("w=1", "w={width}"))
    found = resistors.kit_resistors(deck)
    with pytest.raises(resistors.ResistorError, match=r"xcell.xdeep: w='\{width\}' is not a number"):
        resistors.probe_deck([], found)


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------

VOLTS_ACROSS = """* 1 V across the kit resistor
.lib {library} tt
.temp {temp}
V1 a 0 1
Xr a 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
.control
op
let r = -1 / i(v1)
echo "r_ohm = $&r"
.endc
.end
"""


def kit_resistance(folder, w, l, temp):
    """V/I in ohm of one res_xhigh_po with 1 V across it, from a run of its own in folder."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(ngspice.kit_models()))
    (folder / "deck.sp").write_text(VOLTS_ACROSS.format(library=LIBRARY, w=w, l=l, temp=temp))
    return ngspice.run("deck.sp", folder, ["r_ohm"], "kit resistor")["r_ohm"]


def test_probe_against_a_second_run(tmp_path):
    # the probe's ends and body, at 125 C, add up to the resistor's own V/I
    deck = _deck(tmp_path / "run")
    (tmp_path / "run" / ".spiceinit").write_text(ngspice.spiceinit(ngspice.kit_models()))
    found = resistors.kit_resistors(deck)
    values = resistors.resistances(tmp_path / "run", deck, found)
    assert sorted(values) == ["xcell.xdeep", "xtop.xinner.xr"]

    r = kit_resistance(tmp_path / "second", 1, 10, 125)
    ends, body = values["xcell.xdeep"]
    assert ends + body == pytest.approx(r, rel=1e-3, abs=0)
    assert 100 < ends < 400 and body > 100 * ends


# ---------------------------------------------------------------------------
# Correction
# ---------------------------------------------------------------------------

FOUND = [("xdut.xr", XHIGH, {}), ("xdut.xplain", "sky130_fd_pr__res_high_po", {})]


def _shares(first, second):
    return {"onoise_r.xdut.xr.rend1_thermal": np.array(first, dtype=float),
            "onoise_r.xdut.xr.rend2_thermal": np.array(second, dtype=float),
            "onoise_m.xdut.xm.msky130_fd_pr__nfet_01v8_lvt": np.array([1.0, 1.0])}


def test_body_share_is_the_ends_share_scaled_by_the_resistances():
    # ends of 100 ohm each and a 2 Mohm body: the ends' 1e-30 and 3e-30
    # A^2/Hz grow by 1e4
    density = resistors.body_density(_shares([1e-15, 1e-15], [1e-15, math.sqrt(3) * 1e-15]), FOUND,
                                     {"xdut.xr": (200.0, 2e6)})
    assert density == pytest.approx([2e-26, 4e-26], rel=1e-12, abs=0)


def test_plain_kit_resistor_needs_no_share():
    assert resistors.body_density({}, FOUND[1:], {}) is None


@pytest.mark.parametrize("shares, message", [
    ({},                                                         "holds no per-device noise shares"),
    ({"onoise_r.xdut.xr.rend1_thermal": np.array([1e-15])},      "no share onoise_r.xdut.xr.rend2_thermal"),
    (_shares([1e-15, -1e-15], [1e-15, 1e-15]),                   "negative or not a number"),
    (_shares([1e-15, math.nan], [1e-15, 1e-15]),                 "negative or not a number"),
])
def test_shares_that_give_no_body_are_refused(shares, message):
    with pytest.raises(resistors.ResistorError, match=message):
        resistors.body_density(shares, FOUND, {"xdut.xr": (200.0, 2e6)})


# ---------------------------------------------------------------------------
# Post-script
# ---------------------------------------------------------------------------

# The noise bench's form on the kit resistor alone, with the deck edited
KIT_BENCH = """* kit resistor in the noise bench's form
.lib {library} tt
Xr iramp hold 0 sky130_fd_pr__res_xhigh_po w=0.35 l=300
Vhold hold 0 0.65
Isink iramp 0 2e-6
Vramp  iramp 0 0.65 ac 0
Hsense sense 0 Vramp 1
.control
op
let iramp_a = -i(vramp)
let point = 0
setscale point
write noise_op.raw v(iramp) iramp_a
noise v(sense) Vramp dec 40 1 10g 1
setplot noise1
write noise_spectrum.raw{traces}
.endc
.end
"""


def _kit_run(folder, traces=""):
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(ngspice.kit_models()))
    (folder / "run.sp").write_text(KIT_BENCH.format(library=LIBRARY, traces=traces))
    ngspice.simulate("run.sp", folder, "kit bench")
    return folder


def _post(capsys, folder):
    code = noise.main(["--folder", str(folder), "--point", str(POINT)])
    out, err = capsys.readouterr()
    return code, out, err


def test_post_adds_the_body(capsys, tmp_path):
    code, out, err = _post(capsys, _kit_run(tmp_path / "run"))
    assert (code, err) == (0, "")
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert printed["resistor_body_mv"] > 0.99 * printed["ramp_noise_mv"]


def test_spectrum_without_shares_gives_no_figure(capsys, tmp_path):
    code, out, err = _post(capsys, _kit_run(tmp_path / "run", traces=" onoise_spectrum"))
    assert (code, out) == (1, "")
    assert "holds no per-device noise shares, and xr is a sky130_fd_pr__res_xhigh_po" in err


def test_unknown_kit_resistor_gives_no_figure(capsys, tmp_path):
    folder = _kit_run(tmp_path / "run")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(XHIGH, "sky130_fd_pr__res_iso_pw"))
    code, out, err = _post(capsys, folder)
    assert (code, out) == (1, "")
    assert "xr is a sky130_fd_pr__res_iso_pw, a kit resistor whose noise is not known here" in err


def test_missing_deck_gives_no_figure(capsys, tmp_path):
    folder = _kit_run(tmp_path / "run")
    shutil.move(folder / "run.sp", folder / "other.sp")
    code, out, err = _post(capsys, folder)
    assert (code, out) == (1, "")
    assert "deck not found, so its kit resistors are unknown" in err
    assert noise.main(["--folder", str(folder), "--point", str(POINT), "--deck", "other.sp"]) == 0
    capsys.readouterr()
