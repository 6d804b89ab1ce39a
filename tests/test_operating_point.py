import json
import math
import subprocess

import pytest

from conftest import ROOT
from gleansize import circuit, lookup, operating_point
from gleansize.sizing import rr_opamp, rr_opamp_model

N, P = operating_point.N, operating_point.P


@pytest.fixture(scope="module")
def tables():
    done = subprocess.run(["make", "build/tables/complete", "build/sizing/beta_bias.json"], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    return {device: lookup.load(device, "ff_hot", ROOT) for device in (N, P)}


def lone(tables, kind, w=10.0, l=1.0, voltages=None):
    device = {"name": "M1", "type": kind, "w": w, "l": l, "fingers": 2, "nets": {"d": "d", "g": "g", "s": "s", "b": "b"}}
    return operating_point.Point([device], tables, voltages or {"d": 0.4, "g": 0.5, "s": 0.0, "b": 0.0})


def test_a_diode_voltage_matches_the_density_look_up(tables):
    point = lone(tables, N)
    density = 0.1e-6
    found = point.vgs("M1", density * 10.0 / 1.0, None)
    assert found == pytest.approx(lookup.at_density(tables[N], 1.0, found, 0.0, density)["vgs"], abs=1e-3)


def test_a_pmos_current_follows_its_own_terminals(tables):
    point = lone(tables, P, voltages={"d": 1.1, "g": 1.0, "s": 1.5, "b": 1.5})
    assert point.terminals("M1") == pytest.approx((0.5, 0.4, 0.0))
    expected = lookup.at_vgs(tables[P], 1.0, 0.4, 0.0, 0.5)["density"] / 1.0 * 10.0
    assert point.current("M1") == pytest.approx(expected, rel=0.01)


def test_a_drain_voltage_under_the_table_falls_in_proportion(tables):
    point = lone(tables, N)
    least = tables[N].vds[0]
    small = point.current("M1", vds=least) / 4
    assert point.vds("M1", small, 1.0) == pytest.approx(least / 4)
    assert point.vds("M1", point.current("M1", vds=1.4) * 2, 1.4) is None


def test_a_conducting_device_outside_the_tables_is_refused(tables):
    point = lone(tables, N, voltages={"d": 1.45, "g": 0.6, "s": 0.0, "b": 0.0})
    point.current("M1")
    with pytest.raises(operating_point.PointError, match="M1 at here carries .* outside the tables"):
        point.refuse_outside("here")
    off = lone(tables, N, voltages={"d": 1.45, "g": 0.0, "s": 0.0, "b": 0.0})
    off.current("M1", vgs=-0.3)
    off.refuse_outside("here")


def test_a_root_outside_the_bounds_is_refused_by_name():
    with pytest.raises(operating_point.PointError, match="PMOS tail: no solution between 0 and 1"):
        operating_point.bisect(lambda x: x + 1, 0.0, 1.0, "PMOS tail")
    assert operating_point.bisect(lambda x: x - 0.3, 0.0, 1.0, "root") == pytest.approx(0.3)


def test_an_instance_s_devices_take_its_nets():
    inner = {"ports": ["A", "B"], "devices": [{"name": "M1", "nets": {"d": "A", "g": "x", "s": "B", "b": "B"}}]}
    outer = {"devices": [], "instances": [{"name": "X1", "cell": "inner", "nets": ["top", "VSS"]}]}
    (device,) = operating_point.flatten(outer, {"inner": inner})
    assert device["name"] == "X1.M1" and device["nets"] == {"d": "top", "g": "X1.x", "s": "VSS", "b": "VSS"}


def test_the_mirror_pole_against_a_hand_calculation(tables):
    design = json.loads((ROOT / "tests/cases/rr_opamp_design.json").read_text())
    bias = circuit.load("beta_bias", ROOT)
    passives = rr_opamp.corners(ROOT)["ff_hot"][2]
    point = rr_opamp_model.solve(rr_opamp.flat_devices(design, bias), tables, 1.5, 1.3,
                                 rr_opamp.resistances(bias, passives, design))
    mim = rr_opamp.MIM_UNIT_F * rr_opamp.MIM[passives] / rr_opamp.MIM["typical"]
    capacitors = [(c["nets"]["p"], c["nets"]["n"], c["units"] * mim) for c in rr_opamp.capacitors(design)]
    figures, facts = rr_opamp_model.figures(point, capacitors, 10e-12)

    # every capacitance on the gate line: the gates of both upper sources, the drain of MPC1, the floating
    # source's two ends and the power-down switch
    on_gate = {"MPS1": ("cgs", "cgd", "cgb"), "MPS2": ("cgs", "cgd", "cgb"), "MPC1": ("cgd", "cdb"),
               "MPF": ("cgs", "csb"), "MNF": ("cgd", "cdb"), "MPPDM": ("cgd", "cdb")}
    # the drawn diffusion adds its junctions to each drain and source on the line
    total = sum(facts[name][part] + facts[name].get(f"{part}_diffusion", 0.0)
                for name, parts in on_gate.items() for part in parts)
    hand = facts["MPS1"]["gm"] / (2 * math.pi * total) / 1e6
    assert figures["mirror_pole_mhz"] == pytest.approx(hand, rel=1e-6)
    # nearly all of the line's capacitance is the gates of the upper sources
    assert 0.1 < total * 1e12 < 10
    gates = sum(facts[name][part] for name in ("MPS1", "MPS2") for part in ("cgs", "cgd", "cgb"))
    assert gates > 0.7 * total
