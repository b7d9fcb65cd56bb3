# ---------------------------------------------------------------------------
# test_sink_topology_resistors.py : helpers of the poly resistor study
# ---------------------------------------------------------------------------

import importlib.util
import json
import math
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "studies" / "sink_topology" / "resistors.py"
FOUND  = importlib.util.spec_from_file_location("sink_topology_resistors", SOURCE)
study  = importlib.util.module_from_spec(FOUND)
FOUND.loader.exec_module(study)

StudyError = study.StudyError


# ---------------------------------------------------------------------------
# Matching
# ---------------------------------------------------------------------------

def test_pair_sigma_of_one_term_by_hand():
    # res_high_po body alone: 0.0206 / sqrt(0.35 um x 99.54 um), times sqrt(2)
    hand = math.sqrt(2) * 0.0206 / math.sqrt(0.35 * 99.54)
    assert study.pair_sigma([(1.0, 0.0206, 0.35 * 99.54)], 1.0) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.004936, rel=1e-3)


def test_pair_sigma_adds_terms_in_quadrature():
    terms = [(0.99, 0.0464, 4.75), (0.01, 0.063, 0.35)]
    body  = 0.99 * 0.0464 / math.sqrt(4.75)
    ends  = 0.01 * 0.063 / math.sqrt(0.35)
    assert study.pair_sigma(terms, 1.0) == pytest.approx(math.sqrt(2) * math.hypot(body, ends), rel=1e-12)
    assert study.pair_sigma(terms, 2.0) == pytest.approx(2 * study.pair_sigma(terms, 1.0), rel=1e-12)


@pytest.mark.parametrize("terms", [[], [(0.0, 0.02, 30.0)], [(1.0, 0.02, 0.0)], [(1.2, 0.02, 30.0)],
                                   [(1.0, -0.02, 30.0)], [(1.0, 0.0, 30.0)]])
def test_unusable_mismatch_terms_are_refused(terms):
    with pytest.raises(StudyError):
        study.pair_sigma(terms, 1.0)


def test_pair_statistics_of_known_pairs():
    ohms = [101.0, 99.0, 99.0, 101.0, 100.0, 100.0, 102.0, 98.0]
    differences = [0.02, -0.02, 0.0, 0.04]
    mean = sum(differences) / 4
    sigma = math.sqrt(sum((d - mean) ** 2 for d in differences) / 3)
    found = study.pair_statistics(ohms)
    assert found["pairs"] == 4 and found["sigma"] == pytest.approx(sigma, rel=1e-12)


@pytest.mark.parametrize("ohms", [[100.0] * 8, [100.0, 101.0, 99.0], [100.0, 101.0], [100.0, float("nan"), 99.0, 98.0],
                                  [100.0, -1.0, 99.0, 98.0]])
def test_pairs_without_mismatch_or_garbled_are_refused(ohms):
    with pytest.raises(StudyError):
        study.pair_statistics(ohms)


# ---------------------------------------------------------------------------
# Card text
# ---------------------------------------------------------------------------

def test_card_expression_is_evaluated():
    sheet = "sw_sky130_fd_pr__res_xhigh_po_rs"
    value = study.evaluate(f"{{-1.47e-3-5e-7*{sheet}}}", {sheet: 2000})
    assert value == pytest.approx(-2.47e-3, rel=1e-12)


@pytest.mark.parametrize("expression", ["{-1.47e-3-5e-7*unknown}", "{exp(1)}", "{1+}", "{__import__('os')}",
                                        "{1/0.0}", "{1e400}"])
def test_garbled_card_expression_is_refused(expression):
    with pytest.raises(StudyError):
        study.evaluate(expression, {})


