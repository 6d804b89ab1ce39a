import math
from pathlib import Path

import numpy as np

from .. import circuit, device_arrays, equations, operating_point, small_signal, stacks, wiring
from ..layout import place
from ..layout import rules as layout_rules
from ..device_arrays import Devices
from . import rr_opamp_design, rr_opamp_model
from .rr_opamp_model import SizingError
from .beta_bias import SHEET, cases, xhigh_po_resistance

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "PD"]
INSTANCES = [{"name": "XBIAS", "cell": "beta_bias", "nets": ["VDD", "VSS", "PD", "pb", "nb"]}]

# bias units: every mirror of the bias lines carries half the reference current in each finger, at the
# specification's bias L; every finger is as wide as the tables' own, because the kit bins its models on the
# finger's width. The gm-control reference diodes are not mirrors, and keep the least L of the gain path
BIAS_WIDTH = 5.0
REFERENCE_UNIT = {"w": 5.0, "l": 1.0}
UNIT_SHARE = 0.5
REFERENCE_UNITS = 2

# unit geometry of a finger of each group and of the drop resistors; the sizing chooses every L and count
FINGER = 5.0
OUTPUT_N_FINGER = FINGER
CONTROL_LENGTH = 0.5
DROP_WIDTH = 0.35

# cap_mim_m3_1 units of Cc on each side
MIM_UNIT = {"w": 10.0, "l": 10.0}
MIM_UNIT_F = 0.206e-12

SWITCH = {"w": 1.0, "l": 0.5}
OFF_SHORT = {"w": 0.42, "l": 1.0}
OFF_LONG = {"w": 0.42, "l": 2.0}

# the arrays of one-finger units that the layout draws, each in one guard ring: members of a group are matched in
# common centroid, and a lone member is drawn so only because its diffusion is too wide for side taps
ARRAYS = [
    ("pair_p", ["MPI1", "MPI2"]),
    ("switch_p", ["MPSW"]),
    ("pair_n", ["MNI1", "MNI2"]),
    ("tail_p", ["MPB", "MPT"]),
    ("tail_n", ["MNB", "MNT"]),
    ("mirror_p", ["MPM1", "MPM2"]),
    ("mirror_n", ["MNM1", "MNM2"]),
    ("sources_p", ["MPS1", "MPS2"]),
    ("sources_n", ["MNS1", "MNS2"]),
    ("cascodes_p", ["MPC1", "MPC2"]),
    ("cascodes_n", ["MNC1", "MNC2"]),
    ("control_p", ["MPF", "MPCTL", "MPR2"]),
    ("control_n", ["MNF", "MNCTL", "MNR2"]),
    ("output_p", ["MPO"]),
    ("reference_p", ["MPRD"]),
    ("reference_n", ["MNRD"]),
]
MEMBER_LETTERS = "ABCEFG"

# arrays on the output gates' path, whose members stand in blocks: interleaving them spread gp and gn over
# every unit and cost the extracted phase margin 3 deg
CLUSTERED = {"control_p", "control_n", "cascodes_p", "cascodes_n"}

# wiring capacitances of the signal path, from the extraction of the committed layout
WIRING = "gleansize/floorplans/rr_opamp_wiring.csv"

# widest row of an array, in um
ARRAY_WIDTH = 90.0

GATE = ("cgs", "cgd", "cgb")

# corner factors of the kit's passives (architecture, Device facts)
MIM = {"low": 1.78, "typical": 2.0, "high": 2.23}


def _mos(name, kind, unit, fingers, d, g, s):
    return {"name": name, "type": kind, "w": round(unit["w"] * fingers, 4), "l": unit["l"], "fingers": fingers,
            "nets": {"d": d, "g": g, "s": s, "b": "VSS" if kind == N else "VDD"}}


