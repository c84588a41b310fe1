# ----------------------------------------------------------------------------
# router.py
# Metal1 track and contact assignment with z3
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import z3

from .cdl import SUPPLIES
from .errors import RoutingError
from .kinds import ROUTER

SEED = 1
RLIMIT = 40_000_000             # z3 resource units a check, not seconds
IMPROVE_STEPS = 12              # checks spent shortening the wiring

# constraint kinds, each tracked on its own so that an unsat core names it
KINDS = ROUTER


@dataclass
class Terminal:
    net: str
    column: int
    tracks: list          # contact nodes, or the choice of pad tracks for a gate
    gate: bool = False
    key: int = -1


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
    node_width: dict      # narrow, wide (x end cap), tall (y end cap), track pitch
    metal_area: int       # nm^2
    blocked: set = field(default_factory=set)
    metal2: bool = False  # trunks may run in Metal2

    def node_sizes(self):
        """Width and height of each Metal1 node shape, nm."""
        w = self.node_width
        return {"narrow": (w["narrow"], w["narrow"]), "wide": (w["wide"], w["narrow"]),
                "tall": (w["narrow"], w["wide"]), "via": tuple(w["via"])}


@dataclass
class Routing:
    cell: str
    columns: int
    tracks: int
    nets: list
    node: dict            # (column, track) -> net
    shape: dict           # (column, track) -> 'narrow' | 'wide' | 'tall'
    loose: list
    pads: dict            # gate column -> track
    pins: dict            # net -> (column, track) of the lower pin node
    metal2: dict          # net -> (track, first column, last column) of a Metal2 trunk
    length: int
    rlimit: int
    used: int
    checks: int
    optimal: bool
    column_x: list = field(default_factory=list)   # nm, from the chosen pitches
    track_y: list = field(default_factory=list)    # nm


class Unroutable(RoutingError):
    def __init__(self, message, kinds, span):
        super().__init__(message)
        self.kinds = kinds
        self.span = span


def route(problem, rlimit=RLIMIT, improve=IMPROVE_STEPS):
    """Route in a z3 context of its own, so that nothing built before counts."""
    model = Model(problem, z3.Context())
    solver = z3.SolverFor("QF_FD", ctx=model.ctx)
    solver.set("random_seed", SEED)
    solver.set("rlimit", rlimit)
    for constraint in model.constraints:
        solver.add(constraint)
    assumptions = list(model.trackers)
    spent = []

    result = checked(solver, spent, *assumptions)
    if result == z3.unknown:
        raise RoutingError(f"cell {problem.cell}: routing undecided within rlimit {rlimit} "
                           f"({solver.reason_unknown()})")
    if result == z3.unsat:
        core = solver.unsat_core()
        kinds, columns = model.explain(core)
        span = (min(columns), max(columns)) if columns else None
        raise Unroutable(f"cell {problem.cell}: routing is unsat; the core holds "
                         f"{', '.join(kinds)}" + (f" in columns {span[0]}..{span[1]}" if span else ""),
                         kinds, span)
    best = model.read(solver.model())
    checks = 1
    optimal = False

    # fewest Metal2 trunks first, proved, then the shortest wiring while the count allows
    while best[5]:
        if checks > improve:
            raise RoutingError(f"cell {problem.cell}: the fewest Metal2 trunks were not "
                               f"proved within {improve} checks")
        result = bounded(solver, spent, assumptions, z3.PbLe(model.upper_terms, len(best[5]) - 1))
        checks += 1
        if result is None:
            break
        if result is False:
            raise RoutingError(f"cell {problem.cell}: the fewest Metal2 trunks undecided "
                               f"within rlimit {rlimit}")
        best = model.read(result)
    trunks = z3.PbLe(model.upper_terms, len(best[5]))
    while checks <= improve:
        result = bounded(solver, spent, assumptions, trunks, model.bound_length(best_length(best) - 1))
        checks += 1
        if result is None:
            optimal = True
            break
        if result is False:
            break
        best = model.read(result)
    node, shape, loose, pads, pins, metal2 = best
    return Routing(problem.cell, problem.columns, problem.tracks, problem.nets, node, shape,
                   loose, pads, pins, metal2, len(node), rlimit, max(spent), checks, optimal)


def checked(solver, spent, *assumptions):
    """One check; the resource count it took goes to spent."""
    before = rlimit_count(solver, required=False)
    result = solver.check(*assumptions)
    spent.append(rlimit_count(solver) - before)
    return result


