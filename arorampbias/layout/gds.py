# ---------------------------------------------------------------------------
# gds.py : GDS reading for the layout checks
# ---------------------------------------------------------------------------
#
# Runs under a Python with KLayout's module (the machine's $PYTHON_EXE),
# so it imports only the standard library and the package's spec point
# and device plans.

import argparse
from pathlib import Path

from .. import Error, cells, kit, spec

# sky130 GDS layers, (layer, datatype)
LAYERS = {
    "diff": (65, 20),
    "tap":  (65, 44),
    "poly": (66, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
}

NAME_PROPERTY = 61


class CheckError(Error):
    """A GDS or a plan that a layout check cannot read."""


def klayout():
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError("this Python has no klayout module; run the check with $PYTHON_EXE") from None
    return db


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def load(path, name):
    """The layout and its top cell, which must be the cell the writer draws."""
    db = klayout()
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: file not found")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise CheckError(f"{path}: top cells {tops or 'none'}, not the one cell {name}")
    return layout, layout.top_cell()


def region(layout, cell, name):
    """Every shape of one layer under cell, flattened and merged."""
    db = klayout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def unit_cell(top):
    """Name of the array's unit cell: the top cell's name and _unit."""
    return f"{top.name}_unit"


def is_unit_cell(name, unit):
    """The common unit cell, or a unit of another width (the unit's name, _w<W>_l<L>)."""
    return name == unit or name.startswith(f"{unit}_")


def unit_gates(layout, top, where):
    """Gate region of every array unit placed in the top cell, by instance name, in database units."""
    unit = unit_cell(top)
    if layout.cell(unit) is None:
        raise CheckError(f"{where}: no cell {unit}, so no array unit is placed")

    cell_gates = {}
    gates = {}
    for instance in top.each_inst():
        cell = instance.cell
        if not is_unit_cell(cell.name, unit):
            continue
        if cell.name not in cell_gates:
            cell_gates[cell.name] = region(layout, cell, "poly") & region(layout, cell, "diff")
            if cell_gates[cell.name].is_empty():
                raise CheckError(f"{where}: cell {cell.name} has no gate (poly over diff)")
        name = instance.property(NAME_PROPERTY)
        if not name:
            place = instance.dcplx_trans.disp
            raise CheckError(f"{where}: an instance of {cell.name} at {place.x:.3f}, {place.y:.3f} um "
                             f"carries no name")
        if name in gates:
            raise CheckError(f"{where}: two array units are named {name}")
        if instance.is_regular_array():
            raise CheckError(f"{where}: {name} is an array instance, which the checks do not read")
        gates[name] = cell_gates[cell.name].transformed(instance.cplx_trans)
    if not gates:
        raise CheckError(f"{where}: the top cell places no {unit}")
    return gates


def planned_rows(cell, point, gates, where):
    """The planned array rows, after checking that the GDS places every planned unit and no other."""
    rows = cell.layout_plan(point)["rows"]
    planned = {device.name for row in rows for device in row}
    missing = sorted(planned - set(gates))
    extra = sorted(set(gates) - planned)
    if missing or extra:
        raise CheckError(f"{where}: units missing from the GDS: {', '.join(missing) or 'none'}; "
                         f"units not in the plan: {', '.join(extra) or 'none'}")
    return rows


def microns(layout, value):
    return value * layout.dbu


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_check(module, title, description, measure, report, argv=None):
    """Measures one GDS, prints the report, and returns 0 only after its PASS line."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=description)
    parser.add_argument("gds", help="GDS of the cell")
    parser.add_argument("--cell", required=True, help="the cell that the GDS holds")
    parser.add_argument("--point", default=kit.DEFAULT_POINT, help="spec point (TOML)")
    parser.add_argument("--sizes", help="sizes file (default: build/sizes/NAME.json)")
    args = parser.parse_args(argv)
    try:
        lines = report(args.gds, measure(args.gds, cells.cell(args.cell), spec.load_design(args.point, args.sizes)))
    except Error as error:
        lines = [f"{title}: {args.gds}", f"FAIL {title}: {error}"]
    print("\n".join(lines))
    return 0 if lines[-1] == f"PASS {title}" else 1
