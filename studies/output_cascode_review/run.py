#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py : runs the output cascode review decks
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from arorampbias import netlist, ngspice, spec  # noqa: E402

STUDY    = Path(__file__).resolve().parent
BUILD    = ROOT / "build" / "studies" / "output_cascode_review"
POINT    = "designs/rampbias.toml"
SNAPSHOT = BUILD / "rampbias.toml"
JOBS     = 2
KIT      = "sky130A/libs.tech/combined"

CORNERS = [(corner, temp) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)]
KEY     = [("tt", 27), ("ss", -40), ("sf", -40), ("ff", 125), ("ss", 125)]
RAMP    = [("tt", 27), ("ss", -40), ("ff", 125)]
SEEDS   = range(1, 41)
TEMPS   = (-40, 27, 125)
CELLS   = ("today", "proposed")
CASES   = ("headroom", "line", "step", "ramp", "floor", "supply", "startup", "mismatch")

STEP_FIGURES = [f"{name}_{edge}_{unit}" for edge in ("up", "down")
                for name, unit in (("line", "mv"), ("ramp", "pct"), ("quiet", "pct"), ("tail", "pct"),
                                   ("gate", "uv"), ("charge", "mv"), ("settle", "ns"))]
PORTS = ("vload1", "vload2", "vload3", "vload4", "vramp")

FIGURES = {
    "headroom.sp": ["ramp_change_pct", "ramp_ua", "ramp_unit_vds_03_v", "load_line_pct_per_v",
                    "load_vd_min_v", "load_vd_max_v", "load_ratio_11_pct", "load_ratio_14_pct",
                    "unit_vds_03_v", "floor_v", "ratio_0.3_pct", "ratio_0.5_pct", "ratio_1.1_pct",
                    "ratio_1.2_pct", "ratio_1.4_pct", "ratio_worst_pct", "floor_both_pct",
                    "floor_ramp_worst_pct"],
    "line.sp":     [f"{part}_{volts}_ff" for part in ("line", "out") for volts in ("0.3", "0.5", "1.2")],
    "step.sp":     STEP_FIGURES,
    "supply.sp":   STEP_FIGURES,
    "ramp.sp":     ["cross_half_ns", "cross_low_ns", "iramp_09_ua", "iramp_04_ua", "line_ramp_mv",
                    "quiet_mean_pct", "quiet_ramp_pct", "ramp_floor_v"],
    "startup.sp":  ["gate_final_v", "casc_final_v", "gate_90_us", "casc_90_us", "casc_1mv_us",
                    "lag_after_mv"]
                   + [f"settle_{port}_us" for port in PORTS] + [f"final_{port}_ua" for port in PORTS],
    "mismatch.sp": [f"{port}_{volts}_ua" for volts in ("0.3", "0.5", "1.2")
                    for port in ("ramp", "vout1", "vout2", "vout3", "vout4")],
}



class RunError(RuntimeError):
    """A run that did not give every figure."""


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def proposed_cell(point, text, split=False):
    """Today's cell with one cascode per output, as the change proposes.

    Each output's units move to their own node outsinkK, and a cascode of
    the ramp cascode's length and half its width per microampere joins that
    node to the port. With split, the output cascodes take their gate from
    a port of their own, vcascout, and the ramp cascode keeps vcasc alone.
    """
    sink = point["rampsink"]
    width = sink["casc_w"] * point["array"]["branch_ua"] / point["ramp"]["current_ua"]
    gate = "vcascout" if split else "vcasc"
    lines = ["* output cascodes"]
    for k in range(1, point["array"]["branches"] + 1):
        text, count = re.subn(rf"^(XOUT{k}_\d+) iout{k} ", rf"\1 outsink{k} ", text, flags=re.MULTILINE)
        if count != point["array"]["branch_ua"] / point["array"]["unit_ua"]:
            raise RunError(f"output {k}: found {count} units")
        lines.append(f"XOCASC{k} iout{k} {gate} outsink{k} vss sky130_fd_pr__{sink['casc_device']} "
                     f"w={width:g} l={sink['casc_l']:g}")
    anchor = "* gate-line capacitor"
    if text.count(anchor) != 1:
        raise RunError("cell: gate-line capacitor group not found")
    text = text.replace(anchor, "\n".join(lines) + "\n\n" + anchor)
    if split:
        text = substitute(text, r"^(\.subckt rampsink .* vss)$", r"\1 vcascout", "cell .subckt")
    return text