def devices(design):
    """The whole amplifier from a design; every group's fingers and L come from it."""
    tail = design["tail_units"]
    bias = bias_unit(design["bias_l"])

    def unit(group, width=FINGER):
        return {"w": width, "l": design[group]["l"]}
    pair_p, pair_n = unit("pair_p"), unit("pair_n")
    source, cascode_p, cascode_n = unit("source"), unit("cascode_p"), unit("cascode_n")
    output_p, output_n = unit("output_p"), unit("output_n", OUTPUT_N_FINGER)
    control = {"w": FINGER, "l": CONTROL_LENGTH}
    fingers = {group: design[group]["fingers"] for group in ("pair_p", "pair_n", "source", "cascode_p", "cascode_n",
                                                            "control", "output_p", "output_n")}
    found = [
        # bias lines fed by beta_bias
        _mos("MPB", P, bias, REFERENCE_UNITS, "pb", "pb", "VDD"),
        _mos("MNB", N, bias, REFERENCE_UNITS, "nb", "nb", "VSS"),

        # tails and pairs
        _mos("MPT", P, bias, tail, "ptail", "pb", "VDD"),
        _mos("MNT", N, bias, tail, "ntail", "nb", "VSS"),
        _mos("MPI1", P, pair_p, fingers["pair_p"], "fl1", "INN", "ptail"),
        _mos("MPI2", P, pair_p, fingers["pair_p"], "fl2", "INP", "ptail"),
        _mos("MNI1", N, pair_n, fingers["pair_n"], "fu1", "INN", "ntail"),
        _mos("MNI2", N, pair_n, fingers["pair_n"], "fu2", "INP", "ntail"),

        # gm control: each switch hands its tail to the other pair through a 1:1 mirror
        _mos("MPSW", P, pair_p, fingers["pair_p"], "nmir", "vrefp", "ptail"),
        _mos("MNM1", N, bias, tail, "nmir", "nmir", "VSS"),
        _mos("MNM2", N, bias, tail, "ntail", "nmir", "VSS"),
        _mos("MNSW", N, pair_n, fingers["pair_n"], "pmir", "vrefn", "ntail"),
        _mos("MPM1", P, bias, tail, "pmir", "pmir", "VDD"),
        _mos("MPM2", P, bias, tail, "ptail", "pmir", "VDD"),

        # summing circuit
        _mos("MPS1", P, source, fingers["source"], "fu1", "mirror", "VDD"),
        _mos("MPS2", P, source, fingers["source"], "fu2", "mirror", "VDD"),
        _mos("MPC1", P, cascode_p, fingers["cascode_p"], "mirror", "pcas", "fu1"),
        _mos("MPC2", P, cascode_p, fingers["cascode_p"], "gp", "pcas", "fu2"),
        _mos("MNS1", N, bias, design["sink_units"], "fl1", "nb", "VSS"),
        _mos("MNS2", N, bias, design["sink_units"], "fl2", "nb", "VSS"),
        _mos("MNC1", N, cascode_n, fingers["cascode_n"], "float", "ncas", "fl1"),
        _mos("MNC2", N, cascode_n, fingers["cascode_n"], "gn", "ncas", "fl2"),

        # floating current source and class-AB control
        _mos("MPF", P, control, fingers["control"], "float", "vcp", "mirror"),
        _mos("MNF", N, control, fingers["control"], "mirror", "vcn", "float"),
        _mos("MPCTL", P, control, fingers["control"], "gn", "vcp", "gp"),
        _mos("MNCTL", N, control, fingers["control"], "gp", "vcn", "gn"),

        # class-AB references: an output replica and a control replica between each rail and its line
        _mos("MPR1", P, output_p, 1, "preplica", "preplica", "VDD"),
        _mos("MPR2", P, control, design["control_replica"], "vcp", "vcp", "preplica"),
        _mos("MNRB", N, bias, design["class_ab_units"], "vcp", "nb", "VSS"),
        _mos("MNR1", N, output_n, 1, "nreplica", "nreplica", "VSS"),
        _mos("MNR2", N, control, design["control_replica"], "vcn", "vcn", "nreplica"),
        _mos("MPRB", P, bias, design["class_ab_units"], "vcn", "pb", "VDD"),

        # output
        _mos("MPO", P, output_p, fingers["output_p"], "OUT", "gp", "VDD"),
        _mos("MNO", N, output_n, fingers["output_n"], "OUT", "gn", "VSS"),

        # cascode biases and gm-control references
        _mos("MPCB", P, cascode_p, design["cascode_p_diode"], "pcasdiode", "pcasdiode", "VDD"),
        _mos("MNPCB", N, bias, 1, "pcas", "nb", "VSS"),
        _mos("MNCB", N, cascode_n, design["cascode_n_diode"], "ncasdiode", "ncasdiode", "VSS"),
        _mos("MPNCB", P, bias, 1, "ncas", "pb", "VDD"),
        _mos("MPRD", P, REFERENCE_UNIT, design["reference_p"], "prefdiode", "prefdiode", "VDD"),
        _mos("MNRPS", N, bias, 1, "vrefp", "nb", "VSS"),
        _mos("MNRD", N, REFERENCE_UNIT, design["reference_n"], "nrefdiode", "nrefdiode", "VSS"),
        _mos("MPRNS", P, bias, 1, "vrefn", "pb", "VDD"),

        # power-down: every gate line to its off rail, the output gates off
        _mos("MPINV", P, OFF_LONG, 1, "pdb", "PD", "VDD"),
        _mos("MNINV", N, OFF_SHORT, 1, "pdb", "PD", "VSS"),
        _mos("MNPDB", N, SWITCH, 1, "nb", "PD", "VSS"),
        _mos("MPPDB", P, OFF_SHORT, 1, "pb", "pdb", "VDD"),
        _mos("MPPDG", P, OFF_SHORT, 1, "gp", "pdb", "VDD"),
        _mos("MNPDG", N, SWITCH, 1, "gn", "PD", "VSS"),
        _mos("MPPDM", P, OFF_SHORT, 1, "mirror", "pdb", "VDD"),
        _mos("MPPDP", P, OFF_SHORT, 1, "pmir", "pdb", "VDD"),
        _mos("MNPDN", N, SWITCH, 1, "nmir", "PD", "VSS"),
        _mos("MNPDC", N, SWITCH, 1, "vcn", "PD", "VSS"),
        _mos("MNPDK", N, SWITCH, 1, "ncas", "PD", "VSS"),
        _mos("MNPDR", N, SWITCH, 1, "vrefn", "PD", "VSS"),
    ]
    return found


