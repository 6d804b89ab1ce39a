import os
import subprocess
import time

from conftest import ROOT


def make(project, target):
    # the copy shares the project's venv, which make test has installed
    venv = ROOT / ".venv"
    assert (venv / ".installed").exists(), "no installed .venv: run make test"
    (project / ".venv").symlink_to(venv)
    return subprocess.run(["make", target], cwd=project, capture_output=True, text=True, timeout=600)


def test_build_keeps_the_circuit_descriptions(project):
    done = make(project, "build")
    assert done.returncode == 0, done.stdout + done.stderr
    for cell in ("beta_bias", "devtest"):
        assert (project / "build/sizing" / f"{cell}.json").is_file(), f"make build left no sizing of {cell}"


def commands(project, touched):
    later = time.time() + 10
    os.utime(project / touched, (later, later))
    done = subprocess.run(["make", "-n", "build"], cwd=project, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    os.utime(project / touched, (later - 20, later - 20))
    return {" ".join(line.split()[-2:]) for line in done.stdout.splitlines() if "-m gleansize" in line}


def test_a_change_reruns_only_the_stages_it_touches(project):
    done = make(project, "build")
    assert done.returncode == 0, done.stdout + done.stderr
    assert commands(project, "gleansize/sizing/beta_bias.py") == {
        "size specs/beta_bias.toml", "netlist beta_bias", "layout beta_bias"}
    assert commands(project, "gleansize/templates/flat.spice.j2") == {"netlist beta_bias", "netlist devtest"}
    assert commands(project, "gleansize/layout/route.py") == {"layout beta_bias", "layout devtest"}
    assert commands(project, "specs/devtest.toml") == {"size specs/devtest.toml", "netlist devtest", "layout devtest"}


def test_a_test_run_that_collects_nothing_fails(project):
    for path in project.glob("tests/test_*.py"):
        path.unlink()
    done = make(project, "test")
    assert done.returncode != 0, done.stdout
    assert "no tests ran" in done.stdout
