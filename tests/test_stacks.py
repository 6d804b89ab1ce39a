import pytest

from gleansize import equations, stacks

DESIGN = {"output": {"density": 0.2e-6, "length": 1.0}, "control": {"density": 0.005e-6, "length": 2.0},
          "output_peak": 1.6, "pair_n": {"density": 0.15e-6, "length": 1.0},
          "pair_p": {"density": 0.004e-6, "length": 1.0}}
ROLES = {0.2e-6: "output", 0.32e-6: "peak", 0.005e-6: "control", 0.15e-6: "pair_n", 0.004e-6: "pair_p"}
VDD = 1.425
SATURATION = stacks.SATURATION_UT * equations.thermal_voltage(27)
COMFORTABLE = {"output": 0.5, "peak": 0.55, "control": 0.4, "pair_n": 0.5, "pair_p": 0.5}
DEVICE = {"PMOS side": "pfet_01v8_lvt", "NMOS side": "nfet_01v8_lvt"}


def provider(values):
    def vgs(device, corner, length, density, vsb):
        role = ROLES[min(ROLES, key=lambda d: abs(d - density))]
        return values.get((corner, device, role), COMFORTABLE[role])
    return vgs


def setting(stack, side, margin):
    """The one |VGS| that gives a stack this margin, with every other VGS comfortable."""
    if stack == "class-AB reference":
        return (DEVICE[side], "control"), VDD - COMFORTABLE["output"] - SATURATION - margin
    if stack == "summing branch under the output gate":
        return (DEVICE[side], "peak"), 2 * SATURATION + margin
    return ("nfet_01v8_lvt", "pair_n"), VDD - COMFORTABLE["pair_p"] - 2 * SATURATION - margin


CASES = [("class-AB reference", "PMOS side"), ("class-AB reference", "NMOS side"),
         ("summing branch under the output gate", "PMOS side"), ("summing branch under the output gate", "NMOS side"),
         ("input common-mode overlap", "both pairs")]


def run(stack, side, slow_margin, order):
    key, inside = setting(stack, side, 0.001)
    _, slow = setting(stack, side, slow_margin)
    values = {("fast",) + key: inside, ("slow",) + key: slow}
    corners = {name: ("tt", 27) for name in order}
    results = stacks.check(DESIGN, corners, provider(values), supplies=(VDD,))
    least = next(r for r in stacks.worst(results) if (r["stack"], r["side"]) == (stack, side))
    return results, least


@pytest.mark.parametrize("stack, side", CASES)
@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_a_stack_just_outside_its_bound_is_refused_at_its_corner(stack, side, order):
    results, least = run(stack, side, -0.001, order)
    assert least["corner"] == "slow"
    assert least["margin"] == pytest.approx(-0.001, abs=1e-9)
    with pytest.raises(stacks.StackError, match=rf"{stack} \({side}.*at slow, VDD 1.425 V by 1 mV"):
        stacks.refuse(results)


@pytest.mark.parametrize("stack, side", CASES)
@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_a_stack_just_inside_its_bound_passes_and_names_its_worst_corner(stack, side, order):
    results, least = run(stack, side, 0.0005, order)
    assert least["corner"] == "slow"
    assert least["margin"] == pytest.approx(0.0005, abs=1e-9)
    stacks.refuse(results)


def test_every_stack_is_checked_on_both_sides_at_both_supplies():
    results = stacks.check(DESIGN, {"tt": ("tt", 27)}, provider({}))
    assert {(r["stack"], r["side"]) for r in results} == set(CASES)
    assert {r["vdd"] for r in results} == set(stacks.SUPPLIES)


def test_the_lower_supply_binds_the_upper_bound():
    results = stacks.check(DESIGN, {"tt": ("tt", 27)}, provider({}))
    least = next(r for r in stacks.worst(results) if r["stack"] == "class-AB reference")
    assert least["vdd"] == 1.425


def test_stacks_from_missing_tables_are_refused(tmp_path):
    from gleansize import lookup
    vgs = stacks.table_vgs(tmp_path)
    with pytest.raises(lookup.TableError, match="missing"):
        stacks.check(DESIGN, {"tt": ("tt", 27)}, vgs)
