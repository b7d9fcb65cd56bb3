# ---------------------------------------------------------------------------
# make_cases.py : generator of every .gds file in this folder
# ---------------------------------------------------------------------------
#
# Run from the project root with $PYTHON_EXE, which has KLayout:
#   $PYTHON_EXE tests/cases/layout_checks/make_cases.py [OUTDIR]

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from arorampbias import kit, spec
from arorampbias.cells import rampsink
from arorampbias.layout import gds

POINT = ROOT / kit.DEFAULT_POINT
SIZES = ROOT / "tests" / "cases" / "sizes" / "default.json"

# GDS library name of every case, the mark that this script wrote it
LIBRARY = "make_cases.py"

# Sizes in nm, after the real cell
DBU         = 0.001
PITCH       = 2670
ROW_PITCH   = 17480
DIFF        = db.Box(-7040, -745, 7040, 745)
POLY        = db.Box(-6750, -1185, 6750, 1185)
WIDE_DIFF   = db.Box(-7040, -1490, 7040, 1490)
WIDE_POLY   = db.Box(-6750, -1930, 6750, 1930)
UNIT_CELL   = "rampsink_unit"
WIDE_CELL   = f"{UNIT_CELL}_w2p98_l13p5"
RING_WIDTH  = 410
RING_MARGIN = 1000
UNIT_MARGIN = 300
ENCLOSURE   = 125

# Moves of the group output_drain1, just over and just under 0.1 pitch
OVER_X      = 270
UNDER_X     = 265
OVER_Y      = 1765
UNDER_Y     = 1730


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def placement(rows):
    """Name, column and row of every planned unit; the first row on top."""
    return [(device.name, column, row)
            for row, devices in enumerate(rows)
            for column, device in enumerate(devices)]


def centres(units, moves=None):
    """Gate centre in nm and row of every unit, moved by moves[name] if given."""
    moves = moves or {}
    rows = 1 + max(row for _, _, row in units)
    points = {}
    for name, column, row in units:
        dx, dy = moves.get(name, (0, 0))
        points[name] = (column * PITCH + dx, (rows - 1 - row) * ROW_PITCH + dy, row)
    return points


def group(rows, drain):
    """Names of the units on one drain net."""
    return [device.name for devices in rows for device in devices if device.drain == drain]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def ring_pieces(inner, gap):
    """Four bars of a ring around inner, with a gap of gap nm in the top bar."""
    outer  = inner.enlarged(RING_WIDTH, RING_WIDTH)
    bottom = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    top    = db.Box(outer.left, inner.top, outer.right, outer.top)
    left   = db.Box(outer.left, inner.bottom, inner.left, inner.top)
    right  = db.Box(inner.right, inner.bottom, outer.right, inner.top)
    if not gap:
        return [bottom, top, left, right]
    middle = inner.center().x
    low, high = middle - gap // 2, middle + gap - gap // 2
    return [bottom, left, right,
            db.Box(top.left, top.bottom, low, top.top),
            db.Box(high, top.bottom, top.right, top.top)]


