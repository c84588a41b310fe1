# ----------------------------------------------------------------------------
# test_router.py
# Router limits on small routing problems
# ----------------------------------------------------------------------------

import pytest
import z3

from updownflops.errors import RoutingError
from updownflops.layout.router import Problem, Terminal, Unroutable, route
from updownflops.layout.routemodel import Model

WIDTHS = {"narrow": 160, "wide": 260, "pitch": 340, "space": 180, "via": (210, 290), "pad": 300,
          "poly": 130, "poly_space": 180}


def problem(cell, columns, tracks, terminals, nets, levels=None, metal2=False, budget=10_000,
            ports=(), pin_tracks=None):
    levels = levels or {}
    return Problem(cell=cell, columns=columns, tracks=tracks, tight=[255] * (columns - 1),
                   loose=[340] * (columns - 1), wider=[390] * (columns - 1), budget=budget,
                   terminals=terminals, ports=list(ports), nets=nets, node_width=WIDTHS,
                   metal_area=90_000, levels=levels, pad_levels=levels,
                   pin_tracks=pin_tracks or {}, metal2=metal2)


def crossing(tracks, metal2=False, columns=3, poly=True):
    """A and B swap tracks between the outer columns; only the poly of the
    gate columns lets one pass under the other, on levels between the outer tracks."""
    last = columns - 1
    terminals = [Terminal("A", 0, [0]), Terminal("A", last, [tracks - 1]),
                 Terminal("B", 0, [tracks - 1]), Terminal("B", last, [0])]
    levels = {c: list(range(1, tracks - 1)) for c in range(1, last, 2)} if poly else {}
    return problem("crossing", columns, tracks, terminals, ["A", "B"], levels=levels,
                   metal2=metal2)


def test_crossing_one_track_too_few_is_unsat():
    # five tracks leave three levels, so the poly hop has pads two levels apart
    routing = route(crossing(5))
    assert set(routing.poly.values()) == {routing.poly[1, 1]}
    assert len(routing.pads) == 2
    with pytest.raises(Unroutable) as caught:
        route(crossing(4))
    assert "connect" in caught.value.kinds


def test_metal1_and_poly_leave_metal2_out():
    # Metal2 is allowed, and a Via1 hop would be shorter, but its use is
    # minimised before the length
    routing = route(crossing(5, metal2=True))
    assert routing.metal2 == {}
    assert "via" not in routing.shape.values()


def test_metal2_only_where_metal1_and_poly_have_no_solution():
    with pytest.raises(Unroutable):
        route(crossing(6, columns=5, poly=False))
    routing = route(crossing(6, metal2=True, columns=5, poly=False))
    assert routing.metal2
    assert "via" in routing.shape.values()


def facing(budget):
    """Two nets on neighbouring columns face each other on both tracks."""
    terminals = [Terminal("N", 0, [0, 1]), Terminal("M", 1, [0, 1])]
    return problem("facing", 2, 2, terminals, ["N", "M"], budget=budget)


def test_width_budget_one_step_short_is_unsat():
    routing = route(facing(340))
    assert routing.loose == [1]
    with pytest.raises(Unroutable) as caught:
        route(facing(335))
    assert "width" in caught.value.kinds


def test_undecided_fails():
    with pytest.raises(RoutingError, match="undecided"):
        route(crossing(5), rlimit=10)


def test_shortest_wiring_is_proved():
    routing = route(crossing(5))
    assert routing.optimal


def wall(columns):
    """A passes a column that X fills from the lowest track to the highest,
    in the middle of a wide cell."""
    middle = columns // 2
    terminals = [Terminal("A", middle - 1, [0]), Terminal("A", middle + 1, [0]),
                 Terminal("X", middle, [0, 1, 2, 3])]
    return problem("wall", columns, 4, terminals, ["A", "X"])


def test_core_names_a_span_inside_the_cell():
    with pytest.raises(Unroutable) as caught:
        route(wall(11))
    first, last = caught.value.span
    assert 0 < first <= 5 <= last < 10


def cut_column(levels):
    """Gate column 1 takes C in its n row and D in its p row."""
    terminals = [Terminal("C", 1, [levels[0]], gate="n"), Terminal("D", 1, [levels[-1]], gate="p"),
                 Terminal("C", 0, [0]), Terminal("D", 2, [4])]
    return problem("cut", 3, 5, terminals, ["C", "D"], levels={1: levels})


def test_gate_cut_needs_two_levels():
    routing = route(cut_column([1, 2, 3]))
    assert routing.poly[1, 1] == "C" and routing.poly[1, 3] == "D"
    with pytest.raises(Unroutable) as caught:
        route(cut_column([2]))
    assert "cut" in caught.value.kinds


def test_pad_beside_another_net_only_where_gat_b_holds():
    # C and D each need a pad on column 1, next to the other net's poly; at
    # the kit's 340 nm track pitch a pad is 125 nm from it, at 480 nm it
    # keeps Gat.b from the other pad and poly
    with pytest.raises(Unroutable) as caught:
        route(cut_column([2, 3]))
    assert "pad_beside" in caught.value.kinds
    wide = cut_column([2, 3])
    wide.node_width = dict(wide.node_width, pitch=480)
    routing = route(wide)
    assert sorted(routing.pads) == [(1, 2), (1, 3)]
    assert routing.poly[1, 2] == "C" and routing.poly[1, 3] == "D"


