# ---------------------------------------------------------------------------
# sizer.py : sizes rampsink from the spec point and the device tables
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import Error, equations, gmid, kit, spec
from . import reference_density as reference_density_file
from .cells import rampsink
from .kit import BOLTZMANN, kelvin

COMMAND        = "python -m arorampbias size"



@dataclass(frozen=True)
class Device:
    """A transistor's W and L in um; a degenerated unit adds the resistor under its source (ohms, and W in um)
    and the current at which its body factor is read."""
    w:    float
    l:    float
    r:    float = 0.0
    r_w:  float = 0.0
    amps: float = 0.0

    @property
    def channel(self):
        return Device(self.w, self.l)


# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

# Every device of the cell is a low-threshold NMOS
DEVICE = "nfet_01v8_lvt"

# Part of each limit kept back for the sizer's own prediction error. At
# tt, 125 C the noise prediction read 3.5 % under the noise bench, and the
# flatness prediction 0.01 to 0.07 point over the flatness bench, on the
# schematic of feb3c85.
NOISE_MARGIN    = 0.05
FLATNESS_MARGIN = 0.05

# A sigma from N samples is off by 1/sqrt(2 (N - 1)) of itself (one sigma);
# the units are sized so that this many such errors still pass
SIGMA_DRAW_ERRORS = 2.7

# Noise shares of the gate line in mV: the line's own noise with the
# diode's 1/gm alone, and what the reference leaves on it after R_s
LINE_SHARE_MV     = 0.10
UPSTREAM_SHARE_MV = 0.10

# Search grids in um and V; unit lengths stop at the model's longest bin
UNIT_RATIOS      = tuple(float(ratio) for ratio in np.round(np.arange(0.080, 0.1301, 0.005), 3))
UNIT_LENGTH_STEP = 0.5
UNIT_LENGTHS     = tuple(float(length) for length in np.round(np.arange(4.0, 20.01, UNIT_LENGTH_STEP), 2))
WIDTH_STEP       = 0.01
WIDE_CASCODES    = tuple(Device(width, length) for length in (0.5, 0.75) for width in (8.0, 12.0, 16.0, 24.0))
SMALL_CASCODES   = tuple(Device(width, length) for length in (0.5, 1.0) for width in (1.0, 2.0, 4.0))
CASCODES         = WIDE_CASCODES

# Degenerated sink: unit W/L, the resistor's drop at the unit's current,
# and the resistor's model and width. The MOS of a degenerated unit runs
# near weak inversion, so its units are short and wide.
DEGENERATED_RATIOS  = (1.0, 2.0, 3.0, 4.0)
DEGENERATED_LENGTHS = tuple(float(length) for length in np.round(np.arange(1.0, 20.01, UNIT_LENGTH_STEP), 2))
DROPS_V             = (0.025, 0.05, 0.075, 0.1)
DEGENERATION_MODEL  = "res_high_po"
DEGENERATION_W_UM   = 0.35
DEGENERATED_SHIFTS_V = tuple(float(shift) for shift in np.round(np.arange(0.10, 0.401, 0.01), 3))

# The degenerated sink's drop unless the caller gives a list. The
# quasi-static slope model does not rank the drops: it reads 1.74 % at
# 75 mV and 1.78 % at 50 mV, where the benches of the sink-topology study
# read 1.88 % and 1.76 %. The study chose 50 mV from the benches.
CHOSEN_DROPS_V = (0.05,)

# What the search picks: the most even margin of noise and flatness, or
# the least slope change among points within both targets
OBJECTIVES = {"plain": "margin", "degenerated": "slope"}
SLOPE_TIE  = 0.05

# Points within this much of the best even margin count as equal, and
# the least slope change picks among them
MARGIN_TIE = 0.01
SHIFTS_V        = tuple(float(shift) for shift in np.round(np.arange(0.04, 0.161, 0.01), 3))

# MOS capacitor fingers of the three lines
CAPACITOR_W_UM  = 5.0
CAPACITOR_L_UM  = 5.0
CAPACITOR_VDS_V = 0.025

# Coupling rule of the cascode lines: volts on the line per volt on one
# drain. The output line's value is the one at which output_to_output read
# 0.714 % (40 fingers); the ramp line's holds a 0.7 V reset edge under 1 mV.
OUTPUT_LINE_COUPLING = 2.5e-4
RAMP_LINE_COUPLING   = 1.0e-3

# Ramp node of the noise bench, outputs of the supply bench, and the ramp
# bench's segments
NOISE_NODE_V  = 0.65
OUTPUT_NODE_V = 0.5
SWEEP_STEP_V  = 0.01
SEGMENT_V     = 0.1
SEGMENT_TOP_V = 0.95
SEGMENTS      = 6
SEGMENT_MID_V = (0.70, 0.60)

# Noise band of the bench
BAND_HZ           = (1.0, 10e9)
POINTS_PER_DECADE = 40

# R_s of res_xhigh_po at 0.35 um, from the kit's simulated resistance
RESISTOR_W_UM    = 0.35
RESISTOR_KOHM_SQ = 2.6
RESISTOR_MAX     = 100e6

# Unit drain voltage for the unit search, before the cascode is known
UNIT_VDS_V  = 0.2
SOLVE_STEPS = 22
LINE_PASSES = 2
PASSES      = 3


class SizerError(Error, ValueError):
    """A spec point that no size meets, or an input that the sizer can't use."""


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

HOT = tuple(name for name, (_, temp) in kit.CORNERS.items() if temp == max(kit.TEMPERATURES))

# Mismatch rows are sampled at the typical process only
MISMATCH_CORNERS = tuple(kit.corner_name("tt", temp) for temp in kit.TEMPERATURES)
COLD_MISMATCH    = kit.corner_name("tt", min(kit.TEMPERATURES))


def worst(values):
    """The greatest value of a {corner: value} record, and its corner."""
    if not values:
        raise SizerError("no corner to pick the worst from")
    corner = max(values, key=lambda name: values[name])
    return values[corner], corner


def least(values):
    """The least value of a {corner: value} record, and its corner."""
    if not values:
        raise SizerError("no corner to pick the least from")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


