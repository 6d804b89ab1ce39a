import math
from pathlib import Path

import numpy as np

from .. import characterise, circuit, equations, lookup, stacks

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "PD"]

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


# per-corner predictions from the tables

def reference_current(bias, tables, temperature, passives, vdd=1.5):
    """beta_bias's Iref at a corner, where the two NMOS of the loop differ in VGS by Iref R.

    R is taken at the corner's sheet resistance (the kit's res_xhigh_po shows no temperature coefficient in
    ngspice), and the VGS from the tables, so that the slope factor and the body effect of the wide device
    follow the corner. The PMOS mirror feeds the narrow device from a drain near VDD minus one NMOS VGS, and
    the diode side at its own VSG, so the narrow side carries more by the PMOS output conductance.
    """
    resistance = bias["predicted"]["resistance_ohm"] * SHEET[passives] / SHEET["typical"]
    narrow, wide, mirror = (next(d for d in bias["devices"] if d["name"] == name) for name in ("MN1", "MN2", "MP1"))

    def excess(current):
        drop = current * resistance
        diode = lookup.at_density(tables[P], mirror["l"], 0.4, 0.0, current / mirror["w"] * mirror["l"])["vgs"]
        curve = tables[P].curve(mirror["l"], diode, 0.0)
        at_diode = np.exp(np.interp(diode, curve["vgs"], np.log(curve["id"])))
        guess = lookup.at_density(tables[N], narrow["l"], 0.4, 0.0, current / narrow["w"] * narrow["l"])["vgs"]
        curve = tables[P].curve(mirror["l"], min(max(vdd - guess, 0.05), 1.4), 0.0)
        ratio = np.exp(np.interp(diode, curve["vgs"], np.log(curve["id"]))) / at_diode
        vgs_narrow = lookup.at_density(tables[N], narrow["l"], 0.4, 0.0,
                                       ratio * current / narrow["w"] * narrow["l"])["vgs"]
        vgs_wide = lookup.at_density(tables[N], wide["l"], min(vdd - diode - drop, 1.4), min(drop, 0.8),
                                     current / wide["w"] * wide["l"])["vgs"]
        return vgs_narrow - vgs_wide - drop

    low, high = 0.05e-6, 5e-6
    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"no running point of beta_bias between {low * 1e6} and {high * 1e6} uA")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def _facts(table, length, vds, current, width):
    density = current / width * length
    return lookup.at_density(table, length, vds, 0.0, density)


