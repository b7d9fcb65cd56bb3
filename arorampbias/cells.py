# ---------------------------------------------------------------------------
# cells.py : device plan of the cell rampsink
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

from . import spec

MODEL_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name:   str
    role:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    w:      float
    l:      float

    @property
    def subckt(self):
        return MODEL_PREFIX + self.model

    @property
    def group(self):
        return "output" if re.fullmatch(r"out\d+", self.role) else self.role


# ---------------------------------------------------------------------------
# Array order
# ---------------------------------------------------------------------------

def array_rows(point):
    """Two rows of unit roles in common-centroid order, dummies at the ends.

    The second row is the first turned end for end, so every group has its
    centroid at the centre of the array.
    """
    counts = spec.unit_counts(point)
    branches = point["array"]["branches"]
    for role, count in (("ref", counts["ref"]), ("output", counts["output"]), ("ramp", counts["ramp"])):
        if count % 2:
            raise spec.SpecError(f"the {role} group has {count} units; two rows need an even count")

    left  = [f"out{k}" for k in range(1, branches // 2 + 1)]
    right = [f"out{k}" for k in range(branches // 2 + 1, branches + 1)]
    ramp_half = counts["ramp"] // 2
    centre = (["ramp"] * (ramp_half // 2) + ["ref"] * (counts["ref"] // 2)
              + ["ramp"] * (ramp_half - ramp_half // 2))

    row = []
    for _ in range(counts["output"] // 2):
        row += left
    row += centre
    for _ in range(counts["output"] // 2):
        row += right

    first = ["dummy"] + row + ["dummy"]
    return [first, list(reversed(first))]


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def rampsink_devices(point):
    """Every device of rampsink, unit by unit, in array order."""
    sink = point["rampsink"]
    unit = dict(model=sink["unit_device"], w=sink["unit_w"], l=sink["unit_l"], body="vss", source="vss")
    branches = range(1, point["array"]["branches"] + 1)
    drains = {"ref": "iref", "ramp": "sink", "dummy": "vss"}
    drains.update({f"out{k}": f"odrain{k}" for k in branches})
    names = {"ref": "XREF", "ramp": "XSINK", "dummy": "XDUM"}
    names.update({f"out{k}": f"XOUT{k}_" for k in branches})

    devices = []
    used = {}
    for row in array_rows(point):
        for role in row:
            used[role] = used.get(role, 0) + 1
            gate = "vss" if role == "dummy" else "iref"
            devices.append(Device(name=f"{names[role]}{used[role]}", role=role,
                                  drain=drains[role], gate=gate, **unit))

    devices.append(Device(name="XCASC", role="cascode", drain="iramp", gate="vcasc",
                          source="sink", body="vss", model=sink["casc_device"],
                          w=sink["casc_w"], l=sink["casc_l"]))
    for k in branches:
        devices.append(Device(name=f"XOCASC{k}", role="output_cascode", drain=f"iout{k}",
                              gate="vcasco", source=f"odrain{k}", body="vss",
                              model=sink["casc_device"], w=sink["output_casc_w"], l=sink["casc_l"]))

    # MOS capacitors: the gate line and the two cascode lines
    for prefix, role, line, count in (("XCAP",  "cap",             "iref",   sink["cap_fingers"]),
                                      ("XCCAP", "casc_cap",        "vcasc",  sink["casc_cap_fingers"]),
                                      ("XOCAP", "output_casc_cap", "vcasco", sink["output_casc_cap_fingers"])):
        for k in range(1, count + 1):
            devices.append(Device(name=f"{prefix}{k}", role=role, drain="vss", gate=line,
                                  source="vss", body="vss", model=sink["cap_device"],
                                  w=sink["cap_w"], l=sink["cap_l"]))
    return devices


def rampsink_ports(point):
    outputs = [f"iout{k}" for k in range(1, point["array"]["branches"] + 1)]
    return ["iref", "vcasc", "vcasco", *outputs, "iramp", "vss"]
