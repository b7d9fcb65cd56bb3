# ---------------------------------------------------------------------------
# resistors.py : thermal noise of kit resistor bodies ngspice drops
# ---------------------------------------------------------------------------
#
# The body of sky130_fd_pr__res_xhigh_po is a voltage-dependent expression,
# which ngspice 45 turns into a behavioural source without noise, so only
# its two end resistors make thermal noise. The ends and the body carry one
# current, so the body's share of any output is the ends' thermal share
# scaled by R_body / R_ends. The resistances come from one probe run at the
# run's own corner and temperature.

import os
import re
from pathlib import Path

import numpy as np

from .. import Error, kit, ngspice

PREFIX = kit.model("res_")
PROBE  = "resistor_probe.sp"

# Kit resistors by subcircuit: the end resistors and the body source of a
# body that ngspice leaves noiseless, or None where every part is a plain
# resistor whose noise ngspice counts
KIT_RESISTORS = {
    kit.model("res_xhigh_po"):   ("rend1", "rend2", "brbody"),
    kit.model("res_high_po"):    None,
    kit.model("res_generic_po"): None,
}

# Header lines of the run's deck that the probe repeats
HEADER = (".lib", ".include", ".inc", ".param", ".temp", ".option", ".options")


class ResistorError(Error, ValueError):
    """A netlist, share or probe run that gives no resistor correction."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _cards(path):
    """SPICE cards of a file: continuations joined, comments and blank lines dropped."""
    cards = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ResistorError(f"{path}: a continuation line opens the file")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return [re.sub(r"\s*=\s*", "=", card) for card in cards]


def _is_kit(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and Path(path).resolve().is_relative_to(Path(root).resolve())


def read_deck(path):
    """The deck's header cards, its top-level instances and the subcircuits of it and its includes."""
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"{path}: deck not found, so its kit resistors are unknown")
    header, top, subckts = [], [], {}
    _read_file(path, header, top, subckts, depth=0, seen=set())
    return header, top, subckts


