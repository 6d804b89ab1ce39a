import math

import numpy as np

from .. import dc_solver, small_signal
from ..device_arrays import Model
from . import beta_bias_model
from .beta_bias_model import REFERENCE_RANGE, references


class SizingError(Exception):
    pass


# nets that carry the signal; every other net is a bias line or a rail, and AC ground
SIGNAL = ["ptail", "ntail", "nmir", "pmir", "fl1", "fl2", "fu1", "fu2", "mirror", "float", "gp", "gn", "OUT"]
INTERNAL = [net for net in SIGNAL if net != "OUT"]
# the input port of each loop, the other input being AC ground: the follower's feedback wire broken at INN, or
# the open loop driven at INP with INN held, as the ac bench measured it before it closed the follower
INPUT = {"follower": "INN", "open": "INP"}
FOLDING = {"fu1": "MPC1", "fu2": "MPC2", "fl1": "MNC1", "fl2": "MNC2"}
FREQUENCIES = np.logspace(-1, 9, 401)
BIAS = "XBIAS"
# beta_bias's start-up branch, which draws under 0.1 uA while the reference runs and whose 20 um devices lie
# past the tables' L; the DC point leaves it at rest and the supply current leaves it out
STARTUP = {f"{BIAS}.{name}" for name in beta_bias_model.STARTUP}
# nets that the DC point does not solve: the rails, the inputs and OUT, which the bench's feedback holds at
# Vcm, and beta_bias, whose running point is solved on its own
RAILS = ("VDD", "VSS", "PD", "pdb", "INP", "INN", "OUT")
# first guesses of the solved nets, in V from their rail
START = {"pb": ("VDD", -0.4), "nb": ("VSS", 0.4), "pcas": ("VDD", -0.6), "pcasdiode": ("VDD", -0.5),
         "ncas": ("VSS", 0.6), "ncasdiode": ("VSS", 0.5), "vcp": ("VDD", -0.6), "vcn": ("VSS", 0.6),
         "preplica": ("VDD", -0.4), "nreplica": ("VSS", 0.4), "prefdiode": ("VDD", -0.4), "vrefp": ("VDD", -0.6),
         "nrefdiode": ("VSS", 0.4), "vrefn": ("VSS", 0.6), "pmir": ("VDD", -0.4), "nmir": ("VSS", 0.4),
         "fl1": ("VSS", 0.2), "fl2": ("VSS", 0.2), "fu1": ("VDD", -0.2), "fu2": ("VDD", -0.2),
         "mirror": ("VDD", -0.3), "float": ("VDD", -0.3), "gp": ("VDD", -0.4), "gn": ("VSS", 0.4)}
# the largest step of the input difference, a fraction of the thermal voltage, over which the pairs' currents
# move by about a third
DIFFERENCE_STEP = 0.01
RAIL_MARGIN = 0.3
DIFFERENCE_SPAN = 0.5
CONDUCTANCES = ("gm", "gmb", "gds")
CAPACITANCES = (("g", "s", "cgs"), ("g", "d", "cgd"), ("g", "b", "cgb"), ("d", "b", "cdb"), ("s", "b", "csb"))


def circuit(devices, resistors):
    """The amplifier's DC equations: the current balance at every net but the rails, the inputs, OUT and
    beta_bias, and at OUT, which the input difference balances as the bench's feedback does."""
    nets = {net for device in devices for net in device["nets"].values()}
    solved = sorted(net for net in nets if net not in RAILS and not net.startswith(f"{BIAS}."))
    return dc_solver.Circuit(devices, resistors, solved, extra=["difference"],
                             coupled={"INP": {"difference": 0.5}, "INN": {"difference": -0.5}}, balanced=["OUT"],
                             extra_step=DIFFERENCE_STEP)


