# ---------------------------------------------------------------------------
# shares.py : sinc-weighted noise shares of one noise run, by device
# ---------------------------------------------------------------------------
import sys
import numpy as np
from spicelib import RawRead

folder, period = sys.argv[1], float(sys.argv[2]) if len(sys.argv) > 2 else 40e-9
raw = RawRead(f"{folder}/noise_spectrum.raw", dialect="ngspice", verbose=False)
f = np.real(np.asarray(raw.get_trace("frequency").get_wave()))
weight = np.sinc(f * period) ** 2
shares = {}
for name in raw.get_trace_names():
    if not name.startswith("onoise"):
        continue
    rest = name.replace("onoise.", "").replace("onoise_", "")
    if rest == "spectrum" or rest.count(".") > (3 if rest.startswith("m.") else 2) or rest.endswith(("_thermal", "_1overf")):
        continue
    d = np.real(np.asarray(raw.get_trace(name).get_wave()))
    shares[rest] = np.trapezoid(d ** 2 * weight, f)
total = np.trapezoid(np.real(np.asarray(raw.get_trace("onoise_spectrum").get_wave())) ** 2 * weight, f)
print(f"total {total:.4e} A^2, sum of shares {sum(shares.values()) / total:.4f}")
for name, value in sorted(shares.items(), key=lambda x: -x[1])[:12]:
    print(f"  {name:60s} {100 * value / total:7.3f} %")
