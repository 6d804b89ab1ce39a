import copy
import math

from .. import characterise, equations, lookup
from ..device_arrays import Devices
from ..operating_point import flatten
from . import rr_opamp as amplifier
from . import rr_opamp_model
from .beta_bias import xhigh_po_length

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
# the gain path keeps L of 1 um or more, because the PMOS has almost no intrinsic gain at 0.35 um
LEAST_LENGTH = 1.0
# the deciding cases of the search, at every Vcm, and its budgets in candidate designs: the first pass, each later
# round, and the later rounds that a case missing at the whole prediction may start (architecture, Prediction cost)
DECIDING = ("ss_cold", "tt", "ff_hot")
FIRST_PASS = 200
LATER_ROUND = 50
WIDENINGS = 2
# the loop that the search and its refusal judge: still the open loop, driven at INP with INN held, which reads
# the phase margin high. On the follower's own loop, which the ac bench measures, the committed design is
# predicted 2 to 11.5 deg lower, and from the first cut this search is refused after one step.
LOOP = "open"
# candidates within this of the best least margin are told apart by their least margin at the crossings
TIE = 0.1
# an improvement smaller than this, in margin, ends a step
PROGRESS = 1e-2
# the most fingers of one group, a bound on area where a step gains the least margin almost nothing
MOST_FINGERS = 200
SCALE = 1.25
# the best single steps whose pairs are tried when no single step raises the least margin
PAIRS = 6

# the variables that each figure depends on, which the search moves when that figure is the least margin
LEVERS = {
    "DC gain": ["cascode_p.l", "source.l", "cascode_n.l", "pair_n.l", "output_p.fingers", "output_n.fingers",
                "output_p.l", "cascode_p_diode", "cascode_n.fingers", "cascode_p.fingers", "source.fingers",
                "drop_l"],
    "phase margin": ["cc_units", "cc_p_units", "output_p.fingers", "output_n.fingers", "output_p.l",
                     "cascode_p.l", "source.fingers", "cascode_p.fingers", "cascode_n.fingers"],
    "GBW": ["pair_p.fingers", "tail", "cc_units", "source.fingers", "source.l", "cascode_p.fingers"],
    "GBW ratio": ["pair_n.fingers", "pair_n.l", "pair_p.fingers", "reference_p", "reference_n"],
    "supply current": ["tail", "output_p.fingers", "output_n.fingers", "sink_units"],
}


class DesignError(rr_opamp_model.SizingError):
    pass


def unit_current(context, corner, vdd, length):
    """The current of one mirror finger of the bias lines at a corner: beta_bias's ISNK over the two fingers
    of its diode, solved with the bias diodes of L length at their own voltages."""
    unit = amplifier.bias_unit(length)
    devices = [amplifier._mos("MPB", P, unit, amplifier.REFERENCE_UNITS, "pb", "pb", "VDD"),
               amplifier._mos("MNB", N, unit, amplifier.REFERENCE_UNITS, "nb", "nb", "VSS")]
    flat = flatten({"devices": devices, "instances": [{"name": rr_opamp_model.BIAS, "cell": "beta_bias",
                                                       "nets": ["VDD", "VSS", "PD", "pb", "nb"]}]},
                   {"beta_bias": context["bias"]})
    grid = amplifier.stack(context)
    resistance = amplifier.reference_resistance(context["bias"], context["corners"][corner][2])
    found = rr_opamp_model.bias_point(grid, Devices([flat], grid, rr_opamp_model.STARTUP), context["positions"][corner],
                                      vdd, resistance, context.setdefault("references", {}))
    return found["MPB"] / amplifier.REFERENCE_UNITS


def _fingers(current, length, density, width):
    return max(1, math.ceil(current * length / (width * density) - 1e-9))


