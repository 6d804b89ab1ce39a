import math
from pathlib import Path

from .. import characterise, circuit, equations, lookup, operating_point, small_signal, stacks
from . import rr_opamp_model
from .beta_bias import xhigh_po_resistance

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "PD"]
INSTANCES = [{"name": "XBIAS", "cell": "beta_bias", "nets": ["VDD", "VSS", "PD", "pb", "nb"]}]

# bias units: every mirror of the bias lines carries half the reference current in each finger
NMOS_UNIT = {"w": 2.5, "l": 1.0}
PMOS_UNIT = {"w": 5.0, "l": 1.0}
UNIT_SHARE = 0.5
REFERENCE_UNITS = 2

# the PMOS pair in deep weak inversion, the NMOS pair near moderate inversion (Input stage)
PAIR_P = {"w": 5.0, "l": 1.0, "fingers": 28}
PAIR_N = {"w": 5.0, "l": 1.0, "fingers": 1}

# summing circuit: long PMOS sources and cascodes, because the PMOS has little intrinsic gain
SOURCE = {"w": 5.0, "l": 2.0}
SOURCE_FINGERS = 36
CASCODE_P = {"w": 5.0, "l": 2.0}
CASCODE_P_FINGERS = 24
CASCODE_N = {"w": 5.0, "l": 1.0}
CASCODE_N_FINGERS = 4
SINK_UNITS = 7

# class-AB control at low density, output devices and their replicas at moderate density
CONTROL = {"w": 5.0, "l": 0.5}
CONTROL_FINGERS = 10
CONTROL_REPLICA_FINGERS = 5
OUTPUT_P = {"w": 5.0, "l": 2.0}
OUTPUT_N = {"w": 1.4, "l": 2.0}
OUTPUT_RATIO = 11
CLASS_AB_UNITS = 1

# cascode and gm-control references: a diode and a drop of IB R
DROP_RESISTOR = {"w": 0.35, "l": 30.0}
CASCODE_DIODE_P_FINGERS = 2
REFERENCE_DIODE_P_FINGERS = 20
REFERENCE_DIODE_N = {"w": 3.5, "l": 1.0}

# cap_mim_m3_1 units of Cc on each side
MIM_UNIT = {"w": 10.0, "l": 10.0}
MIM_UNIT_F = 0.206e-12

SWITCH = {"w": 1.0, "l": 0.5}
OFF_SHORT = {"w": 0.42, "l": 1.0}
OFF_LONG = {"w": 0.42, "l": 2.0}

# corner factors of the kit's passives (architecture, Device facts)
SHEET = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}
MIM = {"low": 1.78, "typical": 2.0, "high": 2.23}


class SizingError(Exception):
    pass


def _mos(name, kind, unit, fingers, d, g, s):
    return {"name": name, "type": kind, "w": round(unit["w"] * fingers, 4), "l": unit["l"], "fingers": fingers,
            "nets": {"d": d, "g": g, "s": s, "b": "VSS" if kind == N else "VDD"}}


