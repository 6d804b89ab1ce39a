import json
import math

import pytest

from conftest import ROOT
from gleansize import operating_point, spec
from gleansize.sizing import rr_opamp

SPEC = spec.load(ROOT / "specs/rr_opamp.toml")


@pytest.fixture(scope="module")
def context(amplifier_context):
    return amplifier_context


def test_an_instance_s_devices_take_its_nets():
    inner = {"ports": ["A", "B"], "devices": [{"name": "M1", "nets": {"d": "A", "g": "x", "s": "B", "b": "B"}}]}
    outer = {"devices": [], "instances": [{"name": "X1", "cell": "inner", "nets": ["top", "VSS"]}]}
    (device,) = operating_point.flatten(outer, {"inner": inner})
    assert device["name"] == "X1.M1" and device["nets"] == {"d": "top", "g": "X1.x", "s": "VSS", "b": "VSS"}


def test_the_mirror_pole_against_a_hand_calculation(context):
    design = json.loads((ROOT / "tests/cases/rr_opamp_design.json").read_text())
    circuit = rr_opamp.described(design, context["bias"])
    (found,) = rr_opamp.predict_circuits(SPEC, [circuit], context, {"ff_hot": [1.3]}, facts=True)
    figures = found["ff_hot"]["vcm"]["1.3"]
    facts = figures["facts"]

    # every capacitance on the gate line: the gates of both upper sources, the drain of MPC1, the floating
    # source's two ends and the power-down switch
    on_gate = {"MPS1": ("cgs", "cgd", "cgb"), "MPS2": ("cgs", "cgd", "cgb"), "MPC1": ("cgd", "cdb"),
               "MPF": ("cgs", "csb"), "MNF": ("cgd", "cdb"), "MPPDM": ("cgd", "cdb")}
    total = sum(facts[name][part] for name, parts in on_gate.items() for part in parts)
    hand = facts["MPS1"]["gm"] / (2 * math.pi * total) / 1e6
    assert figures["mirror_pole_mhz"] == pytest.approx(hand, rel=1e-6)
    # nearly all of the line's capacitance is the gates of the upper sources
    assert 0.1 < total * 1e12 < 10
    gates = sum(facts[name][part] for name in ("MPS1", "MPS2") for part in ("cgs", "cgd", "cgb"))
    assert gates > 0.7 * total
