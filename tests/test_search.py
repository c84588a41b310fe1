# ----------------------------------------------------------------------------
# test_search.py
# Negotiated-congestion search on small routing problems
# ----------------------------------------------------------------------------

import pytest
from test_router import crossing, problem

from updownflops.layout.router import Terminal, decide
from updownflops.layout.search import Search, search


def test_crossing_needs_the_free_gate_column():
    # A and B swap tracks; with a free gate column one passes under the
    # other in poly, and z3 accepts the topology as found
    found = search(crossing(5))
    assert found.routed
    assert len(found.pads) == 2 and len(set(found.pads.values())) == 1
    routing = decide(crossing(5), found)
    assert routing.answer == "fixed"
    blocked = search(crossing(5, poly=False))
    assert not blocked.routed
    assert blocked.rounds == 40


def test_jumper_passes_a_full_column():
    terminals = [Terminal("A", 0, [3]), Terminal("A", 4, [3]), Terminal("B", 2, list(range(7)))]
    levels = {1: [2, 3, 4], 3: [2, 3, 4]}
    found = search(problem("jumper", 5, 7, terminals, ["A", "B"], levels=levels))
    assert found.routed
    assert set(found.jumpers.values()) == {"A"}


def test_shared_gate_column_holds_every_level():
    terminals = [Terminal("G", 1, [2], gate="n"), Terminal("G", 1, [4], gate="p"),
                 Terminal("H", 0, [0]), Terminal("H", 2, [0])]
    found = search(problem("shared", 3, 7, terminals, ["G", "H"], levels={1: [2, 3, 4]},
                           ports=["G"]))
    assert found.routed
    assert [found.poly.get((1, t)) for t in (2, 3, 4)] == ["G"] * 3


def test_topology_with_a_gap_is_decided_with_free_nodes():
    # a found routing with one wire node taken out is unsat as it stands;
    # with the found nodes forced on and the rest free, z3 fills the gap
    found = search(crossing(5))
    terminals = {(t.column, t.tracks[0]) for t in crossing(5).terminals}
    gap = min(v for v in found.node if v not in terminals)
    del found.node[gap]
    routing = decide(crossing(5), found)
    assert routing.answer == "forced"
    assert gap in routing.node


def test_blocked_node_is_never_taken():
    # the wall case passes column 2 on Metal1 above the wall's top track;
    # with that node blocked the search must find another way or none
    terminals = [Terminal("A", 1, [0]), Terminal("A", 3, [0]), Terminal("X", 2, [0, 1, 2])]
    open_ = search(problem("wall", 5, 5, terminals, ["A", "X"]))
    assert open_.routed
    passed = sorted(v for v, net in open_.node.items() if net == "A" and v[0] == 2)
    blocked = problem("wall", 5, 5, terminals, ["A", "X"])
    blocked.blocked = set(passed)
    found = search(blocked)
    assert not set(passed) & {v for v, net in found.node.items() if net == "A"}


# ----------------------------------------------------------------------------
# Metal2
# ----------------------------------------------------------------------------

def test_metal2_routes_what_metal1_and_poly_cannot():
    # no gate column to pass under: the swap needs Metal2, in runs of three
    # columns at least, and z3 accepts it
    assert not search(crossing(6, columns=5, poly=False)).routed
    found = search(crossing(6, metal2=True, columns=5, poly=False))
    assert found.routed
    assert found.metal2 and found.vias
    for (column, track), net in found.metal2.items():
        run = [c for c in range(column - 2, column + 3) if found.metal2.get((c, track)) == net]
        assert len(run) >= 3
    routing = decide(crossing(6, metal2=True, columns=5, poly=False), found)
    assert routing.metal2 and "via" in routing.shape.values()


def judged(holdings, pins=None, tracks=8):
    """Conflicts of a search whose nets hold exactly the given keys."""
    searched = Search(problem("judged", 9, tracks, [Terminal("A", 0, [0]),
                                                     Terminal("B", 8, [0])], ["A", "B"],
                              metal2=True))
    searched.owner = {key: [net] for key, net in holdings.items()}
    searched.facing = 0.3
    routes = {net: (set(), set(), (pins or {}).get(net)) for net in ("A", "B")}
    return [c for c in searched._conflicts(routes)[0] if "Metal2" in c or "via" in c]


def run(net, track, columns):
    return {("u", c, track): net for c in columns}


def via(net, column, track, neighbour=True):
    held = {("v", column, track): net, ("m", column, track): net}
    if neighbour:
        held["m", column, track + 1] = net
    return held


@pytest.mark.parametrize("holdings, pins, conflict", [
    (run("A", 3, (2, 3, 4)), None, None),
    (run("A", 3, (2, 3)), None, "in a run shorter than 3"),
    ({**run("A", 3, (0, 1, 2)), **run("B", 3, (4, 5, 6))}, None, None),
    ({**run("A", 3, (0, 1, 2)), **run("B", 3, (3, 4, 5))}, None, "of A beside (3, 3) of B"),
    ({**run("A", 3, (0, 1, 2)), **run("A", 5, (0, 1, 2))}, None, None),
    ({**run("A", 3, (0, 1, 2)), **run("A", 4, (2, 3, 4))}, None, "of A beside (2, 4) of A"),
    (run("A", 3, (2, 3, 4)), {"B": (6, 1)}, None),
    (run("A", 3, (2, 3, 4)), {"B": (5, 1)}, "beside the pin column 5"),
    (via("A", 2, 3), None, None),
    (via("A", 2, 3, neighbour=False), None, "has no Metal1 neighbour"),
    (via("A", 2, 3), {"A": (2, 3)}, "on a pin node"),
], ids=["run_of_three", "run_of_two", "two_apart", "next_column", "two_tracks_apart",
        "own_next_track", "pin_two_away", "pin_next_column", "via_with_neighbour",
        "via_alone", "via_on_pin"])
def test_metal2_rule_one_step_past_its_limit(holdings, pins, conflict):
    found = judged(holdings, pins)
    if conflict is None:
        assert found == []
    else:
        assert any(conflict in c for c in found), found
