import copy
import json
import math
import re
import subprocess

import pytest

from conftest import ROOT
from gleansize import spec
from gleansize.sizing import rr_opamp

CASES = ROOT / "tests/cases"
SPEC = spec.load(ROOT / "specs/rr_opamp.toml")


@pytest.mark.parametrize("name, words", [
    ("rr_opamp_missing_key.toml", "missing key 'cascode_pole_gbw_min'"),
    ("rr_opamp_unknown_key.toml", "unknown key 'slew_target'"),
    ("rr_opamp_wrong_type.toml", "'cc_units' must be int"),
])
def test_a_bad_specification_is_refused_by_name(name, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.load(CASES / name)


def corner(gbw_alone=1.5, gbw_both=1.6, pm=60.0, gain=90.0, cascode=20.0, p2=10.0):
    gbw = {"nmos alone": gbw_alone, "pmos alone": gbw_alone, "both": gbw_both}
    return {"gbw_mhz": gbw, "gbw_ratio": max(gbw.values()) / min(gbw.values()), "pm_deg": pm, "dc_gain_db": gain,
            "cascode_pole_mhz": cascode, "p2_mhz": p2}


def passing():
    return {"fast": corner(), "slow": corner()}


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
@pytest.mark.parametrize("change, words", [
    ({"gbw_alone": 0.999, "gbw_both": 1.0}, "GBW 0.999 MHz at slow is under 1 MHz"),
    ({"gbw_alone": 1.0, "gbw_both": 1.351}, "GBW ratio 1.35 at slow is over 1.35"),
    ({"pm": 54.9}, "phase margin 54.9 deg at slow is under 55"),
    ({"gain": 79.9}, "DC gain 79.9 dB at slow is under 80"),
    ({"cascode": 7.99}, "cascode-node pole 8.0 MHz at slow is under 5 times"),
    ({"p2": 3.51}, "p2 3.5 MHz at slow is under 2.2 times"),
])
def test_a_design_just_past_a_target_is_refused_at_its_corner(order, change, words):
    predicted = {name: corner(**change) if name == "slow" else corner() for name in order}
    with pytest.raises(rr_opamp.SizingError, match=re.escape(words)):
        rr_opamp.check(SPEC, predicted, [])


@pytest.mark.parametrize("change", [{"gbw_alone": 1.0, "gbw_both": 1.35}, {"pm": 55.0}, {"gain": 80.0},
                                    {"cascode": 8.0}, {"p2": 3.53}])
def test_a_design_just_inside_every_target_passes(change):
    rr_opamp.check(SPEC, {"fast": corner(), "slow": corner(**change)}, [])


def test_compensation_under_the_thesis_bound_is_refused():
    small = copy.deepcopy(SPEC)
    small["cc_units"] = 10
    with pytest.raises(ValueError, match="under 0.22 CL"):
        rr_opamp.check(small, passing(), [])


def test_cc_is_split_over_both_cascode_sources():
    found = {c["name"]: c for c in rr_opamp.capacitors(11)}
    assert (found["CCP"]["units"], found["CCN"]["units"]) == (6, 5)
    assert found["CCP"]["nets"] == {"p": "OUT", "n": "fu2"} and found["CCN"]["nets"] == {"p": "OUT", "n": "fl2"}


MACROMODEL = {"gm_in": 25e-6, "r_fold": 1e6, "c_fold": 0.2e-12, "gm_cas": 40e-6, "r_gate": 50e6, "c1": 0.2e-12,
              "gm_out": 375e-6, "r_out": 150e3, "cl": 10e-12, "cc": 3e-12}


def test_the_transfer_function_matches_an_ngspice_run_of_the_macromodel(tmp_path):
    title, body = (CASES / "two_stage_macromodel.sp").read_text().split("\n", 1)
    deck = tmp_path / "macromodel.sp"
    deck.write_text("\n".join([title] + [f".param {k}={v!r}" for k, v in MACROMODEL.items()] + [body]))
    body = body.replace("meas ac f_unity when vdb(out)=0", "meas ac f_unity when vdb(out)=0\nmeas ac phase_unity find phase at=f_unity")
    deck.write_text("\n".join([title] + [f".param {k}={v!r}" for k, v in MACROMODEL.items()] + [body]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    assert {"gain_db", "f_unity", "phase_unity"} <= set(found), done.stdout + done.stderr
    m = MACROMODEL
    model = rr_opamp.cascoded_miller(m["gm_in"], m["r_fold"], m["c_fold"], m["gm_cas"], m["r_gate"], m["c1"],
                                     m["gm_out"], m["r_out"], m["cl"], m["cc"])
    assert model["dc_gain_db"] == pytest.approx(found["gain_db"], abs=0.2)
    assert model["gbw_mhz"] * 1e6 == pytest.approx(found["f_unity"], rel=0.03)
    assert model["pm_deg"] == pytest.approx(180 + found["phase_unity"], abs=2)


def built(*targets):
    done = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr


def test_prediction_against_the_ac_bench_at_tt():
    built("build/sizing/rr_opamp.json", "build/netlists/rr_opamp.spice")
    predicted = json.loads((ROOT / "build/sizing/rr_opamp.json").read_text())["predicted"]["tt"]
    done = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "ac", "--schematic", "--corner", "tt",
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    run = next(ROOT.glob("build/signoff/opamp.sim.ac/spec/ac/tt*/run.log")).read_text()
    printed = {name: [float(v) for v in re.findall(rf"^{name}\s*=\s*(\S+)", run, re.M)]
               for name in ("gain_db", "gbw_mhz", "pm_deg", "gbw_ratio")}

    # design review R8: the Vcm steps stay inside one run
    assert [len(printed[name]) for name in ("gain_db", "gbw_mhz", "pm_deg", "gbw_ratio")] == [3, 3, 3, 1]

    # the middle step is Vcm = 0.75 V, where both pairs run
    for name, simulated in (("gbw_mhz", printed["gbw_mhz"][1]), ("dc_gain_db", printed["gain_db"][1]),
                            ("pm_deg", printed["pm_deg"][1])):
        value = predicted["gbw_mhz"]["both"] if name == "gbw_mhz" else predicted[name]
        assert value == pytest.approx(simulated, rel=0.25), (name, value, simulated)


def test_the_prediction_report_pairs_each_case_with_its_vcm():
    from gleansize import report
    simulated = report.schematic_values(CASES / "opamp_values.csv")
    predicted = {"tt": {"gbw_mhz": {"pmos alone": 1.32, "both": 1.6, "nmos alone": 1.0}, "dc_gain_db": 46.0,
                        "pm_deg": 80.0}}
    (_, pairs), = report.prediction_rows(predicted, simulated)
    errors = [round(error, 3) for _, _, error in pairs]
    # PMOS alone at 0.2 V, both at 0.75 V, NMOS alone at 1.3 V, gain and margin at 0.75 V
    assert errors == [0.1, 0.0, -0.5, -0.5, 0.25]


@pytest.mark.parametrize("name, words", [("opamp_values_garbled.csv", "cannot read"),
                                         ("opamp_values_short.csv", "gbw at tt has 2 values"),
                                         ("no_such_values.csv", "cannot read")])
def test_a_damaged_values_table_is_refused(name, words):
    from gleansize import report
    with pytest.raises(report.ValuesError, match=words):
        report.schematic_values(CASES / name)


def test_a_corner_without_simulated_values_is_refused():
    from gleansize import report
    simulated = report.schematic_values(CASES / "opamp_values.csv")
    with pytest.raises(report.ValuesError, match="no simulated values at ss_cold"):
        report.prediction_rows({"ss_cold": {}}, simulated)
