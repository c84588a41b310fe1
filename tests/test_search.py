# ----------------------------------------------------------------------------
# test_search.py
# Negotiated-congestion search on small routing problems
# ----------------------------------------------------------------------------

from test_router import crossing, problem

from updownflops.layout.router import Terminal, decide
from updownflops.layout.search import search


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
