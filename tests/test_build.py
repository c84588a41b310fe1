# ----------------------------------------------------------------------------
# test_build.py
# Whole builds: repeatability and failures that leave nothing behind
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_build


def outputs(build, cell):
    return [build / "cells" / cell / "placement.txt", build / "cells" / cell / "routing.txt",
            build / "gds" / f"{cell}.gds", build / "lef" / f"{cell}.lef"]


BUILD_AFTER_ANOTHER = """
import sys
from updownflops.build import build_cell
from updownflops.kit import Kit
kit = Kit("ihp-sg13g2")
build_cell("inverter_quad", kit, build=sys.argv[1], schematic="tests/cases/inverter_quad.cdl")
build_cell("detclkdrv_2", kit, build=sys.argv[1])
"""


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """detclkdrv_2 built alone twice, and once after another cell in one process."""
    root = tmp_path_factory.mktemp("repeat")
    for name in ("first", "second"):
        result = run_build("detclkdrv_2", "--build", str(root / name))
        assert result.returncode == 0, result.stderr
    result = subprocess.run([sys.executable, "-c", BUILD_AFTER_ANOTHER, str(root / "after")],
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return root


@pytest.mark.parametrize("other", ["second", "after"])
def test_builds_are_byte_equal(builds, other):
    # records, layout and abstract, whether built again or after another cell
    for one, two in zip(outputs(builds / "first", "detclkdrv_2"),
                        outputs(builds / other, "detclkdrv_2")):
        assert one.read_bytes() == two.read_bytes(), one.name


@pytest.mark.parametrize("cell, message", [
    ("garbled", "cannot read 'this line is no device"),
    ("unknown_device", "unknown model 'sg13_xx_nmos'"),
    ("missing_port", "port Y of \\*.PININFO is missing"),
])
def test_bad_schematic_fails_cleanly(tmp_path, cell, message):
    # a stale output of an earlier build must go too
    stale = outputs(tmp_path, cell)
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")
    schematic = CASES / f"{cell}.cdl"
    result = run_build(cell, "--build", str(tmp_path), "--schematic", str(schematic))
    assert result.returncode != 0
    assert f"cell {cell}" in result.stderr and str(schematic) in result.stderr
    assert __import__("re").search(message, result.stderr), result.stderr
    assert not any(path.exists() for path in stale)


def test_missing_kit_file_fails_cleanly(tmp_path):
    # a kit folder with every file but the layer map
    source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    for folder in ("libs.ref", "libs.tech"):
        (kit / folder).mkdir(parents=True)
    shutil.copytree(os.path.join(source, "libs.ref", "sg13g2_stdcell"),
                    kit / "libs.ref" / "sg13g2_stdcell", symlinks=True)
    drc = kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    drc.mkdir(parents=True)
    for name in ("sg13g2_tech_default.json", "sg13g2_maximal.drc"):
        shutil.copy(os.path.join(source, "libs.tech", "klayout", "tech", "drc", "rule_decks",
                                 name), drc)
    shutil.copy(os.path.join(source, "libs.tech", "klayout", "tech", "sg13g2.lyt"), drc.parent.parent)
    build = tmp_path / "build"
    result = run_build("detclkdrv_2", "--build", str(build), env={"PDK_ROOT": str(tmp_path / "pdk")})
    assert result.returncode != 0
    assert "sg13g2.lyp" in result.stderr and "missing" in result.stderr
    assert not any(path.exists() for path in outputs(build, "detclkdrv_2"))


def test_wrong_kit_name_is_refused(tmp_path):
    result = run_build("detclkdrv_2", "--build", str(tmp_path), "--kit", "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "gds").exists()


@pytest.mark.xfail(strict=True, reason="with 720 and 1080 nm devices the gate columns hold two "
                   "poly levels and one pad level, so a cut column takes no pad and the crossing "
                   "of A and B finds no free poly; the build ends undecided within its rlimit")
def test_transmission_gate_mux_routes(tmp_path):
    result = run_build("tgate_mux", "--build", str(tmp_path),
                       "--schematic", str(CASES / "tgate_mux.cdl"))
    assert result.returncode == 0, result.stderr


UNDECIDED = """
import sys
from updownflops import router
from updownflops.build import main
router.RLIMIT = 10
sys.exit(main(sys.argv[1:]))
"""


def test_undecided_first_check_fails_the_build(tmp_path):
    # a resource limit far below any routing leaves the first check unknown
    result = subprocess.run([sys.executable, "-c", UNDECIDED, "inverter", "--build", str(tmp_path),
                             "--schematic", str(CASES / "inverter.cdl")],
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "routing undecided within rlimit 10" in result.stderr
    assert not any(path.exists() for path in outputs(tmp_path, "inverter"))


@pytest.mark.parametrize("cell", ["inverter_narrow", "inverter_widest", "inverter_pair_step",
                                  "inverter_ng3", "inverter_ng4", "inverter_ng16"])
def test_kit_widths_and_fingers_build(tmp_path, cell):
    # the narrowest and widest fingers of the kit's row, an Activ step between
    # 640 and 740 nm nMOS, and devices of 3, 4 and 16 fingers
    result = run_build(cell, "--build", str(tmp_path), "--schematic", str(CASES / f"{cell}.cdl"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(path.exists() for path in outputs(tmp_path, cell))


@pytest.mark.parametrize("cell, width", [("pmos_below_range", 415), ("pmos_above_range", 1125)])
def test_width_outside_the_kit_is_refused(tmp_path, cell, width):
    result = run_build(cell, "--build", str(tmp_path), "--schematic", str(CASES / f"{cell}.cdl"))
    assert result.returncode != 0
    assert f"cell {cell}: finger MP1 is {width} nm wide" in result.stderr
    assert "420 to 1120 nm" in result.stderr
    assert not any(path.exists() for path in outputs(tmp_path, cell))
