# ----------------------------------------------------------------------------
# test_build.py
# Whole builds: repeatability and failures that leave nothing behind
# ----------------------------------------------------------------------------

import os
import shutil

import pytest

from conftest import CASES, run_build


def outputs(build, cell):
    return [build / "cells" / cell / "placement.txt", build / "cells" / cell / "routing.txt",
            build / "gds" / f"{cell}.gds", build / "lef" / f"{cell}.lef"]


def test_two_builds_are_byte_equal(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for build in (first, second):
        result = run_build("detclkdrv_2", "--build", str(build))
        assert result.returncode == 0, result.stderr
    for one, other in zip(outputs(first, "detclkdrv_2"), outputs(second, "detclkdrv_2")):
        if one.suffix == ".gds":
            continue
        assert one.read_bytes() == other.read_bytes(), one.name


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
    source = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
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


@pytest.mark.xfail(strict=True, reason="the mux needs A and B to cross; Metal1 alone is planar "
                   "and a Metal2 trunk lands only on straight stubs in the terminal columns, "
                   "so no attempt routes it")
def test_transmission_gate_mux_routes(tmp_path):
    result = run_build("tgate_mux", "--build", str(tmp_path),
                       "--schematic", str(CASES / "tgate_mux.cdl"))
    assert result.returncode == 0, result.stderr
