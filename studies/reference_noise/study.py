#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# study.py : output current noise of a simple beta multiplier
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import shutil
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

ROOT  = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from arorampbias import gmid, kit, markdown, ngspice, studies  # noqa: E402
from arorampbias import reference_density as density           # noqa: E402
from arorampbias import tables as device_tables                # noqa: E402
from arorampbias.post import resistors                         # noqa: E402
from arorampbias.studies import rounded, significant           # noqa: E402

BUILD    = ROOT / "build" / "studies" / "reference_noise"
DENSITY  = density.PATH
REPORT   = STUDY / "report.md"
TEMPLATE = "reference.sp.j2"
COMMAND  = ".venv/bin/python studies/reference_noise/study.py"
JOBS     = 3

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Sizes in um. MN2 is RATIO units of MN1 and the copy COPY_UNITS units of
# the mirror's PMOS. The resistor length sets 0.5 uA per branch at tt, 27 C.
SIZES = {
    "nmos_w":     16.0,
    "nmos_l":     16.0,
    "ratio":      8,
    "pmos_w":     8.0,
    "pmos_l":     20.0,
    "copy_units": 2,
    "resistor_w": 0.35,
    "resistor_l": 20.39,
}

VDD_V         = 1.2
DIODE_V       = 0.6
CORE_UA       = 0.5
NMOS_GATE_V   = 0.45
PMOS_GATE_V   = 0.5
PER_DECADE    = 10
START_HZ, STOP_HZ = density.BAND_HZ

# ngspice's name of the model device inside each kit subcircuit
NMOS = "m" + kit.model("nfet_01v8_lvt")
PMOS = "m" + kit.model("pfet_01v8_lvt")


def _sum(instances, model, quantity):
    return " + ".join(f"@m.{instance}.{model}[{quantity}]" for instance in instances)


def op_figures():
    """Names and ngspice expressions of the operating-point figures."""
    second = [f"xmn2_{k}" for k in range(1, SIZES["ratio"] + 1)]
    copy   = [f"xmp3_{k}" for k in range(1, SIZES["copy_units"] + 1)]
    return [
        ("core_mn1_ua",    f"1e6 * @m.xmn1.{NMOS}[id]"),
        ("core_mn2_ua",    f"1e6 * ({_sum(second, NMOS, 'id')})"),
        ("core_mp2_ua",    f"1e6 * abs(@m.xmp2.{PMOS}[id])"),
        ("copy_ua",        "1e6 * i(vdiode)"),
        ("gm_mn1",         f"@m.xmn1.{NMOS}[gm]"),
        ("gm_mn2",         _sum(second, NMOS, "gm")),
        ("gmbs_mn2",       _sum(second, NMOS, "gmbs")),
        ("gm_mp2",         f"@m.xmp2.{PMOS}[gm]"),
        ("gm_mp3",         _sum(copy, PMOS, "gm")),
        ("nmos_gate_v",    "v(nmos_gate)"),
        ("pmos_gate_v",    "v(pmos_gate)"),
        ("degeneration_v", "v(degeneration)"),
    ]


OP_NAMES = [name for name, _ in op_figures()]


def deck_text(corner):
    process, temp = kit.CORNERS[corner]
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(STUDY / "decks"),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return templates.get_template(TEMPLATE).render(
        title=f"reference_noise : beta multiplier and its copy at {corner}",
        library=ngspice.kit_models() / "sky130.lib.spice", process=process, temp=temp, vdd=VDD_V,
        **SIZES, diode_v=DIODE_V, nmos_gate_v=NMOS_GATE_V, pmos_gate_v=PMOS_GATE_V, figures=op_figures(),
        points_per_decade=PER_DECADE, start_hz=f"{START_HZ:.0f}", stop_hz=f"{STOP_HZ:.0f}")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# The core must run at 0.5 uA within CORE_SLACK at tt, 27 C, and within
# CORE_RANGE of it at every corner: the PTAT current rises with temperature
# while ngspice holds the resistor constant. A core left near zero current
# fails the range.
CORE_SLACK     = 0.02
CORE_RANGE     = (0.8, 1.4)
BRANCH_SLACK   = 0.05
COPY_SLACK     = 0.10
SHARE_SLACK    = 0.01
HAND_TOLERANCE = 0.25


class StudyError(RuntimeError):
    """A run or a figure that the study cannot use."""


