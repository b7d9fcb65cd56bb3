#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# study.py : rampsink unit and gate line sized for noise
# ---------------------------------------------------------------------------

import argparse
import copy
import json
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from arorampbias import kit, markdown, netlist, ngspice, spec   # noqa: E402
from arorampbias.cells import rampsink                          # noqa: E402
from arorampbias.post import noise as post                      # noqa: E402

POINT   = ROOT / kit.DEFAULT_POINT
BENCHES = ROOT / "benches" / "rampsink"
STANDIN = ROOT / "benches" / "standin.spice"
BUILD   = ROOT / "build" / "studies" / "sink_noise"
POINTS  = Path(__file__).resolve().parent / "points.md"
COMMAND = ".venv/bin/python studies/sink_noise/study.py"
JOBS    = 7
VDD_V   = 1.2

# Each bench's includes, and the run folder's own file for each
INCLUDES = {
    ".include $ROOT/build/netlist/bench_bias.spice": ".include bench_bias.spice",
    ".include $ROOT/benches/standin.spice":          ".include standin.spice",
}

# ---------------------------------------------------------------------------
# Corners, rows and benches
# ---------------------------------------------------------------------------

HOT = tuple(name for name, (_, temp) in kit.CORNERS.items() if temp == 125)


class StudyError(RuntimeError):
    """A run or a figure that the study cannot use."""


