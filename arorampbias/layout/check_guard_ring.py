# ---------------------------------------------------------------------------
# check_guard_ring.py : p-tap ring around the array, from the GDS
# ---------------------------------------------------------------------------
#
# The project's own check: signoff judges no guard ring, and DRC and LVS
# pass a layout without one. Run with $PYTHON_EXE, which has KLayout.

import sys

from . import gds

# A gap up to the ring's own width is read as closed
TOLERANCE_UM = 0.41
SEARCH_UM    = 20.0
TITLE        = "guard ring"
MODULE       = "arorampbias.layout.check_guard_ring"
ABOUT        = "p-tap guard ring around the array of a cell"


def hull(polygon):
    """The polygon with its holes filled."""
    db = gds.klayout()
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def enclosing(taps, gates, grow):
    """The tap polygon, grown by grow, whose outline holds every gate; None if there is none."""
    for polygon in taps.sized(grow).merged().each():
        if (gates - hull(polygon)).is_empty():
            return polygon
    return None


def held(polygon, gates):
    """Names of the gates that lie wholly in the polygon's holes."""
    db = gds.klayout()
    holes = hull(polygon) - db.Region(polygon)
    return sorted(name for name, gate in gates.items() if (gate - holes).is_empty())


def fullest_ring(taps, gates, grow):
    """The tap polygon, grown by grow, whose holes hold the most gates (the first of equals), and those."""
    best, names = None, []
    for polygon in taps.sized(grow).merged().each():
        inside = held(polygon, gates)
        if len(inside) > len(names):
            best, names = polygon, inside
    return best, names


def least_growth(taps, gates, limit):
    """The least growth in database units that closes a ring around the gates, or None up to limit."""
    if enclosing(taps, gates, limit) is None:
        return None
    low, high = -1, limit
    while high - low > 1:
        middle = (low + high) // 2
        if enclosing(taps, gates, middle) is None:
            low = middle
        else:
            high = middle
    return high


def measure(path, cell, point):
    """Figures of the ring: its extent, the gap that it closes over, the units outside it, and the verdict."""
    db = gds.klayout()
    layout, top = gds.load(path, cell.NAME)
    gates = gds.unit_gates(layout, top, str(path))
    gds.planned_rows(cell, point, gates, str(path))
    array = db.Region()
    for gate in gates.values():
        array += gate
    taps = gds.region(layout, top, "tap") & gds.region(layout, top, "psdm")

    to_um = lambda value: gds.microns(layout, value)
    limit = round(SEARCH_UM / layout.dbu)
    bridge = int((TOLERANCE_UM / 2 + 1e-9) / layout.dbu)
    figures = {"units": len(gates), "array": array.bbox(), "taps": taps.count(), "to_um": to_um,
               "ring": None, "gap_um": None, "outside": [], "covered": False, "passed": False}

    # The gates must lie in the holes of one tap polygon, grown to bridge
    # the gaps that the tolerance allows; its outline alone also holds a
    # gate under the tap
    ring, inside = fullest_ring(taps, gates, bridge)
    if ring is not None and len(inside) < len(gates):
        return dict(figures, ring=ring.bbox().enlarged(-bridge, -bridge),
                    outside=sorted(set(gates) - set(inside)))
    grow = least_growth(taps, array, limit if ring is None else bridge)
    if grow is None:
        return figures
    if ring is None and grow <= bridge:
        return dict(figures, covered=True)
    box = enclosing(taps, array, grow).bbox().enlarged(-grow, -grow)
    return dict(figures, ring=box, gap_um=2 * to_um(grow), passed=ring is not None)


def box_text(box, to_um):
    return (f"{to_um(box.left):.3f}, {to_um(box.bottom):.3f} to "
            f"{to_um(box.right):.3f}, {to_um(box.top):.3f} um")


def report(path, figures):
    """The report's lines, ending in PASS or FAIL."""
    to_um = figures["to_um"]
    lines = [f"{TITLE}: {path}",
             f"  array: {figures['units']} units, gates over {box_text(figures['array'], to_um)}",
             f"  p-tap: {figures['taps']} merged shapes"]
    if figures["covered"]:
        lines += [f"  ring: none; the p-tap, grown by {TOLERANCE_UM / 2:g} um, covers the gates",
                  f"FAIL {TITLE}: no p-tap ring around the array"]
        return lines
    if figures["ring"] is None:
        lines += [f"  ring: none encloses the array, even grown by {SEARCH_UM:g} um",
                  f"FAIL {TITLE}: no p-tap ring around the array"]
        return lines
    lines.append(f"  ring: {box_text(figures['ring'], to_um)}")
    outside = ", ".join(figures["outside"])
    if outside:
        lines += [f"  outside the ring: {len(figures['outside'])} of {figures['units']} units, {outside}",
                  f"FAIL {TITLE}: units outside the ring: {outside}"]
        return lines
    gap = figures["gap_um"]
    if gap == 0:
        lines.append(f"  gap: none (tolerance {TOLERANCE_UM:g} um)")
    else:
        lines.append(f"  gap: {gap:.3f} um, the widest that the taps must bridge to enclose the array "
                     f"(tolerance {TOLERANCE_UM:g} um)")
    if figures["passed"]:
        lines.append(f"PASS {TITLE}")
    else:
        lines.append(f"FAIL {TITLE}: a gap of {gap:.3f} um, over the {TOLERANCE_UM:g} um tolerance")
    return lines


def main(argv=None):
    return gds.run_check(MODULE, TITLE, ABOUT, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
