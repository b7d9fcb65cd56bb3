#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# resistors.py : kit poly resistors for the sink's degeneration
# ---------------------------------------------------------------------------

import argparse
import ast
import json
import math
import operator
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
from arorampbias import tables as device_tables                # noqa: E402
from arorampbias.post import resistors as bodies               # noqa: E402

BUILD   = ROOT / "build" / "studies" / "sink_topology" / "resistors"
DECKS   = STUDY / "decks"
REPORT  = STUDY / "resistors.md"
RECORD  = STUDY / "resistors.json"
COMMAND = ".venv/bin/python studies/sink_topology/resistors.py"
JOBS    = 3

# ---------------------------------------------------------------------------
# Operating point and runs
# ---------------------------------------------------------------------------

# One degenerated unit: 0.5 uA through 100 kOhm, 50 mV of headroom
TARGET_OHM = 100e3
UNIT_A     = 0.5e-6
DROP_V     = 0.05
RANGE_OHM  = (50e3, 100e3, 300e3)

# Library sections: the five process corners and the two resistor corners.
# hl and lh repeat the resistor files of hh and ll with other capacitors.
SECTIONS     = ("tt", "ss", "ff", "sf", "fs", "ll", "hh")
TEMPERATURES = kit.TEMPERATURES
NOMINAL      = ("tt", 27)
MISMATCH     = "tt_mm"

# Drawn lengths sit on the manufacturing grid
GRID_UM      = 0.005
FIT_SLACK    = 1e-3
TARGET_SLACK = 1e-3

# Drops of the voltage run, and the common mode of its last point
DROPS_V       = (0.01, 0.05, 0.2, 0.6, 1.2)
COMMON_MODE_V = 1.15

# Noise run
NOISE_TEMP    = 125
PER_DECADE    = 1
NOISE_BAND_HZ = (1.0, 1e8)
CURRENT_SLACK = 1e-3
NOISE_SLACK   = 0.02

# Mismatch run: pairs at a fixed seed, and the band within which it must
# confirm the card's formula, four sampling errors of a sigma of 200 pairs
PAIRS         = 200
SEED          = 17
CONFIRM_SLACK = 4 / math.sqrt(2 * (PAIRS - 1))

# Sink unit whose channel the resistor degenerates: the sized unit's length
# and the sink's drain voltage and gm/ID at 125 C
MOS = {"device": "nfet_01v8_lvt", "L": 16.5, "VDS": 0.2, "GM_ID": 8.0, "corner": "tt", "temp": NOISE_TEMP}

# Pelgrom sigma of an output pair, two units a branch, to which the units
# are sized at -40 C
PAIR_BUDGET    = 0.0115
BRANCH_UNITS   = 2

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Per device: the width (None for the narrowest that the DRC allows), the
# Magic layer that sets that width, the generator that draws it, the three
# lengths of the length fit, whether the subcircuit has a substrate pin, the
# inner nodes across its body, its card sheet resistance parameter and its
# mismatch terms as (part, coefficient, size), size in drawn um or um^2.
DEVICES = {
    "xhigh_po": {
        "width_um":  0.35,
        "layer":     "uhrpoly",
        "generator": "sky130_fd_pr__res_xhigh_po_0p35",
        "lengths":   (10.0, 15.0, 20.0),
        "substrate": True,
        "body":      ("t1", "t2"),
        "sheet":     "sw_sky130_fd_pr__res_xhigh_po_rs",
        "terms":     (("body", "sw_mm_sky130_fd_pr__res_xhigh_po", "w*l*mult"),
                      ("ends", "sw_mm_sky130_fd_pr__res_generic_po_head", "w*mult")),
    },
    "high_po": {
        "width_um":  0.35,
        "layer":     "xhrpoly",
        "generator": "sky130_fd_pr__res_high_po_0p35",
        "lengths":   (80.0, 100.0, 120.0),
        "substrate": True,
        "body":      ("rb", None),
        "sheet":     "sw_sky130_fd_pr__res_high_po_rs",
        "terms":     (("body", "sw_mm_sky130_fd_pr__res_high_po", "w*l*mult"),
                      ("ends", "sw_mm_sky130_fd_pr__res_generic_po_head", "w*mult")),
    },
    "generic_po": {
        "width_um":  None,
        "layer":     "mrp1",
        "generator": "sky130_fd_pr__res_generic_po",
        "lengths":   (400.0, 550.0, 700.0),
        "substrate": False,
        "body":      None,
        "sheet":     "sw_rp1",
        "terms":     (("whole", "sw_mm_sky130_fd_pr__res_generic_po", "w*l*mult"),),
    },
}
NAMES = tuple(DEVICES)


class StudyError(RuntimeError):
    """A kit file, run or figure that the study cannot use."""


def subckt(name):
    return kit.model(f"res_{name}")


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix; anything else is refused."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise StudyError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise StudyError(f"{text!r} is not a finite number")
    return value


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Arithmetic of a card expression on known parameters; a name or operation not known stops it."""
    text = expression.strip().strip("{}'\"").replace("**", "^").replace("^", "**")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise StudyError(f"card expression {expression!r} is not arithmetic") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise StudyError(f"card expression {expression!r}: parameter {node.id} is not known")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise StudyError(f"card expression {expression!r}: {type(node).__name__} is not arithmetic")

    try:
        value = walk(tree)
        if math.isfinite(value):
            return value
    except (ZeroDivisionError, OverflowError):
        pass
    raise StudyError(f"card expression {expression!r} has no finite value")


def join_cards(text):
    """SPICE cards of a file's text: continuations joined, comment lines and inline comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise StudyError("a continuation line opens the file")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subckt_cards(text, name):
    """The cards of one subcircuit, its .subckt card first."""
    found, inside = [], False
    for card in join_cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            found.append(card)
            if words[0].lower() == ".ends":
                return found
    raise StudyError(f"subcircuit {name} not found in the card file" if not inside else
                     f"subcircuit {name} has no .ends")


def compact(text):
    return re.sub(r"\s+", "", text)


def global_parameters(text):
    """Numeric .param values of a card file outside its subcircuits."""
    values, depth = {}, 0
    for card in join_cards(text):
        word = card.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}=]+)(?=\s+\w+\s*=|\s*$)", card[len(".param"):]):
                try:
                    values[name] = spice_number(value)
                except StudyError:
                    continue
    return values


def corner_parameter(text, name):
    """A corner parameter {NOMINAL+corner_factor*DELTA} at corner_factor = 1."""
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                      rf"([-+0-9.eE]+)\s*\}}", text, re.MULTILINE)
    if not match:
        raise StudyError(f"parameter {name} is not of the form {{nominal+corner_factor*delta}}")
    return float(match.group(1)) + float(match.group(2))


def library_sections(text):
    """Every .lib section of the library: its parameter values and included files."""
    sections, current = {}, None
    for card in join_cards(text):
        words = card.split()
        word = words[0].lower()
        if word == ".lib" and len(words) == 2:
            current = words[1]
            sections[current] = {"parameters": {}, "includes": []}
        elif word == ".endl":
            current = None
        elif current and word == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card[len(".param"):]):
                sections[current]["parameters"][name] = spice_number(value)
        elif current and word == ".include":
            sections[current]["includes"].append(words[1].strip("'\""))
    return sections


def section_files(sections, name):
    """The FET and resistor parameter files of a library section."""
    if name not in sections:
        raise StudyError(f"the kit's library has no section {name}")
    includes = sections[name]["includes"]
    fet = [Path(path).name for path in includes if Path(path).name.startswith("parameters_fet_")]
    res = [Path(path).name for path in includes if Path(path).name.startswith("parameters_res_")]
    if len(fet) != 1 or len(res) != 1:
        raise StudyError(f"library section {name} includes {len(fet)} FET and {len(res)} resistor parameter files, "
                         "not one of each")
    if sections[name]["parameters"].get("corner_factor") != 1:
        raise StudyError(f"library section {name} does not set corner_factor = 1")
    return fet[0], res[0]


class Kit:
    """The kit files that the study reads, with the values it takes from them."""

    def __init__(self):
        self.models  = ngspice.kit_models()
        self.library = self.models / "sky130.lib.spice"
        self.cards   = self.models / "continuous" / "models_resistors.spice"
        self.globals = self.models / "continuous" / "models_global.spice"
        self.tech    = self.models.parent / "magic" / f"{kit.NODE}.tech"
        self.tcl     = self.models.parent / "magic" / f"{kit.NODE}.tcl"
        for path in (self.cards, self.globals, self.tech, self.tcl):
            if not path.is_file():
                raise StudyError(f"{path} is missing")
        self.sections   = library_sections(self.library.read_text())
        self.card_text  = self.cards.read_text()
        self.parameters = global_parameters(self.card_text)
        self.parameters.update(global_parameters(self.globals.read_text()))

    def text(self, name):
        return (self.models / "continuous" / name).read_text()

    def files(self, section):
        return section_files(self.sections, section)

    def sheet(self, name, section="tt"):
        """Card sheet resistance of a device in a section, in ohm per square."""
        return corner_parameter(self.text(self.files(section)[1]), DEVICES[name]["sheet"])

    def polycd(self, section):
        """The poly CD offset sw_polycd of a section's FET file, in m."""
        return corner_parameter(self.text(self.files(section)[0]), "sw_polycd")

    def mismatch_factor(self):
        value = self.sections.get(MISMATCH, {}).get("parameters", {}).get("mismatch_factor")
        if value is None:
            raise StudyError(f"library section {MISMATCH} sets no mismatch_factor")
        if self.sections[MISMATCH]["parameters"].get("MC_MM_SWITCH") != 1:
            raise StudyError(f"library section {MISMATCH} does not switch mismatch on")
        return value


