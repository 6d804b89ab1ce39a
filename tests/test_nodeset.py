import subprocess

import pytest

from conftest import ROOT, bench_printed
from gleansize import nodeset

INCLUDE = ".include $ROOT/build/nodesets/rr_opamp.spice"
TESTS = ROOT / "build/tests"


def step(**nodes):
    return {"dc_gain_db": 90.0, "nodes": nodes}


def prediction(**steps):
    return {"tt": {"corner": "tt", "vdd": 1.5, "vcm": steps}}


TT = {"tt": 27}


def test_the_choice_picks_the_value_of_the_nearest_level():
    expression = nodeset.choice({0.2: 0.1, 0.75: 0.5, 1.3: 0.9})
    assert expression == "(vcm < 0.475 ? 0.1 : vcm < 1.025 ? 0.5 : 0.9)"
    # the same levels given in the other order
    assert nodeset.choice({1.3: 0.9, 0.75: 0.5, 0.2: 0.1}) == expression
    assert nodeset.choice({0.75: 0.5}) == "0.5"
    assert nodeset.choice({85: "(b)", -40: "(a)"}, "t") == "(t < 22.5 ? (a) : (b))"


def test_every_inner_net_is_set_and_out_follows_vcm():
    found = nodeset.lines(prediction(**{"0.2": step(gp=0.96, fl1=0.26, OUT=0.2),
                                        "1.3": step(gp=0.98, fl1=0.25, OUT=1.3)}), TT)
    assert found == [".nodeset v(xdut.fl1)={(vcm < 0.75 ? 0.26 : 0.25)}",
                     ".nodeset v(xdut.gp)={(vcm < 0.75 ? 0.96 : 0.98)}",
                     ".nodeset v(out)={vcm}"]


def test_each_temperature_takes_its_own_case():
    predicted = {"tt_cold": {"corner": "tt_cold", "vdd": 1.5, "vcm": {"0.2": step(gp=0.90), "1.3": step(gp=0.92)}},
                 "tt_hot": {"corner": "tt_hot", "vdd": 1.5, "vcm": {"0.2": step(gp=1.00), "1.3": step(gp=1.02)}}}
    # the cases named in either order
    for temperatures in ({"tt_cold": -40, "tt_hot": 85}, {"tt_hot": 85, "tt_cold": -40}):
        assert nodeset.lines(predicted, temperatures)[0] == (
            ".nodeset v(xdut.gp)={(nodeset_temperature < 22.5 ? (vcm < 0.75 ? 0.9 : 0.92) : (vcm < 0.75 ? 1 : 1.02))}")


def test_the_typical_cases_at_the_supply_stand_for_their_temperatures():
    corners = {"tt": ("tt", 27, "typical"), "tt_hot": ("tt", 85, "typical"), "ff_hot": ("ff", 85, "typical"),
               "tt_low": ("tt", 27, "low")}
    predicted = {name: {"corner": name, "vdd": 1.5, "vcm": {}} for name in corners}
    predicted["tt_1v425"] = {"corner": "tt", "vdd": 1.425, "vcm": {}}
    assert nodeset.typical_cases(predicted, corners) == {"tt": 27, "tt_hot": 85}
    corners["tt_again"] = ("tt", 85, "typical")
    predicted["tt_again"] = {"corner": "tt_again", "vdd": 1.5, "vcm": {}}
    with pytest.raises(nodeset.NodesetError, match="share a temperature"):
        nodeset.typical_cases(predicted, corners)


# just inside and just outside the gap to each rail, in both orders of Vcm
@pytest.mark.parametrize("low, high, kept", [(0.0011, 1.4989, True), (0.0009, 1.0, False), (0.5, 1.4991, False),
                                             (1.4991, 0.5, False), (1.0, 0.0009, False)])
def test_a_net_held_at_a_rail_is_left_out(low, high, kept):
    found = nodeset.lines(prediction(**{"0.2": step(nmir=low, gp=0.9), "1.3": step(nmir=high, gp=0.9)}), TT)
    assert any("xdut.nmir" in line for line in found) == kept
    assert any("xdut.gp" in line for line in found)