def test_unsat_core_names_the_binding_kind(grid, schematic):
    # at its least width the quad needs looser pitches than the cell holds;
    # without the horizontal spacing kind the same problem is sat
    from updownflops.layout.cellplan import least_sites, routing_problem
    from updownflops.layout.placer import place

    cell = schematic("inverter_quad")
    placement = place("inverter_quad", cell.fingers(), grid, cell.ports)
    problem_ = routing_problem(placement, grid, cell.ports, least_sites(placement, grid),
                               cell.directions)
    with pytest.raises(Unroutable) as caught:
        route(problem_)
    assert "spacing_h" in caught.value.kinds

    model = Model(problem_, None, z3.Context())
    solver = z3.Solver(ctx=model.ctx)
    solver.set("random_seed", 1)
    for constraint in model.constraints:
        solver.add(constraint)
    kept = [tracker for (kind, _), tracker in model.tracker_names.items() if kind != "spacing_h"]
    assert solver.check(*kept) == z3.sat


def test_jumper_counts_as_presence_under_a_full_column():
    # A passes under B's full-height Metal1 only on a jumper from gate
    # column 1 to 3; the column between holds no node of A
    terminals = [Terminal("A", 0, [3]), Terminal("A", 4, [3]), Terminal("B", 2, list(range(7)))]
    levels = {1: [2, 3, 4], 3: [2, 3, 4]}
    routing = route(problem("jumper", 5, 7, terminals, ["A", "B"], levels=levels))
    assert set(routing.jumpers.values()) == {"A"}
    assert all(routing.node[2, t] == "B" for t in range(7))


def shared_gate():
    """Gate column 1 takes G in both rows; G also has a pin."""
    terminals = [Terminal("G", 1, [2], gate="n"), Terminal("G", 1, [4], gate="p"),
                 Terminal("H", 0, [0]), Terminal("H", 2, [0])]
    return problem("shared", 3, 7, terminals, ["G", "H"], levels={1: [2, 3, 4]}, ports=["G"])


def test_shared_gate_column_is_one_piece():
    # no routing may leave the middle level out and join the two gates in
    # Metal1, because the column is drawn as one piece
    model = Model(shared_gate(), None, z3.Context())
    solver = z3.Solver(ctx=model.ctx)
    for constraint in model.constraints:
        solver.add(constraint)
    gap = z3.Not(model.pv[(1, 3), "G"])
    assert solver.check(*model.trackers, gap) == z3.unsat
    kept = [t for (kind, _), t in model.tracker_names.items() if kind != "cut"]
    assert solver.check(*kept, gap) == z3.sat
    routing = route(shared_gate())
    assert [routing.poly.get((1, t)) for t in (2, 3, 4)] == ["G"] * 3


# ----------------------------------------------------------------------------
# Boolean connectivity, the full model and Metal2
# ----------------------------------------------------------------------------

def island():
    """A on track 0 of columns 0 and 6; the answer forced below holds only
    a closed ring of A on tracks 2 and 3, which joins neither terminal."""
    terminals = [Terminal("A", 0, [0]), Terminal("A", 6, [0])]
    return problem("island", 7, 4, terminals, ["A"])


def test_cuts_part_the_pieces_of_a_net():
    # every node of the ring joins two others and every column between the
    # terminals holds A, so only the cuts rule the answer out
    model = Model(island(), None, z3.Context())
    solver = z3.SolverFor("QF_FD", ctx=model.ctx)
    for constraint in model.constraints:
        solver.add(constraint)
    ring = {(c, t) for c in range(1, 6) for t in (2, 3)}
    answer = [on if v in ring or v in model.fixed else z3.Not(on)
              for (v, net), on in sorted(model.x.items()) if not z3.is_false(on)]
    assert solver.check(*model.trackers, *answer) == z3.sat
    cuts = model.cuts(solver.model())
    assert cuts
    for cut in cuts:
        solver.add(cut)
    assert solver.check(*model.trackers, *answer) == z3.unsat
    routing = route(island())
    assert {(c, 0) for c in range(7)} <= set(routing.node)


def test_crossing_with_one_pad_level_takes_metal2_at_its_width():
    # beside 720 and 1080 nm devices a gate column keeps one pad level, so
    # the poly hop of the crossing is gone; Metal2 on A crosses at the same width
    one_pad = crossing(5)
    one_pad.pad_levels = {1: [2]}
    with pytest.raises(Unroutable):
        route(one_pad)
    one_pad.metal2 = True
    one_pad.metal2_columns = {"A": [0, 1, 2]}
    routing = route(one_pad)
    assert set(routing.metal2.values()) == {"A"}
    assert routing.columns == 3 and routing.fewest_metal2


def test_width_one_site_too_narrow_is_proved_unsat(grid, schematic):
    # tgate_mux routes at 7 sites; the full model over the whole cell proves
    # its first candidate at 6 unroutable
    from updownflops.layout.candidates import candidates
    from updownflops.layout.cellplan import routing_problem

    cell = schematic("tgate_mux")
    placement = candidates("tgate_mux", cell.fingers(), grid, cell.ports, 6, 1)[0]
    narrow = routing_problem(placement, grid, cell.ports, 6, cell.directions)
    with pytest.raises(Unroutable) as caught:
        route(narrow, margins=(None,), improve=0)
    assert "margin" not in caught.value.kinds and "width" in caught.value.kinds
