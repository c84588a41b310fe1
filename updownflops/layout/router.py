# ----------------------------------------------------------------------------
# router.py
# z3 checks of a routing problem and its answer
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import z3

from ..cdl import SUPPLIES
from ..errors import RoutingError
from .routemodel import Model

SEED = 1
RLIMIT = 40_000_000             # z3 resource units of the deciding check, not seconds
IMPROVE_RLIMIT = 4_000_000      # resource units of each check that shortens the wiring
IMPROVE_STEPS = 8               # checks spent shortening the wiring
METAL2_STEPS = 32               # checks that may go to proving the fewest Metal2 nodes
MARGINS = (2, 4)                # columns a net may reach past its terminals


@dataclass
class Terminal:
    net: str
    column: int
    tracks: list          # contact tracks of a diffusion, or the poly level of a gate
    gate: str = ""        # "n" or "p" for the gate of a device in that row


@dataclass
class Problem:
    """A routing problem on a grid of columns and tracks."""

    cell: str
    columns: int
    tracks: int
    tight: list           # pitch to the next column when packed, nm
    loose: list           # pitch when narrow Metal1 of two nets may face each other
    wider: list           # pitch when a wide node may face another net's narrow one
    budget: int           # room for the sum of the pitches, nm
    terminals: list
    ports: list           # nets that need a pin
    nets: list
    node_width: dict      # Metal1 node sizes, track pitch and space, pad, poly and Gat.b
    metal_area: int       # nm^2
    levels: dict = field(default_factory=dict)      # gate column -> tracks of its poly nodes
    pad_levels: dict = field(default_factory=dict)  # gate column -> tracks that take a pad
    pin_tracks: dict = field(default_factory=dict)  # port -> lower tracks of its pin; none is any
    blocked: set = field(default_factory=set)
    metal2: bool = False  # Metal2 and Via1 may be used
    metal2_columns: dict = None  # net -> columns where it may, where not every net may

    def node_sizes(self):
        """Width and height of each Metal1 node shape, nm."""
        w = self.node_width
        return {"narrow": (w["narrow"], w["narrow"]), "wide": (w["wide"], w["narrow"]),
                "tall": (w["narrow"], w["wide"]), "via": tuple(w["via"]),
                "pin": (w["via"][0], w["narrow"])}


@dataclass
class Routing:
    cell: str
    columns: int
    tracks: int
    nets: list
    node: dict            # (column, track) -> net, Metal1
    shape: dict           # (column, track) -> 'narrow' | 'wide' | 'tall' | 'via' | 'pin'
    loose: list
    pads: list            # (gate column, track) of each poly contact
    pins: dict            # net -> (column, track) of the lower pin node
    poly: dict            # (gate column, track) -> net
    jumpers: dict         # (gate column, track) -> net, poly to the gate column two on
    metal2: dict          # (column, track) -> net
    levels: dict          # gate column -> poly tracks
    margin: object        # columns past the terminals, or None for the whole cell
    length: int
    rlimit: int
    used: int
    checks: int
    optimal: bool
    column_x: list = field(default_factory=list)   # nm, from the chosen pitches
    track_y: list = field(default_factory=list)    # nm
    spent: int = 0        # rlimit of every check that made it
    answer: str = ""      # how z3 took a found topology: fixed or forced
    fewest_metal2: bool = True   # no routing with fewer Metal2 nodes, proved


def margin_name(margin):
    """A margin as the records and logs write it."""
    return "all" if margin is None else str(margin)


class Unroutable(RoutingError):
    def __init__(self, message, kinds, span, spent=0):
        super().__init__(message)
        self.kinds = kinds
        self.span = span
        self.spent = spent


class Undecided(RoutingError):
    def __init__(self, message, spent=0, reason=""):
        super().__init__(message)
        self.spent = spent
        self.reason = reason


def route(problem, rlimit=None, improve=IMPROVE_STEPS, margins=MARGINS, total=None):
    """Route with the narrowest margin that the core does not name.

    With a total, the checks of every margin share it, and the rlimit
    spent before an Unroutable or Undecided is carried in its spent.
    """
    rlimit = RLIMIT if rlimit is None else rlimit
    spent = 0
    for margin in margins:
        try:
            routing = route_within(problem, margin, rlimit, improve,
                                   None if total is None else total - spent)
            routing.spent += spent
            return routing
        except (Unroutable, Undecided) as error:
            spent += error.spent
            error.spent = spent
            if isinstance(error, Undecided) or "margin" not in error.kinds or \
                    margin is None or margin == margins[-1]:
                raise


def solved_model(problem, margin, rlimit):
    """The model in a z3 context of its own, so that nothing built before
    counts, on z3's SAT engine, since every constraint is Boolean or
    pseudo-Boolean."""
    model = Model(problem, margin, z3.Context())
    solver = z3.SolverFor("QF_FD", ctx=model.ctx)
    solver.set("random_seed", SEED)
    solver.set("rlimit", rlimit)
    for constraint in model.constraints:
        solver.add(constraint)
    return model, solver