def bias_unit(length):
    return {"w": BIAS_WIDTH, "l": length}


def _unit(device):
    return device["type"], round(device["w"] / device["fingers"], 4), device["l"]


def groups(found):
    """The arrays of ARRAYS for a list of devices, each with the order of its units in rows of at most
    ARRAY_WIDTH."""
    by_name = {device["name"]: device for device in found}
    result = []
    for name, members in ARRAYS:
        kind, width, length = _unit(by_name[members[0]])
        for member in members[1:]:
            if _unit(by_name[member]) != (kind, width, length):
                raise SizingError(f"array {name}: {member} has another unit than {members[0]}")
        counts = {letter: by_name[member]["fingers"] for letter, member in zip(MEMBER_LETTERS, members)}
        columns = max(1, int(ARRAY_WIDTH / (place.unit_pitch(length) * layout_rules.DBU)) - 2)
        rows = math.ceil(sum(counts.values()) / columns)
        result.append({"name": name, "type": kind, "w": width, "l": length, "rail": by_name[members[0]]["nets"]["b"],
                       "members": dict(zip(MEMBER_LETTERS, members)), "order": _ordered(name, counts, rows)})
    return result


def _ordered(name, counts, rows):
    order = _arranged(name, counts, rows)
    if name in CLUSTERED:
        return place.cluster(order) or order
    return order


