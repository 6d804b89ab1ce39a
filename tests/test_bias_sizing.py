import copy
import re

import pytest

from gleansize import circuit, equations, netlist, spec
from gleansize.sizing import beta_bias


@pytest.fixture
def sized():
    return beta_bias.size(spec.load("specs/beta_bias.toml"))


def test_thermal_voltage_at_27_c():
    assert equations.thermal_voltage(27) == pytest.approx(0.025865, abs=2e-6)


def test_resistance_from_the_reference_equation():
    # 1.35 x 25.865 mV x ln 8 over 1 uA
    assert beta_bias.reference_current(1.35, 0.025865, 8, 72.61e3) == pytest.approx(1.0e-6, rel=1e-3)


def test_resistor_length_inverts_the_kit_equation():
    length = beta_bias.xhigh_po_length(0.35, 72.6e3)
    assert beta_bias.xhigh_po_resistance(0.35, length) == pytest.approx(72.6e3, rel=1e-9)
    # 2000 ohm/sq over about 0.27 um of effective width
    assert 9.5 < length < 10.2


def test_first_cut_predicts_the_target(sized):
    assert sized["predicted"]["iref_ua"] == pytest.approx(1.0, abs=0.005)
    assert sized["assumptions"]["slope_factor"] == 1.35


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


@pytest.mark.parametrize("change, words", [
    (lambda c: c["devices"][0].update(w=0.83, fingers=2), "finger width 0.415 um is under 0.42 um"),
    (lambda c: c["devices"][0].update(l=0.345), "L 0.345 um is under 0.35 um"),
    (lambda c: c["devices"][0].update(type="nokit_fet"), "unknown type 'nokit_fet'"),
    (lambda c: c["devices"][1].update(fingers=15, w=75.0), "MN2 has 15 fingers but 16 places"),
])
def test_bad_description_is_refused(sized, change, words):
    broken = copy.deepcopy(sized)
    change(broken)
    with pytest.raises(circuit.CircuitError, match=words):
        circuit.check(broken)


def test_just_legal_device_is_accepted(sized):
    legal = copy.deepcopy(sized)
    legal["devices"][0].update(w=0.84, fingers=2, l=0.35)
    circuit.check(legal)
