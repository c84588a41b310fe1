# ----------------------------------------------------------------------------
# test_router.py
# Router limits on small routing problems
# ----------------------------------------------------------------------------

import pytest

from updownflops.errors import RoutingError
from updownflops.router import Problem, Terminal, Unroutable, route

WIDTHS = {"narrow": 160, "wide": 260, "pitch": 340, "space": 180, "via": (210, 290)}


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


def test_unsat_core_names_the_binding_kind(grid, schematic):
    # at its least width the quad needs looser pitches than the cell holds;
    # without the horizontal spacing kind the same problem is sat
    import z3
    from updownflops.cellplan import least_sites, routing_problem
    from updownflops.placer import place
    from updownflops.router import Model

    cell = schematic("inverter_quad")
    placement = place("inverter_quad", cell.fingers(), grid, cell.ports)
    problem = routing_problem(placement, grid, cell.ports, least_sites(placement, grid))
    with pytest.raises(Unroutable) as caught:
        route(problem)
    assert "spacing_h" in caught.value.kinds

    model = Model(problem)
    solver = z3.SolverFor("QF_FD", ctx=model.ctx)
    solver.set("random_seed", 1)
    for constraint in model.constraints:
        solver.add(constraint)
    kept = [tracker for (kind, _), tracker in model.tracker_names.items() if kind != "spacing_h"]
    assert solver.check(*kept) == z3.sat


def blocked_crossing(metal2):
    """Net A must pass a column that net X fills from rail to rail."""
    terminals = [Terminal("A", 0, [0, 1]), Terminal("A", 4, [0, 1]),
                 Terminal("X", 2, [0, 1, 2, 3, 4, 5])]
    return Problem(cell="blocked", columns=5, tracks=6, tight=[255] * 4, loose=[340] * 4,
                   wider=[390] * 4, budget=10_000, terminals=terminals, ports=[],
                   nets=["A", "X"], node_width=WIDTHS, metal_area=90_000, metal2=metal2)


def test_metal2_only_where_metal1_has_no_solution():
    with pytest.raises(Unroutable):
        route(blocked_crossing(False))
    routing = route(blocked_crossing(True))
    track, first, last = routing.metal2["A"]
    assert (first, last) == (0, 4)
    assert routing.shape[0, track] == "via" and routing.shape[4, track] == "via"
    assert "X" not in routing.metal2