def _arranged(name, counts, rows):
    if len(counts) == 1:
        units = next(iter(counts.values()))
        columns = math.ceil(units / rows)
        filled = [min(columns, units - row * columns) for row in range(rows)]
        return place.ROW_BREAK.join(place.DUMMY + "A" * count + place.DUMMY * (columns - count + 1) for count in filled)
    # an odd member may need a centre cell that an even row count lacks, so one more row is tried
    for tried in (rows, rows + 1):
        try:
            return place.arrange(counts, tried)
        except ValueError:
            pass

    # no common centroid exists (one unit each, say): the members alternate in one row, and the layout
    # check reports their offset
    letters = sorted(counts, key=lambda letter: -counts[letter])
    left = dict(counts)
    row = ""
    while any(left.values()):
        for letter in letters:
            if left[letter]:
                row += letter
                left[letter] -= 1
    return place.DUMMY + row + place.DUMMY


def resistors(design):
    drop = {"type": "res_xhigh_po", "w": DROP_WIDTH, "l": design["drop_l"]}
    return [{"name": "RPC", **drop, "nets": {"p": "pcasdiode", "n": "pcas", "b": "VSS"}},
            {"name": "RNC", **drop, "nets": {"p": "ncas", "n": "ncasdiode", "b": "VSS"}},
            {"name": "RRP", **drop, "nets": {"p": "prefdiode", "n": "vrefp", "b": "VSS"}},
            {"name": "RRN", **drop, "nets": {"p": "vrefn", "n": "nrefdiode", "b": "VSS"}}]


def capacitors(design):
    """Cc split over the two cascode sources, with the bottom plates (p) on OUT."""
    unit = {"type": "cap_mim_m3_1", **MIM_UNIT}
    return [{"name": "CCP", **unit, "units": design["cc_p_units"], "nets": {"p": "OUT", "n": "fu2"}},
            {"name": "CCN", **unit, "units": design["cc_units"] - design["cc_p_units"],
             "nets": {"p": "OUT", "n": "fl2"}}]


# predictions from the tables at every corner and Vcm

def reference_resistance(bias, passives):
    """beta_bias's resistor at a corner's passives (the kit's res_xhigh_po shows no temperature coefficient in
    ngspice)."""
    return bias["predicted"]["resistance_ohm"] * SHEET[passives] / SHEET["typical"]


def flat_devices(design, bias):
    """Every device of the amplifier and its beta_bias; a member of an array has the diffusion of one-finger
    units."""
    arrays = [{"members": dict(zip(MEMBER_LETTERS, members))} for _, members in ARRAYS]
    return operating_point.flatten({"devices": devices(design), "groups": arrays, "instances": INSTANCES},
                                   {"beta_bias": bias})


def load_context(root=".", wired=False):
    """What every prediction reads: the corners, the built beta_bias and, once asked for, the tables; wired adds
    the wiring capacitances of the extracted layout (WIRING), which the sizing leaves out."""
    found = {**device_arrays.context(root), "bias": circuit.load("beta_bias", root)}
    if wired:
        found["wiring"] = wiring.read(Path(root, WIRING))
    return found


tables = device_arrays.tables
stack = device_arrays.stack


def predict(spec, design, context, select=None, start=None, keep=None, diffusion=True, loop="follower"):
    """DC gain, GBW, phase and gain margin, the poles and the supply current at every case and Vcm.

    Each case solves the DC point with OUT at Vcm from the tables and builds the small-signal network of
    every device of the signal path at its own bias, with its fingers' drawn diffusion, Cc and the load.
    select may name the cases and Vcm to predict ({case: [Vcm, ...]}); start may hold the unknowns of a
    near design for each case and Vcm, from which the DC point begins, and keep receives this design's. loop
    names the loop gain of rr_opamp_model.INPUT, by default the follower's, which the ac bench measures.
    """
    return predict_many(spec, [design], context, select, [start] if start else None,
                        [keep] if keep is not None else None, diffusion, loop)[0]


def predict_many(spec, designs, context, select=None, starts=None, keeps=None, diffusion=True, loop="follower"):
    """predict() for several designs of one topology at once."""
    return predict_circuits(spec, [described(design, context["bias"]) for design in designs], context, select,
                            starts, keeps, diffusion, loop=loop)


