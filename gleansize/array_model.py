import numpy as np
from scipy.interpolate import PchipInterpolator

from . import lookup

# the DC point is solved for many cases at once, so every look-up here takes arrays of queries; the
# interpolation is the scalar look-up's: monotone cubic across VSB, then across VDS, and linear in VGS
LOGARITHMIC = lookup.LOGARITHMIC
FLOOR = lookup.FLOOR
MONOTONE = "monotone"


def _edge(h0, h1, m0, m1):
    """The one-sided three-point derivative at the end of a monotone cubic, as scipy's PchipInterpolator takes it."""
    with np.errstate(divide="ignore", invalid="ignore"):
        d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    d = np.where(np.sign(d) != np.sign(m0), 0.0, d)
    return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3 * np.abs(m0)), 3 * m0, d)


def _inner(h0, h1, m0, m1):
    """The weighted harmonic mean of the slopes at an inner node, or zero where they differ in sign."""
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    with np.errstate(divide="ignore", invalid="ignore"):
        d = (w1 + w2) / (w1 / m0 + w2 / m1)
    return np.where((np.sign(m0) != np.sign(m1)) | (m0 == 0) | (m1 == 0), 0.0, d)


def _pchip(y, h, first, last, t):
    """A monotone cubic on the interval of a query from the four nodes around it.

    y holds the values at nodes k-1, k, k+1, k+2 on its last axis, h the spacings (k-1 to k, k to k+1,
    k+1 to k+2), first and last mark an interval at an end of the axis, t the fraction into the interval.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        m = np.diff(y, axis=-1) / h
    m = np.where(np.isfinite(m), m, 0.0)
    h0, h1, h2 = h[..., 0], h[..., 1], h[..., 2]
    m0, m1, m2 = m[..., 0], m[..., 1], m[..., 2]
    left = np.where(first, _edge(h1, h2, m1, m2), _inner(h0, h1, m0, m1))
    right = np.where(last, _edge(h1, h0, m1, m0), _inner(h1, h2, m1, m2))
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * y[..., 1] + (t3 - 2 * t2 + t) * h1 * left
            + (-2 * t3 + 3 * t2) * y[..., 2] + (t3 - t2) * h1 * right)


class Axis:
    def __init__(self, points):
        self.points = np.asarray(points, dtype=float)
        self.size = len(self.points)

    def locate(self, value):
        """Interval index, the four node indices around it, their spacings, the end marks and the fraction."""
        points = self.points
        k = np.clip(np.searchsorted(points, value, side="right") - 1, 0, self.size - 2)
        nodes = np.clip(k[..., None] + np.arange(-1, 3), 0, self.size - 1)
        spacing = np.diff(points[nodes], axis=-1)
        t = (value - points[k]) / (points[k + 1] - points[k])
        return k, nodes, spacing, k == 0, k + 1 == self.size - 1, t


class Stack:
    """Every loaded table of one run, stacked so that one call looks up devices of any corner, type and L.

    A query names its table by its position in tables, its L by its index in the tables' L axis, and gives
    |VGS|, |VDS| and VSB. VDS and VSB are held to the grid for the look-up; the caller flags a conducting
    device that lies outside it.
    """

    def __init__(self, tables):
        self.tables = list(tables)
        first = self.tables[0]
        for table in self.tables[1:]:
            for name in ("lengths", "vds", "vsb", "vgs"):
                if not np.array_equal(getattr(table, name), getattr(first, name)):
                    raise lookup.TableError(f"{table.path}: its {name} axis differs from that of {first.path}")
        self.lengths = first.lengths
        self.vds, self.vsb = Axis(first.vds), Axis(first.vsb)
        self.vgs = np.asarray(first.vgs, dtype=float)
        self.vgs_step = float(self.vgs[1] - self.vgs[0])
        self._stacked = {}

    def prepare(self):
        """Every stacked quantity that a prediction reads, made at once, so that the first call costs no more
        than the later ones."""
        self.sloped(MONOTONE)
        for name in list(lookup.CURVES) + list(lookup.JUNCTION):
            self.stacked(name)
        return self

    def length_index(self, length):
        index = np.flatnonzero(np.isclose(self.lengths, length, atol=1e-6))
        if len(index) != 1:
            raise lookup.RangeError(f"L {length:g} um is not one of the tables' "
                                    f"{', '.join(f'{value:g}' for value in self.lengths)} um")
        return int(index[0])

    def stacked(self, name):
        """One quantity of every table as [table, L, VDS, VSB, VGS], logarithmic where the look-up is; the
        current of the DC point ("monotone") rises with VGS at every grid point."""
        if name not in self._stacked:
            source = "id" if name == MONOTONE else name
            values = np.stack([table.values[source] for table in self.tables])
            if source in LOGARITHMIC:
                values = np.log(np.maximum(values, FLOOR))
            if name == MONOTONE:
                values = np.maximum.accumulate(values, axis=-1)
            self._stacked[name] = np.ascontiguousarray(values)
        return self._stacked[name]

    def sloped(self, name):
        """A quantity and its monotone-cubic derivatives across VSB at the grid points, for the look-ups that
        the DC point repeats."""
        key = (name, "slope")
        if key not in self._stacked:
            values = self.stacked(name)
            derivative = PchipInterpolator(self.vsb.points, values, axis=3).derivative()(self.vsb.points)
            self._stacked[key] = np.ascontiguousarray(derivative)
        return self.stacked(name), self._stacked[key]

    def _place(self, table, length, vgs, vds, vsb, fixed_vgs=None):
        vds = np.clip(vds, self.vds.points[0], self.vds.points[-1])
        vsb = np.clip(vsb, self.vsb.points[0], self.vsb.points[-1])
        if fixed_vgs is None:
            j = np.clip(np.floor((vgs - self.vgs[0]) / self.vgs_step).astype(int), 0, len(self.vgs) - 2)
            fraction = (vgs - self.vgs[j]) / self.vgs_step
        else:
            j = np.full(np.shape(vds), fixed_vgs, dtype=int)
            fraction = np.zeros(np.shape(vds))
        return vds, vsb, j, fraction

    def nodes(self, name, table, length, vgs, vds, vsb, fixed_vgs=None):
        """The quantity at the two VGS nodes around each query, interpolated in VDS and VSB, in the look-up's
        domain (the logarithm for currents and conductances), and the fraction of VGS between them."""
        vds, vsb, j, fraction = self._place(table, length, vgs, vds, vsb, fixed_vgs)
        values = self.stacked(name)
        _, size_l, size_d, size_b, size_g = values.shape
        _, d_nodes, d_h, d_first, d_last, d_t = self.vds.locate(vds)
        _, b_nodes, b_h, b_first, b_last, b_t = self.vsb.locate(vsb)
        base = (np.asarray(table) * size_l + np.asarray(length)) * size_d
        index = (((base[..., None, None, None] + d_nodes[..., :, None, None]) * size_b
                  + b_nodes[..., None, :, None]) * size_g + j[..., None, None, None] + np.arange(2))
        gathered = values.reshape(-1)[index]
        # across VSB at each of the four VDS nodes and both VGS nodes, then across VDS
        gathered = np.moveaxis(gathered, -1, -3)
        across_vsb = _pchip(gathered, b_h[..., None, None, :], b_first[..., None, None], b_last[..., None, None],
                            b_t[..., None, None])
        found = _pchip(across_vsb, d_h[..., None, :], d_first[..., None], d_last[..., None], d_t[..., None])
        return found, fraction

    def log_current(self, table, length, vgs, vds, vsb):
        """log of ID per um of W at the queries, below the first VGS point on the slope of the first step, and
        at VDS and VSB held to the grid."""
        vds, vsb, j, fraction = self._place(table, length, vgs, vds, vsb)
        values, slopes = self.sloped(MONOTONE)
        _, size_l, size_d, size_b, size_g = values.shape
        _, d_nodes, d_h, d_first, d_last, d_t = self.vds.locate(vds)
        b = np.clip(np.searchsorted(self.vsb.points, vsb, side="right") - 1, 0, self.vsb.size - 2)
        spacing = self.vsb.points[b + 1] - self.vsb.points[b]
        t = (vsb - self.vsb.points[b]) / spacing
        base = (np.asarray(table) * size_l + np.asarray(length)) * size_d
        index = (((base[..., None, None, None] + d_nodes[..., :, None, None]) * size_b
                  + b[..., None, None, None] + np.arange(2)[:, None]) * size_g + j[..., None, None, None]
                 + np.arange(2))
        y, d = values.reshape(-1)[index], slopes.reshape(-1)[index]
        # across VSB by the stored derivatives, then across VDS
        t, h = t[..., None, None], spacing[..., None, None]
        t2, t3 = t * t, t * t * t
        across_vsb = ((2 * t3 - 3 * t2 + 1) * y[..., 0, :] + (t3 - 2 * t2 + t) * h * d[..., 0, :]
                      + (-2 * t3 + 3 * t2) * y[..., 1, :] + (t3 - t2) * h * d[..., 1, :])
        found = _pchip(np.moveaxis(across_vsb, -1, -2), d_h[..., None, :], d_first[..., None], d_last[..., None],
                       d_t[..., None])
        return found[..., 0] + fraction * (found[..., 1] - found[..., 0])

    def current(self, table, length, width, vgs, vds, vsb):
        """Drain current (A, signed with VDS) of devices of the given width at |VGS|, |VDS| and VSB.

        Under the table's least VDS the current falls in proportion to VDS, as in deep triode. Under zero VDS
        the drain and the source change roles, so the device conducts backwards at its gate-to-drain voltage.
        """
        least = self.vds.points[0]
        backwards = vds < 0
        magnitude = np.abs(vds)
        gate = np.where(backwards, vgs - vds, vgs)
        body = np.where(backwards, vsb + vds, vsb)
        found = np.exp(self.log_current(table, length, gate, np.maximum(magnitude, least), body)) * width
        found = np.where(magnitude < least, found * magnitude / least, found)
        return np.where(backwards, -found, found)

    def facts(self, table, length, vgs, vds, vsb):
        """Per um of W: current, gm, gds, gmb/gm, capacitances, vth and vdsat at the queries, from the tables'
        own VGS points as the scalar look-up forms them, with VGS, VDS and VSB held to the grid."""
        vgs = np.clip(vgs, self.vgs[0], self.vgs[-1])
        found = {}
        for name in lookup.CURVES:
            value, fraction = self.nodes(name, table, length, vgs, vds, vsb)
            found[name] = np.exp(value) if name in LOGARITHMIC else value

        def at(values):
            return values[..., 0] + fraction * (values[..., 1] - values[..., 0])
        log_id = np.log(np.maximum(found["id"], FLOOR))
        current = np.exp(at(log_id))
        gm_id = at(found["gm"] / found["id"])
        gm_gds = at(found["gm"] / found["gds"])
        cgg, cgs, cgd = at(found["cgg"]), at(found["cgs"]), at(found["cgd"])
        return {"current": current, "gm": gm_id * current, "gds": gm_id * current / gm_gds,
                "gmb_gm": at(found["gmb"] / found["gm"]), "cgg": cgg, "cgs": cgs, "cgd": cgd,
                "cgb": np.maximum(cgg - cgs - cgd, 0.0), "cdb": at(found["cdb"]), "csb": at(found["csb"]),
                "vth": at(found["vth"]), "vdsat": at(found["vdsat"])}

    def junction(self, table, vds, vsb):
        """Junction coefficients at the drain's and the source's bias, per um2 and per um of sidewall."""
        zero = np.zeros(np.shape(vds), dtype=int)
        found = {}
        for name in lookup.JUNCTION:
            value, _ = self.nodes(name, table, zero, None, vds, vsb, fixed_vgs=0)
            found[name] = value[..., 0]
        return found
