import math

from .. import grid
from ..equations import thermal_voltage

# res_xhigh_po of the kit's model, 0.35 um wide
SHEET_OHM = 2000.0
RESISTOR_WIDTH = 0.35

# unit devices of the matched groups
PAIR_UNIT = {"w": 5.0, "l": 2.0}
MIRROR_UNIT = {"w": 5.0, "l": 2.0}

PORTS = ["VDD", "VSS", "PD", "ISNK", "ISRC"]


def reference_current(slope, ut, k_ratio, resistance):
    """Iref = n UT ln(K) / R of a beta multiplier in weak inversion."""
    return slope * ut * math.log(k_ratio) / resistance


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


def size(spec):
    ut = thermal_voltage(spec["temperature_c"])
    k_ratio = spec["k_ratio"]
    iref = spec["iref_ua"] * 1e-6
    resistance = spec["slope_factor"] * ut * math.log(k_ratio) / iref
    length = grid.snap(xhigh_po_length(RESISTOR_WIDTH, resistance))
    drawn = xhigh_po_resistance(RESISTOR_WIDTH, length)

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
        _mos("MNS", n, {"w": 2.0, "l": 0.5}, 1, "VDD", "st", "ng"),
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
        "assumptions": {"slope_factor": spec["slope_factor"], "thermal_voltage_v": round(ut, 6), "k_ratio": k_ratio,
                        "temperature_c": spec["temperature_c"]},
        "predicted": {"iref_ua": round(reference_current(spec["slope_factor"], ut, k_ratio, drawn) * 1e6, 4),
                      "resistance_ohm": round(drawn, 1)},
        "devices": devices,
        "resistors": resistors,
        "groups": groups,
    }
