# ----------------------------------------------------------------------------
# test_placer.py
# Placer limits, status handling and routing candidates
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from updownflops.cdl import read_cdl, stack_nets
from updownflops.layout.cellplan import least_sites
from updownflops.errors import PlacementError
from updownflops.kit import Kit
from updownflops.layout.candidates import candidates, crossing_nets, mirror_key, placement_key
from updownflops.layout.placer import first_placement, place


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


# ----------------------------------------------------------------------------
# candidates for the routing search
# ----------------------------------------------------------------------------

def keys(placements):
    return [placement_key(p.devices) for p in placements]


def contact_columns(placement, ports, net):
    """Columns of the contacted diffusions and the gates of one net."""
    users = {}
    for device in placement.devices:
        left, right = (device.right, device.left) if device.flip else (device.left, device.right)
        for column, side in ((2 * device.slot, left), (2 * device.slot + 2, right)):
            if side == net:
                users.setdefault((device.kind, column), []).append(device.name)
    stacks = stack_nets(placement.devices, ports)
    columns = {column for (_, column), names in users.items()
               if not (net in stacks and len(names) == 2)}
    columns |= {2 * d.slot + 1 for d in placement.devices if d.gate == net}
    return columns


@pytest.fixture(scope="module")
def slice_candidates(grid, models):
    cell = read_cdl(CASES / "det_slice.cdl", "det_slice", models, Kit().manufacturing_grid())
    return cell.ports, candidates("det_slice", cell.fingers(), grid, cell.ports, 15, 4)


def test_candidates_are_distinct_and_fit(grid, schematic):
    cell = schematic("tgate_mux")
    found = candidates("tgate_mux", cell.fingers(), grid, cell.ports, 7, 10, cuts=False)
    assert len(found) == 10
    assert len(set(keys(found))) == len(found)
    assert not any(mirror_key(a) == b for i, a in enumerate(keys(found))
                   for j, b in enumerate(keys(found)) if i != j)
    assert all(least_sites(p, grid) <= 7 for p in found)
    assert all(p.notes[0].startswith("candidate ") for p in found)


def test_tried_placements_are_not_returned(grid, schematic):
    cell = schematic("tgate_mux")
    first = candidates("tgate_mux", cell.fingers(), grid, cell.ports, 7, 4, cuts=False)
    again = candidates("tgate_mux", cell.fingers(), grid, cell.ports, 7, 4, tried=first[:3],
                       cuts=False)
    excluded = set(keys(first[:3])) | {mirror_key(key) for key in keys(first[:3])}
    assert again and not set(keys(again)) & excluded


def test_slice_candidates_keep_an_empty_slot_where_x_and_dn_cross(slice_candidates):
    # X and the input inverter's output DN alternate in both rows, so the
    # router must take one under the other in poly at an empty gate column
    ports, found = slice_candidates
    assert len(found) == 4
    for placement in found:
        gates = {}
        for device in placement.devices:
            gates.setdefault(device.slot, {})[device.kind] = device.gate
        assert all(len(set(nets.values())) == 1 for nets in gates.values())
        x, dn = contact_columns(placement, ports, "X"), contact_columns(placement, ports, "DN")
        first, last = max(min(x), min(dn)), min(max(x), max(dn))
        empty = [2 * s + 1 for s in range(placement.slots) if s not in gates]
        assert any(first < column < last for column in empty), placement.notes[0]
        assert {("X", "DN"), ("DN", "X")} & set(crossing_nets(placement, ports))


def test_one_site_too_narrow_has_no_candidates(grid, schematic):
    cell = schematic("tgate_mux")
    found = candidates("tgate_mux", cell.fingers(), grid, cell.ports, 6, 2, cuts=False)
    assert found and min(least_sites(p, grid) for p in found) == 6
    assert candidates("tgate_mux", cell.fingers(), grid, cell.ports, 5, 2, cuts=False) == []


def test_candidates_repeat_in_a_new_process(grid, schematic):
    # the same list, down to the solver's work counts, under another hash seed
    cell = schematic("tgate_mux")
    here = candidates("tgate_mux", cell.fingers(), grid, cell.ports, 7, 6)
    script = (
        "from pathlib import Path\n"
        "from updownflops.cdl import kit_models, read_cdl\n"
        "from updownflops.geometry import load_grid\n"
        "from updownflops.kit import Kit\n"
        "from updownflops.layout.candidates import candidates\n"
        "kit = Kit('ihp-sg13g2')\n"
        "models = kit_models(kit.path('cell_cdl').read_text())\n"
        f"cell = read_cdl(Path({str(CASES / 'tgate_mux.cdl')!r}), 'tgate_mux', models,\n"
        "                kit.manufacturing_grid())\n"
        "print(repr(candidates('tgate_mux', cell.fingers(), load_grid(kit), cell.ports, 7, 6)))\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED="7")
    result = subprocess.run([sys.executable, "-c", script], env=environment, cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == repr(here)
