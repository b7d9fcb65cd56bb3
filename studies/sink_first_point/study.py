#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# study.py : sizes of the cell rampsink from ngspice runs
# ---------------------------------------------------------------------------

import argparse
import copy
import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import jinja2

ROOT  = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import measure                                                          # noqa: E402
from arorampbias import kit, markdown, netlist, ngspice, spec, studies  # noqa: E402
from arorampbias.cells import rampsink                                  # noqa: E402
from arorampbias.studies import StudyError, with_local_includes         # noqa: E402

POINT   = ROOT / kit.DEFAULT_POINT
CONFIG  = ROOT / "signoff" / "rampbias.toml"
BENCHES = ROOT / "benches" / "rampsink"
STANDIN = ROOT / "benches" / "standin.spice"
BUILD   = ROOT / "build" / "studies" / "sink_first_point"
COMMAND = ".venv/bin/python studies/sink_first_point/study.py"
JOBS    = 2

# ---------------------------------------------------------------------------
# Corners and rows
# ---------------------------------------------------------------------------

TELLING = ("ss_125", "ff_125", "tt_27", "ss_m40", "sf_m40")
VDD_V   = 1.2

ROW_NAMES = ("ramp_flatness", "ramp_slope", "ramp_repeat", "output_share", "output_line",
             "output_to_ramp", "output_to_output")
BENCH_FIGURES = {
    "flatness":   ("ramp_change_pct", "rout_mohm", "iramp_ua"),
    "ramp":       ("repeat_err_mv", "zero_err_mv", "slope_change_pct", "icap_ua"),
    "compliance": ("ratio_pct", "line_pct_per_v"),
    "coupling":   ("rise_err_mv", "fall_err_mv", "ramp_err_mv", "output_dev_pct"),
}


# The first round's 40 um cascode slows the ramps past the coupling bench's
# 34 ns release, where that bench gives no figure, so it is not run there.
FIRST_ROUND_BENCHES = {bench: BENCH_FIGURES[bench] for bench in ("flatness", "ramp", "compliance")}


def load_rows():
    """The rows of the sign-off configuration that this study judges, with their limits."""
    return studies.load_rows(ROW_NAMES, BENCH_FIGURES, CONFIG)


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

RAMP_CAP_F    = 100e-15
PORT_HZ       = 50e6
LINE_HZ       = 100e3
VCAP_MID_V    = 0.65
VCAP_KNEE_V   = 0.4
HEADROOM_V    = (0.30, 0.35, 0.40)
PORT_V        = (0.300, 0.325, 0.350, 0.375, 0.400, 0.425, 0.450, 0.475, 0.500,
                 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
SCAN_CORNERS  = ("ss_125", "ff_125", "tt_27", "ss_m40", "sf_m40", "fs_m40")
SLOPE_EDGES   = (0.95, 0.85, 0.75, 0.65, 0.55, 0.45, 0.35)
SLOPE_MIDDLE  = (0.70, 0.60)
COARSE_SHIFTS = tuple(round(0.02 + 0.04 * k, 2) for k in range(8))


@dataclass(frozen=True)
class Candidate:
    cascode_w:        float
    cascode_l:        float
    output_cascode_w: float
    shift:            float
    cascode_fingers:  int
    output_fingers:   int

    @property
    def size_tag(self):
        return (f"c{self.cascode_w:g}x{self.cascode_l:g}_o{self.output_cascode_w:g}"
                f"_f{self.cascode_fingers}x{self.output_fingers}")

    @property
    def tag(self):
        return f"{self.size_tag}_s{self.shift:g}"

    def values(self):
        return {"cascode_w": self.cascode_w, "cascode_l": self.cascode_l,
                "output_cascode_w": self.output_cascode_w, "cascode_shift_v": self.shift,
                "cascode_capacitor_fingers": self.cascode_fingers,
                "output_cascode_capacitor_fingers": self.output_fingers}


FIRST_ROUND = Candidate(cascode_w=40.0, cascode_l=1.0, output_cascode_w=20.0, shift=0.04,
                        cascode_fingers=40, output_fingers=60)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    stage:     str
    candidate: Candidate
    deck:      str
    process:   str
    temps:     tuple
    shifts:    tuple = ()
    gate:      int   = None

    @property
    def corners(self):
        return [kit.corner_name(self.process, temp) for temp in self.temps]

    @property
    def folder(self):
        if self.deck == "scan":
            bare = "" if self.gate is None else f"_k{self.gate}"
            return BUILD / self.stage / (self.candidate.size_tag + bare) / self.process
        return BUILD / self.stage / self.candidate.tag / f"{self.corners[0]}.{self.deck}"

    @property
    def name(self):
        return str(self.folder.relative_to(BUILD))


def scan_runs(stage, candidate, shifts, corners=tuple(kit.CORNERS), gate=None):
    """One run per process, its corners' temperatures and every shift inside."""
    runs = []
    for process in kit.PROCESSES:
        temps = tuple(temp for temp in kit.TEMPERATURES if kit.corner_name(process, temp) in corners)
        if temps:
            runs.append(Run(stage, candidate, "scan", process, temps, tuple(shifts), gate))
    return runs


def bench_runs(stage, candidate, benches, corners):
    return [Run(stage, candidate, bench, kit.CORNERS[corner][0], (kit.CORNERS[corner][1],))
            for corner in corners for bench in benches]


def design_point(base, candidate, gate_fingers=None):
    point = copy.deepcopy(base)
    point["rampsink"].update(candidate.values())
    if gate_fingers is not None:
        point["rampsink"]["gate_capacitor_fingers"] = gate_fingers
    if point["rampsink"]["gate_capacitor_fingers"] > 0:
        spec.check_design(point, f"point {candidate.tag}")
    return point


def bench_circuit(text, where):
    """The bench's netlist without its control block, and its one `dc Vramp` sweep."""
    control = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not control:
        raise StudyError(f"{where}: no .control block")
    sweeps = re.findall(r"^dc\s+vramp\s.*$", control.group(1), re.MULTILINE | re.IGNORECASE)
    if len(sweeps) != 1:
        raise StudyError(f"{where}: expected one `dc Vramp` sweep, found {len(sweeps)}")
    circuit = text[:control.start()] + text[control.end():]
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.MULTILINE | re.IGNORECASE)
    return circuit.strip() + "\n", sweeps[0].strip()


