import json
import re
import subprocess

import pytest

from conftest import ROOT
from gleansize import report


def test_the_sizing_against_the_op_bench_at_tt():
    done = subprocess.run(["make", "build/sizing/beta_bias.json", "build/netlists/beta_bias.spice"], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    predicted = json.loads((ROOT / "build/sizing/beta_bias.json").read_text())["predicted"]["cases"]["tt"]
    done = subprocess.run(["signoff", "sim", "signoff/bias.toml", "op", "--schematic", "--corner", "tt", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^op tt:.*\biref_ua=([-+0-9.e]+).*\bidd_ua=([-+0-9.e]+)", done.stdout, re.M)
    assert found, done.stdout
    # the prediction report's tolerance
    assert predicted["iref_ua"] == pytest.approx(float(found[1]), rel=report.BIAS_TOLERANCE)
    assert predicted["supply_ua"] == pytest.approx(float(found[2]), rel=report.BIAS_TOLERANCE)
