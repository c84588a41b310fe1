# ----------------------------------------------------------------------------
# test_router.py
# Router limits on small routing problems
# ----------------------------------------------------------------------------

import pytest

from updownflops.errors import RoutingError
from updownflops.router import Problem, Terminal, Unroutable, route

WIDTHS = {"narrow": 160, "wide": 260, "pitch": 340}


def crossing(nets, tracks):
    """Each net joins a pad on column 0 to one on column 2; all must pass column 1."""
    terminals = []
    names = [f"N{i}" for i in range(nets)]
    for name in names:
        for column in (0, 2):
            terminals.append(Terminal(name, column, list(range(tracks)), gate=True))
    return Problem(cell="crossing", columns=3, tracks=tracks, tight=[255, 255],
                   loose=[340, 340], wider=[390, 390], budget=10_000, terminals=terminals,
                   ports=[], nets=names, node_width=WIDTHS, metal_area=90_000)


def test_one_track_too_few_is_unsat():
    routing = route(crossing(3, 3))
    assert sorted(set(routing.node.values())) == ["N0", "N1", "N2"]
    with pytest.raises(Unroutable) as caught:
        route(crossing(3, 2))
    assert "overlap" in caught.value.kinds or "trunk" in caught.value.kinds


def facing(budget):
    """Two nets on neighbouring columns face each other on both tracks."""
    terminals = [Terminal("N", 0, [0, 1]), Terminal("M", 1, [0, 1])]
    return Problem(cell="facing", columns=2, tracks=2, tight=[255], loose=[340], wider=[390],
                   budget=budget, terminals=terminals, ports=[], nets=["N", "M"],
                   node_width=WIDTHS, metal_area=90_000)


def test_width_budget_one_step_short_is_unsat():
    routing = route(facing(340))
    assert routing.loose == [1]
    with pytest.raises(Unroutable) as caught:
        route(facing(335))
    assert "width" in caught.value.kinds


def test_undecided_fails():
    with pytest.raises(RoutingError, match="undecided"):
        route(crossing(3, 3), rlimit=10)


def test_shortest_wiring_is_proved():
    routing = route(crossing(2, 2))
    assert routing.optimal
    assert routing.length == 6
