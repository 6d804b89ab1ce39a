import cmath
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, stand_in_deck

STANDIN = ROOT / "tests/cases/rr_opamp_macromodel.sp"
VCM = (0.2, 0.75, 1.3)
DEFAULTS = {"vdd": 1.5, "gain_db": 100, "gbw_hz": 1.2e6, "fp2_hz": 2e6, "tilt": 0,
            "cmrr_db": 120, "psrr_vdd_db": 120, "psrr_vss_db": 120, "vos": 0,
            "sr_rise": 1e6, "sr_fall": 1e6, "gap_vdd": 0.05, "gap_vss": 0.05,
            "iq": 20e-6, "ipd": 30e-9, "tau_wake": 2e-6, "kick": 0,
            "bump": 0, "t_bump": 1, "w_bump": 1e-6, "tail": 0, "tau_tail": 50e-6, "asleep": 0}
# the time-domain cases need a fast loop, so that OUT follows the stand-in's input-referred terms closely
FAST = {"gbw_hz": 20e6, "fp2_hz": 200e6}

# sign-off starts ngspice with these settings, and the benches must run under them
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|failed!|no such (vector|command)|undefined parameter|can't evaluate|"
                    r"warning from checkvalid|warning: (upper|lower) limit|ic on non-existent node")
BAND = 1.5e-3
PD_EDGE_US = 1.005


def run(bench, folder, cell=True, standin=STANDIN, benches=ROOT / "benches", **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    params = {name: repr(value) for name, value in {**DEFAULTS, **params}.items()}
    deck = stand_in_deck(f"opamp_{bench}", folder, standin, params, cell, benches)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    done.log = done.stdout + done.stderr
    done.values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            done.values.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            pytest.fail(f"unparsed line for {name}: {value}\n{done.log}")
    return done


def clean(done):
    assert done.returncode == 0, done.log
    assert not ERRORS.search(done.log), done.log
    return done


def figures(done, name):
    return done.values.get(name, [])


# hand calculations

def scale(params, vic):
    return 1 + params["tilt"] * (vic - 0.75) / 0.55


def open_loop(params, vcm, frequency):
    gain = 10 ** (params["gain_db"] / 20) * scale(params, vcm)
    pole = params["gbw_hz"] / 10 ** (params["gain_db"] / 20)
    return gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / params["fp2_hz"]))


def unity(params, vcm):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(open_loop(params, vcm, middle)) > 1 else (low, middle)
    return low


def follower_out(params, vin):
    """OUT of the stand-in's DC follower, by bisection."""
    cmrr = 10 ** (params["cmrr_db"] / 20)
    gain = 10 ** (params["gain_db"] / 20)

    def residual(out):
        vic = (vin + out) / 2
        error = vin - out + params["vos"] + (vic - 0.75) / cmrr
        return gain * scale(params, vic) * error - out

    low, high = 0, params["vdd"]
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if residual(middle) > 0 else (low, middle)
    return low


# ac

