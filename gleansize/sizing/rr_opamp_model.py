import math

import numpy as np

from .. import small_signal
from ..operating_point import Point, PointError, bisect

class SizingError(Exception):
    pass


# nets that carry the signal; every other net is a bias line or a rail, and AC ground
SIGNAL = ["ptail", "ntail", "nmir", "pmir", "fl1", "fl2", "fu1", "fu2", "mirror", "float", "gp", "gn", "OUT"]
FOLDING = {"fu1": "MPC1", "fu2": "MPC2", "fl1": "MNC1", "fl2": "MNC2"}
FREQUENCIES = np.logspace(-1, 9, 401)
SETTLED = 1e-4
BIAS = "XBIAS"


def reference(point, vdd, resistance):
    """beta_bias's running point: the current of its resistor branch, with ISNK and ISRC from their mirrors.

    The wide device MN2 carries the branch current I over R and the PMOS diode MP1; MP2 feeds the diode MN1
    at the drain voltage that MN1 sets, and the loop runs where both sides of MN1 agree.
    """
    v = point.voltages
    name = {key: f"{BIAS}.{key}" for key in ("MN1", "MN2", "MN3", "MP1", "MP2", "MP3")}
    ng, pg, nr = (f"{BIAS}.{net}" for net in ("ng", "pg", "nr"))

    def excess(logarithm):
        current = math.exp(logarithm)
        v[pg] = point.diode(name["MP1"], current, vdd)
        v[nr] = current * resistance
        v[ng] = v[nr] + point.vgs(name["MN2"], current, v[pg] - v[nr], v[nr])
        return point.current(name["MN1"]) - point.current(name["MP2"])

    # the loop also rests at zero current; the running point is the crossing that the start-up reaches
    bisect(excess, math.log(0.02e-6), math.log(10e-6), "beta_bias running point")
    return math.exp(math.log(point.current(name["MN2"])))


def bias_lines(point, vdd, resistance):
    """beta_bias's running point and the lines pb and nb that its ISNK and ISRC set through their diodes."""
    reference(point, vdd, resistance)
    point.voltages["pb"] = point.diode("MPB", point.current(f"{BIAS}.MN3"), vdd)
    point.voltages["nb"] = point.diode("MNB", point.current(f"{BIAS}.MP3"), 0.0)


def solve(devices, tables, vdd, vcm, resistances, rounds=80, start=None):
    """The DC point of the amplifier and its beta_bias with OUT held at Vcm, as in the ac bench, from the tables.

    resistances holds the bias resistor of beta_bias ("reference") and the drop resistors of the cascode and
    gm-control lines ("drop") at the corner. Each mirror's output current follows from its own VDS, the
    tails share their current between the pair and the gm-control switch, the left summing branch sets
    the gate line of the upper sources, and the class-AB control and the output pair take the right
    branch's current with equal currents in both output devices. The input difference is moved until
    both summing branches carry the same current, as the bench's feedback does. start may hold the node
    voltages of a near design, from which the rounds begin.
    """
    v = {net: 0.0 for device in devices for net in device["nets"].values()}
    v.update({"VDD": vdd, "VSS": 0.0, "PD": 0.0, "INP": vcm, "INN": vcm, "OUT": vcm, "pdb": vdd,
              "pb": vdd - 0.4, "nb": 0.4, "pcas": vdd - 0.6, "ncas": 0.6, "vcp": vdd - 0.6, "vcn": 0.6,
              "ptail": min(vcm + 0.4, vdd), "ntail": max(vcm - 0.4, 0.0), "pmir": vdd, "nmir": 0.0,
              "fl1": 0.2, "fl2": 0.2,
              "fu1": vdd - 0.2, "fu2": vdd - 0.2, "mirror": vdd - 0.3, "float": vdd - 0.3, "gp": vdd - 0.4,
              "gn": 0.4, f"{BIAS}.pdb": vdd})
    # beta_bias's start-up branch rests while the reference runs: its gate line low, its pull-up stack at VDD
    v.update({f"{BIAS}.{net}": vdd for net in ("pu0", "pu1", "pu2")})
    v[f"{BIAS}.st"] = 0.0
    v.update({net: value for net, value in (start or {}).items() if net in v and net not in ("INP", "INN")})
    point = Point(devices, tables, v)
    v = point.voltages
    line_drop = resistances["drop"]
    difference = 0.0
    earlier = None
    for _ in range(rounds):
        before = dict(v)

        # beta_bias and the bias lines
        bias_lines(point, vdd, resistances["reference"])
        for source, diode_name, top, line, sign in (("MNPCB", "MPCB", "pcasdiode", "pcas", -1),
                                                    ("MPNCB", "MNCB", "ncasdiode", "ncas", 1),
                                                    ("MNRPS", "MPRD", "prefdiode", "vrefp", -1),
                                                    ("MPRNS", "MNRD", "nrefdiode", "vrefn", 1)):
            current = point.current(source)
            v[top] = point.diode(diode_name, current, vdd if sign < 0 else 0.0)
            v[line] = v[top] + sign * current * line_drop
        current = point.current("MNRB")
        v["preplica"] = point.diode("MPR1", current, vdd)
        v["vcp"] = point.diode("MPR2", current, v["preplica"], vdd - v["preplica"])
        current = point.current("MPRB")
        v["nreplica"] = point.diode("MNR1", current, 0.0)
        v["vcn"] = point.diode("MNR2", current, v["nreplica"], v["nreplica"])

        # input pairs at the input difference that balances the summing branches
        v["INP"], v["INN"] = vcm + difference / 2, vcm - difference / 2

        # tails, the current switches and their mirrors
        def p_tail(voltage):
            v["ptail"] = voltage
            return (point.current("MPI1") + point.current("MPI2") + point.current("MPSW")
                    - point.current("MPT") - point.current("MPM2"))
        bisect(p_tail, 0.0, vdd, "PMOS tail")

        def n_tail(voltage):
            v["ntail"] = voltage
            return (point.current("MNT") + point.current("MNM2")
                    - point.current("MNI1") - point.current("MNI2") - point.current("MNSW"))
        bisect(n_tail, 0.0, vdd, "NMOS tail")
        v["nmir"] = point.diode("MNM1", point.current("MPSW"), 0.0)
        v["pmir"] = point.diode("MPM1", point.current("MNSW"), vdd)

        # left summing branch: the lower cascode, then the upper source and cascode, whose drain is their gate line
        left = point.current("MNS1") - point.current("MPI1")
        v["fl1"] = v["ncas"] - point.vgs("MNC1", left, v["float"] - v["fl1"], v["fl1"])
        source = left + point.current("MNI1")

        def upper_left(mirror):
            v["mirror"] = mirror
            drop = point.vds("MPS1", source, vdd - mirror)
            if drop is None:
                # MPS1 cannot carry the branch even with MPC1 shorted, so the gate line must fall
                v["fu1"] = mirror
                return -left
            v["fu1"] = vdd - drop
            return point.current("MPC1") - left
        bisect(lambda mirror: -upper_left(mirror), v["pcas"], vdd, "gate line of the upper summing sources")

        def floating(voltage):
            v["float"] = voltage
            return left - point.current("MPF") - point.current("MNF")
        bisect(floating, v["fl1"], v["mirror"], "floating current source")

        # right summing branch
        upper = point.current("MPS2") - point.current("MNI2")
        lower = point.current("MNS2") - point.current("MPI2")
        v["fu2"] = v["pcas"] + point.vgs("MPC2", upper, v["fu2"] - v["gp"], vdd - v["fu2"])
        v["fl2"] = v["ncas"] - point.vgs("MNC2", lower, v["gn"] - v["fl2"], v["fl2"])
        difference += 0.5 * (upper - lower) / _pair_gm(point)

        # class-AB control and output pair: equal output currents, the control taking the right branch
        right = (upper + lower) / 2

        def output_gate(gp):
            v["gp"] = gp
            # an output NMOS that cannot match the PMOS leaves its gate at the rail, where the search goes on
            v["gn"] = min(point.vgs("MNO", point.current("MPO"), vcm), vdd)
            return point.current("MPCTL") + point.current("MNCTL") - right
        bisect(output_gate, v["vcp"], vdd, "output PMOS gate")

        # the rounded curves can leave a cycle of two rounds, whose spread bounds the error
        if max(abs(v[net] - before[net]) for net in v) < SETTLED or (
                earlier and max(abs(v[net] - earlier[net]) for net in v) < SETTLED / 10):
            break
        earlier = before
    else:
        raise PointError(f"the operating point at Vcm {vcm} V did not settle in {rounds} rounds")
    return point