def write(path, points, ring="closed", gap=0, wide=(), rings=None, names=None, arrayed=None):
    """One case: the array at points, the units named in wide at twice the W, and p-tap drawn as ring says.

    rings: units and margin of each ring, if not one ring around the array
    names: name property of a unit, or None for none, if not its own name
    arrayed: a unit placed as one array instance with the unit it names"""
    names = names or {}
    arrayed = arrayed or {}
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("rampsink")
    layer = {name: layout.layer(*numbers) for name, numbers in gds.LAYERS.items()}

    # unit gates, of the common width and of twice it
    cells = {}
    for name, diff, poly in ((UNIT_CELL, DIFF, POLY), (WIDE_CELL, WIDE_DIFF, WIDE_POLY)):
        if name == WIDE_CELL and not wide:
            continue
        cells[name] = (layout.create_cell(name), diff, poly)
        cells[name][0].shapes(layer["diff"]).insert(diff)
        cells[name][0].shapes(layer["poly"]).insert(poly)

    # array, each row turned as in the real cell
    boxes = {}
    repeated = set(arrayed.values())
    for name in sorted(points):
        x, y, row = points[name]
        unit, diff, poly = cells[WIDE_CELL if name in wide else UNIT_CELL]
        place = db.Trans(db.Trans.R90 if row == 0 else db.Trans.R270, x, y)
        boxes[name] = diff.transformed(place) & poly.transformed(place)
        if name in repeated:
            continue
        if name in arrayed:
            other_x, other_y, _ = points[arrayed[name]]
            step = db.Vector(other_x - x, other_y - y)
            instance = db.CellInstArray(unit.cell_index(), place, step, db.Vector(0, 0), 2, 1)
        else:
            instance = db.CellInstArray(unit.cell_index(), place)
        label = names.get(name, name)
        if label is None:
            top.insert(instance)
        else:
            top.insert(instance, layout.properties_id([[gds.NAME_PROPERTY, label]]))
    array = db.Box()
    for box in boxes.values():
        array += box

    # p-tap on tap and select: rings, or one sheet over the array
    if ring != "missing":
        select = layer["nsdm"] if ring == "nsdm" else layer["psdm"]
        if ring == "sheet":
            pieces = [array.enlarged(RING_MARGIN, RING_MARGIN)]
        else:
            pieces = []
            for units, margin in rings or [(points, RING_MARGIN)]:
                inner = db.Box()
                for name in units:
                    inner += boxes[name]
                pieces += ring_pieces(inner.enlarged(margin, margin), gap)
        for piece in pieces:
            top.shapes(layer["tap"]).insert(piece)
            top.shapes(select).insert(piece.enlarged(ENCLOSURE, ENCLOSURE))

    options = db.SaveLayoutOptions()
    options.format                = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname          = LIBRARY
    layout.write(str(path), options)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def cases():
    """File name and drawing of every case."""
    rows = rampsink.layout_plan(spec.load_design(POINT, SIZES))["rows"]
    units = placement(rows)
    output = group(rows, "output_drain1")
    moved = lambda dx, dy: centres(units, {name: (dx, dy) for name in output})

    # row 1 with its last dummy and its neighbour swapped
    first = [entry for entry in units if entry[2] == 0]
    swapped = {first[-1][0]: first[-2][1], first[-2][0]: first[-1][1]}
    open_end = [(name, swapped.get(name, column), row) for name, column, row in units]

    # row 2 in the order of row 1, not turned end for end
    last = max(column for _, column, _ in units)
    copied = [(name, last - column if row == 1 else column, row) for name, column, row in units]

    # a planned unit left out, and a unit the plan lacks
    missing = [entry for entry in units if entry[0] != output[-1]]
    extra = units + [("XOUT5_1", last + 1, 0)]

    # a ring around one row; and that with a ring around the first unit of the other row
    top, bottom = ([device.name for device in devices] for devices in rows)
    one_row    = {"rings": [(top, RING_MARGIN)]}
    two_top    = {"rings": [(top, RING_MARGIN), (bottom[:1], UNIT_MARGIN)]}
    two_bottom = {"rings": [(bottom, RING_MARGIN), (top[:1], UNIT_MARGIN)]}

    # a unit without a name, a name given twice, and both dummies of row 1 as one array instance
    unnamed = {"names": {output[-1]: None}}
    twice   = {"names": {output[-1]: output[0]}}
    arrayed = {"arrayed": {top[0]: top[-1]}}

    return {
        "ring_closed.gds":        (centres(units),      {}),
        "ring_gap_wide.gds":      (centres(units),      {"gap": 420}),
        "ring_gap_narrow.gds":    (centres(units),      {"gap": 400}),
        "ring_nsdm.gds":          (centres(units),      {"ring": "nsdm"}),
        "ring_missing.gds":       (centres(units),      {"ring": "missing"}),
        "ring_sheet.gds":         (centres(units),      {"ring": "sheet"}),
        "ring_one_row.gds":       (centres(units),      one_row),
        "ring_two_top.gds":       (centres(units),      two_top),
        "ring_two_bottom.gds":    (centres(units),      two_bottom),
        "output_right_over.gds":  (moved(OVER_X, 0),    {}),
        "output_left_over.gds":   (moved(-OVER_X, 0),   {}),
        "output_right_under.gds": (moved(UNDER_X, 0),   {}),
        "output_left_under.gds":  (moved(-UNDER_X, 0),  {}),
        "output_up_over.gds":     (moved(0, OVER_Y),    {}),
        "output_up_under.gds":    (moved(0, UNDER_Y),   {}),
        "output_down_over.gds":   (moved(0, -OVER_Y),   {}),
        "output_down_under.gds":  (moved(0, -UNDER_Y),  {}),
        "row_end_open.gds":       (centres(open_end),   {}),
        "row_copied.gds":         (centres(copied),     {}),
        "unit_missing.gds":       (centres(missing),    {}),
        "unit_extra.gds":         (centres(extra),      {}),
        "unit_wide.gds":          (centres(units),      {"wide": group(rows, "output_drain2")}),
        "unit_unnamed.gds":       (centres(units),      unnamed),
        "unit_named_twice.gds":   (centres(units),      twice),
        "unit_arrayed.gds":       (centres(units),      arrayed),
    }


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    out.mkdir(parents=True, exist_ok=True)
    for name, (points, drawing) in cases().items():
        write(out / name, points, **drawing)
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
