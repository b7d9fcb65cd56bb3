# ---------------------------------------------------------------------------
# noise.py : ramp noise figure of the noise bench
# ---------------------------------------------------------------------------
#
# Run by signoff after each run of the noise bench, in the project's root,
# on the two raw files that the deck wrote in $SIGNOFF_DIR and on the deck
# itself. C and the span come from the spec point, T from the ramp current
# at that corner. A file that can't be read stops it with exit 1 and
# nothing on stdout, because signoff takes every `name = value` line of its
# output as a figure.

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .. import Error, equations, kit, spec
from . import resistors

SPECTRUM        = "noise_spectrum.raw"
OPERATING_POINT = "noise_op.raw"
DECK            = "run.sp"
SPECTRUM_PLOT   = "Noise Spectral Density Curves"
OP_PLOT         = "Operating Point"
DENSITY_TRACE   = "onoise_spectrum"
SHARE_PREFIX    = "onoise_"
CURRENT_TRACE   = "i(iramp_a)"
NODE_TRACE      = "v(iramp)"

# The bench's band and node (benches/noise.sp), and the white point
BAND_HZ     = (1.0, 10e9)
BAND_SLACK  = 1e-6
WHITE_HZ    = 10e6
RAMP_NODE_V = 0.65
NODE_SLACK  = 1e-3


class NoiseError(Error, ValueError):
    """A spectrum or operating point that gives no noise figure."""


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def _read(path, plot, traces, more=None):
    """The named traces of a one-plot ngspice raw file as real arrays, and those more() picks as a dict."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: file not found")
    if path.stat().st_size == 0:
        raise NoiseError(f"{path}: file is empty")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        name = raw.get_raw_property("Plotname")
        points = int(raw.get_raw_property("No. Points"))
        found = raw.get_trace_names()
        missing = [trace for trace in traces if trace not in found]
        if name != plot or missing:
            raise NoiseError(f"{path}: not the bench's {plot!r} plot with {', '.join(traces)} "
                             f"(read plot {name!r} with {', '.join(found)})")
        extra = [trace for trace in found if more and more(trace) and trace not in traces]
        waves = [np.asarray(raw.get_trace(trace).get_wave()) for trace in (*traces, *extra)]
    except NoiseError:
        raise
    except Exception as error:          # spicelib raises several kinds on a bad file
        raise NoiseError(f"{path}: not a readable ngspice raw file ({type(error).__name__}: {error})") from None

    if points < 1:
        raise NoiseError(f"{path}: the plot holds no points")
    for trace, wave in zip((*traces, *extra), waves):
        if wave.shape != (points,):
            raise NoiseError(f"{path}: trace {trace} holds {wave.size} of the {points} points in its header")
        if np.iscomplexobj(wave):
            if np.any(wave.imag != 0):
                raise NoiseError(f"{path}: trace {trace} is complex")
        if not np.all(np.isfinite(wave.real)):
            raise NoiseError(f"{path}: trace {trace} holds a value that is not finite")
    waves = [wave.real.astype(float) for wave in waves]
    if more is None:
        return waves
    return waves[:len(traces)], dict(zip(extra, waves[len(traces):]))


def _is_share(trace):
    return trace.startswith(SHARE_PREFIX) and trace != DENSITY_TRACE


def read_spectrum(path):
    """Frequencies in Hz, the current noise density in A^2/Hz, and each device's share in A/sqrt(Hz)."""
    (freq, amplitude), shares = _read(path, SPECTRUM_PLOT, ("frequency", DENSITY_TRACE), more=_is_share)
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    low, high = BAND_HZ
    if abs(freq[0] / low - 1) > BAND_SLACK or abs(freq[-1] / high - 1) > BAND_SLACK:
        raise NoiseError(f"{path}: spectrum spans {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz, "
                         f"not the bench's {low:.4g} Hz to {high:.4g} Hz")
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: a noise density is zero or negative, which no transistor gives")
    return freq, amplitude**2, shares


def read_ramp_current(path):
    """The ramp current of the operating point, in A, with the node at 0.65 V."""
    node, current = _read(path, OP_PLOT, (NODE_TRACE, CURRENT_TRACE))
    if node.size != 1:
        raise NoiseError(f"{path}: an operating point holds one point, this holds {node.size}")
    if abs(node[0] - RAMP_NODE_V) > NODE_SLACK:
        raise NoiseError(f"{path}: ramp node at {node[0]:.4g} V, not the bench's {RAMP_NODE_V} V")
    if current[0] <= 0:
        raise NoiseError(f"{path}: ramp current {current[0]:.4g} A does not sink into the cell")
    return float(current[0])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def white_density(freq, density, at_hz=WHITE_HZ):
    """The density at one frequency, read in log-log between the run's points."""
    if not freq[0] <= at_hz <= freq[-1]:
        raise NoiseError(f"{at_hz:.4g} Hz lies outside the spectrum")
    floor = np.finfo(float).tiny
    return float(np.exp(np.interp(math.log(at_hz), np.log(freq), np.log(np.maximum(density, floor)))))


def figures(folder, point, deck=DECK):
    """ramp_noise_mv, white_noise_mv, resistor_body_mv and ramp_time_ns of one run folder.

    The density holds the thermal noise of every kit resistor body that
    ngspice leaves noiseless, and resistor_body_mv is that part alone.
    """
    folder = Path(folder)
    freq, density, shares = read_spectrum(folder / SPECTRUM)
    current = read_ramp_current(folder / OPERATING_POINT)
    try:
        found = resistors.kit_resistors(folder / deck)
        bodies = resistors.body_density(shares, found, resistors.resistances(folder, folder / deck, found))
    except resistors.ResistorError as error:
        raise NoiseError(str(error)) from None

    cap = point["ramp"]["cap_ff"] * 1e-15
    time = equations.ramp_time(cap, point["ramp"]["span_v"], current)
    if bodies is None:
        body_mv = 0.0
    else:
        density = density + bodies
        body_mv = 1e3 * math.sqrt(equations.weighted_variance(freq, np.maximum(bodies, 0.0), time, cap))
    weighted = equations.weighted_variance(freq, density, time, cap)
    white = equations.discharge_variance(white_density(freq, density), time, cap)
    return {
        "ramp_noise_mv":    1e3 * math.sqrt(weighted),
        "white_noise_mv":   1e3 * math.sqrt(white),
        "resistor_body_mv": body_mv,
        "ramp_time_ns":     1e9 * time,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arorampbias.post.noise",
                                     description="ramp noise figure of one noise-bench run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--point", default=kit.DEFAULT_POINT, help="spec point (TOML)")
    parser.add_argument("--deck", default=DECK, help="the run's deck in the folder, read for its kit resistors")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise NoiseError("no run folder: give --folder or set SIGNOFF_DIR")
        values = figures(args.folder, spec.load(args.point), args.deck)
    except (Error, ValueError) as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
