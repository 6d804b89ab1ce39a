import numpy as np

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
TERMINALS = "dgsb"
# a device that carries less than this, about 1 % of a bias unit, may sit outside the tables' VDS and VSB
OFF_CURRENT = 1e-8
# finite steps of the Jacobian, and the conductance from every solved node to ground that keeps it regular
STEP = 1e-6
GMIN = 1e-12
# the largest change of a node voltage in one Newton step, and the step under which a case has settled
LARGEST_STEP = 0.1
SETTLED = 1e-9
ITERATIONS = 200
# steps of a bracketed root search
ROOT_STEPS = 100


class SolveError(Exception):
    pass


class Circuit:
    """A flat netlist of MOS devices and resistors whose DC point is solved for many cases at once.

    Every net is either fixed, with a voltage given for each case, or solved for. The unknowns are the solved
    nets and any extra unknowns; coupled maps a fixed net to the extra unknowns that move it, as
    {net: {extra: coefficient}}. The equations are the current balance at every solved net and at each
    balanced net, so there must be as many balanced nets as extra unknowns.
    """

    def __init__(self, devices, resistors, solved, extra=(), coupled=None, balanced=(), extra_step=LARGEST_STEP):
        self.devices = list(devices)
        self.resistors = list(resistors)
        self.solved = list(solved)
        self.extra = list(extra)
        if len(balanced) != len(self.extra):
            raise SolveError(f"{len(balanced)} balanced nets for {len(self.extra)} extra unknowns")
        nets = {net for device in self.devices for net in device["nets"].values()}
        nets |= {net for resistor in self.resistors for net in (resistor["nets"]["p"], resistor["nets"]["n"])}
        missing = [net for net in self.solved + list(balanced) if net not in nets]
        if missing:
            raise SolveError(f"nets {missing} touch no device")
        self.nets = sorted(nets)
        self.index = {net: k for k, net in enumerate(self.nets)}
        unknowns = self.solved + self.extra
        self.unknowns = unknowns
        # the largest change of each unknown in one step
        self.largest_step = np.array([LARGEST_STEP] * len(self.solved) + [extra_step] * len(self.extra))
        mapping = np.zeros((len(self.nets), len(unknowns)))
        for k, net in enumerate(self.solved):
            mapping[self.index[net], k] = 1.0
        for net, terms in (coupled or {}).items():
            for name, coefficient in terms.items():
                mapping[self.index[net], len(self.solved) + self.extra.index(name)] = coefficient
        self.mapping = mapping
        self.equations = self.solved + list(balanced)
        rows = {net: k for k, net in enumerate(self.equations)}
        self.sign = np.array([1.0 if device["type"] == N else -1.0 for device in self.devices])
        self.terminal = np.array([[self.index[device["nets"][t]] for t in TERMINALS] for device in self.devices])
        # current leaving each balanced net into the drain and the source of each device
        incidence = np.zeros((len(self.equations), len(self.devices)))
        for k, device in enumerate(self.devices):
            for terminal, direction in (("d", 1.0), ("s", -1.0)):
                net = device["nets"][terminal]
                if net in rows:
                    incidence[rows[net], k] += direction
        self.incidence = incidence
        self.resistor_ends = np.array([[self.index[r["nets"]["p"]], self.index[r["nets"]["n"]]]
                                       for r in self.resistors], dtype=int).reshape(-1, 2)
        resistor_incidence = np.zeros((len(self.equations), len(self.resistors)))
        for k, resistor in enumerate(self.resistors):
            for end, direction in (("p", 1.0), ("n", -1.0)):
                if resistor["nets"][end] in rows:
                    resistor_incidence[rows[resistor["nets"][end]], k] += direction
        self.resistor_incidence = resistor_incidence
        self.grounded = np.array([self.index[net] for net in self.solved])

    def voltages(self, fixed, unknowns):
        """Every net's voltage for each case, from the fixed voltages and the unknowns."""
        return fixed + unknowns @ self.mapping.T

    def terminals(self, voltages):
        """|VGS|, |VDS| and VSB of every device in every case."""
        v = voltages[:, self.terminal]
        vd, vg, vs, vb = (v[..., k] for k in range(4))
        return self.sign * (vg - vs), self.sign * (vd - vs), self.sign * (vs - vb)

    def residual(self, currents, voltages, conductances):
        """The current leaving every balanced net, for each case."""
        found = currents @ self.incidence.T
        if len(self.resistors):
            ends = voltages[:, self.resistor_ends]
            found += ((ends[..., 0] - ends[..., 1]) * conductances) @ self.resistor_incidence.T
        found[:, :len(self.solved)] += GMIN * voltages[:, self.grounded]
        return found

    def solve(self, model, fixed, start, conductances, bounds, iterations=ITERATIONS):
        """Newton's method on every case at once.

        model(vgs, vds, vsb) gives each device's current in each case (cases by devices), signed with VDS;
        fixed holds every net's voltage for the fixed nets (cases by nets), start the first unknowns and
        conductances those of the resistors, and bounds the least and the largest value of each unknown in
        each case, to which every step is held. Returns the unknowns, the currents, the net voltages and, for
        each case, whether it settled.
        """
        x = np.array(start, dtype=float)
        cases = len(x)
        settled = np.zeros(cases, dtype=bool)
        steps = STEP * np.eye(3)
        for _ in range(iterations):
            active = ~settled
            if not active.any():
                break
            v = self.voltages(fixed[active], x[active])
            vgs, vds, vsb = self.terminals(v)
            # the current and its three partial derivatives in one look-up
            trial = model.__call__(*(np.stack([value] + [value + steps[k, n] for k in range(3)])
                                     for n, value in enumerate((vgs, vds, vsb))), active=active)
            current = trial[0]
            partial = (trial[1:] - current) / STEP
            # d(sign I) / d(vd, vg, vs, vb), in the order of TERMINALS, where sign I leaves the net at the drain
            by_terminal = np.stack([partial[1], partial[0], -partial[0] - partial[1] + partial[2], -partial[2]],
                                   axis=-1)
            moved = self.mapping[self.terminal]
            inner = np.einsum("cdt,dtk->cdk", by_terminal, moved)
            jacobian = np.einsum("ed,cdk->cek", self.incidence, inner)
            if len(self.resistors):
                ends = self.mapping[self.resistor_ends]
                jacobian += np.einsum("er,cr,rk->cek", self.resistor_incidence, conductances[active],
                                      ends[:, 0] - ends[:, 1])
            jacobian[:, :len(self.solved)] += GMIN * self.mapping[self.grounded][None]
            value = self.residual(self.sign * current, v, conductances[active])
            try:
                step = -np.linalg.solve(jacobian, value[..., None])[..., 0]
            except np.linalg.LinAlgError:
                step = np.stack([_solve_one(j, r) for j, r in zip(jacobian, value)])
            largest = np.max(np.abs(step), axis=1)
            step = np.where(np.isfinite(step), step, 0.0)
            # each unknown's step is held on its own, as a circuit simulator limits each node
            step = np.clip(step, -self.largest_step, self.largest_step)
            x[active] = np.clip(x[active] + step, bounds[0][active], bounds[1][active])
            done = np.flatnonzero(active)[largest < SETTLED]
            settled[done] = True
        v = self.voltages(fixed, x)
        vgs, vds, vsb = self.terminals(v)
        current = model(vgs[None], vds[None], vsb[None], active=np.ones(cases, dtype=bool))[0]
        return x, current, v, settled


