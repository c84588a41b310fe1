# ----------------------------------------------------------------------------
# test_placer.py
# Placer limits: width, column demand, status handling
# ----------------------------------------------------------------------------

import pytest

from updownflops.cellplan import least_sites
from updownflops.errors import PlacementError
from updownflops.placer import first_placement, place


def test_one_site_too_narrow_is_infeasible(grid, schematic):
    cell = schematic("inverter_pair")
    placement = place("inverter_pair", cell.fingers(), grid, cell.ports)
    sites = least_sites(placement, grid)
    place("inverter_pair", cell.fingers(), grid, cell.ports, max_sites=sites)
    with pytest.raises(PlacementError, match="inverter_pair.*INFEASIBLE"):
        place("inverter_pair", cell.fingers(), grid, cell.ports, max_sites=sites - 1)


def test_column_demand_one_over_the_tracks_is_infeasible(grid, schematic):
    # in three sites both devices share one slot, so the output column holds
    # two nMOS and two pMOS contact nodes
    cell = schematic("inverter")
    placement = place("inverter", cell.fingers(), grid, cell.ports, tracks=4, max_sites=3)
    assert placement.demand == [4, 1, 4]
    with pytest.raises(PlacementError, match="inverter.*INFEASIBLE"):
        place("inverter", cell.fingers(), grid, cell.ports, tracks=3, max_sites=3)


def test_demand_keeps_its_orientation(grid, schematic):
    # M joins the first inverter's drains (column 0) to the second gate
    # (column 3), so it passes columns 1 and 2; column 2 also holds two VSS
    # and two VDD contacts. The same cell with every finger's terminals
    # swapped must place to the same counts.
    cell = schematic("inverter_pair")
    placement = place("inverter_pair", cell.fingers(), grid, cell.ports)
    assert placement.demand == [4, 2, 5, 1, 4]
    fingers = cell.fingers()
    for finger in fingers:
        finger.left, finger.right = finger.right, finger.left
    swapped = place("inverter_pair", fingers, grid, cell.ports)
    assert swapped.demand == [4, 2, 5, 1, 4]
    flips = {d.name: d.flip for d in placement.devices}
    assert all(d.flip != flips[d.name] for d in swapped.devices)


def test_shared_diffusion_and_common_gate(grid, schematic):
    cell = schematic("inverter_pair")
    placement = place("inverter_pair", cell.fingers(), grid, cell.ports)
    assert placement.slots == 2
    slots = {d.name: d.slot for d in placement.devices}
    assert slots["MN1"] == slots["MP1"] and slots["MN2"] == slots["MP2"]
    assert [s.name for s in placement.stages] == ["width", "span", "order MN1..MP2"]
    assert all(s.status == "OPTIMAL" and s.objective == s.bound for s in placement.stages)


def test_strapped_fingers_count_one_pad(grid, schematic):
    # three fingers of one gate share a strap and one pad on the first gate
    # column; only the output passes the other gate columns
    cell = schematic("inverter_ng3")
    placement = place("inverter_ng3", cell.fingers(), grid, cell.ports)
    assert placement.slots == 3
    assert placement.demand[1::2] == [2, 1, 0]


def test_first_placement_of_the_chain(schematic):
    # each inverter shares VSS and VDD with one neighbour only: ten pairs and
    # nine empty slots
    cell = schematic("inverter_chain")
    slots, flips, width = first_placement(cell.fingers())
    assert width == 29
    rows = {}
    for index, finger in enumerate(cell.fingers()):
        rows.setdefault((finger.kind, slots[index]), finger)
    assert len(rows) == 40


@pytest.mark.parametrize("cell, devices", [("tgate_latch", 12), ("inverter_chain", 40)])
def test_latch_and_chain_place(grid, schematic, cell, devices):
    # stages that stop at their deterministic limit are taken as FEASIBLE
    circuit = schematic(cell)
    placement = place(cell, circuit.fingers(), grid, circuit.ports)
    assert len(placement.devices) == devices
    for stage in placement.stages:
        assert stage.status in ("OPTIMAL", "FEASIBLE")
        assert stage.bound <= stage.objective
    slots = {(d.kind, d.slot) for d in placement.devices}
    assert len(slots) == devices
