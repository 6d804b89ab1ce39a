import re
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


def bench_printed(configuration, bench, corners, *options):
    """What one bench prints at each corner through signoff sim, each name with its values in printed order."""
    done = subprocess.run(["signoff", "sim", str(configuration), bench, "--corner", ",".join(corners),
                           "--samples", "0", *options], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    # signoff sim exits 1 where a row misses too, so the run must have ended and printed its figures
    assert done.returncode in (0, 1) and "Not a sign-off." in done.stdout, done.stdout + done.stderr
    found = {}
    for corner in corners:
        run = (ROOT / f"build/signoff/{Path(configuration).stem}.sim.{bench}/spec/{bench}/{corner}/run.log").read_text()
        found[corner] = {}
        for key, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", run):
            found[corner].setdefault(key, []).append(float(value))
    return found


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
