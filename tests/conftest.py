# ----------------------------------------------------------------------------
# conftest.py
# Shared fixtures of the tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from updownflops.cdl import kit_models, read_cdl
from updownflops.geometry import load_grid
from updownflops.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def grid(kit):
    return load_grid(kit)


@pytest.fixture(scope="session")
def models(kit):
    return kit_models(kit.path("cell_cdl").read_text())


@pytest.fixture
def schematic(models):
    def read(cell, folder=CASES):
        return read_cdl(Path(folder) / f"{cell}.cdl", cell, models, Kit().manufacturing_grid())
    return read


def run_build(*arguments, env=None):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT)
    if env:
        environment.update(env)
    return subprocess.run([sys.executable, "-m", "updownflops.build", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
