import math
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from gleansize import small_signal

DECK = ROOT / "tests/cases/two_stage_macromodel.sp"
MACROMODEL = {"gm_in": 25e-6, "r_fold": 1e6, "c_fold": 0.2e-12, "gm_cas": 40e-6, "r_gate": 50e6, "c1": 0.2e-12,
              "gm_out": 375e-6, "r_out": 150e3, "cl": 10e-12, "cc": 3e-12}
FREQUENCIES = np.logspace(-1, 9, 2001)


def macromodel(m):
    """The test deck's two-stage amplifier, element by element."""
    network = small_signal.Network(["fold", "gate", "out"], "in")
    network.transconductance("fold", "0", "in", "0", m["gm_in"])
    network.admittance("fold", "0", conductance=1 / m["r_fold"], capacitance=m["c_fold"])
    network.transconductance("gate", "fold", "0", "fold", m["gm_cas"])
    network.admittance("gate", "0", conductance=1 / m["r_gate"], capacitance=m["c1"])
    network.transconductance("out", "0", "gate", "0", m["gm_out"])
    network.admittance("out", "0", conductance=1 / m["r_out"], capacitance=m["cl"])
    network.admittance("out", "fold", capacitance=m["cc"])
    return network


def test_the_network_matches_an_ngspice_run_of_the_macromodel(tmp_path):
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("meas ac f_unity when vdb(out)=0",
                        "meas ac f_unity when vdb(out)=0\nmeas ac phase_unity find phase at=f_unity")
    deck = tmp_path / "macromodel.sp"
    deck.write_text("\n".join([title] + [f".param {k}={v!r}" for k, v in MACROMODEL.items()] + [body]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    assert {"gain_db", "f_unity", "phase_unity"} <= set(found), done.stdout + done.stderr

    # the deck's gain is v(out) for 1 V at in, whose sign the first stage inverts twice
    figures = small_signal.loop_figures(FREQUENCIES, macromodel(MACROMODEL).voltage(FREQUENCIES, "out"))
    assert figures["dc_gain_db"] == pytest.approx(found["gain_db"], abs=0.2)
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(found["f_unity"], rel=0.02)
    assert figures["pm_deg"] == pytest.approx(180 + found["phase_unity"], abs=1)


def test_the_dominant_pole_is_the_miller_pole():
    m = MACROMODEL
    # the cascode carries Cc's current to the output gates, whose resistance sees Cc times the output stage's gain
    miller = 1 / (2 * math.pi * m["r_gate"] * m["cc"] * m["gm_out"] * m["r_out"])
    assert macromodel(m).poles_hz()[0] == pytest.approx(miller, rel=0.05)


def test_a_node_s_capacitance_holds_every_capacitor_on_it():
    network = macromodel(MACROMODEL)
    assert network.node_capacitance("fold") == pytest.approx(0.2e-12 + 3e-12)
    assert network.node_capacitance("out") == pytest.approx(10e-12 + 3e-12)


def test_a_loop_gain_without_a_unity_crossing_is_refused():
    with pytest.raises(small_signal.NetworkError, match="no unity-gain crossing"):
        small_signal.loop_figures(FREQUENCIES, 1e3 / (1 + 1j * FREQUENCIES / 1e12))
    with pytest.raises(small_signal.NetworkError, match="no unity-gain crossing"):
        small_signal.loop_figures(FREQUENCIES, 0.5 / (1 + 1j * FREQUENCIES))


def test_a_driven_node_cannot_be_solved_for():
    with pytest.raises(small_signal.NetworkError, match="both solved for and driven"):
        small_signal.Network(["in", "out"], "in")


def test_a_floating_node_is_refused():
    network = small_signal.Network(["a", "b"], "in")
    network.admittance("a", "in", conductance=1e-6)
    with pytest.raises(small_signal.NetworkError, match="singular"):
        network.solve([1.0])


def test_the_broken_loop_of_a_one_way_amplifier_is_its_return_ratio():
    # an input admittance at the port that the loop enters, and a gain of -A from it through an output impedance
    gain, impedance, admittance = 100.0, 2e3 + 500j, 1e-4j
    y = np.array([[admittance, 0], [gain / impedance, 1 / impedance]])
    expected = gain / (1 + impedance * admittance)
    assert small_signal.broken_loop(y) == pytest.approx(expected, rel=1e-12)
    # a port of infinite input impedance leaves the voltage injection's figure
    y[0, 0] = 0
    assert small_signal.broken_loop(y) == pytest.approx(gain, rel=1e-12)


def two_stage_ports(stages, load, cin):
    """The bench tests' two-stage stand-in with its inner node first and the ports INN and OUT, INP at AC ground."""
    network = small_signal.Network(["first"], ["INN", "OUT"])
    network.transconductance("first", "0", "0", "INN", stages["gm1"])
    network.admittance("first", "0", conductance=1 / stages["r1"], capacitance=stages["c1"])
    network.transconductance("OUT", "0", "first", "0", stages["gm2"])
    network.admittance("OUT", "0", conductance=1 / stages["r2"], capacitance=load)
    network.admittance("OUT", "first", capacitance=stages["cc"])
    network.admittance("INN", "0", capacitance=cin)
    return network.conductance[None], network.capacitance[None]


@pytest.mark.parametrize("solve", [small_signal.port_admittance, small_signal.solved_port_admittance])
def test_the_loop_through_the_ports_is_the_nodal_one(solve):
    from test_opamp_benches import INPUT_LOAD, LOAD, STAGES, two_stage_loop
    frequencies = np.array([0.1, 1e5, 1.5e6, 3e7])
    conductance, capacitance = two_stage_ports(STAGES, LOAD, INPUT_LOAD)
    found = small_signal.broken_loop(solve(conductance, capacitance, frequencies, 1))[0]
    assert found == pytest.approx([two_stage_loop(f, INPUT_LOAD) for f in frequencies], rel=1e-9)


def test_a_network_of_two_ports_has_no_single_drive():
    with pytest.raises(small_signal.NetworkError, match="has no single drive"):
        small_signal.Network(["a"], ["INN", "OUT"]).solve([1.0])


def common_source_stage(folder, frequencies, resistance=100e3):
    """One finger with its drain into a resistor, from the network and from an ngspice AC run at the same bias."""
    from gleansize import array_model, characterise, lookup
    done = subprocess.run(["make", "build/tables/complete"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    grid = array_model.Stack([lookup.load("nfet_01v8_lvt", "tt", ROOT)])
    device = {"name": "M1", "type": "nfet_01v8_lvt", "w": 5.0, "l": 1.0, "fingers": 1,
              "nets": {"d": "d", "g": "in", "s": "VSS", "b": "VSS"}}
    where = (np.zeros(1, dtype=int), np.array([grid.length_index(1.0)]), np.array([0.5]), np.array([0.6]),
             np.zeros(1))
    per_width = grid.facts(*where)
    facts = {name: float(per_width[name][0]) * device["w"] for name in ("current", "gm", "gds", "cgs", "cgd", "cgb",
                                                                         "cdb", "csb")}
    facts["gmb"] = float(per_width["gmb_gm"][0] * per_width["gm"][0]) * device["w"]
    network = small_signal.Network(["d"], "in")
    network.mos(device["nets"], facts)
    network.admittance("d", "VSS", conductance=1 / resistance)
    predicted = network.voltage(np.array(frequencies), "d")

    # the drain is held at 0.6 V by a source behind the resistor, so that its DC point is the table's
    lines = ["* common-source stage against the small-signal network", f".lib {characterise.library()} tt", ".temp 27",
             "x1 d in 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1", "vin in 0 dc 0.5 ac 1",
             f"rload d top {resistance!r}", f"vtop top 0 {0.6 + facts['current'] * resistance!r}", ".control",
             "set num_threads=1"]
    for f in frequencies:
        lines += [f"ac lin 1 {f!r} {f!r}", "print vr(d) vi(d)"]
    (folder / "stage.sp").write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    real = [float(x) for x in re.findall(r"^vr\(d\)\s*=\s*(\S+)", done.stdout, re.M)]
    imaginary = [float(x) for x in re.findall(r"^vi\(d\)\s*=\s*(\S+)", done.stdout, re.M)]
    assert len(real) == len(imaginary) == len(frequencies), done.stdout + done.stderr
    return predicted, np.array(real) + 1j * np.array(imaginary)


def test_a_common_source_stage_matches_ngspice_up_to_the_amplifier_s_frequencies(tmp_path):
    predicted, simulated = common_source_stage(tmp_path, [1e3, 1e6, 1e7])
    assert np.abs(predicted / simulated - 1) == pytest.approx(0, abs=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss: the reciprocal capacitances depart from ngspice's AC answer at GHz")
def test_a_common_source_stage_matches_ngspice_at_high_frequency(tmp_path):
    predicted, simulated = common_source_stage(tmp_path, [1e9, 1e10])
    assert np.abs(predicted / simulated - 1) == pytest.approx(0, abs=0.03)
