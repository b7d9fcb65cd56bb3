# ---------------------------------------------------------------------------
# tables.py : device tables swept with ngspice, and Pelgrom fits
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import Error, kit, ngspice

ROOT    = Path(__file__).resolve().parents[1]
DECKS   = ROOT / "lut"
BUILD   = ROOT / "build" / "lut"
COMMAND = "python -m arorampbias.tables"


class TableError(Error, ValueError):
    """A sweep, a raw file or a table that can't be used."""


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:        str
    polarity:    int
    lengths:     tuple
    vgs_start:   float
    noise_vgs:   tuple
    pair_sizes:  tuple
    width_l:     float
    width_bias:  tuple

    @property
    def subckt(self):
        return kit.model(self.name)

    @property
    def model(self):
        return f"m{self.subckt}"


def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + i * step, 6) for i in range(count + 1))


# Lengths in um. nfet_03v3_nvt stops at 0.905 um, because its last bin ends
# at 9.0799999e-7 m and ngspice finds no model for 0.908 um itself.
DEVICES = {
    "nfet_01v8_lvt": Device(
        name="nfet_01v8_lvt", polarity=+1,
        lengths=(0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 13.5, 16.0, 20.0),
        vgs_start=0.0, noise_vgs=_steps(0.1, 1.4, 0.05),
        pair_sizes=((1.0, 1.0), (2.0, 4.0), (1.49, 13.5)),
        width_l=13.5, width_bias=(0.55, 0.3)),
    "pfet_01v8_lvt": Device(
        name="pfet_01v8_lvt", polarity=-1,
        lengths=(0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 13.5, 16.0, 20.0),
        vgs_start=0.0, noise_vgs=_steps(0.1, 1.4, 0.05),
        pair_sizes=((1.0, 1.0), (2.0, 4.0), (4.0, 8.0)),
        width_l=4.0, width_bias=(0.6, 0.3)),
    "nfet_03v3_nvt": Device(
        name="nfet_03v3_nvt", polarity=+1,
        lengths=(0.5, 0.6, 0.7, 0.8, 0.905),
        vgs_start=-0.3, noise_vgs=_steps(-0.2, 1.4, 0.05),
        pair_sizes=((5.0, 0.5), (10.0, 0.9), (40.0, 0.9)),
        width_l=0.5, width_bias=(0.2, 0.3)),
}

# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------

# Every table is drawn at one width, inside the 1 um to 3 um bin of the
# three models, which also holds the rampsink unit.
W_UM        = 2.0
STEP_V      = 0.025
VMAX_V      = 1.4
VDS_SWEEP   = _steps(0.0, VMAX_V, STEP_V)
VDS_TABLE   = (0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6, 0.8, 1.1, 1.4)
NOISE_VDS   = (0.05, 0.1, 0.2, 0.3, 0.6, 1.1)
F_FLICKER   = 1e3
F_THERMAL   = 1e7

# Pelgrom pairs
PAIRS       = 200
PAIR_TEMPS  = (27, -40)
PAIR_CORNER = "tt_mm"
PAIR_BIAS   = (1.2, 1.2)
WIDTHS_UM   = (0.5, 1.0, 1.49, 2.0, 3.0, 5.0, 12.0)

# Operating-point values of the sweep, and the table quantities built from
# them. ngspice's cgg, cgd and cdd leave out the overlap capacitances, which
# it reports apart (cgso, cgdo, cgbo); capbd is the drain junction. Its gm,
# gds and gmbs are taken at the channel's own nodes, inside the source and
# drain diffusion resistances, so they are referred to the terminals here.
RAW_VALUES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "vgs", "vds",
              "cgg", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo")
QUANTITIES = ("ID", "GM", "GDS", "GMB", "VTH", "VDSAT", "CGG", "CGD", "CDD")
POSITIVE   = ("ID", "GM", "GDS", "GMB")


def vgs_sweep(device):
    return _steps(device.vgs_start, VMAX_V, STEP_V)


# ---------------------------------------------------------------------------
# Kit and tools
# ---------------------------------------------------------------------------

def kit_record():
    """The kit's node and versions, from the PDK's own node file."""
    models = ngspice.kit_models()
    info = models.parents[1] / ".config" / "nodeinfo.json"
    record = {"name": kit.KIT, "node": kit.NODE, "models": f"{kit.MODELS}/sky130.lib.spice"}
    if info.is_file():
        data = json.loads(info.read_text())
        record["open_pdks"] = data.get("build", {}).get("open_pdks", "unknown")
        record["sky130_fd_pr"] = data.get("reference", {}).get("sky130_fd_pr", "unknown")
    return record


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False,
                                stdin=subprocess.DEVNULL, timeout=ngspice.GUARD_S)
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice -v was still running after {ngspice.GUARD_S:g} s and was stopped as hung") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise TableError("ngspice -v printed no version")
    return match.group(0)


# Matching constants of the kit's models_global.spice, in V um, and the
# model's own scaling of the per-device threshold draw.
KIT_MISMATCH = {
    "nfet_01v8_lvt": (f"sw_mm_vth0_{kit.model('nfet_01v8_lvt')}", lambda w: 1.0),
    "pfet_01v8_lvt": (f"sw_mm_vth0_{kit.model('pfet_01v8_lvt')}", lambda w: 1.0),
    "nfet_03v3_nvt": (f"sw_mm_vth0_{kit.model('nfet_01v8_nat')}", lambda w: 1.37 * (0.026 * 10 / w + 0.974)),
}


def kit_avt_pair(device, w_um):
    """Pair A_VT in mV um from the kit's matching constant: sqrt(2) times the per-device one."""
    name, scale = KIT_MISMATCH[device]
    text = (ngspice.kit_models() / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"\+\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise TableError(f"models_global.spice: {name} not found")
    return float(match.group(1)) * scale(w_um) * np.sqrt(2) * 1e3


# ---------------------------------------------------------------------------
# Run files
# ---------------------------------------------------------------------------

def _sources(device, vgs, vds):
    """Gate and drain sources; a PMOS sees them reversed, so every sweep value is a magnitude."""
    if device.polarity > 0:
        return [f"vd d 0 dc {vds}", f"vg g 0 dc {vgs} ac 1"]
    return [f"vd 0 d dc {vds}", f"vg 0 g dc {vgs} ac 1"]


def _header(title, corner, temp, seed=None):
    models = ngspice.kit_models() / "sky130.lib.spice"
    lines = [f"* {title}", "* Generated by python -m arorampbias.tables; do not edit.",
             f".lib {models} {corner}", f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def sweep_run(device, corner, temp, lengths):
    """run.spice of one sweep: one instance per length on shared gate and drain sources."""
    lines = _header(f"run.spice : {device.name} sweep at {corner}, {temp} C", corner, temp)
    lines += _sources(device, 0, 0)
    names = []
    for i, length in enumerate(lengths):
        x = f"xl{i}"
        names.append(x)
        lines += [f"vs{x} d d{x} dc 0", f"hs{x} sn{x} 0 vs{x} 1",
                  f"{x} d{x} g 0 0 {device.subckt} w={W_UM:g} l={length:g}"]
    vgs = vgs_sweep(device)
    lines += [".control",
              f"set devices = ( {' '.join(names)} )",
              f"set model = {device.model}",
              f"set ndev = {len(names)}",
              f"set vds_start = {VDS_SWEEP[0]:g} vds_stop = {VDS_SWEEP[-1]:g} vds_step = {STEP_V:g}",
              f"set vgs_start = {vgs[0]:g} vgs_stop = {vgs[-1]:g} vgs_step = {STEP_V:g}",
              f"set vgs_noise = ( {' '.join(f'{v:g}' for v in device.noise_vgs)} )",
              f"set vds_noise = ( {' '.join(f'{v:g}' for v in NOISE_VDS)} )",
              f"set nvgs_noise = {len(device.noise_vgs)} nvds_noise = {len(NOISE_VDS)}",
              f"set f_flicker = {F_FLICKER:g} f_thermal = {F_THERMAL:g}",
              ".endc", ""]
    return "\n".join(lines)


def op_run(title, device, corner, temp, sizes, bias, seed=None):
    """run.spice of one operating point: one instance per (w, l) on shared sources."""
    lines = _header(f"run.spice : {title}", corner, temp, seed)
    lines += _sources(device, bias[0], bias[1])
    names = []
    for i, (w, length) in enumerate(sizes):
        x = f"x{i}"
        names.append(x)
        lines.append(f"{x} d g 0 0 {device.subckt} w={w:g} l={length:g}")
    lines += [".control", f"set devices = ( {' '.join(names)} )", f"set model = {device.model}", ".endc", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def read_raw(path, undefined=()):
    """Traces of a raw file by their bare names, with spicelib's i( ) and v( ) taken off @ values.

    Only the traces named in undefined may hold NaN, which stands for a
    value that the model leaves undefined.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise TableError(f"{path}: raw file missing or empty")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        traces = {}
        for name in raw.get_trace_names():
            bare = re.sub(r"^[iv]\((@.*)\)$", r"\1", name)
            traces[bare] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    except TableError:
        raise
    except Exception as error:
        raise TableError(f"{path}: not a readable ngspice raw file ({error})") from None
    for name, wave in traces.items():
        if not np.all(np.isfinite(wave) | (np.isnan(wave) & (name in undefined))):
            raise TableError(f"{path}: trace {name} holds a value that is not finite")
    return traces


def _trace(traces, name, size, where):
    if name not in traces:
        raise TableError(f"{where}: trace {name} is missing")
    wave = traces[name]
    if wave.size != size:
        raise TableError(f"{where}: trace {name} holds {wave.size} points, {size} expected")
    return wave


def _check_axis(values, expected, what, where):
    if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6):
        raise TableError(f"{where}: the raw file's {what} does not match the sweep grid")


def on_grid(sweep, values, what):
    """Index of each value in the swept grid; a value between sweep points is an error, not the nearest."""
    indices = [int(np.argmin(abs(sweep - v))) for v in values]
    for index, value in zip(indices, values):
        if abs(sweep[index] - value) > 1e-9:
            raise TableError(f"{what} {value:.15g} V is not on the {STEP_V:g} V sweep")
    return indices


def terminal_factor(op, current, vgs, vds):
    """1 + (gm + gmbs) R_s + gds (R_s + R_d), which divides the channel's conductances at the terminals.

    R_s and R_d come from the drops between the applied and the channel's own
    V_GS and V_DS; with gate, drain and body held, the channel current i
    obeys i D = gm v_g + gds v_d + gmbs v_b. The model reports a PMOS's own
    voltages with the type's sign taken out, like the applied magnitudes.
    """
    drop_source = vgs - op["vgs"]
    drop_total  = vds - op["vds"]
    # At V_DS = 0 the current is numerical noise (1e-48 A), so the factor
    # stays 1 there; no table keeps that column
    factor = np.ones_like(current)
    flowing = (current > 0) & np.broadcast_to(vds > 0, current.shape)
    factor[flowing] += ((op["gm"] + op["gmbs"]) * drop_source + op["gds"] * drop_total)[flowing] / current[flowing]
    if not np.all(np.isfinite(factor)) or np.any(factor < 1 - 1e-6):
        raise TableError("the channel's own voltages exceed the applied ones, so the resistances are negative")
    return factor


def read_sweep(folder, device, lengths):
    """The DC quantities on (L, VDS_TABLE, VGS) and the noise on (L, NOISE_VDS, noise VGS)."""
    folder = Path(folder)
    vgs, vds = np.array(vgs_sweep(device)), np.array(VDS_SWEEP)
    size = vgs.size * vds.size

    dc = read_raw(folder / "dc.raw")
    where = str(folder / "dc.raw")
    sign = device.polarity
    _check_axis(sign * _trace(dc, "v(g)", size, where).reshape(vgs.size, vds.size)[:, 0], vgs, "gate grid", where)
    _check_axis(sign * _trace(dc, "v(d)", size, where).reshape(vgs.size, vds.size)[0, :], vds, "drain grid", where)

    keep = on_grid(vds, VDS_TABLE, "table drain point")
    noise_g = on_grid(vgs, device.noise_vgs, "noise gate point")
    noise_d = on_grid(vds, NOISE_VDS, "noise drain point")
    tables = {name: np.empty((len(lengths), len(VDS_TABLE), vgs.size)) for name in QUANTITIES}
    noise_gm = np.empty((len(lengths), len(NOISE_VDS), len(device.noise_vgs)))
    noise_id = np.empty_like(noise_gm)
    for i in range(len(lengths)):
        op = {value: _trace(dc, f"@m.xl{i}.{device.model}[{value}]", size, where).reshape(vgs.size, vds.size).T
              for value in RAW_VALUES}
        current = abs(op["id"])
        try:
            degeneration = terminal_factor(op, current, vgs[None, :], vds[:, None])
        except TableError as error:
            raise TableError(f"{where}: L = {lengths[i]:g} um: {error}") from None
        full = {
            "ID":    current,
            "GM":    op["gm"] / degeneration,
            "GDS":   op["gds"] / degeneration,
            "GMB":   op["gmbs"] / degeneration,
            "VTH":   abs(op["vth"]),
            "VDSAT": abs(op["vdsat"]),
            "CGG":   op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"],
            "CGD":   -op["cgd"] + op["cgdo"],
            "CDD":   op["cdd"] + op["capbd"] + op["cgdo"],
        }
        for name in QUANTITIES:
            tables[name][i] = full[name][keep, :]
        noise_gm[i] = full["GM"][np.ix_(noise_d, noise_g)]
        noise_id[i] = full["ID"][np.ix_(noise_d, noise_g)]

    noise = read_raw(folder / "noise.raw", undefined=("sth", "sfl"))
    where = str(folder / "noise.raw")
    count = len(lengths) * len(device.noise_vgs) * len(NOISE_VDS)
    shape = (len(lengths), len(device.noise_vgs), len(NOISE_VDS))
    grid = np.meshgrid(np.arange(len(lengths)), device.noise_vgs, NOISE_VDS, indexing="ij")
    for name, expected in zip(("device", "vgs", "vds"), grid):
        _check_axis(_trace(noise, name, count, where).reshape(shape), expected, f"{name} column", where)
    sth = _trace(noise, "sth", count, where).reshape(shape).transpose(0, 2, 1)
    sfl = _trace(noise, "sfl", count, where).reshape(shape).transpose(0, 2, 1)
    if np.any(sth <= 0) or np.any(sfl <= 0):
        raise TableError(f"{where}: a noise density is zero or negative")
    if np.all(np.isnan(sth)) or np.all(np.isnan(sfl)):
        raise TableError(f"{where}: every noise density is undefined")
    return tables, {"STH": sth, "SFL": sfl, "NOISE_GM": noise_gm, "NOISE_ID": noise_id}


def read_op(folder, device, count):
    """id, gm and vth of instances x0 to x(count-1), as magnitudes."""
    traces = read_raw(Path(folder) / "op.raw")
    where = str(Path(folder) / "op.raw")
    return {value: np.array([abs(_trace(traces, f"@m.x{i}.{device.model}[{value}]", 1, where)[0])
                             for i in range(count)])
            for value in ("id", "gm", "vth")}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _prepare(folder, files):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(ngspice.kit_models()))
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def run_sweep(build, device, corner, temp, lengths):
    folder = _prepare(Path(build) / device.name / f"sweep_{corner}_{temp}",
                      {"run.spice": sweep_run(device, corner, temp, lengths),
                       "sweep.sp": (DECKS / "sweep.sp").read_text()})
    ngspice.simulate("sweep.sp", folder, f"lut {device.name} {corner} {temp}", log_name="sweep.log")
    return read_sweep(folder, device, lengths)


def pair_seed(device, size_index, temp):
    """Fixed seed of one pair run."""
    return 1 + 100 * list(DEVICES).index(device.name) + 10 * size_index + PAIR_TEMPS.index(temp)


def run_op(folder, title, device, corner, temp, sizes, bias, seed=None):
    """id, gm and vth of one instance per (w, l) in sizes, from one operating point."""
    folder = _prepare(folder, {"run.spice": op_run(title, device, corner, temp, sizes, bias, seed=seed),
                               "op.sp": (DECKS / "op.sp").read_text()})
    ngspice.simulate("op.sp", folder, f"lut {title}", log_name="op.log")
    return read_op(folder, device, len(sizes))


def run_pairs(build, device, size_index, temp):
    w, length = device.pair_sizes[size_index]
    return run_op(Path(build) / device.name / f"pairs_{w:g}x{length:g}_{temp}",
                  f"{device.name} {PAIRS} pairs of {w:g}/{length:g} at {temp} C", device, PAIR_CORNER, temp,
                  [(w, length)] * (2 * PAIRS), PAIR_BIAS, seed=pair_seed(device, size_index, temp))


def run_widths(build, device):
    return run_op(Path(build) / device.name / "widths", f"{device.name} widths at L = {device.width_l:g} um",
                  device, "tt", 27, [(w, device.width_l) for w in WIDTHS_UM], device.width_bias)


# ---------------------------------------------------------------------------
# Pelgrom fits
# ---------------------------------------------------------------------------

def pair_statistics(op, w, length):
    """Sigma of the pair threshold difference (mV) and of the current factor (%), with A = sigma sqrt(WL).

    The current factor's difference is the part of the pairs' current
    difference that their threshold difference does not explain, taken with
    the least-squares slope over all pairs, so a beta draw correlated with
    the threshold draw would not be seen.
    """
    vth, current = op["vth"], op["id"]
    if vth.size < 4 or vth.size % 2:
        raise TableError(f"pair run of {vth.size} devices: an even count of at least 4 is needed")
    a, b = slice(0, None, 2), slice(1, None, 2)
    dvt = vth[a] - vth[b]
    di = (current[a] - current[b]) / ((current[a] + current[b]) / 2)
    if np.std(dvt) == 0:
        raise TableError("pair run: every threshold difference is zero, so no mismatch was drawn")
    slope = float(np.sum(dvt * di) / np.sum(dvt * dvt))
    dbeta = di - slope * dvt
    sigma_vt = float(np.std(dvt, ddof=1)) * 1e3
    sigma_beta = float(np.std(dbeta, ddof=1)) * 100
    root = float(np.sqrt(w * length))
    return {"w_um": w, "l_um": length, "pairs": int(dvt.size),
            "sigma_dvt_mv": sigma_vt, "sigma_dbeta_pct": sigma_beta,
            "sigma_did_pct": float(np.std(di, ddof=1)) * 100, "did_per_dvt": slope,
            "gm_id": float(np.mean(op["gm"] / op["id"])),
            "avt_mv_um": sigma_vt * root, "abeta_pct_um": sigma_beta * root}


def pelgrom_fit(sizes):
    """A_VT and A_beta as the mean over the sizes of sigma times sqrt(WL)."""
    if len(sizes) < 2:
        raise TableError("a Pelgrom fit needs at least two sizes")
    return {"avt_mv_um": float(np.mean([s["avt_mv_um"] for s in sizes])),
            "abeta_pct_um": float(np.mean([s["abeta_pct_um"] for s in sizes])),
            "sizes": sizes}


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def table_path(out, device):
    return Path(out) / f"{device}.npz"


def write_table(path, device, corners, temps, lengths, sweeps, header):
    """One compressed table: arrays on (corner, temp, L, VDS, VGS) and a JSON header."""
    nc, nt = len(corners), len(temps)
    arrays = {
        "CORNER":    np.array(corners),
        "TEMP":      np.array(temps, dtype=float),
        "L":         np.array(lengths, dtype=float),
        "VDS":       np.array(VDS_TABLE, dtype=float),
        "VGS":       np.array(vgs_sweep(device), dtype=float),
        "NOISE_VDS": np.array(NOISE_VDS, dtype=float),
        "NOISE_VGS": np.array(device.noise_vgs, dtype=float),
    }
    for name in (*QUANTITIES, "STH", "SFL", "NOISE_GM", "NOISE_ID"):
        first = sweeps[(corners[0], temps[0])]
        block = first[0][name] if name in QUANTITIES else first[1][name]
        stack = np.empty((nc, nt, *block.shape), dtype=np.float32)
        for i, corner in enumerate(corners):
            for j, temp in enumerate(temps):
                dc, noise = sweeps[(corner, temp)]
                stack[i, j] = dc[name] if name in QUANTITIES else noise[name]
        arrays[name] = stack
    for name in POSITIVE:
        if np.any(arrays[name] <= 0):
            raise TableError(f"{device.name}: {name} holds a zero or negative value")
    undefined = np.isnan(arrays["STH"]) | np.isnan(arrays["SFL"])
    header["noise"]["undefined_points"] = int(undefined.sum())
    if undefined.any():
        _, _, li, di, gi = np.nonzero(undefined)
        header["noise"]["undefined_where"] = {
            "l_um":  sorted({float(arrays["L"][i]) for i in li}),
            "vds_v": [float(arrays["NOISE_VDS"][di].min()), float(arrays["NOISE_VDS"][di].max())],
            "vgs_v": [float(arrays["NOISE_VGS"][gi].min()), float(arrays["NOISE_VGS"][gi].max())]}
    arrays["HEADER"] = np.array(json.dumps(header, indent=1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)
    return path


def build(devices, out, corners=kit.PROCESSES, temps=kit.TEMPERATURES, lengths=None, pairs=True, jobs=None,
          build_dir=BUILD, argv=None):
    """Runs every sweep (and the pair runs), shares them among jobs workers, and writes one table a device."""
    started = time.monotonic()
    record = kit_record()
    version = ngspice_version()
    jobs = jobs or max(1, (os.cpu_count() or 2) - 1)
    chosen = {}
    for name in devices:
        if name not in DEVICES:
            raise TableError(f"unknown device {name}; tables are swept for {', '.join(DEVICES)}")
        device = DEVICES[name]
        chosen[name] = tuple(lengths) if lengths else device.lengths
        for length in chosen[name]:
            if length not in device.lengths:
                raise TableError(f"{name}: L = {length:g} um is not one of the swept lengths")

    tasks = {}
    for name in devices:
        device = DEVICES[name]
        for corner in corners:
            for temp in temps:
                tasks[("sweep", name, corner, temp)] = (run_sweep, (build_dir, device, corner, temp, chosen[name]))
        if pairs:
            for index in range(len(device.pair_sizes)):
                for temp in PAIR_TEMPS:
                    tasks[("pairs", name, index, temp)] = (run_pairs, (build_dir, device, index, temp))
            tasks[("widths", name)] = (run_widths, (build_dir, device))

    print(f"  {len(tasks)} ngspice runs, {jobs} at a time", flush=True)
    results = ngspice.run_all(tasks, jobs)
    seconds = time.monotonic() - started

    written = []
    for name in devices:
        device = DEVICES[name]
        header = {
            "generated":  f"Generated by {COMMAND}; do not edit. Rebuild with make lut.",
            "format":     kit.TABLE_FORMAT,
            "generator":  "arorampbias.tables",
            "command":    " ".join([COMMAND, *(argv or [])]),
            "device":     name,
            "subckt":     device.subckt,
            "polarity":   "n" if device.polarity > 0 else "p",
            "w_um":       W_UM,
            "kit":        record,
            "ngspice":    version,
            "grid": {
                "corners": list(corners), "temps_c": list(temps), "l_um": list(chosen[name]),
                "vds_v": list(VDS_TABLE), "vgs_v": [vgs_sweep(device)[0], VMAX_V, STEP_V],
                "vsb_v": 0.0, "sweep_step_v": STEP_V,
            },
            "noise": {
                "f_flicker_hz": F_FLICKER, "f_thermal_hz": F_THERMAL,
                "vds_v": list(NOISE_VDS), "vgs_v": list(device.noise_vgs),
            },
            "units": {"ID": "A", "GM": "S", "GDS": "S", "GMB": "S", "VTH": "V", "VDSAT": "V",
                      "CGG": "F", "CGD": "F", "CDD": "F", "STH": "A2/Hz", "SFL": "A2/Hz"},
            "build_seconds": round(seconds, 1),
            "jobs": jobs,
        }
        if pairs:
            fits = {}
            for temp in PAIR_TEMPS:
                sizes = [pair_statistics(results[("pairs", name, index, temp)], *device.pair_sizes[index])
                         for index in range(len(device.pair_sizes))]
                for index, size in enumerate(sizes):
                    size["seed"] = pair_seed(device, index, temp)
                    size["kit_avt_mv_um"] = kit_avt_pair(name, size["w_um"])
                fits[str(temp)] = pelgrom_fit(sizes)
            header["pelgrom"] = {"corner": PAIR_CORNER, "pairs": PAIRS, "bias_v": list(PAIR_BIAS),
                                 "kit_avt_mv_um": kit_avt_pair(name, W_UM), "fits": fits}
            widths = results[("widths", name)]
            header["widths"] = {"l_um": device.width_l, "bias_v": list(device.width_bias), "corner": "tt",
                                "temp_c": 27, "w_um": list(WIDTHS_UM),
                                "id_w": [float(i / w) for i, w in zip(widths["id"], WIDTHS_UM)],
                                "gm_id": [float(g / i) for g, i in zip(widths["gm"], widths["id"])]}
        sweeps = {(corner, temp): results[("sweep", name, corner, temp)] for corner in corners for temp in temps}
        written.append(write_table(table_path(out, name), device, list(corners), list(temps), chosen[name],
                                   sweeps, header))
    return written, seconds


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="device (repeat; default all)")
    parser.add_argument("--corner", action="append", choices=kit.PROCESSES, help="corner (repeat; default all)")
    parser.add_argument("--temp", action="append", type=int, choices=kit.TEMPERATURES, help="temperature (repeat)")
    parser.add_argument("--length", action="append", type=float, help="length in um (repeat; default all)")
    parser.add_argument("--no-pairs", action="store_true", help="skip the Pelgrom pairs and the width runs")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time")
    parser.add_argument("--out", default=str(DECKS), help="folder of the tables")
    parser.add_argument("--build", default=str(BUILD), help="folder of the runs")
    args = parser.parse_args(argv)
    try:
        written, seconds = build(args.device or list(DEVICES), args.out,
                                 corners=tuple(args.corner or kit.PROCESSES), temps=tuple(args.temp or kit.TEMPERATURES),
                                 lengths=args.length, pairs=not args.no_pairs, jobs=args.jobs,
                                 build_dir=args.build, argv=argv)
    except Error as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path} ({path.stat().st_size / 1e6:.2f} MB)")
    print(f"  {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
