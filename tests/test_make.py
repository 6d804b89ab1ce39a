import subprocess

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


def test_a_test_run_that_collects_nothing_fails(project):
    for path in project.glob("tests/test_*.py"):
        path.unlink()
    done = make(project, "test")
    assert done.returncode != 0, done.stdout
    assert "no tests ran" in done.stdout