# ---------------------------------------------------------------------------
# Card figures
# ---------------------------------------------------------------------------

def mismatch_terms(card_text, parameters, name):
    """(part, coefficient name, value, size expression) of each mismatch term, once the card holds it."""
    cards = compact(" ".join(subckt_cards(card_text, subckt(name)))).lower()
    found = []
    for part, coefficient, size in DEVICES[name]["terms"]:
        term = compact(f"(1+{coefficient}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt({size}))").lower()
        if term not in cards:
            raise StudyError(f"the card of {subckt(name)} holds no mismatch term {term}, so the formula does not apply")
        if coefficient not in parameters:
            raise StudyError(f"the kit gives no value of {coefficient}")
        found.append((part, coefficient, parameters[coefficient], size))
    return found


def term_size(size, w_um, l_um, mult=1.0):
    return evaluate(size, {"w": w_um, "l": l_um, "mult": mult})


def single_sigma(terms, mismatch_factor):
    """Relative sigma of one resistor from (share of R, coefficient, size) terms, each drawn apart."""
    total = 0.0
    for share, coefficient, size in terms:
        if not (0 < share <= 1) or coefficient < 0 or size <= 0:
            raise StudyError(f"mismatch term (share {share}, coefficient {coefficient}, size {size}) is not usable")
        total += (share * coefficient * mismatch_factor / math.sqrt(size)) ** 2
    if total == 0:
        raise StudyError("no mismatch term")
    return math.sqrt(total)


def pair_sigma(terms, mismatch_factor):
    """Relative sigma of the difference of a pair: sqrt(2) times one resistor's."""
    return math.sqrt(2) * single_sigma(terms, mismatch_factor)


def xhigh_body_coefficients(card_text, sheet_ohm):
    """tc1, tc2 and tnom that the res_xhigh_po card gives its body."""
    cards = " ".join(subckt_cards(card_text, subckt("xhigh_po")))
    match = re.search(r"\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\})\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)", cards)
    if not match:
        raise StudyError(f"the card of {subckt('xhigh_po')} gives no body model resbody with tc1, tc2 and tnom")
    names = {DEVICES["xhigh_po"]["sheet"]: sheet_ohm}
    return evaluate(match.group(1), names), spice_number(match.group(2)), spice_number(match.group(3))


def body_coefficients(card_text, parameters, name, sheet_ohm):
    """The card's first and second temperature coefficients of a body, and its tnom or None."""
    if name == "xhigh_po":
        return xhigh_body_coefficients(card_text, sheet_ohm)
    cards = " ".join(subckt_cards(card_text, subckt(name)))
    if name == "high_po":
        match = re.search(r"\.model\s+rbody_model\s+r\b.*?tc1\s*=\s*(\{[^}]*\})\s+tc2\s*=\s*(\{[^}]*\})\s+"
                          r"tnom\s*=\s*(\S+)", cards)
        if not match:
            raise StudyError(f"the card of {subckt(name)} gives rbody_model no tc1, tc2 and tnom")
        return evaluate(match.group(1), parameters), evaluate(match.group(2), parameters), spice_number(match.group(3))
    match = re.search(r"tc1\s*=\s*(\{[^}]*\})\s+tc2\s*=\s*(\{[^}]*\})", cards)
    if not match:
        raise StudyError(f"the card of {subckt(name)} gives no tc1 and tc2")
    return evaluate(match.group(1), parameters), evaluate(match.group(2), parameters), None


def noise_parameters(card_text, name):
    """Noise parameters of a card, as (active, commented) lists of the lines that name one."""
    pattern = re.compile(r"\b(kf|af|ef|noisy|isnoisy|noise)\s*=", re.IGNORECASE)
    text, inside, active, commented = card_text.splitlines(), False, [], []
    for line in text:
        stripped = line.strip()
        if re.match(rf"\.subckt\s+{re.escape(subckt(name))}\b", stripped):
            inside = True
        if not inside:
            continue
        if pattern.search(stripped):
            (commented if stripped.startswith("*") else active).append(stripped)
        if re.match(rf"\.ends\s+{re.escape(subckt(name))}\b", stripped):
            return active, commented
    raise StudyError(f"subcircuit {subckt(name)} not found in the card file")


# ---------------------------------------------------------------------------
# Drawn geometry
# ---------------------------------------------------------------------------

def drc_width(tech_text, layer):
    """The minimum width of a Magic layer in um, and the rule's name."""
    match = re.search(rf"^\s*width\s+{re.escape(layer)}\s+(\d+)\s+\"[^\"]*\(([^)]+)\)\"", tech_text, re.MULTILINE)
    if not match:
        raise StudyError(f"the Magic tech file gives no width rule of {layer}")
    return int(match.group(1)) / 1000, match.group(2)


def head_rule(tech_text):
    """The distance by which a precision resistor's contact extends its body, in um."""
    match = re.search(r"^\s*extend\s+xpc/a\s+xhrpoly,uhrpoly\s+(\d+)", tech_text, re.MULTILINE)
    if not match:
        raise StudyError("the Magic tech file gives no contact extension of the precision resistors")
    return int(match.group(1)) / 1000


def generator_geometry(tcl_text, generator):
    """End, length and spacing values of the kit's Magic generator of a resistor, in um.

    Tcl keeps the last definition of a proc and the last value of a key, so
    both are taken last here.
    """
    starts = [match.end() for match in re.finditer(rf"^proc sky130::{re.escape(generator)}_draw \{{", tcl_text,
                                                   re.MULTILINE)]
    if not starts:
        raise StudyError(f"the Magic generator has no proc {generator}_draw")
    end = tcl_text.find("\nproc ", starts[-1])
    body = tcl_text[starts[-1]:end if end > 0 else None]
    ruleset = dict(re.findall(r"dict set ruleset\s+(\w+)\s+([-0-9.]+)", tcl_text))

    def value(key, default=None):
        found = re.findall(rf"^\s*{key}\s+(\S+)\s*\\?$", body, re.MULTILINE)
        if not found:
            if default is None:
                raise StudyError(f"the Magic generator {generator} sets no {key}")
            return float(ruleset[default]) if isinstance(default, str) else default
        token = found[-1]
        if token.startswith("$"):
            if token[1:] not in ruleset:
                raise StudyError(f"the Magic generator {generator}: {key} is {token}, which the ruleset does not hold")
            token = ruleset[token[1:]]
        return float(token)

    return {"res_to_endcont": value("res_to_endcont"),
            "end_contact_size": value("end_contact_size", "contact_size"),
            "end_surround": value("end_surround"),
            "l_delta": value("l_delta", 0.0),
            "res_spacing": value("res_spacing")}


def drawn(geometry, w_um, l_um):
    """Head, strip length and footprint in a row of like resistors, from the generator's values."""
    head = geometry["res_to_endcont"] + geometry["end_contact_size"] / 2 + geometry["end_surround"]
    strip = l_um + 2 * geometry["l_delta"] + 2 * head
    return {"head_um": head, "strip_um": strip, "pitch_um": w_um + geometry["res_spacing"],
            "body_um2": w_um * l_um, "footprint_um2": (w_um + geometry["res_spacing"]) * strip}


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def fit_length(lengths, ohms, target=TARGET_OHM, grid=GRID_UM):
    """Length on the grid for the target from a straight line through (length, ohm), checked on every point."""
    lengths, ohms = np.asarray(lengths, float), np.asarray(ohms, float)
    if lengths.size < 3 or lengths.size != ohms.size:
        raise StudyError("a length fit needs three or more lengths, each with its resistance")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0) or np.any(np.diff(lengths) <= 0):
        raise StudyError("a length fit needs rising lengths and positive, finite resistances")
    slope, intercept = np.polyfit(lengths, ohms, 1)
    if slope <= 0:
        raise StudyError("the resistance does not rise with length")
    worst = float(np.max(np.abs((slope * lengths + intercept) / ohms - 1)))
    if worst > FIT_SLACK:
        raise StudyError(f"the resistance is not straight in length: a point lies {100 * worst:.3f} % off the line")
    length = round((target - intercept) / slope / grid) * grid
    return {"l_um": round(length, 6), "ohm_per_um": float(slope), "intercept_ohm": float(intercept),
            "fit_error": worst}


