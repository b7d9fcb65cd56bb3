# ---------------------------------------------------------------------------
# check_centroid.py : common-centroid placement of the array, from the GDS
# ---------------------------------------------------------------------------
#
# The project's own check: the kit's mismatch model has no gradient term,
# so no simulation sees a broken placement. Run with $PYTHON_EXE, which
# has KLayout.

import statistics
import sys

from . import gds

# Largest centroid offset, as a fraction of the unit pitch on each axis
TOLERANCE_PITCH = 0.1
TITLE           = "common centroid"
MODULE          = "arorampbias.layout.check_centroid"
ABOUT           = "common-centroid placement of the array of a cell"


def centres(gates):
    """Centre of each unit's gate, in database units."""
    return {name: gate.bbox().center() for name, gate in gates.items()}


def placed_rows(gates, points):
    """Units whose gates overlap in y form a row; each row left to right."""
    rows, top = [], None
    for name in sorted(gates, key=lambda name: gates[name].bbox().bottom):
        box = gates[name].bbox()
        if top is None or box.bottom > top:
            rows.append([])
            top = box.top
        rows[-1].append(name)
        top = max(top, box.top)
    return [sorted(row, key=lambda name: points[name].x) for row in rows]


def row_levels(rows, points):
    """Median y of each row."""
    return [statistics.median(points[name].y for name in row) for row in rows]


def pitches(rows, points, levels):
    """Median spacing of neighbours in a row, and least spacing of row levels (the first again for one row)."""
    across = [points[b].x - points[a].x for row in rows for a, b in zip(row, row[1:])]
    if not across or min(across) <= 0:
        raise gds.CheckError("the array has no two units side by side in a row")
    down = [b - a for a, b in zip(levels, levels[1:])]
    pitch_x = statistics.median(across)
    return pitch_x, (min(down) if down else pitch_x)


def measure(path, cell, point):
    """Each group's centroid offset from the array's centre, and the rows' ends."""
    layout, top = gds.load(path, cell.NAME)
    gates = gds.unit_gates(layout, top, str(path))
    planned = gds.planned_rows(cell, point, gates, str(path))
    roles = {device.name: device for row in planned for device in row}
    points = centres(gates)

    # Medians, so that a misplaced group moves neither the yardstick nor
    # the centre that it is measured against
    rows = placed_rows(gates, points)
    levels = row_levels(rows, points)
    pitch_x, pitch_y = pitches(rows, points, levels)
    xs = [p.x for p in points.values()]
    centre_x, centre_y = (min(xs) + max(xs)) / 2.0, (min(levels) + max(levels)) / 2.0

    groups = {}
    for name, device in roles.items():
        if device.role != "dummy":
            groups.setdefault(device.drain, []).append(points[name])
    offsets = {}
    for drain, members in sorted(groups.items()):
        dx = sum(p.x for p in members) / len(members) - centre_x
        dy = sum(p.y for p in members) / len(members) - centre_y
        offsets[drain] = (len(members), dx, dy)

    ends = [(row[0], row[-1]) for row in rows]
    return {"to_um": lambda value: gds.microns(layout, value), "centre": (centre_x, centre_y),
            "pitch": (pitch_x, pitch_y), "offsets": offsets, "rows": rows,
            "open_ends": [name for pair in ends for name in pair if roles[name].role != "dummy"]}


def report(path, figures):
    """The report's lines, ending in PASS or FAIL."""
    to_um = figures["to_um"]
    pitch_x, pitch_y = figures["pitch"]
    centre_x, centre_y = figures["centre"]
    lines = [f"{TITLE}: {path}",
             f"  centre: {to_um(centre_x):.3f}, {to_um(centre_y):.3f} um; pitch {to_um(pitch_x):.3f} um "
             f"in a row, {to_um(pitch_y):.3f} um between rows; tolerance {TOLERANCE_PITCH:g} pitch",
             f"  rows: {len(figures['rows'])} of {', '.join(str(len(row)) for row in figures['rows'])} units"]
    off = []
    for drain, (count, dx, dy) in figures["offsets"].items():
        lines.append(f"  group {drain}: {count} units, offset {to_um(dx):+.3f}, {to_um(dy):+.3f} um "
                     f"({dx / pitch_x:+.3f}, {dy / pitch_y:+.3f} pitch)")
        if abs(dx) > TOLERANCE_PITCH * pitch_x or abs(dy) > TOLERANCE_PITCH * pitch_y:
            off.append(drain)
    if figures["open_ends"]:
        lines.append(f"  row ends without a dummy: {', '.join(figures['open_ends'])}")
    faults = []
    if off:
        faults.append(f"centroid off the centre by over {TOLERANCE_PITCH:g} pitch for {', '.join(off)}")
    if figures["open_ends"]:
        faults.append("a row does not end in a dummy")
    lines.append(f"FAIL {TITLE}: {'; '.join(faults)}" if faults else f"PASS {TITLE}")
    return lines


def main(argv=None):
    return gds.run_check(MODULE, TITLE, ABOUT, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
