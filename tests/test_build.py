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
build_cell("tgate_mux", kit, build=sys.argv[1], schematic="tests/cases/tgate_mux.cdl")
build_cell("det_slice", kit, build=sys.argv[1], schematic="tests/cases/det_slice.cdl")
"""


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """det_slice built alone, and after tgate_mux in one process."""
    root = tmp_path_factory.mktemp("repeat")
    result = run_build("det_slice", "--build", str(root / "alone"),
                       "--schematic", "tests/cases/det_slice.cdl")
    assert result.returncode == 0, result.stderr
    result = subprocess.run([sys.executable, "-c", BUILD_AFTER_ANOTHER, str(root / "after")],
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return root


def scripted_build(script, cell, build, *words, options=()):
    """A build of one case in a process that the script has patched first;
    the script reads its own words first."""
    return subprocess.run([sys.executable, "-c", script, *words, cell, "--build", str(build),
                           "--schematic", str(CASES / f"{cell}.cdl"), *options],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True)


def attempts(build, cell):
    record = build / "cells" / cell / "routing.txt"
    return [line.split(" ", 1)[1] for line in record.read_text().splitlines()
            if line.startswith("attempt ")]


def test_builds_are_byte_equal(builds):
    # records, layout and abstract, whether built alone or after another cell
    for one, two in zip(outputs(builds / "alone", "det_slice"),
                        outputs(builds / "after", "det_slice")):
        assert one.read_bytes() == two.read_bytes(), one.name


def test_transmission_gate_mux_routes(builds):
    assert all(path.exists() for path in outputs(builds / "after", "tgate_mux"))


def test_search_with_conflicts_moves_on(builds):
    # a candidate whose search ends with conflicts is no failure of the build
    lines = attempts(builds / "alone", "det_slice")
    routed = next(i for i, line in enumerate(lines) if " z3 fixed " in line or " z3 forced " in line)
    assert any(line.endswith(" conflicts") for line in lines[:routed])
    assert all(path.exists() for path in outputs(builds / "alone", "det_slice"))


def test_width_without_routing_widens(builds):
    # every width below the routed one is left as not proved unroutable, or
    # holds no placement at all
    lines = attempts(builds / "alone", "det_slice")
    sites = int(next(line for line in lines if " z3 " in line and "rejects" not in line).split()[1])
    ends = {int(line.split()[1]): line for line in lines
            if "not proved unroutable" in line or "no placement" in line}
    first = int(lines[0].split()[1])
    assert sorted(ends) == list(range(first, sites))
    assert "not proved unroutable" in ends[sites - 1]

    # the full model has the width below, with Metal2 on its crossings, before it widens
    below = [line for line in lines if line.split()[1] == str(sites - 1)]
    assert " full model, Metal2 on " in below[-2] and " unsat (" in below[-2]


def test_maximum_width_below_the_routing_fails(tmp_path):
    # tgate_mux_narrow routes at 6 sites; at most 5, each width tried is named
    result = run_build("tgate_mux_narrow", "--build", str(tmp_path), "--max-sites", "5",
                       "--schematic", str(CASES / "tgate_mux_narrow.cdl"))
    assert result.returncode != 0
    assert "no routing up to its maximum of 5 sites" in result.stderr
    for sites in (4, 5):
        assert f"sites {sites} not proved unroutable" in result.stderr
    assert not any(path.exists() for path in outputs(tmp_path, "tgate_mux_narrow"))


def test_missing_maximum_width_is_refused(tmp_path):
    schematic = tmp_path / "inverter.cdl"
    shutil.copy(CASES / "inverter.cdl", schematic)
    (tmp_path / "max_sites.toml").write_text("[inverter]\nsites = 5\n")
    result = run_build("inverter", "--build", str(tmp_path / "build"), "--schematic", str(schematic))
    assert result.returncode != 0
    assert "states no maximum width" in result.stderr
    (tmp_path / "max_sites.toml").unlink()
    result = run_build("inverter", "--build", str(tmp_path / "build"), "--schematic", str(schematic))
    assert result.returncode != 0
    assert "no table of maximum widths" in result.stderr


REJECTED_FIRST = """
import sys
from updownflops import build
from updownflops.layout.search import search

calls = []


def spoiled(problem):
    # the first topology that the search routes claims a contact of another net
    found = search(problem)
    if found.routed and not calls:
        calls.append(problem)
        contact = next(t for t in problem.terminals if not t.gate and t.net not in ("VDD", "VSS"))
        other = next(n for n in problem.nets if n not in ("VDD", "VSS", contact.net))
        found.node[contact.column, contact.tracks[0]] = other
    return found


