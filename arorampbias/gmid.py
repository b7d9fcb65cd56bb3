# ---------------------------------------------------------------------------
# gmid.py : look-up of the device tables, in the form of pygmid
# ---------------------------------------------------------------------------

import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import Error
from .kit import BOLTZMANN, KIT, TABLE_FORMAT, kelvin

LUT       = Path(__file__).resolve().parents[1] / "lut"
DEVICES   = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")

AXES      = ("CORNER", "TEMP", "L", "VDS", "VGS", "NOISE_VDS", "NOISE_VGS")
BASE      = ("ID", "GM", "GDS", "GMB", "VTH", "VDSAT", "CGG", "CGD", "CDD")
NOISE     = ("STH", "SFL", "NOISE_GM", "NOISE_ID")

# Quantities that span decades are interpolated on their logarithm, and the
# L axis on ln L, so that a current between two grid points is their
# geometric mean rather than their average.
LOGARITHMIC = ("ID", "GM", "GDS", "GMB", "STH", "SFL", "NOISE_GM", "NOISE_ID")

# Derived names: (numerator, denominator or "W", grid)
DERIVED = {
    "ID_W":   ("ID", "W", "dc"),
    "GM_ID":  ("GM", "ID", "dc"),
    "GM_GDS": ("GM", "GDS", "dc"),
    "GMB_GM": ("GMB", "GM", "dc"),
    "CGG_W":  ("CGG", "W", "dc"),
    "CGD_W":  ("CGD", "W", "dc"),
    "CDD_W":  ("CDD", "W", "dc"),
    "STH_W":  ("STH", "W", "noise"),
    "SFL_W":  ("SFL", "W", "noise"),
    "STH_GM": ("STH", "NOISE_GM", "noise"),
}
SPECIAL = ("FT", "GAMMA")
NAMES   = (*BASE, "STH", "SFL", *DERIVED, *SPECIAL)
ON_NOISE_GRID = ("STH", "SFL", "GAMMA", *(name for name, (_, _, grid) in DERIVED.items() if grid == "noise"))


class TableError(Error, ValueError):
    """A table or a query that the look-up can't serve."""


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def table_path(device, kit=KIT, folder=None):
    """Path of a device's table, once kit and device are known."""
    folder = Path(folder) if folder else LUT
    if kit != KIT:
        raise TableError(f"kit {kit!r}: no device tables; {folder} holds tables of {KIT}")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; {folder} holds tables for {', '.join(DEVICES)}")
    path = folder / f"{device}.npz"
    if not path.is_file():
        raise TableError(f"{path} is missing; run make lut")
    return path


def load(device, kit=KIT, folder=None):
    return Table(table_path(device, kit, folder), device=device, kit=kit)


def _strictly_increasing(values):
    return values.ndim == 1 and values.size >= 2 and bool(np.all(np.diff(values) > 0))


class Table:
    """One device's table: base quantities on (corner, temp, L, VDS, VGS) at the header's width."""

    def __init__(self, path, device=None, kit=KIT):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error, KeyError) as error:
            raise TableError(f"{self.path}: not a readable table, truncated or garbled ({error})") from None
        missing = [name for name in ("HEADER", *AXES, *BASE, *NOISE) if name not in arrays]
        if missing:
            raise TableError(f"{self.path}: arrays missing: {', '.join(missing)}")
        try:
            self.header = json.loads(str(arrays["HEADER"]))
        except json.JSONDecodeError as error:
            raise TableError(f"{self.path}: header is not JSON ({error})") from None
        if not isinstance(self.header, dict):
            raise TableError(f"{self.path}: header is not a record")
        self.device = self.header.get("device")
        if self.header.get("format") != TABLE_FORMAT:
            raise TableError(f"{self.path}: table format {self.header.get('format')!r}, "
                             f"{TABLE_FORMAT} expected")
        if device is not None and self.device != device:
            raise TableError(f"{self.path}: holds {self.device!r}, not {device!r}")
        if self.header.get("kit", {}).get("name") != kit:
            raise TableError(f"{self.path}: table of kit {self.header.get('kit', {}).get('name')!r}, not {kit!r}")
        try:
            self.w_um = float(self.header["w_um"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{self.path}: header has no width") from None

        self.corners = [str(c) for c in arrays["CORNER"]]
        self.temps   = [float(t) for t in arrays["TEMP"]]
        self.axes    = {name: np.asarray(arrays[name], dtype=float) for name in AXES[2:]}
        for name, values in self.axes.items():
            if not _strictly_increasing(values):
                raise TableError(f"{self.path}: axis {name} is not strictly increasing")
        if np.any(self.axes["L"] <= 0):
            raise TableError(f"{self.path}: axis L holds a length that is not positive")
        dc_shape    = (len(self.corners), len(self.temps), self.axes["L"].size, self.axes["VDS"].size,
                       self.axes["VGS"].size)
        noise_shape = (*dc_shape[:3], self.axes["NOISE_VDS"].size, self.axes["NOISE_VGS"].size)
        self.values = {}
        for name in (*BASE, *NOISE):
            values = np.asarray(arrays[name], dtype=float)
            if values.shape != (dc_shape if name in BASE else noise_shape):
                raise TableError(f"{self.path}: {name} has shape {values.shape}, "
                                 f"{dc_shape if name in BASE else noise_shape} expected")
            if name in BASE or name in ("NOISE_GM", "NOISE_ID"):
                if not np.all(np.isfinite(values)):
                    raise TableError(f"{self.path}: {name} holds a value that is not finite")
            if name in LOGARITHMIC and np.any(values[np.isfinite(values)] <= 0):
                raise TableError(f"{self.path}: {name} holds a zero or negative value")
            self.values[name] = values
        self._interpolators = {}

    # -----------------------------------------------------------------------
    # Grid
    # -----------------------------------------------------------------------

    def _slice(self, corner, temp):
        if corner not in self.corners:
            raise TableError(f"{self.device}: corner {corner!r} is not swept ({', '.join(self.corners)})")
        matches = [i for i, t in enumerate(self.temps) if math.isclose(t, temp, abs_tol=1e-9)]
        if not matches:
            swept = ", ".join(f"{t:g}" for t in self.temps)
            raise TableError(f"{self.device}: temperature {temp:g} C is not swept ({swept} C)")
        return self.corners.index(corner), matches[0]

    def _check(self, name, value, axis, grid):
        values = self.axes[axis]
        if not values[0] - 1e-12 <= value <= values[-1] + 1e-12:
            unit = {"L": "um"}.get(name, "V")
            raise TableError(f"{self.device}: {name} = {value:.15g} {unit} is outside the {grid} grid's "
                             f"{values[0]:g} to {values[-1]:g} {unit}")
        return float(np.clip(value, values[0], values[-1]))

    def _interpolator(self, name, corner, temp):
        key = (name, corner, temp)
        if key not in self._interpolators:
            i, j = self._slice(corner, temp)
            values = self.values[name][i, j]
            if name in LOGARITHMIC:
                with np.errstate(invalid="ignore"):
                    values = np.log(values)
            noise = name in NOISE
            axes = (np.log(self.axes["L"]), self.axes["NOISE_VDS" if noise else "VDS"],
                    self.axes["NOISE_VGS" if noise else "VGS"])
            self._interpolators[key] = RegularGridInterpolator(axes, values, method="linear", bounds_error=True)
        return self._interpolators[key]

    def _base(self, name, corner, temp, length, vds, vgs):
        points = np.column_stack(np.broadcast_arrays(np.log(length), vds, vgs))
        values = self._interpolator(name, corner, temp)(points)
        return np.exp(values) if name in LOGARITHMIC else values

    # -----------------------------------------------------------------------
    # Queries
    # -----------------------------------------------------------------------

    def _gate(self, grid, corner, temp, length, vds, VGS, GM_ID, ID_W):
        """The gate voltage of a query, given directly or by GM_ID or ID_W on the grid's gate axis."""
        given = [name for name, value in (("VGS", VGS), ("GM_ID", GM_ID), ("ID_W", ID_W)) if value is not None]
        if len(given) != 1:
            raise TableError(f"{self.device}: give exactly one of VGS, GM_ID and ID_W (got {', '.join(given) or 'none'})")
        gates = self.axes["NOISE_VGS" if grid == "noise" else "VGS"]
        if VGS is not None:
            return self._check("VGS", VGS, "NOISE_VGS" if grid == "noise" else "VGS", grid)

        current, gm = ("NOISE_ID", "NOISE_GM") if grid == "noise" else ("ID", "GM")
        ids = self._base(current, corner, temp, length, vds, gates)
        if GM_ID is not None:
            target, curve = GM_ID, self._base(gm, corner, temp, length, vds, gates) / ids
            # Only the falling side, from the peak up, is used. In every
            # committed table the peak is the first gate point.
            peak = int(np.argmax(curve))
            gates, curve = gates[peak:][::-1], curve[peak:][::-1]
            name = "GM_ID"
        else:
            target, curve, name = ID_W, ids / self.w_um, "ID_W"
        if curve.size < 2 or not np.all(np.diff(curve) > 0):
            raise TableError(f"{self.device}: {name} is not monotonic in V_GS at L = {length:g} um, "
                             f"VDS = {vds:g} V, {corner}, {temp:g} C")
        if not curve[0] <= target <= curve[-1]:
            raise TableError(f"{self.device}: {name} = {target:g} is outside the {curve[0]:.4g} to "
                             f"{curve[-1]:.4g} reached on the {grid} grid at L = {length:g} um, "
                             f"VDS = {vds:g} V, {corner}, {temp:g} C")
        k = int(np.clip(np.searchsorted(curve, target), 1, curve.size - 1))
        fraction = (target - curve[k - 1]) / (curve[k] - curve[k - 1])
        return float(gates[k - 1] + fraction * (gates[k] - gates[k - 1]))

    def lookup(self, name, *, L, VDS, corner="tt", temp=27, VGS=None, GM_ID=None, ID_W=None):
        """One quantity at L (um), VDS (V) and one of VGS, GM_ID or ID_W, at a swept corner and temperature.

        Widths are the table's own (header w_um); names ending in _W are per um.
        """
        if name not in NAMES:
            raise TableError(f"{self.device}: unknown quantity {name!r} (known: {', '.join(NAMES)})")
        grid = "noise" if name in ON_NOISE_GRID else "dc"
        length, vds, vgs = self._point(grid, corner, temp, L, VDS, VGS, GM_ID, ID_W)

        def base(part):
            return float(self._base(part, corner, temp, length, vds, vgs)[0])

        if name in DERIVED:
            top, bottom, _ = DERIVED[name]
            value = base(top) / (self.w_um if bottom == "W" else base(bottom))
        elif name == "FT":
            value = base("GM") / (2 * math.pi * base("CGG"))
        elif name == "GAMMA":
            value = base("STH") / ((2 / 3) * 4 * BOLTZMANN * kelvin(temp) * base("NOISE_GM"))
        else:
            value = base(name)
        if not math.isfinite(value):
            raise TableError(f"{self.device}: {name} is not defined by the model at L = {length:g} um, "
                             f"VDS = {vds:g} V, VGS = {vgs:.4g} V, {corner}, {temp:g} C")
        return value

    def least_length(self, name, *, minimum=None, maximum=None, **query):
        """The least swept L whose value of name is at least minimum (or at most maximum)."""
        if (minimum is None) == (maximum is None):
            raise TableError(f"{self.device}: give exactly one of minimum and maximum")
        values = []
        for length in self.axes["L"]:
            values.append(self.lookup(name, L=float(length), **query))
            meets = values[-1] >= minimum if minimum is not None else values[-1] <= maximum
            if meets:
                return float(length)
        best = max(values) if minimum is not None else min(values)
        bound = f"at least {minimum:g}" if minimum is not None else f"at most {maximum:g}"
        raise TableError(f"{self.device}: no swept L gives {name} {bound}; the best is {best:.4g} "
                         f"at L = {self.axes['L'][values.index(best)]:g} um")

    def _dc_arrays(self, VDS, VGS, corner, temp):
        """V_DS and V_GS as arrays of one shape, refused where any value, or a NaN, leaves the DC grid."""
        self._slice(corner, temp)
        vds, vgs = np.broadcast_arrays(np.asarray(VDS, dtype=float), np.asarray(VGS, dtype=float))
        for label, values, axis in (("VDS", vds, "VDS"), ("VGS", vgs, "VGS")):
            grid = self.axes[axis]
            if values.size and (np.isnan(values).any() or values.min() < grid[0] - 1e-12
                                or values.max() > grid[-1] + 1e-12):
                raise TableError(f"{self.device}: {label} from {np.nanmin(values):.4g} to {np.nanmax(values):.4g} V "
                                 f"leaves the dc grid's {grid[0]:g} to {grid[-1]:g} V")
        return vds, vgs

    def grid_values(self, name, *, L, VDS, VGS, corner="tt", temp=27):
        """A base quantity of the DC grid at arrays of V_DS and V_GS, refused anywhere outside the grid."""
        if name not in BASE:
            raise TableError(f"{self.device}: {name!r} is not a base quantity of the DC grid "
                             f"({', '.join(BASE)})")
        length = self._check("L", L, "L", "dc")
        vds, vgs = self._dc_arrays(VDS, VGS, corner, temp)
        shape = vds.shape
        values = self._base(name, corner, temp, length, np.clip(vds.ravel(), *self.axes["VDS"][[0, -1]]),
                            np.clip(vgs.ravel(), *self.axes["VGS"][[0, -1]]))
        return values.reshape(shape)

    def drain_current(self, *, L, VDS, VGS, corner="tt", temp=27):
        """I_D at arrays of V_DS and V_GS, cubic in V_DS between grid points from I_D and g_ds there.

        Straight lines in V_DS put the mean g_ds of a grid step at every point
        of it, which near saturation is twice the model's own.
        """
        vds, vgs = self._dc_arrays(VDS, VGS, corner, temp)
        shape = vds.shape
        grid = self.axes["VDS"]
        flat_vds, flat_vgs = vds.ravel(), np.clip(vgs.ravel(), *self.axes["VGS"][[0, -1]])
        k = np.clip(np.searchsorted(grid, flat_vds, side="right") - 1, 0, grid.size - 2)
        left, right = grid[k], grid[k + 1]
        step = right - left
        t = np.clip((flat_vds - left) / step, 0.0, 1.0)
        length = self._check("L", L, "L", "dc")
        i0 = self._base("ID", corner, temp, length, left, flat_vgs)
        i1 = self._base("ID", corner, temp, length, right, flat_vgs)
        g0 = self._base("GDS", corner, temp, length, left, flat_vgs)
        g1 = self._base("GDS", corner, temp, length, right, flat_vgs)
        h00 = 2 * t**3 - 3 * t**2 + 1
        h10 = t**3 - 2 * t**2 + t
        h01 = -2 * t**3 + 3 * t**2
        h11 = t**3 - t**2
        values = h00 * i0 + h10 * step * g0 + h01 * i1 + h11 * step * g1
        return values.reshape(shape)

    def gate_voltage(self, *, L, VDS, corner="tt", temp=27, GM_ID=None, ID_W=None):
        """V_GS of a query by GM_ID or ID_W on the DC grid."""
        return self._point("dc", corner, temp, L, VDS, None, GM_ID, ID_W)[2]

    def _point(self, grid, corner, temp, L, VDS, VGS, GM_ID, ID_W):
        """L, V_DS and V_GS of a query, each checked against the grid."""
        self._slice(corner, temp)
        length = self._check("L", L, "L", grid)
        vds = self._check("VDS", VDS, "NOISE_VDS" if grid == "noise" else "VDS", grid)
        return length, vds, self._gate(grid, corner, temp, length, vds, VGS, GM_ID, ID_W)