# ---------------------------------------------------------------------------
# Requirements
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Ramp:
    """The requirements that the bounds read, in SI units."""
    current:   float
    cap:       float
    span:      float
    vcap_min:  float
    vcap_max:  float
    noise_max: float
    flat_max:  float
    sigma_max: float
    samples:   int
    counts:    dict
    unit:      float
    reference: float
    branch:    float
    branches:  int

    @property
    def time(self):
        return equations.ramp_time(self.cap, self.span, self.current)

    @property
    def sigma_target(self):
        """Pelgrom sigma of an output pair that still passes after SIGMA_DRAW_ERRORS sampling errors."""
        return self.sigma_max / (1.0 + SIGMA_DRAW_ERRORS / math.sqrt(2.0 * (self.samples - 1)))


def requirements(point):
    ramp, array = point["ramp"], point["array"]
    return Ramp(current=ramp["current_ua"] * 1e-6, cap=ramp["cap_ff"] * 1e-15, span=ramp["span_v"],
                vcap_min=ramp["vcap_min_v"], vcap_max=ramp["vcap_max_v"], noise_max=ramp["noise_max_mv"] * 1e-3,
                flat_max=ramp["flatness_max_pct"], sigma_max=array["sigma_max_pct"],
                samples=array["sigma_samples"], counts=rampsink.unit_counts(point), unit=array["unit_ua"] * 1e-6,
                reference=array["ref_ua"] * 1e-6, branch=array["branch_ua"] * 1e-6, branches=array["branches"])


# ---------------------------------------------------------------------------
# Reference noise
# ---------------------------------------------------------------------------

def reference_density(path=None):
    """S_I,ref of the reference study, {corner: (frequencies, densities)} for every hot corner, and its record."""
    try:
        record = reference_density_file.load(reference_density_file.PATH if path is None else path)
    except reference_density_file.DensityError as error:
        raise SizerError(f"reference noise: {error}") from None
    spectra = {corner: (entry["frequency_hz"], entry["density_a2_per_hz"])
               for corner, entry in record["corners"].items()}
    missing = [corner for corner in HOT if corner not in spectra]
    if missing:
        raise SizerError(f"reference noise: no spectrum at {', '.join(missing)}")
    return spectra, record


def on_band(freq, spectrum):
    """A spectrum read at the band's frequencies in log-log, held flat beyond its own ends."""
    known, density = spectrum
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(freq), np.log(known), np.log(np.maximum(density, floor))))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def band():
    low, high = BAND_HZ
    return np.geomspace(low, high, int(round(math.log10(high / low) * POINTS_PER_DECADE)) + 1)


@dataclass(frozen=True)
class Bias:
    """One device at its current, in SI units; its drain noise is white plus 1/f.

    A degenerated unit adds loop, (gm + gmb) R, and resistor, the 4kT/R
    current density of its resistor; its output figures are the stack's.
    """
    gm_id:    float
    gm:       float
    gds:      float
    vdsat:    float
    white:    float
    flicker:  float
    cdd:      float
    cgg:      float
    cgd:      float
    loop:     float = 0.0
    resistor: float = 0.0

    def spectrum(self, freq):
        return self.white + self.flicker / freq

    def output_spectrum(self, freq):
        return (self.spectrum(freq) + self.loop**2 * self.resistor) / (1.0 + self.loop) ** 2

    @property
    def gm_out(self):
        return self.gm / (1.0 + self.loop)

    @property
    def gds_out(self):
        return self.gds / (1.0 + self.loop)


def bias(table, device, current, vds, corner):
    """Figures of a device carrying current (A) at vds (V), from the tables; a degenerated unit's vds is its
    drain's, over the resistor."""
    process, temp = kit.CORNERS[corner]
    drop, body = source_voltage(table, device, current, corner)
    vds = vds - drop
    query = dict(L=device.l, corner=process, temp=temp, ID_W=current / device.w)
    vds_dc = float(np.clip(vds, table.axes["VDS"][0], table.axes["VDS"][-1]))
    vds_noise = float(np.clip(vds, table.axes["NOISE_VDS"][0], table.axes["NOISE_VDS"][-1]))
    gm_id = table.lookup("GM_ID", VDS=vds_dc, **query)
    thermal = table.lookup("STH_W", VDS=vds_noise, **query) * device.w
    low = table.lookup("SFL_W", VDS=vds_noise, **query) * device.w

    # white and 1/f parts from the densities at the two frequencies
    f_low, f_high = table.header["noise"]["f_flicker_hz"], table.header["noise"]["f_thermal_hz"]
    flicker = max(0.0, (low - thermal) / (1.0 / f_low - 1.0 / f_high))
    loop = gm_id * current * (1.0 + body) * device.r
    return Bias(gm_id=gm_id, gm=gm_id * current,
                gds=table.lookup("GDS", VDS=vds_dc, **query) * device.w / table.w_um,
                vdsat=table.lookup("VDSAT", VDS=vds_dc, **query),
                white=max(0.0, thermal - flicker / f_high), flicker=flicker,
                cdd=table.lookup("CDD_W", VDS=vds_dc, **query) * device.w,
                cgg=table.lookup("CGG_W", VDS=vds_dc, **query) * device.w,
                cgd=table.lookup("CGD_W", VDS=vds_dc, **query) * device.w,
                loop=loop, resistor=4.0 * BOLTZMANN * kelvin(temp) / device.r if device.r else 0.0)


def channel_current(table, device, vds, vgs, corner):
    """Drain current of a transistor on the DC grid, scaled from the table's width."""
    process, temp = kit.CORNERS[corner]
    return table.drain_current(L=device.l, VDS=vds, VGS=vgs, corner=process, temp=temp) * device.w / table.w_um


def current(table, device, vds, vgs, corner):
    """Drain current of a device, or of a degenerated unit from its drain and gate to ground.

    The resistor's top V_S is found by bisection, with the channel's body
    effect added as gmb/gm of V_S.
    """
    if not device.r:
        return channel_current(table, device, vds, vgs, corner)
    vds, vgs = np.broadcast_arrays(np.asarray(vds, dtype=float), np.asarray(vgs, dtype=float))
    body = body_factor(table, device.channel, device.amps, corner)
    floor = table.axes["VDS"][0]
    lowest, highest = table.axes["VGS"][0], table.axes["VGS"][-1]
    low = np.zeros(vds.shape)
    high = np.maximum(np.minimum(vds - floor, vgs / (1.0 + body)), 0.0)
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        channel = channel_current(table, device, np.maximum(vds - middle, floor),
                                  np.clip(vgs - middle * (1.0 + body), lowest, highest), corner)
        over = channel > middle / device.r
        low = np.where(over, middle, low)
        high = np.where(over, high, middle)
    return 0.5 * (low + high) / device.r


