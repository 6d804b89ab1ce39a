import math
import re
import subprocess

import pytest

from conftest import ROOT, stand_in_deck

STANDIN = ROOT / "tests/cases/beta_bias_standin.sp"
DEFAULTS = {"vdd": 1.5, "ramp": "1u", "tau": "500n", "ton": "2u", "iend": "1u",
            "skew": 0, "step": 0, "tstep": 1, "dip": 0, "tdip": 1}
# the stand-in's ISNK enters the 5 % band tau ln 20 after its kick
ENTRY_US = 0.5 * math.log(20)
VDD_AT_1V35_US = 0.9
PD_FALL_US = 50.005


def run(bench, folder, cell=True, **params):
    deck = stand_in_deck(f"bias_{bench}", folder, STANDIN, {**DEFAULTS, **params}, cell)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)


def figure(done, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
    assert len(found) <= 1, done.stdout
    return float(found[0]) if found else None


def test_start_time_from_1v35_to_the_band(tmp_path):
    done = run("start", tmp_path)
    assert figure(done, "t_start_us") == pytest.approx(2 + ENTRY_US - VDD_AT_1V35_US, rel=0.02)


@pytest.mark.parametrize("offset_us, expected", [(-1.0, 0.0), (1.0, 1.0)])
def test_start_is_zero_when_already_in_the_band(tmp_path, offset_us, expected):
    ton = 1000 * VDD_AT_1V35_US - ENTRY_US + offset_us
    done = run("start", tmp_path, ramp="1m", ton=f"{ton:.6f}u")
    assert figure(done, "t_start_us") == pytest.approx(expected, abs=0.2)


def test_start_takes_the_last_entry_into_the_band(tmp_path):
    done = run("start", tmp_path, dip=0.06, tdip="5u")
    assert figure(done, "t_start_us") == pytest.approx(5.5 - VDD_AT_1V35_US, rel=0.01)
    done = run("start", tmp_path, dip=0.04, tdip="5u")
    assert figure(done, "t_start_us") == pytest.approx(2 + ENTRY_US - VDD_AT_1V35_US, rel=0.02)


@pytest.mark.parametrize("skew, printed", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_start_needs_the_running_reference(tmp_path, skew, printed):
    done = run("start", tmp_path, skew=skew)
    assert (figure(done, "t_start_us") is not None) == printed, done.stdout


def test_start_prints_nothing_for_a_reference_that_never_starts(tmp_path):
    done = run("start", tmp_path, ton=1)
    assert figure(done, "t_start_us") is None
    assert "not within 5 % of the running reference" in done.stdout


def test_start_prints_nothing_while_isnk_still_moves(tmp_path):
    done = run("start", tmp_path, dip=0.1, tdip="170u")
    assert figure(done, "t_start_us") is None
    assert "still moves" in done.stdout


def test_start_over_the_slow_ramp(tmp_path):
    done = run("start", tmp_path, ramp="1m", ton="950u")
    assert figure(done, "t_start_us") == pytest.approx(950 + ENTRY_US - 900, rel=0.01)


def test_wake_time_from_pd_falling_to_the_band(tmp_path):
    done = run("wake", tmp_path, ton="50.5u")
    assert figure(done, "t_wake_us") == pytest.approx(50.5 + ENTRY_US - PD_FALL_US, rel=0.02)


@pytest.mark.parametrize("skew, printed", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_wake_needs_the_running_reference(tmp_path, skew, printed):
    done = run("wake", tmp_path, ton="50.5u", skew=skew)
    assert (figure(done, "t_wake_us") is not None) == printed, done.stdout


def test_wake_prints_nothing_for_a_reference_that_never_starts(tmp_path):
    done = run("wake", tmp_path, ton=1)
    assert figure(done, "t_wake_us") is None


def test_wake_prints_nothing_while_isnk_still_moves(tmp_path):
    done = run("wake", tmp_path, ton="50.5u", dip=0.1, tdip="140u")
    assert figure(done, "t_wake_us") is None


@pytest.mark.parametrize("bench, name", [("start", "t_start_us"), ("wake", "t_wake_us")])
def test_a_deck_without_its_cell_prints_nothing(tmp_path, bench, name):
    done = run(bench, tmp_path, cell=False)
    assert figure(done, name) is None


def test_op_reads_the_running_current(tmp_path):
    done = run("op", tmp_path, ton="25u")
    assert figure(done, "iref_ua") == pytest.approx(1.0, rel=0.01)
