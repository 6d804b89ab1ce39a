import json
import math
import re
import subprocess

import pytest

from conftest import ROOT, bench_printed
from gleansize import spec, stacks
from gleansize.sizing import rr_opamp

CASES = ROOT / "tests/cases"
SPEC = spec.load(ROOT / "specs/rr_opamp.toml")


@pytest.mark.parametrize("name, words", [
    ("rr_opamp_missing_key.toml", "missing key 'cascode_pole_gbw_min'"),
    ("rr_opamp_unknown_key.toml", "unknown key 'slew_target'"),
    ("rr_opamp_wrong_type.toml", "'vdd_v' must be float"),
    ("rr_opamp_wrong_list.toml", "'vcm_v\\[1\\]' must be float, not 'middle'"),
    ("rr_opamp_empty_list.toml", "'low_supply_corners' must be a list of str"),
])
def test_a_bad_specification_is_refused_by_name(name, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.load(CASES / name)


VCM = ("0.2", "0.75", "1.3")
# a design that holds the thesis's rules; the checks below judge only its predicted figures
DESIGN = {"tail_units": 2, "sink_units": 7, "class_ab_units": 1, "pair_p": {"l": 1.0, "fingers": 28},
          "pair_n": {"l": 1.0, "fingers": 1}, "source": {"l": 2.0, "fingers": 36},
          "cascode_p": {"l": 2.0, "fingers": 24}, "cascode_p_diode": 2, "cascode_n": {"l": 1.0, "fingers": 4},
          "cascode_n_diode": 1, "control": {"fingers": 10}, "control_replica": 5,
          "output_p": {"l": 2.0, "fingers": 11}, "output_n": {"l": 2.0, "fingers": 11}, "reference_p": 20,
          "reference_n": 1, "drop_l": 30.0, "cc_units": 11, "cc_p_units": 6}


def step(gbw=1.4, pm=64.0, gain=90.0, supply=30.0, cascode=40.0, mirror=40.0, p2=10.0):
    return {"gbw_mhz": gbw, "pm_deg": pm, "dc_gain_db": gain, "supply_ua": supply,
            "cascode_pole_mhz": {"fu1": cascode, "fl1": 99.0}, "mirror_pole_mhz": mirror, "p2_formula_mhz": p2}


def case(low_supply=False, **changes):
    """Three Vcm steps; changes name the step they apply to, as gbw_1v3 = 1.2 for Vcm = 1.3 V."""
    steps = {}
    for vcm in VCM:
        suffix = "_" + vcm.replace("0.", "0v").replace("1.", "1v")
        steps[vcm] = step(**{key[:-len(suffix)]: value for key, value in changes.items() if key.endswith(suffix)})
    gbw = [s["gbw_mhz"] for s in steps.values()]
    return {"vdd": 1.425 if low_supply else 1.5, "low_supply": low_supply, "vcm": steps,
            "gbw_ratio": max(gbw) / min(gbw)}


def passing():
    return {"fast": case(), "slow": case()}


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
@pytest.mark.parametrize("change, words", [
    ({"gbw_0v2": 0.999, "gbw_0v75": 1.2, "gbw_1v3": 1.2}, "GBW 0.999 MHz at slow, Vcm 0.2 V is under 1 MHz"),
    ({"gbw_1v3": 0.999, "gbw_0v2": 1.2, "gbw_0v75": 1.2}, "GBW 0.999 MHz at slow, Vcm 1.3 V is under 1 MHz"),
    ({"gbw_0v2": 1.0, "gbw_1v3": 1.601}, "GBW ratio 1.6 at slow is over 1.6"),
    ({"pm_1v3": 54.9}, "phase margin 54.9 deg at slow, Vcm 1.3 V is under 55 deg, short by 0.1 deg"),
    ({"gain_0v75": 79.9}, "DC gain 79.9 dB at slow, Vcm 0.75 V is under 80 dB, short by 0.1 dB"),
    ({"gain_1v3": 79.9}, "DC gain 79.9 dB at slow, Vcm 1.3 V is under 80 dB, short by 0.1 dB"),
    ({"supply_0v2": 60.1}, "supply current 60.1 uA at slow, Vcm 0.2 V is over 60 uA, over by 0.1 uA"),
])
def test_a_design_just_past_a_limit_is_refused_at_its_corner_and_vcm(order, change, words):
    predicted = {name: case(**change) if name == "slow" else case() for name in order}
    with pytest.raises(rr_opamp.SizingError, match=re.escape(words)):
        rr_opamp.check(SPEC, DESIGN, predicted, [])


@pytest.mark.parametrize("change, aim", [({"gbw_0v2": 1.0, "gbw_0v75": 1.0, "gbw_1v3": 1.0}, "GBW"),
                                         ({"gbw_0v2": 1.0, "gbw_1v3": 1.6}, "GBW ratio"), ({"pm_0v75": 55.0}, "phase margin"),
                                         ({"gain_0v2": 80.0}, "DC gain"), ({"supply_1v3": 60.0}, None)])
def test_a_design_just_inside_every_limit_passes_and_reports_its_missed_aims(change, aim):
    misses = rr_opamp.check(SPEC, DESIGN, {"fast": case(), "slow": case(**change)}, [])
    assert all(miss["missed"] == "aim" and miss["case"] == "slow" for miss in misses)
    assert (aim in {miss["check"] for miss in misses}) if aim else misses == []


@pytest.mark.parametrize("change, check", [({"gain_1v3": 82.9}, "DC gain"), ({"gbw_0v2": 1.299}, "GBW"),
                                           ({"pm_0v2": 61.9}, "phase margin"),
                                           ({"gbw_0v2": 1.0, "gbw_1v3": 1.351}, "GBW ratio")])
def test_an_aim_just_missed_is_reported_with_its_case(change, check):
    misses = rr_opamp.check(SPEC, DESIGN, {"fast": case(), "slow": case(**change)}, [])
    assert check in {(m["check"]) for m in misses if m["missed"] == "aim" and m["case"] == "slow"}


def test_aims_that_are_met_are_not_reported():
    assert rr_opamp.check(SPEC, DESIGN, passing(), []) == []


@pytest.mark.parametrize("change, rule", [({"cascode_0v75": 6.99}, "cascode-node pole"),
                                          ({"mirror_0v2": 6.99}, "mirror pole"),
                                          ({"p2_1v3": 3.07}, "p2 of the first-cut formula")])
def test_a_pole_rule_just_missed_is_reported(change, rule):
    rules = rr_opamp.pole_rules(SPEC, {"fast": case(), "slow": case(**change)})
    assert [(r["check"], r["case"]) for r in rules] == [(rule, "slow")]


def test_every_figure_at_the_low_supply_is_reported_not_refused():
    predicted = {"fast": case(), "slow_1v425": case(low_supply=True, gbw_0v2=0.85, pm_1v3=50.0, gain_0v75=60.0,
                                                     supply_1v3=61.0)}
    misses = rr_opamp.check(SPEC, DESIGN, predicted, [])
    assert {m["check"] for m in misses if m["missed"] == "limit"} == {"DC gain", "GBW", "GBW ratio", "phase margin",
                                                                      "supply current"}
    assert all(m["low_supply"] for m in misses if m["missed"] == "limit")


def output_stack(vds, vdsat, low_supply=False):
    facts = {"vds": vds, "vdsat": vdsat}
    steps = {vcm: {"devices": {"MPO": facts, "MNO": {"vds": 0.2, "vdsat": 0.1}}} for vcm in VCM}
    return {"vdd": 1.425 if low_supply else 1.5, "low_supply": low_supply, "vcm": steps}


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_an_output_device_just_out_of_saturation_is_refused_only_at_the_specification_s_supply(order):
    predicted = {name: output_stack(0.154, 0.155) if name == "slow" else output_stack(0.2, 0.155) for name in order}
    results = rr_opamp.output_stacks(predicted, SPEC)
    least = min(results, key=lambda r: r["margin"])
    assert (least["corner"], least["side"]) == ("slow", "PMOS side")
    with pytest.raises(stacks.StackError, match="output device at the edge of the range .PMOS side.* at slow"):
        rr_opamp.check(SPEC, DESIGN, passing(), results)
    predicted["slow"] = output_stack(0.125, 0.155, low_supply=True)
    rr_opamp.check(SPEC, DESIGN, passing(), rr_opamp.output_stacks(predicted, SPEC))
    predicted["slow"] = output_stack(0.156, 0.155)
    rr_opamp.check(SPEC, DESIGN, passing(), rr_opamp.output_stacks(predicted, SPEC))


def test_a_summing_current_outside_the_cascode_rule_is_refused():
    for sink in (5, 8):
        with pytest.raises(ValueError, match="cascode current"):
            rr_opamp.check(SPEC, {**DESIGN, "sink_units": sink}, passing(), [])


def test_compensation_under_the_thesis_bound_is_refused():
    with pytest.raises(ValueError, match="under 0.22 CL"):
        rr_opamp.check(SPEC, {**DESIGN, "cc_units": 10, "cc_p_units": 5}, passing(), [])


def test_cc_is_split_over_both_cascode_sources():
    found = {c["name"]: c for c in rr_opamp.capacitors(DESIGN)}
    assert (found["CCP"]["units"], found["CCN"]["units"]) == (6, 5)
    assert found["CCP"]["nets"] == {"p": "OUT", "n": "fu2"} and found["CCN"]["nets"] == {"p": "OUT", "n": "fl2"}


def built(*targets):
    done = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.xfail(strict=True, reason="listed miss: at tt and Vcm = 0.2 V the GBW runs 7.2 % high and the phase "
                                       "margin 7.1 deg low")
def test_prediction_against_the_ac_bench_at_tt(amplifier_context):
    built("build/sizing/rr_opamp.json", "build/netlists/rr_opamp.spice")
    design = json.loads((ROOT / "build/sizing/rr_opamp.json").read_text())["design"]
    predicted = rr_opamp.predict(SPEC, design, amplifier_context, {"tt": SPEC["vcm_v"]})["tt"]
    done = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "ac", "--schematic", "--corner", "tt",
                           "--samples", "0"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    # the run at tt alone: the row gbw_low_supply adds one at tt with VDD at 1.425 V beside it
    run = (ROOT / "build/signoff/opamp.sim.ac/spec/ac/tt/run.log").read_text()
    printed = {name: [float(v) for v in re.findall(rf"^{name}\s*=\s*(\S+)", run, re.M)]
               for name in ("gain_db", "gbw_mhz", "pm_deg", "gbw_ratio")}

    # design review R8: the Vcm steps stay inside one run
    assert [len(printed[name]) for name in ("gain_db", "gbw_mhz", "pm_deg", "gbw_ratio")] == [3, 3, 3, 1]

    # the bench steps Vcm in the order of the specification, and the report's tolerances hold at each
    for k, vcm in enumerate(SPEC["vcm_v"]):
        figures = predicted["vcm"][f"{vcm:g}"]
        assert figures["dc_gain_db"] == pytest.approx(printed["gain_db"][k], abs=3), vcm
        assert figures["gbw_mhz"] == pytest.approx(printed["gbw_mhz"][k], rel=0.05), vcm
        assert figures["pm_deg"] == pytest.approx(printed["pm_deg"][k], abs=5), vcm
    assert predicted["gbw_ratio"] == pytest.approx(printed["gbw_ratio"][0], rel=0.05)


def implied_margin(overshoot):
    """The phase margin of the two-pole loop whose unity-gain follower overshoots a step by this fraction."""
    if not 0 < overshoot < 1:
        raise ValueError(f"an overshoot of {overshoot!r} implies no second-order loop")
    logarithm = math.log(overshoot)
    damping = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


# damping of 1/sqrt(2) and of 0.5
@pytest.mark.parametrize("overshoot, margin", [(math.exp(-math.pi), 65.53), (0.1630, 51.83)])
def test_an_overshoot_gives_the_margin_of_a_two_pole_loop(overshoot, margin):
    assert implied_margin(overshoot) == pytest.approx(margin, abs=0.02)


@pytest.mark.parametrize("overshoot", [0.0, -0.05, 1.0, float("nan")])
def test_an_overshoot_outside_zero_to_one_gives_no_margin(overshoot):
    with pytest.raises(ValueError, match="implies no second-order loop"):
        implied_margin(overshoot)


@pytest.mark.xfail(strict=True, reason="listed miss: the follower's step overshoots as a loop of 53.9 deg would, "
                                       "the ac bench reads 58.2 deg")
def test_the_ac_bench_agrees_with_the_follower_step_on_the_extracted_amplifier():
    built("build/netlists/rr_opamp.spice", "build/gds/rr_opamp.gds")
    margins = bench_printed("signoff/opamp.toml", "ac", ["tt"])["tt"]["pm_deg"]
    (overshoot,) = bench_printed("tests/cases/opamp_step.toml", "step", ["tt"])["tt"]["overshoot_pct"]
    assert len(margins) == 3
    # the step is taken at Vcm = 0.75 V, the ac bench's second step
    assert margins[1] == pytest.approx(implied_margin(overshoot / 100), abs=3)


def report_case(gain, gbw, pm):
    return {"vcm": {vcm: {"dc_gain_db": g, "gbw_mhz": b, "pm_deg": p} for vcm, g, b, p in zip(VCM, gain, gbw, pm)}}


def test_the_prediction_report_pairs_each_vcm_with_its_printed_value():
    from gleansize import report
    simulated = report.schematic_values(CASES / "opamp_values.csv")
    predicted = {"tt": report_case((91, 92, 77), (1.32, 1.6, 1.0), (60, 69, 68))}
    rows = report.prediction_rows(predicted, simulated)
    errors = {(vcm, row): round(error, 3) for _, vcm, row, _, _, error, _ in rows}
    # the values table prints 90, 92, 80 dB, 1.2, 1.6, 2.0 MHz and 60, 64, 68 deg in Vcm order
    assert errors == {("0.2", "dc_gain"): 1.0, ("0.75", "dc_gain"): 0.0, ("1.3", "dc_gain"): -3.0,
                      ("0.2", "gbw"): 0.1, ("0.75", "gbw"): 0.0, ("1.3", "gbw"): -0.5,
                      ("0.2", "phase_margin"): 0.0, ("0.75", "phase_margin"): 5.0, ("1.3", "phase_margin"): 0.0}
    assert {(vcm, row) for _, vcm, row, _, _, _, out in rows if out} == {("0.2", "gbw"), ("1.3", "gbw")}


def test_the_prediction_report_compares_the_extracted_netlist_apart():
    from gleansize import report
    simulated = report.schematic_values(CASES / "opamp_values.csv")
    extracted = report.schematic_values(CASES / "opamp_values_extracted.csv", netlist="layout")
    # the schematic's rows of a table are not the extracted netlist's, and the other way round
    assert report.schematic_values(CASES / "opamp_values.csv", netlist="layout") == {}
    assert extracted["tt"]["dc_gain"] == [89.0, 92.0, 80.0]
    predicted = {"tt": report_case((91, 92, 77), (1.32, 1.6, 1.0), (60, 69, 68))}
    text = report.render_prediction(predicted, simulated, "run A", extracted, "run B")
    schematic, layout = text.split("## Against the extracted netlist")
    assert "from run A" in schematic and "from run B" in layout
    # 91 dB predicted at 0.2 V: 1 dB over the schematic's 90, 2 dB over the extracted netlist's 89
    assert "| tt | 0.2 | 91.0 against 90.0 (+1.0) |" in schematic
    assert "| tt | 0.2 | 91.0 against 89.0 (+2.0) |" in layout
    with pytest.raises(report.ValuesError, match="none of the predicted cases"):
        report.render_prediction({"ss_cold": predicted["tt"]}, {"ss_cold": simulated["tt"]}, "a", extracted, "b")


@pytest.mark.parametrize("row, predicted, simulated, out", [
    ("dc_gain", 83.01, 80.0, True), ("dc_gain", 82.99, 80.0, False), ("dc_gain", 76.99, 80.0, True),
    ("dc_gain", 80.0, 83.01, True),
    ("gbw", 1.0501, 1.0, True), ("gbw", 1.0499, 1.0, False), ("gbw", 0.9499, 1.0, True), ("gbw", 1.0, 1.0526, False),
    ("phase_margin", 60.01, 55.0, True), ("phase_margin", 59.99, 55.0, False), ("phase_margin", 55.0, 60.01, True),
])
def test_a_prediction_just_past_its_tolerance_is_marked_in_both_senses(row, predicted, simulated, out):
    from gleansize import report
    assert report.outside(row, predicted, simulated)[1] == out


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
        report.prediction_rows({"ss_cold": report_case((1, 1, 1), (1, 1, 1), (1, 1, 1))}, simulated)


def test_an_array_without_a_common_centroid_falls_back_to_alternate_units():
    assert rr_opamp._arranged("tail_p", {"A": 2, "B": 2}, 1) == "DABBAD"
    # one unit each has no common centroid, so the layout check reports the offset of this order
    assert rr_opamp._arranged("tail_p", {"A": 1, "B": 1}, 1) == "DABD"
    assert rr_opamp._arranged("output_p", {"A": 5}, 2) == "DAAAD/DAADD"


def test_members_of_an_array_with_other_units_are_refused():
    found = [{"name": name, "type": "pfet_01v8_lvt", "w": w, "l": 1.0, "fingers": 2, "nets": {"b": "VDD"}}
             for name, w in (("MPI1", 10.0), ("MPI2", 9.0))]
    with pytest.raises(rr_opamp.SizingError, match="array pair_p: MPI2 has another unit than MPI1"):
        rr_opamp.groups(found)


def test_the_arrays_on_the_output_gates_stand_in_blocks():
    from gleansize.layout import place
    counts = {"A": 28, "B": 28, "C": 11}
    assert rr_opamp._ordered("control_p", counts, 3) == place.cluster(place.arrange(counts, 3))
    assert rr_opamp._ordered("pair_p", {"A": 4, "B": 4}, 1) == place.arrange({"A": 4, "B": 4}, 1)