@pytest.mark.parametrize("tilt", [0, 0.25, -0.25])
def test_ac_reads_gain_gbw_and_phase_margin_at_each_vcm(tmp_path, tilt):
    params = {**DEFAULTS, "tilt": tilt}
    done = clean(run("ac", tmp_path, tilt=tilt))
    gbw = [unity(params, vcm) / 1e6 for vcm in VCM]
    gain = [20 * math.log10(abs(open_loop(params, vcm, 0.1))) for vcm in VCM]
    margin = [180 + math.degrees(cmath.phase(open_loop(params, vcm, unity(params, vcm)))) for vcm in VCM]
    assert figures(done, "gain_db") == pytest.approx(gain, abs=0.05)
    assert figures(done, "gbw_mhz") == pytest.approx(gbw, rel=0.01)
    assert figures(done, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert figures(done, "gbw_ratio") == pytest.approx([max(gbw) / min(gbw)], rel=0.01)


@pytest.mark.parametrize("tilt, largest", [(0.25, 2), (-0.25, 0)])
def test_ac_gbw_ratio_is_largest_over_least_in_either_order(tmp_path, tilt, largest):
    done = clean(run("ac", tmp_path, tilt=tilt))
    gbw = figures(done, "gbw_mhz")
    assert gbw.index(max(gbw)) == largest
    assert figures(done, "gbw_ratio") == pytest.approx([max(gbw) / min(gbw)], rel=1e-4)
    assert max(gbw) / min(gbw) > 1.4


def follower_loop_db(params, vin):
    """The stand-in's loop gain at DC, from INN round to OUT at the follower's operating point."""
    out = follower_out(params, vin)
    # INN moves the common mode by half its step, and the stand-in's gm follows the common mode
    slope = params["tilt"] / 0.55 / 2
    loop = 10 ** (params["gain_db"] / 20) * (scale(params, (vin + out) / 2) - slope * (vin - out))
    return 20 * math.log10(loop)


def test_ac_needs_a_unity_crossing_at_every_vcm_for_the_ratio(tmp_path):
    # At 5 dB the follower's operating point sits well below Vcm, and a high slew limit keeps the first stage
    # linear there.
    changes = {"gain_db": 5, "tilt": 0.5, "sr_rise": 1e8, "sr_fall": 1e8}
    params = {**DEFAULTS, **changes}
    done = clean(run("ac", tmp_path, **changes))
    gain = [follower_loop_db(params, vcm) for vcm in VCM]
    assert figures(done, "gain_db") == pytest.approx(gain, abs=0.05)
    assert gain[0] < 0 < gain[1]
    assert len(figures(done, "gbw_mhz")) == 2
    assert len(figures(done, "pm_deg")) == 2
    assert figures(done, "gbw_ratio") == []
    assert "no GBW or phase margin at Vcm 0.2 V" in done.stdout


# ac: the follower's loop with the load of its inverting input

TWO_STAGE = ROOT / "tests/cases/rr_opamp_two_stage.sp"
STAGES = {"gm1": 30e-6, "r1": 1e9, "c1": 1e-12, "gm2": 600e-6, "r2": 1e5, "cc": 3e-12}
LOAD = 10e-12
INPUT_LOAD = 10e-12


def two_stage_loop(frequency, cin):
    """The two-stage stand-in's loop gain with cin on OUT beside the load, from the nodal equations of its
    two nodes driven at INN."""
    s = 2j * math.pi * frequency
    p = STAGES
    a = [[1 / p["r1"] + s * (p["c1"] + p["cc"]), -s * p["cc"]],
         [p["gm2"] - s * p["cc"], 1 / p["r2"] + s * (LOAD + cin + p["cc"])]]
    determinant = a[0][0] * a[1][1] - a[0][1] * a[1][0]
    out = -a[1][0] * p["gm1"] / determinant
    return -out


def two_stage_margin(cin):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_stage_loop(middle, cin)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(two_stage_loop(low, cin)))


def broken_loop_benches(folder):
    """A copy of the benches with the deliberate test bug of grounded_inn.patch applied."""
    copy = folder / "patched"
    shutil.copytree(ROOT / "benches", copy / "benches")
    patch = ROOT / "tests/faults/grounded_inn.patch"
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "benches"


def two_stage_margins(folder, cin, benches=ROOT / "benches"):
    done = clean(run("ac", folder, standin=TWO_STAGE, benches=benches, **STAGES, cin=cin))
    assert len(figures(done, "pm_deg")) == 3
    return figures(done, "pm_deg")


def test_ac_reads_the_follower_loop_with_the_gate_load_of_inn_on_out(tmp_path):
    expected = two_stage_margin(INPUT_LOAD)
    # the input load moves the margin by several degrees, so a bench without it cannot pass
    assert two_stage_margin(0) - expected > 5
    assert two_stage_margins(tmp_path, INPUT_LOAD) == pytest.approx([expected] * 3, abs=1)


