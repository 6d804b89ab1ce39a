import filecmp
import hashlib
import subprocess
import sys

from conftest import ROOT


def digest(folder):
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def test_build_leaves_views_alone(project):
    before = digest(project / "views")
    assert before, "views/ holds no committed view"
    # beta_bias is sized from the tables, which the copy shares with the project
    done = subprocess.run(["make", "build/tables/complete"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    (project / "build").mkdir()
    (project / "build/tables").symlink_to(ROOT / "build/tables")

    for stage in (["size", "specs/beta_bias.toml"], ["netlist", "beta_bias"], ["layout", "beta_bias"]):
        subprocess.run([sys.executable, "-m", "gleansize", *stage], cwd=project, check=True, capture_output=True)

    assert digest(project / "views") == before
    assert filecmp.cmp(project / "views/beta_bias.spice", project / "build/netlists/beta_bias.spice", shallow=False), \
        "views/beta_bias.spice is stale: run make views-commit"
