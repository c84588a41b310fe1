# ----------------------------------------------------------------------------
# test_stages.py
# Named stages: placed one by one, then joined
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from updownflops.cdl import read_cdl
from updownflops.errors import PlacementError
from updownflops.layout.placer import PlacedDevice, Placement
from updownflops.layout.stages import (MOST_STAGES, PlacedStage, crossing_span, fixed, join,
                                       orders, staged_placement)

LISTED = "*.STAGE last MN3 MP3\n*.STAGE first MN1 MP1\n*.STAGE middle MN2 MP2\n"
REVERSED = "*.STAGE middle MN2 MP2\n*.STAGE first MN1 MP1\n*.STAGE last MN3 MP3\n"


def joins(kit, models, grid, tmp_path, stage_lines):
    text = (CASES / "stage_chain.cdl").read_text()
    assert LISTED in text
    file = tmp_path / "stage_chain.cdl"
    file.write_text(text.replace(LISTED, stage_lines))
    schematic = read_cdl(file, "stage_chain", models, kit.manufacturing_grid())
    return schematic, staged_placement("stage_chain", schematic, schematic.fingers(), grid,
                                       schematic.ports, log=lambda line: None)


def layout(placement):
    return [(d.name, d.slot, d.flip) for d in placement.devices]


def test_joins_do_not_follow_the_listing(kit, models, grid, tmp_path):
    _, listed = joins(kit, models, grid, tmp_path, LISTED)
    _, reversed_ = joins(kit, models, grid, tmp_path, REVERSED)
    assert listed[0].notes[0] == reversed_[0].notes[0]
    assert listed[0].notes[0].startswith("join 1 stages first middle last span 6 ")
    assert [layout(p) for p in listed] == [layout(p) for p in reversed_]


def test_listed_order_is_longer(kit, models, grid, tmp_path):
    schematic, joined = joins(kit, models, grid, tmp_path, LISTED)
    stages = {stage.name: [stage] for stage in stages_of(joined[0], schematic)}
    ranked = orders(stages, schematic.ports)
    assert ranked[0][1] == 6 and ranked[-1][1] > 6

    # the stages side by side as listed, none mirrored
    devices, _, _ = join([(stages[name][0], 0) for name in ("last", "first", "middle")])
    assert crossing_span(devices, {"B", "C"})[0] > 6


def device(name, kind, slot, gate, left, right):
    return PlacedDevice(name, kind, gate, left, right, 740, 130, slot, 0)


def test_port_inside_a_crossing_is_counted():
    # B runs from its diffusion on column 2 to its gate on column 5; ports on
    # columns 3 and 4 lie inside it, those on columns 1 and 6 just outside
    devices = [device("MN1", "n", 0, "G", "VSS", "B"), device("MN2", "n", 1, "A", "B", "VSS"),
               device("MN3", "n", 2, "B", "VSS", "C"), device("MP3", "p", 2, "B", "E", "F")]
    assert crossing_span(devices, {"B"}, {"A"}) == (3, 1)
    assert crossing_span(devices, {"B"}, {"E"}) == (3, 1)
    assert crossing_span(devices, {"B"}, {"A", "E"}) == (3, 2)
    assert crossing_span(devices, {"B"}, {"G", "C", "F"}) == (3, 0)


def test_joins_one_past_the_limit_fail(kit, models, grid, tmp_path, monkeypatch):
    # three stages of one candidate each make 3! orders times 2^3 mirror images
    schematic, joined = joins(kit, models, grid, tmp_path, LISTED)
    stages = {stage.name: [stage] for stage in stages_of(joined[0], schematic)}
    monkeypatch.setattr("updownflops.layout.stages.MOST_JOINS", 48)
    assert len(orders(stages)) == 48
    monkeypatch.setattr("updownflops.layout.stages.MOST_JOINS", 47)
    with pytest.raises(PlacementError, match="48 joins of stage candidates, more than 47"):
        orders(stages)


def test_too_many_stages_fail(kit, models, grid, tmp_path):
    schematic, joined = joins(kit, models, grid, tmp_path, LISTED)
    stages = {f"stage{n}": [stage] for n, stage in
              enumerate((stages_of(joined[0], schematic) * 3)[:MOST_STAGES + 1])}
    assert len(stages) == MOST_STAGES + 1
    with pytest.raises(PlacementError, match=f"at most {MOST_STAGES} stages"):
        orders(stages)


def stages_of(placement, schematic):
    """The stages of a joined placement again, each from slot 0 as it lies there."""
    result = []
    for name, members in schematic.stages.items():
        own = [d for d in placement.devices if d.name in members]
        first = min(d.slot for d in own)
        own = [type(d)(**{**d.__dict__, "slot": d.slot - first}) for d in own]
        slots = max(d.slot for d in own) + 1
        result.append(PlacedStage(name, Placement("stage_chain", slots, own, [], [], [], 8), ""))
    return result


def test_join_that_breaks_a_placer_rule_is_refused(grid):
    # two neighbours whose facing diffusions hold B and C, with no empty slot
    apart = [device("MN1", "n", 0, "A", "VSS", "B"), device("MN2", "n", 2, "B", "C", "VSS")]
    touching = [device("MN1", "n", 0, "A", "VSS", "B"), device("MN2", "n", 1, "B", "C", "VSS")]
    demand, solve = fixed("join", apart, 3, grid, ["A", "C", "VDD", "VSS"])
    assert len(demand) == 7 and solve.status in ("OPTIMAL", "FEASIBLE")
    assert fixed("join", touching, 2, grid, ["A", "C", "VDD", "VSS"]) is None
