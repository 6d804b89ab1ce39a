import os
import shutil
import subprocess
import time

import pytest

from conftest import ROOT, copy_project


def make(project, *targets):
    return subprocess.run(["make", *targets], cwd=project, capture_output=True, text=True, timeout=3600)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A copy of the project after a full build; it shares the project's venv, which make test has installed.

    The project itself is built first, so that the build that CI runs next finds every stage done, and the copy
    takes that build with its times, so that make in the copy finds nothing to do."""
    venv = ROOT / ".venv"
    assert (venv / ".installed").exists(), "no installed .venv: run make test"
    done = make(ROOT, "build")
    assert done.returncode == 0, done.stdout + done.stderr
    project = copy_project(tmp_path_factory.mktemp("built"))
    (project / ".venv").symlink_to(venv)
    shutil.copytree(ROOT / "build", project / "build", ignore=shutil.ignore_patterns("runs", "signoff"))
    done = make(project, "build")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "-m gleansize" not in done.stdout, done.stdout
    return project


def test_build_keeps_the_circuit_descriptions(built):
    # the project's own build, which make wrote; the copy's was copied
    for cell in ("beta_bias", "devtest", "rr_opamp"):
        assert (ROOT / "build/sizing" / f"{cell}.json").is_file(), f"make build left no sizing of {cell}"


def commands(project, touched):
    before = (project / touched).stat()
    later = time.time() + 10
    os.utime(project / touched, (later, later))
    done = subprocess.run(["make", "-n", "build"], cwd=project, capture_output=True, text=True, timeout=60)
    os.utime(project / touched, ns=(before.st_atime_ns, before.st_mtime_ns))
    assert done.returncode == 0, done.stdout + done.stderr
    return {" ".join(line.split()[3:5]) for line in done.stdout.splitlines() if "-m gleansize" in line}


BIAS = {"size specs/beta_bias.toml", "netlist beta_bias", "layout beta_bias", "layout-check beta_bias"}
DRAWN = {"layout beta_bias", "layout-check beta_bias", "layout devtest", "layout-check devtest", "layout rr_opamp",
         "layout-check rr_opamp"}
AMP = {"size specs/rr_opamp.toml", "netlist rr_opamp", "nodeset rr_opamp", "layout rr_opamp", "layout-check rr_opamp"}
# devtest holds a beta_bias, so a new beta_bias description reruns every stage of devtest
DEVTEST = {"size specs/devtest.toml", "netlist devtest", "layout devtest", "layout-check devtest"}
AFTER_BIAS = {*BIAS, *DEVTEST, *AMP}


@pytest.mark.parametrize("touched, expected", [
    ("gleansize/sizing/beta_bias.py", AFTER_BIAS),
    ("gleansize/templates/flat.spice.j2", {"netlist beta_bias", "netlist devtest", "netlist rr_opamp"}),
    ("gleansize/layout/route.py", DRAWN),
    ("gleansize/floorplans/beta_bias.py", DRAWN),
    ("gleansize/layout/place.py", {*DRAWN, "size specs/devtest.toml", "netlist devtest", *AMP}),
    ("gleansize/floorplans/devtest.py", {"layout devtest", "layout-check devtest"}),
    ("gleansize/floorplans/rr_opamp.py", {"layout rr_opamp", "layout-check rr_opamp"}),
    ("gleansize/layout/check.py", {"layout-check beta_bias", "layout-check devtest", "layout-check rr_opamp"}),
    ("specs/devtest.toml", DEVTEST),
    ("gleansize/templates/characterise.spice.j2", {"characterise", "tables-report --out", *AFTER_BIAS}),
    ("gleansize/lookup.py", {"tables-report --out", *AFTER_BIAS}),
    ("gleansize/small_signal.py", AMP),
    ("gleansize/sizing/rr_opamp_model.py", AMP),
    ("gleansize/array_model.py", AFTER_BIAS),
    ("gleansize/dc_solver.py", AFTER_BIAS),
    ("gleansize/sizing/beta_bias_model.py", AFTER_BIAS),
    ("gleansize/sizing/rr_opamp_design.py", AMP),
    ("gleansize/nodeset.py", {"nodeset rr_opamp"}),
])
def test_a_change_reruns_only_the_stages_it_touches(built, touched, expected):
    assert commands(built, touched) == expected


def test_a_test_run_that_collects_nothing_fails(project):
    for path in project.glob("tests/test_*.py"):
        path.unlink()
    (project / ".venv").symlink_to(ROOT / ".venv")
    done = make(project, "test")
    assert done.returncode != 0, done.stdout
    assert "no tests ran" in done.stdout
