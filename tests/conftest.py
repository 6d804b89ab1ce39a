import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(Path(__file__).parent))


def copy_project(folder):
    """A copy of the project without its build, venv or history."""
    copy = folder / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache"))
    return copy


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path)


def stand_in_deck(bench, folder, standin, params, cell=True, benches=ROOT / "benches"):
    """A bench with its parameters and, unless cell is false, a stand-in cell after its title line."""
    title, body = (benches / f"{bench}.sp").read_text().split("\n", 1)
    # a stand-in has none of the amplifier's inner nets, so the first node voltages of its sizing are left out
    body = "\n".join(line for line in body.split("\n") if not line.startswith(".include $ROOT/build/nodesets/"))
    lines = [title] + [f".param {key}={value}" for key, value in params.items()]
    if cell:
        lines.append(f".include {standin}")
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(lines + [body]))
    return deck


@pytest.fixture(scope="session")
def amplifier_context():
    """What the amplifier's prediction reads: the project's tables and its built beta_bias."""
    from gleansize.sizing import rr_opamp
    done = subprocess.run(["make", "build/tables/complete", "build/sizing/beta_bias.json"], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    return rr_opamp.load_context(ROOT)