def _read_file(path, header, top, subckts, depth, seen):
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    current = None
    control = False
    for card in _cards(path):
        word = card.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            fields = card.split()
            if len(fields) < 2:
                raise ResistorError(f"{path}: a .subckt card without a name")
            current = fields[1].lower()
            subckts[current] = []
        elif word == ".ends":
            current = None
        elif word in (".include", ".inc"):
            if depth == 0 and current is None:
                header.append(card)
            included = Path(card.split(None, 1)[1].strip().strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if _is_kit(included):
                continue
            if not included.is_file():
                raise ResistorError(f"{path}: included file {included} not found")
            _read_file(included, header, top, subckts, depth + 1, seen)
        elif word.startswith("x"):
            (subckts[current] if current else top).append(_instance(card, path))
        elif depth == 0 and current is None and word in HEADER:
            header.append(card)


def _instance(card, where):
    """Name, subcircuit and parameters of an X card, in ngspice's lower case."""
    fields = card.lower().split()
    plain = [field for field in fields[1:] if "=" not in field]
    if not plain:
        raise ResistorError(f"{where}: instance {fields[0]} names no subcircuit")
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return fields[0], plain[-1], parameters


def kit_resistors(deck):
    """Every kit resistor instance of the deck, as (path, subcircuit, parameters) in ngspice's naming."""
    _, top, subckts = read_deck(deck)
    found = []

    def walk(instances, prefix, depth):
        if depth > 50:
            raise ResistorError(f"{deck}: subcircuits nest more than 50 deep")
        for name, subckt, parameters in instances:
            path = f"{prefix}{name}"
            if subckt.startswith(PREFIX):
                if subckt not in KIT_RESISTORS:
                    raise ResistorError(f"{deck}: {path} is a {subckt}, a kit resistor whose noise "
                                        f"is not known here (known: {', '.join(KIT_RESISTORS)})")
                found.append((path, subckt, parameters))
            elif subckt in subckts:
                walk(subckts[subckt], f"{path}.", depth + 1)

    walk(top, "", 0)
    return found


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------

def _number(parameters, key, default, where):
    text = parameters.get(key, default)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ResistorError(f"{where}: {key}={text!r} is not a number the probe can use") from None
    if not np.isfinite(value) or value <= 0:
        raise ResistorError(f"{where}: {key}={text!r} must be positive")
    return value


def _noiseless(resistors):
    return [entry for entry in resistors if KIT_RESISTORS[entry[1]]]


def probe_deck(header, resistors):
    """One deck that holds 1 V across a copy of each resistor with a noiseless body and prints its resistances."""
    resistors = _noiseless(resistors)
    lines = ["* resistor_probe : body and end resistances of the kit resistors of a noise run", *header,
             ".option savecurrents vntol=1e-12 abstol=1e-18 reltol=1e-9"]
    control = [".control", "op"]
    for k, (path, subckt, parameters) in enumerate(resistors, 1):
        ends = KIT_RESISTORS[subckt]
        w = _number(parameters, "w", "1", path)
        l = _number(parameters, "l", "1", path)
        mult = _number(parameters, "mult", "1", path)
        lines += [f"V{k} p{k} 0 1", f"X{k} p{k} 0 0 {subckt} w={w:.12g} l={l:.12g} mult={mult:.12g}"]
        first, second, body = ends
        control += [
            f"let ends_{k} = abs((v(p{k}) - v(x{k}.t1)) / @r.x{k}.{first}[i]) "
            f"+ abs(v(x{k}.t2) / @r.x{k}.{second}[i])",
            f"let body_{k} = abs((v(x{k}.t1) - v(x{k}.t2)) / @b.x{k}.{body}[i])",
            f'echo "ends_ohm_{k} = $&ends_{k}"',
            f'echo "body_ohm_{k} = $&body_{k}"',
        ]
    return "\n".join([*lines, *control, ".endc", ".end", ""])


def resistances(folder, deck, resistors):
    """R_ends and R_body in ohm of each resistor with a noiseless body, from one probe run in folder."""
    header, _, _ = read_deck(deck)
    noiseless = _noiseless(resistors)
    if not noiseless:
        return {}
    (Path(folder) / PROBE).write_text(probe_deck(header, noiseless))
    names = [f"{kind}_ohm_{k}" for k in range(1, len(noiseless) + 1) for kind in ("ends", "body")]
    try:
        figures = ngspice.run(PROBE, folder, names, "resistor probe")
    except ngspice.NgspiceError as error:
        raise ResistorError(str(error)) from None
    return {path: (figures[f"ends_ohm_{k}"], figures[f"body_ohm_{k}"])
            for k, (path, _, _) in enumerate(noiseless, 1)}


# ---------------------------------------------------------------------------
# Correction
# ---------------------------------------------------------------------------

def body_density(shares, resistors, values):
    """Output noise density in A^2/Hz of every noiseless body, from the ends' thermal shares."""
    total = None
    for path, subckt, _ in resistors:
        ends = KIT_RESISTORS[subckt]
        if not ends:
            continue
        if not shares:
            raise ResistorError(f"the spectrum holds no per-device noise shares, and {path} is a {subckt}")
        parts = []
        for end in ends[:2]:
            name = f"onoise_r.{path}.{end}_thermal"
            if name not in shares:
                raise ResistorError(f"the spectrum holds no share {name} of the kit resistor {path}")
            share = shares[name]
            if not np.all(np.isfinite(share)) or np.any(share < 0):
                raise ResistorError(f"the share {name} holds a value that is negative or not a number")
            parts.append(share**2)
        r_ends, r_body = values[path]
        density = (parts[0] + parts[1]) * r_body / r_ends
        total = density if total is None else total + density
    return total


def correction(folder, deck, shares):
    """The deck's kit resistors, their probed resistances and the density their bodies add, or None."""
    found  = kit_resistors(deck)
    values = resistances(folder, deck, found)
    return found, values, body_density(shares, found, values)