build.search = spoiled
sys.exit(build.main(sys.argv[1:]))
"""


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


SPOILED_DRAWING = """
import sys
import klayout.db as db
from updownflops import build

drawn = []


def spoiled(kit, grid, placement, routing, sites, ports, path):
    # the first drawing loses one Metal1 shape, which the checker must see
    real_draw(kit, grid, placement, routing, sites, ports, path)
    if not drawn:
        drawn.append(path)
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        shapes = top.shapes(layout.layer(8, 0))
        shape = next(s for s in shapes.each() if not s.is_text())
        shapes.erase(shape)
        layout.write(str(path))


real_draw = build.draw
build.draw = spoiled
sys.exit(build.main(sys.argv[1:]))
"""


@pytest.mark.parametrize("script, marker", [
    (REJECTED_FIRST, " z3 rejects (fixed unsat, forced unsat)"),
    (SPOILED_DRAWING, " checker rejects ("),
], ids=["z3", "checker"])
def test_rejected_candidate_moves_to_the_next(tmp_path, script, marker):
    # one candidate rejected, then the next one at the same width routes
    result = scripted_build(script, "tgate_mux_narrow", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = attempts(tmp_path, "tgate_mux_narrow")
    rejected = [line for line in lines if marker in line]
    assert len(rejected) == 1 and lines.index(rejected[0]) < len(lines) - 2
    assert " z3 " in lines[-2] and "rejects" not in lines[-2]


PATCHED_LIMIT = """
import sys
from updownflops import build
setattr(build, sys.argv.pop(1), 10)
sys.exit(build.main(sys.argv[1:]))
"""


def test_small_total_rlimit_fails_the_build(tmp_path):
    # a cell budget far below any routing leaves each z3 check unknown, which
    # passes nothing, and the build stops once the budget is spent
    result = scripted_build(PATCHED_LIMIT, "inverter", tmp_path, "TOTAL_RLIMIT")
    assert result.returncode != 0
    for message in ["z3 rejects (fixed unknown", "the total rlimit 10 is spent"]:
        assert message in result.stderr
    assert not any(path.exists() for path in outputs(tmp_path, "inverter"))


def test_undecided_width_widens(tmp_path):
    # at 4 and 5 sites every search of tgate_mux_narrow ends with conflicts,
    # and the full model that then takes each width has too little rlimit to
    # decide it; both widths are recorded as undecided, and 6 sites routes
    result = scripted_build(PATCHED_LIMIT, "tgate_mux_narrow", tmp_path, "METAL2_RLIMIT")
    assert result.returncode == 0, result.stderr
    lines = attempts(tmp_path, "tgate_mux_narrow")
    for sites in (4, 5):
        width = [line for line in lines if line.split()[1] == str(sites)]
        assert " full model, Metal2 on " in width[-2] and " undecided (" in width[-2]
        assert width[-1].startswith(f"sites {sites} not proved unroutable")
        assert width[-1].endswith(", 1 undecided")
    assert lines[-2].startswith("sites 6 ") and " z3 " in lines[-2] and "rejects" not in lines[-2]
    assert all(path.exists() for path in outputs(tmp_path, "tgate_mux_narrow"))


def test_undecided_width_at_the_maximum_fails(tmp_path):
    # the same build held to 5 sites: undecided widths pass nothing
    result = scripted_build(PATCHED_LIMIT, "tgate_mux_narrow", tmp_path, "METAL2_RLIMIT",
                            options=("--max-sites", "5"))
    assert result.returncode != 0
    assert "no routing up to its maximum of 5 sites" in result.stderr
    assert "sites 5 try 0" in result.stderr and " undecided (" in result.stderr
    assert not any(path.exists() for path in outputs(tmp_path, "tgate_mux_narrow"))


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


def test_metal2_columns_follow_the_marked_crossings():
    # within 4 columns of a reserved gate column, clipped at the cell's
    # edges, and everywhere for a pair with no reserved column
    from types import SimpleNamespace

    from updownflops.build import crossings

    placement = SimpleNamespace(notes=["candidate 1 crossings 2 cuts 0 reserved 3",
                                       "crossing X DN reserved 3", "crossing A B reserved -"])
    allowed = crossings(placement, 12)
    assert allowed["X"] == allowed["DN"] == list(range(0, 8))
    assert allowed["A"] == allowed["B"] == list(range(12))
    assert crossings(SimpleNamespace(notes=["candidate 1 crossings 0 cuts 0 reserved -"]), 12) == {}