def devices():
    """The whole amplifier; the fingers of every group follow from the constants above."""
    tail = REFERENCE_UNITS
    found = [
        # bias lines fed by beta_bias
        _mos("MPB", P, PMOS_UNIT, REFERENCE_UNITS, "pb", "pb", "VDD"),
        _mos("MNB", N, NMOS_UNIT, REFERENCE_UNITS, "nb", "nb", "VSS"),

        # tails and pairs
        _mos("MPT", P, PMOS_UNIT, tail, "ptail", "pb", "VDD"),
        _mos("MNT", N, NMOS_UNIT, tail, "ntail", "nb", "VSS"),
        _mos("MPI1", P, PAIR_P, PAIR_P["fingers"], "fl1", "INN", "ptail"),
        _mos("MPI2", P, PAIR_P, PAIR_P["fingers"], "fl2", "INP", "ptail"),
        _mos("MNI1", N, PAIR_N, PAIR_N["fingers"], "fu1", "INN", "ntail"),
        _mos("MNI2", N, PAIR_N, PAIR_N["fingers"], "fu2", "INP", "ntail"),

        # gm control: each switch hands its tail to the other pair through a 1:1 mirror
        _mos("MPSW", P, PAIR_P, PAIR_P["fingers"], "nmir", "vrefp", "ptail"),
        _mos("MNM1", N, NMOS_UNIT, tail, "nmir", "nmir", "VSS"),
        _mos("MNM2", N, NMOS_UNIT, tail, "ntail", "nmir", "VSS"),
        _mos("MNSW", N, PAIR_N, PAIR_N["fingers"], "pmir", "vrefn", "ntail"),
        _mos("MPM1", P, PMOS_UNIT, tail, "pmir", "pmir", "VDD"),
        _mos("MPM2", P, PMOS_UNIT, tail, "ptail", "pmir", "VDD"),

        # summing circuit
        _mos("MPS1", P, SOURCE, SOURCE_FINGERS, "fu1", "mirror", "VDD"),
        _mos("MPS2", P, SOURCE, SOURCE_FINGERS, "fu2", "mirror", "VDD"),
        _mos("MPC1", P, CASCODE_P, CASCODE_P_FINGERS, "mirror", "pcas", "fu1"),
        _mos("MPC2", P, CASCODE_P, CASCODE_P_FINGERS, "gp", "pcas", "fu2"),
        _mos("MNS1", N, NMOS_UNIT, SINK_UNITS, "fl1", "nb", "VSS"),
        _mos("MNS2", N, NMOS_UNIT, SINK_UNITS, "fl2", "nb", "VSS"),
        _mos("MNC1", N, CASCODE_N, CASCODE_N_FINGERS, "float", "ncas", "fl1"),
        _mos("MNC2", N, CASCODE_N, CASCODE_N_FINGERS, "gn", "ncas", "fl2"),

        # floating current source and class-AB control
        _mos("MPF", P, CONTROL, CONTROL_FINGERS, "float", "vcp", "mirror"),
        _mos("MNF", N, CONTROL, CONTROL_FINGERS, "mirror", "vcn", "float"),
        _mos("MPCTL", P, CONTROL, CONTROL_FINGERS, "gn", "vcp", "gp"),
        _mos("MNCTL", N, CONTROL, CONTROL_FINGERS, "gp", "vcn", "gn"),

        # class-AB references: an output replica and a control replica between each rail and its line
        _mos("MPR1", P, OUTPUT_P, 1, "preplica", "preplica", "VDD"),
        _mos("MPR2", P, CONTROL, CONTROL_REPLICA_FINGERS, "vcp", "vcp", "preplica"),
        _mos("MNRB", N, NMOS_UNIT, CLASS_AB_UNITS, "vcp", "nb", "VSS"),
        _mos("MNR1", N, OUTPUT_N, 1, "nreplica", "nreplica", "VSS"),
        _mos("MNR2", N, CONTROL, CONTROL_REPLICA_FINGERS, "vcn", "vcn", "nreplica"),
        _mos("MPRB", P, PMOS_UNIT, CLASS_AB_UNITS, "vcn", "pb", "VDD"),

        # output
        _mos("MPO", P, OUTPUT_P, OUTPUT_RATIO, "OUT", "gp", "VDD"),
        _mos("MNO", N, OUTPUT_N, OUTPUT_RATIO, "OUT", "gn", "VSS"),

        # cascode biases and gm-control references
        _mos("MPCB", P, CASCODE_P, CASCODE_DIODE_P_FINGERS, "pcasdiode", "pcasdiode", "VDD"),
        _mos("MNPCB", N, NMOS_UNIT, 1, "pcas", "nb", "VSS"),
        _mos("MNCB", N, CASCODE_N, 1, "ncasdiode", "ncasdiode", "VSS"),
        _mos("MPNCB", P, PMOS_UNIT, 1, "ncas", "pb", "VDD"),
        _mos("MPRD", P, PMOS_UNIT, REFERENCE_DIODE_P_FINGERS, "prefdiode", "prefdiode", "VDD"),
        _mos("MNRPS", N, NMOS_UNIT, 1, "vrefp", "nb", "VSS"),
        _mos("MNRD", N, REFERENCE_DIODE_N, 1, "nrefdiode", "nrefdiode", "VSS"),
        _mos("MPRNS", P, PMOS_UNIT, 1, "vrefn", "pb", "VDD"),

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


def resistors():
    drop = {"type": "res_xhigh_po", **DROP_RESISTOR}
    return [{"name": "RPC", **drop, "nets": {"p": "pcasdiode", "n": "pcas", "b": "VSS"}},
            {"name": "RNC", **drop, "nets": {"p": "ncas", "n": "ncasdiode", "b": "VSS"}},
            {"name": "RRP", **drop, "nets": {"p": "prefdiode", "n": "vrefp", "b": "VSS"}},
            {"name": "RRN", **drop, "nets": {"p": "vrefn", "n": "nrefdiode", "b": "VSS"}}]


def capacitors(units):
    """Cc split over the two cascode sources, the odd unit on the PMOS side."""
    unit = {"type": "cap_mim_m3_1", **MIM_UNIT}
    return [{"name": "CCP", **unit, "units": units - units // 2, "nets": {"p": "OUT", "n": "fu2"}},
            {"name": "CCN", **unit, "units": units // 2, "nets": {"p": "OUT", "n": "fl2"}}]


# predictions from the tables at every corner and Vcm

def resistances(bias, passives):
    """beta_bias's resistor and the drop resistors at a corner's passives (the kit's res_xhigh_po shows no
    temperature coefficient in ngspice)."""
    scale = SHEET[passives] / SHEET["typical"]
    return {"reference": bias["predicted"]["resistance_ohm"] * scale,
            "drop": xhigh_po_resistance(DROP_RESISTOR["w"], DROP_RESISTOR["l"]) * scale}


def cases(spec, corners):
    """Every corner at the specification's supply, and the low-supply crossings, each with its name and VDD."""
    found = [(name, name, spec["vdd_v"]) for name in corners]
    low = spec["low_supply_v"]
    found += [(f"{name}_{low:g}".replace(".", "v"), name, low)
              for name in spec["low_supply_corners"]]
    return found


def flat_devices(bias):
    return operating_point.flatten({"devices": devices(), "instances": INSTANCES}, {"beta_bias": bias})


def predict(spec, bias, corners, root="."):
    """DC gain, GBW, phase and gain margin and the poles at every corner and Vcm, and the GBW ratio.

    Each case solves the DC point with OUT at Vcm from the tables and builds the small-signal network of
    every device of the signal path at its own bias, with Cc, the load and the devices' capacitances.
    """
    flat = flat_devices(bias)
    found = {}
    for name, corner, vdd in cases(spec, corners):
        process, temperature, passives = corners[corner]
        tables = {device: lookup.load(device, corner, root) for device in (N, P)}
        mim = MIM_UNIT_F * MIM[passives] / MIM["typical"]
        capacitances = [(c["nets"]["p"], c["nets"]["n"], c["units"] * mim) for c in capacitors(spec["cc_units"])]
        steps = {}
        for vcm in spec["vcm_v"]:
            where = f"{name}, Vcm {vcm:g} V"
            try:
                point = rr_opamp_model.solve(flat, tables, vdd, vcm, resistances(bias, passives))
                figures, facts = rr_opamp_model.figures(point, capacitances, spec["load_pf"] * 1e-12)
                point.refuse_outside(where)
            except (operating_point.PointError, small_signal.NetworkError) as error:
                raise SizingError(f"{where}: {error}") from None
            gm_out = facts["MPO"]["gm"] + facts["MNO"]["gm"]
            c1 = sum(facts[k]["cgs"] + facts[k]["cgd"] + facts[k]["cgb"] for k in ("MPO", "MNO"))
            cc = sum(value for _, _, value in capacitances)
            figures["p2_formula_mhz"] = (equations.second_pole_rad_s(gm_out, cc, c1, spec["load_pf"] * 1e-12)
                                         / (2 * math.pi) / 1e6)
            figures["c1_pf"] = c1 * 1e12
            figures["gm_out_us"] = gm_out * 1e6
            figures["iref_ua"] = point.current(f"{rr_opamp_model.BIAS}.MN2") * 1e6
            figures["nodes"] = {net: round(point.voltages[net], 4) for net in rr_opamp_model.SIGNAL}
            figures["devices"] = {k: {"current_ua": round(f["current"] * 1e6, 4), "vds": round(f["vds"], 4),
                                      "vdsat": round(f["vdsat"], 4), "region": f["region"]}
                                  for k, f in facts.items()}
            steps[f"{vcm:g}"] = figures
        gbw = [step["gbw_mhz"] for step in steps.values()]
        found[name] = {"corner": corner, "vdd": vdd, "low_supply": vdd != spec["vdd_v"],
                       "iref_ua": steps[f"{spec['vcm_v'][0]:g}"]["iref_ua"], "vcm": steps,
                       "gbw_ratio": max(gbw) / min(gbw)}
    return found


def output_stacks(predicted, spec):
    """Each output device's own VDS at OUT = Vcm at the edges of the range, against its saturation voltage."""
    found = []
    for name, case in predicted.items():
        for device, side, vcm in (("MPO", "PMOS side", max(spec["vcm_v"])), ("MNO", "NMOS side", min(spec["vcm_v"]))):
            facts = case["vcm"][f"{vcm:g}"]["devices"][device]
            found.append({"stack": "output device at the edge of the range", "side": side, "bound": "lower",
                          "corner": name, "vdd": case["vdd"], "value": facts["vds"], "limit": facts["vdsat"],
                          "margin": facts["vds"] - facts["vdsat"], "refused": not case["low_supply"]})
    return found


def _shortfalls(spec, predicted):
    """Every figure that misses its limit or aim, with where it missed and whether the sizing refuses it."""
    middle = sorted(spec["vcm_v"])[len(spec["vcm_v"]) // 2]
    found = []
    for name, case in predicted.items():
        steps = case["vcm"]
        largest = max(step["gbw_mhz"] for step in steps.values())
        for vcm, step in steps.items():
            # until the amplifier is sized from its specification, the gain at the edges of the range is reported
            gain_refused = float(vcm) == middle
            rules = [("GBW", step["gbw_mhz"], spec["gbw_min_mhz"], "MHz", True),
                     ("phase margin", step["pm_deg"], spec["phase_margin_min_deg"], "deg", True),
                     ("DC gain", step["dc_gain_db"], spec["dc_gain_min_db"], "dB", gain_refused),
                     ("cascode-node pole", min(step["cascode_pole_mhz"].values()),
                      spec["cascode_pole_gbw_min"] * largest, "MHz", False),
                     ("mirror pole", step["mirror_pole_mhz"], spec["cascode_pole_gbw_min"] * largest, "MHz", False),
                     ("p2 of the first-cut formula", step["p2_formula_mhz"], spec["p2_gbw_min"] * largest, "MHz",
                      False)]
            for check_name, value, least, unit, refused in rules:
                if value < least:
                    found.append({"check": check_name, "case": name, "vcm": float(vcm), "value": value,
                                  "limit": least, "unit": unit, "refused": refused and not case["low_supply"]})
        if case["gbw_ratio"] > spec["gbw_ratio_max"]:
            found.append({"check": "GBW ratio", "case": name, "vcm": None, "value": case["gbw_ratio"],
                          "limit": spec["gbw_ratio_max"], "unit": "", "refused": not case["low_supply"]})
    return found


def check(spec, predicted, stack_results):
    """Refuse a design that misses a limit of the sizing, naming the check, the corner, the Vcm and the shortfall.

    Returns the misses that are reported and not refused: every figure at the low supply, the pole rules,
    and the gain at the edges of the range.
    """
    equations.check_compensation_capacitance(spec["cc_units"] * MIM_UNIT_F, spec["load_pf"] * 1e-12)
    stacks.refuse([result for result in stack_results if result.get("refused", True)])
    misses = _shortfalls(spec, predicted)
    refused = [miss for miss in misses if miss["refused"]]
    if refused:
        miss = min(refused, key=lambda m: m["value"] / m["limit"] if m["check"] != "GBW ratio"
                   else m["limit"] / m["value"])
        raise SizingError(describe(miss))
    return misses


def describe(miss):
    where = miss["case"] + (f", Vcm {miss['vcm']:g} V" if miss["vcm"] is not None else "")
    if miss["check"] == "GBW ratio":
        return f"GBW ratio {miss['value']:.3g} at {where} is over {miss['limit']:g}"
    unit = f" {miss['unit']}" if miss["unit"] else ""
    return (f"{miss['check']} {miss['value']:.3g}{unit} at {where} is under {miss['limit']:.3g}{unit}, "
            f"short by {miss['limit'] - miss['value']:.2g}{unit}")


def stack_design():
    iref = 1e-6
    quiescent = iref * UNIT_SHARE * CLASS_AB_UNITS * OUTPUT_RATIO
    return {"output": {"density": quiescent / (OUTPUT_P["w"] * OUTPUT_RATIO) * OUTPUT_P["l"], "length": OUTPUT_P["l"]},
            "control": {"density": iref * UNIT_SHARE / (CONTROL["w"] * CONTROL_REPLICA_FINGERS) * CONTROL["l"],
                        "length": CONTROL["l"]},
            "output_peak": 1.6,
            "pair_n": {"density": iref * UNIT_SHARE / PAIR_N["w"] * PAIR_N["l"], "length": PAIR_N["l"]},
            "pair_p": {"density": iref * UNIT_SHARE / (PAIR_P["w"] * PAIR_P["fingers"]) * PAIR_P["l"],
                       "length": PAIR_P["l"]}}


def corners(root="."):
    """Process, temperature and passives of each corner of the specification."""
    return {c["name"]: (c["process"], c["temp"], c.get("res", "typical"))
            for c in characterise.read_corners(Path(root, characterise.CORNERS_FROM))}


def size(spec, root="."):
    found = corners(root)
    predicted = predict(spec, circuit.load("beta_bias", root), found, root)
    stack_results = stacks.check(stack_design(), {k: (v[0], v[1]) for k, v in found.items()},
                                 stacks.table_vgs(root)) + output_stacks(predicted, spec)
    misses = check(spec, predicted, stack_results)
    # the branch at balance against the tail of a lone pair, in units of Iref
    equations.check_cascode_current(UNIT_SHARE * (SINK_UNITS - REFERENCE_UNITS / 2), 2 * UNIT_SHARE * REFERENCE_UNITS)
    return {
        "cell": "rr_opamp",
        "ports": PORTS,
        "instances": INSTANCES,
        "devices": devices(),
        "resistors": resistors(),
        "capacitors": capacitors(spec["cc_units"]),
        "predicted": predicted,
        "misses": [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in miss.items()} for miss in misses],
        "stacks": [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in r.items()}
                   for r in stacks.worst(stack_results)],
    }