def probes(point):
    """ngspice paths of the first sink unit and of the ramp cascode, and the sink's drain node."""
    sink, cascode = "xsink1", "xcasc"
    sink_model    = "m" + kit.model(point["rampsink"]["unit_device"])
    cascode_model = "m" + kit.model(point["rampsink"]["cascode_device"])
    return f"m.xdut.{sink}.{sink_model}", f"m.xdut.{cascode}.{cascode_model}", "xdut.sink"


def run_files(run, base, texts, templates):
    point   = design_point(base, run.candidate, run.gate)
    models  = ngspice.kit_models()
    title   = f"sink_first_point {run.deck} : {run.candidate.tag} at {', '.join(run.corners)}"

    if run.deck == "scan":
        circuit, sweep = bench_circuit(texts["flatness"], "flatness.sp")
        sink, cascode, node_x = probes(point)
        deck = templates.get_template("scan.sp.j2").render(
            title=title, library=models / "sky130.lib.spice", process=run.process, temps=run.temps,
            vdd=VDD_V, corners=run.corners, bench=circuit, sweep=sweep, shifts=run.shifts,
            sink=sink, cascode=cascode, node_x=node_x, vcap_mid=VCAP_MID_V,
            headroom=HEADROOM_V, port=PORT_V, frequency=f"{PORT_HZ:g}", line_frequency=f"{LINE_HZ:g}")
    else:
        deck = templates.get_template("bench.sp.j2").render(
            title=title, library=models / "sky130.lib.spice", process=run.process, temp=run.temps[0],
            vdd=VDD_V, bench=texts[run.deck])

    files = {
        ".spiceinit":       ngspice.spiceinit(models),
        "rampsink.spice":   netlist.cell_netlist(rampsink, point,
                                                 source=f"studies/sink_first_point ({run.candidate.tag})"),
        "bench_bias.spice": netlist.bench_bias(point, source=f"studies/sink_first_point ({run.candidate.tag})"),
        "standin.spice":    texts["standin"],
        "run.sp":           deck,
    }
    return files


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def same_inputs(folder, files):
    """A finished run whose every input file matches, for --reuse."""
    if not (folder / "run.log").is_file() or not (folder / "done").is_file():
        return False
    return all((folder / name).is_file() and (folder / name).read_text() == text for name, text in files.items())