def _solve_one(jacobian, value):
    try:
        return -np.linalg.solve(jacobian, value)
    except np.linalg.LinAlgError:
        return np.full(len(value), np.nan)


def roots(function, low, high, tolerance, steps=ROOT_STEPS):
    """The roots of an increasing function of arrays between low and high, by regula falsi with the Illinois
    step; returns the roots and a mark of each element whose bracket holds no root."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    at_low, at_high = function(low), function(high)
    outside = (at_low > 0) | (at_high < 0)
    side = np.zeros(low.shape)
    for _ in range(steps):
        open_ = (high - low >= tolerance) & (at_low != at_high) & ~outside
        if not open_.any():
            break
        with np.errstate(divide="ignore", invalid="ignore"):
            middle = (low * at_high - high * at_low) / (at_high - at_low)
        middle = np.clip(np.where(np.isfinite(middle), middle, (low + high) / 2), low + tolerance / 4,
                         high - tolerance / 4)
        middle = np.where(open_, middle, low)
        value = function(middle)
        below = open_ & (value < 0)
        above = open_ & ~(value < 0)
        at_high = np.where(below & (side == -1), at_high / 2, at_high)
        at_low = np.where(above & (side == 1), at_low / 2, at_low)
        low, at_low = np.where(below, middle, low), np.where(below, value, at_low)
        high, at_high = np.where(above, middle, high), np.where(above, value, at_high)
        side = np.where(below, -1, np.where(above, 1, side))
    root = np.where(high - low < tolerance, (low + high) / 2, np.where(-at_low < at_high, low, high))
    return root, outside