def check_core(corner, op):
    branches = (op["core_mn1_ua"], op["core_mn2_ua"], op["core_mp2_ua"])
    low, high = (CORE_UA * factor for factor in CORE_RANGE)
    if not all(low <= current <= high for current in branches):
        raise StudyError(f"{corner}: core branches at {', '.join(f'{c:.4g}' for c in branches)} uA, "
                         f"outside {low:g} to {high:g} uA")
    if corner == "tt_27" and abs(op["core_mn1_ua"] / CORE_UA - 1) > CORE_SLACK:
        raise StudyError(f"{corner}: MN1 at {op['core_mn1_ua']:.4g} uA, not {CORE_UA:g} uA within "
                         f"{100 * CORE_SLACK:g} %")
    if abs(op["core_mn2_ua"] / op["core_mn1_ua"] - 1) > BRANCH_SLACK:
        raise StudyError(f"{corner}: the two branches differ by more than {100 * BRANCH_SLACK:g} %")
    expected = SIZES["copy_units"] * op["core_mp2_ua"]
    if abs(op["copy_ua"] / expected - 1) > COPY_SLACK:
        raise StudyError(f"{corner}: copy at {op['copy_ua']:.4g} uA against {expected:.4g} uA")


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

SPECTRUM       = "noise_spectrum.raw"
SPECTRUM_PLOT  = "Noise Spectral Density Curves"
DENSITY_TRACE  = "onoise_spectrum"
MOS_TOTAL      = re.compile(r"^onoise\.m\.x([a-z]+\d)(?:_\d+)?\.[^.]+$")
MOS_FLICKER    = re.compile(r"^onoise\.m\.x([a-z]+\d)(?:_\d+)?\.[^.]+\.1overf$")
END_TOTAL      = re.compile(r"^onoise_r\.x([a-z]+\d)\.rend\d$")
END_FLICKER    = re.compile(r"^onoise_r\.x([a-z]+\d)\.rend\d_1overf$")
END_THERMAL    = re.compile(r"^onoise_r\.x([a-z]+\d)\.rend\d_thermal$")


def read_spectrum(path):
    """Frequencies in Hz, the output density in A^2/Hz, and every share of it in A/sqrt(Hz)."""
    try:
        plot, waves = studies.read_raw(path)
    except studies.StudyFileError as error:
        raise StudyError(str(error)) from None
    if plot != SPECTRUM_PLOT or "frequency" not in waves or DENSITY_TRACE not in waves:
        raise StudyError(f"{path}: not a noise plot with {DENSITY_TRACE}")
    freq  = waves.pop("frequency")
    total = waves.pop(DENSITY_TRACE)
    expected = np.logspace(0, math.log10(STOP_HZ / START_HZ), len(freq)) * START_HZ
    if len(freq) != round(PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1 or \
            np.max(np.abs(freq / expected - 1)) > density.BAND_SLACK:
        raise StudyError(f"{path}: frequencies are not {PER_DECADE} a decade from {START_HZ:g} to {STOP_HZ:g} Hz")
    if np.any(total <= 0):
        raise StudyError(f"{path}: a noise density is zero or negative")
    return freq, total**2, {name: wave for name, wave in waves.items() if name.startswith("onoise")}


def group_densities(shares, bodies):
    """Output density in A^2/Hz of each device group (MN1, MN2, ...), and of every flicker part."""
    groups, flicker = {}, 0.0
    for name, share in shares.items():
        for pattern, target in ((MOS_TOTAL, "total"), (END_TOTAL, "total"),
                                (MOS_FLICKER, "flicker"), (END_FLICKER, "flicker")):
            match = pattern.match(name)
            if not match:
                continue
            if target == "total":
                group = match.group(1).upper()
                groups[group] = groups.get(group, 0.0) + share**2
            else:
                flicker = flicker + share**2
    if "R1" not in groups:
        raise StudyError("the spectrum holds no share of the resistor R1")
    groups["R1"] = groups["R1"] + bodies
    return groups, flicker


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def execute(corner):
    """One corner: the deck, its noise run, the resistor probe, and the spectrum with the bodies added."""
    folder = studies.run_folder(BUILD / corner)
    deck = folder / "run.sp"
    deck.write_text(deck_text(corner))

    log = ngspice.simulate(deck.name, folder, corner, log_name="run.log")
    op  = ngspice.read_figures(log, OP_NAMES, f"{corner} (see {folder / 'run.log'})")
    check_core(corner, op)

    freq, simulated, shares = read_spectrum(folder / SPECTRUM)
    try:
        found, values, bodies = resistors.correction(folder, deck, shares)
    except resistors.ResistorError as error:
        raise StudyError(f"{corner}: {error}") from None
    if bodies is None or len(values) != 1:
        raise StudyError(f"{corner}: the deck's one res_xhigh_po was not found")
    ends_ohm, body_ohm = next(iter(values.values()))

    groups, flicker = group_densities(shares, bodies)
    total = simulated + bodies
    if np.max(np.abs(sum(groups.values()) / total - 1)) > SHARE_SLACK:
        raise StudyError(f"{corner}: the device shares do not add up to the output density")
    thermal_ends = sum(share**2 for name, share in shares.items() if END_THERMAL.match(name))
    return {"op": op, "freq": freq, "density": total, "flicker": flicker, "groups": groups,
            "resistor_thermal": thermal_ends + bodies, "ends_ohm": ends_ohm, "body_ohm": body_ohm}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Gate line of the distribution array and the ramp sink that it biases
LINE = {
    "cap_f":          23.5e-12,
    "diode_gm_s":     8e-6,
    "sink_gm_s":      16e-6,
    "sink_current_a": 2e-6,
    "span_v":         0.8,
    "ramp_cap_f":     100e-15,
}
REPORT_HZ      = (1.0, 1e3, 1e5, 1e7)
DENSE_DECADE   = 200
FLICKER_HZ     = 1e3
THERMAL_HZ     = 1e7


def at(freq, values, hz):
    """The value at one of the run's own frequencies."""
    k = int(np.argmin(np.abs(np.log(freq / hz))))
    if abs(freq[k] / hz - 1) > 1e-6:
        raise StudyError(f"{hz:g} Hz is not a frequency of the run")
    return float(values[k])


def loglog(points, freq, values):
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(np.maximum(values, floor))))


