import math
import re
import subprocess

import pytest

from conftest import ROOT
from gleansize.equations import second_pole_rad_s

DECK = ROOT / "tests/cases/two_stage_macromodel.sp"
MEASURES = ("gain_db", "f_p1", "f_p2", "f_unity")

# near the amplifier's operating point (2 uA in the cascode, Iq of 11 uA)
OPERATING_POINT = {
    "gm_in": 25e-6,
    "r_fold": 1e6,
    "c_fold": 0.2e-12,
    "gm_cas": 40e-6,
    "r_gate": 50e6,
    "c1": 0.2e-12,
    "gm_out": 375e-6,
    "r_out": 150e3,
    "cl": 10e-12,
    "cc": 3e-12,
}
CAPACITORS = ("c_fold", "c1", "cl", "cc")


def simulate(folder, **changes):
    """Run the macromodel and return its measures.

    p2 is read as the frequency where the phase of v(out), which starts at 0,
    has fallen to -135 degrees, that is 45 degrees past the dominant pole's 90.
    """
    values = {**OPERATING_POINT, **changes}
    title, body = DECK.read_text().split("\n", 1)
    deck = folder / "macromodel.sp"
    deck.write_text("\n".join([title] + [f".param {name}={value!r}" for name, value in values.items()] + [body]))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"ngspice did not run: {error}")
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"error|failed", log, re.I):
        pytest.fail(f"ngspice failed (exit {done.returncode}):\n{log}")

    measured = {}
    for name in MEASURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        if len(found) != 1:
            pytest.fail(f"measure {name} missing or repeated:\n{log}")
        measured[name] = float(found[0])
    return measured, values


def formula_p2(values):
    return second_pole_rad_s(values["gm_out"], values["cc"], values["c1"], values["cl"])


def test_macromodel_is_near_the_operating_point(tmp_path):
    measured, values = simulate(tmp_path)
    assert measured["gain_db"] >= 80

    # the dominant pole has given its full 90 degrees well before p2
    assert measured["f_p1"] < measured["f_p2"] / 1000
    assert measured["f_unity"] == pytest.approx(values["gm_in"] / (2 * math.pi * values["cc"]), rel=0.05)


@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="the formula gives p2 = 34.5 Mrad/s (5.49 MHz), the cascoded macromodel 75.0 Mrad/s (11.94 MHz), 117 % higher",
)
def test_second_pole_against_the_macromodel(tmp_path):
    measured, values = simulate(tmp_path)
    assert 2 * math.pi * measured["f_p2"] == pytest.approx(formula_p2(values), rel=0.10)


def test_extraction_follows_a_halved_second_pole(tmp_path):
    # doubling every capacitor halves every pole of the macromodel and the formula's p2 alike
    nominal, nominal_values = simulate(tmp_path)
    doubled, doubled_values = simulate(tmp_path, **{name: 2 * OPERATING_POINT[name] for name in CAPACITORS})
    expected = formula_p2(doubled_values) / formula_p2(nominal_values)
    assert expected == pytest.approx(0.5)
    assert doubled["f_p2"] / nominal["f_p2"] == pytest.approx(expected, rel=0.10)
