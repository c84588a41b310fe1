# ----------------------------------------------------------------------------
# conftest.py
# Shared fixtures of the tests
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from updownflops.cdl import kit_models, read_cdl
from updownflops.char.deck import pdk_root, spice_init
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


def run_deck(folder, lines):
    """Run a test's own ngspice deck in a new folder and return its output."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice_init(pdk_root()))
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/usr/local/bin:/bin",
                                            "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output[-2000:]
    return output


def deck_figure(output, name):
    """A figure that a deck printed as a line 'name value'."""
    match = re.search(rf"^{name} (\S+)$", output, re.M)
    assert match, f"the deck printed no {name}"
    return float(match.group(1))