@pytest.mark.parametrize("predicted, temperatures, words", [
    (prediction(**{"0.2": step(gp=0.96)}), {}, "no case is named"),
    ({}, TT, "no case tt"),
    ({"tt": {"vcm": {"0.2": step(gp=0.96)}}}, TT, "no case tt with its VDD"),
    ({"tt": {"vdd": 1.5, "vcm": {}}}, TT, "holds no Vcm"),
    (prediction(**{"0.2": {"fault": "the DC point did not settle in 200 Newton steps"}}), TT, "has no DC point"),
    (prediction(**{"0.2": {"dc_gain_db": 90.0}}), TT, "holds no node voltages"),
    (prediction(**{"0.2": step(gp=0.96, fl1=0.26), "1.3": step(gp=0.98)}), TT, "lacks a voltage of fl1"),
    (prediction(**{"0.2": step(gp="high")}), TT, "gp of tt at Vcm 0.2 V is 'high'"),
    (prediction(**{"0.2": step(gp=float("nan"))}), TT, "is nan"),
])
def test_a_missing_or_garbled_prediction_is_refused(predicted, temperatures, words):
    with pytest.raises(nodeset.NodesetError, match=words):
        nodeset.lines(predicted, temperatures)


def test_a_missing_sizing_is_refused(tmp_path):
    with pytest.raises(nodeset.NodesetError, match="size rr_opamp first"):
        nodeset.write("rr_opamp", tmp_path)
    (tmp_path / "build/sizing").mkdir(parents=True)
    (tmp_path / "build/sizing/rr_opamp.json").write_text("{\"design\": {}")
    with pytest.raises(nodeset.NodesetError, match="holds no prediction"):
        nodeset.write("rr_opamp", tmp_path)


def variant(name, replacement):
    """A copy of the ac bench under build/tests with its nodeset line replaced, and a configuration for it."""
    deck = (ROOT / "benches/opamp_ac.sp").read_text()
    assert INCLUDE in deck
    TESTS.mkdir(parents=True, exist_ok=True)
    (TESTS / f"opamp_ac_{name}.sp").write_text(deck.replace(INCLUDE, replacement))
    configuration = TESTS / f"opamp_{name}.toml"
    configuration.write_text(f'include = "signoff/opamp.toml"\n\n[[bench]]\nname = "ac_{name}"\n'
                             f'deck = "build/tests/opamp_ac_{name}.sp"\n')
    return configuration.relative_to(ROOT)


def agree(first, second):
    assert first.keys() == second.keys()
    for corner in first:
        assert first[corner].keys() == second[corner].keys()
        for name, bound in (("gain_db", 0.01), ("pm_deg", 0.05)):
            assert first[corner][name] == pytest.approx(second[corner][name], abs=bound), (corner, name)
        for name in ("gbw_mhz", "gbw_ratio"):
            assert first[corner][name] == pytest.approx(second[corner][name], rel=1e-3), (corner, name)


@pytest.fixture(scope="module")
def extracted_build():
    done = subprocess.run(["make", "build/nodesets/rr_opamp.spice", "build/netlists/rr_opamp.spice",
                           "build/gds/rr_opamp.gds"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr


# the corners farthest from tt, whose DC points the nodeset of tt fits least
CORNERS = ("ss_cold", "ff_hot")


def test_the_nodeset_leaves_every_ac_figure_as_it_was(extracted_build):
    with_nodeset = bench_printed(variant("nodeset", INCLUDE), "ac_nodeset", CORNERS)
    without = bench_printed(variant("plain", "* no first node voltages"), "ac_plain", CORNERS)
    assert all(len(with_nodeset[corner]["pm_deg"]) == 3 for corner in CORNERS)
    agree(with_nodeset, without)


def test_a_nodeset_with_out_at_a_rail_finds_the_same_point_or_prints_nothing(extracted_build):
    lines = (ROOT / "build/nodesets/rr_opamp.spice").read_text().replace(".nodeset v(out)={vcm}", ".nodeset v(out)=0")
    assert ".nodeset v(out)=0" in lines
    TESTS.mkdir(parents=True, exist_ok=True)
    (TESTS / "rr_opamp_railed.spice").write_text(lines)
    railed = bench_printed(variant("railed", ".include $ROOT/build/tests/rr_opamp_railed.spice"), "ac_railed", ("tt",))
    right = bench_printed(variant("nodeset", INCLUDE), "ac_nodeset", ("tt",))
    if railed["tt"]:
        agree(railed, right)