def temperature_fit(ohms, temps=TEMPERATURES, reference=27):
    """tc1 and tc2 about the reference temperature through three resistances."""
    temps = list(temps)
    if len(temps) != 3 or reference not in temps or len(ohms) != 3:
        raise StudyError("a temperature fit takes three temperatures, one of them the reference")
    base = ohms[temps.index(reference)]
    rows = [(t - reference, (t - reference) ** 2) for t in temps if t != reference]
    values = [ohm / base - 1 for t, ohm in zip(temps, ohms) if t != reference]
    tc1, tc2 = np.linalg.solve(np.array(rows, float), np.array(values, float))
    return float(tc1), float(tc2)


def card_law(tc1, tc2, tnom, temp):
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)


def prepare(name):
    return studies.run_folder(BUILD / name)


def item(label, name, w_um, l_um, high_v=DROP_V, low_v=0.0):
    """One resistor of a resistance deck, with the expression of its body's drop."""
    device, x = DEVICES[name], f"x{label}"
    body = None
    if device["body"]:
        top, bottom = device["body"]
        body = f"v({x}.{top}) - " + (f"v({x}.{bottom})" if bottom else f"v(low_{label})")
    return {"name": label, "device": name, "subckt": subckt(name), "w": w_um, "l": l_um,
            "substrate": device["substrate"], "body": body, "high_v": high_v, "low_v": low_v}


def run_resistance(run, section, temp, items, title):
    """Resistance of every item, with its body and ends where the card splits them."""
    folder = prepare(run)
    deck = folder / "run.sp"
    deck.write_text(TEMPLATES.get_template("resistance.sp.j2").render(
        title=title, library=ngspice.kit_models() / "sky130.lib.spice", section=section, temp=temp, items=items))
    log = ngspice.simulate(deck.name, folder, run, log_name="run.log")
    names = [f"ohm_{entry['name']}" for entry in items] + [f"body_{entry['name']}" for entry in items if entry["body"]]
    figures = ngspice.read_figures(log, names, f"{run} (see {folder / 'run.log'})")
    result = {}
    for entry in items:
        ohm = figures[f"ohm_{entry['name']}"]
        if ohm <= 0:
            raise StudyError(f"{run}: {entry['name']} reads {ohm:g} ohm")
        found = {"ohm": ohm}
        if entry["body"]:
            body = figures[f"body_{entry['name']}"]
            if not 0 < body < ohm:
                raise StudyError(f"{run}: the body of {entry['name']} reads {body:g} of {ohm:g} ohm")
            found.update(body_ohm=body, ends_ohm=ohm - body)
        result[entry["name"]] = found
    return result


def run_lengths(widths):
    items = [item(f"{name}_{k}", name, widths[name], length)
             for name in NAMES for k, length in enumerate(DEVICES[name]["lengths"])]
    return run_resistance("lengths", *NOMINAL, items, "resistors : resistance against length at tt, 27 C")


def run_corner(section, temp, sizes):
    items = [item(name, name, *sizes[name]) for name in NAMES]
    return run_resistance(f"corner_{kit.corner_name(section, temp)}", section, temp, items,
                          f"resistors : 100 kOhm resistors at {section}, {temp} C")


def voltage_label(name, k):
    return f"{name}_v{k}"


def run_voltage(sizes):
    items = []
    for name in NAMES:
        items += [item(voltage_label(name, k), name, *sizes[name], high_v=drop) for k, drop in enumerate(DROPS_V)]
        items.append(item(voltage_label(name, len(DROPS_V)), name, *sizes[name],
                          high_v=COMMON_MODE_V + DROP_V, low_v=COMMON_MODE_V))
    return run_resistance("voltage", *NOMINAL, items, "resistors : resistance against drop and common mode at tt, 27 C")


def read_raw(path, where):
    """Traces of an ngspice raw file by lower-case name, each real and finite."""
    try:
        plot, waves = studies.read_raw(path)
    except studies.StudyFileError as error:
        raise StudyError(f"{where}: {error}") from None
    return plot, {name.lower(): wave for name, wave in waves.items()}


def run_mismatch(sizes):
    """Relative difference of every pair of each device at the mismatch section, 27 C."""
    folder = prepare("mismatch")
    items = [{"name": f"{name}_{k}", "subckt": subckt(name), "w": sizes[name][0], "l": sizes[name][1],
              "substrate": DEVICES[name]["substrate"]} for name in NAMES for k in range(2 * PAIRS)]
    deck = folder / "run.sp"
    deck.write_text(TEMPLATES.get_template("mismatch.sp.j2").render(
        title=f"resistors : {PAIRS} mismatch pairs of each resistor at {MISMATCH}, 27 C, seed {SEED}",
        library=ngspice.kit_models() / "sky130.lib.spice", section=MISMATCH, temp=27, seed=SEED,
        current_a=UNIT_A, items=items))
    ngspice.simulate(deck.name, folder, "mismatch", log_name="run.log")
    _, waves = read_raw(folder / "mismatch.raw", "mismatch")
    result = {}
    for name in NAMES:
        ohms = []
        for k in range(2 * PAIRS):
            trace = f"v(n_{name}_{k})"
            if trace not in waves:
                raise StudyError(f"mismatch: {folder / 'mismatch.raw'} holds no trace {trace}")
            ohms.append(float(waves[trace][0]) / UNIT_A)
        result[name] = pair_statistics(ohms)
    return result


def pair_statistics(ohms):
    """Sigma of (R_a - R_b)/mean over consecutive pairs, and the mean resistance."""
    ohms = np.asarray(ohms, float)
    if ohms.size < 4 or ohms.size % 2 or not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise StudyError("pair statistics need an even count of at least four positive resistances")
    a, b = ohms[0::2], ohms[1::2]
    difference = (a - b) / ((a + b) / 2)
    sigma = float(np.std(difference, ddof=1))
    if sigma == 0:
        raise StudyError("every pair is equal, so no mismatch was drawn")
    return {"pairs": int(a.size), "sigma": sigma, "mean_ohm": float(np.mean(ohms))}


NOISE_PLOT  = "Noise Spectral Density Curves"
NOISE_TRACE = "onoise_spectrum"


def read_spectrum(path, where):
    """Frequencies, the output density in A^2/Hz and every share in A/sqrt(Hz) of a noise raw file."""
    plot, waves = read_raw(path, where)
    if plot != NOISE_PLOT or "frequency" not in waves or NOISE_TRACE not in waves:
        raise StudyError(f"{where}: {path} is not a noise plot with {NOISE_TRACE}")
    freq = waves.pop("frequency")
    total = waves.pop(NOISE_TRACE)
    points = round(PER_DECADE * math.log10(NOISE_BAND_HZ[1] / NOISE_BAND_HZ[0])) + 1
    if freq.size != points or abs(freq[0] / NOISE_BAND_HZ[0] - 1) > 1e-6 or abs(freq[-1] / NOISE_BAND_HZ[1] - 1) > 1e-6:
        raise StudyError(f"{where}: {path} does not span {NOISE_BAND_HZ[0]:g} Hz to {NOISE_BAND_HZ[1]:g} Hz")
    if np.any(total <= 0):
        raise StudyError(f"{where}: a noise density is zero or negative")
    return freq, total**2, {name: wave for name, wave in waves.items() if name.startswith("onoise")}