def described(design, bias):
    """What the prediction reads of a design: its flat devices with beta_bias's, Cc and the drop resistance."""
    return {"flat": flat_devices(design, bias), "capacitors": capacitors(design),
            "drop": xhigh_po_resistance(DROP_WIDTH, design["drop_l"])}


def predict_circuits(spec, circuits, context, select=None, starts=None, keeps=None, diffusion=True, facts=False,
                     loop="follower"):
    """The prediction of several circuits of one topology, every case of every circuit in one DC solve.

    A case and Vcm whose DC point leaves the tables or does not settle holds its fault instead of figures,
    and the other cases keep theirs. With facts, each case also holds the small-signal facts of every device
    of its signal path and the capacitance of every signal node.
    """
    grid = stack(context)
    bias = context["bias"]
    flats = [entry["flat"] for entry in circuits]
    capacitor_lists = [entry["capacitors"] for entry in circuits]
    table_devices = Devices(flats, grid, rr_opamp_model.STARTUP)
    rows = []
    for k in range(len(flats)):
        for name, corner, vdd in cases(spec, context["corners"]):
            if select is not None and name not in select:
                continue
            for vcm in spec["vcm_v"] if select is None else select[name]:
                rows.append((k, name, corner, vdd, vcm))
    if not rows:
        return [{} for _ in flats]
    passives = [context["corners"][corner][2] for _, _, corner, _, _ in rows]
    scale = np.array([SHEET[p] / SHEET["typical"] for p in passives])
    drop = np.array([circuits[k]["drop"] for k, *_ in rows]) * scale
    arrays = {"design": np.array([row[0] for row in rows]),
              "tables": np.array([context["positions"][row[2]] for row in rows]),
              "vdd": np.array([row[3] for row in rows], dtype=float),
              "vcm": np.array([row[4] for row in rows], dtype=float),
              "reference": bias["predicted"]["resistance_ohm"] * scale, "drop": drop}
    mim = np.array([MIM_UNIT_F * MIM[p] / MIM["typical"] for p in passives])
    begin = None
    if starts and all(starts):
        try:
            begin = np.array([starts[k][(name, vcm)] for k, name, _, _, vcm in rows])
        except KeyError:
            begin = None
    resistor_list = [{"name": r["name"], "nets": r["nets"]} for r in resistors({"drop_l": 1.0})]
    point = rr_opamp_model.solve(grid, table_devices, resistor_list, arrays, begin,
                                 context.setdefault("references", {}))
    network = rr_opamp_model.Network(table_devices, loop)
    design_of = arrays["design"]
    found_facts = rr_opamp_model.signal_facts(grid, table_devices, network, point, design_of, diffusion)
    load = np.full(len(rows), spec["load_pf"] * 1e-12)
    capacitances = []
    for m, entry in enumerate(capacitor_lists[0]):
        units = np.array([capacitor_lists[k][m]["units"] for k in design_of])
        capacitances.append((entry["nets"]["p"], entry["nets"]["n"], units * mim))
    for first, second, value in context.get("wiring", []):
        capacitances.append((first, second, np.full(len(rows), value)))
    conductance, capacitance = network.matrices(found_facts, capacitances, load)
    usable = np.array([fault is None for fault in point["faults"]])
    gain = np.zeros((len(rows), len(rr_opamp_model.FREQUENCIES)), dtype=complex)
    if usable.any():
        gain[usable] = network.loop(conductance[usable], capacitance[usable])
    supply = rr_opamp_model.supply_current(table_devices, point)
    column = {name: network.names.index(name) for name in network.names}
    inverting_input = [name for name, k in zip(network.names, network.rows)
                       if table_devices.list[k]["nets"]["g"] == "INN"]
    reference_column = table_devices.index[f"{rr_opamp_model.BIAS}.MN2"]
    found = [{} for _ in flats]
    for c, (k, name, corner, vdd, vcm) in enumerate(rows):
        case = found[k].setdefault(name, {"corner": corner, "vdd": vdd, "low_supply": vdd != spec["vdd_v"],
                                          "vcm": {}})
        case["iref_ua"] = float(point["current"][c, reference_column]) * 1e6
        if keeps is not None:
            keeps[k][(name, vcm)] = point["unknowns"][c] if usable[c] else np.full(point["unknowns"].shape[1], np.nan)
        if not usable[c]:
            case["vcm"][f"{vcm:g}"] = {"fault": point["faults"][c]}
            continue
        try:
            figures = small_signal.loop_figures(rr_opamp_model.FREQUENCIES, gain[c])
        except small_signal.NetworkError as error:
            case["vcm"][f"{vcm:g}"] = {"fault": str(error)}
            continue
        one = {key: found_facts[key][c] for key in found_facts}
        gm = one["gm"]
        figures["mirror_pole_mhz"] = float(gm[column["MPS1"]] / (2 * math.pi * capacitance[c][
            network.index["mirror"], network.index["mirror"]]) / 1e6)
        cc = {node: sum(value[c] for first, second, value in capacitances if node in (first, second))
              for node in rr_opamp_model.FOLDING}
        figures["cascode_pole_mhz"] = {node: float(gm[column[device]] / (2 * math.pi * (
            capacitance[c][network.index[node], network.index[node]] - cc[node])) / 1e6)
            for node, device in rr_opamp_model.FOLDING.items()}
        gm_out = gm[column["MPO"]] + gm[column["MNO"]]
        c1 = sum(one[part][column[device]] for device in ("MPO", "MNO") for part in GATE)
        # the follower's OUT carries the gates of INN's devices beside the load
        inverting = (sum(one[part][column[device]] for device in inverting_input for part in GATE)
                     if loop == "follower" else 0.0)
        cc_total = sum(value[c] for _, _, value in capacitances)
        figures["p2_formula_mhz"] = (equations.second_pole_rad_s(gm_out, cc_total, c1, load[c] + inverting)
                                     / (2 * math.pi) / 1e6)
        figures["c1_pf"] = float(c1 * 1e12)
        figures["gm_out_us"] = float(gm_out * 1e6)
        figures["iref_ua"] = case["iref_ua"]
        figures["supply_ua"] = float(supply[c] * 1e6)
        figures["nodes"] = {net: round(float(point["voltages"][c, point["circuit"].index[net]]), 4)
                            for net in point["circuit"].solved + ["OUT"]}
        figures["devices"] = {device: {"current_ua": round(float(one["current"][m]) * 1e6, 4),
                                       "vds": round(float(one["vds"][m]), 4), "vdsat": round(float(one["vdsat"][m]), 4),
                                       "region": "saturation" if one["vds"][m] >= one["vdsat"][m] else "triode"}
                              for m, device in enumerate(network.names)}
        if facts:
            figures["facts"] = {device: {key: float(value[m]) for key, value in one.items()}
                                for m, device in enumerate(network.names)}
            figures["node_capacitance"] = {node: float(capacitance[c][k, k]) for node, k in network.index.items()}
        case["vcm"][f"{vcm:g}"] = figures
    for design_found in found:
        for case in design_found.values():
            gbw = [step.get("gbw_mhz") for step in case["vcm"].values()]
            case["gbw_ratio"] = max(gbw) / min(gbw) if gbw and None not in gbw else None
    return found


