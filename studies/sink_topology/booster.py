# ---------------------------------------------------------------------------
# booster.py : devices of the ramp cascode's booster
# ---------------------------------------------------------------------------

NAME  = "booster"
PORTS = ("vdd", "vss", "vx", "vg", "iref", "vcasc")
KIT   = "sky130_fd_pr__"

# Degenerated array unit and its source resistor, as in the sink study
UNIT_W     = 8.0
UNIT_L     = 4.0
RESISTOR_W = 0.35
RESISTOR_L = 13.46

# ---------------------------------------------------------------------------
# Attempts
# ---------------------------------------------------------------------------

# Each attempt is a folded cascode with a PMOS pair. The sense side is
# `ratio` devices wide against one on the reference side, so the loop holds
# vx one pair offset above the reference gate, which sits on the source of
# a degenerated unit at the unit's resistor drop. Attempt 1 loads the fold
# with a PMOS mirror and takes its tail bias from the mirror diode. Later
# attempts load the one folded side with a PMOS source from a bias diode,
# which a unit of the gate line feeds, so that no mirror pole lies in the
# loop; the reference side's drain goes straight to vss.
ATTEMPTS = {
    1: {
        "topology":           "mirror",
        "pair":               ("pfet_01v8_lvt", 1.0, 1.0),
        "ratio":              4,
        "tail":               ("pfet_01v8_lvt", 2.0, 0.5),
        "tail_count":         2,
        "mirror":             ("pfet_01v8_lvt", 2.0, 0.5),
        "fold_cascode":       ("nfet_01v8_lvt", 1.0, 0.5),
        "fold_units":         2,
        "compensation":       ("nfet_01v8_lvt", 2.0, 2.0),
        "compensation_count": 0,
        "ramp_cascode":       ("nfet_01v8_lvt", 12.0, 0.5),
    },
}

# Attempt 2: PMOS source load, longer PMOS, small ramp cascode, one
# compensation finger
ATTEMPTS[2] = {
    **ATTEMPTS[1],
    "topology":           "source",
    "pair":               ("pfet_01v8_lvt", 1.0, 2.0),
    "ratio":              2,
    "tail":               ("pfet_01v8_lvt", 2.0, 2.0),
    "mirror":             ("pfet_01v8_lvt", 2.0, 2.0),
    "compensation_count": 1,
    "ramp_cascode":       ("nfet_01v8_lvt", 2.0, 0.5),
}

# Attempt 3: twice the pair current at the budget's edge, a wider pair and
# three compensation fingers
ATTEMPTS[3] = {
    **ATTEMPTS[2],
    "pair":               ("pfet_01v8_lvt", 2.0, 2.0),
    "ratio":              4,
    "tail_count":         4,
    "fold_units":         3,
    "compensation_count": 3,
}
FINAL = 3

