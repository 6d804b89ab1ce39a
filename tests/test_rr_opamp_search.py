import copy
import json

import pytest

from conftest import ROOT
from gleansize import spec
from gleansize.sizing import rr_opamp, rr_opamp_design

SPEC = spec.load(ROOT / "specs/rr_opamp.toml")


@pytest.fixture(scope="module")
def context(amplifier_context):
    return amplifier_context


def standin_step(vcm, design):
    """Figures that meet every aim but the GBW ratio, which the NMOS pair's fingers set at the top of the range."""
    gbw = {0.2: 1.5, 0.75: 2.0, 1.3: 1.0 + 0.05 * design["pair_n"]["fingers"]}[vcm]
    return {"dc_gain_db": 90.0, "gbw_mhz": gbw, "pm_deg": 65.0, "supply_ua": 30.0,
            "devices": {"MPO": {"vds": 0.3, "vdsat": 0.1}, "MNO": {"vds": 0.3, "vdsat": 0.1}}}


@pytest.fixture
def standin(monkeypatch):
    """The search with a stand-in for the prediction; returns the list of designs that it was asked for."""
    asked = []

    def predict_many(loaded, designs, context, select=None, starts=None, keeps=None, diffusion=True, loop="follower"):
        found = []
        for design in designs:
            asked.append(design)
            predicted = {}
            for name, corner, vdd in rr_opamp.cases(loaded, context["corners"]):
                if select is not None and name not in select:
                    continue
                steps = {f"{vcm:g}": standin_step(vcm, design) for vcm in (select or {}).get(name, loaded["vcm_v"])}
                gbw = [step["gbw_mhz"] for step in steps.values()]
                predicted[name] = {"corner": corner, "vdd": vdd, "low_supply": vdd != loaded["vdd_v"],
                                   "vcm": steps, "gbw_ratio": max(gbw) / min(gbw)}
            found.append(predicted)
        if keeps is not None:
            for keep in keeps:
                keep.clear()
        return found
    monkeypatch.setattr(rr_opamp, "predict_many", predict_many)
    monkeypatch.setattr(rr_opamp_design.amplifier, "stack_results_of", lambda *arguments: [])
    return asked


def test_the_search_forms_the_gbw_ratio_at_its_deciding_cases(context, standin):
    """Design review E1: the ratio can bind only where all three Vcm of a corner are predicted together."""
    design = json.loads((ROOT / "tests/cases/rr_opamp_design.json").read_text())
    design["pair_n"]["fingers"] = 4
    select = rr_opamp_design.deciding_cases(SPEC, context)
    for name in rr_opamp_design.DECIDING:
        assert select[name] == SPEC["vcm_v"]
    start = rr_opamp_design.evaluate(SPEC, context, [design], select)[0]
    assert start["least"]["check"] == "GBW ratio" and start["score"] < 0
    found, trail, predicted = rr_opamp_design.improve(SPEC, context, design)
    assert found["pair_n"]["fingers"] > 4
    assert max(case["gbw_ratio"] for case in predicted.values()) <= SPEC["gbw_ratio_max"]
    assert any("pair_n fingers" in row["move"] for row in trail)


def test_the_search_spends_no_more_than_its_budget(context, standin):
    design = json.loads((ROOT / "tests/cases/rr_opamp_design.json").read_text())
    design["pair_n"]["fingers"] = 1
    current = rr_opamp_design.evaluate(SPEC, context, [design], rr_opamp_design.deciding_cases(SPEC, context))[0]
    standin.clear()
    _, spent = rr_opamp_design.search(SPEC, context, current, rr_opamp_design.deciding_cases(SPEC, context), 7, [])
    assert spent <= 7 and len(standin) == spent


def result(score, crossing, name):
    return {"score": score, "crossing": crossing, "design": name}


@pytest.mark.parametrize("order", [0, 1])
def test_candidates_within_the_tie_are_told_apart_by_the_crossings(order):
    """Design review E2: of two candidates 0.05 apart, the one with the better crossing margin is taken."""
    results = [result(0.50, -2.0, "best at the deciding cases"), result(0.45, -1.0, "best at the crossings")]
    chosen = rr_opamp_design.choose(results[::-1] if order else results)
    assert chosen["design"] == "best at the crossings"


