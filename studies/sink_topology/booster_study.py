#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# booster_study.py : gain-boosted ramp cascode on two sinks
# ---------------------------------------------------------------------------

import argparse
import copy
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
FOLDER = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(FOLDER))

import booster                                                  # noqa: E402
from arorampbias import kit, markdown, netlist, ngspice, spec, studies  # noqa: E402
from arorampbias.cells import rampsink                          # noqa: E402
from arorampbias.post import noise as post                      # noqa: E402

POINT   = ROOT / kit.DEFAULT_POINT
SIZES   = ROOT / "build" / "sizes" / "rampbias.json"
BENCHES = ROOT / "benches" / "rampsink"
STANDIN = ROOT / "benches" / "standin.spice"
DECKS   = FOLDER / "decks"
BUILD   = ROOT / "build" / "studies" / "sink_topology" / "booster"
REPORT  = FOLDER / "booster.md"
RECORD  = FOLDER / "booster.json"
NOTES   = FOLDER / "booster_notes.md"
COMMAND = ".venv/bin/python studies/sink_topology/booster_study.py"
JOBS    = 3

# ---------------------------------------------------------------------------
# Corners, supplies and rows
# ---------------------------------------------------------------------------

CORNERS     = ("ss_125", "ff_125", "sf_125", "fs_125", "tt_27", "ss_m40", "sf_m40")
VDD_V       = 1.2
VDD_EDGES_V = (1.1, 1.4)
# Ramp node on the capacitor alone, or held through the switch's 100 Ohm
# as in track and in the noise bench, with the node's voltage
LOOP_HOLDS      = {"ramp": ("1g", "1m"), "held": ("1p", "100")}
LOOP_CONDITIONS = (("ramp", 0.35), ("ramp", 0.65), ("ramp", 0.95), ("held", 0.65), ("held", 1.0))


# A run or a figure that the study cannot use
StudyError = studies.StudyError


# The specification's rows, then the project's own
LIMIT_FILES = ("signoff/rampbias.limits.toml", "signoff/rampbias.toml")


def row_limit(name):
    """The max of a row of the specification or of the project."""
    for path in LIMIT_FILES:
        rows = {row["name"]: row for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])}
        if name in rows and "max" in rows[name]:
            return float(rows[name]["max"])
    raise StudyError(f"{' and '.join(LIMIT_FILES)}: no row {name} with a max")


SLOPE_MAX_PCT    = row_limit("ramp_slope")
FLATNESS_MAX_PCT = row_limit("ramp_flatness")
NOISE_MAX_MV     = row_limit("ramp_noise")
REPEAT_MAX_MV    = row_limit("ramp_repeat")

# Figures of each bench, the bench's own first, then the study's additions
BENCH_FIGURES = {
    "ramp":     ("repeat_err_mv", "zero_err_mv", "slope_change_pct", "icap_ua"),
    "flatness": ("ramp_change_pct", "rout_mohm", "iramp_ua", "supply_ua", "vx_low_v", "vx_mid_v"),
    "noise":    ("iramp_ua", "supply_ua", "vx_v"),
    "settle":   ("settle_max_pct", "settle_min_pct", "settle_icap_ua", "settle_vx_hold_v",
                 "settle_vx_low_v", "settle_vx_high_v"),
    "loop":     ("loop_vx_v", "loop_vg_v", "loop_supply_ua", "loop_dc_db", "loop_peak_db"),
}

# Printed only where the loop gain crosses 0 dB
LOOP_CROSSING = ("loop_ugf_mhz", "loop_pm_deg")