def execute(run, base, texts, templates, reuse):
    """Figures of every corner of the run, keyed by corner."""
    files = run_files(run, base, texts, templates)
    if not (reuse and same_inputs(run.folder, files)):
        if run.folder.exists():
            shutil.rmtree(run.folder)
        run.folder.mkdir(parents=True)
        for name, text in files.items():
            (run.folder / name).write_text(text)
        log = ngspice.simulate("run.sp", run.folder, run.name, log_name="run.log")
        (run.folder / "done").write_text("")
    else:
        log = (run.folder / "run.log").read_text()
        measure.check_log(log, run.name)

    if run.deck == "ramp":
        figures = measure.read_figures(log, BENCH_FIGURES[run.deck], run.name)
        figures["steady_ns"] = 1e9 * measure.read_measure(log, "s_time", run.name)
        return {run.corners[0]: figures}
    if run.deck != "scan":
        return {run.corners[0]: measure.read_figures(log, BENCH_FIGURES[run.deck], run.name)}
    return scan_figures(run, log)


SCAN_FIGURES     = ("gm_sink", "id_sink", "vgs", "vcasc", "yline")
HEADROOM_FIGURES = ("vx", "vdsat_sink", "vdsat_casc", "vgs_casc", "vth_casc")


def scan_figures(run, log):
    names = []
    for corner in run.corners:
        for k in range(len(run.shifts)):
            tag = f"{corner}.s{k}"
            names += [f"{tag}.{figure}" for figure in SCAN_FIGURES]
            names += [f"{tag}.h{h}.{figure}" for h in range(len(HEADROOM_V)) for figure in HEADROOM_FIGURES]
            names += [f"{tag}.y{p}" for p in range(len(PORT_V))]
    printed = measure.read_figures(log, names, run.name)

    figures = {}
    for corner in run.corners:
        rows = []
        for k, shift in enumerate(run.shifts):
            tag   = f"{corner}.s{k}"
            row   = {figure: printed[f"{tag}.{figure}"] for figure in SCAN_FIGURES}
            curve = measure.read_curve(run.folder / f"{tag}.txt", ("iramp", "vx"), run.name)
            vcap, current = curve["scale"], curve["iramp"]
            port  = [measure.capacitance_f(printed[f"{tag}.y{p}"], PORT_HZ) for p in range(len(PORT_V))]
            middle = measure.interpolate(vcap, current, 0.8) - measure.interpolate(vcap, current, 0.5)
            row.update(
                shift        = shift,
                gm_id        = measure.gm_over_id(row["gm_sink"], row["id_sink"]),
                flatness_pct = measure.flatness_pct(vcap, current, VCAP_MID_V),
                low_end_pct  = measure.change_pct(vcap, current, vcap[0], VCAP_KNEE_V, VCAP_MID_V),
                upper_pct    = measure.change_pct(vcap, current, VCAP_KNEE_V, vcap[-1], VCAP_MID_V),
                rout_mohm    = 0.3 / middle / 1e6 if middle > 0 else math.inf,
                cline        = measure.capacitance_f(row["yline"], LINE_HZ),
                port_f       = port,
                slope_pct    = measure.quasi_static_slope_pct(vcap, current, list(PORT_V), port, RAMP_CAP_F,
                                                              SLOPE_EDGES, SLOPE_MIDDLE),
                headroom     = [{figure: printed[f"{tag}.h{h}.{figure}"] for figure in HEADROOM_FIGURES}
                                for h in range(len(HEADROOM_V))],
                vx_high      = curve["vx"][-1],
            )
            rows.append(row)
        figures[corner] = rows
    return figures


def execute_all(runs, base, texts, templates, reuse):
    """Results keyed by (candidate, corner, deck, gate); a failed run stops the batch."""
    keys = [(run.candidate, corner, run.deck, run.gate) for run in runs for corner in run.corners]
    if len(set(keys)) != len(keys):
        raise StudyError("two runs of one batch share a point, a corner and a deck")
    print(f"  {len(runs)} runs, {JOBS} at a time", flush=True)
    pool    = ThreadPoolExecutor(max_workers=JOBS)
    futures = [pool.submit(execute, run, base, texts, templates, reuse) for run in runs]
    results = {}
    try:
        for run, future in zip(runs, futures):
            for corner, figures in future.result().items():
                results[(run.candidate, corner, run.deck, run.gate)] = figures
            print(f"  done {run.name}", flush=True)
    except Exception:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results


def preflight():
    ngspice.kit_models()
    for path in [BENCHES / f"{bench}.sp" for bench in BENCH_FIGURES] + [STANDIN]:
        if not path.is_file():
            raise StudyError(f"{path} is missing")


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