@pytest.mark.parametrize("order", [0, 1])
def test_a_candidate_past_the_tie_is_not_taken_for_its_crossings(order):
    results = [result(0.50, -2.0, "best at the deciding cases"),
               result(0.50 - rr_opamp_design.TIE - 0.001, 5.0, "best at the crossings")]
    chosen = rr_opamp_design.choose(results[::-1] if order else results)
    assert chosen["design"] == "best at the deciding cases"


def test_a_deciding_corner_that_the_specification_lacks_is_refused(context):
    lacking = copy.deepcopy(context)
    del lacking["corners"]["tt"]
    with pytest.raises(rr_opamp_design.DesignError, match="needs the corners \\['tt'\\]"):
        rr_opamp_design.deciding_cases(SPEC, lacking)


class FakeLookup:
    """Table facts for replica_fingers: VGS of the output pair and the control at fixed values, and each kind's
    diode density."""

    def __init__(self, output_vgs, diode):
        self.output_vgs, self.diode = output_vgs, diode

    def at_density(self, table, length, vds, vsb, density):
        return {"vgs": 0.4 if length == rr_opamp.CONTROL_LENGTH else self.output_vgs}

    def at_vgs(self, table, length, vds, vsb, vgs):
        return {"density": self.diode[table]}


TABLES = {rr_opamp_design.P: "pmos", rr_opamp_design.N: "nmos"}
OUTPUT_L = {rr_opamp_design.P: 3.0, rr_opamp_design.N: 3.0}
CURRENT = 0.3e-6


@pytest.mark.parametrize("losing", ["pmos", "nmos"])
def test_the_side_that_loses_more_sets_the_replicas(monkeypatch, losing):
    diode = {"pmos": 1e-9, "nmos": 1e-9, losing: 3e-9}
    monkeypatch.setattr(rr_opamp_design, "lookup", FakeLookup(0.5, diode))
    found = rr_opamp_design.replica_fingers(SPEC, TABLES, CURRENT, OUTPUT_L, 11)
    assert found == round(CURRENT * rr_opamp.CONTROL_LENGTH / (rr_opamp.FINGER * 3e-9))


@pytest.mark.parametrize("vgs, refused", [(SPEC["low_supply_v"] / 2 + 0.0005, True),
                                          (SPEC["low_supply_v"] / 2 - 0.0005, False)])
def test_an_output_pair_that_leaves_the_control_no_vds_is_refused(monkeypatch, vgs, refused):
    monkeypatch.setattr(rr_opamp_design, "lookup", FakeLookup(vgs, {"pmos": 1e-9, "nmos": 1e-9}))
    if refused:
        with pytest.raises(rr_opamp_design.DesignError, match="leaves the class-AB control"):
            rr_opamp_design.replica_fingers(SPEC, TABLES, CURRENT, OUTPUT_L, 11)
    else:
        assert rr_opamp_design.replica_fingers(SPEC, TABLES, CURRENT, OUTPUT_L, 11) >= 1


def test_the_hold_gives_the_bias_mirrors_their_length_and_the_replicas_the_controls_vgs(context):
    """A replica diode carries more than the control at one VGS, so the hold leaves fewer replicas and changes
    nothing else."""
    design = json.loads((ROOT / "tests/cases/rr_opamp_design.json").read_text())
    held = rr_opamp_design.hold_low_supply(SPEC, context, design)
    assert design["bias_l"] == 1.0 and held["bias_l"] == SPEC["bias_length_um"]
    assert held["control_replica"] < design["control_replica"]
    assert {k: v for k, v in held.items() if k not in ("bias_l", "control_replica")} == \
        {k: v for k, v in design.items() if k not in ("bias_l", "control_replica")}


def test_the_hold_needs_the_slow_corner(context):
    lacking = copy.deepcopy(context)
    del lacking["corners"]["ss_cold"]
    design = json.loads((ROOT / "tests/cases/rr_opamp_design.json").read_text())
    with pytest.raises(rr_opamp_design.DesignError, match="needs the corner ss_cold"):
        rr_opamp_design.hold_low_supply(SPEC, lacking, design)