def route_within(problem, margin, rlimit=RLIMIT, improve=IMPROVE_STEPS, total=None):
    """Route the full model at one margin, every check within the total where given."""
    model, solver = solved_model(problem, margin, rlimit)
    assumptions = list(model.trackers)
    spent = []
    room = Room(spent, total)

    result = solve(model, solver, spent, assumptions, room, rlimit)
    if result == z3.unknown:
        reason = solver.reason_unknown() if spent else "no rlimit left for a check"
        raise Undecided(f"cell {problem.cell}: routing undecided within rlimit {rlimit} "
                        f"({reason})", sum(spent), reason)
    if result == z3.unsat:
        kinds, span = core_span(model, solver.unsat_core())
        reach = "the whole cell" if margin is None else f"margin {margin}"
        raise Unroutable(f"cell {problem.cell}: routing is unsat at {reach}; the core holds "
                         f"{', '.join(kinds)}" + (f" in columns {span[0]}..{span[1]}" if span else ""),
                         kinds, span, sum(spent))
    best = model.read(solver.model())
    checks = 1

    # fewer Metal2 nodes first, then the shortest wiring while that count holds;
    # a check that is undecided ends the search for fewer with the count unproved
    fewest = not best["metal2"]
    while best["metal2"] and checks <= METAL2_STEPS:
        result = bounded(model, solver, spent, assumptions, room, min(rlimit, IMPROVE_RLIMIT),
                         z3.PbLe(model.upper_terms, len(best["metal2"]) - 1))
        checks += 1
        if result is None:
            fewest = True
            break
        if result is False:
            break
        best = model.read(result)
    upper = [z3.PbLe(model.upper_terms, len(best["metal2"]))] if model.upper_terms else []
    best, made, optimal = shortened(model, solver, spent, best, lambda _: assumptions, improve,
                                    room, min(rlimit, IMPROVE_RLIMIT), *upper)
    checks += made
    return Routing(problem.cell, problem.columns, problem.tracks, problem.nets, best["node"],
                   best["shape"], best["loose"], best["pads"], best["pins"], best["poly"],
                   best["jumpers"], best["metal2"], dict(problem.levels), margin,
                   len(best["node"]), rlimit, max(spent), checks, optimal, spent=sum(spent),
                   fewest_metal2=fewest)


class Rejected(RoutingError):
    """z3 did not accept a routing that the search found."""

    def __init__(self, message, spent, answers):
        super().__init__(message)
        self.spent = spent
        self.answers = answers


def decide(problem, found, rlimit=RLIMIT, improve=IMPROVE_STEPS, total=None):
    """z3's verdict on a found topology, in a context of its own.

    Every node, pad, jumper and pin of the search goes in as an assumption,
    with everything else off. If that is unsat, only the found nodes are
    forced on and the rest is free. The wiring is then shortened within the
    nodes of the answer. The resource count of every check is in spent, and
    no check may take the sum past total where it is given.
    """
    margin = found_margin(problem, found)
    model, solver = solved_model(problem, margin, rlimit)
    trackers = list(model.trackers)
    fixed, forced = _found_literals(model, found)
    spent = []
    room = Room(spent, total)

    answers = []
    accepted = False
    for name, assumptions in (("fixed", fixed), ("forced", forced)):
        if room.left(rlimit) <= 0:
            answers.append(f"{name} not run within the cell's rlimit")
            break
        result = solve(model, solver, spent, trackers + assumptions, room, rlimit)
        answers.append(f"{name} {result}")
        if result == z3.sat:
            accepted = True
            break
    if not accepted:
        raise Rejected(f"cell {problem.cell}: z3 rejects the found routing "
                       f"({', '.join(answers)})", spent, answers)
    best = model.read(solver.model())

    # shorter wiring on the nodes of the answer alone
    best, made, optimal = shortened(model, solver, spent, best,
                                    lambda last: trackers + _inside_literals(model, last),
                                    improve, room, min(rlimit, IMPROVE_RLIMIT))
    return Routing(problem.cell, problem.columns, problem.tracks, problem.nets, best["node"],
                   best["shape"], best["loose"], best["pads"], best["pins"], best["poly"],
                   best["jumpers"], best["metal2"], dict(problem.levels), margin,
                   len(best["node"]), rlimit, max(spent), len(answers) + made, optimal,
                   spent=sum(spent), answer=answers[-1].split()[0])


def found_margin(problem, found):
    """The fewest columns past its terminals that hold every net's found routing.

    z3's model is then built no wider than the topology it decides, which
    keeps its size, and its build time, near that of the margins of route().
    """
    columns = {}
    for terminal in problem.terminals:
        columns.setdefault(terminal.net, []).append(terminal.column)
    used = [(c, net) for (c, _), net in found.node.items()]
    used += [(c, net) for (c, _), net in found.poly.items()]
    used += [(c + 2, net) for (c, _), net in found.jumpers.items()]
    used += [(c, net) for net, (c, _) in found.pins.items()]
    used += [(c, net) for (c, _), net in found.metal2.items()]
    margin = 0
    for c, net in used:
        if net in SUPPLIES:
            continue
        low, high = min(columns[net]), max(columns[net])
        margin = max(margin, low - c, c - high)
    return margin