SCAN_SIZES = ((0.5, 1.0), (0.5, 2.0), (0.5, 4.0), (0.5, 8.0), (0.5, 12.0), (0.5, 16.0),
              (0.75, 1.5), (0.75, 3.0), (0.75, 6.0), (0.75, 12.0),
              (1.0, 1.0), (1.0, 2.0), (1.0, 4.0), (1.0, 8.0), (1.0, 16.0), (1.0, 40.0))

# The flatness row is held with 0.1 point of margin, because the schematic
# has no junction or wiring capacitance and the bias branch will not hold
# the shift exactly.
FLATNESS_CEILING_PCT = 0.90
FRONTIER_PCT         = (0.80, 0.85, 0.90, 0.95, 1.00, math.inf)
FINE_STEPS           = (-0.03, -0.02, -0.01, 0.01, 0.02, 0.03)
BENCH_PICKS          = 3

# finger ladders, and what a smaller count may give away against the best
CASCODE_FINGERS      = (4, 10, 20, 40)
OUTPUT_FINGERS       = (4, 10, 20, 40, 60)
SLOPE_TOLERANCE_PCT  = 0.05
REPEAT_TOLERANCE_MV  = 0.05
DEVIATION_TOLERANCE  = 0.05
COUPLING_TOLERANCE   = 0.05


def scan_points(results):
    """Scan rows keyed by (size tag, shift), then by corner."""
    points = {}
    for (candidate, corner, deck, gate), rows in results.items():
        if deck == "scan" and gate is None:
            for row in rows:
                points.setdefault((candidate.size_tag, row["shift"]), {})[corner] = row
    return points


def summary(corners_rows, corners):
    flat  = {corner: corners_rows[corner]["flatness_pct"] for corner in corners}
    slope = {corner: corners_rows[corner]["slope_pct"] for corner in corners}
    return {"flatness": measure.worst(flat), "slope": measure.worst(slope)}


def best_shift(points, tag, ceiling, corners=SCAN_CORNERS):
    """The shift of one size with the least worst estimated slope whose worst flatness holds ceiling."""
    shifts = {shift: summary(rows, corners) for (size, shift), rows in points.items() if size == tag}
    slopes = {shift: value["slope"][1] for shift, value in shifts.items()}
    flats  = {shift: value["flatness"][1] for shift, value in shifts.items()}
    if not any(measure.meets(value, ceiling) for value in flats.values()):
        return None
    return measure.least_holding(slopes, flats, ceiling)[0]


def frontier(points, ceiling, corners=SCAN_CORNERS):
    """The scan point with the least worst estimated slope whose worst flatness holds ceiling."""
    slopes = {key: summary(rows, corners)["slope"][1] for key, rows in points.items()}
    flats  = {key: summary(rows, corners)["flatness"][1] for key, rows in points.items()}
    return measure.least_holding(slopes, flats, ceiling)


def bench_worst(results, candidate, bench, figure, corners):
    return measure.worst({corner: results[(candidate, corner, bench, None)][figure] for corner in corners})


def fewest_fingers(ladder, figures, tolerances):
    """The least count whose every figure lies within its tolerance of the best count's."""
    best = {name: min(figures[count][name] for count in ladder) for name in tolerances}
    for count in sorted(ladder):
        if all(figures[count][name] <= best[name] + tolerance for name, tolerance in tolerances.items()):
            return count
    raise StudyError("no finger count lies within tolerance of the best figures")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def decimal(value, digits=3):
    return f"{value:.{digits}f}"


def size_text(candidate):
    return f"{candidate.cascode_w:g}/{candidate.cascode_l:g}"


def scan_section(points, sizes):
    header = ["Cascode W/L (um)", "Shift (V)", "Worst flatness (%)", "Corner", "Worst slope estimate (%)",
              "Corner"] + [f"{corner} (%)" for corner in SCAN_CORNERS]
    lines  = []
    for candidate in sizes:
        for (tag, shift) in sorted(key for key in points if key[0] == candidate.size_tag):
            rows  = points[(tag, shift)]
            value = summary(rows, SCAN_CORNERS)
            lines.append([size_text(candidate), decimal(shift, 2), decimal(value["flatness"][1]),
                          value["flatness"][0], decimal(value["slope"][1], 2), value["slope"][0]]
                         + [f"{rows[corner]['flatness_pct']:.3f} / {rows[corner]['slope_pct']:.2f}"
                            for corner in SCAN_CORNERS])
    return markdown.table(header, lines)


