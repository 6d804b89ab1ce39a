import filecmp
import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def digest(folder):
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def test_build_leaves_views_alone(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache"))
    before = digest(copy / "views")
    assert before, "views/ holds no committed view"

    for stage in (["size", "specs/beta_bias.toml"], ["netlist", "beta_bias"], ["layout", "beta_bias"]):
        subprocess.run([sys.executable, "-m", "gleansize", *stage], cwd=copy, check=True, capture_output=True)

    assert digest(copy / "views") == before
    assert filecmp.cmp(copy / "views/beta_bias.spice", copy / "build/netlists/beta_bias.spice", shallow=False), \
        "views/beta_bias.spice is stale: run make views-commit"
