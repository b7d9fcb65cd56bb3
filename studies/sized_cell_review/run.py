# ---------------------------------------------------------------------------
# run.py : review decks over cells and corners, three runs at a time
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from arorampbias import ngspice  # noqa: E402

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parent
RUNS    = HERE / "runs"
CORNERS = [(p, t) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 125)]
FIGURE  = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", re.M)


def corner_name(process, temp):
    return f"{process}_{'m40' if temp == -40 else temp}"


def one(deck, cell, process, temp, extra, post=False, tag=""):
    name = Path(deck).stem + tag
    folder = RUNS / name / cell / corner_name(process, temp)
    folder.mkdir(parents=True, exist_ok=True)
    models = ngspice.kit_models()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(models))
    body = (HERE / deck).read_text()
    title, rest = body.split("\n", 1)
    port = " vcascr" if "_own" in cell else ""
    header = (f".lib {models / 'sky130.lib.spice'} {process}\n"
              f".temp {temp}\n"
              f".param vdd = 1.2\n"
              f".include {HERE / 'cells' / (cell + '.spice')}\n"
              f".include {ROOT / 'build' / 'netlist' / 'bench_bias.spice'}\n"
              f".include {HERE / 'standin.spice'}\n")
    overrides = "".join(f".param {key} = {value}\n" for key, value in (extra or {}).items())
    rest = rest.replace("\n.control\n", "\n" + overrides + ".control\n", 1)
    rest = rest.replace("$BIAS", "iref vcasc vcasco$OWN")
    for k in range(rest.count("$PORT")):
        rest = rest.replace("$PORT", f" vcascr{k}" if port else "", 1)
        rest = rest.replace("$OWN", f" vcascr{k} bias_standin3" if port else " bias_standin", 1)
    if cell.startswith("wide"):
        rest = rest.replace("*WIDE ", "")
    if port:
        rest = rest.replace("*OWN ", "")
    (folder / "run.sp").write_text(title + "\n" + header + rest)
    text = ngspice.simulate("run.sp", folder, f"{name}/{cell}/{corner_name(process, temp)}")
    if post:
        import subprocess
        result = subprocess.run([sys.executable, "-m", "arorampbias.post.noise", "--folder", str(folder)],
                                cwd=ROOT, capture_output=True, text=True, check=True)
        text += "\n" + result.stdout
    figures = {}
    for key, value in FIGURE.findall(text):
        try:
            figures[key] = float(value)
        except ValueError:
            figures[key] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--cells", default="today,wide_big")
    parser.add_argument("--corners", default="all")
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--tag", default="")
    parser.add_argument("--post", action="store_true")
    args = parser.parse_args(argv)
    corners = CORNERS if args.corners == "all" else [
        (c.split("_")[0], -40 if c.split("_")[1] == "m40" else int(c.split("_")[1])) for c in args.corners.split(",")]
    extra = dict(p.split("=", 1) for p in args.param)
    cells = args.cells.split(",")
    tasks = {(cell, corner_name(*corner)): (cell, *corner) for cell in cells for corner in corners}
    results = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(one, args.deck, cell, p, t, extra, args.post, args.tag) for key, (cell, p, t) in tasks.items()}
        for key, future in futures.items():
            try:
                results["/".join(key)] = future.result()
            except Exception as error:
                results["/".join(key)] = {"error": str(error)}
    out = RUNS / f"{Path(args.deck).stem}{args.tag}.json"
    out.write_text(json.dumps(results, indent=1))
    print(json.dumps(results, indent=1))


if __name__ == "__main__":
    sys.exit(main())
