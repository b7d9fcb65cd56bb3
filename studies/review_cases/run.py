#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py : runs the review-case decks and tabulates their figures
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from arorampbias import netlist, ngspice, spec  # noqa: E402

STUDY  = Path(__file__).resolve().parent
BUILD  = ROOT / "build" / "studies" / "review_cases"
POINT  = "designs/rampbias.toml"
JOBS   = 2
KIT    = "sky130A/libs.tech/combined"

CORNERS = [(corner, temp) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)]

KICK_CORNERS = [("tt", 27), ("tt", 125), ("ss", -40), ("ff", 125)]
KICK_OPEN    = {"steady": "34n", "idle1u": "1u", "idle10u": "10u"}
KICK_HOLD    = {"idle10u_hold1u": ("10u", "1u"), "idle10u_hold3u": ("10u", "3u")}

FIGURES = {
    "kick.sp":   ["cross_half_ns", "cross_low_ns", "iramp_ua", "iramp_dc_ua", "vgate_v",
                  "gate_start_mv", "gate_peak_mv", "gate_idle_mv", "gate_low_mv",
                  "out_start_pct", "out_peak_pct", "ramp_floor_v", "iramp_09_ua", "iramp_04_ua"],
    "drain.sp":  ["load_line_pct_per_v", "load_iout_ua", "load_vsg_v", "load_vd_min_v",
                  "load_vd_max_v", "drain_full_pct_per_v", "drain_window_pct_per_v",
                  "ratio_03_pct", "ratio_05_pct", "ratio_12_pct", "iout_ua", "iramp_ua"],
    "charge.sp": ["gate_start_v", "gate_final_v", "gate_90_us"]
                 + [f"settle_{port}_us" for port in ("vout1", "vout2", "vout3", "vout4", "vramp")]
                 + [f"final_{port}_ua" for port in ("vout1", "vout2", "vout3", "vout4", "vramp")],
}



class RunError(RuntimeError):
    """A run that did not give every figure."""


# ---------------------------------------------------------------------------
# Run list
# ---------------------------------------------------------------------------

def run_list():
    runs = []
    for corner, temp in KICK_CORNERS:
        for variant, t_open in KICK_OPEN.items():
            runs.append(dict(case="kick", deck="kick.sp", corner=corner, temp=temp,
                             variant=variant, params={"t_open": t_open}))
    for variant, (t_open, t_hold) in KICK_HOLD.items():
        runs.append(dict(case="kick", deck="kick.sp", corner="tt", temp=27,
                         variant=variant, params={"t_open": t_open, "t_hold": t_hold}))
    for corner, temp in CORNERS:
        runs.append(dict(case="drain", deck="drain.sp", corner=corner, temp=temp,
                         variant="", params={}))
    for corner, temp in CORNERS:
        runs.append(dict(case="charge", deck="charge.sp", corner=corner, temp=temp,
                         variant="", params={}))
    for run in runs:
        label = f"{run['corner']}_{'m' if run['temp'] < 0 else ''}{abs(run['temp'])}"
        run["name"] = "_".join(part for part in (run["case"], label, run["variant"]) if part)
    return runs


# ---------------------------------------------------------------------------
# Deck preparation
# ---------------------------------------------------------------------------

def substitute(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"{what}: expected one line to change, found {count}")
    return text


