# ---------------------------------------------------------------------------
# measure.py : figures of the sink study from ngspice output
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from arorampbias import kit, ngspice
from arorampbias.ngspice import FIGURE, LOG_FAULTS, check_log, number, read_figures  # noqa: F401

MeasureError = ngspice.NgspiceError


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def read_measure(text, name, where):
    """The value of one `meas` result, printed as `name = value targ= ... trig= ...`."""
    found = re.findall(rf"^{re.escape(name)}\s+=\s+(\S+)(?:\s+targ=.*)?$", text or "", re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{where}: measure {name} is printed {len(found)} times, expected once")
    return number(found[0], f"{where}: measure {name}")


def read_curve(path, columns, where):
    """A wrdata table with one scale column and the named vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{where}: {path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{where}: {path.name} is empty")

    header = lines[0].split()
    if header[1:] != list(columns):
        raise MeasureError(f"{where}: {path.name} holds {header[1:]}, expected {list(columns)}")

    table = {name: [] for name in ["scale", *columns]}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{where}: {path.name} line {line_number} has {len(fields)} "
                               f"fields, expected {len(header)}")
        for name, field in zip(table, fields):
            table[name].append(number(field, f"{where}: {path.name} line {line_number}"))
    if len(table["scale"]) < 2:
        raise MeasureError(f"{where}: {path.name} holds fewer than two points")
    return table



# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def interpolate(xs, ys, x):
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a curve needs two or more points and one y for every x")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("the sweep must rise strictly")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x} lies outside the sweep {xs[0]} to {xs[-1]}")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            fraction = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + fraction * (ys[k] - ys[k - 1])
    return ys[-1]


def flatness_pct(vcap, current, at=0.65):
    """The bench's figure, 100 (max - min) / I(at)."""
    reference = interpolate(vcap, current, at)
    if reference <= 0:
        raise MeasureError(f"the ramp current at {at} V is {reference}, not a sink current")
    return 100.0 * (max(current) - min(current)) / reference


def change_pct(vcap, current, low, high, at=0.65):
    reference = interpolate(vcap, current, at)
    if reference <= 0:
        raise MeasureError(f"the ramp current at {at} V is {reference}, not a sink current")
    return 100.0 * (interpolate(vcap, current, high) - interpolate(vcap, current, low)) / reference


def segment_time(vcap, current, port_vcap, port_cap, cap_f, high, low, steps=400):
    """Time for the ramp node to fall from high to low, the integral of (C + C_port) / I over V."""
    if not low < high:
        raise MeasureError(f"a segment from {high} V to {low} V does not fall")
    if cap_f <= 0:
        raise MeasureError(f"the ramp capacitor {cap_f} F must be positive")
    width = (high - low) / steps
    total = 0.0
    for k in range(steps + 1):
        v    = low + k * width
        sink = interpolate(vcap, current, v)
        if sink <= 0:
            raise MeasureError(f"the ramp current at {v:.4f} V is {sink}, not a sink current")
        load = cap_f + interpolate(port_vcap, port_cap, v)
        total += (0.5 if k in (0, steps) else 1.0) * load / sink
    return total * width


def slope_change_pct(segments, middle):
    """The ramp bench's figure, 100 (max - min) / middle, from segment slopes."""
    if not segments:
        raise MeasureError("no segment to compare")
    if middle <= 0:
        raise MeasureError(f"the middle slope {middle} must be positive")
    return 100.0 * (max(segments) - min(segments)) / middle


def quasi_static_slope_pct(vcap, current, port_vcap, port_cap, cap_f, edges, middle):
    """Slope change of a ramp that discharges C and the port's own capacitance through the DC current."""
    if len(edges) < 2:
        raise MeasureError("a ramp needs two or more segment edges")
    slopes = [(high - low) / segment_time(vcap, current, port_vcap, port_cap, cap_f, high, low)
              for high, low in zip(edges, edges[1:])]
    high, low = middle
    centre = (high - low) / segment_time(vcap, current, port_vcap, port_cap, cap_f, high, low)
    return slope_change_pct(slopes, centre)


def gm_over_id(gm, drain_current):
    if drain_current <= 0 or gm <= 0:
        raise MeasureError(f"gm {gm} and drain current {drain_current} must both be positive")
    return gm / drain_current


def ratio_error_pct(output_unit, ramp_unit):
    """Error of the ramp sink's copy against an output, per unit device."""
    if output_unit <= 0 or ramp_unit <= 0:
        raise MeasureError(f"unit currents {output_unit} and {ramp_unit} must both be positive")
    return 100.0 * (output_unit / ramp_unit - 1.0)


def capacitance_f(admittance_imag, frequency_hz):
    if frequency_hz <= 0:
        raise MeasureError("the frequency must be positive")
    return admittance_imag / (2.0 * math.pi * frequency_hz)


def kt_c_share_mv(gm_id, span_v, temp_c, cap_f):
    """Ramp noise of the gate line's kT/C, (gm/ID span)^2 kT/C, in mV rms."""
    if cap_f <= 0:
        raise MeasureError(f"the gate-line capacitance {cap_f} F must be positive")
    return 1e3 * gm_id * span_v * math.sqrt(kit.BOLTZMANN * kit.kelvin(temp_c) / cap_f)


def cap_for_share_f(gm_id, span_v, temp_c, share_mv):
    if share_mv <= 0:
        raise MeasureError("the noise share must be positive")
    return (gm_id * span_v) ** 2 * kit.BOLTZMANN * kit.kelvin(temp_c) / (share_mv * 1e-3) ** 2


def meets(value, limit):
    return value <= limit


# ---------------------------------------------------------------------------
# Picks over corners and points
# ---------------------------------------------------------------------------

def worst(values):
    """The greatest value and its key; the first key wins a tie."""
    if not values:
        raise MeasureError("nothing to pick from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    if not values:
        raise MeasureError("nothing to pick from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def ordered(values):
    """Keys from the least value to the greatest; the first key wins a tie."""
    if not values:
        raise MeasureError("nothing to pick from")
    return sorted(values, key=lambda name: values[name])


def least_holding(values, guard, ceiling):
    """The least value among the keys whose guard is at or under ceiling."""
    holding = {key: value for key, value in values.items() if meets(guard[key], ceiling)}
    if not holding:
        raise MeasureError(f"no key holds its guard at or under {ceiling}")
    return least(holding)