@pytest.mark.parametrize("text, value", [("0.017u", 1.7e-8), ("1.422E-03", 1.422e-3), ("25", 25.0), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert study.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1..2", "{1}"])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(StudyError):
        study.spice_number(text)


CARD = """* card
.param tc1a = 1e-3
.subckt sky130_fd_pr__res_generic_po r0 r1 mult=1
+ w=1 l=0
R0 r0 r1 r = {r_tot*(1+sw_mm_sky130_fd_pr__res_generic_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)
+ /sqrt(w*l*mult))}
.ends sky130_fd_pr__res_generic_po
"""


def test_mismatch_term_is_read_from_a_card():
    terms = study.mismatch_terms(CARD, {"sw_mm_sky130_fd_pr__res_generic_po": 0.12}, "generic_po")
    assert terms == [("whole", "sw_mm_sky130_fd_pr__res_generic_po", 0.12, "w*l*mult")]


def test_card_without_the_mismatch_term_is_refused():
    card = CARD.replace("/sqrt(w*l*mult)", "/sqrt(w*mult)")
    with pytest.raises(StudyError, match="no mismatch term"):
        study.mismatch_terms(card, {"sw_mm_sky130_fd_pr__res_generic_po": 0.12}, "generic_po")


def test_missing_subcircuit_and_coefficient_are_refused():
    with pytest.raises(StudyError, match="not found"):
        study.mismatch_terms(CARD, {}, "high_po")
    with pytest.raises(StudyError, match="no value"):
        study.mismatch_terms(CARD, {}, "generic_po")


def test_corner_parameter_and_its_garbled_form():
    text = ".param sw_rp1 = {48.2+corner_factor*-6.1} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n"
    assert study.corner_parameter(text, "sw_rp1") == pytest.approx(42.1, rel=1e-12)
    with pytest.raises(StudyError):
        study.corner_parameter(".param sw_rp1 = 48.2\n", "sw_rp1")


LIBRARY = """* library
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.endl tt
.lib xx
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.endl xx
"""


def test_library_sections_give_their_files():
    sections = study.library_sections(LIBRARY)
    assert study.section_files(sections, "tt") == ("parameters_fet_tt.spice", "parameters_res_nom.spice")
    with pytest.raises(StudyError, match="resistor parameter files"):
        study.section_files(sections, "xx")
    with pytest.raises(StudyError, match="no section"):
        study.section_files(sections, "hh")


# ---------------------------------------------------------------------------
# Geometry and fits
# ---------------------------------------------------------------------------

TCL = """dict set ruleset poly_surround    0.08      ;# Poly surrounds contact
dict set ruleset contact_size     0.17      ;# Minimum contact size
dict set ruleset poly_spacing     0.21      ;# Poly spacing rule
proc sky130::sky130_fd_pr__res_demo_draw {parameters} {
    set newdict [dict create \\
	    end_surround	$poly_surround \\
	    res_to_endcont	9.0 \\
	    res_spacing		$poly_spacing \\
    ]
}
proc sky130::sky130_fd_pr__res_demo_draw {parameters} {
    set newdict [dict create \\
	    end_surround	$poly_surround \\
	    end_contact_size	0 \\
	    end_contact_size	0.19 \\
	    res_to_endcont	1.985 \\
	    res_spacing		0.48 \\
	    l_delta		-0.08 \\
    ]
}
"""


def test_generator_geometry_takes_the_last_definition():
    geometry = study.generator_geometry(TCL, "sky130_fd_pr__res_demo")
    assert geometry == {"res_to_endcont": 1.985, "end_contact_size": 0.19, "end_surround": 0.08,
                        "l_delta": -0.08, "res_spacing": 0.48}
    drawn = study.drawn(geometry, 0.35, 10.0)
    assert drawn["head_um"] == pytest.approx(2.16, abs=1e-12)
    assert drawn["strip_um"] == pytest.approx(10.0 - 0.16 + 4.32, abs=1e-12)
    assert drawn["footprint_um2"] == pytest.approx(0.83 * (10.0 - 0.16 + 4.32), rel=1e-12)


def test_missing_generator_is_refused():
    with pytest.raises(StudyError, match="no proc"):
        study.generator_geometry(TCL, "sky130_fd_pr__res_other")


def test_length_fit_lands_on_the_grid():
    lengths = (10.0, 15.0, 20.0)
    ohms = [224.0 + 7374.0 * length for length in lengths]
    fit = study.fit_length(lengths, ohms)
    assert fit["ohm_per_um"] == pytest.approx(7374.0, rel=1e-9)
    assert fit["l_um"] == pytest.approx(13.53, abs=1e-9)
    assert round(fit["l_um"] / study.GRID_UM, 6) == round(fit["l_um"] / study.GRID_UM)


@pytest.mark.parametrize("ohms", [[1e5, 2e5, 4e5], [3e5, 2e5, 1e5], [1e5, float("nan"), 3e5], [1e5, 2e5]])
def test_bent_falling_or_garbled_length_fit_is_refused(ohms):
    with pytest.raises(StudyError):
        study.fit_length((10.0, 15.0, 20.0)[:len(ohms)], ohms)


def test_temperature_fit_recovers_the_coefficients():
    tc1, tc2 = -2.47e-3, 2.7e-6
    ohms = [1e5 * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2) for t in (-40, 27, 125)]
    assert study.temperature_fit(ohms) == pytest.approx((tc1, tc2), rel=1e-9)


def test_resistor_noise_number_is_one():
    density = 4 * 1.380649e-23 * (125 + 273.15) / 100e3
    assert study.noise_number(density, 0.05) == pytest.approx(1.0, rel=1e-12)


def test_missing_or_garbled_spectrum_is_refused(tmp_path):
    with pytest.raises(StudyError, match="no raw file written"):
        study.read_spectrum(tmp_path / "noise_spectrum.raw", "case")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"\x00\xff not a raw file")
    with pytest.raises(StudyError):
        study.read_spectrum(garbled, "case")


# ---------------------------------------------------------------------------
# Committed record and one run
# ---------------------------------------------------------------------------

def test_record_says_it_is_generated():
    record = json.loads(study.RECORD.read_text())
    assert record["generated"].startswith("by studies/sink_topology/resistors.py")
    assert record["command"] == ".venv/bin/python studies/sink_topology/resistors.py"
    assert len(record["commit"]) == 40 and int(record["commit"], 16) >= 0
    assert study.REPORT.read_text().startswith("<!-- Generated by studies/sink_topology/resistors.py")


def test_committed_lengths_read_100_kohm(monkeypatch):
    record = json.loads(study.RECORD.read_text())
    monkeypatch.setattr(study, "BUILD", study.BUILD / "tests")
    sizes = {name: (entry["w_um"], entry["l_um"]) for name, entry in record["devices"].items()}
    found = study.run_corner("tt", 27, sizes)
    for name in study.NAMES:
        assert found[name]["ohm"] == pytest.approx(study.TARGET_OHM, rel=study.TARGET_SLACK)
    assert 0 < found["xhigh_po"]["ends_ohm"] < 0.01 * found["xhigh_po"]["ohm"]
    assert "ends_ohm" not in found["generic_po"]