def row_limit(name):
    """The max of a row of the specification's limits."""
    limits = tomllib.loads((ROOT / "signoff" / "rampbias.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    if name not in rows or "max" not in rows[name]:
        raise StudyError(f"signoff/rampbias.limits.toml: row {name} with a max is missing")
    return float(rows[name]["max"])


NOISE_MAX_MV     = row_limit("ramp_noise")
FLATNESS_MAX_PCT = row_limit("ramp_flatness")

BENCH_FIGURES = {
    "flatness": ("ramp_change_pct", "rout_mohm", "iramp_ua"),
    "noise":    ("iramp_ua",),
    "ramp":     ("repeat_err_mv", "zero_err_mv", "slope_change_pct", "icap_ua"),
}

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

# Unit lengths and W/L ratios. The lengths stop at the model's longest bin
# (20.2 um). The starting unit, of studies/sink_first_point, is 1.56/13.5.
LENGTHS_UM    = (13.5, 16.0, 18.0, 20.0)
RATIOS        = (0.085, 0.10, 0.105, 0.11, 0.1156, 0.13)
SHIFTS_V      = (0.04, 0.06, 0.08, 0.10, 0.12, 0.14)
FINGERS       = (0, 70, 140, 210, 280)
GRID_FINGERS  = 140
LEADING       = 4
NOISE_TOL_MV  = 0.005


@dataclass(frozen=True)
class Point:
    unit_w:  float
    unit_l:  float
    shift:   float
    fingers: int

    @property
    def tag(self):
        return f"u{self.unit_w:g}x{self.unit_l:g}_s{self.shift:g}_k{self.fingers}"

    @property
    def unit(self):
        return f"{self.unit_w:g}/{self.unit_l:g}"

    @property
    def area(self):
        return self.unit_w * self.unit_l


def unit_size(length, ratio):
    """W on a 0.01 um step for a length and W/L."""
    return round(length * ratio, 2), length


def design_point(base, point):
    design = copy.deepcopy(base)
    design["rampsink"].update(unit_w=point.unit_w, unit_l=point.unit_l,
                              cascode_shift_v=point.shift, gate_capacitor_fingers=point.fingers)
    design["rampsink"]["source"] = "studies/sink_noise"
    if point.fingers > 0:
        spec.check_design(design, f"point {point.tag}")
    return design


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def bench_text(bench):
    """The bench with its includes pointed at the run folder's own files."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for include, local in INCLUDES.items():
        if sum(line.strip() == include for line in text.splitlines()) != 1:
            raise StudyError(f"benches/rampsink/{bench}.sp: expected one line `{include}`")
        text = text.replace(include, local)
    return text


def run_files(base, point, bench, corner, texts):
    """The deck, cell, bias, stand-in and .spiceinit of one run: the bench unchanged behind a corner header."""
    process, temp = kit.CORNERS[corner]
    models = ngspice.kit_models()
    design = design_point(base, point)
    title  = f"* sink_noise {bench} : {point.tag} at {corner}"
    header = (f".lib {models / 'sky130.lib.spice'} {process}\n.temp {temp}\n"
              f".param vdd = {VDD_V}\n.include rampsink.spice\n")
    return {
        ".spiceinit":       ngspice.spiceinit(models),
        "rampsink.spice":   netlist.cell_netlist(rampsink, design, source=f"studies/sink_noise ({point.tag})"),
        "bench_bias.spice": netlist.bench_bias(design, source=f"studies/sink_noise ({point.tag})"),
        "standin.spice":    texts["standin"],
        "run.sp":           f"{title}\n{header}\n{texts[bench]}",
    }, design


def execute(base, key, texts):
    point, bench, corner = key
    folder = BUILD / point.tag / f"{corner}.{bench}"
    where  = str(folder.relative_to(BUILD))
    files, design = run_files(base, point, bench, corner, texts)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    log = ngspice.simulate("run.sp", folder, where, log_name="run.log")
    figures = ngspice.read_figures(log, BENCH_FIGURES[bench], where)
    if bench == "noise":
        try:
            figures.update(post.figures(folder, design))
        except post.NoiseError as error:
            raise StudyError(f"{where}: {error}") from None
    return figures


def execute_all(base, keys, texts, results):
    """Runs every key that no earlier stage ran; a failed run stops the study."""
    fresh = [key for key in dict.fromkeys(keys) if key not in results]
    print(f"  {len(fresh)} runs, {JOBS} at a time", flush=True)
    results.update(ngspice.run_all({key: (execute, (base, key, texts)) for key in fresh}, JOBS))


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

def worst(results, point, bench, figure, corners):
    """Greatest figure over the corners, and its corner."""
    values = [(results[(point, bench, corner)][figure], corner) for corner in corners]
    return max(values, key=lambda pair: pair[0])


def margin(noise_mv, flatness_pct):
    """The smaller of the two rows' margins, as a fraction of each limit."""
    return min((NOISE_MAX_MV - noise_mv) / NOISE_MAX_MV, (FLATNESS_MAX_PCT - flatness_pct) / FLATNESS_MAX_PCT)


def point_margin(results, point, corners=HOT):
    return margin(worst(results, point, "noise", "ramp_noise_mv", corners)[0],
                  worst(results, point, "flatness", "ramp_change_pct", corners)[0])


def fewest_fingers(results, ladder):
    """Fewest fingers whose worst noise lies within NOISE_TOL_MV of the ladder's least."""
    figures = {point: worst(results, point, "noise", "ramp_noise_mv", HOT)[0] for point in ladder}
    least = min(figures.values())
    return min((point for point in ladder if figures[point] <= least + NOISE_TOL_MV),
               key=lambda point: point.fingers)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def figure_cells(results, point, bench, figure, corners, digits=3):
    value, corner = worst(results, point, bench, figure, corners)
    return [f"{value:.{digits}f}", corner]


def point_cells(results, point):
    """Worst noise, white-only and flatness at the hot corners, each with its corner, and the margin."""
    return [*figure_cells(results, point, "noise", "ramp_noise_mv", HOT, 4),
            *figure_cells(results, point, "noise", "white_noise_mv", HOT, 4),
            *figure_cells(results, point, "flatness", "ramp_change_pct", HOT),
            f"{100 * point_margin(results, point):.1f}"]


POINT_HEADER = ("Worst noise (mV)", "Corner", "Worst white-only (mV)", "Corner", "Worst flatness (%)", "Corner",
                "Least margin (%)")


def points_text(results, grid, ladders, slope_points, check_points, chosen):
    sections = [
        "<!-- Generated by studies/sink_noise/study.py from its runs; do not edit.\n"
        f"     Rerun `{COMMAND}`. -->\n\n# sink_noise: every point run\n",
        f"The chosen point is {chosen.tag}. Each figure is the worst over tt, ss, ff, sf and fs at 125 °C, "
        "with its corner, unless the section says otherwise. The least margin is the smaller of "
        "(1.2 mV − noise)/1.2 mV and (1 % − flatness)/1 %.\n",
        f"## 1. Grid\n\nEvery unit and shift, with {GRID_FINGERS} gate-line capacitor fingers.\n",
        markdown.table(("Unit W/L (µm)", "Area (µm²)", "Shift (V)", *POINT_HEADER),
                       [[point.unit, f"{point.area:.2f}", f"{point.shift:g}", *point_cells(results, point)]
                        for point in grid]) + "\n",
        "## 2. Gate-line capacitor\n\nThe leading grid points and the starting point over the gate-line "
        "capacitor, from none to 280 fingers.\n",
        markdown.table(("Unit W/L (µm)", "Shift (V)", "Fingers", *POINT_HEADER),
                       [[point.unit, f"{point.shift:g}", point.fingers, *point_cells(results, point)]
                        for ladder in ladders for point in ladder]) + "\n",
        "## 3. Ramp slope\n\nThe ramp bench for the leading points, each at its fingers, and the starting "
        "point.\n",
        markdown.table(("Point", "Least margin (%)", "Worst ramp_slope (%)", "Corner", "Worst ramp_repeat (mV)",
                        "Corner"),
                       [[point.tag, f"{100 * point_margin(results, point):.1f}",
                         *figure_cells(results, point, "ramp", "slope_change_pct", HOT, 2),
                         *figure_cells(results, point, "ramp", "repeat_err_mv", HOT)]
                        for point in slope_points]) + "\n",
        "## 4. Every corner\n\nThe chosen point and the starting point at all 15 corners.\n",
    ]
    for point in check_points:
        rows = [[corner, f"{results[(point, 'noise', corner)]['ramp_noise_mv']:.4f}",
                 f"{results[(point, 'noise', corner)]['white_noise_mv']:.4f}",
                 f"{results[(point, 'flatness', corner)]['ramp_change_pct']:.3f}",
                 f"{results[(point, 'noise', corner)]['iramp_ua']:.4f}"] for corner in kit.CORNERS]
        header = ("Corner", "Noise (mV)", "White-only (mV)", "Flatness (%)", "I_ramp (µA)")
        sections.append(f"### {point.tag}\n\n" + markdown.table(header, rows) + "\n")
    return "\n".join(sections)


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="rampsink unit and gate line sized for noise")
    parser.parse_args(argv)

    ngspice.kit_models()
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    base    = spec.load_design(POINT)
    texts   = {bench: bench_text(bench) for bench in BENCH_FIGURES} | {"standin": STANDIN.read_text()}
    results = {}
    start   = Point(1.56, 13.5, 0.08, GRID_FINGERS)

    # every unit and shift, both rows
    print("grid", flush=True)
    units = [unit_size(length, ratio) for length in LENGTHS_UM for ratio in RATIOS]
    grid  = [Point(w, l, shift, GRID_FINGERS) for w, l in units for shift in SHIFTS_V]
    if start not in grid:
        raise StudyError("the starting point is not on the grid")
    execute_all(base, [(point, bench, corner) for point in grid for bench in ("flatness", "noise")
                       for corner in HOT], texts, results)

    # gate-line capacitor of the leading points and the start
    print("gate-line capacitor", flush=True)
    leading = sorted(grid, key=lambda point: -point_margin(results, point))[:LEADING]
    ladders = [[Point(point.unit_w, point.unit_l, point.shift, fingers) for fingers in FINGERS]
               for point in dict.fromkeys(leading + [start])]
    execute_all(base, [(point, bench, corner) for ladder in ladders for point in ladder
                       for bench in ("flatness", "noise") for corner in HOT], texts, results)
    picked = {ladder[0]: fewest_fingers(results, ladder) for ladder in ladders}
    leading = sorted((picked[Point(p.unit_w, p.unit_l, p.shift, FINGERS[0])] for p in leading),
                     key=lambda point: -point_margin(results, point))

    # ramp slope of the leading points and the start, for the record
    print("ramp", flush=True)
    slope_points = list(dict.fromkeys(leading + [start]))
    execute_all(base, [(point, "ramp", corner) for point in slope_points for corner in HOT], texts, results)
    chosen = leading[0]

    # chosen and start at every corner
    print("every corner", flush=True)
    check_points = list(dict.fromkeys([chosen, start]))
    execute_all(base, [(point, bench, corner) for point in check_points for bench in ("flatness", "noise")
                       for corner in kit.CORNERS], texts, results)

    POINTS.write_text(points_text(results, grid, ladders, slope_points, check_points, chosen))
    (BUILD / "results.json").write_text(json.dumps(
        [{"point": point.tag, "bench": bench, "corner": corner, **figures}
         for (point, bench, corner), figures in results.items()], indent=1) + "\n")

    noise_mv, noise_corner = worst(results, chosen, "noise", "ramp_noise_mv", kit.CORNERS)
    flat_pct, flat_corner  = worst(results, chosen, "flatness", "ramp_change_pct", kit.CORNERS)
    print(f"chosen {chosen.tag}: unit {chosen.unit} um, shift {chosen.shift:g} V, {chosen.fingers} fingers")
    print(f"  worst noise {noise_mv:.4f} mV at {noise_corner}, worst flatness {flat_pct:.3f} % at {flat_corner}")
    sink = base["rampsink"]
    held = (sink["unit_w"], sink["unit_l"], sink["cascode_shift_v"], sink["gate_capacitor_fingers"]) == \
           (chosen.unit_w, chosen.unit_l, chosen.shift, chosen.fingers)
    print(f"{kit.DEFAULT_POINT} {'holds' if held else 'does not hold'} the chosen point")
    print(f"wrote {POINTS.relative_to(ROOT)} and {(BUILD / 'results.json').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ngspice.NgspiceError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