# Netlist groups, in order, with their titles
GROUPS = (
    ("bias",         "bias unit, its resistor and the PMOS bias diode"),
    ("pair",         "input pair, sense side wide"),
    ("tail",         "tail"),
    ("mirror",       "load"),
    ("fold_cascode", "fold cascodes on vcasc"),
    ("fold_sink",    "fold sinks, array units on the gate line"),
    ("resistor",     "fold sink resistors"),
    ("compensation", "compensation capacitor on the output"),
)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def _device(name, group, drain, gate, source, body, size):
    model, w, l = size
    return {"name": name, "group": group, "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "w": w, "l": l}


def _fold(design, sides):
    """Fold sink units of each side and their resistors."""
    unit = ("nfet_01v8_lvt", UNIT_W, UNIT_L)
    resistor = ("res_xhigh_po", RESISTOR_W, RESISTOR_L)
    sinks, resistors = [], []
    for side in sides:
        for k in range(1, design["fold_units"] + 1):
            sinks.append(_device(f"XNF{side.upper()}{k}", "fold_sink", f"f{side}", "iref", f"r{side}{k}", "vss",
                                 unit))
            resistors.append(_device(f"XRF{side.upper()}{k}", "resistor", f"r{side}{k}", None, "vss", "vss",
                                     resistor))
    return sinks + resistors


def _pair(design, reference_drain, reference_gate, tail_gate):
    """The reference device, the sense devices on fa and the tail devices."""
    plan = [_device("XPR", "pair", reference_drain, reference_gate, "tail", "tail", design["pair"])]
    plan += [_device(f"XPS{k}", "pair", "fa", "vx", "tail", "tail", design["pair"])
             for k in range(1, design["ratio"] + 1)]
    plan += [_device(f"XPT{k}", "tail", "tail", tail_gate, "vdd", "vdd", design["tail"])
             for k in range(1, design["tail_count"] + 1)]
    return plan


def _mirror(design):
    """Attempt 1: both sides folded onto a PMOS mirror whose diode also biases the tail."""
    plan = _pair(design, "fb", "rb1", "pm")
    plan += [
        _device("XPD", "mirror", "pm", "pm", "vdd", "vdd", design["mirror"]),
        _device("XPO", "mirror", "vg", "pm", "vdd", "vdd", design["mirror"]),
        _device("XNCA", "fold_cascode", "vg", "vcasc", "fa", "vss", design["fold_cascode"]),
        _device("XNCB", "fold_cascode", "pm", "vcasc", "fb", "vss", design["fold_cascode"]),
    ]
    return plan + _fold(design, ("a", "b"))


def _source(design):
    """Later attempts: one folded side on a PMOS source, the reference drain on vss."""
    unit = ("nfet_01v8_lvt", UNIT_W, UNIT_L)
    resistor = ("res_xhigh_po", RESISTOR_W, RESISTOR_L)
    plan = [
        _device("XNB", "bias", "pb", "iref", "rb", "vss", unit),
        _device("XRB", "bias", "rb", None, "vss", "vss", resistor),
        _device("XPB", "bias", "pb", "pb", "vdd", "vdd", design["mirror"]),
        *_pair(design, "vss", "rb", "pb"),
        _device("XPO", "mirror", "vg", "pb", "vdd", "vdd", design["mirror"]),
        _device("XNCA", "fold_cascode", "vg", "vcasc", "fa", "vss", design["fold_cascode"]),
    ]
    return plan + _fold(design, ("a",))


def devices(attempt=FINAL):
    """Every device of one attempt as a dict; a resistor has no gate, its ends are drain and source."""
    design = ATTEMPTS[attempt]
    plan = {"mirror": _mirror, "source": _source}[design["topology"]](design)
    plan += [_device(f"XCC{k}", "compensation", "vss", "vg", "vss", "vss", design["compensation"])
             for k in range(1, design["compensation_count"] + 1)]
    return plan


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _card(device):
    nodes = [device["drain"], device["gate"], device["source"], device["body"]]
    nodes = [node for node in nodes if node is not None]
    return f"{device['name']} {' '.join(nodes)} {KIT}{device['model']} w={device['w']:g} l={device['l']:g}"


def netlist(attempt=FINAL, name=NAME):
    """The subcircuit of one attempt, in the groups of GROUPS."""
    plan = devices(attempt)
    lines = [
        f"* {name}.spice : gain booster of the ramp cascode",
        "* Generated by studies/sink_topology/booster.py; do not edit.",
        "",
        f".subckt {name} {' '.join(PORTS)}",
        "",
    ]
    for group, title in GROUPS:
        members = [device for device in plan if device["group"] == group]
        if members:
            lines += [f"* {title}", *(_card(device) for device in members), ""]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ramp_cascode(attempt=FINAL):
    """Model, W and L of the ramp cascode that the attempt drives."""
    return ATTEMPTS[attempt]["ramp_cascode"]


if __name__ == "__main__":
    print(netlist(), end="")