def test_ac_of_a_loop_without_input_load_agrees_with_the_broken_loop_bench(tmp_path):
    (tmp_path / "new").mkdir()
    (tmp_path / "old").mkdir()
    new = two_stage_margins(tmp_path / "new", 0)
    old = two_stage_margins(tmp_path / "old", 0, broken_loop_benches(tmp_path))
    assert new == pytest.approx(old, abs=0.5)
    assert new == pytest.approx([two_stage_margin(0)] * 3, abs=1)


def test_a_bench_that_grounds_inn_misses_the_input_load(tmp_path):
    margins = two_stage_margins(tmp_path, INPUT_LOAD, broken_loop_benches(tmp_path))
    assert all(abs(margin - two_stage_margin(INPUT_LOAD)) > 1 for margin in margins)


# rej

def test_cmrr_reads_the_common_mode_error_not_the_loop_gain(tmp_path):
    # 75 dB lies well apart from the loop gain at 1 kHz (62 dB) and the DC gain (design review R5)
    done = clean(run("rej", tmp_path, cmrr_db=75))
    assert figures(done, "cmrr_db") == pytest.approx([75] * 3, abs=1)


@pytest.mark.parametrize("from_vdd, from_vss", [(65, 85), (85, 65)])
def test_psrr_from_vdd_then_from_vss(tmp_path, from_vdd, from_vss):
    done = clean(run("rej", tmp_path, cmrr_db=75, psrr_vdd_db=from_vdd, psrr_vss_db=from_vss))
    assert figures(done, "psrr_db") == pytest.approx([from_vdd, from_vss], abs=1)
    assert figures(done, "cmrr_db") == pytest.approx([75] * 3, abs=1)


# follower

@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_follower_current_at_each_vcm_and_offset_at_the_middle(tmp_path, vos):
    changes = {"vos": vos, "cmrr_db": 40, "tilt": 0.2, "iq": 25e-6}
    params = {**DEFAULTS, **changes}
    done = clean(run("follower", tmp_path, **changes))
    outs = [follower_out(params, vcm) for vcm in VCM]
    assert figures(done, "vos_mv") == pytest.approx([(outs[1] - VCM[1]) * 1e3], abs=1e-3)
    expected = [25 * scale(params, (out + vcm) / 2) for out, vcm in zip(outs, VCM)]
    assert figures(done, "idd_ua") == pytest.approx(expected, rel=1e-4)


def test_follower_power_down_current(tmp_path):
    done = clean(run("follower", tmp_path, ipd=37e-9))
    assert figures(done, "ipd_na") == pytest.approx([37], rel=1e-4)


# wake

@pytest.mark.parametrize("kick", [0.1, -0.1])
def test_wake_time_from_pd_edge_to_the_band(tmp_path, kick):
    done = clean(run("wake", tmp_path, kick=kick, **FAST))
    assert figures(done, "t_settle_us") == pytest.approx([2 * math.log(0.1 / BAND)] * 3, rel=0.01)


# 0.2 mV inside and outside the band: the transient at reltol 1e-4 holds OUT within 0.13 mV at 1.3 V
@pytest.mark.parametrize("bump, outside", [(1.3e-3, False), (1.7e-3, True), (-1.3e-3, False), (-1.7e-3, True)])
def test_wake_takes_the_last_time_outside_the_band(tmp_path, bump, outside):
    done = clean(run("wake", tmp_path, kick=0.1, bump=bump, t_bump=18e-6, w_bump=2e-6, **FAST))
    if outside:
        # tight enough to tell the edge's midpoint from its start
        assert figures(done, "t_settle_us") == pytest.approx([20 - PD_EDGE_US] * 3, abs=0.003)
    else:
        assert figures(done, "t_settle_us") == pytest.approx([2 * math.log(0.1 / BAND)] * 3, rel=0.01)


