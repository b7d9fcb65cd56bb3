# ---------------------------------------------------------------------------
# show.py : figures of one review run as a table
# ---------------------------------------------------------------------------
import json, sys
r = json.load(open(sys.argv[1]))
keys = sys.argv[2].split(",") if len(sys.argv) > 2 else None
for k, v in r.items():
    if "error" in v:
        print(k, v["error"]); continue
    ks = keys or list(v)
    print(k.ljust(20), " ".join(f"{x}={v[x]:.4g}" if isinstance(v.get(x), float) else f"{x}=-" for x in ks))