def bounded(solver, spent, assumptions, *bounds):
    """Model under extra bounds; None when unsat, False when undecided."""
    solver.push()
    for bound in bounds:
        solver.add(bound)
    result = checked(solver, spent, *assumptions)
    model = solver.model() if result == z3.sat else None
    solver.pop()
    if result == z3.unsat:
        return None
    if result == z3.unknown:
        return False
    return model


def best_length(solution):
    return len(solution[0])


def rlimit_count(solver, required=True):
    """z3's resource count so far; a solver that never checked has none."""
    statistics = solver.statistics()
    for key in statistics.keys():
        if key == "rlimit count":
            return int(statistics.get_key_value(key))
    if required:
        raise RoutingError("z3 reports no 'rlimit count' statistic after a check")
    return 0


class Model:
    """Each signal net runs on one trunk track from its first to its last
    terminal column, with a vertical stub at every terminal; the supplies
    strap straight to their rails. The trunk and stubs connect a net by
    construction, so the constraints below are about shapes and spacing."""

    def __init__(self, problem, ctx=None):
        self.problem = problem
        self.ctx = ctx or z3.Context()
        self.constraints = []
        self.trackers = []
        self.tracker_names = {}
        self._build()

    def track(self, kind, column):
        key = (kind, column)
        if key not in self.tracker_names:
            name = f"{kind}@{column}" if column is not None else kind
            self.tracker_names[key] = z3.Bool(name, self.ctx)
            self.trackers.append(self.tracker_names[key])
        return self.tracker_names[key]

    def add(self, kind, column, constraint):
        self.constraints.append(z3.Implies(self.track(kind, column), constraint))

    def explain(self, core):
        names = {str(v): k for k, v in self.tracker_names.items()}
        kinds = []
        columns = []
        for item in core:
            kind, column = names[str(item)]
            if kind not in kinds:
                kinds.append(kind)
            if column is not None:
                columns.append(column)
        return [k for k in KINDS if k in kinds], columns

    def _build(self):
        p = self.problem
        nets = list(p.nets)
        C, T = p.columns, p.tracks
        cells = [(c, t) for c in range(C) for t in range(T)]
        self.cells = cells
        wide = {v: z3.Bool(f"w_{v[0]}_{v[1]}", self.ctx) for v in cells}
        tall = {v: z3.Bool(f"t_{v[0]}_{v[1]}", self.ctx) for v in cells}
        via_terms = {v: [] for v in cells}
        loose = [z3.Bool(f"loose_{c}", self.ctx) for c in range(C - 1)]
        wider = [z3.Bool(f"wider_{c}", self.ctx) for c in range(C - 1)]
        for c in range(C - 1):
            self.constraints.append(z3.Implies(wider[c], loose[c]))
        self.wide, self.tall, self.loose, self.wider = wide, tall, loose, wider
        cover = {(v, n): [] for v in cells for n in nets}
        contact = {v: [] for v in cells}

        # terminals by net; a gate's pad goes on one column and track of its group
        by_net = {n: [] for n in nets}
        self.pads = {}
        fixed = {}
        for number, terminal in enumerate(p.terminals):
            if terminal.net not in by_net:
                raise RoutingError(f"cell {p.cell}: terminal of unknown net {terminal.net}")
            by_net[terminal.net].append(terminal)
            if terminal.gate:
                options = {}
                c = terminal.column
                for t in terminal.tracks:
                    options[c, t] = z3.Bool(f"pad_{number}_{c}_{t}", self.ctx)
                    contact[c, t].append(options[c, t])
                terminal.key = number
                self.pads[number] = options
                self.add("terminal", terminal.column, z3.PbEq([(b, 1) for b in options.values()], 1))
            else:
                c = terminal.column
                for t in terminal.tracks:
                    if fixed.get((c, t), terminal.net) != terminal.net:
                        raise RoutingError(f"cell {p.cell}: two nets share the contact node "
                                           f"({c}, {t})")
                    fixed[c, t] = terminal.net
                    contact[c, t].append(z3.BoolVal(True, self.ctx))
        self.contact = {v: (z3.Or(*contact[v]) if contact[v] else z3.BoolVal(False, self.ctx)) for v in cells}

        # trunks and stubs of the signal nets; a trunk may run in Metal2
        # above the Metal1 of other nets, with a via at the end of each stub
        self.trunk = {}
        self.upper = {}
        self.span = {}
        for net in nets:
            terminals = by_net[net]
            if not terminals:
                raise RoutingError(f"cell {p.cell}: net {net} has no terminal")
            if net in SUPPLIES:
                self._supply(net, terminals, cover)
                continue
            trunk = [z3.Bool(f"trunk_{net}_{k}", self.ctx) for k in range(T)]
            self.trunk[net] = trunk
            upper = z3.Bool(f"metal2_{net}", self.ctx)
            self.upper[net] = upper
            if not p.metal2:
                self.constraints.append(z3.Not(upper))
            low = min(t.column for t in terminals)
            high = max(t.column for t in terminals)
            self.add("trunk", low, z3.PbEq([(b, 1) for b in trunk], 1))

            # the trunk runs between the outermost terminals
            self.span[net] = (low, high)
            for c in range(low, high + 1):
                for k in range(T):
                    cover[(c, k), net].append(z3.And(trunk[k], z3.Not(upper)))
            for terminal in terminals:
                self._stub(net, terminal, trunk, cover)
                self._via(net, terminal, trunk, upper, via_terms)

        # pins: two stacked wide nodes of each port net, on its own metal
        base = {key: (z3.Or(*terms) if terms else z3.BoolVal(False, self.ctx)) for key, terms in cover.items()}
        self.pin_choice = {}
        for net in p.ports:
            if net in SUPPLIES:
                continue
            choices = []
            for c in sorted({terminal.column for terminal in by_net[net]}):
                for t in range(T - 1):
                    u, v = (c, t), (c, t + 1)
                    choice = z3.Bool(f"pin_{net}_{c}_{t}", self.ctx)
                    self.pin_choice[net, c, t] = choice
                    self.add("pin", c, z3.Implies(choice, z3.And(
                        z3.Or(base[u, net], base[v, net]), wide[u], wide[v])))
                    cover[u, net].append(choice)
                    cover[v, net].append(choice)
                    choices.append(choice)
            self.add("pin", None, z3.Or(*choices))

        # occupancy: one net a node
        x = {}
        occupied = {}
        for v in cells:
            holders = []
            for n in nets:
                terms = cover[v, n]
                if not terms:
                    x[v, n] = z3.BoolVal(False, self.ctx)
                    continue
                x[v, n] = z3.Bool(f"x_{v[0]}_{v[1]}_{n}", self.ctx)
                self.constraints.append(x[v, n] == z3.Or(*terms))
                holders.append(x[v, n])
            occupied[v] = z3.Bool(f"o_{v[0]}_{v[1]}", self.ctx)
            self.constraints.append(occupied[v] == (z3.Or(*holders) if holders else z3.BoolVal(False, self.ctx)))
            if len(holders) > 1:
                self.add("overlap", v[0], z3.AtMost(*holders, 1))
            if v in p.blocked:
                self.add("overlap", v[0], z3.Not(occupied[v]))
            if v in fixed:
                self.add("terminal", v[0], x[v, fixed[v]])
            self.constraints.append(z3.Not(z3.And(wide[v], tall[v])))
            self.constraints.append(z3.Implies(z3.Not(occupied[v]),
                                               z3.And(z3.Not(wide[v]), z3.Not(tall[v]))))
        self.x, self.occupied = x, occupied

        # via landings at the stub ends of Metal2 trunks
        via = {}
        for v in cells:
            via[v] = z3.Bool(f"v_{v[0]}_{v[1]}", self.ctx)
            self.constraints.append(via[v] == (z3.Or(*via_terms[v]) if via_terms[v] else z3.BoolVal(False, self.ctx)))
            self.constraints.append(z3.Not(z3.And(via[v], z3.Or(wide[v], tall[v]))))
        self.via = via
        self._metal2()

        def differ(u, v, n):
            return z3.And(x[u, n], occupied[v], z3.Not(x[v, n]))

        # end caps: a contact needs a wide or tall node, only pins are wide besides
        for v in cells:
            pinned = [choice for (net, c, t), choice in self.pin_choice.items()
                      if c == v[0] and t in (v[1], v[1] - 1)]
            is_contact = self.contact[v]
            self.add("endcap", v[0], z3.Implies(is_contact, z3.Or(wide[v], tall[v], via[v])))
            self.add("endcap", v[0], z3.Implies(z3.Not(is_contact), z3.Not(tall[v])))
            self.add("endcap", v[0], z3.Implies(wide[v], z3.Or(is_contact, *pinned)))

        # node shapes; a link between two nodes of a net takes the smaller one's
        # width, so that neither sticks out on both sides and leaves no notch
        sizes = p.node_sizes()
        shape = {}
        for v in cells:
            shape[v] = {"narrow": z3.And(z3.Not(wide[v]), z3.Not(tall[v]), z3.Not(via[v])),
                        "wide": wide[v], "tall": tall[v], "via": via[v]}
        self.shape_of = shape
        space = p.node_width["space"]
        pitch_t = p.node_width["pitch"]

        def pitch_options(c):
            return ((z3.Not(loose[c]), p.tight[c]),
                    (z3.And(loose[c], z3.Not(wider[c])), p.loose[c]),
                    (wider[c], p.wider[c]))

        def forbidden(u, v, dx, dy):
            """Shape pairs of u and v closer than the Metal1 space."""
            pairs = []
            for a, (wa, ha) in sizes.items():
                for b, (wb, hb) in sizes.items():
                    gx = dx - (wa + wb) / 2 if dx else -1
                    gy = dy - (ha + hb) / 2 if dy else -1
                    if gx < 0 and gy < 0:
                        close = True
                    elif gx < 0 or gy < 0:
                        close = max(gx, gy) < space
                    else:
                        close = (gx * gx + gy * gy) < space * space
                    if close:
                        pairs.append(z3.And(shape[u][a], shape[v][b]))
            return pairs

        # spacing between shapes of the grid
        for c in range(C - 1):
            for t in range(T):
                u, v = (c, t), (c + 1, t)
                for choice, dx in pitch_options(c):
                    bad = forbidden(u, v, dx, 0)
                    for n in nets:
                        if z3.is_false(x[u, n]):
                            continue
                        self.add("spacing_h", c, z3.Implies(z3.And(differ(u, v, n), choice),
                                                            z3.Not(z3.Or(*bad)) if bad else True))
        for c in range(C):
            for t in range(T - 1):
                u, v = (c, t), (c, t + 1)
                bad = forbidden(u, v, 0, pitch_t)
                for n in nets:
                    if z3.is_false(x[u, n]):
                        continue
                    self.add("spacing_v", c, z3.Implies(differ(u, v, n),
                                                        z3.Not(z3.Or(*bad)) if bad else True))
        for c in range(C - 1):
            for t in range(T - 1):
                block = [(c, t), (c + 1, t), (c, t + 1), (c + 1, t + 1)]
                filled = z3.Or(*[z3.And(*[x[b, n] for b in block]) for n in nets])
                for u, v in (((c, t), (c + 1, t + 1)), ((c, t + 1), (c + 1, t))):
                    for choice, dx in pitch_options(c):
                        bad = forbidden(u, v, dx, pitch_t)
                        if bad:
                            self.add("spacing_d", c, z3.Implies(
                                z3.And(occupied[u], occupied[v], choice, z3.Not(filled)),
                                z3.Not(z3.Or(*bad))))

        # Metal1 area of every signal net: node shapes plus the links outside them
        for net in nets:
            if net in SUPPLIES:
                continue
            terms = []
            for v in cells:
                if z3.is_false(x[v, net]):
                    continue
                for name, (w, h) in sizes.items():
                    terms.append((z3.And(x[v, net], shape[v][name]), w * h))
            for c in range(C):
                for t in range(T):
                    for u, v, along in ((((c, t), (c + 1, t), p.tight[c] if c < C - 1 else 0)),
                                        ((c, t), (c, t + 1), pitch_t)):
                        if v not in occupied or not along:
                            continue
                        if z3.is_false(x[u, net]) or z3.is_false(x[v, net]):
                            continue
                        for a, (wa, ha) in sizes.items():
                            for b, (wb, hb) in sizes.items():
                                if v[1] == u[1]:
                                    outside = along - (wa + wb) // 2
                                    across = min(ha, hb)
                                else:
                                    outside = along - (ha + hb) // 2
                                    across = min(wa, wb)
                                if outside > 0:
                                    terms.append((z3.And(x[u, net], x[v, net], shape[u][a],
                                                         shape[v][b]), outside * across))
            self.add("min_area", None, z3.Implies(z3.Not(self.upper[net]),
                                                  z3.PbGe(terms, p.metal_area)))

        # the pitches must fit the cell
        extra = []
        for c in range(C - 1):
            if p.loose[c] > p.tight[c]:
                extra.append((loose[c], p.loose[c] - p.tight[c]))
            else:
                self.constraints.append(loose[c])
            if p.wider[c] > p.loose[c]:
                extra.append((wider[c], p.wider[c] - p.loose[c]))
            else:
                self.constraints.append(z3.Implies(loose[c], wider[c]))
        room = p.budget - sum(p.tight)
        if room < 0:
            self.add("width", None, z3.BoolVal(False, self.ctx))
        elif extra:
            self.add("width", None, z3.PbLe(extra, room))

        self.total_terms = [(occupied[v], 1) for v in cells]
        self.upper_terms = [(b, 1) for b in self.upper.values()]

    def _via(self, net, terminal, trunk, upper, via_terms):
        """A Metal2 trunk lands on a via at the end of every stub."""
        T = self.problem.tracks
        if terminal.gate:
            for (column, pad), selected in self.pads[terminal.key].items():
                for k in range(T):
                    via_terms[column, k].append(z3.And(upper, selected, trunk[k]))
                # a stub of one node is below the Metal1 area
                self.add("min_area", column, z3.Not(z3.And(upper, selected, trunk[pad])))
            return
        for k in range(T):
            via_terms[terminal.column, k].append(z3.And(upper, trunk[k]))
        if len(terminal.tracks) == 1:
            self.add("min_area", terminal.column,
                     z3.Not(z3.And(upper, trunk[terminal.tracks[0]])))

    def _metal2(self):
        """Metal2 trunks keep their spacing and area and stay off pin columns."""
        T = self.problem.tracks
        held = {}
        for net, upper in self.upper.items():
            low, high = self.span[net]
            for c in range(low, high + 1):
                for k in range(T):
                    held[c, k, net] = z3.And(upper, self.trunk[net][k])
            # Metal2 area: a trunk reaches over three columns at least
            if high - low < 2:
                self.add("metal2", None, z3.Not(upper))
        self.metal2_held = held
        keys = sorted(held)
        for (c, k, a) in keys:
            for (d, l, b) in keys:
                if a < b and abs(c - d) <= 1 and abs(k - l) <= 1:
                    self.add("metal2", min(c, d), z3.Not(z3.And(held[c, k, a], held[d, l, b])))
        for (net, c, t), choice in self.pin_choice.items():
            above = [b for (d, k, n), b in held.items() if d == c]
            if above:
                self.add("pin", c, z3.Implies(choice, z3.Not(z3.Or(*above))))

    def _supply(self, net, terminals, cover):
        """Supply contacts strap straight to their rail."""
        T = self.problem.tracks
        for terminal in terminals:
            if terminal.gate:
                raise RoutingError(f"cell {self.problem.cell}: supply {net} drives a gate")
            c = terminal.column
            low, high = min(terminal.tracks), max(terminal.tracks)
            span = range(0, high + 1) if net == "VSS" else range(low, T)
            for t in span:
                cover[(c, t), net].append(z3.BoolVal(True, self.ctx))

    def _stub(self, net, terminal, trunk, cover):
        T = self.problem.tracks
        c = terminal.column
        if terminal.gate:
            for (column, pad), selected in self.pads[terminal.key].items():
                for k in range(T):
                    for t in range(min(pad, k), max(pad, k) + 1):
                        cover[(column, t), net].append(z3.And(selected, trunk[k]))
            return
        low, high = min(terminal.tracks), max(terminal.tracks)
        for t in range(low, high + 1):
            cover[(c, t), net].append(z3.BoolVal(True, self.ctx))
        for k in range(T):
            for t in range(min(low, k), max(high, k) + 1):
                if not low <= t <= high:
                    cover[(c, t), net].append(trunk[k])

    def bound_length(self, most):
        return z3.PbLe(self.total_terms, most)

    def read(self, model):
        node = {}
        shape = {}

        def true(expr):
            return z3.is_true(model.eval(expr, model_completion=True))

        for (v, n), var in self.x.items():
            if not z3.is_false(var) and true(var):
                node[v] = n
                if true(self.wide[v]):
                    shape[v] = "wide"
                elif true(self.via[v]):
                    shape[v] = "via"
                elif true(self.tall[v]):
                    shape[v] = "tall"
                else:
                    shape[v] = "narrow"
        loose = [2 if true(self.wider[c]) else 1 if true(self.loose[c]) else 0
                 for c in range(len(self.loose))]
        pads = {}
        for options in self.pads.values():
            for (c, t), choice in options.items():
                if true(choice):
                    pads[c] = t
        pins = {}
        for (net, c, t), choice in sorted(self.pin_choice.items()):
            if net not in pins and true(choice):
                pins[net] = (c, t)
        metal2 = {}
        for (c, k, net), held in sorted(self.metal2_held.items()):
            if true(held):
                track, first, last = metal2.get(net, (k, c, c))
                metal2[net] = (k, min(first, c), max(last, c))
        return node, shape, loose, pads, pins, metal2