def prepare(run, cell, spinit):
    folder = BUILD / run["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    text = (STUDY / run["deck"]).read_text()
    text = substitute(text, r"^(\.lib \$PDK_ROOT/\S+/sky130\.lib\.spice) tt$",
                      rf"\1 {run['corner']}", f"{run['deck']} .lib")
    text = substitute(text, r"^\.temp 27$", f".temp {run['temp']}", f"{run['deck']} .temp")
    for name, value in run["params"].items():
        text = substitute(text, rf"^(\.param {name}\s*=\s*)\S+$", rf"\g<1>{value}",
                          f"{run['deck']} .param {name}")

    (folder / run["deck"]).write_text(text)
    (folder / "rampsink.spice").write_text(cell)
    (folder / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    return folder


# ---------------------------------------------------------------------------
# Simulation and parsing
# ---------------------------------------------------------------------------

def simulate(run, folder):
    return ngspice.run(run["deck"], folder, FIGURES[run["deck"]], run["name"])


def execute(run, cell, spinit):
    try:
        folder = prepare(run, cell, spinit)
        run["figures"] = simulate(run, folder)
        run["status"] = "ok"
    except (RunError, ngspice.NgspiceError, OSError) as error:
        run["figures"] = {}
        run["status"] = str(error)
    return run


# ---------------------------------------------------------------------------
# Derived figures
# ---------------------------------------------------------------------------

def kick_table(runs):
    """Each idle run against the steady run of its corner."""
    rows = []
    steady = {(r["corner"], r["temp"]): r["figures"] for r in runs if r["variant"] == "steady"}
    for run in runs:
        base = steady[(run["corner"], run["temp"])]
        f = run["figures"]
        slope_low  = 0.7 / base["cross_low_ns"]
        slope_half = 0.5 / base["cross_half_ns"]
        rows.append(dict(
            corner         = f"{run['corner']} {run['temp']} C",
            variant        = run["variant"],
            iramp_ua       = f["iramp_09_ua"],
            iramp_pct      = 100 * (f["iramp_09_ua"] / base["iramp_09_ua"] - 1),
            cross_half_ns  = f["cross_half_ns"],
            cross_low_ns   = f["cross_low_ns"],
            input_half_mv  = 1e3 * slope_half * (f["cross_half_ns"] - base["cross_half_ns"]),
            input_low_mv   = 1e3 * slope_low * (f["cross_low_ns"] - base["cross_low_ns"]),
            gate_low_mv    = f["gate_low_mv"],
            gate_idle_mv   = f["gate_idle_mv"],
            gate_start_mv  = f["gate_start_mv"],
            gate_peak_mv   = f["gate_peak_mv"],
            out_start_pct  = f["out_start_pct"],
            out_peak_pct   = f["out_peak_pct"],
        ))
    return rows


def charge_table(runs):
    rows = []
    for run in runs:
        f = run["figures"]
        settle = {port: f[f"settle_{port}_us"] for port in ("vout1", "vout2", "vout3", "vout4", "vramp")}
        floor = min(f[f"final_{port}_ua"] / (2.0 if port == "vramp" else 1.0) for port in settle)
        rows.append(dict(
            corner       = f"{run['corner']} {run['temp']} C",
            gate_final_v = f["gate_final_v"],
            gate_90_us   = f["gate_90_us"],
            outputs_us   = max(settle[p] for p in settle if p != "vramp"),
            ramp_us      = settle["vramp"],
            settle_us    = max(settle.values()),
            floor_ok     = floor >= 0.5,
        ))
    return rows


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


def summary(runs):
    kick   = [r for r in runs if r["case"] == "kick"]
    drain  = [r for r in runs if r["case"] == "drain"]
    charge = [r for r in runs if r["case"] == "charge"]
    parts = []

    if kick:
        rows = kick_table(kick)
        parts.append("Case 1, ramp after idle against steady sequence\n\n" + markdown(rows, [
            ("Corner", "corner", ""), ("Sequence", "variant", ""),
            ("I_ramp at 0.9 V (uA)", "iramp_ua", ".4f"), ("Change (%)", "iramp_pct", "+.2f"),
            ("t(0.5 V) (ns)", "cross_half_ns", ".3f"), ("t(0.3 V) (ns)", "cross_low_ns", ".3f"),
            ("Input error at 0.5 V (mV)", "input_half_mv", "+.2f"),
            ("Input error at 0.3 V (mV)", "input_low_mv", "+.2f"),
        ]))
        parts.append("Case 1, gate line and outputs\n\n" + markdown(rows, [
            ("Corner", "corner", ""), ("Sequence", "variant", ""),
            ("Line minimum (mV)", "gate_low_mv", "+.2f"), ("Line before track (mV)", "gate_idle_mv", "+.2f"),
            ("Line at release (mV)", "gate_start_mv", "+.2f"), ("Line peak (mV)", "gate_peak_mv", "+.2f"),
            ("I_out at release (%)", "out_start_pct", "+.2f"), ("I_out peak (%)", "out_peak_pct", "+.2f"),
        ]))
        steady = [dict(corner=f"{r['corner']} {r['temp']} C", **r["figures"])
                  for r in kick if r["variant"] == "steady"]
        parts.append("Case 1, capacitor current of the steady ramp\n\n" + markdown(steady, [
            ("Corner", "corner", ""), ("Gate line (V)", "vgate_v", ".4f"),
            ("DC at 1.0 V (uA)", "iramp_dc_ua", ".3f"), ("At 0.9 V (uA)", "iramp_09_ua", ".3f"),
            ("At 0.4 V (uA)", "iramp_04_ua", ".3f"), ("Mean to 0.3 V (uA)", "iramp_ua", ".3f"),
        ]))

    if drain:
        rows = [dict(corner=f"{r['corner']} {r['temp']} C", **r["figures"]) for r in drain]
        parts.append("Case 2, output against drain voltage and supply\n\n" + markdown(rows, [
            ("Corner", "corner", ""), ("V_SG (V)", "load_vsg_v", ".3f"),
            ("Drain at 1.1 V (V)", "load_vd_min_v", ".3f"), ("Drain at 1.4 V (V)", "load_vd_max_v", ".3f"),
            ("Diode load (%/V)", "load_line_pct_per_v", ".2f"),
            ("Drain window (%/V)", "drain_window_pct_per_v", ".2f"),
            ("Drain 0.3 to 1.4 V (%/V)", "drain_full_pct_per_v", ".2f"),
            ("Ratio at 0.3 V (%)", "ratio_03_pct", ".2f"), ("Ratio at 0.5 V (%)", "ratio_05_pct", ".2f"),
            ("Ratio at 1.2 V (%)", "ratio_12_pct", ".2f"),
        ]))

    if charge:
        parts.append("Case 3, start-up of the gate line from zero\n\n" + markdown(charge_table(charge), [
            ("Corner", "corner", ""), ("Final line (V)", "gate_final_v", ".3f"),
            ("Line at 90 % (us)", "gate_90_us", ".2f"), ("Outputs (us)", "outputs_us", ".2f"),
            ("Ramp (us)", "ramp_us", ".2f"), ("Worst (us)", "settle_us", ".2f"),
            ("Above half nominal", "floor_ok", ""),
        ]))
    return "\n\n".join(parts) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("cases", nargs="*", help="kick, drain or charge (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.cases) - {"kick", "drain", "charge"}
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
    cell = netlist.rampsink(spec.load(POINT), source=POINT)
    spinit = spinit_path.read_text()
    if not spinit.endswith("\n"):
        spinit += "\n"

    runs = [r for r in run_list() if not args.cases or r["case"] in args.cases]
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda r: execute(r, cell, spinit), runs))

    failed = [r for r in runs if r["status"] != "ok"]
    (BUILD / "results.json").write_text(json.dumps(runs, indent=1))
    for run in failed:
        print(f"FAIL {run['status']}", file=sys.stderr)
    if failed:
        print(f"{len(failed)} of {len(runs)} runs failed; no tables written", file=sys.stderr)
        return 1

    text = summary(runs)
    (BUILD / "summary.md").write_text(text)
    print(text)
    print(f"{len(runs)} runs, tables in {BUILD / 'summary.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