def _pair_gm(point):
    """The weak-inversion gm of one device of each pair, only a step size: the balance does not depend on it."""
    return sum(point.current(name) for name in ("MNI2", "MPI2")) / 0.04


def network(facts, devices, capacitors, load, diffusion=False):
    """The small-signal network of the amplifier, driven at INP with INN at AC ground.

    facts holds the small-signal facts of every device with a terminal on the signal path; capacitors lists
    (net, net, farads); load is the capacitance on OUT. With diffusion, each finger's drawn drain and
    source junctions are added, as a netlist with ad, as, pd and ps carries them.
    """
    found = small_signal.Network(SIGNAL, "INP")
    for name, values in facts.items():
        if diffusion:
            values = {**values, "cdb": values["cdb"] + values["cdb_diffusion"],
                      "csb": values["csb"] + values["csb_diffusion"]}
        found.mos(devices[name]["nets"], values)
    for first, second, value in capacitors:
        found.admittance(first, second, capacitance=value)
    found.admittance("OUT", "VSS", capacitance=load)
    return found


def signal_facts(point):
    touched = set(SIGNAL) | {"INP"}
    return {name: point.facts(name) for name, device in point.devices.items() if touched & set(device["nets"].values())}


def figures(point, capacitors, load, diffusion=True):
    """Loop figures and poles at one DC point and the facts of every device of the signal path; with diffusion
    each finger carries the junctions of its drawn drain and source, as the netlist gives them."""
    facts = signal_facts(point)
    circuit = network(facts, point.devices, capacitors, load, diffusion)
    found = small_signal.loop_figures(FREQUENCIES, circuit.voltage(FREQUENCIES, "OUT"))
    found["mirror_pole_mhz"] = facts["MPS1"]["gm"] / (2 * math.pi * circuit.node_capacitance("mirror")) / 1e6
    cc = {node: sum(value for first, second, value in capacitors if node in (first, second)) for node in FOLDING}
    found["cascode_pole_mhz"] = {node: facts[name]["gm"] / (2 * math.pi * (circuit.node_capacitance(node) - cc[node]))
                                 / 1e6 for node, name in FOLDING.items()}
    return found, facts


# beta_bias's start-up branch, which draws under 0.1 uA while the reference runs and whose 20 um devices lie
# past the tables' L; the DC point leaves it at rest and the supply current leaves it out
STARTUP = {f"{BIAS}.{name}" for name in ("MPEN", "MPU1", "MPU2", "MPU3", "MNS", "MNSENSE")}


def supply_current(point):
    """The current drawn from VDD: every channel with its source or drain there, but the start-up branch's."""
    total = 0.0
    for name, device in point.devices.items():
        if name in STARTUP:
            continue
        if "VDD" in (device["nets"]["s"], device["nets"]["d"]) and device["nets"]["s"] != device["nets"]["d"]:
            total += point.current(name)
    return total
