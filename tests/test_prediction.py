import json
import re

import numpy as np
import pytest

from conftest import ROOT
from gleansize import array_model, dc_solver, lookup, operating_point, spec
from gleansize.sizing import rr_opamp, rr_opamp_model
from gleansize.sizing.beta_bias import xhigh_po_resistance

CASES = ROOT / "tests/cases"
SPEC = spec.load(ROOT / "specs/rr_opamp.toml")
N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
# the bounds within which the prediction of the amplifier of 76a944b stays at its report's figures
BOUNDS = {"dc_gain_db": 0.1, "gbw_mhz": 0.005, "pm_deg": 0.2}
# figures that later work moved on purpose: listed in tests/misses.md
MOVED = {("ff_hot_1v425", "1.3", "gbw_mhz"), ("ff_hot_1v425", "1.3", "dc_gain_db")}


@pytest.fixture(scope="module")
def context(amplifier_context):
    return amplifier_context


def report_figures():
    """The 81 predicted figures of the prediction report at 76a944b, by case, Vcm and figure."""
    text = (CASES / "rr_opamp_prediction_76a944b.md").read_text()
    rows = re.findall(r"^\| (\w+) \| ([\d.]+) \| ([\d.]+) against .*? \| ([\d.]+) against .*? \| ([\d.]+) against",
                      text, re.M)
    assert len(rows) == 27
    return {(case, vcm, key): float(value) for case, vcm, *values in rows
            for key, value in zip(("dc_gain_db", "gbw_mhz", "pm_deg"), values)}


FIGURES = report_figures()


@pytest.fixture(scope="module")
def prediction_76a944b(context):
    """The amplifier and beta_bias of 76a944b, whose netlist had no drawn diffusion, predicted now."""
    amplifier = json.loads((CASES / "rr_opamp_76a944b.json").read_text())
    bias = json.loads((CASES / "beta_bias_76a944b.json").read_text())
    old = {**context, "bias": bias, "references": {}}
    flat = operating_point.flatten({"devices": amplifier["devices"], "instances": rr_opamp.INSTANCES},
                                   {"beta_bias": bias})
    (drop,) = {resistor["l"] for resistor in amplifier["resistors"]}
    circuit = {"flat": flat, "capacitors": amplifier["capacitors"],
               "drop": xhigh_po_resistance(amplifier["resistors"][0]["w"], drop)}
    # the report of 76a944b read the open loop, before the ac bench closed the follower
    return rr_opamp.predict_circuits(SPEC, [circuit], old, diffusion=False, loop="open")[0]


@pytest.mark.parametrize("case, vcm, key", [
    pytest.param(*point, marks=pytest.mark.xfail(strict=True, reason="listed miss: moved on purpose after 76a944b"))
    if point in MOVED else point for point in FIGURES])
def test_the_prediction_of_76a944b_stands(prediction_76a944b, case, vcm, key):
    found = prediction_76a944b[case]["vcm"][vcm][key]
    printed = FIGURES[(case, vcm, key)]
    if key == "gbw_mhz":
        assert found == pytest.approx(printed, rel=BOUNDS[key])
    else:
        assert found == pytest.approx(printed, abs=BOUNDS[key])


