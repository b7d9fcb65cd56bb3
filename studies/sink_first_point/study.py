#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# study.py : first sizes of the cell rampsink from ngspice runs
# ---------------------------------------------------------------------------

import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import jinja2

ROOT  = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import measure                                # noqa: E402
from arorampbias import cells, netlist, spec  # noqa: E402

POINT   = ROOT / "designs" / "rampbias.toml"
BENCH   = ROOT / "benches" / "flatness.sp"
BUILD   = ROOT / "build" / "studies" / "sink_first_point"
COMMAND = ".venv/bin/python studies/sink_first_point/study.py"
KIT     = "sky130A/libs.tech/combined"
JOBS    = 2

# ---------------------------------------------------------------------------
# Corners and limits
# ---------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS     = (-40, 27, 125)
CORNERS   = {f"{process}_{'m40' if temp < 0 else temp}": (process, temp)
             for process in PROCESSES for temp in TEMPS}
NAMES     = {value: name for name, value in CORNERS.items()}
HOT       = [name for name, (_, temp) in CORNERS.items() if temp == 125]

FLATNESS_LIMIT_PCT = 1.0
RATIO_LIMIT_PCT    = 5.0
VCAP_MID_V         = 0.65
VCAP_KNEE_V        = 0.4
AC_FREQUENCY_HZ    = 100e3

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

UNIT_AREA_UM2   = 21.0
UNIT_LENGTHS    = (12.5, 13.0, 13.5, 14.0)
CASC_LENGTH     = 1.0
CASC_WIDTHS     = (10.0, 20.0, 40.0, 80.0, 160.0)
CASC_LENGTHS    = (0.5, 1.5)
SHIFTS          = tuple(round(0.01 * k, 2) for k in range(-4, 13))

# gm/ID window at 125 C
GM_ID_TARGET    = 8.0
GM_ID_BAND      = 0.2
GM_ID_CEILING   = 8.4

# A doubling of the cascode must buy this much worst-corner flatness, because
# its channel capacitance on the ramp node doubles with it.
DOUBLING_GAIN_PCT = 0.05

CAP_FINGER_W    = 5.0
CAP_FINGER_L    = 5.0
SHARE_TARGET_MV = 0.1

# The scan renders two capacitor fingers, because the capacitor carries no DC
# current and a hundred fingers double the run time. The study checks this.
SCAN_FINGERS    = 2


@dataclass(frozen=True)
class Sizes:
    unit_w:      float
    unit_l:      float
    casc_w:      float
    casc_l:      float
    cap_w:       float
    cap_l:       float
    cap_fingers: int

    @property
    def tag(self):
        return (f"u{self.unit_w:g}x{self.unit_l:g}_c{self.casc_w:g}x{self.casc_l:g}"
                f"_k{self.cap_fingers}")


PROVISIONAL       = Sizes(unit_w=1.5, unit_l=14.0, casc_w=8.0, casc_l=1.0,
                          cap_w=5.0, cap_l=5.0, cap_fingers=100)
PROVISIONAL_SHIFT = 0.23


class StudyError(RuntimeError):
    """A run or a figure that the study cannot use."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    stage:   str
    sizes:   Sizes
    process: str
    temps:   tuple
    shifts:  tuple
    deck:    str = "scan"

    @property
    def corners(self):
        return [NAMES[(self.process, temp)] for temp in self.temps]

    @property
    def folder(self):
        leaf = self.process if self.deck == "scan" else f"{self.corners[0]}.{self.deck}"
        return BUILD / self.stage / self.sizes.tag / leaf

    @property
    def name(self):
        return str(self.folder.relative_to(BUILD))


def scan_runs(stage, sizes, shifts):
    """One run per process, its three temperatures inside."""
    return [Run(stage, sizes, process, TEMPS, tuple(shifts)) for process in PROCESSES]


def bench_runs(stage, sizes, shift):
    return [Run(stage, sizes, process, (temp,), (shift,), deck="bench")
            for process, temp in CORNERS.values()]


def design_point(base, sizes):
    point = copy.deepcopy(base)
    point["rampsink"].update(asdict(sizes))
    if sizes.cap_fingers > 0:
        spec.check(point, f"point {sizes.tag}")
    return point


def bench_parts(text):
    """The bench's netlist without its control block, and its sweep line."""
    control = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not control:
        raise StudyError(f"{BENCH}: no .control block")
    sweeps = re.findall(r"^dc\s+vramp\s.*$", control.group(1), re.MULTILINE | re.IGNORECASE)
    if len(sweeps) != 1:
        raise StudyError(f"{BENCH}: expected one `dc Vramp` sweep, found {len(sweeps)}")
    circuit = text[:control.start()] + text[control.end():]
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.MULTILINE | re.IGNORECASE)
    return circuit.strip() + "\n", sweeps[0].strip()


