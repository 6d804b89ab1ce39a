"""First node voltages for the amplifier's benches, from the sizing's own DC point.

Each bench that steps Vcm includes the file that `write` makes, so that every DC point starts from the tool's
solution at the typical process, the nearest temperature and the nearest Vcm, instead of gmin stepping from
nothing. A .nodeset is only a first guess: ngspice releases it and solves the circuit as it stands, and falls
back to gmin stepping where Newton's method does not settle from it.
"""
import json
import math
from pathlib import Path

from . import circuit, device_arrays

# the benches' names for the block's instance and for the net on its output port
INSTANCE = "xdut"
OUTPUT = "out"
# a deck knows its temperature and Vcm, not its process, so the typical process stands for each; numparam does
# not know temper, so each deck sets this parameter from its .temp ($temp) before its first reset
TEMPERATURE = "nodeset_temperature"
PROCESS = "tt"
# a net that the prediction holds at a rail has every device on it off there, where the tables' current is
# no guide to its voltage; a first guess on the rail held ngspice to gmin stepping, so such a net is left out
RAIL_GAP = 1e-3


class NodesetError(ValueError):
    pass


def _level(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise NodesetError(f"{where} is {value!r}, not a voltage")
    return float(value)


def _text(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def choice(levels, variable="vcm"):
    """An expression of a deck's variable that picks the value of its nearest level: levels maps each level to
    a voltage or to an inner expression."""
    ordered = sorted(levels.items())
    expression = _text(ordered[-1][1])
    for (level, value), (upper, _) in reversed(list(zip(ordered, ordered[1:]))):
        expression = f"{variable} < {(level + upper) / 2:.6g} ? {_text(value)} : {expression}"
    return expression if len(ordered) == 1 else f"({expression})"


def lines(predicted, temperatures, output_net="OUT"):
    """The .nodeset lines of a sizing's prediction: every inner net of the block at each case's temperature
    and Vcm, and the bench's output net at Vcm, which the follower holds. temperatures maps the cases to use,
    one for each temperature, to their temperature."""
    if not temperatures:
        raise NodesetError("no case is named for the nodeset")
    voltages = {}
    count = 0
    for case, temperature in temperatures.items():
        try:
            steps = predicted[case]["vcm"]
            supply = _level(predicted[case]["vdd"], f"VDD of {case}")
        except (KeyError, TypeError):
            raise NodesetError(f"the prediction holds no case {case} with its VDD") from None
        if len(steps) < 1:
            raise NodesetError(f"the prediction of {case} holds no Vcm")
        for vcm, step in steps.items():
            if "fault" in step:
                raise NodesetError(f"{case} at Vcm {vcm} V has no DC point: {step['fault']}")
            if not isinstance(step.get("nodes"), dict) or not step["nodes"]:
                raise NodesetError(f"{case} at Vcm {vcm} V holds no node voltages")
            count += 1
            for net, value in step["nodes"].items():
                level = _level(value, f"{net} of {case} at Vcm {vcm} V")
                if not RAIL_GAP < level < supply - RAIL_GAP:
                    level = None
                voltages.setdefault(net, {}).setdefault(temperature, {})[_level(float(vcm), f"Vcm {vcm}")] = level
    short = sorted(net for net, found in voltages.items() if sum(map(len, found.values())) != count)
    if short:
        raise NodesetError(f"the prediction lacks a voltage of {', '.join(short)} at some case or Vcm")
    found = []
    for net, by_temperature in sorted(voltages.items()):
        if net == output_net or any(None in levels.values() for levels in by_temperature.values()):
            continue
        inner = {temperature: choice(levels) for temperature, levels in by_temperature.items()}
        found.append(f".nodeset v({INSTANCE}.{net.lower()})={{{choice(inner, TEMPERATURE)}}}")
    found.append(f".nodeset v({OUTPUT})={{vcm}}")
    return found


def typical_cases(predicted, corners):
    """The cases of the typical process at the specification's supply, each with its temperature."""
    supply = max(case["vdd"] for case in predicted.values())
    found = {}
    for name, case in predicted.items():
        process, temperature, passives = corners.get(case["corner"], (None, None, None))
        if process == PROCESS and passives == "typical" and case["vdd"] == supply:
            found[name] = temperature
    if len(set(found.values())) != len(found):
        raise NodesetError(f"two typical cases share a temperature: {', '.join(sorted(found))}")
    return found


def render(cell, predicted, corners):
    cases = typical_cases(predicted, corners)
    return "\n".join([f"* first node voltages of {cell} at {', '.join(cases)} for each Vcm, from its sizing; "
                      f"generated by `python -m gleansize nodeset {cell}`, do not edit"]
                     + lines(predicted, cases)) + "\n"


def path_of(cell, root="."):
    return Path(root, "build", "nodesets", f"{cell}.spice")


def write(cell, root="."):
    source = circuit.sizing_path(cell, root)
    try:
        predicted = json.loads(Path(source).read_text())["predicted"]
    except FileNotFoundError:
        raise NodesetError(f"{source} is missing: size {cell} first") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise NodesetError(f"{source} holds no prediction") from None
    path = path_of(cell, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, predicted, device_arrays.corners(root)))
    return path
