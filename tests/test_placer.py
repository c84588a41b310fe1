# ----------------------------------------------------------------------------
# test_placer.py
# Placer limits: width, column demand, status handling
# ----------------------------------------------------------------------------

import pytest

from updownflops.cellplan import least_sites
from updownflops.errors import PlacementError
from updownflops.placer import place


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


def test_demand_of_both_flips(grid, schematic):
    # the same counts whether the output lands left or right
    cell = schematic("inverter")
    placement = place("inverter", cell.fingers(), grid, cell.ports, max_sites=3)
    assert placement.demand in ([4, 1, 4],)
    fingers = cell.fingers()
    for finger in fingers:
        finger.left, finger.right = finger.right, finger.left
    flipped = place("inverter", fingers, grid, cell.ports, max_sites=3)
    assert flipped.demand == placement.demand


def test_shared_diffusion_and_common_gate(grid, schematic):
    cell = schematic("inverter_pair")
    placement = place("inverter_pair", cell.fingers(), grid, cell.ports)
    assert placement.slots == 2
    slots = {d.name: d.slot for d in placement.devices}
    assert slots["MN1"] == slots["MP1"] and slots["MN2"] == slots["MP2"]
    assert [s.status for s in placement.stages] == ["OPTIMAL"] * 3