def cells(point):
    today = netlist.rampsink(point, source=str(SNAPSHOT.relative_to(ROOT)))
    return {"today": today, "proposed": proposed_cell(point, today),
            "split": proposed_cell(point, today, split=True)}


# ---------------------------------------------------------------------------
# Run list
# ---------------------------------------------------------------------------

def add(runs, case, deck, cell, corner, temp, variant="", **params):
    runs.append(dict(case=case, deck=deck, cell=cell, corner=corner, temp=temp,
                     variant=variant, params=params))


def run_list():
    runs = []
    for cell in CELLS:
        for corner, temp in CORNERS:
            add(runs, "headroom", "headroom.sp", cell, corner, temp)

    for cell in CELLS:
        for corner, temp in KEY:
            add(runs, "line", "line.sp", cell, corner, temp)

    for corner, temp in CORNERS:
        add(runs, "step", "step.sp", "proposed", corner, temp, "r100k", r_casc="100k")
    for corner, temp in KEY:
        add(runs, "step", "step.sp", "today", corner, temp, "r100k", r_casc="100k")
        add(runs, "step", "step.sp", "split", corner, temp, "r100k", r_casc="100k")
        add(runs, "step", "step.sp", "proposed", corner, temp, "r50k", r_casc="50k")
        add(runs, "step", "step.sp", "proposed", corner, temp, "diode100k", r_casc="100k", diode="1")
        add(runs, "step", "step.sp", "proposed", corner, temp, "from05", r_casc="100k", v_low="0.5")
        add(runs, "step", "step.sp", "proposed", corner, temp, "three", r_casc="100k", steppers="3")
    for value in ("2p", "10p"):
        add(runs, "step", "step.sp", "proposed", "tt", 27, f"dec{value}", r_casc="100k", c_dec=value)
    for value in ("5f", "20f"):
        add(runs, "step", "step.sp", "proposed", "tt", 27, f"couple{value}", r_casc="100k",
            c_couple=value)

    for corner, temp in RAMP:
        for cell in CELLS:
            add(runs, "ramp", "ramp.sp", cell, corner, temp, "ideal", r_casc="1")
            add(runs, "ramp", "ramp.sp", cell, corner, temp, "low", r_casc="100k")
            add(runs, "ramp", "ramp.sp", cell, corner, temp, "up", r_casc="100k", v_end="1.2")
        add(runs, "ramp", "ramp.sp", "proposed", corner, temp, "high", r_casc="100k",
            v_start="1.2", v_end="1.2")
        add(runs, "ramp", "ramp.sp", "proposed", corner, temp, "down", r_casc="100k",
            v_start="1.2", v_end="0.3")
        add(runs, "ramp", "ramp.sp", "split", corner, temp, "low", r_casc="100k")
        add(runs, "ramp", "ramp.sp", "split", corner, temp, "up", r_casc="100k", v_end="1.2")
        for short in ("40n", "48n", "56n"):
            add(runs, "floor", "ramp.sp", "proposed", corner, temp, f"short{short}", r_casc="1",
                t_short=short)

    for corner, temp in KEY:
        for cell in ("today", "proposed", "split"):
            add(runs, "supply", "supply.sp", cell, corner, temp, "r100k", r_casc="100k")

    for cell in CELLS:
        for rise in ("1u", "10u"):
            for corner, temp in CORNERS:
                add(runs, "startup", "startup.sp", cell, corner, temp, f"rise{rise}", t_rise=rise)
    for corner, temp in CORNERS:
        add(runs, "startup", "startup.sp", "split", corner, temp, "rise10u", t_rise="10u")
    for corner, temp in KEY:
        add(runs, "startup", "startup.sp", "proposed", corner, temp, "rise10u_dec10p", t_rise="10u",
            c_dec="10p")

    for cell in CELLS:
        for temp in TEMPS:
            for seed in SEEDS:
                add(runs, "mismatch", "mismatch.sp", cell, "tt", temp, f"seed{seed}", seed=seed)

    for run in runs:
        label = f"{run['corner']}_{'m' if run['temp'] < 0 else ''}{abs(run['temp'])}"
        run["name"] = "_".join(part for part in (run["case"], run["cell"], label, run["variant"]) if part)
    return runs


