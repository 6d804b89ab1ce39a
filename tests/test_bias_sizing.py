import copy
import re
import subprocess

import pytest

from conftest import ROOT
from gleansize import characterise, device_arrays, equations, netlist, spec
from gleansize.sizing import beta_bias

SPEC = spec.load(ROOT / "specs/beta_bias.toml")


@pytest.fixture(scope="module")
def context():
    done = subprocess.run(["make", "build/tables/complete"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    return device_arrays.context(ROOT)


@pytest.fixture(scope="module")
def sized(context):
    return beta_bias.size(SPEC, ROOT, context)


def test_thermal_voltage_at_27_c():
    assert equations.thermal_voltage(27) == pytest.approx(0.025865, abs=2e-6)


def test_resistor_length_inverts_the_kit_equation():
    length = beta_bias.xhigh_po_length(0.35, 72.6e3)
    assert beta_bias.xhigh_po_resistance(0.35, length) == pytest.approx(72.6e3, rel=1e-9)
    # 2000 ohm/sq over about 0.27 um of effective width
    assert 9.5 < length < 10.2


def test_the_drawn_resistor_gives_the_specified_iref_at_tt(sized):
    assert sized["predicted"]["iref_ua"] == pytest.approx(SPEC["iref_ua"], rel=0.005)
    (resistor,) = sized["resistors"]
    assert sized["predicted"]["resistance_ohm"] == pytest.approx(
        beta_bias.xhigh_po_resistance(resistor["w"], resistor["l"]), abs=0.1)


@pytest.mark.parametrize("factor, sense", [(0.99, 1), (1.01, -1)])
def test_iref_falls_as_the_resistor_grows(sized, context, factor, sense):
    ohms = sized["predicted"]["resistance_ohm"]
    found = beta_bias.predict(SPEC, sized, context, ohms * factor, held_on=False, select=["tt"])["tt"]["iref_ua"]
    assert sense * (found - sized["predicted"]["iref_ua"]) > 0


def held_on_least(sized, context, length):
    trial = copy.deepcopy(sized)
    next(device for device in trial["devices"] if device["name"] == "MNS")["l"] = length
    return min(case["held_on_supply_ua"] for case in beta_bias.predict(SPEC, trial, context).values())


def test_the_start_up_device_is_the_longest_that_keeps_its_bound(sized, context):
    device = next(device for device in sized["devices"] if device["name"] == "MNS")
    assert device["w"] == characterise.FINGER and device["fingers"] == 1
    bound = SPEC["startup_held_min_ua"] / (1 - beta_bias.PREDICTION_TOLERANCE)
    assert held_on_least(sized, context, device["l"]) >= bound
    longer = characterise.LENGTHS[characterise.LENGTHS.index(device["l"]) + 1]
    assert held_on_least(sized, context, longer) < bound
    # every corner and both crossings are judged, and the least lies at the low supply
    cases = sized["predicted"]["cases"]
    assert len(cases) == 9
    assert min(cases, key=lambda name: cases[name]["held_on_supply_ua"]) == "ss_cold_1v425"


def test_a_start_up_bound_that_no_length_meets_is_refused(sized, context):
    with pytest.raises(beta_bias.BiasError, match="held on draws under"):
        beta_bias.startup_length({**SPEC, "startup_held_min_ua": 1000.0}, sized, context)


def test_an_iref_that_no_resistor_gives_is_refused(sized, context):
    with pytest.raises(beta_bias.BiasError, match="no resistor between"):
        beta_bias.resistance_for({**SPEC, "iref_ua": 20.0}, sized, context)


def test_k_ratio_sets_the_pair(sized):
    widths = {device["name"]: device["w"] for device in sized["devices"]}
    assert widths["MN2"] == 8 * widths["MN1"]


def test_groups_are_common_centroid(sized):
    for group in sized["groups"]:
        order = group["order"]
        for letter in group["members"]:
            places = [i for i, c in enumerate(order) if c == letter]
            assert sum(places) / len(places) == pytest.approx((len(order) - 1) / 2)
        assert order[0] == order[-1] == "D"


def test_start_up_is_gated_by_the_sense_line(sized):
    devices = {device["name"]: device for device in sized["devices"]}
    assert devices["MNS"]["nets"]["g"] == "st"
    assert devices["MNSENSE"]["nets"] == {"d": "st", "g": "ng", "s": "VSS", "b": "VSS"}


def test_netlist_port_order(sized):
    text = netlist.render(sized)
    assert text.splitlines()[0].startswith("* written by gleansize netlist beta_bias")
    assert ".subckt beta_bias VDD VSS PD ISNK ISRC" in text
    assert not re.search(r"\bm=", text)