def test_one_case_off_the_grid_leaves_the_other_cases_their_figures(context):
    """Design review E5: a supply of 2.5 V puts a conducting device past the tables' VDS."""
    design = json.loads((CASES / "rr_opamp_design.json").read_text())
    high = {**SPEC, "low_supply_v": 2.5, "low_supply_corners": ["tt"]}
    select = {"tt": [0.2, 0.75, 1.3], "ss_cold": [0.75], "tt_2v5": [0.75]}
    together = rr_opamp.predict(high, design, context, select)
    assert "outside the tables" in together["tt_2v5"]["vcm"]["0.75"]["fault"]
    assert together["tt_2v5"]["gbw_ratio"] is None
    alone = rr_opamp.predict(high, design, context, {"tt": [0.2, 0.75, 1.3], "ss_cold": [0.75]})
    for name, vcm in (("tt", "0.2"), ("tt", "0.75"), ("tt", "1.3"), ("ss_cold", "0.75")):
        for key in ("dc_gain_db", "gbw_mhz", "pm_deg", "supply_ua"):
            assert together[name]["vcm"][vcm][key] == pytest.approx(alone[name]["vcm"][vcm][key], rel=1e-9)
    # at the specification's supply the fault is refused by name; at the low supply it is reported
    (miss,) = [m for m in rr_opamp.margins(high, together) if m["check"] == "operating point"]
    assert miss["low_supply"] and "outside the tables" in rr_opamp.describe(miss)
    with pytest.raises(rr_opamp.SizingError, match="no figures at tt_2v5, Vcm 0.75 V: .*outside the tables"):
        rr_opamp.check({**high, "vdd_v": 2.5}, design, {"tt_2v5": {**together["tt_2v5"], "low_supply": False}}, [])


@pytest.mark.parametrize("device", [N, P])
def test_the_array_look_up_is_the_scalar_one(context, device):
    table = rr_opamp.tables(context, "tt")[device]
    grid = array_model.Stack([table])
    generator = np.random.default_rng(7)
    count = 40
    lengths = generator.integers(0, len(grid.lengths), count)
    vgs, vds, vsb = (generator.uniform(0.0, 1.2, count), generator.uniform(0.005, 1.4, count),
                     generator.uniform(0.0, 1.2, count))
    zero = np.zeros(count, dtype=int)
    logarithm = grid.log_current(zero, lengths, vgs, vds, vsb)
    facts = grid.facts(zero, lengths, vgs, vds, vsb)
    for k in range(count):
        curve = table.curve(grid.lengths[lengths[k]], vds[k], vsb[k])
        monotone = np.maximum.accumulate(np.log(np.maximum(curve["id"], lookup.FLOOR)))
        assert logarithm[k] == pytest.approx(np.interp(vgs[k], curve["vgs"], monotone), abs=1e-9)
        scalar = lookup.at_vgs(table, grid.lengths[lengths[k]], vds[k], vsb[k], vgs[k])
        for name in ("gm", "gds", "cgs", "cgd", "cdb", "vdsat"):
            assert facts[name][k] == pytest.approx(scalar[name], rel=1e-9)


def test_a_drain_voltage_under_the_table_falls_in_proportion_and_conducts_backwards(context):
    grid = array_model.Stack([rr_opamp.tables(context, "tt")[N]])
    least = grid.vds.points[0]
    one = np.zeros(1, dtype=int)
    length = np.array([grid.length_index(1.0)])

    def current(vgs, vds, vsb=0.0):
        return float(grid.current(one, length, 10.0, np.array([vgs]), np.array([vds]), np.array([vsb]))[0])
    assert current(0.5, least / 4) == pytest.approx(current(0.5, least) / 4, rel=1e-12)
    # backwards the drain is the source: its gate drive is VGS - VDS and its body VSB + VDS
    assert current(0.5, -0.1, 0.2) == pytest.approx(-current(0.6, 0.1, 0.1), rel=1e-12)


def test_a_root_search_marks_a_bracket_without_a_root():
    roots, outside = dc_solver.roots(lambda x: x - np.array([0.3, 2.0]), np.zeros(2), np.ones(2), 1e-9)
    assert roots[0] == pytest.approx(0.3, abs=1e-8)
    assert list(outside) == [False, True]


def test_a_conducting_device_outside_the_tables_is_flagged_only_when_it_conducts(context):
    design = json.loads((CASES / "rr_opamp_design.json").read_text())
    found = rr_opamp.predict(SPEC, design, context, {"tt": [0.75]})
    # the power-down switches hold the full supply across them, off, and stay inside the prediction
    assert "fault" not in found["tt"]["vcm"]["0.75"]
    assert dc_solver.OFF_CURRENT == pytest.approx(1e-8)
