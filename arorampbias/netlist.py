# ---------------------------------------------------------------------------
# netlist.py : writes schematic netlists from the templates
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import jinja2

from . import cells

TEMPLATES = Path(__file__).parent / "templates"

RAMPSINK_GROUPS = [
    ("ref",             "reference diode"),
    ("output",          "outputs"),
    ("output_cascode",  "output cascodes"),
    ("ramp",            "ramp sink"),
    ("cascode",         "ramp cascode"),
    ("cap",             "gate-line capacitor"),
    ("casc_cap",        "ramp cascode line capacitor"),
    ("output_casc_cap", "output cascode line capacitor"),
    ("dummy",           "dummies"),
]


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def rampsink(point, source="designs/rampbias.toml"):
    template = environment().get_template("rampsink.spice.j2")
    return template.render(cell="rampsink", source=source,
                           ports=cells.rampsink_ports(point),
                           devices=sorted(cells.rampsink_devices(point), key=_natural),
                           groups=RAMPSINK_GROUPS)


def bench_bias(point, source="designs/rampbias.toml"):
    template = environment().get_template("bench_bias.spice.j2")
    return template.render(source=source, iref_ua=point["array"]["ref_ua"],
                           vcasc_shift=point["rampsink"]["vcasc_shift_v"],
                           bias_source_kohm=point["bench"]["bias_source_kohm"],
                           ramp_ratio=point["ramp"]["current_ua"] / point["array"]["branch_ua"])


def _natural(device):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", device.name)]


def write(point, folder, source="designs/rampbias.toml"):
    """Renders every netlist first, then writes them, so a failure writes nothing."""
    texts = {"rampsink.spice":   rampsink(point, source),
             "bench_bias.spice": bench_bias(point, source)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths
