# ---------------------------------------------------------------------------
# mc.py : mismatch samples of the mismatch bench, tt_mm, fixed seeds
# ---------------------------------------------------------------------------
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arorampbias import ngspice  # noqa: E402
import run  # noqa: E402

HERE = Path(__file__).resolve().parent
FIGURES = ("out12_pct", "out23_pct", "out34_pct", "out41_pct", "ramp1_pct", "bound_pct")


def sample(cell, temp, seed):
    folder = HERE / "runs" / "mc" / cell / f"t{temp}" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    models = ngspice.kit_models()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(models))
    title, rest = (HERE / "bench_mismatch.sp").read_text().split("\n", 1)
    port = cell.endswith("_own")
    rest = rest.replace("$PORT", " vcascr0" if port else "").replace("$OWN", " vcascr0 bias_standin3" if port else " bias_standin")
    header = (f".lib {models / 'sky130.lib.spice'} tt_mm\n.temp {temp}\n.option seed={seed}\n.param vdd = 1.2\n"
              f".include {HERE / 'cells' / (cell + '.spice')}\n"
              f".include {HERE.parent / 'build' / 'netlist' / 'bench_bias.spice'}\n.include {HERE / 'standin.spice'}\n")
    (folder / "run.sp").write_text(title + "\n" + header + rest)
    return ngspice.run("run.sp", folder, FIGURES, f"mc {cell} {temp} {seed}")


def main():
    cells = sys.argv[1].split(",")
    temps = [int(t) for t in sys.argv[2].split(",")]
    seeds = range(1, int(sys.argv[3]) + 1) if len(sys.argv) > 3 else range(1, 41)
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {(c, t, s): pool.submit(sample, c, t, s) for c in cells for t in temps for s in seeds}
        results = {k: f.result() for k, f in futures.items()}
    summary = {}
    for c in cells:
        for t in temps:
            rows = [results[(c, t, s)] for s in seeds]
            sig = {f: float(np.std([r[f] for r in rows], ddof=1)) for f in FIGURES[:5]}
            sig["bound_max"] = max(r["bound_pct"] for r in rows)
            sig["ramp1_mean"] = float(np.mean([r["ramp1_pct"] for r in rows]))
            summary[f"{c}/t{t}"] = sig
            print(f"{c}/t{t}".ljust(22), " ".join(f"{k}={v:.3f}" for k, v in sig.items()))
    (HERE / "runs" / f"mc_{'_'.join(cells)}.json").write_text(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