def predict(spec, bias, corners, root="."):
    """GBW with each pair alone and with both, their ratio, the cascoded-Miller poles and the DC gain."""
    units = spec["cc_units"]
    found = {}
    for corner, (process, temperature, passives) in corners.items():
        tables = {device: lookup.load(device, corner, root) for device in (N, P)}
        iref = reference_current(bias, tables, temperature, passives)
        tail = iref * UNIT_SHARE * REFERENCE_UNITS
        cc = units * MIM_UNIT_F * MIM[passives] / MIM["typical"] / 2
        wp, wn = PAIR_P["w"] * PAIR_P["fingers"], PAIR_N["w"] * PAIR_N["fingers"]

        def gm_pair(device, width, current):
            return _facts(tables[device], 1.0, 0.4, current, width)["gm_id"] * current

        gm = {"nmos alone": gm_pair(N, wn, tail), "pmos alone": gm_pair(P, wp, tail),
              "both": gm_pair(N, wn, tail / 2) + gm_pair(P, wp, tail / 2)}
        ideal = {key: equations.gbw_hz(value, 2 * cc) for key, value in gm.items()}

        # output stage at its quiescent current
        quiescent = iref * UNIT_SHARE * CLASS_AB_UNITS * OUTPUT_RATIO
        out_p = _facts(tables[P], OUTPUT_P["l"], 0.75, quiescent, OUTPUT_P["w"] * OUTPUT_RATIO)
        out_n = _facts(tables[N], OUTPUT_N["l"], 0.75, quiescent, OUTPUT_N["w"] * OUTPUT_RATIO)
        gm_out = (out_p["gm_id"] + out_n["gm_id"]) * quiescent
        gds_out = quiescent * (out_p["gm_id"] / out_p["gm_gds"] + out_n["gm_id"] / out_n["gm_gds"])
        c1 = out_p["cgg"] * OUTPUT_P["w"] * OUTPUT_RATIO + out_n["cgg"] * OUTPUT_N["w"] * OUTPUT_RATIO

        # summing branch at its cascode current
        branch = iref * UNIT_SHARE * SINK_UNITS - tail / 2
        casc_p = _facts(tables[P], CASCODE_P["l"], 0.2, branch, CASCODE_P["w"] * CASCODE_P_FINGERS)
        casc_n = _facts(tables[N], CASCODE_N["l"], 0.2, branch, CASCODE_N["w"] * CASCODE_N_FINGERS)
        source = _facts(tables[P], SOURCE["l"], 0.2, branch + tail / 2, SOURCE["w"] * SOURCE_FINGERS)
        sink = _facts(tables[N], NMOS_UNIT["l"], 0.2, branch + tail / 2, NMOS_UNIT["w"] * SINK_UNITS)
        gm_cas = min(casc_p["gm_id"], casc_n["gm_id"]) * branch
        ro_upper = casc_p["gm_gds"] * (source["gm_gds"] / (source["gm_id"] * (branch + tail / 2)))
        ro_lower = casc_n["gm_gds"] * (sink["gm_gds"] / (sink["gm_id"] * (branch + tail / 2)))
        r_gate = 1 / (1 / ro_upper + 1 / ro_lower)
        c_fold = (casc_p["cgg"] * CASCODE_P["w"] * CASCODE_P_FINGERS
                  + source["cgd"] * SOURCE["w"] * SOURCE_FINGERS)

        # the folding node's own resistance lies far above 1/gm of the cascode
        responses = {key: cascoded_miller(value, 1e12, c_fold, gm_cas, r_gate, c1, gm_out, 1 / gds_out,
                                          spec["load_pf"] * 1e-12, 2 * cc) for key, value in gm.items()}
        gbw = {key: response["gbw_mhz"] for key, response in responses.items()}
        found[corner] = {"iref_ua": iref * 1e6, "gbw_mhz": gbw,
                         "gbw_ideal_mhz": {key: value / 1e6 for key, value in ideal.items()},
                         "gbw_ratio": max(gbw.values()) / min(gbw.values()), "c1_pf": c1 * 1e12,
                         "gm_out_us": gm_out * 1e6, "cascode_pole_mhz": gm_cas / (2 * math.pi * c_fold) / 1e6,
                         "dc_gain_db": min(r["dc_gain_db"] for r in responses.values()),
                         "pm_deg": min(r["pm_deg"] for r in responses.values()),
                         "gain_margin_db": min(r["gain_margin_db"] for r in responses.values()),
                         "p2_mhz": responses["both"]["p2_mhz"]}
    return found


def cascoded_miller(gm_in, r_fold, c_fold, gm_cas, r_gate, c_gate, gm_out, r_out, c_load, cc):
    """Open-loop response of the two-stage macromodel with Cc from OUT to the cascode source.

    Nodes are the folding node, the output gates and OUT; the cascode carries the folding node's current to
    the gates. Returns the DC gain, the unity-gain frequency, the phase margin, the gain margin and the
    magnitude of the second pole, which is one of a complex pair when Cc sits on the cascode source.
    """
    conductance = np.array([[1 / r_fold + gm_cas, 0, 0], [-gm_cas, 1 / r_gate, 0], [0, gm_out, 1 / r_out]])
    capacitance = np.array([[c_fold + cc, 0, -cc], [0, c_gate, 0], [-cc, 0, c_load + cc]])
    poles = sorted(np.abs(np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))))
    frequencies = np.logspace(-1, 9, 4001)
    gains = []
    for f in frequencies:
        s = 2j * math.pi * f
        y = np.array([[1 / r_fold + s * c_fold + gm_cas + s * cc, 0, -s * cc],
                      [-gm_cas, 1 / r_gate + s * c_gate, 0],
                      [-s * cc, gm_out, 1 / r_out + s * c_load + s * cc]], dtype=complex)
        gains.append(np.linalg.solve(y, np.array([gm_in, 0, 0], dtype=complex))[2])
    gains = np.array(gains)
    magnitude = np.abs(gains)
    phase = np.unwrap(np.angle(gains))
    phase -= phase[0]
    crossing = int(np.argmax(magnitude < 1))
    if magnitude[0] < 1 or crossing == 0:
        raise SizingError("the macromodel has no unity-gain crossing")
    unity = float(np.interp(0, -np.log(magnitude[crossing - 1:crossing + 1]), frequencies[crossing - 1:crossing + 1]))
    margin = 180 + math.degrees(float(np.interp(unity, frequencies, phase)))
    below = np.flatnonzero(phase < -math.pi)
    gain_margin = -20 * math.log10(magnitude[below[0]]) if len(below) else math.inf
    return {"dc_gain_db": 20 * math.log10(magnitude[0]), "gbw_mhz": unity / 1e6, "pm_deg": margin,
            "p2_mhz": poles[1] / (2 * math.pi) / 1e6,
            "gain_margin_db": gain_margin}