def first_cut(spec, context):
    """A design from the specification and the tables, in the order of the sizing procedure.

    Cc is the least whole number of MIM units that holds 0.22 CL. The tail follows from the least GBW aim at
    the slow corner with the high capacitor corner; where the supply limit leaves the output pair of that tail
    short of a limit at the fast corners, the tail steps down, to the least that holds the GBW limit at most.
    The PMOS pair is sized into deep weak inversion and the NMOS pair to the same gm/ID at its lone-pair
    density. The summing current is the least that holds the thesis's cascode rule, the summing devices and
    the control sit at their specified densities, the output pair from the margins that the network predicts
    at the fast corners, and the references put the cascode and switch lines where the tables place the
    devices they bias.
    """
    MIM, MIM_UNIT_F = amplifier.MIM, amplifier.MIM_UNIT_F
    vdd = spec["vdd_v"]
    slow, typical, fast = "ss_cold", "tt", "ff_hot"
    for corner in (slow, typical, fast):
        if corner not in context["corners"]:
            raise DesignError(f"the first cut needs the corner {corner}, which the specification lacks")
    load = spec["load_pf"] * 1e-12
    density = {key: spec[f"{key}_density_ua"] * 1e-6 for key in ("pair_p", "summing", "control", "output")}
    density["summing_length"] = spec["summing_length_um"]

    # Cc
    cc_units = math.ceil(equations.min_compensation_capacitance(load) / MIM_UNIT_F - 1e-9)

    # tail from the least GBW aim, and from the limit: a lone pair's device carries one tail's units
    unit = {corner: unit_current(context, corner, vdd, LEAST_LENGTH) for corner in (slow, typical, fast)}
    cc_slow = cc_units * MIM_UNIT_F * MIM[context["corners"][slow][2]] / MIM["typical"]
    tables = {corner: amplifier.tables(context, corner) for corner in (slow, typical, fast)}
    gm_id_p = lookup.at_density(tables[slow][P], LEAST_LENGTH, 0.4, 0.4, density["pair_p"])["gm_id"]
    aim, least = (max(1, math.ceil(2 * math.pi * spec[key] * 1e6 * cc_slow / (gm_id_p * unit[slow]) - 1e-9))
                  for key in ("gbw_aim_mhz", "gbw_min_mhz"))
    refuse_out_of_reach(spec, least, unit, slow, fast)
    best = None
    for tail in range(aim, least - 1, -1):
        design, margin = _cut(spec, context, tail, cc_units, unit, tables, density)
        if best is None or margin > best[1]:
            best = design, margin
        if margin >= 0:
            break
    return best[0]


def sinks(tail):
    """The least and the most sink units that hold the thesis's cascode rule with a tail of tail units."""
    least, largest = (ratio * 2 * tail + tail / 2 for ratio in equations.CASCODE_RATIO)
    return math.ceil(least - 1e-9), math.floor(largest + 1e-9)


def refuse_out_of_reach(spec, tail, unit, slow, fast):
    """Refuse a specification whose GBW limit needs more current than its supply limit allows.

    tail is the least that holds the GBW limit at the slow corner with the PMOS pair alone; it and the least
    summing current of the cascode rule with it draw at least their units of current from VDD at the fast
    corner.
    """
    least = (tail + 2 * sinks(tail)[0]) * unit[fast] * 1e6
    if least > spec["supply_current_max_ua"]:
        least_vcm = min(spec["vcm_v"])
        limit = spec["supply_current_max_ua"]
        raise DesignError(f"supply current at least {least:.3g} uA at {fast}, which a GBW of "
                          f"{spec['gbw_min_mhz']:g} MHz at {slow}, Vcm {least_vcm:g} V needs with a tail of {tail} "
                          f"units, is over {limit:g} uA, over by {least - limit:.3g} uA")