def stack_results_of(spec, design, context):
    """The density stacks of the class-AB output and the input pairs at every corner and both supplies."""
    if "vgs" not in context:
        context["vgs"] = stacks.table_vgs(context["root"], lambda device, corner: tables(context, corner)[device])
    return stacks.check(stack_design(design), {k: (v[0], v[1]) for k, v in context["corners"].items()},
                        context["vgs"], supplies=(spec["vdd_v"], spec["low_supply_v"]))


def output_stacks(predicted, spec):
    """Each output device's own VDS at OUT = Vcm at the edges of the range, against its saturation voltage."""
    found = []
    for name, case in predicted.items():
        for device, side, vcm in (("MPO", "PMOS side", max(spec["vcm_v"])), ("MNO", "NMOS side", min(spec["vcm_v"]))):
            if f"{vcm:g}" not in case["vcm"] or "fault" in case["vcm"][f"{vcm:g}"]:
                continue
            facts = case["vcm"][f"{vcm:g}"]["devices"][device]
            found.append({"stack": "output device at the edge of the range", "side": side, "bound": "lower",
                          "corner": name, "vdd": case["vdd"], "value": facts["vds"], "limit": facts["vdsat"],
                          "margin": facts["vds"] - facts["vdsat"], "refused": not case["low_supply"]})
    return found