def run_noise(name, size, ohm_hot):
    """Current noise of one resistor carrying the unit's current at tt, 125 C, with its body's noise added."""
    run = f"noise_{name}"
    folder = prepare(run)
    deck = folder / "run.sp"
    drop_v = UNIT_A * ohm_hot
    deck.write_text(TEMPLATES.get_template("noise.sp.j2").render(
        title=f"resistors : current noise of {subckt(name)} at tt, {NOISE_TEMP} C",
        library=ngspice.kit_models() / "sky130.lib.spice", section="tt", temp=NOISE_TEMP, drop_v=drop_v,
        subckt=subckt(name), substrate=DEVICES[name]["substrate"], w=size[0], l=size[1], per_decade=PER_DECADE,
        start_hz=f"{NOISE_BAND_HZ[0]:g}", stop_hz=f"{NOISE_BAND_HZ[1]:g}"))
    log = ngspice.simulate(deck.name, folder, run, log_name="run.log")
    current = ngspice.read_figures(log, ["current_a"], f"{run} (see {folder / 'run.log'})")["current_a"]
    if abs(current / UNIT_A - 1) > CURRENT_SLACK:
        raise StudyError(f"{run}: the resistor carries {current:.6g} A, not {UNIT_A:g} A")

    freq, simulated, shares = read_spectrum(folder / "noise_spectrum.raw", run)
    try:
        found, values, added = bodies.correction(folder, deck, shares)
    except bodies.ResistorError as error:
        raise StudyError(f"{run}: {error}") from None
    if len(found) != 1:
        raise StudyError(f"{run}: the deck's one kit resistor was not found")
    added = np.zeros_like(simulated) if added is None else added
    flicker = sum((share**2 for key, share in shares.items() if key.endswith("_1overf")), np.zeros_like(simulated))
    corrected = simulated + added
    spread = float(np.max(corrected) / np.min(corrected) - 1)
    hand = 4 * kit.BOLTZMANN * kit.kelvin(NOISE_TEMP) * current / drop_v
    return {"drop_v": drop_v, "current_a": current, "ohm": drop_v / current,
            "simulated_a2_per_hz": float(np.mean(simulated)), "corrected_a2_per_hz": float(np.mean(corrected)),
            "hand_a2_per_hz": hand, "ratio": float(np.mean(corrected)) / hand,
            "simulated_ratio": float(np.mean(simulated)) / hand, "flicker_max_a2_per_hz": float(np.max(flicker)),
            "white_spread": spread, "frequencies_hz": [float(f) for f in freq],
            "probe_ohm": {path: {"ends": ends, "body": body} for path, (ends, body) in values.items()}}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def mos_reference():
    """The sink unit's drain noise at the unit's current, and its V_dsat, from the device table."""
    table = gmid.load(MOS["device"])
    query = {key: MOS[key] for key in ("L", "VDS", "GM_ID", "corner", "temp")}
    sth_w, id_w = table.lookup("STH_W", **query), table.lookup("ID_W", **query)
    vdsat = table.lookup("VDSAT", **query)
    density = sth_w * UNIT_A / id_w
    return {"density_a2_per_hz": density, "vdsat_v": vdsat, "gamma": table.lookup("GAMMA", **query),
            "number": density * vdsat / (4 * kit.BOLTZMANN * kit.kelvin(MOS["temp"]) * UNIT_A)}


def noise_number(density, headroom_v, temp=NOISE_TEMP, current=UNIT_A):
    """S_I times the headroom over 4kT I: 1 for a resistor, and more for a channel with excess noise."""
    return density * headroom_v / (4 * kit.BOLTZMANN * kit.kelvin(temp) * current)


def figures(kit_files, widths, lengths, corners, voltage, mismatch, noise):
    """Every figure of the report from the runs and the kit's files."""
    factor = kit_files.mismatch_factor()
    tech, tcl = kit_files.tech.read_text(), kit_files.tcl.read_text()
    mos = mos_reference()
    result = {}
    for name in NAMES:
        w, fit = widths[name], lengths[name]
        l = fit["l_um"]
        nominal = corners[NOMINAL][name]
        sheet = kit_files.sheet(name)
        entry = {"subckt": subckt(name), "w_um": w, "l_um": l, "squares": l / w, "fit": fit,
                 "card_sheet_ohm": sheet,
                 "card_sheet_low_high_ohm": [kit_files.sheet(name, "ll"), kit_files.sheet(name, "hh")],
                 "drawn_sheet_ohm": fit["ohm_per_um"] * w, "nominal": nominal}

        # spread over sections and temperatures
        table = {f"{section}_{temp}": corners[(section, temp)][name]["ohm"] for section in SECTIONS
                 for temp in TEMPERATURES}
        values = np.array(list(table.values()))
        at_27 = np.array([corners[(section, 27)][name]["ohm"] for section in SECTIONS])
        entry["corners_ohm"] = table
        entry["spread_27"] = [float(at_27.min() / nominal["ohm"] - 1), float(at_27.max() / nominal["ohm"] - 1)]
        entry["spread_all"] = [float(values.min() / nominal["ohm"] - 1), float(values.max() / nominal["ohm"] - 1)]

        # temperature
        ohms = [corners[("tt", temp)][name]["ohm"] for temp in TEMPERATURES]
        tc1, tc2 = temperature_fit(ohms)
        entry["simulated_tc"] = {"tc1": tc1, "tc2": tc2,
                                 "ratio_m40": ohms[0] / ohms[1], "ratio_125": ohms[2] / ohms[1]}
        card_tc1, card_tc2, tnom = body_coefficients(kit_files.card_text, kit_files.parameters, name, sheet)
        entry["card_body_tc"] = {"tc1": card_tc1, "tc2": card_tc2, "tnom": tnom}
        if name == "xhigh_po":
            body = [corners[("tt", temp)][name]["body_ohm"] for temp in TEMPERATURES]
            ends = [corners[("tt", temp)][name]["ends_ohm"] for temp in TEMPERATURES]
            entry["simulated_body_change"] = float(max(abs(b / body[1] - 1) for b in body))
            card = [body[1] * card_law(card_tc1, card_tc2, tnom, temp) / card_law(card_tc1, card_tc2, tnom, 27) + end
                    for temp, end in zip(TEMPERATURES, ends)]
            tc1, tc2 = temperature_fit(card)
            entry["card_tc"] = {"tc1": tc1, "tc2": tc2, "ratio_m40": card[0] / card[1], "ratio_125": card[2] / card[1],
                                "body_tc1_ll": body_coefficients(kit_files.card_text, kit_files.parameters, name,
                                                                 kit_files.sheet(name, "ll"))[0],
                                "body_tc1_hh": body_coefficients(kit_files.card_text, kit_files.parameters, name,
                                                                 kit_files.sheet(name, "hh"))[0]}
            applied = []
            for section in SECTIONS:
                law = body_coefficients(kit_files.card_text, kit_files.parameters, name, kit_files.sheet(name, section))
                base = corners[(section, 27)][name]["body_ohm"]
                applied += [base * card_law(*law, temp) / card_law(*law, 27)
                            + corners[(section, temp)][name]["ends_ohm"] for temp in TEMPERATURES]
            entry["card_spread_all"] = [float(min(applied) / nominal["ohm"] - 1),
                                        float(max(applied) / nominal["ohm"] - 1)]

        # voltage
        base = voltage[voltage_label(name, next(k for k, drop in enumerate(DROPS_V)
                                                if math.isclose(drop, DROP_V)))]["ohm"]
        entry["voltage_ppm"] = {f"{drop:g}": 1e6 * (voltage[voltage_label(name, k)]["ohm"] / base - 1)
                                for k, drop in enumerate(DROPS_V)}
        entry["common_mode_ppm"] = 1e6 * (voltage[voltage_label(name, len(DROPS_V))]["ohm"] / base - 1)

        # matching
        terms = mismatch_terms(kit_files.card_text, kit_files.parameters, name)
        shares = {"whole": 1.0}
        if "body_ohm" in nominal:
            shares = {"body": nominal["body_ohm"] / nominal["ohm"], "ends": nominal["ends_ohm"] / nominal["ohm"]}
        formula = [(shares[part], value, term_size(size, w, l)) for part, _, value, size in terms]
        entry["matching"] = {
            "terms": [{"part": part, "coefficient": coefficient, "value": value, "size": size,
                       "share": shares[part], "size_value": term_size(size, w, l)}
                      for part, coefficient, value, size in terms],
            "mismatch_factor": factor,
            "single_sigma": single_sigma(formula, factor),
            "pair_sigma": pair_sigma(formula, factor),
            "monte_carlo": mismatch[name],
        }
        entry["matching"]["confirmed_ratio"] = mismatch[name]["sigma"] / entry["matching"]["pair_sigma"]
        if abs(entry["matching"]["confirmed_ratio"] - 1) > CONFIRM_SLACK:
            raise StudyError(f"{name}: {PAIRS} pairs give a sigma of {100 * mismatch[name]['sigma']:.3f} % against "
                             f"{100 * entry['matching']['pair_sigma']:.3f} % from the card's coefficients")
        loss = MOS["GM_ID"] * DROP_V / (1 + MOS["GM_ID"] * DROP_V)
        resistor_share = entry["matching"]["pair_sigma"] * loss / math.sqrt(BRANCH_UNITS)
        channel_share = PAIR_BUDGET / (1 + MOS["GM_ID"] * DROP_V)
        entry["matching"]["output_pair"] = {"resistor": resistor_share, "channel": channel_share,
                                            "total": math.hypot(resistor_share, channel_share)}
        body_term = next(value for part, _, value, _ in terms if part in ("body", "whole"))
        entry["matching"]["area_for_1pct_um2"] = 2 * (body_term * factor / 0.01) ** 2

        # area
        geometry = generator_geometry(tcl, DEVICES[name]["generator"])
        entry["geometry"] = {**geometry, **drawn(geometry, w, l)}

        # range of the candidate degeneration, from the length fit
        entry["range"] = {}
        ends = nominal.get("ends_ohm", 0.0)
        for ohm in RANGE_OHM:
            length = (ohm - fit["intercept_ohm"]) / fit["ohm_per_um"]
            parts = {"whole": 1.0, "body": 1 - ends / ohm, "ends": ends / ohm}
            scaled = [(parts[part], value, term_size(size, w, length)) for part, _, value, size in terms]
            entry["range"][f"{ohm:g}"] = {"l_um": length, "pair_sigma": pair_sigma(scaled, factor),
                                          "footprint_um2": drawn(geometry, w, length)["footprint_um2"]}

        # noise
        entry["noise"] = dict(noise[name])
        entry["noise"]["density_at_drop"] = noise[name]["corrected_a2_per_hz"] * noise[name]["ohm"] / TARGET_OHM
        entry["noise"]["number"] = noise_number(entry["noise"]["density_at_drop"], DROP_V)
        active, commented = noise_parameters(kit_files.card_text, name)
        entry["noise"]["card_noise_lines"] = active
        entry["noise"]["card_commented_noise_lines"] = commented
        result[name] = entry
    result["mos"] = mos
    result["drc"] = {name: dict(zip(("width_um", "rule"), drc_width(tech, DEVICES[name]["layer"]))) for name in NAMES}
    result["head_rule_um"] = head_rule(tech)
    return result