def _cut(spec, context, tail, cc_units, unit, tables, density):
    """The first cut for one tail, in mirror units, with every other group sized from it, and the least margin
    of its output pair."""
    FINGER = amplifier.FINGER
    typical = "tt"

    # pairs: PMOS in deep weak inversion, NMOS at the PMOS's gm/ID at its own lone-pair density
    pair_p = _fingers(tail * unit[typical], LEAST_LENGTH, density["pair_p"], FINGER)
    lone_p = tail * unit[typical] / (pair_p * FINGER) * LEAST_LENGTH
    target = lookup.at_density(tables[typical][P], LEAST_LENGTH, 0.4, 0.4, lone_p)["gm_id"]
    try:
        lone_n = lookup.at_gm_id(tables[typical][N], LEAST_LENGTH, 0.4, 0.4, target)["density"]
    except lookup.RangeError:
        raise DesignError(f"no NMOS density gives the PMOS pair's gm/ID of {target:.3g} S/A") from None
    pair_n = _fingers(tail * unit[typical], LEAST_LENGTH, lone_n, FINGER)

    # summing circuit at the least current of the cascode rule
    sink = sinks(tail)[0]
    branch = (sink - tail / 2) * unit[typical]
    length = density["summing_length"]
    summing = {"source": _fingers(sink * unit[typical], length, density["summing"], FINGER),
               "cascode_p": _fingers(branch, length, density["summing"], FINGER),
               "cascode_n": _fingers(branch, length, density["summing"], FINGER)}
    diode_p = _fingers(unit[typical], length, density["summing"], FINGER)
    diode_n = _fingers(unit[typical], length, density["summing"], FINGER)

    # class-AB control and its replicas at the control density, one replica unit of the reference current
    class_ab = 1
    replica = _fingers(class_ab * unit[typical], amplifier.CONTROL_LENGTH, density["control"], FINGER)
    control = max(replica, round(replica * branch / 2 / (class_ab * unit[typical])))

    # output pair: the replica finger at the output density sets L, and the p2 rule sets the ratio
    lengths = [length for length in characterise.LENGTHS if length >= LEAST_LENGTH]
    output_l = {kind: min(lengths, key=lambda length, width=width: abs(
        class_ab * unit[typical] / width * length - density["output"]))
        for kind, width in ((P, FINGER), (N, amplifier.OUTPUT_N_FINGER))}

    # references: the cascode diodes' drop and the switch lines where the pairs run out of headroom
    facts_p = lookup.at_density(tables[typical][P], output_l[P], 0.4, 0.0,
                                class_ab * unit[typical] / FINGER * output_l[P])
    drop = facts_p["vgs"] / 2
    resistance = drop / unit[typical]
    drop_l = round(xhigh_po_length(amplifier.DROP_WIDTH, resistance), 2)
    # the reference diodes have the searched tail's geometry
    reference_p = reference_fingers(tables[typical][P], amplifier.REFERENCE_UNIT, unit[typical], lone_p, drop,
                                    tail * unit[typical])
    reference_n = reference_fingers(tables[typical][N], amplifier.REFERENCE_UNIT, unit[typical], lone_n, drop,
                                    tail * unit[typical])
    design = {"tail_units": tail, "sink_units": sink, "class_ab_units": class_ab, "bias_l": LEAST_LENGTH,
            "pair_p": {"l": LEAST_LENGTH, "fingers": pair_p}, "pair_n": {"l": LEAST_LENGTH, "fingers": pair_n},
            "source": {"l": length, "fingers": summing["source"]},
            "cascode_p": {"l": length, "fingers": summing["cascode_p"]}, "cascode_p_diode": diode_p,
            "cascode_n": {"l": length, "fingers": summing["cascode_n"]}, "cascode_n_diode": diode_n,
            "control": {"fingers": control}, "control_replica": replica,
            "output_p": {"l": output_l[P], "fingers": 1}, "output_n": {"l": output_l[N], "fingers": 1},
            "reference_p": reference_p, "reference_n": reference_n, "drop_l": drop_l,
            "cc_units": cc_units, "cc_p_units": cc_units // 2}

    # output pair: the fingers that the network finds best at the fast corners
    (design["output_p"]["fingers"], design["output_n"]["fingers"]), margin = output_pair(spec, context, design)
    return design, margin


def hold(spec, context, searched, trail, progress=None):
    """hold_low_supply() on the searched design, with its whole prediction and a row in trail."""
    design = hold_low_supply(spec, context, searched)
    held = evaluate(spec, context, [design], None)[0]
    trail.append({"round": len(trail), "margin": round(held["score"], 4), "least": _where(held["least"]),
                  "move": "held at the low supply: " + describe_move(searched, design)})
    if progress:
        progress(trail[-1])
    return design, held["predicted"]


def hold_low_supply(spec, context, design):
    """The searched design held at the low supply: the bias mirrors at the specification's bias L, and the
    control replicas at the density that gives the control's VGS where it has the least VDS.

    A tail at the least L loses current as its VDS falls with the supply and at the top of the common-mode range,
    and the control, with gp - gn across it, carries less than its replicas at one VGS, so the class-AB current
    falls with the supply. Both corrections follow the search: it judges the open loop, whose phase margin reads
    high, and with them in the first cut it spent the phase margin that they give on GBW.
    """
    held = copy.deepcopy(design)
    held["bias_l"] = spec["bias_length_um"]
    slow = "ss_cold"
    if slow not in context["corners"]:
        raise DesignError(f"the low-supply hold needs the corner {slow}, which the specification lacks")
    current = held["class_ab_units"] * unit_current(context, slow, spec["vdd_v"], held["bias_l"])
    output_l = {P: held["output_p"]["l"], N: held["output_n"]["l"]}
    held["control_replica"] = replica_fingers(spec, amplifier.tables(context, slow), current, output_l,
                                              design["control_replica"])
    return held


def replica_fingers(spec, table, current, output_l, replica):
    """The control replicas' fingers, from the control's density at replica fingers.

    The translinear loop holds the output density only where each control transistor has the VGS of its
    replica. The replicas are diodes; the control transistors have gp - gn across them, least at the low supply
    and the slow corner, and there carry less at one VGS than their replicas. The replicas therefore run at
    the density at which a diode has the control's VGS there, and the side that loses more sets their count.
    """
    length = amplifier.CONTROL_LENGTH
    vsg = lookup.at_density(table[P], output_l[P], 0.4, 0.0, current / amplifier.FINGER * output_l[P])["vgs"]
    vgs = lookup.at_density(table[N], output_l[N], 0.4, 0.0,
                            current / amplifier.OUTPUT_N_FINGER * output_l[N])["vgs"]
    across = spec["low_supply_v"] - vsg - vgs
    if across <= 0:
        raise DesignError(f"the output pair's VGS leaves the class-AB control {across:.3g} V at "
                          f"{spec['low_supply_v']:g} V")
    control_density = current / (amplifier.FINGER * replica) * length
    found = []
    for kind in (P, N):
        control_vgs = lookup.at_density(table[kind], length, across, 0.0, control_density)["vgs"]
        diode = lookup.at_vgs(table[kind], length, control_vgs, 0.0, control_vgs)["density"]
        found.append(current * length / (amplifier.FINGER * diode))
    return max(1, round(min(found)))


# the output NMOS fingers and the PMOS-to-NMOS finger ratios of the output pair's first cut
OUTPUT_N = (2, 3, 4, 6, 8, 12, 16, 24)
OUTPUT_SPLIT = (1, 2, 3, 4, 6, 8)


def output_pair(spec, context, design):
    """The output pair's fingers with the largest least margin of DC gain, phase margin and supply current at
    the fast corners, where GBW is largest and the output devices have least headroom, and that margin.

    The NMOS fingers set Iq together with the PMOS's, and the ratio of PMOS to NMOS fingers sets which device
    is left short of VDS at the edges of the common-mode range, so both are searched on a grid, each pair
    predicted at every Vcm at ff_hot and at the highest Vcm at ff_cold.
    """
    select = {name: vcm for name, vcm in (("ff_hot", spec["vcm_v"]), ("ff_cold", [max(spec["vcm_v"])]))
              if name in context["corners"]}
    # a case without a DC point is judged as the least margin there
    judged = ("DC gain", "phase margin", "supply current", "operating point")

    pairs = [(n * split, n) for n in OUTPUT_N for split in OUTPUT_SPLIT if n * split <= MOST_FINGERS]
    trials = []
    for pair in pairs:
        trial = copy.deepcopy(design)
        trial["output_p"]["fingers"], trial["output_n"]["fingers"] = pair
        trials.append(trial)
    predictions = amplifier.predict_many(spec, trials, context, select, loop=LOOP)
    least = [min((m["margin"] for m in amplifier.margins(spec, predicted) if m["check"] in judged),
                 default=-math.inf) for predicted in predictions]
    # the fewest fingers where margins tie
    ranked = sorted(((margin, -sum(pair), pair) for margin, pair in zip(least, pairs)), reverse=True)
    return ranked[0][2], ranked[0][0]


def reference_fingers(table, unit_geometry, unit, lone_density, drop, tail, largest=100):
    """Fingers of a gm-control reference diode, which carries one unit: its VGS and the drop place the switch's
    gate where the pair at its lone-pair density leaves the tail source its saturation voltage, as near as a
    diode of up to largest fingers can."""
    pair = lookup.at_density(table, LEAST_LENGTH, 0.4, 0.4, lone_density)
    saturation = lookup.at_density(table, unit_geometry["l"], 0.4, 0.0, tail / (2 * unit_geometry["w"])
                                   * unit_geometry["l"])["vdsat"]
    wanted = pair["vgs"] + saturation - drop

    def error(fingers):
        density = unit / (fingers * unit_geometry["w"]) * unit_geometry["l"]
        try:
            return abs(lookup.at_density(table, unit_geometry["l"], 0.4, 0.0, density)["vgs"] - wanted)
        except lookup.RangeError:
            return math.inf
    return min(range(1, largest + 1), key=error)


def _get(design, key):
    group, _, field = key.partition(".")
    return design[group][field] if field else design[group]


def _set(design, key, value):
    group, _, field = key.partition(".")
    if field:
        design[group][field] = value
    else:
        design[group] = value


def moves(design, levers):
    """Every design one step away along the levers, each within the cascode rule and the tables' L."""
    lengths = [length for length in characterise.LENGTHS if length >= LEAST_LENGTH]
    found = []

    def add(change):
        moved = copy.deepcopy(design)
        change(moved)
        if legal(moved) and moved != design and moved not in found:
            found.append(moved)

    for lever in levers:
        if lever == "tail":
            for step in (-1, 1):
                def change(d, step=step):
                    tail = d["tail_units"] + step
                    if tail < 1:
                        return
                    scale = tail / d["tail_units"]
                    d["tail_units"] = tail
                    # the sinks follow within the cascode rule, which a rounded scale can leave
                    least, largest = sinks(tail)
                    d["sink_units"] = min(max(round(d["sink_units"] * scale), least), largest)
                    for group in ("source", "cascode_p", "cascode_n"):
                        d[group]["fingers"] = max(1, round(d[group]["fingers"] * scale))
                    d["pair_p"]["fingers"] = max(1, round(d["pair_p"]["fingers"] * scale))
                add(change)
        elif lever.endswith(".l"):
            group = lever[:-2]
            index = lengths.index(design[group]["l"])
            for step in (-1, 1):
                if 0 <= index + step < len(lengths):
                    def change(d, group=group, length=lengths[index + step]):
                        # the density stays, so W grows with L, except at the output, whose ratio sets Iq
                        if group in ("source", "cascode_p", "cascode_n", "pair_n"):
                            d[group]["fingers"] = max(1, round(d[group]["fingers"] * length / d[group]["l"]))
                        d[group]["l"] = length
                    add(change)
        elif lever == "drop_l":
            for factor in (1 / SCALE, SCALE):
                add(lambda d, factor=factor: _set(d, "drop_l", round(d["drop_l"] * factor, 2)))
        else:
            value = _get(design, lever)
            step = max(1, round(value * (SCALE - 1)))
            # the sinks' legal range under the cascode rule can be narrower than a step
            steps = (-step, step, -1, 1) if lever == "sink_units" and step > 1 else (-step, step)
            for change in steps:
                add(lambda d, lever=lever, change=change: _set(d, lever, value + change))
    return found


def legal(design):
    least, largest = sinks(design["tail_units"])
    counts = [design[group]["fingers"] for group in ("pair_p", "pair_n", "source", "cascode_p", "cascode_n",
                                                      "control", "output_p", "output_n")]
    counts += [design[key] for key in ("cascode_p_diode", "cascode_n_diode", "control_replica", "reference_p",
                                       "reference_n", "class_ab_units")]
    # each side of Cc keeps a third of its units at least: the network and the schematic were seen to part
    # where one side held a single unit of fourteen, with the phase margin gone on the schematic
    side = math.ceil(design["cc_units"] / 3)
    return (least <= design["sink_units"] <= largest and 1 <= min(counts) and max(counts) <= MOST_FINGERS
            and side <= design["cc_p_units"] <= design["cc_units"] - side and design["drop_l"] > 1.0)


def objective(spec, predicted, stack_results):
    """The least margin of every judged figure at the specification's supply, or, where a stack misses, how far
    it misses, and the least margin at the low-supply crossings."""
    judged = [m for m in amplifier.margins(spec, predicted) if not m["low_supply"]]
    crossing = min((m["margin"] for m in amplifier.margins(spec, predicted) if m["low_supply"]), default=math.inf)
    stack_margin = min((r["margin"] for r in stack_results if r.get("refused", True)), default=math.inf)
    least = min(judged, key=lambda m: m["margin"])
    if stack_margin < 0:
        return stack_margin * 100 - 10, {"check": "headroom stack", "margin": stack_margin}, crossing
    return least["margin"], least, crossing


def evaluate(spec, context, designs, select, starts=None):
    """Each design's least margin at the selected cases, its least and its crossing margin, with the design, its
    prediction and the unknowns of its DC points, all designs solved together."""
    keeps = [{} for _ in designs]
    predictions = amplifier.predict_many(spec, designs, context, select, starts, keeps, loop=LOOP)
    found = []
    for design, predicted, keep in zip(designs, predictions, keeps):
        try:
            stacks_found = amplifier.stack_results_of(spec, design, context) + amplifier.output_stacks(predicted, spec)
        except lookup.RangeError as error:
            # a density off the tables' range leaves a stack unjudged, and the design is not taken
            found.append({"score": -math.inf, "least": {"check": "headroom stack", "error": str(error)},
                          "crossing": -math.inf, "design": design, "predicted": predicted, "start": keep})
            continue
        score, least, crossing = objective(spec, predicted, stacks_found)
        found.append({"score": score, "least": least, "crossing": crossing, "design": design,
                      "predicted": predicted, "start": keep})
    return found


def choose(results):
    """The result of the best least margin, where those within TIE of it are told apart by the crossings."""
    best = max(result["score"] for result in results)
    close = [result for result in results if result["score"] >= best - TIE]
    return max(close, key=lambda result: (result["crossing"], result["score"]))


def deciding_cases(spec, context):
    names = [name for name, _, _ in amplifier.cases(spec, context["corners"])]
    missing = [name for name in DECIDING if name not in names]
    if missing:
        raise DesignError(f"the search needs the corners {missing}, which the specification lacks")
    crossings = [name for name, _, vdd in amplifier.cases(spec, context["corners"]) if vdd != spec["vdd_v"]]
    return {name: list(spec["vcm_v"]) for name in list(DECIDING) + crossings}


def search(spec, context, current, select, budget, trail, progress=None):
    """Move the levers of the least margin a step at a time while the least margin grows, within budget
    candidate designs; returns the last design's result and the candidates spent."""
    spent = 0
    previous = None
    every = sorted({lever for group in LEVERS.values() for lever in group})
    while spent < budget and current["score"] < 1:
        design = current["design"]
        tried = []
        best = None
        again = _repeat(previous, design) if previous else None
        for levers in (LEVERS.get(current["least"].get("check"), every), every, None):
            if levers is None:
                # a pair of steps, where margins of two figures bind together and no single step helps
                leading = sorted(tried, key=lambda result: -result["score"])[:PAIRS]
                candidates = [combined for k, first in enumerate(leading) for second in leading[k + 1:]
                              if legal(combined := _combine(design, first["design"], second["design"]))]
            else:
                candidates = moves(design, levers)
                if again is not None and legal(again):
                    candidates = [again] + [candidate for candidate in candidates if candidate != again]
                    again = None
            candidates = [c for c in candidates if all(c != result["design"] for result in tried)]
            candidates = candidates[:budget - spent]
            if not candidates:
                continue
            tried += evaluate(spec, context, candidates, select, [current["start"]] * len(candidates))
            spent += len(candidates)
            improving = [result for result in tried if result["score"] >= current["score"] + PROGRESS]
            if improving:
                best = choose(improving)
                break
            if spent >= budget:
                break
        if best is None:
            break
        trail.append({"round": len(trail), "margin": round(best["score"], 4), "least": _where(best["least"]),
                      "move": describe_move(design, best["design"])})
        if progress:
            progress(trail[-1])
        previous, current = design, best
    return current, spent


def improve(spec, context, design, progress=None, origin="first cut"):
    """The search from a design: a first pass at the deciding cases, then the whole prediction, and a later round
    for each case at the specification's supply that the whole prediction finds below the deciding cases' least
    margin, a bounded number of times. Returns the design, one row for each step and the whole prediction."""
    select = deciding_cases(spec, context)
    current = evaluate(spec, context, [design], select)[0]
    def listed(names):
        return ", ".join(f"{name} ({', '.join(f'{v:g}' for v in select[name])})" for name in names)
    crossings = [name for name in select if name not in DECIDING]
    trail = [{"round": 0, "margin": round(current["score"], 4), "least": _where(current["least"]),
              "move": f"{origin}; deciding cases {listed(DECIDING)}; crossings, for ties, {listed(crossings)}"}]
    if progress:
        progress(trail[0])
    budget = FIRST_PASS
    for widening in range(WIDENINGS + 1):
        current, spent = search(spec, context, current, select, budget, trail, progress)
        full = evaluate(spec, context, [current["design"]], None)[0]
        judged = [m for m in amplifier.margins(spec, full["predicted"]) if not m["low_supply"]]
        worst = min(judged, key=lambda m: m["margin"])
        if widening == WIDENINGS or worst["case"] in select or worst["margin"] >= current["score"]:
            break
        # a case outside the deciding ones is now the least: it joins them, and a later round starts
        select[worst["case"]] = list(spec["vcm_v"])
        current = evaluate(spec, context, [current["design"]], select)[0]
        trail.append({"round": len(trail), "margin": round(current["score"], 4), "least": _where(current["least"]),
                      "move": f"{worst['case']} joins the deciding cases"})
        if progress:
            progress(trail[-1])
        budget = LATER_ROUND
    return current["design"], trail, full["predicted"]


def _repeat(before, after):
    """after moved again by the step that led from before to it; a change of L takes the next table L."""
    lengths = [length for length in characterise.LENGTHS if length >= LEAST_LENGTH]
    found = copy.deepcopy(after)
    for key, value in after.items():
        if isinstance(value, dict):
            if value.get("l") != before[key].get("l"):
                index = lengths.index(value["l"]) + (1 if value["l"] > before[key]["l"] else -1)
                if not 0 <= index < len(lengths):
                    return None
                found[key]["l"] = lengths[index]
                if "fingers" in value:
                    found[key]["fingers"] = max(1, round(value["fingers"] * lengths[index] / value["l"]))
            elif value.get("fingers") != before[key].get("fingers"):
                found[key]["fingers"] = max(1, 2 * value["fingers"] - before[key]["fingers"])
        elif value != before[key]:
            found[key] = round(2 * value - before[key], 2) if isinstance(value, float) else 2 * value - before[key]
    return found


def _combine(base, first, second):
    """base with the changes of both first and second."""
    found = copy.deepcopy(first)
    for key, value in second.items():
        if isinstance(value, dict):
            for field, inner in value.items():
                if inner != base[key][field]:
                    found[key][field] = inner
        elif value != base[key]:
            found[key] = value
    return found


def _where(least):
    if "error" in least:
        return least["error"]
    if least.get("case") is None:
        return least["check"]
    where = least["case"] + (f", Vcm {least['vcm']:g} V" if least.get("vcm") is not None else "")
    return f"{least['check']} at {where}"


def describe_move(before, after):
    changes = []
    for key in sorted(set(before) | set(after)):
        if before[key] != after[key]:
            if isinstance(before[key], dict):
                changes += [f"{key} {field} {before[key][field]:g} to {after[key][field]:g}"
                            for field in before[key] if before[key][field] != after[key][field]]
            else:
                changes.append(f"{key} {before[key]:g} to {after[key]:g}")
    return ", ".join(changes)
