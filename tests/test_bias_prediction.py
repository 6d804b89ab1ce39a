import json
import re
import subprocess
import sys


def test_first_cut_iref_against_the_op_bench():
    for stage in (["size", "specs/beta_bias.toml"], ["netlist", "beta_bias"]):
        subprocess.run([sys.executable, "-m", "gleansize", *stage], check=True)
    predicted = json.load(open("build/sizing/beta_bias.json"))["predicted"]["iref_ua"]

    done = subprocess.run(["signoff", "sim", "signoff/bias.toml", "op", "--schematic", "--corner", "tt", "--samples", "0"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^op tt:.*\biref_ua=([-+0-9.e]+)", done.stdout, re.M)
    assert found, done.stdout
    simulated = float(found[1])

    # the weak-inversion equation leaves out the output mirror's drain voltage and moderate inversion
    assert 0.75 < simulated / predicted < 1.33, (simulated, predicted)
