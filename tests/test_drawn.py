# ----------------------------------------------------------------------------
# test_drawn.py
# Library cells as make drew them
# ----------------------------------------------------------------------------

import filecmp

import pytest

from conftest import ROOT, run_build
from updownflops.check.checker import CHECKS, check_cell
from updownflops.kinds import ALL

BUILD = ROOT / "build"


def drawn(cell):
    files = {"gds": BUILD / "gds" / f"{cell}.gds",
             "placement": BUILD / "cells" / cell / "placement.txt",
             "routing": BUILD / "cells" / cell / "routing.txt",
             "lef": BUILD / "lef" / f"{cell}.lef"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        pytest.fail(f"{cell} is not built; run make cells first (missing {', '.join(missing)})")
    return files


def test_every_checker_kind_holds_on_detffq_1(kit):
    # every kind has a check, and each ran on the cell without a finding
    assert sorted(kind for kinds, _ in CHECKS for kind in kinds) == sorted(ALL)
    files = drawn("detffq_1")
    findings = check_cell(kit, "detffq_1", files["gds"], files["placement"], files["routing"],
                          ROOT / "cells" / "detffq_1.cdl")
    assert findings == []


def test_detffq_1_alone_equals_the_build_after_detclkdrv_2(tmp_path):
    # make builds detffq_1 after detclkdrv_2 in one process
    files = drawn("detffq_1")
    result = run_build("detffq_1", "--build", str(tmp_path))
    assert result.returncode == 0, result.stderr
    alone = {"placement": tmp_path / "cells" / "detffq_1" / "placement.txt",
             "routing": tmp_path / "cells" / "detffq_1" / "routing.txt",
             "gds": tmp_path / "gds" / "detffq_1.gds", "lef": tmp_path / "lef" / "detffq_1.lef"}
    for name, path in alone.items():
        assert filecmp.cmp(path, files[name], shallow=False), name