def upstream_share(freq, values, line=LINE):
    """Ramp error in V rms of a reference density on the gate line, through the diode's 1/gm."""
    gm, cap = line["diode_gm_s"], line["cap_f"]
    grid    = np.geomspace(freq[0], freq[-1], int(DENSE_DECADE * math.log10(freq[-1] / freq[0])) + 1)
    line_v  = loglog(grid, freq, values) / gm**2 / (1 + (2 * math.pi * grid * cap / gm) ** 2)
    weight  = (line["sink_gm_s"] / line["sink_current_a"] * line["span_v"]) ** 2
    return math.sqrt(weight * np.trapezoid(line_v, grid))


def flicker_corner(freq, flicker, total):
    """The lowest frequency at which the flicker part falls to the rest, in log-log between points."""
    rest  = np.maximum(total - flicker, np.finfo(float).tiny)
    ratio = np.log(np.maximum(flicker, np.finfo(float).tiny) / rest)
    if ratio[0] <= 0:
        return None
    below = np.nonzero(ratio <= 0)[0]
    if below.size == 0:
        return None
    k = int(below[0])
    fraction = ratio[k - 1] / (ratio[k - 1] - ratio[k])
    return float(math.exp(math.log(freq[k - 1]) + fraction * math.log(freq[k] / freq[k - 1])))


def resistor_check(corner, run):
    """The resistor's thermal share at 1 Hz against 4kT/R through the loop and the copy's mirror."""
    op = run["op"]
    _, temp = kit.CORNERS[corner]
    resistance = run["ends_ohm"] + run["body_ohm"]
    loop   = (op["gm_mn2"] + op["gmbs_mn2"]) * resistance
    branch = loop / (1 - op["gm_mn2"] / op["gm_mn1"] + loop)
    gain   = op["gm_mp3"] / op["gm_mp2"] * branch
    hand   = 4 * kit.BOLTZMANN * kit.kelvin(temp) / resistance * gain**2
    simulated = at(run["freq"], run["resistor_thermal"], START_HZ)
    return {"resistance_ohm": resistance, "gain": gain, "hand_a2_per_hz": hand,
            "simulated_a2_per_hz": simulated, "ratio": simulated / hand}