def headroom_section(points, keys, corner):
    header = ["Cascode W/L (um)", "Shift (V)", "V_cap (V)", "V_x (V)", "Sink V_dsat (V)", "V_x - V_dsat (V)",
              "Cascode V_DS (V)", "Cascode V_dsat (V)", "Cascode V_GS - V_th (V)", "C_port (fF)"]
    lines  = []
    for label, tag, shift in keys:
        row = points[(tag, shift)][corner]
        for h, vcap in enumerate(HEADROOM_V):
            room = row["headroom"][h]
            port = row["port_f"][PORT_V.index(vcap)]
            lines.append([label, decimal(shift, 2), decimal(vcap, 2), decimal(room["vx"]),
                          decimal(room["vdsat_sink"]), decimal(room["vx"] - room["vdsat_sink"]),
                          decimal(vcap - room["vx"]), decimal(room["vdsat_casc"]),
                          decimal(room["vgs_casc"] - room["vth_casc"]), decimal(port * 1e15, 1)])
    return markdown.table(header, lines)


TABLE_FIGURES = dict(BENCH_FIGURES, ramp=BENCH_FIGURES["ramp"] + ("steady_ns",))


def bench_section(results, candidates, benches, corners):
    header = ["Point", "Corner"] + [f"{bench}.{figure}" for bench in benches for figure in TABLE_FIGURES[bench]]
    lines  = []
    for label, candidate in candidates:
        for corner in corners:
            lines.append([label, corner] + [decimal(results[(candidate, corner, bench, None)][figure])
                                            for bench in benches for figure in TABLE_FIGURES[bench]])
    return markdown.table(header, lines)


