# ---------------------------------------------------------------------------
# record.py : worst figures of a sign-off run, for the sizing report
# ---------------------------------------------------------------------------

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from . import Error

ROOT    = Path(__file__).resolve().parents[1]
REPORT  = "build/signoff/rampbias/report.json"
RECORD  = "doc/signoff_run.json"
COMMAND = "signoff run signoff/rampbias.toml"
FORMAT  = 1

# "0.980162 % (at most 1) at ss_125; 15 values ..."
WORST_AT = re.compile(r"^\s*(\S+)\s[^)]*\)\s+at (\w+)\b")


class RecordError(Error, ValueError):
    """A sign-off report or a record that can't be read."""


def _commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git gives no commit ({error})") from None
    return commit.stdout.strip(), not status.stdout.strip()


def rows(report):
    """{row: {value, corner, status}} of the spec check of a sign-off report, every row that has a figure."""
    try:
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
    except (KeyError, TypeError):
        raise RecordError("the report has no spec check with items and no figures") from None
    found = {}
    for item in items:
        key = f"spec.{item.get('name')}"
        if key not in figures:
            continue
        match = WORST_AT.match(str(item.get("text", "")))
        if not match:
            raise RecordError(f"row {item.get('name')}: no worst corner in {item.get('text')!r}")
        found[item["name"]] = {"value": float(figures[key]), "corner": match.group(2), "status": item.get("status")}
    if not found:
        raise RecordError("the report holds no row with a figure")
    return found


def record(report_path=REPORT):
    path = Path(report_path)
    if not path.is_file():
        raise RecordError(f"{path}: sign-off report not found")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    commit, clean = _commit()
    return {
        "generated": f"by python -m arorampbias.record from {REPORT}; do not edit",
        "format":    FORMAT,
        "command":   COMMAND,
        "commit":    commit,
        "clean":     clean,
        "verdict":   report.get("verdict"),
        "rows":      rows(report),
    }


def load(path=ROOT / RECORD):
    """A committed record, or None where there is none yet."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("rows"), dict):
        raise RecordError(f"{path}: not a sign-off record of format {FORMAT}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arorampbias.record",
                                     description="worst figures of a sign-off run, for the sizing report")
    parser.add_argument("--report", default=REPORT, help="the run's report.json")
    parser.add_argument("--out", default=RECORD, help="record to write")
    args = parser.parse_args(argv)
    try:
        data = record(args.report)
    except Error as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {args.out} ({len(data['rows'])} rows, commit {data['commit'][:7]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