# ---------------------------------------------------------------------------
# Deck preparation
# ---------------------------------------------------------------------------

def substitute(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"{what}: expected one line to change, found {count}")
    return text


def prepare(run, cell, spinit, shift):
    folder = BUILD / run["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    deck = run["deck"]
    text = (STUDY / deck).read_text()
    params = dict(vcasc_shift=f"{shift:g}", **run["params"])
    seed = params.pop("seed", None)
    if seed is None:
        text = substitute(text, r"^(\.lib \$PDK_ROOT/\S+/sky130\.lib\.spice) tt$",
                          rf"\1 {run['corner']}", f"{deck} .lib")
    else:
        text = substitute(text, r"^\.options seed=1$", f".options seed={seed}", f"{deck} seed")
    text = substitute(text, r"^\.temp 27$", f".temp {run['temp']}", f"{deck} .temp")
    for name, value in params.items():
        text = substitute(text, rf"^(\.param {name}\s*=\s*)\S+$", rf"\g<1>{value}",
                          f"{deck} .param {name}")
    if run["cell"] == "today":
        # today's units drain straight into the port
        text = text.replace("xdut.outsink", "iout")
    if run["cell"] == "split":
        text = substitute(text, r"^(Xdut .* iramp 0) rampsink$", r"\1 vcascout rampsink", f"{deck} Xdut")

    (folder / deck).write_text(text)
    (folder / "rampsink.spice").write_text(cell)
    (folder / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    return folder


# ---------------------------------------------------------------------------
# Simulation and parsing
# ---------------------------------------------------------------------------

def simulate(run, folder):
    return ngspice.run(run["deck"], folder, FIGURES[run["deck"]], run["name"])


def execute(run, texts, spinit, shift):
    try:
        folder = prepare(run, texts[run["cell"]], spinit, shift)
        run["figures"] = simulate(run, folder)
        run["status"] = "ok"
    except (RunError, ngspice.NgspiceError, OSError) as error:
        run["figures"] = {}
        run["status"] = str(error)
    return run


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def markdown(rows, columns):
    lines = ["| " + " | ".join(title for title, _, _ in columns) + " |",
             "|" + "---|" * len(columns)]
    for row in rows:
        cells = [format(row[key], style) if style else str(row[key]) for _, key, style in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corner_label(run):
    return f"{run['corner']} {run['temp']} C"


def rows_of(runs, **match):
    rows = []
    for run in runs:
        if all(run[key] == value for key, value in match.items()):
            rows.append(dict(corner=corner_label(run), cell=run["cell"], variant=run["variant"],
                             **run["figures"]))
    return rows


def headroom_tables(runs):
    parts = []
    for cell in CELLS:
        rows = rows_of(runs, case="headroom", cell=cell)
        parts.append(f"Headroom and range, {cell} cell\n\n" + markdown(rows, [
            ("Corner", "corner", ""), ("Ramp change (%)", "ramp_change_pct", ".3f"),
            ("Ramp unit V_DS at 0.3 V (V)", "ramp_unit_vds_03_v", ".3f"),
            ("Output unit V_DS at 0.3 V (V)", "unit_vds_03_v", ".3f"),
            ("Floor for 5 % (V)", "floor_v", ".3f"),
            ("Ratio 0.3 V (%)", "ratio_0.3_pct", ".2f"), ("Ratio 0.5 V (%)", "ratio_0.5_pct", ".2f"),
            ("Ratio 1.1 V (%)", "ratio_1.1_pct", ".2f"), ("Ratio 1.2 V (%)", "ratio_1.2_pct", ".2f"),
            ("Ratio 1.4 V (%)", "ratio_1.4_pct", ".2f"),
            ("Both at 0.3 V (%)", "floor_both_pct", ".2f"),
            ("Ramp at 0.3 V, worst output (%)", "floor_ramp_worst_pct", ".2f"),
            ("Diode drain (V)", "load_vd_min_v", ".3f"),
            ("Diode load (%/V)", "load_line_pct_per_v", ".2f"),
        ]))
    return parts


def line_tables(runs):
    rows = rows_of(runs, case="line")
    return ["Cascode-line and output capacitance at 1 MHz\n\n" + markdown(rows, [
        ("Corner", "corner", ""), ("Cell", "cell", ""),
        ("Line, outputs at 0.3 V (fF)", "line_0.3_ff", ".1f"),
        ("Line, outputs at 0.5 V (fF)", "line_0.5_ff", ".1f"),
        ("Line, outputs at 1.2 V (fF)", "line_1.2_ff", ".1f"),
        ("Output at 0.3 V (fF)", "out_0.3_ff", ".2f"), ("Output at 0.5 V (fF)", "out_0.5_ff", ".2f"),
        ("Output at 1.2 V (fF)", "out_1.2_ff", ".2f"),
    ])]


def step_tables(runs, case, title):
    columns = [("Corner", "corner", ""), ("Cell", "cell", ""), ("Variant", "variant", "")]
    for edge in ("up", "down"):
        columns += [(f"Line {edge} (mV)", f"line_{edge}_mv", "+.2f"),
                    (f"Ramp peak {edge} (%)", f"ramp_{edge}_pct", ".2f"),
                    (f"Other output {edge} (%)", f"quiet_{edge}_pct", ".2f"),
                    (f"Ramp error {edge} (mV)", f"charge_{edge}_mv", ".2f"),
                    (f"Settle {edge} (ns)", f"settle_{edge}_ns", ".0f"),
                    (f"Tail {edge} (%)", f"tail_{edge}_pct", "+.3f"),
                    (f"Gate line {edge} (uV)", f"gate_{edge}_uv", ".0f")]
    rows = rows_of(runs, case=case)
    return [f"{title}\n\n" + markdown(rows, columns)]


def ramp_tables(runs):
    rows = rows_of(runs, case="ramp")
    base = {}
    for row in rows:
        if row["variant"] in ("low", "high", "ideal"):
            base[(row["corner"], row["cell"], row["variant"])] = row
    reference = {"up": "low", "down": "high"}
    for row in rows:
        ref = base.get((row["corner"], row["cell"], reference.get(row["variant"], row["variant"])))
        ideal = base[(row["corner"], "today", "ideal")]
        slope_half = 0.5 / ref["cross_half_ns"]
        slope_low = 0.7 / ref["cross_low_ns"]
        row["error_half_mv"] = 1e3 * slope_half * (row["cross_half_ns"] - ref["cross_half_ns"])
        row["error_low_mv"] = 1e3 * slope_low * (row["cross_low_ns"] - ref["cross_low_ns"])
        row["shift_low_mv"] = 1e3 * slope_low * (row["cross_low_ns"] - ideal["cross_low_ns"])
    return ["Ramp on 100 fF\n\n" + markdown(rows, [
        ("Corner", "corner", ""), ("Cell", "cell", ""), ("Sequence", "variant", ""),
        ("t(0.5 V) (ns)", "cross_half_ns", ".3f"), ("t(0.3 V) (ns)", "cross_low_ns", ".3f"),
        ("I at 0.9 V (uA)", "iramp_09_ua", ".4f"), ("I at 0.4 V (uA)", "iramp_04_ua", ".4f"),
        ("Step error at 0.5 V (mV)", "error_half_mv", "+.2f"),
        ("Step error at 0.3 V (mV)", "error_low_mv", "+.2f"),
        ("Against ideal line at 0.3 V (mV)", "shift_low_mv", "+.2f"),
        ("Line peak in ramp (mV)", "line_ramp_mv", ".2f"),
        ("Other output peak in ramp (%)", "quiet_ramp_pct", ".3f"),
        ("Other output mean (%)", "quiet_mean_pct", "+.4f"),
    ])]


def floor_tables(runs):
    rows = rows_of(runs, case="floor")
    for row in rows:
        base = [r["figures"] for r in runs if r["case"] == "ramp" and r["cell"] == "proposed"
                and r["variant"] == "ideal" and corner_label(r) == row["corner"]][0]
        slope_half = 0.5 / base["cross_half_ns"]
        slope_low = 0.7 / base["cross_low_ns"]
        row["base_floor_v"] = base["ramp_floor_v"]
        row["error_half_mv"] = 1e3 * slope_half * (row["cross_half_ns"] - base["cross_half_ns"])
        row["error_low_mv"] = 1e3 * slope_low * (row["cross_low_ns"] - base["cross_low_ns"])
    return ["Ramp after cycles that end below the floor\n\n" + markdown(rows, [
        ("Corner", "corner", ""), ("Open phase", "variant", ""),
        ("Reference floor (V)", "base_floor_v", ".3f"), ("Floor of the cycles (V)", "ramp_floor_v", ".3f"),
        ("Error at 0.5 V (mV)", "error_half_mv", "+.2f"), ("Error at 0.3 V (mV)", "error_low_mv", "+.2f"),
    ])]


def startup_tables(runs):
    rows = rows_of(runs, case="startup")
    for row in rows:
        row["outputs_us"] = max(row[f"settle_{port}_us"] for port in PORTS[:4])
        row["ramp_us"] = row["settle_vramp_us"]
        row["floor_ok"] = min([row[f"final_{port}_ua"] for port in PORTS[:4]]
                              + [row["final_vramp_ua"] / 2]) >= 0.5
    return ["Start-up from zero\n\n" + markdown(rows, [
        ("Corner", "corner", ""), ("Cell", "cell", ""), ("VDD rise", "variant", ""),
        ("Gate line 90 % (us)", "gate_90_us", ".2f"), ("Cascode line 90 % (us)", "casc_90_us", ".2f"),
        ("Cascode line within 1 mV (us)", "casc_1mv_us", ".3f"),
        ("Later lag (mV)", "lag_after_mv", ".2f"),
        ("Outputs (us)", "outputs_us", ".2f"), ("Ramp (us)", "ramp_us", ".2f"),
        ("Above half nominal", "floor_ok", ""),
    ])]


def mismatch_sigmas(runs):
    """Sigma of each pair's ratio error, in percent, per cell, temperature and voltage."""
    pairs = [("vout1", "vout2"), ("vout2", "vout3"), ("vout3", "vout4"), ("vout4", "vout1"),
             ("ramp", "vout1")]
    rows = []
    for cell in CELLS:
        for temp in TEMPS:
            samples = [r["figures"] for r in runs
                       if r["case"] == "mismatch" and r["cell"] == cell and r["temp"] == temp]
            if not samples:
                continue
            for volts in ("0.3", "0.5", "1.2"):
                row = dict(cell=cell, corner=f"tt {temp} C", volts=volts, samples=len(samples))
                for first, second in pairs:
                    scale = 0.5 if first == "ramp" else 1.0
                    errors = [100 * (f[f"{first}_{volts}_ua"] * scale / f[f"{second}_{volts}_ua"] - 1)
                              for f in samples]
                    row[f"{first}_{second}"] = statistics.stdev(errors)
                row["worst"] = max(row[f"{a}_{b}"] for a, b in pairs)
                rows.append(row)
    return rows


def mismatch_tables(runs):
    rows = mismatch_sigmas(runs)
    return ["Branch mismatch sigma\n\n" + markdown(rows, [
        ("Cell", "cell", ""), ("Corner", "corner", ""), ("Outputs at (V)", "volts", ""),
        ("Samples", "samples", ""),
        ("out1/out2 (%)", "vout1_vout2", ".3f"), ("out2/out3 (%)", "vout2_vout3", ".3f"),
        ("out3/out4 (%)", "vout3_vout4", ".3f"), ("out4/out1 (%)", "vout4_vout1", ".3f"),
        ("ramp/out1 (%)", "ramp_vout1", ".3f"), ("Worst (%)", "worst", ".3f"),
    ])]


def sizes(point):
    sink = point["rampsink"]
    width = sink["casc_w"] * point["array"]["branch_ua"] / point["ramp"]["current_ua"]
    rows = [dict(part="Unit", w=sink["unit_w"], l=sink["unit_l"]),
            dict(part="Ramp cascode", w=sink["casc_w"], l=sink["casc_l"]),
            dict(part="Output cascode (proposed)", w=width, l=sink["casc_l"]),
            dict(part=f"Gate-line capacitor, {sink['cap_fingers']} fingers", w=sink["cap_w"],
                 l=sink["cap_l"])]
    return (f"Sizes used, cascode shift {sink['vcasc_shift_v']:g} V\n\n"
            + markdown(rows, [("Part", "part", ""), ("W (um)", "w", "g"), ("L (um)", "l", "g")]))


def summary(runs, point):
    parts = [sizes(point)]
    cases = {run["case"] for run in runs}
    if "headroom" in cases:
        parts += headroom_tables(runs)
    if "line" in cases:
        parts += line_tables(runs)
    if "step" in cases:
        parts += step_tables(runs, "step", "Output step 0.3 V to 1.2 V and back")
    if "ramp" in cases:
        parts += ramp_tables(runs)
    if "floor" in cases and "ramp" in cases:
        parts += floor_tables(runs)
    if "supply" in cases:
        parts += step_tables(runs, "supply", "Supply step of 50 mV in 1 ns and back")
    if "startup" in cases:
        parts += startup_tables(runs)
    if "mismatch" in cases:
        parts += mismatch_tables(runs)
    return "\n\n".join(parts) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("cases", nargs="*", help=f"any of {', '.join(CASES)} (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.cases) - set(CASES)
    if unknown:
        parser.error(f"unknown case {', '.join(sorted(unknown))}")

    if shutil.which("ngspice") is None:
        print("error: ngspice not found", file=sys.stderr)
        return 2
    pdk = os.environ.get("PDK_ROOT")
    spinit_path = Path(pdk or "") / KIT / "spinit"
    library = Path(pdk or "") / KIT / "sky130.lib.spice"
    if not pdk or not spinit_path.is_file() or not library.is_file():
        print("error: PDK_ROOT does not hold the sky130A combined library", file=sys.stderr)
        return 2

    os.chdir(ROOT)
    BUILD.mkdir(parents=True, exist_ok=True)
    # one snapshot of the spec point serves every run of this command
    shutil.copyfile(ROOT / POINT, SNAPSHOT)
    point = spec.load(SNAPSHOT)
    texts = cells(point)
    shift = point["rampsink"]["vcasc_shift_v"]
    spinit = spinit_path.read_text()
    if not spinit.endswith("\n"):
        spinit += "\n"

    runs = [r for r in run_list() if not args.cases or r["case"] in args.cases]
    for name, text in texts.items():
        (BUILD / f"rampsink_{name}.spice").write_text(text)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda r: execute(r, texts, spinit, shift), runs))

    failed = [r for r in runs if r["status"] != "ok"]
    tag = "_".join(args.cases) if args.cases else "all"
    (BUILD / f"results_{tag}.json").write_text(json.dumps(runs, indent=1))
    for run in failed:
        print(f"FAIL {run['status']}", file=sys.stderr)
    if failed:
        print(f"{len(failed)} of {len(runs)} runs failed; no tables written", file=sys.stderr)
        return 1

    text = summary(runs, point)
    (BUILD / f"summary_{tag}.md").write_text(text)
    print(text)
    print(f"{len(runs)} runs, tables in {BUILD / f'summary_{tag}.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
