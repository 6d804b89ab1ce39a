import numpy as np

from .. import characterise, dc_solver, device_arrays, grid
from . import beta_bias_model

# res_xhigh_po of the kit's model, 0.35 um wide, and its sheet resistance at each corner of the passives
SHEET_OHM = 2000.0
SHEET = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}
RESISTOR_WIDTH = 0.35
# the resistances that the search for the reference's resistor spans
RESISTANCE_RANGE = (20e3, 2e6)
# the start-up device is one finger as wide as the tables' own, because the kit bins its models on the finger's
# width and a narrow finger runs weaker than the tables say; its L is one of the tables'
STARTUP_WIDTH = characterise.FINGER
# the prediction report's tolerance, which the start-up device's current keeps beyond its bound
PREDICTION_TOLERANCE = 0.1

# unit devices of the matched groups
PAIR_UNIT = {"w": 5.0, "l": 2.0}
MIRROR_UNIT = {"w": 5.0, "l": 2.0}

PORTS = ["VDD", "VSS", "PD", "ISNK", "ISRC"]


def _effective_width(w):
    # the kit narrows bodies under 0.69 um for current crowding
    return w - 0.056 - 0.0672 * max(0.69 - w, 0)


def xhigh_po_resistance(w, l):
    weff = _effective_width(w)
    head = 188.2 / (weff + 1.41)
    return 2 * head + SHEET_OHM * (l - 0.0592) / weff


def xhigh_po_length(w, resistance):
    weff = _effective_width(w)
    head = 188.2 / (weff + 1.41)
    return (resistance - 2 * head) * weff / SHEET_OHM + 0.0592


def _mos(name, kind, unit, units, d, g, s, group=None):
    bulk = "VSS" if kind.startswith("nfet") else "VDD"
    device = {"name": name, "type": kind, "w": grid.snap(unit["w"] * units), "l": unit["l"], "fingers": units,
              "nets": {"d": d, "g": g, "s": s, "b": bulk}}
    if group:
        device["group"] = group
    return device


class BiasError(Exception):
    pass


def cases(spec, corners):
    """Every corner at the specification's supply and the low-supply crossings: name, corner and VDD."""
    found = [(name, name, spec["vdd_v"]) for name in corners]
    low = spec["low_supply_v"]
    return found + [(f"{name}_{low:g}".replace(".", "v"), name, low) for name in spec["low_supply_corners"]]


def predict(spec, described, context, resistance=None, held_on=True, select=None):
    """ISNK and the current from VDD of the op bench at every case, and with held_on the current from VDD with the
    start-up device held on, from the tables; resistance replaces the drawn resistor's value at tt, and select
    may name the cases."""
    stacked = device_arrays.stack(context)
    flat = described["devices"]
    outside = set(beta_bias_model.PULL_UP)
    devices = device_arrays.Devices([flat], stacked, outside)
    rows = [row for row in cases(spec, context["corners"]) if select is None or row[0] in select]
    ohms = resistance if resistance is not None else xhigh_po_resistance(described["resistors"][0]["w"],
                                                                         described["resistors"][0]["l"])
    scale = np.array([SHEET[context["corners"][corner][2]] / SHEET["typical"] for _, corner, _ in rows])
    positions = np.array([context["positions"][corner] for _, corner, _ in rows])
    vdd = np.array([value for _, _, value in rows], dtype=float)
    isnk, supply, unbiased = beta_bias_model.op(stacked, devices, positions[:, devices.kind], np.zeros(len(rows), int),
                                                vdd, ohms * scale, context.setdefault("references", {}))
    if held_on:
        held, settled = beta_bias_model.stuck(stacked, flat,
                                              lambda changed: device_arrays.Devices([changed], stacked, outside),
                                              positions, vdd, ohms * scale)
    else:
        held, settled = np.full(len(rows), np.nan), np.ones(len(rows), dtype=bool)
    found = {}
    for k, (name, corner, value) in enumerate(rows):
        if unbiased[k] or not settled[k]:
            raise BiasError(f"beta_bias at {name}: " + ("no running point" if unbiased[k] else
                                                        "the start-up device held on leaves no settled DC point"))
        found[name] = {"corner": corner, "vdd": value, "iref_ua": float(isnk[k] * 1e6),
                       "supply_ua": float(supply[k] * 1e6)}
        if held_on:
            found[name]["held_on_supply_ua"] = float(held[k] * 1e6)
    return found


def resistance_for(spec, described, context):
    """The resistor value that gives the specification's Iref at tt, from the tables."""
    target = np.log(spec["iref_ua"])

    def excess(logarithm):
        return np.array([target - np.log(predict(spec, described, context, float(np.exp(x)), held_on=False,
                                                 select=["tt"])["tt"]["iref_ua"]) for x in np.atleast_1d(logarithm)])
    found, outside = dc_solver.roots(excess, np.log([RESISTANCE_RANGE[0]]), np.log([RESISTANCE_RANGE[1]]), 1e-6)
    if outside[0]:
        raise BiasError(f"no resistor between {RESISTANCE_RANGE[0]:g} and {RESISTANCE_RANGE[1]:g} ohm gives "
                        f"{spec['iref_ua']:g} uA at tt")
    return float(np.exp(found[0]))