# Lines added after a line of a bench's control block
ADDITIONS = {
    "flatness": ('echo "iramp_ua = $&imid_ua"', [
        "let isupply = -i(vsupply)",
        "meas dc idd_mid find isupply at=0.65",
        "meas dc vx_low find v(xdut.sink) at=0.3",
        "meas dc vx_mid find v(xdut.sink) at=0.65",
        "let idd_ua = idd_mid * 1e6",
        'echo "supply_ua = $&idd_ua"',
        'echo "vx_low_v = $&vx_low"',
        'echo "vx_mid_v = $&vx_mid"',
    ]),
    "noise": ('echo "iramp_ua = $&iramp_ua"', [
        "let supply_ua = -i(vsupply) * 1e6",
        "let vx_v = v(xdut.sink)",
        'echo "supply_ua = $&supply_ua"',
        'echo "vx_v = $&vx_v"',
    ]),
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Cell:
    """One sink as the sink-topology probes render it."""
    name:             str
    unit_w:           float
    unit_l:           float
    resistor_kohm:    float
    cascode_w:        float
    cascode_l:        float
    output_cascode_w: float
    shift:            float


# The plain cell is the sized cell. The degenerated cell carries a 100 kOhm
# res_xhigh_po from every array unit's source to vss.
CELLS = {
    "degenerated": Cell("degenerated", 8.0, 4.0, 100.0, 2.0, 0.5, 1.0, 0.25),
    "plain":       Cell("plain", 1.81, 16.5, 0.0, 12.0, 0.5, 6.0, 0.1),
}
SHEET_OHM = 2600.0


def base_point():
    return spec.load_design(POINT, SIZES)


def design_point(base, cell):
    design = copy.deepcopy(base)
    design["rampsink"].update(unit_w=cell.unit_w, unit_l=cell.unit_l, cascode_w=cell.cascode_w,
                              cascode_l=cell.cascode_l, output_cascode_w=cell.output_cascode_w,
                              cascode_shift_v=cell.shift)
    return design


def degenerate(text, resistor_kohm):
    """Each array unit's source moved onto a resistor of its own to vss."""
    length = round(resistor_kohm * 1e3 / SHEET_OHM * booster.RESISTOR_W, 2)
    lines, k = [], 0
    for line in text.splitlines():
        match = re.match(r"^(X(REF|OUT|SINK)\S*) (\S+) iref vss vss (.*)$", line)
        if match:
            k += 1
            lines.append(f"{match.group(1)} {match.group(3)} iref s{k} vss {match.group(4)}")
            lines.append(f"XR{k} s{k} vss vss {booster.KIT}res_xhigh_po w={booster.RESISTOR_W:g} l={length:g}")
        else:
            lines.append(line)
    if k == 0:
        raise StudyError("the cell netlist holds no array unit to degenerate")
    return "\n".join(lines) + "\n"


def boosted(text, attempt, cell, loop=False):
    """The cell with a vdd port, the booster on the sink node and the ramp cascode's gate on its output."""
    header = re.search(r"^\.subckt rampsink (.*) vss$", text, re.MULTILINE)
    cascode = re.search(r"^XCASC iramp vcasc sink vss (\S+) w=\S+ l=\S+$", text, re.MULTILINE)
    if not header or not cascode or text.count(".ends rampsink") != 1:
        raise StudyError("the cell netlist does not hold the ports, XCASC or .ends that the study edits")
    if cell.resistor_kohm > 0:
        model, w, l = booster.ramp_cascode(attempt)
    else:
        model, w, l = "nfet_01v8_lvt", cell.cascode_w, cell.cascode_l
    gate = "gcasc" if loop else "vg"
    text = text.replace(header.group(0), header.group(0) + " vdd")
    text = text.replace(cascode.group(0), f"XCASC iramp {gate} sink vss {booster.KIT}{model} w={w:g} l={l:g}")
    lines = ["* booster of the ramp cascode", "XBOOST vdd vss sink vg iref vcasc booster"]
    if loop:
        lines += ["Vloop gcasc vg dc 0 ac 0", "Iloop vss vg dc 0 ac 0"]
    return text.replace(".ends rampsink", "\n".join(lines) + "\n\n.ends rampsink")


def cell_text(base, cell, attempt, loop=False):
    design = design_point(base, cell)
    text = netlist.cell_netlist(rampsink, design, source=f"studies/sink_topology ({cell.name})")
    if cell.resistor_kohm > 0:
        text = degenerate(text, cell.resistor_kohm)
    return boosted(text, attempt, cell, loop), design


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bench_text(bench):
    """A bench of benches/rampsink with its includes local, a vdd pin on the cell and the study's figures."""
    text = studies.with_local_includes((BENCHES / f"{bench}.sp").read_text(), f"benches/rampsink/{bench}.sp")
    dut = re.search(r"^Xdut (.*) 0 rampsink$", text, re.MULTILINE)
    if not dut:
        raise StudyError(f"benches/rampsink/{bench}.sp: no `Xdut ... 0 rampsink` line")
    text = text.replace(dut.group(0), f"Xdut {dut.group(1)} 0 vdd rampsink\nVsupply vdd 0 {{vdd}}")
    if bench in ADDITIONS:
        after, lines = ADDITIONS[bench]
        if text.count(after) != 1:
            raise StudyError(f"benches/rampsink/{bench}.sp: expected one line `{after}`")
        text = text.replace(after, "\n".join([after, *lines]))
    return text


def deck_text(bench):
    if bench in ("settle", "loop"):
        return (DECKS / f"booster_{bench}.sp").read_text()
    return bench_text(bench)


@dataclass(frozen=True)
class Run:
    attempt: int
    cell:    str
    bench:   str
    corner:  str
    vdd:     float = VDD_V
    port:    float = 0.0
    hold:    str   = "ramp"

    @property
    def folder(self):
        tag = f"{self.corner}_{self.vdd:g}v.{self.bench}"
        if self.bench == "loop":
            tag += f"_{self.port:g}v_{self.hold}"
        return BUILD / f"attempt{self.attempt}" / self.cell / tag

    @property
    def key(self):
        return f"{self.attempt}/{self.cell}/{self.bench}/{self.corner}/{self.vdd:g}/{self.port:g}/{self.hold}"


# The faults that a ramp B which never crosses 0.95 V leaves in the log. Ramp
# B follows an idle at 0 V, which the ports table forbids, and no row judges
# it, so its figure is recorded as not measured and the run is kept.
RAMP_B_FAULTS = (
    re.compile(r"^Error: measure\s+b_time\s+trig\(TRIG\) : out of interval$"),
    re.compile(r'^Error: RHS "1e3 \* slope \* \(b_time - s_time\)" invalid$'),
    re.compile(r"^Error: &zero_err: no such variable\.$"),
)


def ramp_figures(folder, where):
    """The ramp bench's figures; zero_err_mv is None when only ramp B failed to cross."""
    try:
        log = ngspice.simulate("run.sp", folder, where, log_name="run.log")
    except ngspice.NgspiceError:
        log = (folder / "run.log").read_text(errors="replace")
        faults = [line.strip() for line in log.splitlines() if ngspice.LOG_FAULTS.search(line)]
        if not faults or not all(any(p.match(line) for p in RAMP_B_FAULTS) for line in faults):
            raise
        names = [name for name in BENCH_FIGURES["ramp"] if name != "zero_err_mv"]
        figures = ngspice.read_figures(log, names, where)
        figures["zero_err_mv"] = None
        return figures
    return ngspice.read_figures(log, BENCH_FIGURES["ramp"], where)


def execute(base, run):
    process, temp = kit.CORNERS[run.corner]
    models = ngspice.kit_models()
    cell = CELLS[run.cell]
    text, design = cell_text(base, cell, run.attempt, loop=run.bench == "loop")
    folder = run.folder
    where = str(folder.relative_to(BUILD))
    header = (f".lib {models / 'sky130.lib.spice'} {process}\n.temp {temp}\n"
              f".param vdd = {run.vdd:g}\n")
    if run.bench == "loop":
        inductance, resistance = LOOP_HOLDS[run.hold]
        header += f".param vport = {run.port:g}\n.param lhold = {inductance}\n.param rhold = {resistance}\n"
    header += ".include booster.spice\n.include rampsink.spice\n"
    files = {
        ".spiceinit":       ngspice.spiceinit(models),
        "booster.spice":    booster.netlist(run.attempt),
        "rampsink.spice":   text,
        "bench_bias.spice": netlist.bench_bias(design, source=f"studies/sink_topology ({cell.name})"),
        "standin.spice":    STANDIN.read_text(),
        "run.sp":           f"* booster {run.bench} : attempt {run.attempt}, {cell.name} cell at {run.corner}, "
                            f"{run.vdd:g} V\n{header}\n{deck_text(run.bench)}",
    }
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, content in files.items():
        (folder / name).write_text(content)
    if run.bench == "ramp":
        return ramp_figures(folder, where)
    log = ngspice.simulate("run.sp", folder, where, log_name="run.log")
    figures = ngspice.read_figures(log, BENCH_FIGURES[run.bench], where)
    if run.bench == "loop":
        if figures["loop_peak_db"] > 0:
            figures.update(ngspice.read_figures(log, LOOP_CROSSING, where))
        else:
            figures.update(dict.fromkeys(LOOP_CROSSING))
    if run.bench == "noise":
        try:
            figures.update(post.figures(folder, design))
        except post.NoiseError as error:
            raise StudyError(f"{where}: {error}") from None
    return figures


def execute_all(base, runs, results):
    """Runs every run that holds no figures yet; a failed run stops the study."""
    fresh = [run for run in dict.fromkeys(runs) if run.key not in results]
    print(f"  {len(fresh)} runs, {JOBS} at a time", flush=True)
    found = ngspice.run_all({run: (execute, (base, run)) for run in fresh}, JOBS)
    results.update({run.key: figures for run, figures in found.items()})


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

BENCHES_AT_CORNERS = ("ramp", "flatness", "noise", "settle")
BENCHES_AT_EDGES   = ("ramp", "flatness", "noise")


def corner_runs(attempt, cell):
    runs = [Run(attempt, cell, bench, corner) for bench in BENCHES_AT_CORNERS for corner in CORNERS]
    runs += [Run(attempt, cell, "loop", corner, port=port, hold=hold)
             for corner in CORNERS for hold, port in LOOP_CONDITIONS]
    return runs


def edge_runs(attempt, cell, corner):
    return [Run(attempt, cell, bench, corner, vdd) for bench in BENCHES_AT_EDGES for vdd in VDD_EDGES_V]


def figure(results, run, name):
    if run.key not in results:
        raise StudyError(f"{run.key}: the run was not made, so {name} is missing")
    value = results[run.key].get(name)
    if value is None:
        raise StudyError(f"{run.key}: figure {name} is missing")
    return value


def worst(results, attempt, cell, bench, name, pick=max, corners=CORNERS, vdd=VDD_V):
    """The worst figure over the corners and its corner."""
    values = [(figure(results, Run(attempt, cell, bench, corner, vdd), name), corner) for corner in corners]
    return pick(values, key=lambda pair: pair[0])


def worst_slope_corner(results, attempt, cell):
    return worst(results, attempt, cell, "ramp", "slope_change_pct")[1]


def loop_worst(results, attempt, cell):
    """The least phase margin over the corners and conditions whose loop gain crosses 0 dB."""
    rows = []
    for corner in CORNERS:
        for hold, port in LOOP_CONDITIONS:
            run = Run(attempt, cell, "loop", corner, port=port, hold=hold)
            if run.key not in results:
                raise StudyError(f"{run.key}: the run was not made, so its phase margin is missing")
            found = results[run.key]
            if found["loop_pm_deg"] is not None:
                rows.append((found["loop_pm_deg"], found["loop_ugf_mhz"], corner, f"{hold} {port:g} V"))
    if not rows:
        return (None, None, None, "no condition")
    return min(rows)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def summary(results, attempt, cell):
    """Worst figures of one attempt on one cell."""
    slope = worst(results, attempt, cell, "ramp", "slope_change_pct")
    edge = slope[1]
    edges = [worst(results, attempt, cell, "ramp", "slope_change_pct", corners=[edge], vdd=vdd)
             for vdd in VDD_EDGES_V]
    flatness = worst(results, attempt, cell, "flatness", "ramp_change_pct")
    noise = worst(results, attempt, cell, "noise", "ramp_noise_mv")
    supply = worst(results, attempt, cell, "noise", "supply_ua")
    repeat = worst(results, attempt, cell, "ramp", "repeat_err_mv")
    settle_high = worst(results, attempt, cell, "settle", "settle_max_pct")
    settle_low = worst(results, attempt, cell, "settle", "settle_min_pct", pick=min)
    loop = loop_worst(results, attempt, cell)
    edge_supply = max(figure(results, Run(attempt, cell, "noise", edge, vdd), "supply_ua") for vdd in VDD_EDGES_V)
    edge_slope = max(value for value, _ in edges)
    edge_flatness = max(figure(results, Run(attempt, cell, "flatness", edge, vdd), "ramp_change_pct")
                        for vdd in VDD_EDGES_V)
    edge_noise = max(figure(results, Run(attempt, cell, "noise", edge, vdd), "ramp_noise_mv")
                     for vdd in VDD_EDGES_V)
    return {
        "slope_pct": slope, "flatness_pct": flatness, "noise_mv": noise, "supply_ua": supply,
        "repeat_mv": repeat, "settle_max_pct": settle_high, "settle_min_pct": settle_low,
        "loop_pm_deg": loop[0], "loop_ugf_mhz": loop[1], "loop_corner": loop[2], "loop_condition": loop[3],
        "edge_corner": edge, "edge_slope_pct": edge_slope, "edge_flatness_pct": edge_flatness,
        "edge_noise_mv": edge_noise, "edge_supply_ua": edge_supply,
        "meets": (slope[0] <= SLOPE_MAX_PCT and flatness[0] <= FLATNESS_MAX_PCT and noise[0] <= NOISE_MAX_MV
                  and edge_slope <= SLOPE_MAX_PCT and edge_flatness <= FLATNESS_MAX_PCT
                  and edge_noise <= NOISE_MAX_MV),
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def number(value, digits=2):
    return "not measured" if value is None else f"{value:.{digits}f}"


def attempt_point(attempt, cell):
    design = booster.ATTEMPTS[attempt]
    model, w, l = booster.ramp_cascode(attempt) if CELLS[cell].resistor_kohm > 0 else \
        ("nfet_01v8_lvt", CELLS[cell].cascode_w, CELLS[cell].cascode_l)
    return (f"{cell} sink, {design['topology']} load, pair {design['pair'][1]:g}/{design['pair'][2]:g} "
            f"x1:{design['ratio']}, cascode {w:g}/{l:g}")


def supply_range(results, attempt, cell):
    values = [figure(results, Run(attempt, cell, "noise", corner), "supply_ua") for corner in CORNERS]
    return f"{min(values):.2f} to {max(values):.2f}"


def pairs_of(record):
    """The (attempt, cell) pairs of a record, in its run order."""
    return [(int(key.split("/")[0]), key.split("/")[1]) for key in record["order"]]


def attempts_table(results, pairs):
    rows = []
    for attempt, cell in pairs:
        found = summary(results, attempt, cell)
        rows.append([
            attempt, attempt_point(attempt, cell),
            f"{found['slope_pct'][0]:.2f} ({found['slope_pct'][1]})",
            f"{found['flatness_pct'][0]:.3f} ({found['flatness_pct'][1]})",
            f"{found['noise_mv'][0]:.2f} ({found['noise_mv'][1]})",
            supply_range(results, attempt, cell),
            "loop gain below 0 dB everywhere" if found["loop_pm_deg"] is None else
            f"{found['loop_pm_deg']:.0f} at {found['loop_ugf_mhz']:.1f} MHz "
            f"({found['loop_corner']}, {found['loop_condition']})",
            "yes" if found["meets"] else "no",
        ])
    header = ["Attempt", "Point", "Worst slope % (corner)", "Worst flatness % (corner)",
              "Worst noise mV (corner)", "Supply µA", "Least phase margin °", "Meets the rows"]
    return markdown.table(header, rows)


def corner_table(results, attempt, cell):
    rows = []
    for corner in CORNERS:
        ramp = results[Run(attempt, cell, "ramp", corner).key]
        flat = results[Run(attempt, cell, "flatness", corner).key]
        noise = results[Run(attempt, cell, "noise", corner).key]
        settle = results[Run(attempt, cell, "settle", corner).key]
        rows.append([corner, number(ramp["slope_change_pct"]), number(ramp["repeat_err_mv"]),
                     number(flat["ramp_change_pct"], 3), number(noise["ramp_noise_mv"]),
                     number(noise["supply_ua"]), number(flat["iramp_ua"], 3), number(flat["vx_low_v"], 3),
                     f"{settle['settle_min_pct']:+.2f} / {settle['settle_max_pct']:+.2f}"])
    header = ["Corner", "Slope %", "Repeat mV", "Flatness %", "Noise mV", "Supply µA", "I_ramp µA",
              "V_x at 0.3 V", "First 15 ns, min / max %"]
    return markdown.table(header, rows)


def edge_table(results, attempt, cell):
    corner = worst_slope_corner(results, attempt, cell)
    rows = []
    for vdd in (VDD_EDGES_V[0], VDD_V, VDD_EDGES_V[1]):
        ramp = results[Run(attempt, cell, "ramp", corner, vdd).key]
        flat = results[Run(attempt, cell, "flatness", corner, vdd).key]
        noise = results[Run(attempt, cell, "noise", corner, vdd).key]
        rows.append([f"{vdd:g}", number(ramp["slope_change_pct"]), number(flat["ramp_change_pct"], 3),
                     number(noise["ramp_noise_mv"]), number(noise["supply_ua"]), number(flat["vx_low_v"], 3)])
    return corner, markdown.table(["VDD (V)", "Slope %", "Flatness %", "Noise mV", "Supply µA", "V_x at 0.3 V"],
                                  rows)


def loop_table(results, attempt, cell):
    rows = []
    for corner in CORNERS:
        row = [corner]
        for hold, port in LOOP_CONDITIONS:
            found = results[Run(attempt, cell, "loop", corner, port=port, hold=hold).key]
            if found["loop_pm_deg"] is None:
                row.append(f"no crossing, peak {found['loop_peak_db']:.1f} dB")
            else:
                row.append(f"{found['loop_pm_deg']:.0f} / {found['loop_ugf_mhz']:.1f}")
        rows.append(row)
    header = ["Corner", *(f"{'capacitor' if hold == 'ramp' else 'held'}, {port:g} V" for hold, port in LOOP_CONDITIONS)]
    return markdown.table(header, rows)


def device_table(attempt):
    rows = []
    for device in booster.devices(attempt):
        rows.append([device["name"], device["model"], device["drain"], device["gate"] or "", device["source"],
                     device["body"], f"{device['w']:g}", f"{device['l']:g}"])
    return markdown.table(["Instance", "Model", "Drain / end", "Gate", "Source / end", "Body", "W (µm)", "L (µm)"],
                          rows)


def report(record, pairs):
    results = record["runs"]
    attempts = list(dict.fromkeys(attempt for attempt, _ in pairs))
    lines = [
        "<!-- Generated by studies/sink_topology/booster_study.py; do not edit. Rerun "
        f"`{COMMAND}`. -->",
        "",
        "# Gain-boosted ramp cascode",
        "",
        f"Every figure below was made by `{COMMAND}` at commit {record['commit']} on "
        f"{record['date']}, in {record['minutes']:.0f} minutes with {JOBS} runs at a time. Each run went through "
        "the project's ngspice runner in a folder of its own under `build/studies/sink_topology/booster/`.",
        "",
        "## 1. Attempts",
        "",
        "The booster is a folded cascode with a PMOS input pair. Its output drives the gate of the ramp cascode "
        "(`XCASC`), its sense input is the sink node, and it is biased from the gate line through degenerated "
        "array units and from `vcasc` for its fold cascode. The sense side of the pair is wider than the "
        "reference side, and the reference gate sits on a unit's resistor drop, so the loop holds V_x at that "
        "drop plus the pair's offset. The table below gives the worst figure of each attempt over the corners "
        f"{', '.join(CORNERS)} at {VDD_V:g} V. The limits are {SLOPE_MAX_PCT:g} % for the slope, "
        f"{FLATNESS_MAX_PCT:g} % for flatness and {NOISE_MAX_MV:g} mV for noise. The supply is the booster's own "
        "current from `vdd`, since the stand-in feeds every other branch. The least phase margin is taken over "
        "every corner and loop condition of section 4.",
        "",
        attempts_table(results, pairs),
        "",
    ]
    section = 2
    for attempt in attempts:
        lines += [f"## {section}. Attempt {attempt}", ""]
        for cell in [cell for other, cell in pairs if other == attempt]:
            corner, edges = edge_table(results, attempt, cell)
            lines += [
                f"The table below gives attempt {attempt} on the {cell} sink at every corner at {VDD_V:g} V. "
                "The last column is the capacitor current's least and greatest deviation over the first 15 ns "
                "of a ramp against its current from 0.70 V to 0.60 V.",
                "",
                corner_table(results, attempt, cell),
                "",
                f"The table below gives the same sink at its worst slope corner, {corner}, at the supply's ends.",
                "",
                edges,
                "",
            ]
        section += 1
    lines += [
        f"## {section}. Loop",
        "",
        "The loop is broken at the booster output and measured by Middlebrook's double injection: a series "
        "voltage source between the booster output and the cascode gate, and a current source into the "
        "booster output, each driven in its own AC run, with T = (T_v T_i - 1)/(T_v + T_i + 2). The ramp node "
        "carries the 100 fF capacitor. In the capacitor columns the node is held at its voltage through 1 GH "
        "only, as during a ramp; in the held columns it is held through the switch's 100 Ω, as in track and "
        "in the noise bench. With the node on the capacitor alone the cascode cannot change its current below "
        "a few MHz, so the loop gain falls toward 0 dB at low frequency and the unity-gain frequency is the "
        "last falling crossing. Each cell gives the phase margin in degrees and the unity-gain frequency in MHz, "
        "or the peak loop gain where the gain never reaches 0 dB.",
        "",
    ]
    for attempt, cell in pairs:
        lines += [f"The table below gives attempt {attempt} on the {cell} sink.", "",
                  loop_table(results, attempt, cell), ""]
    section += 1
    lines += [
        f"## {section}. Devices",
        "",
        f"The booster subcircuit holds the devices below, those of attempt {booster.FINAL}. A resistor has no "
        "gate, and its two ends stand in the drain and source columns.",
        "",
        device_table(booster.FINAL),
        "",
    ]
    if NOTES.is_file():
        lines += [NOTES.read_text().strip(), ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise StudyError("git could not name the commit")
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="gain-boosted ramp cascode on two sinks")
    parser.add_argument("--attempts", type=int, nargs="+", default=sorted(booster.ATTEMPTS))
    parser.add_argument("--plain-attempts", type=int, nargs="*", default=[booster.FINAL],
                        help="attempts also run on the plain sink (default: the final one)")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the report from the record, with the notes as they now stand")
    args = parser.parse_args(argv)

    if args.report_only:
        record = json.loads(RECORD.read_text())
        REPORT.write_text(report(record, pairs_of(record)))
        print(f"wrote {REPORT.relative_to(ROOT)} from {RECORD.relative_to(ROOT)}")
        return 0

    # The commit is named before the runs, as the code that made them
    made_by = commit()
    pairs = [(attempt, "degenerated") for attempt in args.attempts]
    pairs += [(attempt, "plain") for attempt in args.plain_attempts]
    started = time.time()
    base = base_point()
    results = {}
    for attempt, cell in pairs:
        print(f"attempt {attempt}, {cell} sink: corners", flush=True)
        execute_all(base, corner_runs(attempt, cell), results)
        corner = worst_slope_corner(results, attempt, cell)
        print(f"attempt {attempt}, {cell} sink: supply ends at {corner}", flush=True)
        execute_all(base, edge_runs(attempt, cell, corner), results)
        (BUILD / "runs.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

    record = {
        "command": COMMAND,
        "commit":  made_by,
        "date":    time.strftime("%Y-%m-%d"),
        "minutes": (time.time() - started) / 60,
        "limits":  {"slope_pct": SLOPE_MAX_PCT, "flatness_pct": FLATNESS_MAX_PCT, "noise_mv": NOISE_MAX_MV},
        "order":   [f"{attempt}/{cell}" for attempt, cell in pairs],
        "summary": {f"{attempt}/{cell}": summary(results, attempt, cell) for attempt, cell in pairs},
        "runs":    results,
    }
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    REPORT.write_text(report(record, pairs))
    print(f"wrote {RECORD.relative_to(ROOT)} and {REPORT.relative_to(ROOT)} in {record['minutes']:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
