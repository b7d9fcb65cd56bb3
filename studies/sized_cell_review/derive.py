# ---------------------------------------------------------------------------
# derive.py : review copies of the project's benches
# ---------------------------------------------------------------------------

import re
from pathlib import Path

HERE    = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches" / "rampsink"

for name in ("flatness", "ramp", "compliance", "coupling", "noise", "mismatch"):
    text = (BENCHES / f"{name}.sp").read_text()
    text = re.sub(r"^\.include \$ROOT/\S+\n", "", text, flags=re.M)
    text = re.sub(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+(?:\S+\s+){5}0)\s+rampsink$", r"\1$PORT rampsink", text, flags=re.M)
    text = re.sub(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+bias_standin$",
                  lambda m: f"{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)}$OWN", text, flags=re.M)
    (HERE / f"bench_{name}.sp").write_text(text)
    print(name, len(re.findall(r"\$PORT", text)), len(re.findall(r"\$OWN", text)))