def check(spec, predicted, stack_results):
    """Refuse a design that misses a sizing target, naming the check, the corner and the shortfall."""
    least = min(predicted, key=lambda c: min(predicted[c]["gbw_mhz"].values()))
    gbw_least = min(predicted[least]["gbw_mhz"].values())
    if gbw_least < spec["gbw_min_mhz"]:
        raise SizingError(f"GBW {gbw_least:.3g} MHz at {least} is under {spec['gbw_min_mhz']:g} MHz")
    for corner, figures in predicted.items():
        if figures["gbw_ratio"] > spec["gbw_ratio_max"]:
            raise SizingError(f"GBW ratio {figures['gbw_ratio']:.2f} at {corner} is over {spec['gbw_ratio_max']:g}")
        if figures["pm_deg"] < spec["phase_margin_min_deg"]:
            raise SizingError(f"phase margin {figures['pm_deg']:.1f} deg at {corner} is under "
                              f"{spec['phase_margin_min_deg']:g} deg")
        if figures["dc_gain_db"] < spec["dc_gain_min_db"]:
            raise SizingError(f"DC gain {figures['dc_gain_db']:.1f} dB at {corner} is under {spec['dc_gain_min_db']:g} dB")
        largest = max(figures["gbw_mhz"].values())
        if figures["p2_mhz"] < spec["p2_gbw_min"] * largest:
            raise SizingError(f"p2 {figures['p2_mhz']:.1f} MHz at {corner} is under {spec['p2_gbw_min']:g} times "
                              f"the GBW of {largest:.2f} MHz")
        if figures["cascode_pole_mhz"] < spec["cascode_pole_gbw_min"] * largest:
            raise SizingError(f"cascode-node pole {figures['cascode_pole_mhz']:.1f} MHz at {corner} is under "
                              f"{spec['cascode_pole_gbw_min']:g} times the GBW of {largest:.2f} MHz")
    equations.check_compensation_capacitance(spec["cc_units"] * MIM_UNIT_F, spec["load_pf"] * 1e-12)
    stacks.refuse(stack_results)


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
                                 stacks.table_vgs(root))
    check(spec, predicted, stack_results)
    # the branch at balance against the tail of a lone pair, in units of Iref
    equations.check_cascode_current(UNIT_SHARE * (SINK_UNITS - REFERENCE_UNITS / 2), 2 * UNIT_SHARE * REFERENCE_UNITS)
    return {
        "cell": "rr_opamp",
        "ports": PORTS,
        "instances": [{"name": "XBIAS", "cell": "beta_bias", "nets": ["VDD", "VSS", "PD", "pb", "nb"]}],
        "devices": devices(),
        "resistors": resistors(),
        "capacitors": capacitors(spec["cc_units"]),
        "predicted": predicted,
        "stacks": [{k: (round(v, 4) if isinstance(v, float) else v) for k, v in r.items()}
                   for r in stacks.worst(stack_results)],
    }
