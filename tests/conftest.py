import shutil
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
