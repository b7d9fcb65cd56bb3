# ---------------------------------------------------------------------------
# netlist.py : writes schematic netlists from the templates
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import jinja2

from . import cells, kit

TEMPLATES  = Path(__file__).parent / "templates"
BENCH_BIAS = "bench_bias.spice"


class NetlistError(cells.CellError):
    """Bench conditions that two cells both set."""


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def cell_netlist(cell, point, source=kit.DEFAULT_POINT):
    """The schematic subcircuit of one cell, its devices grouped and in natural order."""
    template = environment().get_template(f"{cell.NAME}.spice.j2")
    return template.render(cell=cell.NAME, source=source, ports=cell.ports(point),
                           devices=sorted(cell.devices(point), key=_natural), groups=cell.GROUPS)


def bench_bias(point, source=kit.DEFAULT_POINT):
    """The .param lines that the benches and the bench stand-in read, from every cell that sets some."""
    parameters = {}
    for cell in cells.every():
        for name, value in getattr(cell, "bench_parameters", lambda point: {})(point).items():
            if name in parameters:
                raise NetlistError(f"bench parameter {name} is set by two cells")
            parameters[name] = value
    template = environment().get_template(f"{BENCH_BIAS}.j2")
    return template.render(source=source, parameters=parameters)


def _natural(device):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", device.name)]


def write(point, folder, source=kit.DEFAULT_POINT):
    """Renders every netlist first, then writes them, so a failure writes nothing."""
    texts = {f"{cell.NAME}.spice": cell_netlist(cell, point, source) for cell in cells.every()}
    texts[BENCH_BIAS] = bench_bias(point, source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths
