import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import characterise
from .characterise import COLUMNS, JUNCTION


TableError = characterise.TableError


class RangeError(ValueError):
    pass


QUANTITIES = COLUMNS[4:]
CURVES = [name for name in QUANTITIES if name not in JUNCTION]
# currents and conductances move exponentially near the knee, so they are interpolated in their logarithms
LOGARITHMIC = {"id", "gm", "gds", "gmb"}
FLOOR = 1e-30
# interpolators across VDS kept for recent VSB values, a bound on memory in long searches
RECENT = 4000


class Table:
    """One device type at one corner, per micrometre of width."""

    def __init__(self, path, grid, values):
        self.path = Path(path)
        self.lengths, self.vds, self.vsb, self.vgs = (np.asarray(axis, dtype=float) for axis in grid)
        self.values = values
        self._interpolators = {}
        self._recent = {}
        self._length_index = {round(float(length), 6): k for k, length in enumerate(self.lengths)}

    @classmethod
    def from_csv(cls, path):
        """A table of record, refused unless it holds a whole grid of finite numbers."""
        grid, values = characterise.read_table(path)
        return cls(path, grid, values)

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
    """The binary copy of a table, refused by name when it is missing, unreadable, or made from another table
    of record, characterisation deck, model library or grid than the present ones."""
    csv = characterise.table_path(corner, device, root)
    path = characterise.binary_path(corner, device, root)
    if not csv.is_file():
        raise TableError(f"{csv} is missing: run gleansize characterise first")
    if not path.is_file():
        raise TableError(f"{path} is missing: run gleansize characterise first")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zlib.error, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a binary table ({error})") from None
    missing = [name for name in characterise.BINARY_FIELDS if name not in arrays]
    if missing:
        raise TableError(f"{path}: not a binary table, it lacks {missing}")
    grid = characterise.grid_axes()
    for name, axis in zip(characterise.AXES, grid):
        if arrays[name].shape != axis.shape or not np.allclose(arrays[name], axis, rtol=0, atol=1e-9):
            raise TableError(f"{path}: its {name} axis does not match the characterisation's grid; run gleansize "
                             "characterise again")
    shape = tuple(len(axis) for axis in grid)
    for name in QUANTITIES:
        if arrays[name].shape != shape or not np.all(np.isfinite(arrays[name])):
            raise TableError(f"{path}: {name} is not a whole grid of finite numbers")
    expected = characterise.digests(device, corner, root, csv)
    for name, value in expected.items():
        if str(arrays[f"digest_{name}"]) != value:
            raise TableError(f"{path}: the digest of the {characterise.DIGESTS[name]} does not match; run gleansize "
                             "characterise again")
    return Table(path, grid, {name: arrays[name] for name in QUANTITIES})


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