def startup_length(spec, described, context):
    """The longest start-up L of the tables whose current from VDD, with the device held on, keeps the
    specification's bound beyond the prediction's tolerance at every corner and crossing."""
    bound = spec["startup_held_min_ua"] / (1 - PREDICTION_TOLERANCE)

    def least(length):
        trial = {**described, "devices": [{**d, "l": float(length)} if d["name"] == "MNS" else d
                                          for d in described["devices"]]}
        return min(case["held_on_supply_ua"] for case in predict(spec, trial, context).values())
    for length in sorted(characterise.LENGTHS, reverse=True):
        if least(length) >= bound:
            return float(length)
    raise BiasError(f"a start-up device of {STARTUP_WIDTH:g} um by {min(characterise.LENGTHS):g} um held on draws "
                    f"under {bound:.3g} uA")


def size(spec, root=".", context=None):
    """beta_bias from its specification and the tables: the resistor for Iref at tt, and the start-up device
    whose held-on current keeps the startup_stuck fault visible at every corner and crossing."""
    context = context or device_arrays.context(root)
    device_arrays.stack(context)
    k_ratio = spec["k_ratio"]
    # the resistor's length and the start-up device's do not matter here: the searches replace them
    described = _described(k_ratio, 10.0, max(characterise.LENGTHS))
    resistance = resistance_for(spec, described, context)
    length = grid.snap(xhigh_po_length(RESISTOR_WIDTH, resistance))
    described = _described(k_ratio, length, max(characterise.LENGTHS))
    described = _described(k_ratio, length, startup_length(spec, described, context))
    predicted = predict(spec, described, context)
    described["predicted"] = {"iref_ua": round(predicted["tt"]["iref_ua"], 4),
                              "resistance_ohm": round(xhigh_po_resistance(RESISTOR_WIDTH, length), 1),
                              "cases": {name: {key: (round(value, 4) if isinstance(value, float) else value)
                                               for key, value in case.items()} for name, case in predicted.items()}}
    return described


def _described(k_ratio, length, startup_length):
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    weak = {"w": 0.42, "l": 20.0}
    switch = {"w": 1.0, "l": 0.5}
    # long and narrow where a device is off with full VDS across it in power-down, to keep its leakage down
    off_short = {"w": 0.42, "l": 1.0}
    off_long = {"w": 0.42, "l": 2.0}
    devices = [
        # core loop
        _mos("MN1", n, PAIR_UNIT, 2, "ng", "ng", "VSS", "pair"),
        _mos("MN2", n, PAIR_UNIT, 2 * k_ratio, "pg", "ng", "nr", "pair"),
        _mos("MN3", n, PAIR_UNIT, 2, "ISNK", "ng", "VSS", "pair"),
        _mos("MP1", p, MIRROR_UNIT, 2, "pg", "pg", "VDD", "mirror"),
        _mos("MP2", p, MIRROR_UNIT, 2, "ng", "pg", "VDD", "mirror"),
        _mos("MP3", p, MIRROR_UNIT, 2, "ISRC", "pg", "VDD", "mirror"),

        # start-up and its sense branch
        _mos("MNS", n, {"w": STARTUP_WIDTH, "l": startup_length}, 1, "VDD", "st", "ng"),
        _mos("MNSENSE", n, PAIR_UNIT, 1, "st", "ng", "VSS"),
        _mos("MPEN", p, {"w": 0.42, "l": 1.0}, 1, "pu0", "PD", "VDD"),
        _mos("MPU1", p, weak, 1, "pu1", "ng", "pu0"),
        _mos("MPU2", p, weak, 1, "pu2", "ng", "pu1"),
        _mos("MPU3", p, weak, 1, "st", "ng", "pu2"),

        # power-down
        _mos("MNPDG", n, switch, 1, "ng", "PD", "VSS"),
        _mos("MNPDS", n, switch, 1, "st", "PD", "VSS"),
        _mos("MPPDG", p, off_short, 1, "pg", "pdb", "VDD"),
        _mos("MPINV", p, off_long, 1, "pdb", "PD", "VDD"),
        _mos("MNINV", n, off_short, 1, "pdb", "PD", "VSS"),
    ]
    inner = "B" * (k_ratio // 2)
    groups = [
        {"name": "pair", "type": n, **PAIR_UNIT, "rail": "VSS", "members": {"A": "MN1", "B": "MN2", "C": "MN3"},
         "order": "D" + inner + "AC" + "B" * k_ratio + "CA" + inner + "D"},
        {"name": "mirror", "type": p, **MIRROR_UNIT, "rail": "VDD", "members": {"A": "MP1", "B": "MP2", "C": "MP3"},
         "order": "DABCCBAD"},
    ]
    resistors = [{"name": "R1", "type": "res_xhigh_po", "w": RESISTOR_WIDTH, "l": length,
                  "nets": {"p": "nr", "n": "VSS", "b": "VSS"}}]
    return {
        "cell": "beta_bias",
        "ports": PORTS,
        "devices": devices,
        "resistors": resistors,
        "groups": groups,
    }