def source_voltage(table, device, amps, corner):
    """Top of a degenerated unit's resistor at its current, and gmb/gm of its channel; 0 and 0 for none."""
    if not device.r:
        return 0.0, 0.0
    return amps * device.r, body_factor(table, device.channel, device.amps, corner)


def capacitance(table, name, device, vds, vgs, corner):
    process, temp = kit.CORNERS[corner]
    return table.grid_values(name, L=device.l, VDS=vds, VGS=vgs, corner=process, temp=temp) * device.w / table.w_um


def body_factor(table, device, amps, corner):
    """gmb/gm of a cascode; the tables hold the source at the body, so the sizer adds it."""
    process, temp = kit.CORNERS[corner]
    return table.lookup("GMB_GM", L=device.l, VDS=0.3, ID_W=amps / device.w, corner=process, temp=temp)


# ---------------------------------------------------------------------------
# DC operating point
# ---------------------------------------------------------------------------

def cascode_source(table, units, count, gate, cascode, cascode_gate, body, drain, corner):
    """Source voltage of a cascode over count units, where both carry one current, for arrays of drains.

    gate and cascode_gate broadcast against drain, one value a row for example.
    """
    drain = np.asarray(drain, dtype=float)
    gate = np.broadcast_to(np.asarray(gate, dtype=float), drain.shape)
    cascode_gate = np.broadcast_to(np.asarray(cascode_gate, dtype=float), drain.shape)
    floor = table.axes["VDS"][0]
    low = np.full(drain.shape, floor)
    high = drain - floor
    if np.any(high <= low):
        raise SizerError(f"a cascode drain at {drain.min():.3f} V leaves no room under it ({corner})")
    lowest, highest = table.axes["VGS"][0], table.axes["VGS"][-1]
    sink = units_current(table, units, count, gate, float(drain.max()), corner)
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        below = sink(middle)
        vgs = np.clip(cascode_gate - middle * (1.0 + body), lowest, highest)
        above = current(table, cascode, np.maximum(drain - middle, floor), vgs, corner)
        rising = below < above
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    source = 0.5 * (low + high)
    return source, sink(source)


# Drain grid of a degenerated sink's curve: fine where the cascode's source
# sits, coarse above
CURVE_FINE_V = (0.45, 0.002)
CURVE_STEP_V = 0.02


def units_current(table, units, count, gate, highest, corner):
    """Current of count units against their drain voltage, for gates of the drain's shape.

    Plain units are read from the tables at each call. A degenerated unit
    needs a bisection of its own, so its current is solved once on a drain
    grid for each distinct gate and read from it by straight lines.
    """
    if not units.r:
        return lambda drain: count * current(table, units, drain, gate, corner)
    floor = table.axes["VDS"][0]
    top, fine = CURVE_FINE_V
    grid = np.concatenate([np.arange(floor, top, fine), np.arange(top, max(highest, top) + CURVE_STEP_V, CURVE_STEP_V)])
    gates, where = np.unique(gate, return_inverse=True)
    curves = count * current(table, units, grid[None, :], gates[:, None], corner)
    where = where.reshape(np.shape(gate))

    def sink(drain):
        drain = np.broadcast_to(drain, where.shape)
        amps = np.empty(where.shape)
        for k, curve in enumerate(curves):
            chosen = where == k
            amps[chosen] = np.interp(drain[chosen], grid, curve)
        return amps
    return sink


def gate_line(table, ramp, unit, output_cascode, shifts, corner):
    """Gate line and reference drain of the wide-swing diode for each shift, by fixed-point iteration."""
    shifts = np.atleast_1d(np.asarray(shifts, dtype=float))
    body = body_factor(table, output_cascode, ramp.reference, corner)
    per_unit = ramp.reference / ramp.counts["reference"]
    drain = np.full(shifts.shape, UNIT_VDS_V)
    for _ in range(LINE_PASSES):
        line = unit_gate(table, unit, per_unit, drain, corner)
        drain = source_at_current(table, output_cascode, ramp.reference, line + shifts, line, body, corner)
    return unit_gate(table, unit, per_unit, drain, corner), drain


def unit_gate(table, unit, amps, vds, corner):
    """Gate voltages at which a unit carries amps at each vds, by bisection; a degenerated unit's gate adds its
    resistor's drop and the body effect on it."""
    drop, body = source_voltage(table, unit, amps, corner)
    if drop:
        return unit_gate(table, unit.channel, amps, np.asarray(vds, dtype=float) - drop, corner) + drop * (1.0 + body)
    vds = np.clip(np.asarray(vds, dtype=float), table.axes["VDS"][0], table.axes["VDS"][-1])
    low = np.full(vds.shape, table.axes["VGS"][0])
    high = np.full(vds.shape, table.axes["VGS"][-1])
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        under = current(table, unit, vds, middle, corner) < amps
        low = np.where(under, middle, low)
        high = np.where(under, high, middle)
    return 0.5 * (low + high)


def source_at_current(table, cascode, amps, gate, drain, body, corner):
    """Source voltages at which a cascode with its drain held carries amps, for arrays of gates and drains."""
    gate, drain = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(drain, dtype=float))
    floor = table.axes["VDS"][0]
    low = np.full(drain.shape, floor)
    high = drain - floor
    lowest, highest = table.axes["VGS"][0], table.axes["VGS"][-1]
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        vgs = np.clip(gate - middle * (1.0 + body), lowest, highest)
        over = current(table, cascode, np.maximum(drain - middle, floor), vgs, corner) > amps
        low = np.where(over, middle, low)
        high = np.where(over, high, middle)
    return 0.5 * (low + high)


def sweep_nodes(ramp):
    """Ramp node voltages of the DC sweep, vcap_min to vcap_max, with every segment edge on the grid."""
    count = int(round((ramp.vcap_max - ramp.vcap_min) / SWEEP_STEP_V))
    return np.round(ramp.vcap_min + SWEEP_STEP_V * np.arange(count + 1), 6)


@dataclass
class Sweep:
    """The ramp branch over the ramp node at one corner, for rows of shifts."""
    nodes:   np.ndarray
    shifts:  np.ndarray
    line:    np.ndarray
    source:  np.ndarray
    amps:    np.ndarray