def copy_check(corner, run, table):
    """The copy's own share at 1 kHz and 10 MHz against the PMOS table, scaled from its width."""
    op = run["op"]
    process, temp = kit.CORNERS[corner]
    scale = SIZES["copy_units"] * SIZES["pmos_w"] / table.w_um
    query = {"L": SIZES["pmos_l"], "VDS": VDD_V - DIODE_V, "VGS": VDD_V - op["pmos_gate_v"],
             "corner": process, "temp": temp}
    found = {}
    for name, hz in (("SFL", FLICKER_HZ), ("STH", THERMAL_HZ)):
        simulated = at(run["freq"], run["groups"]["MP3"], hz)
        tabled    = scale * table.lookup(name, **query)
        found[name] = {"hz": hz, "table_a2_per_hz": tabled, "simulated_a2_per_hz": simulated,
                       "ratio": simulated / tabled}
    return found


def check_hand(corner, resistor, copy):
    ratios = {"resistor": resistor["ratio"], **{f"copy {name}": entry["ratio"] for name, entry in copy.items()}}
    for name, ratio in ratios.items():
        if abs(ratio - 1) > HAND_TOLERANCE:
            raise StudyError(f"{corner}: the {name} check reads {ratio:.3f} of the hand figure, "
                             f"outside {100 * HAND_TOLERANCE:g} %")


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def corner_record(corner, run, figures):
    op = run["op"]
    process, temp = kit.CORNERS[corner]
    return {
        "process":            process,
        "temp_c":             temp,
        "core_current_ua":    {"mn1": significant(op["core_mn1_ua"]), "mn2": significant(op["core_mn2_ua"])},
        "copy_current_ua":    significant(op["copy_ua"]),
        "flicker_corner_hz":  None if figures["corner_hz"] is None else significant(figures["corner_hz"], 4),
        "share_mv":           significant(figures["share_mv"], 4),
        "flicker_share_mv":   significant(figures["flicker_mv"], 4),
        "frequency_hz":       [significant(f) for f in run["freq"]],
        "density_a2_per_hz":  [significant(s) for s in run["density"]],
    }


def sizes_record(resistance):
    nmos = {"device": "nfet_01v8_lvt", "w_um": SIZES["nmos_w"], "l_um": SIZES["nmos_l"]}
    pmos = {"device": "pfet_01v8_lvt", "w_um": SIZES["pmos_w"], "l_um": SIZES["pmos_l"]}
    return {
        "mn1": {**nmos, "units": 1},
        "mn2": {**nmos, "units": SIZES["ratio"]},
        "mp1": {**pmos, "units": 1},
        "mp2": {**pmos, "units": 1},
        "mp3": {**pmos, "units": SIZES["copy_units"]},
        "r1":  {"device": "res_xhigh_po", "w_um": SIZES["resistor_w"], "l_um": SIZES["resistor_l"],
                "ohm_at_tt_27": significant(resistance)},
    }