def _held(model, node, poly, jumpers):
    """(literal, wanted) for every Metal1, poly and jumper variable, in sorted order."""
    chosen = []
    for (v, net), on in sorted(model.x.items()):
        if not z3.is_false(on) and not z3.is_true(on):
            chosen.append((on, node.get(v) == net))
    for (v, net), on in sorted(model.pv.items()):
        if not z3.is_false(on):
            chosen.append((on, poly.get(v) == net))
    for (v, net), on in sorted(model.jv.items()):
        if not z3.is_false(on):
            chosen.append((on, jumpers.get(v) == net))
    return chosen


def _metal2_held(model, metal2, vias=None):
    """(literal, wanted) for every Metal2 node and, where vias are given, every via."""
    chosen = [(on, metal2.get(v) == net) for (v, net), on in sorted(model.u.items())
              if not z3.is_false(on)]
    if vias is not None:
        chosen += [(on, vias.get(v) == net) for (v, net), on in sorted(model.vian.items())
                   if not z3.is_false(on)]
    return chosen


def _found_literals(model, found):
    """Assumptions of exactly the found topology, and of its nodes alone."""
    pins = {(net, c, t) for net, (c, t) in found.pins.items()}
    chosen = _held(model, found.node, found.poly, found.jumpers)
    for (v, net), on in sorted(model.padn.items()):
        if not z3.is_false(on):
            chosen.append((on, found.pads.get(v) == net))
    for key, on in sorted(model.pin_choice.items()):
        chosen.append((on, key in pins))
    chosen += _metal2_held(model, found.metal2, found.vias)
    fixed = [on if want else z3.Not(on) for on, want in chosen]
    forced = [on for on, want in chosen if want]
    return fixed, forced


def _inside_literals(model, best):
    """Everything that the answer does not hold stays off."""
    held = _held(model, best["node"], best["poly"], best["jumpers"])
    held += _metal2_held(model, best["metal2"])
    return [z3.Not(on) for on, want in held if not want]


class Room:
    """What a total rlimit leaves for the next check."""

    def __init__(self, spent, total):
        self.spent = spent
        self.total = total

    def left(self, limit):
        if self.total is not None:
            limit = min(limit, self.total - sum(self.spent))
        return limit


def solve(model, solver, spent, assumptions, room, limit):
    """One decision: checks under the assumptions, each sat answer followed
    by the cuts that join its pieces, until an answer needs none.

    The checks share the limit and what the room leaves, and the decision
    is unknown once that is spent. Cuts stay in the solver.
    """
    first = len(spent)
    while True:
        left = room.left(limit - sum(spent[first:]))
        if left <= 0:
            return z3.unknown
        solver.set("rlimit", left)
        result = checked(solver, spent, *assumptions)
        if result != z3.sat:
            return result
        cuts = model.cuts(solver.model())
        if not cuts:
            return result
        for cut in cuts:
            solver.add(cut)


def shortened(model, solver, spent, best, assumptions, steps, room, limit, *bounds):
    """Shorter wiring, one check a step, each under assumptions(best) and
    within the limit or what the room leaves; none is made once it is spent.

    Gives the best routing, the checks made and whether the last one proved
    it shortest.
    """
    for made in range(1, steps + 1):
        if room.left(limit) <= 0:
            return best, made - 1, False
        result = bounded(model, solver, spent, assumptions(best), room, limit,
                         model.bound_length(best["length"] - 1), *bounds)
        if result is None:
            return best, made, True
        if result is False:
            return best, made, False
        best = model.read(result)
    return best, steps, False


def core_span(model, core):
    """Kinds and the column span of an unsat core, read from the core alone."""
    kinds, columns = model.explain(core)
    return kinds, (min(columns), max(columns)) if columns else None


def checked(solver, spent, *assumptions):
    """One check; the resource count it took goes to spent."""
    before = rlimit_count(solver, required=False)
    result = solver.check(*assumptions)
    spent.append(rlimit_count(solver) - before)
    return result


def bounded(model, solver, spent, assumptions, room, limit, *bounds):
    """Model under extra bounds; None when unsat, False when undecided.

    The bounds hold under a fresh literal that is assumed, not in a pushed
    scope, so the cuts learnt under them stay valid and stay in the solver.
    """
    model.guards += 1
    guard = z3.Bool(f"bound_{model.guards}", model.ctx)
    solver.add(z3.Implies(guard, z3.And(*bounds)))
    result = solve(model, solver, spent, list(assumptions) + [guard], room, limit)
    if result == z3.unsat:
        return None
    if result == z3.unknown:
        return False
    return solver.model()


def rlimit_count(solver, required=True):
    """z3's resource count so far; a solver that never checked has none."""
    statistics = solver.statistics()
    for key in statistics.keys():
        if key == "rlimit count":
            return int(statistics.get_key_value(key))
    if required:
        raise RoutingError("z3 reports no 'rlimit count' statistic after a check")
    return 0