def ramp_sweep(table, ramp, unit, cascode, shifts, corner, nodes=None):
    """Sink drain and ramp current over the node, one row for each shift."""
    nodes = sweep_nodes(ramp) if nodes is None else np.asarray(nodes, dtype=float)
    shifts = np.atleast_1d(np.asarray(shifts, dtype=float))
    output_cascode = output_cascode_of(ramp, cascode)
    lines, _ = gate_line(table, ramp, unit, output_cascode, shifts, corner)
    body = body_factor(table, cascode, ramp.current, corner)
    drains = np.broadcast_to(nodes, (shifts.size, nodes.size))
    sources, amps = cascode_source(table, unit, ramp.counts["ramp"], lines[:, None], cascode,
                                   (lines + shifts)[:, None], body, drains, corner)
    return Sweep(nodes=nodes, shifts=shifts, line=lines, source=sources, amps=amps)


def output_cascode_of(ramp, cascode):
    """Output and reference cascodes: the ramp cascode's density at a branch's current."""
    return Device(w=round(cascode.w * ramp.branch / ramp.current / WIDTH_STEP) * WIDTH_STEP, l=cascode.l)


def flatness(sweep, ramp):
    """Ramp current change over the node range against its value at the noise node, in %, a row each."""
    middle = int(np.argmin(np.abs(sweep.nodes - NOISE_NODE_V)))
    return 100.0 * (sweep.amps.max(axis=1) - sweep.amps.min(axis=1)) / sweep.amps[:, middle]


def port_capacitance(table, ramp, unit, cascode, sweep, row, corner):
    """Capacitance that the cell adds at the ramp port over the sweep: the cascode's drain, and the sink
    drain node as far as it follows the port."""
    line = sweep.line[row]
    source = sweep.source[row]
    body = body_factor(table, cascode, ramp.current, corner)
    lowest, highest = table.axes["VGS"][0], table.axes["VGS"][-1]
    floor = table.axes["VDS"][0]
    vgs = np.clip(line + sweep.shifts[row] - source * (1.0 + body), lowest, highest)
    drain = capacitance(table, "CDD", cascode, np.maximum(sweep.nodes - source, floor), vgs, corner)
    follows = np.gradient(source, sweep.nodes)
    drop, unit_body = source_voltage(table, unit, sweep.amps[row] / ramp.counts["ramp"], corner)
    node = ramp.counts["ramp"] * capacitance(table, "CDD", unit, np.maximum(source - drop, floor),
                                             np.clip(line - drop * (1.0 + unit_body), lowest, highest), corner)
    node += capacitance(table, "CGG", cascode, np.maximum(sweep.nodes - source, floor), vgs, corner) \
        - capacitance(table, "CGD", cascode, np.maximum(sweep.nodes - source, floor), vgs, corner)
    return drain + follows * node


def slope_change(table, ramp, unit, cascode, sweep, row, corner):
    """The ramp bench's figure from the DC sweep: the capacitor's current in 0.1 V segments, quasi-static."""
    nodes = sweep.nodes
    total = ramp.cap + port_capacitance(table, ramp, unit, cascode, sweep, row, corner)
    seconds_per_volt = total / sweep.amps[row]

    def rate(top, bottom):
        inside = (nodes >= bottom - 1e-9) & (nodes <= top + 1e-9)
        if inside.sum() < 2:
            raise SizerError(f"the sweep holds no points from {bottom:g} V to {top:g} V")
        return (top - bottom) / np.trapezoid(seconds_per_volt[inside], nodes[inside])

    rates = [rate(SEGMENT_TOP_V - k * SEGMENT_V, SEGMENT_TOP_V - (k + 1) * SEGMENT_V) for k in range(SEGMENTS)]
    return 100.0 * (max(rates) - min(rates)) / rate(*SEGMENT_MID_V)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    """The gate line's filter: its capacitance, and the series resistor R_s (0 for none)."""
    cap:      float
    resistor: float = 0.0


class NoisePoint:
    """The cell's noise sources at one corner, with the ramp node at the noise bench's level.

    The sink drain node splits each current between the cascode and the
    node's own capacitance, which sets how much of the cascode's noise
    reaches the port. The line's noise reaches the sink through gm_sink.
    """

    def __init__(self, table, ramp, unit, cascode, shift, corner, freq=None):
        self.ramp, self.corner = ramp, corner
        self.freq = band() if freq is None else freq
        _, temp = kit.CORNERS[corner]
        sweep = ramp_sweep(table, ramp, unit, cascode, [shift], corner, nodes=[NOISE_NODE_V])
        source = float(sweep.source[0, 0])
        _, drains = gate_line(table, ramp, unit, output_cascode_of(ramp, cascode), [shift], corner)
        units, diodes = ramp.counts["ramp"], ramp.counts["reference"]
        sink = bias(table, unit, ramp.unit, source, corner)
        diode = bias(table, unit, ramp.reference / diodes, float(drains[0]), corner)
        top = bias(table, cascode, ramp.current, NOISE_NODE_V - source, corner)
        self.sink, self.diode, self.top = sink, diode, top
        self.gm_sink = units * sink.gm_out
        self.gm_diode = diodes * diode.gm_out

        self.omega = 2.0 * math.pi * self.freq
        node = units * sink.gds_out + 1j * self.omega * (units * sink.cdd + top.cgg - top.cgd)
        self.to_output = np.abs(top.gm / (top.gm + node)) ** 2
        self.kt = BOLTZMANN * kelvin(temp)
        self.diode_density = diodes * diode.output_spectrum(self.freq)
        self.fixed = {"sink":    self.variance(units * sink.output_spectrum(self.freq) * self.to_output),
                      "cascode": self.variance(top.spectrum(self.freq) * np.abs(node / (top.gm + node)) ** 2)}

    def variance(self, density):
        if not np.any(density > 0):
            return 0.0
        return equations.weighted_variance(self.freq, density, self.ramp.time, self.ramp.cap)

    def line_density(self, line, reference=None):
        """Ramp current noise from the line: the diode's own and R_s's, or with reference, the upstream's."""
        lowpass = 1.0 / (1.0 + (self.omega * (line.resistor + 1.0 / self.gm_diode) * line.cap) ** 2)
        if reference is None:
            source = self.diode_density / self.gm_diode**2 + 4.0 * self.kt * line.resistor
        else:
            source = on_band(self.freq, reference[self.corner]) / self.gm_diode**2
        return self.gm_sink**2 * source * lowpass * self.to_output

    def shares(self, line, reference=None):
        """Variances in V^2 of the input-referred ramp noise: sink, gate line, cascode and upstream."""
        shares = dict(self.fixed)
        shares["line"] = self.variance(self.line_density(line))
        shares["upstream"] = self.variance(self.line_density(line, reference)) if reference is not None else 0.0
        return shares


