# ---------------------------------------------------------------------------
# cells.py : rampsink variants of the review, from the built netlist
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
BUILT   = ROOT / "build" / "netlist" / "rampsink.spice"
FOLDER  = Path(__file__).resolve().parent / "cells"
UNIT    = "w=1.49 l=13.5"
BIG     = "w=1.78 l=16"
CASCODE = "sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5"

# Variants: name -> (wide-swing diode, cascode gate line, unit, series R_s, R_s bypass)
VARIANTS = {
    "today":             (False, None,     UNIT, None,     False),
    "big":               (False, None,     BIG,  None,     False),
    "wide":              (True,  "vcasco", UNIT, None,     False),
    "wide_big":          (True,  "vcasco", BIG,  None,     False),
    "wide_big_own":      (True,  "vcascr", BIG,  None,     False),
    "wide_big_vcasc":    (True,  "vcasc",  BIG,  None,     False),
    "big_rs":            (False, None,     BIG,  "1.7meg", False),
    "wide_big_rs":       (True,  "vcasco", BIG,  "1.7meg", False),
    "big_rssw":          (False, None,     BIG,  "1.7meg", True),
    "wide_big_rssw":     (True,  "vcasco", BIG,  "1.7meg", True),
    "wide_big_own_rssw": (True,  "vcascr", BIG,  "1.7meg", True),
}


def variant(text, wide, gate, unit, series, bypass):
    text = text.replace(UNIT, unit)
    text = re.sub(r"^\.subckt rampsink (.*)$",
                  lambda m: ".subckt rampsink " + m.group(1) + (" vcascr" if gate == "vcascr" else ""),
                  text, flags=re.M)
    if wide:
        text = re.sub(r"^(XREF\d) iref iref vss", r"\1 reference_drain iref vss", text, flags=re.M)
        text = text.replace("* outputs\n",
                            f"* reference cascode\nXRCASC iref {gate} reference_drain vss {CASCODE}\n\n* outputs\n", 1)
    if series:
        # units of the copies and the line capacitor behind R_s; the diode node keeps the reference units
        text = re.sub(r"^(X(?:OUT\d_\d|SINK\d) \S+) iref ", r"\1 line ", text, flags=re.M)
        text = re.sub(r"^(XCAP\d+ vss) iref ", r"\1 line ", text, flags=re.M)
        text = text.replace("* gate-line capacitor\n", f"* series resistor\nRS iref line {series}\n\n* gate-line capacitor\n", 1)
    if bypass:
        # the precharge shorts R_s while the global node rsctl is high
        text = ".global rsctl\n" + text.replace(
            f"RS iref line {series}\n",
            f"RS iref line {series}\nSRS iref line rsctl 0 rsbypass\n.model rsbypass sw vt=0.5 vh=0.1 ron=1k roff=1e15\n", 1)
    return text


def main():
    FOLDER.mkdir(exist_ok=True)
    built = BUILT.read_text()
    for name, options in VARIANTS.items():
        (FOLDER / f"{name}.spice").write_text(variant(built, *options))
        print(f"wrote {FOLDER / name}.spice")


if __name__ == "__main__":
    sys.exit(main())