def bench_shift(text):
    values = re.findall(r"^\.param\s+vcasc_shift\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise StudyError(f"{BENCH}: expected one `.param vcasc_shift` line")
    return measure.number(values[0], f"{BENCH}: vcasc_shift")


def with_shift(text, shift):
    pattern = r"^\.param\s+vcasc_shift\s*=.*$"
    if len(re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)) != 1:
        raise StudyError(f"{BENCH}: expected one `.param vcasc_shift` line")
    return re.sub(pattern, f".param vcasc_shift = {shift}", text, flags=re.MULTILINE | re.IGNORECASE)


def probes(point):
    """ngspice paths of the first sink, output and cascode devices, and the sink's drain node."""
    devices = cells.rampsink_devices(point)
    first   = {role: next(device for device in devices if device.role == role)
               for role in ("ramp", "out1", "cascode")}
    paths   = {role: f"m.xdut.{device.name.lower()}.m{device.subckt}" for role, device in first.items()}
    return paths["ramp"], paths["out1"], paths["cascode"], f"xdut.{first['ramp'].drain}"


def write_run(run, base, bench_text, templates):
    point   = design_point(base, run.sizes)
    library = Path(os.environ["PDK_ROOT"]) / KIT / "sky130.lib.spice"
    title   = f"sink_first_point {run.deck} : {run.sizes.tag} at {', '.join(run.corners)}"

    if run.deck == "bench":
        deck = templates.get_template("bench.sp.j2").render(
            title=title, library=library, process=run.process, temp=run.temps[0],
            bench=with_shift(bench_text, run.shifts[0]))
    else:
        circuit, sweep = bench_parts(bench_text)
        sink, output, cascode, node_x = probes(point)
        deck = templates.get_template("scan.sp.j2").render(
            title=title, library=library, process=run.process, temps=run.temps,
            corners=run.corners, bench=with_shift(circuit, run.shifts[0]), sweep=sweep,
            shifts=run.shifts, sink=sink, output=output, cascode=cascode, node_x=node_x,
            frequency=f"{AC_FREQUENCY_HZ:g}", vcap_low=point["ramp"]["vcap_min_v"],
            vcap_mid=VCAP_MID_V, vcap_high=point["ramp"]["vcap_max_v"])

    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    spinit = (Path(os.environ["PDK_ROOT"]) / KIT / "spinit").read_text()
    (run.folder / ".spiceinit").write_text(spinit.rstrip("\n") + "\nset num_threads=1\n")
    (run.folder / "rampsink.spice").write_text(
        netlist.rampsink(point, source=f"studies/sink_first_point ({run.sizes.tag})"))
    (run.folder / "run.sp").write_text(deck)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

SCAN_FIGURES  = ("gm_sink", "id_sink", "id_out", "vgs", "vx_mid", "yline", "vx_low", "vds_casc",
                 "vdsat_sink", "vdsat_casc", "yramp_low", "yramp_high")
BENCH_FIGURES = ("ramp_change_pct", "rout_mohm", "iramp_ua")


