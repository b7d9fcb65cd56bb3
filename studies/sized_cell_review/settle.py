# ---------------------------------------------------------------------------
# settle.py : settling times of the start-up runs, from their wrdata files
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path
import numpy as np

runs = Path(__file__).resolve().parent / "runs" / sys.argv[1]
table = {}
for path in sorted(runs.glob("*/*/startup.txt")):
    data = np.loadtxt(path)
    t, line, vcasco, ramp, out = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    figures = {}
    for name, wave in (("ramp", ramp), ("out", out)):
        final = wave[-1]
        outside = np.nonzero(np.abs(wave - final) > 0.05 * abs(final))[0]
        figures[f"t95_{name}_us"] = t[outside[-1] + 1] * 1e6 if outside.size else 0.0
        figures[f"peak_{name}_pct"] = 100 * (wave.max() / final - 1)
    figures["line_final_v"] = line[-1]
    figures["line_peak_mv"] = 1e3 * (line.max() - line[-1])
    key = f"{path.parent.parent.name}/{path.parent.name}"
    table[key] = figures
    print(key.ljust(24), " ".join(f"{k}={v:.4g}" for k, v in figures.items()))
(runs.parent / f"{sys.argv[1]}_settle.json").write_text(json.dumps(table, indent=1))