def solve(stack, devices, resistors, cases, start=None, cache=None):
    """The DC point of every case: design index, corner's table positions, VDD, Vcm and resistances.

    cases is a dict of arrays: "design", "tables" (position of the NMOS and the PMOS table), "vdd", "vcm",
    "reference" (beta_bias's resistor) and "drop" (the drop resistors). start may hold first unknowns for
    each case (a row of NaN for none), and cache keeps beta_bias's running points between calls. Returns the
    circuit, the net voltages, every device's current and each case's fault, or None.
    """
    design, vdd, vcm = cases["design"], cases["vdd"], cases["vcm"]
    count = len(vdd)
    table = cases["tables"][:, devices.kind]
    bias, unbiased = references(stack, devices, table, design, vdd, cases["reference"], {} if cache is None else cache,
                                f"{BIAS}.")
    equations = circuit(devices.list, resistors)
    fixed = _fixed(equations, vdd, vcm, bias)
    first = np.zeros((count, len(equations.unknowns)))
    for k, net in enumerate(equations.solved):
        origin, offset = START.get(net, ("VDD", -0.5))
        first[:, k] = (vdd if origin == "VDD" else 0.0) + offset
    # the tails a threshold away from the inputs
    for net, offset in (("ptail", 0.4), ("ntail", -0.4)):
        first[:, equations.solved.index(net)] = np.clip(vcm + offset, 0.0, vdd)
    if start is not None:
        # a case whose near design had no DC point begins from the first guesses
        start = np.where(np.all(np.isfinite(start), axis=1)[:, None], start, first)
    else:
        start = first
    conductances = 1.0 / cases["drop"][:, None] * np.ones((1, len(resistors)))
    model = Model(stack, table, devices.length[design], devices.width[design])
    # every solved net within a diode drop of its rails, and the input difference within the span that turns
    # a pair fully
    margin = np.array([RAIL_MARGIN] * len(equations.solved) + [DIFFERENCE_SPAN])
    low = np.concatenate([np.zeros((count, len(equations.solved))), np.zeros((count, 1))], axis=1) - margin
    high = np.concatenate([np.repeat(vdd[:, None], len(equations.solved), axis=1), np.zeros((count, 1))],
                          axis=1) + margin
    unknowns, current, voltages, settled = equations.solve(model, fixed, start, conductances, (low, high))
    faults = [None] * count
    vgs, vds, vsb = equations.terminals(voltages)
    conducting = np.abs(current) > dc_solver.OFF_CURRENT
    off_grid = conducting & ((vds > stack.vds.points[-1] + 1e-9) | (vds < -1e-9)
                             | (vsb < stack.vsb.points[0] - 1e-9) | (vsb > stack.vsb.points[-1] + 1e-9))
    off_grid[:, [devices.index[name] for name in STARTUP if name in devices.index]] = False
    for c in range(count):
        if unbiased[c]:
            faults[c] = (f"beta_bias has no running point between {REFERENCE_RANGE[0] * 1e6:g} and "
                         f"{REFERENCE_RANGE[1] * 1e6:g} uA")
        elif not settled[c]:
            faults[c] = f"the DC point did not settle in {dc_solver.ITERATIONS} Newton steps"
        elif off_grid[c].any():
            k = int(np.flatnonzero(off_grid[c])[0])
            faults[c] = (f"{devices.names[k]} carries {current[c, k] * 1e6:.3g} uA at |VDS| {vds[c, k]:.3f} V and VSB "
                         f"{vsb[c, k]:.3f} V, outside the tables")
    return {"circuit": equations, "voltages": voltages, "current": current, "unknowns": unknowns,
            "terminals": (vgs, vds, vsb), "faults": faults, "table": table}


def _fixed(equations, vdd, vcm, bias):
    """Every fixed net's voltage in each case: the rails, the inputs and OUT at Vcm, and beta_bias."""
    fixed = np.zeros((len(vdd), len(equations.nets)))
    rail = {"VDD": vdd, "VSS": 0.0, "PD": 0.0, "pdb": vdd, "INP": vcm, "INN": vcm, "OUT": vcm}
    for net, k in equations.index.items():
        if net in rail:
            fixed[:, k] = rail[net]
        elif net in bias:
            fixed[:, k] = bias[net]
        elif net.startswith(f"{BIAS}."):
            # the start-up branch at rest: its gate line low, its pull-up stack and power-down line at VDD
            fixed[:, k] = 0.0 if net == f"{BIAS}.st" else vdd
    return fixed