def rows_section(results, rows, candidates, corners):
    header = ["Row", "Kind", "Limit"] + [f"{label} worst" for label, _ in candidates] + \
             [f"{label} corner" for label, _ in candidates]
    lines  = []
    for row in rows:
        worsts = [bench_worst(results, candidate, row.bench, row.figure, corners) for _, candidate in candidates]
        lines.append([row.name, row.kind, f"{row.limit:g} {row.unit}"]
                     + [decimal(value) for _, value in worsts] + [corner for corner, _ in worsts])
    return markdown.table(header, lines)


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes of the cell rampsink")
    parser.add_argument("--reuse", action="store_true",
                        help="keep finished runs whose input files are unchanged")
    args = parser.parse_args(argv)

    preflight()
    if BUILD.exists() and not args.reuse:
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True, exist_ok=True)

    rows  = load_rows()
    base  = spec.load_design(POINT)
    texts = {bench: with_local_includes((BENCHES / f"{bench}.sp").read_text(), f"{bench}.sp")
             for bench in BENCH_FIGURES} | {"standin": STANDIN.read_text()}
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(STUDY / "decks"),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    results = {}

    def runner(runs):
        """Runs what no earlier stage ran; every result lands in one table."""
        fresh = [run for run in runs
                 if any((run.candidate, corner, run.deck, run.gate) not in results for corner in run.corners)]
        if fresh:
            results.update(execute_all(fresh, base, texts, templates, args.reuse))

    def sized(cascode_w, cascode_l, shift=FIRST_ROUND.shift, **others):
        return replace(FIRST_ROUND, cascode_w=cascode_w, cascode_l=cascode_l, output_cascode_w=cascode_w / 2,
                       shift=shift, **others)

    # first round's point in the benches
    print("first round's point", flush=True)
    runner(bench_runs("first_round", FIRST_ROUND, FIRST_ROUND_BENCHES, TELLING))

    # coarse scan of cascode size and shift
    print("coarse scan", flush=True)
    sizes = [sized(w, l, COARSE_SHIFTS[0]) for l, w in SCAN_SIZES]
    runner([run for candidate in sizes for run in scan_runs("scan", candidate, COARSE_SHIFTS, SCAN_CORNERS)])
    points = scan_points(results)

    # fine scan about each size's best coarse shift
    print("fine scan", flush=True)
    coarse_best = {candidate.size_tag: best_shift(points, candidate.size_tag, FLATNESS_CEILING_PCT)
                   for candidate in sizes}
    fine = []
    for candidate in sizes:
        shift = coarse_best[candidate.size_tag]
        if shift is None:
            continue
        steps = tuple(round(shift + step, 2) for step in FINE_STEPS if round(shift + step, 2) > 0)
        fine += scan_runs("fine", replace(candidate, shift=steps[0]), steps, SCAN_CORNERS)
    runner(fine)
    points = scan_points(results)
    size_best = {candidate.size_tag: best_shift(points, candidate.size_tag, FLATNESS_CEILING_PCT)
                 for candidate in sizes}

    # estimated slope against the flatness allowed
    frontier_rows = []
    by_tag = {candidate.size_tag: candidate for candidate in sizes}
    for ceiling in FRONTIER_PCT:
        (tag, shift), slope = frontier(points, ceiling)
        frontier_rows.append((ceiling, by_tag[tag], shift, slope, summary(points[(tag, shift)], SCAN_CORNERS)))

    # benches at the telling corners for the best sizes and the attempts
    print("benches at the telling corners", flush=True)
    ranked = measure.ordered({tag: summary(points[(tag, shift)], SCAN_CORNERS)["slope"][1]
                              for tag, shift in size_best.items() if shift is not None})
    picks  = [replace(by_tag[tag], shift=size_best[tag]) for tag in ranked[:BENCH_PICKS]]
    fastest_ceiling, fastest, fastest_shift, _, _ = frontier_rows[-1]
    slope_only = replace(fastest, shift=fastest_shift)
    checked = picks + [slope_only]
    runner([run for candidate in checked for run in bench_runs("telling", candidate, ("ramp", "flatness"), TELLING)])

    def bench_key(candidate):
        flat  = bench_worst(results, candidate, "flatness", "ramp_change_pct", TELLING)[1]
        slope = bench_worst(results, candidate, "ramp", "slope_change_pct", TELLING)[1]
        return flat, slope

    holding = {candidate: bench_key(candidate)[1] for candidate in picks
               if measure.meets(bench_key(candidate)[0], FLATNESS_CEILING_PCT)}
    if not holding:
        raise StudyError(f"no picked size holds flatness at {FLATNESS_CEILING_PCT} % in the bench")
    order  = measure.ordered(holding)
    chosen = order[0]
    runner_up = order[1] if len(order) > 1 else None

    # fingers on the ramp cascode line
    print("ramp cascode line fingers", flush=True)
    ramp_ladder = {count: replace(chosen, cascode_fingers=count) for count in CASCODE_FINGERS}
    runner([run for candidate in ramp_ladder.values()
            for run in bench_runs("fingers", candidate, ("ramp",), ("ss_125", "tt_27"))])
    ramp_figures = {count: {"slope":  bench_worst(results, candidate, "ramp", "slope_change_pct", ("ss_125", "tt_27"))[1],
                            "repeat": bench_worst(results, candidate, "ramp", "repeat_err_mv", ("ss_125", "tt_27"))[1]}
                    for count, candidate in ramp_ladder.items()}
    cascode_fingers = fewest_fingers(CASCODE_FINGERS, ramp_figures,
                                     {"slope": SLOPE_TOLERANCE_PCT, "repeat": REPEAT_TOLERANCE_MV})

    # fingers on the output cascode line
    print("output cascode line fingers", flush=True)
    output_ladder = {count: replace(chosen, cascode_fingers=cascode_fingers, output_fingers=count)
                     for count in OUTPUT_FINGERS}
    runner([run for candidate in output_ladder.values()
            for run in bench_runs("fingers", candidate, ("coupling",), TELLING)])
    output_figures = {count: {figure: bench_worst(results, candidate, "coupling", figure, TELLING)[1]
                              for figure in ("ramp_err_mv", "output_dev_pct")}
                      for count, candidate in output_ladder.items()}
    output_fingers = fewest_fingers(OUTPUT_FINGERS, output_figures,
                                    {"output_dev_pct": DEVIATION_TOLERANCE, "ramp_err_mv": COUPLING_TOLERANCE})

    # chosen point and runner-up at every corner
    print("chosen point and runner-up at every corner", flush=True)
    final = replace(chosen, cascode_fingers=cascode_fingers, output_fingers=output_fingers)
    second = replace(runner_up, cascode_fingers=cascode_fingers, output_fingers=output_fingers) if runner_up else None
    finalists = [("chosen", final)] + ([("runner-up", second)] if second else [])
    runner([run for _, candidate in finalists for run in bench_runs("final", candidate, BENCH_FIGURES, kit.CORNERS)])
    runner([run for _, candidate in finalists for run in scan_runs("final", candidate, (candidate.shift,))])
    runner(scan_runs("final", final, (final.shift,), gate=0))

    # The study's flatness must be the bench's own figure, so a disagreement stops it.
    for label, candidate in finalists:
        for corner in kit.CORNERS:
            scanned = results[(candidate, corner, "scan", None)][0]["flatness_pct"]
            benched = results[(candidate, corner, "flatness", None)]["ramp_change_pct"]
            if abs(scanned - benched) > 0.005:
                raise StudyError(f"final/{candidate.tag}/{corner}: the scan reads {scanned:.4f} % "
                                 f"and the bench {benched:.4f} %")

    # gate line
    span_v = base["ramp"]["span_v"]
    gate   = {}
    for corner, (_, temp) in kit.CORNERS.items():
        full = results[(final, corner, "scan", None)][0]
        bare = results[(final, corner, "scan", 0)][0]
        cap  = full["cline"] - bare["cline"]
        gate[corner] = {"gm_id": full["gm_id"], "cap_f": cap,
                        "share_mv": measure.kt_c_share_mv(full["gm_id"], span_v, temp, cap)}

    write_results(rows, results, points, sizes, frontier_rows, picks, slope_only, checked, chosen,
                  ramp_ladder, ramp_figures, cascode_fingers, output_ladder, output_figures, output_fingers,
                  finalists, gate)

    # summary
    print(f"chosen: {json.dumps(final.values())}")
    for row in rows:
        for label, candidate in finalists:
            corner, value = bench_worst(results, candidate, row.bench, row.figure, kit.CORNERS)
            verdict = "meets" if measure.meets(value, row.limit) else "misses"
            print(f"  {label:9s} {row.name:17s} {value:8.3f} {row.unit:3s} at {corner:7s} "
                  f"({verdict} {row.limit:g}, {row.kind})")
    design = tomllib.loads(POINT.read_text())["rampsink"]
    same   = all(design.get(key) == value for key, value in final.values().items())
    print(f"{kit.DEFAULT_POINT} [rampsink] {'holds' if same else 'differs from'} the chosen point")
    print(f"wrote {BUILD / 'results.json'} and {BUILD / 'tables.md'}")
    return 0


