# ---------------------------------------------------------------------------
# __init__.py : the cells of the block, in build order
# ---------------------------------------------------------------------------

import importlib
from dataclasses import dataclass
from pathlib import Path

from .. import Error, kit

# Cells in build order, each a module of this package
ORDER = ("rampsink",)

FOLDER = Path(__file__).resolve().parent


class CellError(Error, ValueError):
    """A cell list that does not match the cell modules."""


@dataclass(frozen=True)
class Device:
    """One device of a cell's device plan; group names its block in the netlist.

    A kit resistor has no gate; its drain and source are its two ends and
    its body the substrate terminal.
    """
    name:   str
    role:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    w:      float
    l:      float
    group:  str = ""

    @property
    def subckt(self):
        return kit.model(self.model)

    @property
    def is_resistor(self):
        return self.model in kit.RESISTORS

    @property
    def nets(self):
        """Terminals in the order of the kit's subcircuit."""
        if self.is_resistor:
            return (self.drain, self.source, self.body)
        return (self.drain, self.gate, self.source, self.body)


# ---------------------------------------------------------------------------
# Cell list
# ---------------------------------------------------------------------------

def names(order=None, folder=FOLDER):
    """The cell list, after checking it against the modules in folder."""
    order = ORDER if order is None else tuple(order)
    modules = sorted(path.stem for path in Path(folder).glob("*.py") if not path.stem.startswith("_"))
    twice = sorted({name for name in order if order.count(name) > 1})
    if twice:
        raise CellError(f"the cell list names {', '.join(twice)} more than once")
    unlisted = [name for name in modules if name not in order]
    if unlisted:
        raise CellError(f"cell module {', '.join(unlisted)} in {folder} is missing from the cell list")
    absent = [name for name in order if name not in modules]
    if absent:
        raise CellError(f"the cell list names {', '.join(absent)}, which has no module in {folder}")
    return tuple(order)


def cell(name):
    """The module of one listed cell."""
    if name not in names():
        raise CellError(f"no cell {name!r}; the cells are {', '.join(names())}")
    return importlib.import_module(f"{__name__}.{name}")


def every():
    """The module of every cell, in build order."""
    return [cell(name) for name in names()]
