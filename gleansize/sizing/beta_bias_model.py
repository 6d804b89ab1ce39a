import math

import numpy as np

from .. import dc_solver
from ..device_arrays import Model

# the branch currents that the search for the running point spans, and its tolerances in V and in the log of the
# current
REFERENCE_RANGE = (0.02e-6, 10e-6)
VOLTAGE_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-9
# the op bench holds ISNK and ISRC at this voltage
HELD = 0.75
# the pull-up stack of the start-up sense branch, whose 20 um devices lie past the tables' L; the running point
# does not depend on it, and the predicted current from VDD leaves it out
PULL_UP = ("MPEN", "MPU1", "MPU2", "MPU3")
STARTUP = PULL_UP + ("MNS", "MNSENSE")


def reference(stack, devices, table, design, vdd, resistance, prefix=""):
    """beta_bias's running point in every case: the branch current I over R, the PMOS diode MP1 and MN2, with
    MN1 fed by MP2 at the drain voltage that it sets; the loop runs where both sides of MN1 agree.

    table gives each case's table position of each device, design the design of each case, and prefix the
    instance name of beta_bias in devices. Returns the nets ng, pg and nr, and a mark of the cases whose loop
    has no running point in the searched range.
    """
    def part(name):
        k = devices.index[f"{prefix}{name}"]
        return table[:, k], devices.length[design, k], devices.width[design, k]

    mn1, mn2, mp1, mp2 = part("MN1"), part("MN2"), part("MP1"), part("MP2")
    cases = len(vdd)
    zero = np.zeros(cases)

    def log_current(device, vgs, vds, vsb):
        least = stack.vds.points[0]
        return stack.log_current(device[0], device[1], vgs, np.maximum(vds, least), vsb) + np.log(device[2])

    def diode(device, current):
        target = np.log(current)
        root, _ = dc_solver.roots(lambda x: log_current(device, x, x, zero) - target, zero, np.full(cases, 1.5),
                                  VOLTAGE_TOLERANCE)
        return np.where(log_current(device, zero, zero, zero) >= target, 0.0, root)

    def gate(device, current, vds, vsb):
        target = np.log(current)
        root, _ = dc_solver.roots(lambda x: log_current(device, x, vds, vsb) - target, np.full(cases, -1.0),
                                  np.full(cases, 1.5), VOLTAGE_TOLERANCE)
        return root

    def nets(logarithm):
        current = np.exp(logarithm)
        pg = vdd - diode(mp1, current)
        nr = current * resistance
        ng = nr + gate(mn2, current, pg - nr, nr)
        return ng, pg, nr

    def excess(logarithm):
        ng, pg, _ = nets(logarithm)
        return np.exp(log_current(mn1, ng, ng, zero)) - np.exp(log_current(mp2, vdd - pg, vdd - ng, zero))

    # the loop also rests at zero current; the running point is the crossing that the start-up reaches
    logarithm, outside = dc_solver.roots(excess, np.full(cases, math.log(REFERENCE_RANGE[0])),
                                         np.full(cases, math.log(REFERENCE_RANGE[1])), CURRENT_TOLERANCE)
    ng, pg, nr = nets(logarithm)
    return {f"{prefix}ng": ng, f"{prefix}pg": pg, f"{prefix}nr": nr}, outside


def references(stack, devices, table, design, vdd, resistance, cache, prefix=""):
    """reference() for the distinct biases of a call only, each kept in cache for later calls."""
    columns = [devices.index[f"{prefix}{name}"] for name in ("MN1", "MN2", "MP1", "MP2")]
    keys = [tuple(table[c, columns]) + tuple(devices.length[design[c], columns])
            + tuple(devices.width[design[c], columns]) + (float(vdd[c]), float(resistance[c]), prefix)
            for c in range(len(vdd))]
    missing = sorted({key for key in keys if key not in cache})
    if missing:
        rows = [keys.index(key) for key in missing]
        found, outside = reference(stack, devices, table[rows], design[rows], vdd[rows], resistance[rows], prefix)
        for m, key in enumerate(missing):
            cache[key] = ({net: float(value[m]) for net, value in found.items()}, bool(outside[m]))
    nets = {net: np.array([cache[key][0][net] for key in keys]) for net in cache[keys[0]][0]}
    return nets, np.array([cache[key][1] for key in keys])


def op(stack, devices, table, design, vdd, resistance, cache):
    """The op bench's figures in every case, with ISNK and ISRC held at 0.75 V: ISNK (A), the current from
    VDD of the core's three PMOS branches (A), and a mark of the cases without a running point."""
    nets, outside = references(stack, devices, table, design, vdd, resistance, cache)
    held = np.full(len(vdd), HELD)
    zero = np.zeros(len(vdd))

    def current(name, vgs, vds):
        k = devices.index[name]
        return stack.current(table[:, k], devices.length[design, k], devices.width[design, k], vgs, vds, zero)
    ng, pg = nets["ng"], nets["pg"]
    isnk = current("MN3", ng, held)
    supply = (current("MP1", vdd - pg, vdd - pg) + current("MP2", vdd - pg, vdd - ng)
              + current("MP3", vdd - pg, vdd - held))
    return isnk, supply, outside


def stuck(stack, flat, devices_of, positions, vdd, resistance):
    """The current from VDD of the op bench in every case with the start-up device's gate held at VDD, as the
    startup_stuck fault holds it, and whether each case settled.

    flat is beta_bias's device list; devices_of builds the arrays of a device list; positions gives each case's
    NMOS and PMOS table. The pull-up stack of the sense branch is left out.
    """
    held_on = [{**device, "nets": {**device["nets"], "g": "VDD"}} if device["name"] == "MNS" else device
               for device in flat if device["name"] not in PULL_UP]
    devices = devices_of(held_on)
    resistors = [{"name": "R1", "nets": {"p": "nr", "n": "VSS"}}]
    circuit = dc_solver.Circuit(devices.list, resistors, ["ng", "pg", "nr"])
    cases = len(vdd)
    table = np.asarray(positions)[:, devices.kind]
    fixed = np.zeros((cases, len(circuit.nets)))
    for net, k in circuit.index.items():
        fixed[:, k] = {"VDD": vdd, "pdb": vdd, "ISNK": HELD, "ISRC": HELD}.get(net, 0.0)
    # the start-up device pulls the NMOS gate line up, so the loop starts near the top of its range
    start = np.stack([vdd / 2, vdd / 3, np.full(cases, 0.2)], axis=1)
    bounds = (np.full((cases, 3), -0.3), vdd[:, None] + 0.3 * np.ones((1, 3)))
    model = Model(stack, table, np.repeat(devices.length, cases, axis=0), np.repeat(devices.width, cases, axis=0))
    _, current, _, settled = circuit.solve(model, fixed, start, 1.0 / resistance[:, None], bounds)
    from_vdd = [k for k, device in enumerate(devices.list)
                if "VDD" in (device["nets"]["s"], device["nets"]["d"]) and device["nets"]["s"] != device["nets"]["d"]]
    return np.abs(current[:, from_vdd]).sum(axis=1), settled
