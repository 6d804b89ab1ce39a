import json
import subprocess

import pytest

from conftest import ROOT
from gleansize import spec
from gleansize.sizing import rr_opamp

CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def sized():
    """The design of the embedded specification, as make builds it."""
    done = subprocess.run(["make", "build/sizing/rr_opamp.json"], cwd=ROOT, capture_output=True, text=True,
                          timeout=3600)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads((ROOT / "build/sizing/rr_opamp.json").read_text())


def limits_hold(loaded, described):
    for name, case in described["predicted"].items():
        if case["low_supply"]:
            continue
        for step in case["vcm"].values():
            assert step["gbw_mhz"] >= loaded["gbw_min_mhz"], name
            assert step["pm_deg"] >= loaded["phase_margin_min_deg"], name
            assert step["dc_gain_db"] >= loaded["dc_gain_min_db"], name
            assert step["supply_ua"] <= loaded["supply_current_max_ua"], name
        assert case["gbw_ratio"] <= loaded["gbw_ratio_max"], name


def test_the_embedded_specification_s_design_holds_its_limits_and_the_cascode_rule(sized):
    loaded = spec.load(ROOT / "specs/rr_opamp.toml")
    limits_hold(loaded, sized)
    design = sized["design"]
    assert 1.2 <= (design["sink_units"] - design["tail_units"] / 2) / (2 * design["tail_units"]) <= 1.5


def largest_supply(described):
    return max(step["supply_ua"] for case in described["predicted"].values() for step in case["vcm"].values())


@pytest.mark.parametrize("name, differs", [
    ("rr_opamp_load_5pf.toml", lambda own, other: own["design"]["cc_units"] < other["design"]["cc_units"]),
    pytest.param("rr_opamp_low_power.toml", lambda own, other: largest_supply(own) < 40 < largest_supply(other),
                 marks=pytest.mark.xfail(raises=rr_opamp.SizingError, strict=True,
                                         reason="listed miss: the design is refused 1.8 uA over the supply limit")),
    pytest.param("rr_opamp_gbw_1p5.toml",
                 lambda own, other: own["design"]["tail_units"] > other["design"]["tail_units"],
                 marks=pytest.mark.xfail(raises=rr_opamp.SizingError, strict=True,
                                         reason="listed miss: the held design is refused 0.2 MHz under the GBW limit")),
])
def test_another_specification_gives_another_design_that_holds_its_limits(sized, name, differs):
    loaded = spec.load(CASES / name)
    described = rr_opamp.size(loaded, ROOT)
    assert differs(described, sized)
    limits_hold(loaded, described)


@pytest.mark.xfail(strict=True, reason="listed miss: the NMOS half of the class-AB control is off")
def test_both_halves_of_the_class_ab_control_conduct_at_every_case(sized):
    # a balanced translinear loop splits the right branch evenly between MPCTL and MNCTL; a tenth is loose
    for name, case in sized["predicted"].items():
        for vcm, step in case["vcm"].items():
            currents = [step["devices"][device]["current_ua"] for device in ("MPCTL", "MNCTL")]
            assert min(currents) >= 0.1 * max(currents), (name, vcm, currents)


def test_a_specification_out_of_reach_is_refused_with_its_check_corner_vcm_and_shortfall(sized):
    loaded = spec.load(CASES / "rr_opamp_out_of_reach.toml")
    with pytest.raises(rr_opamp.SizingError, match=r"supply current at least \S+ uA at ff_hot, which a GBW of 10 MHz "
                                                   r"at ss_cold, Vcm 0.2 V needs .* over by \S+ uA"):
        rr_opamp.size(loaded, ROOT)