# ---------------------------------------------------------------------------
# Checks of the recommendation
# ---------------------------------------------------------------------------

def check_premises(found):
    """The facts that the report's recommendation rests on, each checked against this run."""
    pair = {name: found[name]["matching"]["pair_sigma"] for name in NAMES}
    area = {name: found[name]["geometry"]["footprint_um2"] for name in NAMES}
    output = found["xhigh_po"]["matching"]["output_pair"]
    premises = {
        "res_high_po matches best at 100 kOhm": pair["high_po"] < min(pair["generic_po"], pair["xhigh_po"]),
        "res_high_po is smaller than res_generic_po": area["high_po"] < area["generic_po"],
        "res_xhigh_po is the smallest": area["xhigh_po"] < area["high_po"],
        "ngspice holds the body of res_xhigh_po constant": found["xhigh_po"]["simulated_body_change"] < 1e-4,
        "ngspice gives res_high_po a positive coefficient": found["high_po"]["simulated_tc"]["tc1"] > 0,
        "every resistor reads 4kT/R after the correction":
            all(abs(found[name]["noise"]["ratio"] - 1) < NOISE_SLACK for name in NAMES),
        "ngspice alone misses the noise of res_xhigh_po": found["xhigh_po"]["noise"]["simulated_ratio"] < 0.5,
        "ngspice counts the noise of res_high_po": abs(found["high_po"]["noise"]["simulated_ratio"] - 1) < NOISE_SLACK,
        "the channel is noisier per volt": found["mos"]["number"] > 2,
        "ngspice reports no flicker noise of any resistor":
            all(found[name]["noise"]["flicker_max_a2_per_hz"] == 0 for name in NAMES),
        "the generator's end of a precision resistor is the Magic rule":
            all(abs(found[name]["geometry"]["head_um"] - found["head_rule_um"]) < 1e-9
                for name in ("xhigh_po", "high_po")),
        "matching res_high_po takes more res_xhigh_po body than the res_high_po footprint":
            2 * (found["xhigh_po"]["matching"]["terms"][0]["value"] / pair["high_po"]) ** 2 > area["high_po"],
        "res_xhigh_po gives back most of the channel's share that the degeneration saves":
            output["total"] - output["channel"] > (PAIR_BUDGET - output["channel"]) / 2,
        "res_high_po spreads less than the card of res_xhigh_po states":
            max(map(abs, found["high_po"]["spread_all"])) < max(map(abs, found["xhigh_po"]["card_spread_all"])),
        "res_high_po moves less with temperature than the card of res_xhigh_po states":
            abs(found["high_po"]["simulated_tc"]["tc1"]) < abs(found["xhigh_po"]["card_tc"]["tc1"]) / 2,
    }
    failed = [text for text, held in premises.items() if not held]
    if failed:
        raise StudyError("the report's recommendation no longer holds: " + "; ".join(failed))


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def record(found, corners, kit_files, widths, commit, clean, tools, seconds):
    return studies.rounded({
        "generated":   f"by studies/sink_topology/resistors.py from its runs; do not edit, rerun `{COMMAND}`",
        "command":     COMMAND,
        "commit":      commit,
        "tree_clean":  clean,
        "seconds":     seconds,
        "tools":       tools,
        "operating_point": {"target_ohm": TARGET_OHM, "unit_a": UNIT_A, "drop_v": DROP_V},
        "sections":    {section: dict(zip(("fet", "resistor"), kit_files.files(section))) for section in SECTIONS},
        "temperatures_c": list(TEMPERATURES),
        "mismatch_run": {"section": MISMATCH, "temp_c": 27, "pairs": PAIRS, "seed": SEED},
        "mos":         {**MOS, **found["mos"]},
        "drc":         found["drc"],
        "head_rule_um": found["head_rule_um"],
        "devices":     {name: found[name] for name in NAMES},
        "corners":     {f"{section}_{temp}": corners[(section, temp)] for section in SECTIONS for temp in TEMPERATURES},
    })


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def pct(value, digits=2):
    return f"{100 * value:.{digits}f}"


def signed_pct(value, digits=1):
    return f"{100 * value:+.{digits}f}"


def ppm(value):
    return f"{1e6 * value:+.0f}"


def code(name):
    return f"`{name}`"