def record(runs, figures, checks, commit, clean, tools):
    return {
        "generated":   f"by studies/reference_noise/study.py from its runs; do not edit, rerun `{COMMAND}`",
        "format":      density.FORMAT,
        "quantity":    "S_I,ref, current noise density of the reference's 1 uA PMOS copy into 0.6 V",
        "units":       {"frequency_hz": "Hz", "density_a2_per_hz": "A^2/Hz"},
        "command":     COMMAND,
        "commit":      commit,
        "tree_clean":  clean,
        "tools":       tools,
        "sizes":       sizes_record(checks["tt_27"]["resistor"]["resistance_ohm"]),
        "bench":       {"vdd_v": VDD_V, "diode_v": DIODE_V, "core_ua": CORE_UA},
        "line":        LINE,
        "hand_check":  rounded(checks),
        "corners":     {corner: corner_record(corner, runs[corner], figures[corner]) for corner in density.CORNERS},
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

GROUPS = ("MN1", "MN2", "MP1", "MP2", "MP3", "R1")


def gm_id(op, gm, current):
    return op[gm] / (1e-6 * op[current])


def report_text(runs, figures, checks, commit, clean, tools, seconds):
    nominal, hot = runs["tt_27"]["op"], density.CORNERS[1:]
    worst = max(hot, key=lambda corner: figures[corner]["share_mv"])
    short = commit[:7]
    state = "" if clean else " with changes not yet committed"
    resistor = checks["tt_27"]["resistor"]
    s = SIZES

    sizes = markdown.table(
        ("Device", "Kit device", "W/L (µm)", "Units", "Current at tt, 27 °C (µA)", "gm/I_D at tt, 27 °C (1/V)"),
        [["MN1, diode", "`nfet_01v8_lvt`", f"{s['nmos_w']:g}/{s['nmos_l']:g}", 1,
          f"{nominal['core_mn1_ua']:.4f}", f"{gm_id(nominal, 'gm_mn1', 'core_mn1_ua'):.1f}"],
         ["MN2", "`nfet_01v8_lvt`", f"{s['nmos_w']:g}/{s['nmos_l']:g}", s["ratio"],
          f"{nominal['core_mn2_ua']:.4f}", f"{gm_id(nominal, 'gm_mn2', 'core_mn2_ua'):.1f}"],
         ["MP1, MP2 (MP2 diode)", "`pfet_01v8_lvt`", f"{s['pmos_w']:g}/{s['pmos_l']:g}", "1 each",
          f"{nominal['core_mp2_ua']:.4f}", f"{gm_id(nominal, 'gm_mp2', 'core_mp2_ua'):.1f}"],
         ["MP3, copy", "`pfet_01v8_lvt`", f"{s['pmos_w']:g}/{s['pmos_l']:g}", s["copy_units"],
          f"{nominal['copy_ua']:.4f}", f"{nominal['gm_mp3'] / (1e-6 * nominal['copy_ua']):.1f}"],
         ["R1", "`res_xhigh_po`", f"{s['resistor_w']:g}/{s['resistor_l']:g}", 1,
          f"{nominal['core_mn2_ua']:.4f}", ""]])

    spectrum = markdown.table(
        ("Corner", "Core (µA)", "Copy (µA)", *(f"{label} (A²/Hz)" for label in ("1 Hz", "1 kHz", "100 kHz", "10 MHz")),
         "Flicker corner (Hz)"),
        [[corner, f"{runs[corner]['op']['core_mn1_ua']:.3f}", f"{runs[corner]['op']['copy_ua']:.3f}",
          *(f"{at(runs[corner]['freq'], runs[corner]['density'], hz):.3e}" for hz in REPORT_HZ),
          "none" if figures[corner]["corner_hz"] is None else f"{figures[corner]['corner_hz']:.0f}"]
         for corner in density.CORNERS])

    shares = markdown.table(
        ("Corner", "Upstream share (mV rms)", "Flicker part (mV rms)", "Rest (mV rms)"),
        [[corner, f"{figures[corner]['share_mv']:.3f}", f"{figures[corner]['flicker_mv']:.3f}",
          f"{math.sqrt(max(figures[corner]['share_mv']**2 - figures[corner]['flicker_mv']**2, 0)):.3f}"]
         for corner in density.CORNERS])

    run = runs[worst]
    parts = markdown.table(
        ("Device", *(f"{label} (%)" for label in ("1 Hz", "1 kHz", "100 kHz"))),
        [[group, *(f"{100 * at(run['freq'], run['groups'][group], hz) / at(run['freq'], run['density'], hz):.1f}"
                   for hz in REPORT_HZ[:3])] for group in GROUPS])

    hand = markdown.table(
        ("Corner", "R1 thermal, simulated (A²/Hz)", "4kT/R·gain² (A²/Hz)", "Ratio",
         "MP3 at 1 kHz / table", "MP3 at 10 MHz / table"),
        [[corner, f"{checks[corner]['resistor']['simulated_a2_per_hz']:.3e}",
          f"{checks[corner]['resistor']['hand_a2_per_hz']:.3e}", f"{checks[corner]['resistor']['ratio']:.3f}",
          f"{checks[corner]['copy']['SFL']['ratio']:.3f}", f"{checks[corner]['copy']['STH']['ratio']:.3f}"]
         for corner in density.CORNERS])

    line = LINE
    pole_khz = line["diode_gm_s"] / (2 * math.pi * line["cap_f"]) / 1e3
    kit_info = tools["kit"]
    return "\n".join([
        "<!-- Generated by studies/reference_noise/study.py from its runs; do not edit.",
        f"     Rerun `{COMMAND}`. -->",
        "",
        "# Reference output current noise, S_I,ref",
        "",
        "## 1. Circuit",
        "",
        "The study's deck is a simple self-biased beta multiplier on the kit's devices. "
        "MN1 is a diode-connected `nfet_01v8_lvt`, MN2 is eight units of MN1 with `res_xhigh_po` in its source, "
        "and a `pfet_01v8_lvt` mirror whose diode sits on MN2 closes the loop. The PMOS copy MP3 is two units of "
        f"the mirror's device, and its drain goes into a source held at {DIODE_V:g} V, about the voltage of the "
        "array's diode. S_I,ref is the noise density of the current into that source. The deck starts the core "
        f"with a .nodeset of both gates, has no cascode, start-up leg or CTAT branch, and runs at {VDD_V:g} V.",
        "",
        "The reference of `rampbias` is not built. Until it is, the sizer takes S_I,ref from this study as a "
        "named assumption, and the densities below are that assumption.",
        "",
        "The devices are long and run in weak to moderate inversion, with the PMOS devices at the lower gm/I_D, "
        "so that each carries less noise per ampere. The resistor's length sets 0.5 µA per branch at tt, 27 °C. "
        "The table below gives the sizes and the operating point at tt, 27 °C.",
        "",
        sizes,
        "",
        f"R1 reads {resistor['resistance_ohm'] / 1e3:.1f} kΩ at tt, 27 °C, its ends and body together, and drops "
        f"{1e3 * nominal['degeneration_v']:.1f} mV. MN2 then has {nominal['pmos_gate_v'] - nominal['degeneration_v']:.3f} V "
        "from drain to source.",
        "",
        "## 2. S_I,ref",
        "",
        f"The table below gives S_I,ref at four frequencies at every corner of the run at {short}{state}, with the "
        "core and copy currents at the same corner. The densities hold the thermal noise of the resistor's body, "
        "which ngspice leaves out (Design review of the architecture, section R17). The flicker corner is the "
        "frequency at which the flicker part of S_I,ref equals the rest. Every corner's spectrum, ten points a "
        "decade from 1 Hz to 100 MHz, is in `density.json`.",
        "",
        spectrum,
        "",
        "Note that ngspice drops the resistor's temperature coefficient (arorampbias architecture, section 2.1), "
        "so the PTAT core current rises by about a quarter at 125 °C and the copy carries more than 1 µA there. "
        "The densities are those of the simulated copy at its own current and are not scaled to 1 µA.",
        "",
        "## 3. Upstream share",
        "",
        "The share that S_I,ref puts on the ramp through the gate line (arorampbias architecture, section 3.5) "
        "is taken with the line fed through the distribution diode's 1/gm:",
        "",
        "    share² = (gm_sink/I·ΔV)² · ∫ S_I,ref/gm_d² · 1/(1 + (2πf·C/gm_d)²) df",
        "",
        f"with gm_d = {line['diode_gm_s'] * 1e6:g} µS, C = {line['cap_f'] * 1e12:g} pF (pole at "
        f"{pole_khz:.0f} kHz), gm_sink = {line['sink_gm_s'] * 1e6:g} µS, I = {line['sink_current_a'] * 1e6:g} µA "
        f"and ΔV = {line['span_v']:g} V, the ramp of {line['ramp_cap_f'] * 1e15:g} fF. The integral runs from "
        "1 Hz to 100 MHz on the spectrum read in log-log between its points. The table below gives the share "
        "at every corner of the same run, with the part that the flicker noise alone gives and the rest.",
        "",
        shares,
        "",
        f"The worst share is {figures[worst]['share_mv']:.3f} mV at {worst}, with no series resistor on the line. "
        "A series resistor R_s filters only the rest above the line's pole, not the flicker part (Design review "
        "of the architecture, section R19). The table below gives each device's part of S_I,ref at that corner, "
        "the eight units of MN2 and the two of MP3 taken together, and R1 with its body.",
        "",
        parts,
        "",
        "## 4. Hand check",
        "",
        "Two parts of every spectrum are checked against figures outside the noise analysis, and the study "
        f"stops if either is off by more than {100 * HAND_TOLERANCE:g} %. The resistor's thermal share at 1 Hz "
        "(its end resistors as ngspice gives them, with the body added) is compared with 4kT/R carried to the "
        "output by the loop. A noise current i_n across R moves each branch by i_n·g·R/(1 − gm2/gm1 + g·R), "
        "where g = gm2 + gmb2 of the eight MN2 units and gm1 is that of MN1, and the copy multiplies that by "
        "gm_MP3/gm_MP2. R is the probe's end and body resistance together, and every gm is ngspice's at the "
        "same operating point. The gds of the devices is left out of the hand figure. The copy's own share, "
        "which reaches the output without gain, is "
        "compared with the PMOS table's drain noise density (SFL at 1 kHz, STH at 10 MHz) at the copy's L, V_SD "
        "and V_SG, scaled from the table's 2 µm to its total width. The table below gives both for the same run.",
        "",
        hand,
        "",
        f"At tt, 27 °C the loop carries R1's noise current to the output with a gain of {resistor['gain']:.3f}, "
        f"and R1 is {resistor['resistance_ohm'] / 1e3:.1f} kΩ.",
        "",
        "## 5. Method",
        "",
        "Every figure of this report and of `density.json` comes from one command, run in the project's root:",
        "",
        f"    {COMMAND}",
        "",
        f"The run at {short}{state} took {seconds:.0f} s. It renders `decks/reference.sp.j2` at each of the six "
        f"corners into build/studies/reference_noise/, runs each deck through `arorampbias.ngspice.simulate` "
        f"({JOBS} runs at a time, one thread each) with {tools['ngspice']} on the kit's combined models "
        f"({kit_info['node']}, open_pdks {kit_info.get('open_pdks', 'unknown')}), and checks at .op that MN1 "
        f"runs within {100 * CORE_SLACK:g} % of 0.5 µA at tt, 27 °C, that every branch lies within "
        f"{CORE_RANGE[0]:g} to {CORE_RANGE[1]:g} times 0.5 µA at every corner, and that the copy carries twice "
        "MP2's current. The kit resistor's body noise is added by `arorampbias.post.resistors` from the end "
        "resistors' shares and one probe run at the same corner, as the noise bench's post-script adds it.",
        "",
        "## 6. Not covered",
        "",
        "The study does not cover the reference that will be built. Its core and copy are cascoded "
        "(arorampbias architecture, section 3.1), and it carries a CTAT branch, a start-up leg and the bias "
        "branches of the cascode lines, none of which is in the deck. The resistor's temperature coefficient "
        "of the kit's model card, −40 °C, the supply's noise, mismatch, layout parasitics, the distribution "
        "diode's own noise and the line's series resistor R_s with its own kT/C are left out as well. The share "
        "of section 3 uses the fixed gm_d, gm_sink and C given there at every corner.",
        "",
    ])


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="output current noise of a simple beta multiplier")
    parser.parse_args(argv)

    ngspice.kit_models()
    commit, clean = studies.git_state((DENSITY, REPORT))
    tools = {"ngspice": device_tables.ngspice_version(), "kit": device_tables.kit_record()}
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    table = gmid.load("pfet_01v8_lvt")

    # noise run and resistor probe of every corner
    started = time.monotonic()
    print(f"{len(density.CORNERS)} corners, {JOBS} at a time", flush=True)
    runs = ngspice.run_all({corner: (execute, (corner,)) for corner in density.CORNERS}, JOBS)
    seconds = time.monotonic() - started

    # figures and hand checks
    figures, checks = {}, {}
    for corner in density.CORNERS:
        run = runs[corner]
        figures[corner] = {
            "share_mv":   1e3 * upstream_share(run["freq"], run["density"]),
            "flicker_mv": 1e3 * upstream_share(run["freq"], run["flicker"]),
            "corner_hz":  flicker_corner(run["freq"], run["flicker"], run["density"]),
        }
        checks[corner] = {"resistor": resistor_check(corner, run), "copy": copy_check(corner, run, table)}
        check_hand(corner, checks[corner]["resistor"], checks[corner]["copy"])

    DENSITY.write_text(json.dumps(record(runs, figures, checks, commit, clean, tools), indent=1) + "\n")
    REPORT.write_text(report_text(runs, figures, checks, commit, clean, tools, seconds))
    density.load(DENSITY)

    for corner in density.CORNERS:
        print(f"  {corner}: core {runs[corner]['op']['core_mn1_ua']:.4f} uA, "
              f"share {figures[corner]['share_mv']:.3f} mV, resistor check {checks[corner]['resistor']['ratio']:.3f}")
    print(f"wrote {DENSITY.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ngspice.NgspiceError, gmid.TableError, density.DensityError,
            studies.StudyFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