# each judged figure: name, key of its step or case, limit key, aim key, and whether it is a least or a largest
FIGURES = [("DC gain", "dc_gain_db", "dc_gain_min_db", "dc_gain_aim_db", "least", "dB"),
           ("GBW", "gbw_mhz", "gbw_min_mhz", "gbw_aim_mhz", "least", "MHz"),
           ("phase margin", "pm_deg", "phase_margin_min_deg", "phase_margin_aim_deg", "least", "deg"),
           ("supply current", "supply_ua", "supply_current_max_ua", None, "largest", "uA")]


def margins(spec, predicted):
    """Every judged figure at every case and Vcm, with its limit, aim and margin.

    The margin is the distance from the limit over the distance from the limit to the aim, so that 0 is the
    limit and 1 the aim; a figure without an aim has a margin only when it misses its limit.
    """
    found = []

    def judge(name, case_name, vcm, value, limit, aim, sense, unit, low_supply):
        sign = 1 if sense == "least" else -1
        if aim is None:
            margin = sign * (value - limit) / limit if sign * (value - limit) < 0 else math.inf
        else:
            margin = (value - limit) / (aim - limit)
        found.append({"check": name, "case": case_name, "vcm": vcm, "value": value, "limit": limit, "aim": aim,
                      "sense": sense, "unit": unit, "margin": float(margin), "low_supply": low_supply})

    for name, case in predicted.items():
        for vcm, step in case["vcm"].items():
            if "fault" in step:
                # a case without a DC point or a unity-gain crossing is a miss of its own, named by its fault
                found.append({"check": "operating point", "case": name, "vcm": float(vcm), "value": None,
                              "limit": None, "aim": None, "sense": "fault", "unit": "", "margin": -math.inf,
                              "low_supply": case["low_supply"], "fault": step["fault"]})
                continue
            for check_name, key, limit, aim, sense, unit in FIGURES:
                judge(check_name, name, float(vcm), step[key], spec[limit], spec[aim] if aim else None, sense, unit,
                      case["low_supply"])
        if case["gbw_ratio"] is not None:
            judge("GBW ratio", name, None, case["gbw_ratio"], spec["gbw_ratio_max"], spec["gbw_ratio_aim"],
                  "largest", "", case["low_supply"])
    return found


def pole_rules(spec, predicted):
    """The pole rules against the largest GBW of each case, every one that misses; they are reported only."""
    found = []
    for name, case in predicted.items():
        steps = {vcm: step for vcm, step in case["vcm"].items() if "fault" not in step}
        if not steps:
            continue
        largest = max(step["gbw_mhz"] for step in steps.values())
        for vcm, step in steps.items():
            for check_name, value, factor in (
                    ("cascode-node pole", min(step["cascode_pole_mhz"].values()), spec["cascode_pole_gbw_min"]),
                    ("mirror pole", step["mirror_pole_mhz"], spec["cascode_pole_gbw_min"]),
                    ("p2 of the first-cut formula", step["p2_formula_mhz"], spec["p2_gbw_min"])):
                if value < factor * largest:
                    found.append({"check": check_name, "case": name, "vcm": float(vcm), "value": value,
                                  "limit": factor * largest, "unit": "MHz"})
    return found