def report_text(found, kit_files, commit, clean, tools, seconds):
    x, h, g = (found[name] for name in NAMES)
    rows = [(code(f"res_{name}"), found[name]) for name in NAMES]
    mos = found["mos"]
    short = commit[:7]
    state = "" if clean else " with uncommitted changes"
    four_kt = 4 * kit.BOLTZMANN * kit.kelvin(NOISE_TEMP)
    drc = found["drc"]

    candidates = markdown.table(
        ["Resistor", "Card sheet (Ω/□)", "W (µm)", "Width rule", "L for 100 kΩ (µm)", "Squares",
         "Simulated body (Ω/□ drawn)", "Ends (Ω)"],
        [[code(f"res_{name}"), f"{e['card_sheet_ohm']:g}", f"{e['w_um']:g}",
          f"{drc[name]['width_um']:g} µm ({drc[name]['rule']})", f"{e['l_um']:g}", f"{e['squares']:.1f}",
          f"{e['drawn_sheet_ohm']:.0f}",
          f"{e['nominal']['ends_ohm']:.0f}" if "ends_ohm" in e["nominal"] else "none, one element"]
         for name, e in zip(NAMES, (x, h, g))])

    summary = markdown.table(
        ["Figure", "`res_xhigh_po`", "`res_high_po`", "`res_generic_po`"],
        [["R at tt, 27 °C (kΩ)", *(f"{e['nominal']['ohm'] / 1e3:.2f}" for e in (x, h, g))],
         ["Spread over the seven sections at 27 °C (%)",
          *(f"{signed_pct(e['spread_27'][0])} / {signed_pct(e['spread_27'][1])}" for e in (x, h, g))],
         ["Spread over sections and −40 °C to 125 °C, simulated (%)",
          *(f"{signed_pct(e['spread_all'][0])} / {signed_pct(e['spread_all'][1])}" for e in (x, h, g))],
         ["The same with the card's body coefficient of `res_xhigh_po` (%)",
          f"{signed_pct(x['card_spread_all'][0])} / {signed_pct(x['card_spread_all'][1])}", "as simulated",
          "as simulated"],
         ["Simulated tc1 at tt (ppm/K)", *(f"{1e6 * e['simulated_tc']['tc1']:+.0f}" for e in (x, h, g))],
         ["Card tc1 of the whole resistor at tt (ppm/K)", f"{1e6 * x['card_tc']['tc1']:+.0f}", "as simulated",
          "as simulated"],
         ["Pair σ(ΔR/R) from the card (%)", *(pct(e["matching"]["pair_sigma"]) for e in (x, h, g))],
         [f"Pair σ(ΔR/R), {PAIRS} pairs (%)", *(pct(e["matching"]["monte_carlo"]["sigma"]) for e in (x, h, g))],
         ["Output pair with the channel's share, calculated (%)",
          *(pct(e["matching"]["output_pair"]["total"]) for e in (x, h, g))],
         ["Body area W·L (µm²)", *(f"{e['geometry']['body_um2']:.1f}" for e in (x, h, g))],
         ["Footprint in a row (µm²)", *(f"{e['geometry']['footprint_um2']:.1f}" for e in (x, h, g))],
         [f"S_I at 0.5 µA and 50 mV, {NOISE_TEMP} °C (A²/Hz)",
          *(f"{e['noise']['density_at_drop']:.3e}" for e in (x, h, g))],
         ["ngspice's density without the correction, of 4kT/R",
          *(f"{e['noise']['simulated_ratio']:.4f}" for e in (x, h, g))],
         ["Voltage coefficient, 0.05 V to 1.2 V (ppm)", *(f"{e['voltage_ppm']['1.2']:+.0f}" for e in (x, h, g))]])

    section_rows = []
    for section in SECTIONS:
        fet, res = kit_files.files(section)
        section_rows.append([section, fet, res, f"{1e9 * kit_files.polycd(section):+.1f}",
                             *(f"{found[name]['corners_ohm'][f'{section}_27'] / 1e3:.2f}" for name in NAMES)])
    sections = markdown.table(["Section", "FET parameters", "Resistor parameters", "sw_polycd (nm)",
                               "`res_xhigh_po` (kΩ)", "`res_high_po` (kΩ)", "`res_generic_po` (kΩ)"], section_rows)

    temperature_rows = []
    for label, e in rows:
        temps = [e["corners_ohm"][f"tt_{temp}"] / 1e3 for temp in TEMPERATURES]
        temperature_rows.append([label, "simulated", *(f"{t:.2f}" for t in temps),
                                 f"{1e6 * e['simulated_tc']['tc1']:+.0f}", f"{1e6 * e['simulated_tc']['tc2']:+.2f}"])
        if e is x:
            card = e["card_tc"]
            temps = [card["ratio_m40"] * temps[1], temps[1], card["ratio_125"] * temps[1]]
            temperature_rows.append([label, "card's body coefficient applied", *(f"{t:.2f}" for t in temps),
                                     f"{1e6 * card['tc1']:+.0f}", f"{1e6 * card['tc2']:+.2f}"])
    temperature = markdown.table(["Resistor", "Figure", "−40 °C (kΩ)", "27 °C (kΩ)", "125 °C (kΩ)",
                                  "tc1 (ppm/K)", "tc2 (ppm/K²)"], temperature_rows)

    card_rows = [[label, f"{1e6 * e['card_body_tc']['tc1']:+.1f}", f"{1e6 * e['card_body_tc']['tc2']:+.3f}",
                  "circuit's, 27 °C" if e["card_body_tc"]["tnom"] is None else f"{e['card_body_tc']['tnom']:g} °C"]
                 for label, e in rows]
    card_tc = markdown.table(["Resistor", "Body tc1 (ppm/K)", "Body tc2 (ppm/K²)", "tnom"], card_rows)

    geometry_rows = [[label, f"{e['geometry']['res_to_endcont']:g}", f"{e['geometry']['end_contact_size']:g}",
                      f"{e['geometry']['end_surround']:g}", f"{e['geometry']['l_delta']:g}",
                      f"{e['geometry']['head_um']:.3f}", f"{e['geometry']['strip_um']:.2f}",
                      f"{e['geometry']['res_spacing']:g}", f"{e['geometry']['body_um2']:.1f}",
                      f"{e['geometry']['footprint_um2']:.1f}"]
                     for label, e in rows]
    geometry = markdown.table(["Resistor", "Body to contact centre (µm)", "Contact (µm)", "Poly surround (µm)",
                               "Length delta (µm)", "End (µm)", "Strip (µm)", "Spacing (µm)", "Body W·L (µm²)",
                               "Footprint (µm²)"], geometry_rows)

    matching_rows = []
    for label, e in rows:
        terms = " + ".join(
            f"({t['share']:.4f} · {t['value']:g} / √{t['size_value']:.4g})²" for t in e["matching"]["terms"])
        matching_rows.append([label, f"√2 · √({terms})", pct(e["matching"]["pair_sigma"], 3),
                              pct(e["matching"]["monte_carlo"]["sigma"], 3),
                              f"{e['matching']['confirmed_ratio']:.3f}",
                              f"{e['matching']['area_for_1pct_um2']:.1f}"])
    matching = markdown.table(["Resistor", "Pair σ(ΔR/R) from the card", "Card (%)", f"{PAIRS} pairs (%)",
                               "Ratio", "Body area for a 1 % pair (µm²)"], matching_rows)

    range_rows = []
    for ohm in RANGE_OHM:
        range_rows.append([f"{ohm / 1e3:g}", *(f"{e['range'][f'{ohm:g}']['l_um']:.1f}" for e in (x, h, g)),
                           *(pct(e["range"][f"{ohm:g}"]["pair_sigma"]) for e in (x, h, g)),
                           *(f"{e['range'][f'{ohm:g}']['footprint_um2']:.0f}" for e in (x, h, g))])
    ranges = markdown.table(["R (kΩ)", "L xhigh (µm)", "L high (µm)", "L generic (µm)", "Pair σ xhigh (%)",
                             "Pair σ high (%)", "Pair σ generic (%)", "Footprint xhigh (µm²)",
                             "Footprint high (µm²)", "Footprint generic (µm²)"], range_rows)

    noise_rows = []
    for label, e in rows:
        n = e["noise"]
        noise_rows.append([label, f"{n['ohm'] / 1e3:.2f}", f"{n['simulated_a2_per_hz']:.3e}",
                           f"{n['corrected_a2_per_hz']:.3e}", f"{n['hand_a2_per_hz']:.3e}", f"{n['ratio']:.4f}",
                           f"{n['flicker_max_a2_per_hz']:.1e}"])
    noise = markdown.table(["Resistor", "R at tt, 125 °C (kΩ)", "ngspice (A²/Hz)", "Corrected (A²/Hz)",
                            "4kT/R (A²/Hz)", "Corrected over 4kT/R", "Largest flicker share (A²/Hz)"], noise_rows)

    per_volt_rows = [[label, f"{1e3 * DROP_V:.0f}", f"{e['noise']['density_at_drop']:.3e}",
                      f"{e['noise']['number']:.3f}"]
                     for label, e in rows]
    per_volt_rows.append([f"{code(MOS['device'])} unit channel, gm/I_D {MOS['GM_ID']:g}", f"{1e3 * mos['vdsat_v']:.0f}",
                          f"{mos['density_a2_per_hz']:.3e}", f"{mos['number']:.2f}"])
    per_volt = markdown.table(["Element", "Headroom (mV)", "S_I at 0.5 µA (A²/Hz)", "S_I · V / (4kT · I)"],
                              per_volt_rows)

    shown = [drop for drop in DROPS_V if not math.isclose(drop, DROP_V)]
    voltage_rows = [[label, *(f"{e['voltage_ppm'][f'{drop:g}']:+.1f}" for drop in shown),
                     f"{e['common_mode_ppm']:+.1f}"]
                    for label, e in rows]
    voltage = markdown.table(["Resistor", *(f"{drop:g} V (ppm)" for drop in shown),
                              f"50 mV at {COMMON_MODE_V:g} V (ppm)"], voltage_rows)

    noise_lines = []
    for label, e in rows:
        if e["noise"]["card_noise_lines"]:
            noise_lines.append(f"The card of {label} names noise parameters: "
                               + ", ".join(code(line) for line in e["noise"]["card_noise_lines"]) + ".")
    commented = [line for e in (x, h, g) for line in e["noise"]["card_commented_noise_lines"]]
    card_noise = " ".join(noise_lines) if noise_lines else (
        "None of the three cards gives a flicker coefficient (kf, af) or any other noise parameter.")
    if commented:
        card_noise += (f" The only mention is in {len(commented)} commented-out lines of the `res_high_po` card, "
                       "a voltage-coefficient model marked to be verified, which sets `isnoisy=no`.")

    pairs = markdown.table(
        ["Resistor", "Resistors' share (%)", "Channel's share (%)", "Output pair (%)"],
        [[label, pct(e["matching"]["output_pair"]["resistor"]), pct(e["matching"]["output_pair"]["channel"]),
          pct(e["matching"]["output_pair"]["total"])]
         for label, e in rows])

    xm = x["matching"]
    flat = max(e["noise"]["white_spread"] for e in (x, h, g))
    x_terms = xm["terms"]
    loss = MOS["GM_ID"] * DROP_V / (1 + MOS["GM_ID"] * DROP_V)

    return "\n".join([
        "<!-- Generated by studies/sink_topology/resistors.py from its runs; do not edit.",
        f"     Rerun `{COMMAND}`. -->",
        "",
        "# Poly resistors for the degenerated ramp sink",
        "",
        "## 1. Design",
        "",
        "A degenerated ramp sink places a kit poly resistor in the source of each 0.5 µA unit of the NMOS array "
        "(arorampbias architecture, section 3.5). The candidate degeneration is about 100 kΩ per unit, a drop of "
        "50 mV, within 50 kΩ to 300 kΩ. Three kit resistors are compared here at 100 kΩ: `res_xhigh_po` and "
        "`res_high_po` at 0.35 µm and `res_generic_po` at its narrowest legal width. The table below gives each "
        "resistor's width, the length that reads 100 kΩ at tt, 27 °C, and the simulated resistance per drawn "
        "square of its body with the resistance of its two ends.",
        "",
        candidates,
        "",
        f"The widths of `res_xhigh_po` and `res_high_po` are the kit's smallest for the precision resistors "
        f"({drc['xhigh_po']['width_um']:g} µm, Magic rule {drc['xhigh_po']['rule']}), "
        f"and {drc['generic_po']['width_um']:g} µm is the smallest width of the N+ poly resistor `res_generic_po` "
        f"(Magic rule {drc['generic_po']['rule']}). Each length is the straight line through three lengths at "
        "tt, 27 °C, rounded to the 5 nm grid, and the resistor reads 100 kΩ at that length within 0.1 %. The "
        "simulated body is the line's slope times the width, and the ends are read across the card's end "
        "resistors at tt, 27 °C. Every card narrows the body, and those of `res_xhigh_po` and `res_high_po` the "
        "more below 0.69 µm, so a drawn square of each reads more than the card's sheet resistance.",
        "",
        "The table below sums the figures of the sections that follow.",
        "",
        summary,
        "",
        "## 2. Resistance over corners and temperature",
        "",
        "The kit's library holds the five process corners, which keep the nominal resistor files, and the "
        "resistor corners ll and hh, which take the low and high resistor files with the typical FETs (hl and "
        "lh repeat those resistor files with other capacitors). The process corners still move `res_high_po` "
        "and `res_generic_po`, because their cards narrow the body by the poly CD offset sw_polycd of the FET "
        "file. The table below gives each section's files and each resistor at 27 °C, every resistor at the "
        "length of section 1 held at a 50 mV drop.",
        "",
        sections,
        "",
        "The `res_xhigh_po` card adds sw_polycd (in metres) to a width in micrometres, so the process corners do "
        "not move it at all. The table below gives the three resistors at tt over temperature, with tc1 and tc2 "
        "about 27 °C through the three points.",
        "",
        temperature,
        "",
        "ngspice holds the body of `res_xhigh_po` constant " + (
            "(it reads exactly the same at −40 °C, 27 °C and 125 °C)" if x["simulated_body_change"] == 0 else
            f"(it moves by {x['simulated_body_change']:.1e} of its value from −40 °C to 125 °C)") +
        ", because the body is a voltage-dependent expression that becomes a "
        "behavioural source, and only its two ends follow their own coefficient (Design review of the "
        "architecture, section R9). The second `res_xhigh_po` row applies the card's body coefficient, "
        f"tc1 = {1e6 * x['card_body_tc']['tc1']:+.0f} ppm/K at its sheet resistance of {x['card_sheet_ohm']:g} Ω/□ "
        "and "
        f"tc2 = {1e6 * x['card_body_tc']['tc2']:+.1f} ppm/K² about tnom = {x['card_body_tc']['tnom']:g} °C, to "
        "the simulated body at 27 °C and adds the simulated ends. That row is what the card states for silicon, "
        "and the first is what every ngspice bench sees. The card's coefficient of the body rises in magnitude "
        f"with the sheet resistance, to {1e6 * x['card_tc']['body_tc1_hh']:+.0f} ppm/K at hh and "
        f"{1e6 * x['card_tc']['body_tc1_ll']:+.0f} ppm/K at ll. ngspice applies the cards of `res_high_po` and "
        "`res_generic_po` in full. The table below gives each card's body coefficients.",
        "",
        card_tc,
        "",
        "## 3. Area",
        "",
        "The drawn length of each resistor adds two ends to the body. The ends are taken from the kit's Magic "
        "device generator: the contact centre lies 1.985 µm beyond the body, the end reaches half a contact and "
        "the poly surround of the contact past it, and the generator draws the body of the precision resistors "
        "0.08 µm shorter at each end than the model's length. For `res_xhigh_po` and `res_high_po` the end is "
        f"exactly the Magic rule that the poly contact extends a precision resistor by {found['head_rule_um']:g} µm "
        "(licon.1c + li.5). The footprint is the strip length times the pitch of a row of like resistors, the "
        "width plus the spacing that the generator draws between resistors of an array. The table below gives "
        "these values for 100 kΩ.",
        "",
        geometry,
        "",
        "The implant of a precision resistor (RPM for `res_high_po`, URPM for `res_xhigh_po`) encloses the "
        "resistor by 0.2 µm and is at least 1.27 µm wide (rpm.1a, urpm.1a), so a lone 0.35 µm strip takes "
        "1.27 µm of width, while in a row the implants merge. A 100 kΩ `res_generic_po` is drawn folded in "
        f"practice, and each fold adds two ends ({2 * g['geometry']['head_um'] * g['geometry']['pitch_um']:.1f} µm² "
        "at its pitch). Guard rings and dummies are not "
        "counted.",
        "",
        "## 4. Matching",
        "",
        "Each card draws the body of every instance with a relative σ of sw_mm/√(W·L·mult) and, for "
        "`res_xhigh_po` and `res_high_po`, the ends with sw_mm_res_generic_po_head/√(W·mult), with W and L "
        "the drawn values in µm and mismatch_factor = "
        f"{xm['mismatch_factor']:g} in the library's mismatch sections. The two ends of `res_xhigh_po` share "
        "one draw. The σ of one resistor is the root sum of each part's share of R times its σ, and a pair's "
        "difference is √2 times that. The shares are the simulated body and ends at tt, 27 °C. "
        f"The table below gives the formula with its values, and the σ of {PAIRS} pairs of each resistor drawn "
        f"by ngspice in the library's section {MISMATCH} at 27 °C with seed {SEED}, at 0.5 µA each. "
        f"A σ of {PAIRS} pairs carries a sampling error of about {pct(1 / math.sqrt(2 * (PAIRS - 1)), 0)} %, "
        f"and the study stops if the two differ by more than {pct(CONFIRM_SLACK, 0)} %.",
        "",
        matching,
        "",
        f"For `res_xhigh_po`, sw_mm = {x_terms[0]['value']:g} and the head coefficient is "
        f"{x_terms[1]['value']:g}. The body area for a 1 % pair is 2·(sw_mm/1 %)², the matching that each µm² of "
        "body buys. The table below carries the three resistors over the candidate range at their section 1 "
        "widths, with the length from the fit of section 1 and the shares of body and ends scaled from it. "
        "These rows are calculated and were not simulated.",
        "",
        ranges,
        "",
        "In the sink, a unit's current moves by ΔR/R times gm·R/(1 + gm·R), and the share of its channel's "
        f"threshold falls by 1/(1 + gm·R). At gm/I_D = {MOS['GM_ID']:g} and 50 mV, gm·R = "
        f"{MOS['GM_ID'] * DROP_V:g}. An output pair compares two branches of {BRANCH_UNITS} units, each unit on its "
        f"own resistor, so the resistors add σ_pair·{loss:.3f}/√{BRANCH_UNITS} to the branches' current ratio. The "
        f"units are sized for a Pelgrom σ of {pct(PAIR_BUDGET)} % for an output pair at −40 °C (arorampbias "
        "architecture, section 3.4), which the degeneration lowers to "
        f"{pct(x['matching']['output_pair']['channel'])} %. "
        "The table below adds the two in quadrature. These figures are calculated, at gm/I_D = "
        f"{MOS['GM_ID']:g} at every temperature, and were not simulated.",
        "",
        pairs,
        "",
        "## 5. Noise",
        "",
        f"Each resistor carried 0.5 µA at tt, {NOISE_TEMP} °C from a source held at I·R, and ngspice's .noise "
        f"gave its short-circuit current noise from {NOISE_BAND_HZ[0]:g} Hz to {NOISE_BAND_HZ[1] / 1e6:g} MHz, "
        f"{PER_DECADE} point{'s' if PER_DECADE > 1 else ''} a decade. The body of "
        "`res_xhigh_po` is noiseless in ngspice (Design review of the architecture, section R17), and its thermal "
        "noise is added by `arorampbias.post.resistors` from the end resistors' shares and one probe run, as in "
        "the project's noise bench. The table below gives the density before and after that correction against "
        "4kT/R with R from the same run. " + (
            "Every density is the same at every point of the band." if flat == 0 else
            f"Each density is flat within {flat:.1e} over the band."),
        "",
        noise,
        "",
        card_noise + " ngspice reports a flicker share of zero for every part of every resistor.",
        "",
        "Noise per volt of headroom is compared at 0.5 µA as S_I·V/(4kT·I), which is 1 for any resistor. The "
        "table below gives each resistor's corrected density scaled to exactly 100 kΩ, a drop of 50 mV, against "
        f"the channel of the sink unit that it degenerates, `{MOS['device']}` at L = {MOS['L']:g} µm, "
        f"V_DS = {MOS['VDS']:g} V, gm/I_D = {MOS['GM_ID']:g}, tt, {MOS['temp']} °C, from the device table's "
        "thermal density (STH_W) and V_dsat scaled to 0.5 µA.",
        "",
        per_volt,
        "",
        f"The three resistors give the same noise per volt, because 4kT/R depends on R alone. The channel gives "
        f"{mos['number']:.1f} times as much per volt of its V_dsat (excess noise factor {mos['gamma']:.2f}).",
        "",
        "## 6. Voltage coefficient",
        "",
        "The body of `res_xhigh_po` depends on the voltage across it and on the substrate's voltage to its "
        "second terminal. The cards of `res_high_po` and `res_generic_po` carry no voltage coefficient (the "
        "`res_high_po` card holds one commented out, marked to be verified). The table below gives each "
        "resistor's change from its 50 mV value at tt, 27 °C, with the low terminal at ground, and at a 50 mV "
        f"drop with the low terminal at {COMMON_MODE_V:g} V above the grounded substrate.",
        "",
        voltage,
        "",
        "## 7. Recommendation",
        "",
        f"`res_high_po` at 0.35 µm is recommended for the degeneration. A pair of 100 kΩ resistors matches to "
        f"{pct(h['matching']['pair_sigma'])} %, against {pct(x['matching']['pair_sigma'])} % for `res_xhigh_po` "
        f"and {pct(g['matching']['pair_sigma'])} % for `res_generic_po`, because its mismatch coefficient "
        f"({h['matching']['terms'][0]['value']:g}) is the smallest of the three and 100 kΩ takes about "
        f"{h['squares']:.0f} squares of it. The footprint of {h['geometry']['footprint_um2']:.0f} µm² per unit is "
        f"{h['geometry']['footprint_um2'] / x['geometry']['footprint_um2']:.1f} times that of `res_xhigh_po` and "
        f"{h['geometry']['footprint_um2'] / g['geometry']['footprint_um2']:.2f} of that of `res_generic_po`, "
        "which loses on both matching and area.",
        "",
        f"Noise does not separate the three, since each gives 4kT/R, about 1/{mos['number']:.1f} of the noise "
        "per volt of headroom of the channel. In ngspice `res_high_po` is a plain resistor, so the noise bench "
        "counts its thermal noise and its temperature coefficient without correction, while `res_xhigh_po` "
        "needs both corrected. The spread of `res_high_po` over the library sections is "
        f"{signed_pct(h['spread_27'][0])} % to {signed_pct(h['spread_27'][1])} % at 27 °C, against "
        f"{signed_pct(x['spread_27'][0])} % to {signed_pct(x['spread_27'][1])} % for `res_xhigh_po`. Its "
        f"coefficient of {1e6 * h['simulated_tc']['tc1']:+.0f} ppm/K moves the 50 mV drop far less over −40 °C "
        f"to 125 °C than the {1e6 * x['card_tc']['tc1']:+.0f} ppm/K that the card of `res_xhigh_po` states. "
        f"Over the sections and temperatures together `res_high_po` spans {signed_pct(h['spread_all'][0])} % to "
        f"{signed_pct(h['spread_all'][1])} %, and `res_xhigh_po` under its card "
        f"{signed_pct(x['card_spread_all'][0])} % to {signed_pct(x['card_spread_all'][1])} %.",
        "",
        f"`res_xhigh_po` is the smallest, but at 0.35 µm its 100 kΩ pair σ of {pct(x['matching']['pair_sigma'])} % "
        f"raises the calculated output pair to {pct(x['matching']['output_pair']['total'])} %, against "
        f"{pct(h['matching']['output_pair']['total'])} % with `res_high_po`, of the {pct(PAIR_BUDGET)} % to which "
        "the units are sized, so it gives back most of what the degeneration takes off the channel's share. "
        "Matching `res_high_po` would take about "
        f"{2 * (x_terms[0]['value'] / h['matching']['pair_sigma']) ** 2:.0f} µm² of `res_xhigh_po` body, more than "
        "the footprint of `res_high_po`. At 300 kΩ the "
        f"`res_high_po` strip grows to about {h['range']['300000']['l_um']:.0f} µm and would be folded.",
        "",
        "## 8. Method",
        "",
        "Every figure of this report and of `resistors.json` comes from one command, run in the project's root:",
        "",
        f"    {COMMAND}",
        "",
        f"The run at {short}{state} took {seconds:.0f} s with {tools['ngspice']} on the kit's combined models "
        f"({tools['kit']['node']}, open_pdks {tools['kit'].get('open_pdks', 'unknown')}). It renders the decks "
        "of `decks/` into build/studies/sink_topology/resistors/, one folder a run, and runs each through "
        f"`arorampbias.ngspice.simulate`, {JOBS} at a time with one thread each: one length run at tt, 27 °C, "
        f"{len(SECTIONS) * len(TEMPERATURES)} DC runs at the seven sections and three temperatures, one voltage "
        f"run, one mismatch run of {PAIRS} pairs a resistor and three noise runs, each noise run with its "
        "resistor probe. The card values (sheet resistances, coefficients, mismatch terms) are read from the "
        "kit's model files, and the widths, ends and spacings from its Magic tech file and device generator. "
        "The channel's figures are looked up in `lut/nfet_01v8_lvt.npz`.",
        "",
        "## 9. Not covered",
        "",
        "The study does not simulate a degenerated sink. The current-ratio figures of sections 4 and 7 are "
        "calculated from gm·R, and the effect on the ramp noise, the gate line's share and the flatness rows "
        "is left to the topology study. The kit's process Monte Carlo section (mc) was not run, and neither "
        "were the fixed-width resistor subcircuits (`res_high_po_0p35` and the like), which call the same "
        "cards. Mismatch was drawn at 27 °C only. The resistors' parasitic capacitance, layout extraction, "
        "gradients along a folded strip and the heads' own layout are left out. The voltage coefficient was "
        "taken at tt, 27 °C only, and the card's temperature coefficient of `res_xhigh_po` at tt only.",
        "",
    ])


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def widths_of(kit_files):
    """Each device's width, the narrowest legal one where none is set, checked against the DRC's width."""
    tech = kit_files.tech.read_text()
    widths = {}
    for name in NAMES:
        minimum, rule = drc_width(tech, DEVICES[name]["layer"])
        width = DEVICES[name]["width_um"] or minimum
        if width < minimum:
            raise StudyError(f"{name}: {width:g} um is narrower than the kit's {minimum:g} um ({rule})")
        widths[name] = width
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit poly resistors compared for the ramp sink's degeneration")
    parser.parse_args(argv)

    kit_files = Kit()
    for section in (*SECTIONS, MISMATCH):
        if section != MISMATCH:
            kit_files.files(section)
        elif section not in kit_files.sections:
            raise StudyError(f"the kit's library has no section {section}")
    commit, clean = studies.git_state((REPORT, RECORD))
    tools = {"ngspice": device_tables.ngspice_version(), "kit": device_tables.kit_record()}
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    started = time.monotonic()

    # lengths for 100 kOhm
    widths = widths_of(kit_files)
    print("length run at tt, 27 C", flush=True)
    fits = run_lengths(widths)
    lengths = {name: fit_length(DEVICES[name]["lengths"],
                                [fits[f"{name}_{k}"]["ohm"] for k in range(len(DEVICES[name]["lengths"]))])
               for name in NAMES}
    sizes = {name: (widths[name], lengths[name]["l_um"]) for name in NAMES}

    # corners, voltage and mismatch
    tasks = {(section, temp): (run_corner, (section, temp, sizes)) for section in SECTIONS for temp in TEMPERATURES}
    tasks["voltage"] = (run_voltage, (sizes,))
    tasks["mismatch"] = (run_mismatch, (sizes,))
    print(f"{len(tasks)} runs, {JOBS} at a time", flush=True)
    results = ngspice.run_all(tasks, JOBS)
    corners = {key: results[key] for key in tasks if isinstance(key, tuple)}
    for name in NAMES:
        ohm = corners[NOMINAL][name]["ohm"]
        if abs(ohm / TARGET_OHM - 1) > TARGET_SLACK:
            raise StudyError(f"{name} at {lengths[name]['l_um']:g} um reads {ohm:.6g} ohm at tt, 27 C, "
                             f"not {TARGET_OHM:g} within {100 * TARGET_SLACK:g} %")

    # noise at 125 C
    print("noise runs at tt, 125 C", flush=True)
    noise = ngspice.run_all({name: (run_noise, (name, sizes[name], corners[("tt", NOISE_TEMP)][name]["ohm"]))
                             for name in NAMES}, JOBS)
    seconds = time.monotonic() - started

    # figures, record and report
    found = figures(kit_files, widths, lengths, corners, results["voltage"], results["mismatch"], noise)
    check_premises(found)
    outputs = {RECORD: json.dumps(record(found, corners, kit_files, widths, commit, clean, tools, seconds), indent=1)
                       + "\n",
               REPORT: report_text(found, kit_files, commit, clean, tools, seconds)}
    for path, text in outputs.items():
        path.write_text(text)
    print("\n".join(summary_lines(found)))
    print(f"wrote {RECORD.relative_to(ROOT)} and {REPORT.relative_to(ROOT)} in {seconds:.0f} s")
    return 0


def summary_lines(found):
    return [f"  {name}: L = {found[name]['l_um']:g} um, pair sigma {pct(found[name]['matching']['pair_sigma'], 3)} % "
            f"({pct(found[name]['matching']['monte_carlo']['sigma'], 3)} % in {PAIRS} pairs), footprint "
            f"{found[name]['geometry']['footprint_um2']:.1f} um2, noise {found[name]['noise']['ratio']:.4f} of 4kT/R"
            for name in NAMES]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ngspice.NgspiceError, gmid.TableError, bodies.ResistorError, studies.StudyFileError) as error:
        sys.exit(f"error: {error}")