def execute(run, base, bench_text, templates):
    """Figures of every corner of the run, keyed by corner."""
    write_run(run, base, bench_text, templates)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + ("\n" + result.stderr if result.stderr else "")
    (run.folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{run.name}: ngspice exited with {result.returncode} (see {run.folder}/run.log)")
    measure.check_log(log, run.name)

    if run.deck == "bench":
        return {run.corners[0]: measure.read_figures(result.stdout, BENCH_FIGURES, run.name)}

    names   = [f"{corner}.s{k}.{figure}" for corner in run.corners
               for k in range(len(run.shifts)) for figure in SCAN_FIGURES]
    printed = measure.read_figures(result.stdout, names, run.name)
    figures = {}
    for corner in run.corners:
        rows = []
        for k, shift in enumerate(run.shifts):
            row   = {figure: printed[f"{corner}.s{k}.{figure}"] for figure in SCAN_FIGURES}
            curve = measure.read_curve(run.folder / f"{corner}.s{k}.txt", ("iramp", "vx"), run.name)
            vcap, current = curve["scale"], curve["iramp"]
            middle = measure.interpolate(vcap, current, 0.8) - measure.interpolate(vcap, current, 0.5)
            row.update(
                shift        = shift,
                gm_id        = measure.gm_over_id(row["gm_sink"], row["id_sink"]),
                ratio_pct    = measure.ratio_error_pct(row["id_out"], row["id_sink"]),
                cline        = measure.capacitance_f(row["yline"], AC_FREQUENCY_HZ),
                cramp_low    = measure.capacitance_f(row["yramp_low"], AC_FREQUENCY_HZ),
                cramp_high   = measure.capacitance_f(row["yramp_high"], AC_FREQUENCY_HZ),
                flatness_pct = measure.flatness_pct(vcap, current, VCAP_MID_V),
                low_end_pct  = measure.change_pct(vcap, current, vcap[0], VCAP_KNEE_V, VCAP_MID_V),
                upper_pct    = measure.change_pct(vcap, current, VCAP_KNEE_V, vcap[-1], VCAP_MID_V),
                rout_mohm    = 0.3 / middle / 1e6 if middle > 0 else math.inf,
                vx_high      = curve["vx"][-1],
            )
            rows.append(row)
        figures[corner] = rows
    return figures


def execute_all(runs, base, bench_text, templates):
    """Results keyed by (sizes, corner); a failed run stops the batch."""
    keys = [(run.sizes, corner, run.deck) for run in runs for corner in run.corners]
    if len(set(keys)) != len(keys):
        raise StudyError("two runs of one batch share a point and a corner")
    print(f"  {len(runs)} runs, {JOBS} at a time", flush=True)
    pool    = ThreadPoolExecutor(max_workers=JOBS)
    futures = [pool.submit(execute, run, base, bench_text, templates) for run in runs]
    results = {}
    try:
        for run, future in zip(runs, futures):
            for corner, figures in future.result().items():
                results[(run.sizes, corner)] = figures
            print(f"  done {run.name}", flush=True)
    except Exception:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results


def preflight():
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise StudyError("PDK_ROOT is not set")
    for name in ("sky130.lib.spice", "spinit"):
        path = Path(os.environ["PDK_ROOT"]) / KIT / name
        if not path.is_file():
            raise StudyError(f"{path} is missing")
    if not BENCH.is_file():
        raise StudyError(f"{BENCH} is missing")


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

def per_corner(results, sizes, k, figure):
    return {corner: results[(sizes, corner)][k][figure] for corner in CORNERS}


def worst_flatness(results, sizes, k):
    return measure.worst(per_corner(results, sizes, k, "flatness_pct"))


def worst_ratio(results, sizes, k):
    ratio = per_corner(results, sizes, k, "ratio_pct")
    return measure.worst({corner: abs(value) for corner, value in ratio.items()})


def best_shift(results, sizes, shifts):
    """Index of the shift with the least worst-corner flatness among those that hold the
    branch ratio; without such a shift, the least flatness."""
    worst_by_shift = {k: worst_flatness(results, sizes, k)[1] for k in range(len(shifts))}
    holding = {k: value for k, value in worst_by_shift.items()
               if measure.meets(worst_ratio(results, sizes, k)[1], RATIO_LIMIT_PCT)}
    return measure.least(holding or worst_by_shift)[0]


def in_window(gm_id):
    near    = abs(gm_id["tt_125"] - GM_ID_TARGET) <= GM_ID_BAND
    ceiling = measure.worst({corner: gm_id[corner] for corner in HOT})[1] <= GM_ID_CEILING
    return near and ceiling


def summarise(results, sizes, k, shift):
    corner, value = worst_flatness(results, sizes, k)
    gm_id = per_corner(results, sizes, k, "gm_id")
    ratio = worst_ratio(results, sizes, k)
    return {
        "sizes":          asdict(sizes),
        "tag":            sizes.tag,
        "shift_v":        shift,
        "worst_pct":      value,
        "worst_corner":   corner,
        "least_pct":      measure.least(per_corner(results, sizes, k, "flatness_pct"))[1],
        "gm_id":          gm_id,
        "in_window":      in_window(gm_id),
        "ratio_worst":    ratio,
        "ratio_holds":    measure.meets(ratio[1], RATIO_LIMIT_PCT),
        "vx_low_least":   measure.least(per_corner(results, sizes, k, "vx_low")),
        "vds_casc_least": measure.least(per_corner(results, sizes, k, "vds_casc")),
        "cramp_low_most": measure.worst(per_corner(results, sizes, k, "cramp_low")),
    }


def pick_cascode(summaries):
    """Widens the cascode at CASC_LENGTH while each doubling buys DOUBLING_GAIN_PCT."""
    ladder = {summary["sizes"]["casc_w"]: summary for summary in summaries
              if summary["sizes"]["casc_l"] == CASC_LENGTH}
    if not ladder:
        raise StudyError(f"no cascode of length {CASC_LENGTH} um was run")
    width, _ = measure.widen({width: summary["worst_pct"] for width, summary in ladder.items()},
                             DOUBLING_GAIN_PCT)
    return ladder[width]


def finger_count(gm_id, per_finger_f, span_v):
    """Even count that holds the kT/C share at every hot corner with the least finger C."""
    needed = {corner: measure.cap_for_share_f(gm_id[corner], span_v, CORNERS[corner][1], SHARE_TARGET_MV)
              for corner in HOT}
    corner, smallest = measure.least(per_finger_f)
    if smallest <= 0:
        raise StudyError(f"the capacitor reads {smallest} F per finger at {corner}")
    count = math.ceil(measure.worst(needed)[1] / smallest)
    return count + count % 2, needed


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def decimal(value, digits=3):
    return f"{value:.{digits}f}"


def size_text(w, l):
    return f"{w:g}/{l:g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(rows, bench=None, caps=None, shares=None):
    header = ["Corner", "gm/ID", "V_GS (V)", "V_x at 0.3 V (V)", "V_x - V_dsat (V)",
              "V_DS,casc at 0.3 V (V)", "V_x at 1.0 V (V)", "0.3 to 0.4 V (%)",
              "0.4 to 1.0 V (%)", "R_out (Mohm)", "Flatness (%)", "Branch ratio (%)",
              "C_ramp at 0.3 V (fF)", "C_ramp at 1.0 V (fF)"]
    if bench:
        header.append("Bench (%)")
    if caps:
        header += ["C_cap (pF)", "kT/C share (mV)"]
    lines = []
    for corner in CORNERS:
        row  = rows[corner]
        line = [corner, decimal(row["gm_id"], 2), decimal(row["vgs"]), decimal(row["vx_low"]),
                decimal(row["vx_low"] - row["vdsat_sink"]), decimal(row["vds_casc"]), decimal(row["vx_high"]),
                decimal(row["low_end_pct"]), decimal(row["upper_pct"]), decimal(row["rout_mohm"], 0),
                decimal(row["flatness_pct"]), decimal(row["ratio_pct"], 2), decimal(row["cramp_low"] * 1e15, 0),
                decimal(row["cramp_high"] * 1e15, 1)]
        if bench:
            line.append(decimal(bench[corner]["ramp_change_pct"]))
        if caps:
            line += [decimal(caps[corner] * 1e12, 2), decimal(shares[corner])]
        lines.append(line)
    return table(header, lines)


def scan_table(summaries):
    header = ["Unit W/L (um)", "Cascode W/L (um)", "Shift (V)", "Worst flatness (%)", "Corner",
              "Least (%)", "gm/ID tt_125", "gm/ID 125 C", "gm/ID tt_m40", "Least V_x (V)",
              "Least V_DS,casc (V)", "Worst branch ratio (%)", "Most C_ramp at 0.3 V (fF)"]
    lines = []
    for summary in summaries:
        sizes = summary["sizes"]
        gm_id = summary["gm_id"]
        hot   = [gm_id[corner] for corner in HOT]
        lines.append([size_text(sizes["unit_w"], sizes["unit_l"]), size_text(sizes["casc_w"], sizes["casc_l"]),
                      decimal(summary["shift_v"], 2), decimal(summary["worst_pct"]), summary["worst_corner"],
                      decimal(summary["least_pct"]), decimal(gm_id["tt_125"], 2),
                      f"{min(hot):.2f} to {max(hot):.2f}", decimal(gm_id["tt_m40"], 2),
                      decimal(summary["vx_low_least"][1]), decimal(summary["vds_casc_least"][1]),
                      decimal(summary["ratio_worst"][1], 2), decimal(summary["cramp_low_most"][1] * 1e15, 0)])
    return table(header, lines)


def unit_table(results, picks):
    header = ["Unit W/L (um)", "Cascode (um), shift (V)"] + list(CORNERS)
    lines  = []
    for figure, digits in (("gm_id", 2), ("vgs", 3)):
        for pick in picks:
            sizes = Sizes(**pick["sizes"])
            k     = SHIFTS.index(pick["shift_v"])
            lines.append([f"{size_text(sizes.unit_w, sizes.unit_l)} ({'gm/ID' if figure == 'gm_id' else 'V_GS'})",
                          f"{size_text(sizes.casc_w, sizes.casc_l)}, {pick['shift_v']:.2f}"]
                         + [decimal(value, digits) for value in per_corner(results, sizes, k, figure).values()])
    return table(header, lines)


def shift_table(results, sizes):
    header = ["Shift (V)", "Worst flatness (%)", "Corner", "Least V_x at 0.3 V (V)",
              "Least V_DS,casc at 0.3 V (V)", "Worst branch ratio (%)", "Corner"]
    lines  = []
    for k, shift in enumerate(SHIFTS):
        corner, value = worst_flatness(results, sizes, k)
        ratio_corner, ratio = worst_ratio(results, sizes, k)
        lines.append([decimal(shift, 2), decimal(value), corner,
                      decimal(measure.least(per_corner(results, sizes, k, "vx_low"))[1]),
                      decimal(measure.least(per_corner(results, sizes, k, "vds_casc"))[1]),
                      decimal(ratio, 2), ratio_corner])
    return table(header, lines)


def capacitor_table(per_finger, needed, fingers, caps):
    header = ["Corner", "C per finger (fF)", "C needed for 0.1 mV (pF)", f"C of {fingers} fingers (pF)"]
    lines  = [[corner, decimal(per_finger[corner] * 1e15, 1),
               decimal(needed[corner] * 1e12, 2) if corner in needed else "",
               decimal(caps[corner] * 1e12, 2)] for corner in CORNERS]
    return table(header, lines)


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def main():
    preflight()
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)

    base       = spec.load(POINT)
    span_v     = base["ramp"]["span_v"]
    bench_text = BENCH.read_text()
    templates  = jinja2.Environment(loader=jinja2.FileSystemLoader(STUDY / "decks"),
                                    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

    def runner(runs):
        return execute_all(runs, base, bench_text, templates)

    # provisional point
    print("provisional point", flush=True)
    provisional      = runner(scan_runs("provisional", PROVISIONAL, (PROVISIONAL_SHIFT,)))
    provisional_rows = {corner: provisional[(PROVISIONAL, corner)][0] for corner in CORNERS}

    # unit, cascode width and shift
    print("scan of unit, cascode width and shift", flush=True)
    points = [Sizes(unit_w=round(UNIT_AREA_UM2 / length, 2), unit_l=length, casc_w=width,
                    casc_l=CASC_LENGTH, cap_w=CAP_FINGER_W, cap_l=CAP_FINGER_L, cap_fingers=SCAN_FINGERS)
              for length in UNIT_LENGTHS for width in CASC_WIDTHS]
    scan = runner([run for sizes in points for run in scan_runs("scan", sizes, SHIFTS)])

    summaries = []
    for sizes in points:
        k = best_shift(scan, sizes, SHIFTS)
        summaries.append(summarise(scan, sizes, k, SHIFTS[k]))
    units = {}
    for summary in summaries:
        units.setdefault((summary["sizes"]["unit_w"], summary["sizes"]["unit_l"]), []).append(summary)
    unit_picks = [pick_cascode(group) for group in units.values()]
    eligible   = {pick["tag"]: pick for pick in unit_picks if pick["in_window"] and pick["ratio_holds"]}
    if not eligible:
        raise StudyError("no unit keeps gm/ID within the window at 125 C and the branch ratio "
                         "within the limit, so nothing can be picked")
    chosen       = eligible[measure.least({tag: pick["worst_pct"] for tag, pick in eligible.items()})[0]]
    chosen_sizes = Sizes(**chosen["sizes"])
    shift        = chosen["shift_v"]
    chosen_k     = SHIFTS.index(shift)

    # cascode length beside the chosen point
    print("cascode length", flush=True)
    others = [replace(chosen_sizes, casc_l=length) for length in CASC_LENGTHS]
    others_scan = runner([run for sizes in others for run in scan_runs("length", sizes, SHIFTS)])
    for sizes in others:
        k = best_shift(others_scan, sizes, SHIFTS)
        summaries.append(summarise(others_scan, sizes, k, SHIFTS[k]))

    # gate-line capacitor
    print("gate-line capacitor", flush=True)
    reference_sizes = replace(chosen_sizes, cap_fingers=PROVISIONAL.cap_fingers)
    bare_sizes      = replace(chosen_sizes, cap_fingers=0)
    reference = runner(scan_runs("capacitor", reference_sizes, (shift,)))
    bare      = runner(scan_runs("capacitor", bare_sizes, (shift,)))
    bare_line = {corner: bare[(bare_sizes, corner)][0]["cline"] for corner in CORNERS}
    per_finger = {corner: (reference[(reference_sizes, corner)][0]["cline"] - bare_line[corner])
                          / reference_sizes.cap_fingers for corner in CORNERS}
    gm_id = {corner: reference[(reference_sizes, corner)][0]["gm_id"] for corner in CORNERS}
    for corner in CORNERS:
        with_fingers = reference[(reference_sizes, corner)][0]
        scanned      = scan[(chosen_sizes, corner)][chosen_k]
        if (abs(with_fingers["flatness_pct"] - scanned["flatness_pct"]) > 1e-3
                or abs(with_fingers["gm_id"] - scanned["gm_id"]) > 1e-3):
            raise StudyError(f"capacitor/{corner}: the capacitor moves flatness or gm/ID, "
                             f"so the scan's {SCAN_FINGERS} fingers do not stand for the cell")
    fingers, needed = finger_count(gm_id, per_finger, span_v)

    # chosen point, in the scan deck and in the bench
    print("chosen point", flush=True)
    final_sizes = replace(chosen_sizes, cap_fingers=fingers)
    final = runner(scan_runs("final", final_sizes, (shift,)))
    bench = runner(bench_runs("final", final_sizes, shift))
    final_rows = {corner: final[(final_sizes, corner)][0] for corner in CORNERS}
    bench_rows = {corner: bench[(final_sizes, corner)] for corner in CORNERS}

    # chosen sizes in the bench as it stands
    print("chosen sizes at the bench's own shift", flush=True)
    own_shift = bench_shift(bench_text)
    as_is     = runner(bench_runs("bench_shift", final_sizes, own_shift))
    as_is     = {corner: as_is[(final_sizes, corner)]["ramp_change_pct"] for corner in CORNERS}

    # The study's flatness must be the bench's own figure, so a disagreement stops it.
    for corner in CORNERS:
        difference = abs(final_rows[corner]["flatness_pct"] - bench_rows[corner]["ramp_change_pct"])
        if difference > 0.005:
            raise StudyError(f"final/{corner}: the study reads {final_rows[corner]['flatness_pct']:.4f} % "
                             f"and the bench {bench_rows[corner]['ramp_change_pct']:.4f} %")

    caps   = {corner: final_rows[corner]["cline"] - bare_line[corner] for corner in CORNERS}
    shares = {corner: measure.kt_c_share_mv(final_rows[corner]["gm_id"], span_v, CORNERS[corner][1],
                                            caps[corner]) for corner in CORNERS}
    chosen_point = {**asdict(final_sizes), "vcasc_shift_v": shift}

    # results
    results = {
        "command":     COMMAND,
        "chosen":      chosen_point,
        "provisional": {**asdict(PROVISIONAL), "vcasc_shift_v": PROVISIONAL_SHIFT},
        "rules": {
            "unit_area_um2": UNIT_AREA_UM2, "gm_id_target": GM_ID_TARGET, "gm_id_band": GM_ID_BAND,
            "gm_id_ceiling": GM_ID_CEILING, "casc_length_um": CASC_LENGTH,
            "doubling_gain_pct": DOUBLING_GAIN_PCT, "share_target_mv": SHARE_TARGET_MV,
            "flatness_limit_pct": FLATNESS_LIMIT_PCT, "ratio_limit_pct": RATIO_LIMIT_PCT,
            "shifts_v": SHIFTS,
        },
        "provisional_corners": provisional_rows,
        "scan_points":  summaries,
        "unit_picks":   [pick["tag"] for pick in unit_picks],
        "scan_corners": {sizes.tag: {corner: everything[(sizes, corner)] for corner in CORNERS}
                         for everything, group in ((scan, points), (others_scan, others))
                         for sizes in group},
        "capacitor": {
            "per_finger_f": per_finger, "needed_f": needed, "bare_line_f": bare_line,
            "fingers": fingers, "cap_f": caps, "share_mv": shares,
        },
        "final_corners": final_rows,
        "bench_corners": bench_rows,
        "bench_own_shift": {"shift_v": own_shift, "flatness_pct": as_is},
    }
    (BUILD / "results.json").write_text(json.dumps(results, indent=1) + "\n")

    sections = [
        f"Tables of `{COMMAND}`. The run folders are under build/studies/sink_first_point/.",
        "## Provisional point\n\n" + corner_table(provisional_rows),
        "## Scan, each point at its own best shift\n\n" + scan_table(summaries),
        "## Unit gm/ID and V_GS at each unit's picked cascode\n\n" + unit_table(scan, unit_picks),
        "## Shift at the chosen unit and cascode\n\n" + shift_table(scan, chosen_sizes),
        "## Gate-line capacitor\n\n" + capacitor_table(per_finger, needed, fingers, caps),
        "## Chosen point\n\n" + corner_table(final_rows, bench_rows, caps, shares),
        f"## Chosen sizes at the bench's own shift of {own_shift:g} V\n\n"
        + table(["Corner", "Flatness (%)"], [[corner, decimal(value)] for corner, value in as_is.items()]),
    ]
    (BUILD / "tables.md").write_text("\n\n".join(sections) + "\n")

    # summary
    worst_corner, worst_value = measure.worst({c: row["flatness_pct"] for c, row in final_rows.items()})
    share_corner, share = measure.worst(shares)
    cap_corner, cap     = measure.least(caps)
    verdict = "meets" if measure.meets(worst_value, FLATNESS_LIMIT_PCT) else "misses"
    print(f"chosen: {json.dumps(chosen_point)}")
    print(f"worst flatness {worst_value:.3f} % at {worst_corner} ({verdict} {FLATNESS_LIMIT_PCT:g} %)")
    print("gm/ID at 125 C: " + ", ".join(f"{c} {final_rows[c]['gm_id']:.2f}" for c in HOT))
    ratio_corner, ratio = measure.worst({c: abs(row["ratio_pct"]) for c, row in final_rows.items()})
    print(f"worst branch ratio {ratio:.2f} % at {ratio_corner}")
    own_corner, own = measure.worst(as_is)
    print(f"at the bench's own shift of {own_shift:g} V: worst flatness {own:.3f} % at {own_corner}")
    print(f"least C_cap {cap * 1e12:.2f} pF at {cap_corner}, worst kT/C share {share:.3f} mV at {share_corner}")
    design = tomllib.loads(POINT.read_text())["rampsink"]
    same = all(design.get(key) == value for key, value in chosen_point.items())
    print(f"designs/rampbias.toml [rampsink] {'holds' if same else 'differs from'} the chosen point")
    print(f"wrote {BUILD / 'results.json'} and {BUILD / 'tables.md'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, measure.MeasureError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