def bias_point(stack, devices, positions, vdd, resistance, cache):
    """The currents of beta_bias and of the bias diodes MPB and MNB that its outputs feed, at one corner."""
    table = np.array([positions])[:, devices.kind]
    vdd = np.array([float(vdd)])
    bias, unbiased = references(stack, devices, table, np.array([0]), vdd, np.array([float(resistance)]), cache,
                                f"{BIAS}.")
    if unbiased[0]:
        raise SizingError(f"beta_bias has no running point between {REFERENCE_RANGE[0] * 1e6:g} and "
                          f"{REFERENCE_RANGE[1] * 1e6:g} uA")
    equations = dc_solver.Circuit(devices.list, [], ["pb", "nb"])
    fixed = _fixed(equations, vdd, np.zeros(1), bias)
    start = np.array([[vdd[0] - 0.4, 0.4]])
    bounds = (np.full((1, 2), -RAIL_MARGIN), np.full((1, 2), vdd[0] + RAIL_MARGIN))
    model = Model(stack, table, devices.length[[0]], devices.width[[0]])
    _, current, _, settled = equations.solve(model, fixed, start, np.zeros((1, 0)), bounds)
    if not settled[0]:
        raise SizingError(f"the bias lines did not settle in {dc_solver.ITERATIONS} Newton steps")
    return {name: float(abs(current[0, k])) for k, name in enumerate(devices.names)}


