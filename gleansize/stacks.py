import math

from . import lookup
from .equations import thermal_voltage
# a weak-inversion device saturates at about 4 UT
SATURATION_UT = 4
SUPPLIES = (1.5, 1.425)
SIDES = {"PMOS side": "pfet_01v8_lvt", "NMOS side": "nfet_01v8_lvt"}


class StackError(Exception):
    pass


def margins(design, corner, temperature, vdd, vgs):
    """Each stack's margin in volts at one corner and supply; a negative margin is a shortfall.

    design holds a density (A per square) and L for the output devices, the class-AB control and each input
    pair, and the factor by which the output current rises over its quiescent value; vgs(device, corner,
    length, density, vsb) gives |VGS| from the tables.
    """
    saturation = SATURATION_UT * thermal_voltage(temperature)
    found = []
    for side, device in SIDES.items():
        output, control = design["output"], design["control"]
        reference = (vgs(device, corner, output["length"], output["density"], 0.0)
                     + vgs(device, corner, control["length"], control["density"], 0.0) + saturation)
        found.append({"stack": "class-AB reference", "side": side, "bound": "upper", "corner": corner, "vdd": vdd,
                      "value": reference, "limit": vdd, "margin": vdd - reference})
        drive = vgs(device, corner, output["length"], output["density"] * design["output_peak"], 0.0)
        found.append({"stack": "summing branch under the output gate", "side": side, "bound": "lower",
                      "corner": corner, "vdd": vdd, "value": drive, "limit": 2 * saturation,
                      "margin": drive - 2 * saturation})

    # the pairs' sources sit one saturation voltage from their rails
    pair_n, pair_p = design["pair_n"], design["pair_p"]
    lowest = vgs("nfet_01v8_lvt", corner, pair_n["length"], pair_n["density"], saturation) + saturation
    highest = vdd - vgs("pfet_01v8_lvt", corner, pair_p["length"], pair_p["density"], saturation) - saturation
    found.append({"stack": "input common-mode overlap", "side": "both pairs", "bound": "overlap", "corner": corner,
                  "vdd": vdd, "value": lowest, "limit": highest, "margin": highest - lowest})
    return found


def check(design, corners, vgs, supplies=SUPPLIES):
    """Every stack at every corner (name: process and temperature) and supply."""
    return [margin for corner, (_, temperature) in corners.items() for vdd in supplies
            for margin in margins(design, corner, temperature, vdd, vgs)]


def worst(results):
    """The least margin of each stack and side, with where it occurred."""
    least = {}
    for result in results:
        key = (result["stack"], result["side"], result.get("refused", True))
        if key not in least or result["margin"] < least[key]["margin"]:
            least[key] = result
    return list(least.values())


def refuse(results):
    """Raise for the worst shortfall of any stack, naming the stack, the corner and the shortfall."""
    short = [result for result in worst(results) if result["margin"] < 0]
    if short:
        result = min(short, key=lambda r: r["margin"])
        raise StackError(f"{result['stack']} ({result['side']}, {result['bound']} bound) misses at {result['corner']}, "
                         f"VDD {result['vdd']} V by {-result['margin'] * 1e3:.0f} mV")
    return results


def table_vgs(root=".", load=None):
    """|VGS| from the tables at a density.

    VGS hardly moves with VDS in saturation, so each device is looked up at VDS = VGS, as a diode, found by
    iteration and held to at least 0.1 V, where a weak-inversion device saturates. load(device, corner) may
    give the tables that a caller has loaded already; each answer is kept, because a search asks again.
    """
    tables = {}
    answers = {}

    def vgs(device, corner, length, density, vsb):
        if (device, corner, length, density, vsb) in answers:
            return answers[device, corner, length, density, vsb]
        key = (device, corner)
        if key not in tables:
            tables[key] = load(device, corner) if load else lookup.load(device, corner, root)
        vds = 0.4
        for _ in range(20):
            found = lookup.at_density(tables[key], length, vds, vsb, density)["vgs"]
            if math.isclose(found, vds, abs_tol=1e-4):
                break
            vds = min(max(found, 0.1), 1.4)
        answers[device, corner, length, density, vsb] = found
        return found
    return vgs
