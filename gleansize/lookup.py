import gzip
import zlib
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import PchipInterpolator

from .characterise import COLUMNS, JUNCTION, table_path


class TableError(Exception):
    pass


class RangeError(ValueError):
    pass


QUANTITIES = COLUMNS[4:]
CURVES = [name for name in QUANTITIES if name not in JUNCTION]
# currents and conductances move exponentially near the knee, so they are interpolated in their logarithms
LOGARITHMIC = {"id", "gm", "gds", "gmb"}
FLOOR = 1e-30
# interpolators across VDS kept for recent VSB values, a bound on memory in long searches
RECENT = 4000


def read(path):
    """A table file, refused unless it holds a whole grid of finite numbers."""
    path = Path(path)
    try:
        frame = pd.read_csv(path, compression="gzip", low_memory=False)
    except FileNotFoundError:
        raise TableError(f"{path} is missing: run gleansize characterise first") from None
    except (OSError, EOFError, zlib.error, gzip.BadGzipFile, pd.errors.ParserError, UnicodeDecodeError,
            pd.errors.EmptyDataError) as error:
        raise TableError(f"{path}: not a table ({error})") from None
    if list(frame.columns) != COLUMNS:
        raise TableError(f"{path}: columns {list(frame.columns)}, not {COLUMNS}")
    numeric = all(pd.api.types.is_numeric_dtype(frame[name]) for name in COLUMNS)
    if not numeric or not np.all(np.isfinite(frame.to_numpy(dtype=float))):
        raise TableError(f"{path}: holds a value that is not a finite number")
    grid = [np.unique(frame[name]) for name in COLUMNS[:4]]
    if len(frame) != np.prod([len(axis) for axis in grid]):
        raise TableError(f"{path}: the grid has a gap ({len(frame)} rows for "
                         f"{' x '.join(str(len(axis)) for axis in grid)} points)")
    spread = frame.groupby(["vds", "vsb"])[JUNCTION].nunique()
    if np.any(spread.to_numpy() != 1):
        raise TableError(f"{path}: a junction coefficient differs between the L and VGS points of one VDS and VSB")
    return frame, grid


class Table:
    """One device type at one corner, per micrometre of width."""

    def __init__(self, path):
        self.path = Path(path)
        frame, (self.lengths, self.vds, self.vsb, self.vgs) = read(path)
        frame = frame.sort_values(COLUMNS[:4])
        shape = (len(self.lengths), len(self.vds), len(self.vsb), len(self.vgs))
        self.values = {name: frame[name].to_numpy().reshape(shape) for name in QUANTITIES}
        self._interpolators = {}
        self._recent = {}
        self._length_index = {round(float(length), 6): k for k, length in enumerate(self.lengths)}

    def _across_vsb(self, index, name):
        key = (index, name)
        if key not in self._interpolators:
            values = self.values[name][index]
            if name in LOGARITHMIC:
                values = np.log(np.maximum(values, FLOOR))
            self._interpolators[key] = PchipInterpolator(self.vsb, values, axis=1)
        return self._interpolators[key]

    def _across_vds(self, index, name, vsb):
        key = (index, name, vsb)
        found = self._recent.pop(key, None)
        if found is None:
            found = PchipInterpolator(self.vds, self._across_vsb(index, name)(vsb), axis=0)
            if len(self._recent) >= RECENT:
                self._recent.pop(next(iter(self._recent)))
        self._recent[key] = found
        return found

    def curve(self, length, vds, vsb, names=CURVES):
        """Every quantity over VGS at one L, interpolated in VDS and VSB."""
        index = self._length_index.get(round(float(length), 6))
        if index is None:
            raise RangeError(f"{self.path}: L {length} um is not one of the table's {list(self.lengths)}")
        for name, value, axis in (("VDS", vds, self.vds), ("VSB", vsb, self.vsb)):
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise RangeError(f"{self.path}: {name} {value} V is outside {axis[0]} to {axis[-1]} V")
        # the curve lies on the table's own VGS points, so only VDS and VSB are interpolated
        curve = {"vgs": self.vgs}
        for name in names:
            curve[name] = self._across_vds(index, name, float(vsb))(vds)
            if name in LOGARITHMIC:
                curve[name] = np.exp(curve[name])
        return curve

    def current_curve(self, length, vds, vsb):
        """ID per um of W over the table's VGS points at one L, interpolated in VDS and VSB."""
        curve = self.curve(length, vds, vsb, names=("id",))
        return curve["vgs"], curve["id"]


def load(device, corner, root="."):
    return Table(table_path(corner, device, root))


def _facts(curve, length, vgs):
    def at(values):
        return float(np.interp(vgs, curve["vgs"], values))
    # the current is exponential in VGS below threshold, so it is interpolated in its logarithm, and the
    # ratios are interpolated as ratios, so that a density and a gm/ID look-up invert each other
    current = float(np.exp(at(np.log(np.maximum(curve["id"], FLOOR)))))
    gm_id = at(curve["gm"] / curve["id"])
    gm_gds = at(curve["gm"] / curve["gds"])
    cgg, cgs, cgd = at(curve["cgg"]), at(curve["cgs"]), at(curve["cgd"])
    return {"vgs": vgs, "density": current * length, "gm_id": gm_id, "gm_gds": gm_gds,
            "gmb_gm": at(curve["gmb"] / curve["gm"]), "gm": gm_id * current, "gds": gm_id * current / gm_gds,
            "cgg": cgg, "cgs": cgs, "cgd": cgd, "cgb": max(cgg - cgs - cgd, 0.0), "cdb": at(curve["cdb"]),
            "csb": at(curve["csb"]), "vth": at(curve["vth"]), "vdsat": at(curve["vdsat"])}


def _usable(curve):
    """The part of the sweep from the peak of gm/ID up, where gm/ID falls and the density rises with VGS."""
    current = curve["id"]
    gm_id = curve["gm"] / np.where(current > 0, current, np.nan)
    start = int(np.nanargmax(gm_id))
    end = start
    while end + 1 < len(gm_id) and gm_id[end + 1] < gm_id[end] and current[end + 1] > current[end]:
        end += 1
    return slice(start, end + 1), gm_id


def at_gm_id(table, length, vds, vsb, gm_id):
    """Density (A per square), VGS, gm/gds, gmb/gm, and gm, gds and capacitances per um of W at a requested gm/ID."""
    curve = table.curve(length, vds, vsb)
    usable, ratio = _usable(curve)
    low, high = ratio[usable][-1], ratio[usable][0]
    if not low <= gm_id <= high:
        raise RangeError(f"{table.path}: gm/ID {gm_id} S/A at L {length} um is outside the table's "
                         f"{low:.3f} to {high:.3f} S/A")
    vgs = float(np.interp(gm_id, ratio[usable][::-1], curve["vgs"][usable][::-1]))
    return _facts(curve, length, vgs)


def at_density(table, length, vds, vsb, density):
    """The same facts at a requested density (A per square)."""
    curve = table.curve(length, vds, vsb)
    usable, _ = _usable(curve)
    densities = curve["id"][usable] * length
    if not densities[0] <= density <= densities[-1]:
        raise RangeError(f"{table.path}: density {density:.4g} A per square at L {length} um is outside the "
                         f"table's {densities[0]:.4g} to {densities[-1]:.4g}")
    vgs = float(np.interp(np.log(density), np.log(densities), curve["vgs"][usable]))
    return _facts(curve, length, vgs)


def at_vgs(table, length, vds, vsb, vgs):
    """The same facts at a requested |VGS| anywhere in the sweep, also below the peak of gm/ID."""
    curve = table.curve(length, vds, vsb)
    low, high = curve["vgs"][0], curve["vgs"][-1]
    if not low - 1e-9 <= vgs <= high + 1e-9:
        raise RangeError(f"{table.path}: VGS {vgs} V at L {length} um is outside the table's {low:g} to {high:g} V")
    return _facts(curve, length, vgs)


def junction(table, vds, vsb):
    """Junction capacitance per um2 of diffusion and per um of sidewall at the drain's and the source's bias."""
    # the coefficients repeat over L and VGS, so the first L and VGS point serves
    curve = table.curve(table.lengths[0], vds, vsb, JUNCTION)
    return {name: float(curve[name][0]) for name in JUNCTION}
