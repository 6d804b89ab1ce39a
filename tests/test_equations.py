import math

import pytest

from gleansize import equations

# worked figures of the reference thesis, on its 3.3 V, 350 nm process
THESIS_GM = 75e-6
THESIS_CC = 3e-12
THESIS_CL = 10e-12
THESIS_VDD = 3.3
THESIS_VDSAT = 0.25
THESIS_VTH = 0.6
THESIS_IQ = 400e-6
THESIS_LONE_TAIL = 40e-6
THESIS_CASCODE = 52e-6


def test_gbw_of_the_thesis_input_pair():
    # section 5.2: 4 MHz chosen, 75 uS in table 4, Cc of 3 pF
    assert equations.gbw_hz(THESIS_GM, THESIS_CC) == pytest.approx(4e6, rel=0.01)
    assert equations.gbw_hz(THESIS_GM, THESIS_CC) == pytest.approx(3.979e6, rel=1e-3)


def test_bias_headroom_of_the_thesis():
    # section 5.3, eqs. 5.9 and 5.10
    assert equations.bias_vb1_max(THESIS_VDD, THESIS_VDSAT, THESIS_VTH, THESIS_VDSAT) == pytest.approx(2.2)
    assert equations.bias_vb2(THESIS_VDSAT, THESIS_VTH, THESIS_VDSAT) == pytest.approx(1.1)


def test_vb1_without_room_is_refused():
    with pytest.raises(ValueError, match="VB1"):
        equations.bias_vb1_max(1.0, 0.25, 0.6, 0.25)


def test_peak_output_current_of_the_thesis():
    # section 5.4: 400 uA of quiescent current for 1.6 mA by eq. 4.5
    assert equations.max_output_current(THESIS_IQ) == pytest.approx(1.6e-3)


def test_least_output_current():
    assert equations.min_output_current(THESIS_IQ) == pytest.approx(0.3431457505 * THESIS_IQ)
    assert equations.min_output_current(1e-6) == pytest.approx((2 - math.sqrt(2)) ** 2 * 1e-6)


def test_quiescent_current():
    assert equations.quiescent_current(11, 1e-6) == pytest.approx(11e-6)
    assert equations.quiescent_current(2.5, 4e-6) == pytest.approx(10e-6)


def test_compensation_of_the_thesis():
    # section 5.2: 3 pF against 10 pF
    assert equations.check_compensation_capacitance(THESIS_CC, THESIS_CL) == THESIS_CC
    assert equations.min_compensation_capacitance(THESIS_CL) == pytest.approx(2.2e-12)


def test_compensation_at_the_bound():
    assert equations.check_compensation_capacitance(2.2e-12, THESIS_CL) == 2.2e-12
    assert equations.check_compensation_capacitance(0.22 * THESIS_CL, THESIS_CL) == 0.22 * THESIS_CL


def test_compensation_under_the_bound_is_refused():
    with pytest.raises(ValueError, match=r"Cc = 2\.198e-12 F is under 0\.22 CL = 2\.2e-12 F"):
        equations.check_compensation_capacitance(2.198e-12, THESIS_CL)


def test_cascode_current_of_the_thesis():
    # section 5.3: 52 uA against the 40 uA of a lone pair
    assert equations.check_cascode_current(THESIS_CASCODE, THESIS_LONE_TAIL) == THESIS_CASCODE
    assert equations.cascode_current_range(THESIS_LONE_TAIL) == pytest.approx((48e-6, 60e-6))


@pytest.mark.parametrize("current", [48e-6, 1.2 * THESIS_LONE_TAIL, 60e-6, 1.5 * THESIS_LONE_TAIL])
def test_cascode_current_at_the_ends(current):
    assert equations.check_cascode_current(current, THESIS_LONE_TAIL) == current


@pytest.mark.parametrize("current", [47.9e-6, 60.1e-6])
def test_cascode_current_outside_is_refused(current):
    with pytest.raises(ValueError, match="cascode current .* outside 1.2 to 1.5 times the lone-pair tail"):
        equations.check_cascode_current(current, THESIS_LONE_TAIL)


NMOS = {"gm": 25e-6, "gm_c_mirror": 50e-6, "ro_c_mirror": 2e6, "ro_s_mirror": 1e6,
        "gm_c_fold": 40e-6, "ro_c_fold": 3e6, "ro_s_fold": 2e6, "ro_in": 6e6}
PMOS = {"gm": 20e-6, "gm_c_mirror": 30e-6, "ro_c_mirror": 4e6, "ro_s_mirror": 5e6,
        "gm_c_fold": 60e-6, "ro_c_fold": 1e6, "ro_s_fold": 3e6, "ro_in": 1.5e6}


def test_folded_cascode_gain_by_hand():
    # nmos: mirror 1e8 ohm, fold 40 uS * 3 Mohm * 1.5 Mohm = 1.8e8 ohm, in parallel 6.4286e7 ohm
    nmos = 25e-6 * 6.428571e7
    # pmos: mirror 6e8 ohm, fold 60 uS * 1 Mohm * 1 Mohm = 6e7 ohm, in parallel 5.4545e7 ohm
    pmos = 20e-6 * 5.454545e7
    assert equations.pair_gain(**NMOS) == pytest.approx(nmos, rel=1e-6)
    assert equations.pair_gain(**PMOS) == pytest.approx(pmos, rel=1e-6)
    assert equations.folded_cascode_gain(NMOS, PMOS) == pytest.approx(2698.05, rel=1e-5)


def test_second_pole_by_hand():
    # 375 uS * 3 pF / (0.2 pF * 10 pF + 3 pF * 10.2 pF) = 1.125e-15 / 3.26e-23
    assert equations.second_pole_rad_s(375e-6, 3e-12, 0.2e-12, 10e-12) == pytest.approx(3.4509e7, rel=1e-4)


@pytest.mark.parametrize("call, args", [
    (equations.gbw_hz, (75e-6, 0.0)),
    (equations.gbw_hz, (75e-6, -3e-12)),
    (equations.gbw_hz, (math.nan, 3e-12)),
    (equations.gbw_hz, (75e-6, math.inf)),
    (equations.gbw_hz, (75e-6, "3p")),
    (equations.gbw_hz, (75e-6, None)),
    (equations.gbw_hz, (True, 3e-12)),
    (equations.check_compensation_capacitance, (-3e-12, 10e-12)),
    (equations.check_compensation_capacitance, (3e-12, 0.0)),
    (equations.check_compensation_capacitance, (math.nan, 10e-12)),
    (equations.min_compensation_capacitance, (-10e-12,)),
    (equations.check_cascode_current, (math.nan, 40e-6)),
    (equations.check_cascode_current, (52e-6, -40e-6)),
    (equations.max_output_current, (math.nan,)),
    (equations.min_output_current, (0.0,)),
    (equations.quiescent_current, (11, -1e-6)),
    (equations.bias_vb1_max, (3.3, 0.25, math.nan, 0.25)),
    (equations.bias_vb2, (0.25, 0.6, -0.25)),
    (equations.second_pole_rad_s, (375e-6, 3e-12, math.nan, 10e-12)),
    (equations.second_pole_rad_s, (375e-6, 3e-12, 0.2e-12, 0.0)),
])
def test_garbled_input_is_refused(call, args):
    with pytest.raises(ValueError, match="must be"):
        call(*args)


def test_garbled_pair_is_refused():
    with pytest.raises(ValueError, match="ro_in"):
        equations.folded_cascode_gain(NMOS, {**PMOS, "ro_in": math.nan})