# design review, fourth round, F5: a tail of a few mV with a time constant of 50 us is still outside the band
# at the span's end, so the bench prints no settling time under 20 us
@pytest.mark.parametrize("tail", [3e-3, -3e-3])
def test_wake_with_a_slow_tail_prints_a_time_over_the_limit(tmp_path, tail):
    done = clean(run("wake", tmp_path, kick=0.1, tail=tail, **FAST))
    printed = figures(done, "t_settle_us")
    assert len(printed) == 3 and all(value > 20 for value in printed)
    assert done.stdout.count("still outside the band") == 3


# 3 mV decays to 1.5 mV 34.7 us after the edge, within the span when tau_tail is 15 us (10.4 us)
def test_wake_with_a_tail_that_enters_the_band_in_the_span(tmp_path):
    done = clean(run("wake", tmp_path, tail=3e-3, tau_tail=15e-6, **FAST))
    assert figures(done, "t_settle_us") == pytest.approx([15e-6 * math.log(3e-3 / BAND) * 1e6] * 3, rel=0.02)


@pytest.mark.parametrize("vos, printed", [(19e-3, True), (21e-3, False), (-21e-3, False)])
def test_wake_needs_out_near_vcm_at_the_span_end(tmp_path, vos, printed):
    done = clean(run("wake", tmp_path, kick=0.1, vos=vos, **FAST))
    if printed:
        # the band is centred on the running follower's DC point, which holds the offset
        assert figures(done, "t_settle_us") == pytest.approx([2 * math.log(0.1 / BAND)] * 3, rel=0.01)
    else:
        assert figures(done, "t_settle_us") == []
        assert done.stdout.count("more than 20 mV from Vcm") == 3


def test_wake_prints_nothing_for_a_follower_that_never_wakes(tmp_path):
    done = clean(run("wake", tmp_path, kick=0.1, asleep=1, **FAST))
    assert figures(done, "t_settle_us") == []
    assert done.stdout.count("more than 20 mV from Vcm") == 3


# slew

@pytest.mark.parametrize("rising, falling", [(2e6, 0.7e6), (0.7e6, 2e6)])
def test_slew_rising_then_falling(tmp_path, rising, falling):
    done = clean(run("slew", tmp_path, sr_rise=rising, sr_fall=falling, gbw_hz=10e6, fp2_hz=50e6))
    assert figures(done, "sr_vus") == pytest.approx([rising / 1e6, falling / 1e6], rel=0.01)


def test_slew_prints_nothing_when_out_does_not_settle(tmp_path):
    done = clean(run("slew", tmp_path, sr_rise=0.03e6, sr_fall=0.03e6, gbw_hz=10e6, fp2_hz=50e6))
    assert figures(done, "sr_vus") == []
    assert "does not follow the 0.9 V step" in done.stdout


# swing

@pytest.mark.parametrize("gap_vdd, gap_vss", [(0.04, 0.07), (0.07, 0.04)])
def test_swing_gap_to_vdd_then_to_vss(tmp_path, gap_vdd, gap_vss):
    done = clean(run("swing", tmp_path, gap_vdd=gap_vdd, gap_vss=gap_vss))
    assert figures(done, "rail_gap_mv") == pytest.approx([gap_vdd * 1e3, gap_vss * 1e3], rel=1e-3)


# no cell

@pytest.mark.parametrize("bench, names", [
    ("ac", ["gain_db", "gbw_mhz", "pm_deg", "gbw_ratio"]), ("follower", ["idd_ua", "vos_mv", "ipd_na"]),
    ("wake", ["t_settle_us"]), ("rej", ["cmrr_db", "psrr_db"]), ("slew", ["sr_vus"]), ("swing", ["rail_gap_mv"])])
def test_a_deck_without_its_cell_prints_nothing(tmp_path, bench, names):
    done = run(bench, tmp_path, cell=False)
    assert "unknown subckt" in done.log
    assert all(figures(done, name) == [] for name in names), done.stdout