class Network:
    """The small-signal network of every case as stamp patterns: each device's gm, gmb, gds and capacitances
    stamped with a value of one by small_signal.Network, then scaled by every case's facts at once.

    Its ports are the loop's input and OUT. In the follower's loop INP is AC ground and the feedback wire is
    broken between INN and OUT, so that the gates of INN's devices load OUT as in the follower, and the loop
    gain is the one of Tian's double injection there. The open loop is driven at INP with INN at AC ground.
    """

    def __init__(self, devices, loop="follower"):
        if loop not in INPUT:
            raise small_signal.NetworkError(f"no loop named {loop}: {', '.join(INPUT)}")
        self.kind = loop
        self.ports = [INPUT[loop], "OUT"]
        self.nodes = INTERNAL + self.ports
        self.index = {net: k for k, net in enumerate(self.nodes)}
        self.names = [device["name"] for device in devices.list
                      if (set(SIGNAL) | set(INPUT.values())) & set(device["nets"].values())]
        self.rows = [devices.index[name] for name in self.names]
        nets = [devices.list[k]["nets"] for k in self.rows]

        def stamped(stamp):
            network = small_signal.Network(INTERNAL, self.ports)
            stamp(network)
            return network.conductance + network.capacitance

        self.patterns = {
            "gm": np.array([stamped(lambda n, x=x: n.transconductance(x["d"], x["s"], x["g"], x["s"], 1.0))
                            for x in nets]),
            "gmb": np.array([stamped(lambda n, x=x: n.transconductance(x["d"], x["s"], x["b"], x["s"], 1.0))
                             for x in nets]),
            "gds": np.array([stamped(lambda n, x=x: n.admittance(x["d"], x["s"], conductance=1.0)) for x in nets]),
        }
        for first, second, name in CAPACITANCES:
            self.patterns[name] = np.array([stamped(lambda n, x=x: n.admittance(x[first], x[second], capacitance=1.0))
                                            for x in nets])
        self.pair = lambda first, second: stamped(lambda n: n.admittance(first, second, capacitance=1.0))

    def matrices(self, facts, capacitors, load):
        """Conductance and capacitance matrices of every case; capacitors lists (net, net, farads per case)."""
        conductance = sum(np.einsum("cd,dij->cij", facts[name], self.patterns[name]) for name in CONDUCTANCES)
        capacitance = sum(np.einsum("cd,dij->cij", facts[name], self.patterns[name]) for _, _, name in CAPACITANCES)
        for first, second, value in capacitors:
            capacitance = capacitance + np.asarray(value)[:, None, None] * self.pair(first, second)[None]
        capacitance = capacitance + np.asarray(load)[:, None, None] * self.pair("OUT", "VSS")[None]
        return conductance, capacitance

    def loop(self, conductance, capacitance, frequencies=FREQUENCIES):
        """The loop gain at each frequency, cases by frequencies.

        The inner nodes are eliminated into the admittance matrix of the two ports, over each case's poles; a
        case whose loop gain departs from a direct solve at the sweep's ends and middle is solved directly at
        every frequency.
        """
        size = len(INTERNAL)
        found = np.zeros((len(conductance), len(frequencies)), dtype=complex)
        direct = np.ones(len(conductance), dtype=bool)
        with np.errstate(all="ignore"):
            try:
                found = self._gain(small_signal.port_admittance(conductance, capacitance, frequencies, size))
                checks = [0, len(frequencies) // 2, len(frequencies) - 1]
                exact = self._gain(small_signal.solved_port_admittance(conductance, capacitance, frequencies[checks],
                                                                       size))
                error = np.max(np.abs(found[:, checks] / exact - 1), axis=1)
                direct = ~(np.isfinite(error) & (error < 1e-6))
            except np.linalg.LinAlgError:
                pass
        if direct.any():
            found[direct] = self._gain(small_signal.solved_port_admittance(conductance[direct], capacitance[direct],
                                                                           frequencies, size))
        return found

    def _gain(self, admittance):
        if self.kind == "follower":
            return small_signal.broken_loop(admittance)
        # OUT unloaded but for what the network holds, driven from INP
        return -admittance[..., 1, 0] / admittance[..., 1, 1]


def signal_facts(stack, devices, network, point, design, diffusion):
    """Small-signal facts in S and F of every device of the signal path in every case (cases by devices).

    In deep triode, under the tables' least VDS, the channel is a conductance of ID over VDS and gm falls with
    the current; below the tables' VGS the conductances follow the current. With diffusion, each finger's
    drawn drain and source junctions are added to cdb and csb, as a netlist with ad, as, pd and ps has them.
    """
    rows = network.rows
    vgs, vds, vsb = (value[:, rows] for value in point["terminals"])
    table = point["table"][:, rows]
    length = devices.length[design][:, rows]
    width = devices.width[design][:, rows]
    current = point["current"][:, rows]
    found = stack.facts(table, length, vgs, vds, vsb)
    tabled = found["current"] * width
    with np.errstate(divide="ignore", invalid="ignore"):
        follow = np.where(tabled > 0, current / tabled, 0.0)
    triode = vds < stack.vds.points[0]
    below = ~triode & (vgs < stack.vgs[0])
    gm = np.where(triode | below, found["gm"] * follow, found["gm"])
    gds = np.where(triode, current / np.maximum(vds, 1e-6) / width,
                   np.where(below, found["gds"] * follow, found["gds"]))
    facts = {"current": current, "vgs": vgs, "vds": vds, "vsb": vsb, "gm": gm * width, "gds": gds * width,
             "gmb": found["gmb_gm"] * gm * width, "vdsat": found["vdsat"]}
    for name in ("cgg", "cgs", "cgd", "cgb", "cdb", "csb"):
        facts[name] = found[name] * width
    junction = stack.junction(table, vds, vsb)
    areas = devices.diffusion(network.names)[design]
    facts["cdb_diffusion"] = (junction["junction_area_drain"] * areas[..., 0]
                              + junction["junction_perimeter_drain"] * (areas[..., 2] - width))
    facts["csb_diffusion"] = (junction["junction_area_source"] * areas[..., 1]
                              + junction["junction_perimeter_source"] * (areas[..., 3] - width))
    if diffusion:
        facts["cdb"] = facts["cdb"] + facts["cdb_diffusion"]
        facts["csb"] = facts["csb"] + facts["csb_diffusion"]
    return facts


def supply_current(devices, point):
    """The current drawn from VDD in every case: every channel with its source or drain there, but the
    start-up branch's."""
    columns = [k for k, device in enumerate(devices.list) if device["name"] not in STARTUP
               and "VDD" in (device["nets"]["s"], device["nets"]["d"]) and device["nets"]["s"] != device["nets"]["d"]]
    return np.abs(point["current"][:, columns]).sum(axis=1)