def write_results(rows, results, points, sizes, frontier_rows, picks, slope_only, checked, chosen,
                  ramp_ladder, ramp_figures, cascode_fingers, output_ladder, output_figures, output_fingers,
                  finalists, gate):
    final = finalists[0][1]
    labelled = [("first round", FIRST_ROUND)] + [(f"{size_text(c)} at {c.shift:g} V", c) for c in checked]

    sections = [f"Tables of `{COMMAND}`. The run folders are under build/studies/sink_first_point/."]
    sections.append("## Rows at every corner\n\n" + rows_section(results, rows, finalists, kit.CORNERS))
    sections.append("## First round's point at the telling corners\n\n"
                    + bench_section(results, [("first round", FIRST_ROUND)], FIRST_ROUND_BENCHES, TELLING))
    sections.append("## Scan\n\n" + scan_section(points, sizes))
    sections.append("## Estimated slope against the flatness allowed\n\n" + markdown.table(
        ["Flatness ceiling (%)", "Cascode W/L (um)", "Shift (V)", "Worst slope estimate (%)", "Corner",
         "Worst flatness (%)", "Corner"],
        [[f"{ceiling:g}", size_text(candidate), decimal(shift, 2), decimal(slope, 2), value["slope"][0],
          decimal(value["flatness"][1]), value["flatness"][0]]
         for ceiling, candidate, shift, slope, value in frontier_rows]))
    sections.append("## Benches at the telling corners\n\n"
                    + bench_section(results, labelled[1:], ("ramp", "flatness"), TELLING))
    estimate = []
    for label, candidate in labelled[1:]:
        for corner in TELLING:
            key = (candidate.size_tag, candidate.shift)
            if key in points and corner in points[key]:
                estimate.append([label, corner, decimal(points[key][corner]["slope_pct"], 2),
                                 decimal(results[(candidate, corner, "ramp", None)]["slope_change_pct"], 2)])
    sections.append("## Slope estimate against the ramp bench\n\n"
                    + markdown.table(["Point", "Corner", "Estimate (%)", "Bench (%)"], estimate))
    sections.append("## Headroom at ss_125\n\n" + headroom_section(
        points, [(label, c.size_tag, c.shift) for label, c in labelled[1:]], "ss_125"))
    sections.append("## Ramp cascode line fingers\n\n" + markdown.table(
        ["Fingers", "Worst slope (%)", "Worst repeat (mV)"],
        [[count, decimal(ramp_figures[count]["slope"]), decimal(ramp_figures[count]["repeat"])]
         for count in CASCODE_FINGERS]) + f"\n\nPicked: {cascode_fingers}.")
    sections.append("## Output cascode line fingers\n\n" + markdown.table(
        ["Fingers", "Worst output_to_ramp (mV)", "Worst output_to_output (%)"],
        [[count, decimal(output_figures[count]["ramp_err_mv"]), decimal(output_figures[count]["output_dev_pct"])]
         for count in OUTPUT_FINGERS]) + f"\n\nPicked: {output_fingers}.")
    for label, candidate in finalists:
        sections.append(f"## {label} at every corner\n\n"
                        + bench_section(results, [(label, candidate)], BENCH_FIGURES, kit.CORNERS))
    final_points = scan_points({key: value for key, value in results.items()
                                if key[0] in [c for _, c in finalists] and key[2] == "scan"})
    sections.append("## Headroom of the chosen point at every corner\n\n" + markdown.table(
        ["Corner", "gm/ID", "V_x at 0.3 V (V)", "V_x - V_dsat at 0.3 V (V)", "Cascode V_DS at 0.35 V (V)",
         "Cascode V_dsat at 0.35 V (V)", "C_port at 0.35 V (fF)", "C_port at 0.65 V (fF)",
         "C_port at 0.95 V (fF)", "0.3 to 0.4 V (%)", "0.4 to 1.0 V (%)", "Flatness (%)", "Slope estimate (%)"],
        [[corner, decimal(row["gm_id"], 2), decimal(row["headroom"][0]["vx"]),
          decimal(row["headroom"][0]["vx"] - row["headroom"][0]["vdsat_sink"]),
          decimal(0.35 - row["headroom"][1]["vx"]), decimal(row["headroom"][1]["vdsat_casc"]),
          decimal(row["port_f"][PORT_V.index(0.35)] * 1e15, 1), decimal(row["port_f"][PORT_V.index(0.65)] * 1e15, 1),
          decimal(row["port_f"][PORT_V.index(0.95)] * 1e15, 1), decimal(row["low_end_pct"]),
          decimal(row["upper_pct"]), decimal(row["flatness_pct"]), decimal(row["slope_pct"], 2)]
         for corner in kit.CORNERS for row in [final_points[(final.size_tag, final.shift)][corner]]]))
    sections.append("## Gate line of the chosen point\n\n" + markdown.table(
        ["Corner", "gm/ID", "C_cap (pF)", "kT/C share (mV)"],
        [[corner, decimal(value["gm_id"], 2), decimal(value["cap_f"] * 1e12, 2), decimal(value["share_mv"])]
         for corner, value in gate.items()]))
    (BUILD / "tables.md").write_text("\n\n".join(sections) + "\n")

    def figures_of(candidate, corners, benches):
        return {corner: {bench: results[(candidate, corner, bench, None)] for bench in benches} for corner in corners}

    record = {
        "command": COMMAND,
        "chosen":  final.values(),
        "runner_up": finalists[1][1].values() if len(finalists) > 1 else None,
        "rules": {"flatness_ceiling_pct": FLATNESS_CEILING_PCT, "scan_corners": SCAN_CORNERS,
                  "telling_corners": TELLING, "port_hz": PORT_HZ, "coarse_shifts": COARSE_SHIFTS,
                  "fine_steps": FINE_STEPS, "cascode_fingers": CASCODE_FINGERS, "output_fingers": OUTPUT_FINGERS,
                  "slope_tolerance_pct": SLOPE_TOLERANCE_PCT, "repeat_tolerance_mv": REPEAT_TOLERANCE_MV,
                  "deviation_tolerance_pct": DEVIATION_TOLERANCE, "coupling_tolerance_mv": COUPLING_TOLERANCE},
        "rows":    [asdict(row) for row in rows],
        "scan":    {f"{tag} s{shift:g}": {corner: {key: value for key, value in row.items() if key != "headroom"}
                                          | {"headroom": row["headroom"]} for corner, row in corners.items()}
                    for (tag, shift), corners in points.items()},
        "first_round": figures_of(FIRST_ROUND, TELLING, FIRST_ROUND_BENCHES),
        "telling": {candidate.tag: figures_of(candidate, TELLING, ("ramp", "flatness")) for candidate in checked},
        "ramp_fingers": {str(count): value for count, value in ramp_figures.items()},
        "output_fingers": {str(count): value for count, value in output_figures.items()},
        "final": {candidate.tag: figures_of(candidate, kit.CORNERS, BENCH_FIGURES) for _, candidate in finalists},
        "gate_line": gate,
    }
    (BUILD / "results.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, measure.MeasureError, ngspice.NgspiceError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