def total_mv(shares, parts=("sink", "line", "cascode", "upstream")):
    return 1e3 * math.sqrt(sum(shares[part] for part in parts))


def sink_noise_mv(table, ramp, unit, corner, freq):
    """The sink's own share at the unit search's drain voltage, in mV."""
    process, temp = kit.CORNERS[corner]
    query = dict(L=unit.l, VDS=UNIT_VDS_V, corner=process, temp=temp, ID_W=ramp.unit / unit.w)
    thermal = table.lookup("STH_W", **query) * unit.w
    low = table.lookup("SFL_W", **query) * unit.w
    f_low, f_high = table.header["noise"]["f_flicker_hz"], table.header["noise"]["f_thermal_hz"]
    flicker = max(0.0, (low - thermal) / (1.0 / f_low - 1.0 / f_high))
    density = ramp.counts["ramp"] * (max(0.0, thermal - flicker / f_high) + flicker / freq)
    return 1e3 * math.sqrt(equations.weighted_variance(freq, density, ramp.time, ramp.cap))


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def device_avt(table, temp):
    """Fitted A_VT of one device in V um, from the pair fit of the table at the nearest fitted temperature."""
    try:
        fits = table.header["pelgrom"]["fits"]
        nearest = min(fits, key=lambda key: abs(float(key) - temp))
        pair = float(fits[nearest]["avt_mv_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizerError(f"{table.path}: no Pelgrom fit in its header ({error})") from None
    if not math.isfinite(pair) or pair <= 0:
        raise SizerError(f"{table.path}: Pelgrom fit {pair!r} mV um is not a positive number")
    return pair * 1e-3 / math.sqrt(2.0)


def pair_sigma(table, ramp, unit, count_a, count_b, corner):
    """Pelgrom sigma of two branches of count_a and count_b units, in %.

    A degenerated unit divides its channel's share by 1 + (gm + gmb) R and
    adds its resistor's, from the model card's coefficient.
    """
    _, temp = kit.CORNERS[corner]
    point = bias(table, unit, ramp.unit, UNIT_VDS_V + ramp.unit * unit.r, corner)
    channel = point.gm_id * device_avt(table, temp) / math.sqrt(unit.w * unit.l)
    resistor = 0.0
    if unit.r:
        length = kit.resistor_length(DEGENERATION_MODEL, unit.r, unit.r_w)
        resistor = point.loop * kit.resistor_sigma_pct(DEGENERATION_MODEL, unit.r_w, length) / 100.0
    single = math.hypot(channel, resistor) / (1.0 + point.loop)
    return 100.0 * single * math.sqrt(1.0 / count_a + 1.0 / count_b)


def output_sigma(table, ramp, unit, corner=COLD_MISMATCH):
    count = ramp.counts["output"]
    return pair_sigma(table, ramp, unit, count, count, corner)


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def unit_for_ratio(table, ramp, ratio, drop=0.0, lengths=UNIT_LENGTHS):
    """Least unit of W/L ratio, over a resistor of drop volts, whose output pair meets the mismatch target at
    -40 C, or None past the longest L."""
    longest = min(kit.DEVICE_LIMITS[DEVICE]["l_max"], rampsink.UNIT_L_MAX, max(lengths))
    target = ramp.sigma_target

    def unit_of(length):
        width = max(round(ratio * length, 2), kit.DEVICE_LIMITS[DEVICE]["w_min"])
        if not drop:
            return Device(width, length)
        return Device(width, length, r=round(drop / ramp.unit), r_w=DEGENERATION_W_UM, amps=ramp.unit)

    length = min(lengths)
    while length <= longest + 1e-9:
        unit = unit_of(length)
        sigma = output_sigma(table, ramp, unit)
        if sigma <= target:
            return unit, sigma
        # area grows as sigma squared; step the length on its grid towards it
        needed = math.sqrt(unit.w * unit.l * (sigma / target) ** 2 / ratio)
        length = max(length + UNIT_LENGTH_STEP, math.ceil(needed / UNIT_LENGTH_STEP) * UNIT_LENGTH_STEP)
    return None, output_sigma(table, ramp, unit_of(longest))


def noise_of(table, ramp, unit, cascode, shift, freq, cache, lead=None):
    """Worst total noise of the block budget over the hot corners, in mV, and its corner.

    The line and upstream shares stand at their budgets, which the capacitor
    and R_s are sized to meet. With lead, that corner is tried first, and a
    value over limit there is returned alone as a bound.
    """
    def total(corner):
        key = (unit, cascode, shift, corner)
        if key not in cache:
            cache[key] = NoisePoint(table, ramp, unit, cascode, shift, corner, freq)
        fixed = cache[key].fixed
        return math.sqrt(1e6 * (fixed["sink"] + fixed["cascode"]) + LINE_SHARE_MV**2 + UPSTREAM_SHARE_MV**2)

    if lead is not None:
        first = total(lead[0])
        if first > lead[1]:
            return first, lead[0], False
    return (*worst({corner: total(corner) for corner in HOT}), True)


@dataclass(frozen=True)
class Grid:
    """What the search tries for one topology."""
    ratios:   tuple
    lengths:  tuple
    drops:    tuple
    cascodes: tuple
    shifts:   tuple


def grid_of(topology, cascodes=None, drops=None):
    """The search grid of a topology, with another cascode list or list of drops if given."""
    if topology == "plain":
        grid = Grid(UNIT_RATIOS, UNIT_LENGTHS, (0.0,), CASCODES, SHIFTS_V)
    elif topology == "degenerated":
        grid = Grid(DEGENERATED_RATIOS, DEGENERATED_LENGTHS, CHOSEN_DROPS_V, SMALL_CASCODES, DEGENERATED_SHIFTS_V)
    else:
        raise SizerError(f"the sizer does not size the {topology} sink yet")
    if drops is not None and topology != "degenerated":
        raise SizerError(f"the {topology} sink has no resistor, so it takes no drops")
    return Grid(grid.ratios, grid.lengths, grid.drops if drops is None else tuple(drops),
                grid.cascodes if cascodes is None else tuple(cascodes), grid.shifts)


def _swept(table, ramp, grid, cascode, drop, ratio, units, tried):
    """The unit of a ratio and drop with its sweeps and flatness at the hot corners; None for a unit that the
    mismatch target rules out, which is entered in tried."""
    if (ratio, drop) not in units:
        units[(ratio, drop)] = unit_for_ratio(table, ramp, ratio, drop, grid.lengths)
    unit, sigma = units[(ratio, drop)]
    if unit is None:
        tried.append({"ratio": ratio, "drop": drop, "unit": None, "sigma": sigma, "cascode": cascode})
        return None, sigma, None, None
    sweeps = {corner: ramp_sweep(table, ramp, unit, cascode, grid.shifts, corner) for corner in HOT}
    return unit, sigma, sweeps, {corner: flatness(sweep, ramp) for corner, sweep in sweeps.items()}


def _entry(ratio, drop, unit, sigma, cascode, shift, flat, row):
    """One point of the search with its worst flatness; noise and slope are filled in later."""
    return {"ratio": ratio, "drop": drop, "unit": unit, "sigma": sigma, "cascode": cascode, "shift": shift,
            "flatness": worst({corner: float(values[row]) for corner, values in flat.items()}),
            "noise": None, "slope": None}


def _worst_slope(table, ramp, unit, cascode, sweeps, row):
    return worst({corner: float(slope_change(table, ramp, unit, cascode, sweep, row, corner))
                  for corner, sweep in sweeps.items()})


def search(table, ramp, freq, grid):
    """Units, cascodes and shifts of a grid, each with its worst flatness and noise; see choose().

    For each cascode and drop the ratios are tried from the narrowest up.
    Flatness improves and noise worsens as the unit widens, so once no
    shift that holds flatness holds noise, wider units are not tried.
    """
    flat_limit = ramp.flat_max * (1.0 - FLATNESS_MARGIN)
    noise_limit = 1e3 * ramp.noise_max * (1.0 - NOISE_MARGIN)
    tried, cache, units = [], {}, {}
    lead = HOT[0]
    for cascode in grid.cascodes:
        for drop in grid.drops:
            for ratio in grid.ratios:
                unit, sigma, sweeps, flat = _swept(table, ramp, grid, cascode, drop, ratio, units, tried)
                if unit is None:
                    continue
                held = quiet = 0
                for row, shift in enumerate(grid.shifts):
                    entry = _entry(ratio, drop, unit, sigma, cascode, shift, flat, row)
                    if entry["flatness"][0] <= flat_limit:
                        held += 1
                        value, corner, whole = noise_of(table, ramp, unit, cascode, shift, freq, cache,
                                                        (lead, noise_limit))
                        entry["noise"] = (value, corner)
                        entry["noise_whole"] = whole
                        if whole:
                            lead = corner
                        if whole and value <= noise_limit:
                            quiet += 1
                            entry["quiet"] = True
                            entry["slope"] = _worst_slope(table, ramp, unit, cascode, sweeps, row)
                    tried.append(entry)
                if held and not quiet:
                    break
    return tried, cache


def search_by_slope(table, ramp, freq, grid):
    """Every unit, cascode and shift of a grid, with its flatness and slope change; noise in order of slope.

    Noise is read only for the points that the slope objective can still
    pick: those within flatness, from the least slope up to SLOPE_TIE past
    the first that holds noise, or all of them if none does.
    """
    flat_limit = ramp.flat_max * (1.0 - FLATNESS_MARGIN)
    noise_limit = 1e3 * ramp.noise_max * (1.0 - NOISE_MARGIN)
    tried, cache, units = [], {}, {}
    for cascode in grid.cascodes:
        for drop in grid.drops:
            for ratio in grid.ratios:
                unit, sigma, sweeps, flat = _swept(table, ramp, grid, cascode, drop, ratio, units, tried)
                if unit is None:
                    continue
                for row, shift in enumerate(grid.shifts):
                    entry = _entry(ratio, drop, unit, sigma, cascode, shift, flat, row)
                    if entry["flatness"][0] <= flat_limit:
                        entry["slope"] = _worst_slope(table, ramp, unit, cascode, sweeps, row)
                    tried.append(entry)

    least = None
    lead = HOT[0]
    for entry in sorted((entry for entry in tried if entry.get("slope")), key=lambda entry: entry["slope"][0]):
        if least is not None and entry["slope"][0] > least + SLOPE_TIE:
            break
        value, corner, whole = noise_of(table, ramp, entry["unit"], entry["cascode"], entry["shift"], freq, cache,
                                        (lead, noise_limit))
        entry["noise"] = (value, corner)
        entry["noise_whole"] = whole
        if whole:
            lead = corner
        if whole and value <= noise_limit:
            entry["quiet"] = True
            least = entry["slope"][0] if least is None else least
    return tried, cache


def margin(entry, ramp):
    """The smaller of the noise and flatness margins, each as a part of its limit less the sizer's margin."""
    flat_limit = ramp.flat_max * (1.0 - FLATNESS_MARGIN)
    noise_limit = 1e3 * ramp.noise_max * (1.0 - NOISE_MARGIN)
    return min((noise_limit - entry["noise"][0]) / noise_limit, (flat_limit - entry["flatness"][0]) / flat_limit)


def pick(kept, ramp, objective):
    """The chosen entry of those within both targets, by the objective ("margin" or "slope")."""
    if objective == "margin":
        best = max(margin(entry, ramp) for entry in kept)
        close = [entry for entry in kept if margin(entry, ramp) >= best - MARGIN_TIE]
        return min(close, key=lambda entry: (round(entry["slope"][0], 1), -margin(entry, ramp)))
    if objective == "slope":
        least = min(entry["slope"][0] for entry in kept)
        close = [entry for entry in kept if entry["slope"][0] <= least + SLOPE_TIE]
        return max(close, key=lambda entry: (margin(entry, ramp), -entry["slope"][0]))
    raise SizerError(f"objective {objective!r} is neither margin nor slope")


def choose(table, ramp, freq, grid=None, objective="margin"):
    """The point that the objective picks among those within the noise and flatness targets."""
    grid = grid_of("plain") if grid is None else grid
    tried, cache = (search_by_slope if objective == "slope" else search)(table, ramp, freq, grid)
    kept = [entry for entry in tried if entry.get("quiet")]
    if kept:
        return pick(kept, ramp, objective), tried, cache

    flat_limit = ramp.flat_max * (1.0 - FLATNESS_MARGIN)
    noise_limit = 1e3 * ramp.noise_max * (1.0 - NOISE_MARGIN)
    sized = [entry for entry in tried if entry["unit"] is not None]
    if not sized:
        target = ramp.sigma_target
        raise SizerError(f"infeasible: the mismatch bound asks for a Pelgrom sigma of at most {target:.3f} % "
                         f"(set by {COLD_MISMATCH}), which no unit up to L = {max(UNIT_LENGTHS):g} um meets "
                         f"at any W/L tried (best {min(entry['sigma'] for entry in tried):.3f} %)")
    flat = [entry for entry in sized if entry["noise"] is not None]
    if not flat:
        best = min(sized, key=lambda entry: entry["flatness"][0])
        raise SizerError(f"infeasible: at V_cap = {ramp.vcap_min:g} V the headroom bound allows a ramp current "
                         f"change of {flat_limit:.3f} %, and the best point tried ({_point_words(best)}) leaves "
                         f"{best['flatness'][0]:.3f} % (set by {best['flatness'][1]}); the noise bound was not "
                         "reached")
    quiet = min(flat, key=lambda entry: entry["noise"][0])
    level = min(sized, key=lambda entry: entry["flatness"][0])
    raise SizerError(f"infeasible: the noise bound of {noise_limit:.3f} mV (the {1e3 * ramp.noise_max:g} mV limit "
                     f"less {100 * NOISE_MARGIN:g} %) is met by no point whose flatness holds; the quietest such "
                     f"point ({_point_words(quiet)}) reads {quiet['noise'][0]:.3f} mV (set by {quiet['noise'][1]}), "
                     f"and the headroom bound of {flat_limit:.3f} % at V_cap = {ramp.vcap_min:g} V is met at best "
                     f"by {level['flatness'][0]:.3f} % (set by {level['flatness'][1]})")


def _point_words(entry):
    unit, cascode = entry["unit"], entry["cascode"]
    resistor = f" over {unit.r / 1e3:g} kOhm" if unit.r else ""
    return (f"unit {unit.w:g}/{unit.l:g} um{resistor}, cascode {cascode.w:g}/{cascode.l:g} um, "
            f"shift {entry['shift']:g} V")


def finger_capacitance(table, ramp, unit, shift):
    """Capacitance of one capacitor finger on the gate line, at each hot corner."""
    finger = Device(CAPACITOR_W_UM, CAPACITOR_L_UM)
    values = {}
    for corner in HOT:
        line = float(unit_gate(table, unit, ramp.unit, UNIT_VDS_V, corner))
        values[corner] = float(capacitance(table, "CGG", finger, CAPACITOR_VDS_V, line, corner))
    return values


def array_gate_capacitance(table, ramp, unit):
    """Gates of every unit on the line, the dummies aside."""
    units = ramp.counts["reference"] + ramp.counts["ramp"] + ramp.branches * ramp.counts["output"]
    return {corner: units * bias(table, unit, ramp.unit, UNIT_VDS_V, corner).cgg for corner in HOT}


def fewest(passes, limit=8192):
    """Least whole count from 0 for which passes(count) holds, which must hold for every greater count."""
    if passes(0):
        return 0
    low, high = 0, 1
    while not passes(high):
        low, high = high, high * 2
        if high > limit:
            return None
    while high - low > 1:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def line_share_mv(points, line_of):
    """Worst line share over the hot corners, in mV, for a line given by corner."""
    return worst({corner: 1e3 * math.sqrt(point.shares(line_of(corner))["line"]) for corner, point in points.items()})


def upstream_share_mv(points, line_of, reference):
    return worst({corner: 1e3 * math.sqrt(point.shares(line_of(corner), reference)["upstream"])
                  for corner, point in points.items()})


def series_resistor(points, cap, reference):
    """Least R_s, on a 10 kOhm step, that holds the upstream share within UPSTREAM_SHARE_MV, or None."""
    def share(resistor):
        return upstream_share_mv(points, lambda corner: Line(cap[corner], resistor), reference)

    if share(0.0)[0] <= UPSTREAM_SHARE_MV:
        return 0.0
    steps = fewest(lambda count: share(count * 1e4)[0] <= UPSTREAM_SHARE_MV, limit=int(RESISTOR_MAX / 1e4))
    return None if steps is None else steps * 1e4


def line_fingers(gate_drain, gates, finger, coupling):
    """Fingers that hold a cascode line to coupling volts per volt on one drain."""
    return max(1, math.ceil((gate_drain / coupling - gates) / finger))


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass
class Sizing:
    point: dict
    sizes: dict
    facts: dict

    def design(self):
        """The spec point with the cell's sizes, as the netlist and layout read it."""
        design = dict(self.point)
        design[rampsink.NAME] = dict(self.sizes)
        return design


def size(point, table=None, reference=None, cascodes=None, objective=None, drops=None):
    """Sizes of rampsink for a checked spec point, with every bound and figure behind them.

    cascodes replaces the topology's list of ramp cascodes, drops its list
    of resistor drops, and objective its rule of choice (OBJECTIVES).
    """
    if point.get("kit") not in kit.KITS:
        raise SizerError(f"kit {point.get('kit')!r} is not on this machine (known: {', '.join(kit.KITS)})")
    topology = spec.topology(point)
    grid = grid_of(topology, cascodes, drops)
    objective = OBJECTIVES[topology] if objective is None else objective
    table = gmid.load(DEVICE, kit=point["kit"]) if table is None else table
    spectra, reference_record = reference_density() if reference is None else reference
    ramp = requirements(point)
    freq = band()
    limit_mv = 1e3 * ramp.noise_max * (1.0 - NOISE_MARGIN)

    # unit, cascode and shift together
    chosen, tried, cache = choose(table, ramp, freq, grid, objective)
    unit, cascode, shift = chosen["unit"], chosen["cascode"], chosen["shift"]
    points = {corner: cache[(unit, cascode, shift, corner)] for corner in HOT}
    output_cascode = output_cascode_of(ramp, cascode)

    # gate line: capacitor and R_s of the block, then enough capacitor for the cell as benched
    finger = finger_capacitance(table, ramp, unit, shift)
    array = array_gate_capacitance(table, ramp, unit)
    resistor = 0.0
    for _ in range(PASSES):
        fingers = fewest(lambda count: line_share_mv(
            points, lambda corner: Line(count * finger[corner] + array[corner], resistor or 0.0))[0] <= LINE_SHARE_MV)
        if fingers is None:
            raise SizerError(f"no gate-line capacitor brings the line's share under {LINE_SHARE_MV:g} mV")
        cap = {corner: fingers * finger[corner] + array[corner] for corner in HOT}
        found = series_resistor(points, cap, spectra)
        if found == resistor:
            break
        resistor = found

    def bench_total(count):
        values = {corner: total_mv(point.shares(Line(count * finger[corner] + array[corner])),
                                   ("sink", "line", "cascode")) for corner, point in points.items()}
        return worst(values)

    bench_fingers = fewest(lambda count: bench_total(count)[0] <= limit_mv)
    if bench_fingers is None:
        raise SizerError(f"infeasible: no gate-line capacitor brings the cell's noise as benched under "
                         f"{limit_mv:.3f} mV; the least is {bench_total(8192)[0]:.3f} mV at {bench_total(8192)[1]}")
    fingers = max(fingers, bench_fingers)
    cap = {corner: fingers * finger[corner] + array[corner] for corner in HOT}

    # cascode lines by the coupling rule, at the typical hot corner
    corner = kit.corner_name("tt", max(kit.TEMPERATURES))
    ramp_top = bias(table, cascode, ramp.current, 0.3, corner)
    output_top = bias(table, output_cascode, ramp.branch, 0.3, corner)
    ramp_fingers = line_fingers(ramp_top.cgd, ramp_top.cgg, finger[corner], RAMP_LINE_COUPLING)
    output_gates = (ramp.branches + 1) * output_top.cgg
    output_fingers = line_fingers(output_top.cgd, output_gates, finger[corner], OUTPUT_LINE_COUPLING)

    sizes = {
        "source":                           "arorampbias.sizer",
        "unit_device":                      DEVICE,
        "unit_w":                           unit.w,
        "unit_l":                           unit.l,
        "cascode_device":                   DEVICE,
        "cascode_w":                        cascode.w,
        "cascode_l":                        cascode.l,
        "output_cascode_w":                 output_cascode.w,
        "capacitor_device":                 DEVICE,
        "capacitor_w":                      CAPACITOR_W_UM,
        "capacitor_l":                      CAPACITOR_L_UM,
        "gate_capacitor_fingers":           fingers,
        "cascode_capacitor_fingers":        ramp_fingers,
        "output_cascode_capacitor_fingers": output_fingers,
        "cascode_shift_v":                  shift,
    }
    if unit.r:
        sizes.update({
            "degeneration_device": DEGENERATION_MODEL,
            "degeneration_w":      unit.r_w,
            "degeneration_l":      kit.resistor_length(DEGENERATION_MODEL, unit.r, unit.r_w),
        })
    facts = {
        "topology": topology, "objective": objective, "grid": grid,
        "ramp": ramp, "table": table, "freq": freq, "unit": unit, "cascode": cascode, "shift": shift,
        "output_cascode": output_cascode, "tried": tried, "chosen": chosen, "limit_mv": limit_mv,
        "points": points, "finger": finger, "array": array, "cap": cap, "resistor": resistor,
        "bench_fingers": bench_fingers, "spectra": spectra, "reference_record": reference_record,
        "couplings": {"ramp": ramp_top.cgd / (ramp_fingers * finger[corner] + ramp_top.cgg),
                      "output": output_top.cgd / (output_fingers * finger[corner] + output_gates)},
    }
    return Sizing(point=point, sizes=sizes, facts=facts)


# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------

def branch_current(table, ramp, unit, cascode, count, gate, shift, node, corner):
    """Current of a cascoded branch of count units with its drain held at node."""
    body = body_factor(table, cascode, count * ramp.unit, corner)
    _, amps = cascode_source(table, unit, count, np.array([gate]), cascode, np.array([gate + shift]), body,
                             np.array([node]), corner)
    return float(amps[0])


def predictions(sizing):
    """The figures of each row that the sizer predicts, corner by corner."""
    facts = sizing.facts
    table, ramp = facts["table"], facts["ramp"]
    unit, cascode, shift = facts["unit"], facts["cascode"], facts["shift"]
    output_cascode = facts["output_cascode"]
    rows = {"flatness": {}, "slope": {}, "headroom": {}, "copy": {}}
    nominal = {"ramp": ramp.current, "output": ramp.branch}
    for corner in kit.CORNERS:
        sweep = ramp_sweep(table, ramp, unit, cascode, [shift], corner)
        rows["flatness"][corner] = float(flatness(sweep, ramp)[0])
        rows["slope"][corner] = float(slope_change(table, ramp, unit, cascode, sweep, 0, corner))

        # headroom stack at the bottom of the ramp
        line = float(sweep.line[0])
        source = float(sweep.source[0, 0])
        sink = bias(table, unit, ramp.unit, source, corner)
        top = bias(table, cascode, ramp.current, ramp.vcap_min - source, corner)
        rows["headroom"][corner] = {"line_v": line, "sink_vds_v": source, "sink_vdsat_v": sink.vdsat,
                                    "resistor_drop_v": float(sweep.amps[0, 0]) / ramp.counts["ramp"] * unit.r,
                                    "cascode_vds_v": ramp.vcap_min - source, "cascode_vdsat_v": top.vdsat,
                                    "vcasc_v": line + shift}

        # each branch against its nominal multiple of the reference current
        middle = int(np.argmin(np.abs(sweep.nodes - NOISE_NODE_V)))
        ramp_amps = float(sweep.amps[0, middle])
        output_amps = branch_current(table, ramp, unit, output_cascode, ramp.counts["output"], line, shift,
                                     OUTPUT_NODE_V, corner)
        rows["copy"][corner] = 100.0 * max(abs(ramp_amps / nominal["ramp"] - 1.0),
                                           abs(output_amps / nominal["output"] - 1.0))

    noise = {}
    for corner, point in facts["points"].items():
        bench = point.shares(Line(facts["cap"][corner]))
        block = point.shares(Line(facts["cap"][corner], facts["resistor"] or 0.0), facts["spectra"])
        noise[corner] = {
            "sink_mv":     1e3 * math.sqrt(bench["sink"]),
            "cascode_mv":  1e3 * math.sqrt(bench["cascode"]),
            "line_mv":     1e3 * math.sqrt(bench["line"]),
            "bench_mv":    total_mv(bench, ("sink", "line", "cascode")),
            "block_line_mv": 1e3 * math.sqrt(block["line"]),
            "upstream_mv": 1e3 * math.sqrt(block["upstream"]),
            "block_mv":    total_mv(block),
        }

    count = ramp.counts
    mismatch = {}
    for corner in MISMATCH_CORNERS:
        mismatch[corner] = {"output_pair_pct": pair_sigma(table, ramp, unit, count["output"], count["output"], corner),
                            "ramp_pair_pct": pair_sigma(table, ramp, unit, count["ramp"], count["output"], corner)}
    return {"noise": noise, "mismatch": mismatch, **rows}