def check(spec, design, predicted, stack_results):
    """Refuse a design that misses a limit at the specification's supply, naming the check, the corner, the Vcm
    and the shortfall.

    Returns every limit missed at the low supply and every aim missed, which are reported and not refused.
    """
    equations.check_compensation_capacitance(design["cc_units"] * MIM_UNIT_F, spec["load_pf"] * 1e-12)
    # the branch at balance against the tail of a lone pair, in mirror units
    equations.check_cascode_current(design["sink_units"] - design["tail_units"] / 2, 2 * design["tail_units"])
    stacks.refuse([result for result in stack_results if result.get("refused", True)])
    judged = margins(spec, predicted)
    refused = [m for m in judged if m["margin"] < 0 and not m["low_supply"]]
    if refused:
        raise SizingError(describe(min(refused, key=lambda m: m["margin"])))
    return [{**m, "missed": "limit" if m["margin"] < 0 else "aim"} for m in judged
            if m["margin"] < 0 or (m["aim"] is not None and m["margin"] < 1)]


def describe(miss):
    where = miss["case"] + (f", Vcm {miss['vcm']:g} V" if miss["vcm"] is not None else "")
    if miss["sense"] == "fault":
        return f"no figures at {where}: {miss['fault']}"
    unit = f" {miss['unit']}" if miss["unit"] else ""
    if miss["sense"] == "largest":
        return (f"{miss['check']} {miss['value']:.3g}{unit} at {where} is over {miss['limit']:.3g}{unit}, "
                f"over by {miss['value'] - miss['limit']:.2g}{unit}")
    return (f"{miss['check']} {miss['value']:.3g}{unit} at {where} is under {miss['limit']:.3g}{unit}, "
            f"short by {miss['limit'] - miss['value']:.2g}{unit}")


def stack_design(design, iref=1e-6):
    """Densities (A per square) and L of the stacks' devices at a reference current."""
    unit = iref * UNIT_SHARE
    output, pair_p, pair_n = design["output_p"], design["pair_p"], design["pair_n"]
    # the output PMOS at the density of its one-finger replica
    return {"output": {"density": unit * design["class_ab_units"] / FINGER * output["l"], "length": output["l"]},
            "control": {"density": unit * design["class_ab_units"] / (FINGER * design["control_replica"])
                        * CONTROL_LENGTH, "length": CONTROL_LENGTH},
            "output_peak": 1.6,
            "pair_n": {"density": unit * design["tail_units"] / 2 / (FINGER * pair_n["fingers"]) * pair_n["l"],
                       "length": pair_n["l"]},
            "pair_p": {"density": unit * design["tail_units"] / 2 / (FINGER * pair_p["fingers"]) * pair_p["l"],
                       "length": pair_p["l"]}}


corners = device_arrays.corners


def size(spec, root=".", progress=None):
    """The amplifier sized from its specification: a first cut, the search on its least margin within the
    architecture's budgets, the hold at the low supply, and the whole prediction, which refuses a design that
    misses a limit."""
    found = load_context(root)
    design = rr_opamp_design.first_cut(spec, found)
    design, trail, _ = rr_opamp_design.improve(spec, found, design, progress=progress)
    design, predicted = rr_opamp_design.hold(spec, found, design, trail, progress)
    stack_results = stack_results_of(spec, design, found) + output_stacks(predicted, spec)
    misses = check(spec, design, predicted, stack_results)
    return {
        "cell": "rr_opamp",
        "ports": PORTS,
        "instances": INSTANCES,
        "specification": spec,
        "design": design,
        "sizing_rounds": trail,
        "devices": devices(design),
        "groups": groups(devices(design)),
        "resistors": resistors(design),
        "capacitors": capacitors(design),
        "predicted": predicted,
        "misses": [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in miss.items()} for miss in misses],
        "pole_rules": [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in rule.items()}
                       for rule in pole_rules(spec, predicted)],
        "stacks": [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in r.items()}
                   for r in stacks.worst(stack_results)],
    }
