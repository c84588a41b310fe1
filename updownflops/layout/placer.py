# ----------------------------------------------------------------------------
# placer.py
# Transistor placement with OR-Tools CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..cdl import SUPPLIES, stack_nets
from ..errors import PlacementError

SEED = 1
DETERMINISTIC_LIMIT = 20.0     # CP-SAT work units a solve, not seconds
CROSSING_WEIGHT = 2
TIE_BLOCK = 6                  # fingers ordered by one tie-break solve
ACCEPTED = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE"}
STATUS_NAMES = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
                cp_model.INFEASIBLE: "INFEASIBLE", cp_model.MODEL_INVALID: "MODEL_INVALID",
                cp_model.UNKNOWN: "UNKNOWN"}
ROWS = ("n", "p")


@dataclass
class Stage:
    name: str
    status: str
    objective: int
    bound: int
    dtime: float


@dataclass
class PlacedDevice:
    name: str
    kind: str
    gate: str
    left: str
    right: str
    width: int
    length: int
    slot: int
    flip: int


@dataclass
class Placement:
    cell: str
    slots: int
    devices: list
    stages: list
    breaks: list
    demand: list
    tracks: int
    limit: float = DETERMINISTIC_LIMIT
    seed: int = SEED
    notes: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# first placement
# ----------------------------------------------------------------------------

def first_placement(fingers):
    """A legal placement built column by column, as upper bound and hint.

    Fingers of one gate net are paired across the rows in the order given;
    each column joins the row when some flip lets it share the diffusions of
    the previous column, and otherwise starts after an empty slot.
    """
    columns = []
    for gate in unique(f.gate for f in fingers):
        rows = {kind: [i for i, f in enumerate(fingers) if f.gate == gate and f.kind == kind]
                for kind in ROWS}
        for index in range(max(len(rows["n"]), len(rows["p"]))):
            columns.append({kind: rows[kind][index] for kind in ROWS if index < len(rows[kind])})

    def ends(column, flips):
        result = {}
        for kind, i in column.items():
            left, right = fingers[i].left, fingers[i].right
            result[kind] = (right, left) if flips[kind] else (left, right)
        return result

    def flip_choices(column):
        kinds = sorted(column)
        for code in range(2 ** len(kinds)):
            yield {kind: (code >> bit) & 1 for bit, kind in enumerate(kinds)}

    slot = {}
    flip = {}
    previous = {}
    position = 0
    remaining = list(columns)
    while remaining:
        chosen = None
        for column in remaining:
            for flips in flip_choices(column):
                sides = ends(column, flips)
                if all(kind not in previous or previous[kind] == sides[kind][0]
                       for kind in column):
                    chosen = (column, flips)
                    break
            if chosen:
                break
        if chosen is None:
            if previous:
                position += 1
            column = remaining[0]
            chosen = (column, {kind: 0 for kind in column})
        column, flips = chosen
        remaining.remove(column)
        sides = ends(column, flips)
        for kind, i in column.items():
            slot[i] = position
            flip[i] = flips[kind]
        previous = {kind: sides[kind][1] for kind in column}
        position += 1
    return slot, flip, position


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


# ----------------------------------------------------------------------------
# model
# ----------------------------------------------------------------------------

class PlacerProblem:
    """Fingers on slots of two rows; neighbours in a row share a diffusion.

    u[i][s] and f[i][s] say that finger i sits on slot s unflipped or
    flipped. A diffusion column 2s holds at most one net in each row, which
    is how neighbours are made to share; a gate column 2s+1 whose n and p
    fingers take two gate nets is cut in the gap, at a cost in the span.
    """

    def __init__(self, cell, fingers, grid, ports, capacity, tracks=None, cuts=False):
        self.cell = cell
        self.allow_cuts = cuts
        self.fingers = fingers
        self.ports = set(ports)
        self.tracks = len(grid.tracks) if tracks is None else tracks
        self.capacity = capacity
        self.columns = 2 * capacity + 1
        self.contacts = least_contacts(grid, fingers)
        self.rows = {kind: [i for i, f in enumerate(fingers) if f.kind == kind] for kind in ROWS}
        for finger in fingers:
            if finger.kind not in ROWS:
                raise PlacementError(f"cell {cell}: device {finger.name} is neither n nor p")
        if not fingers:
            raise PlacementError(f"cell {cell}: no devices to place")
        self.nets = unique(net for f in fingers for net in (f.gate, f.left, f.right))
        self.signals = [net for net in self.nets if net not in SUPPLIES]
        self.stacks = stack_nets(fingers, self.ports)
        self.breaks = []
        self._build()

    # ---- helpers -------------------------------------------------------------
    def _bool(self, name=""):
        return self.model.NewBoolVar(name)

    def _or(self, literals, name=""):
        """A literal equal to the OR of the given ones."""
        literals = list(literals)
        if not literals:
            return None
        if len(literals) == 1:
            return literals[0]
        result = self._bool(name)
        self.model.AddBoolOr(literals).OnlyEnforceIf(result)
        for literal in literals:
            self.model.AddImplication(literal, result)
        return result

    def _and(self, literals, name=""):
        literals = list(literals)
        result = self._bool(name)
        self.model.AddBoolAnd(literals).OnlyEnforceIf(result)
        self.model.AddBoolOr([literal.Not() for literal in literals]).OnlyEnforceIf(result.Not())
        return result

    # ---- model ---------------------------------------------------------------
    def _build(self):
        model = cp_model.CpModel()
        self.model = model
        fingers, S = self.fingers, self.capacity

        # placement literals
        self.u = [[self._bool(f"u_{f.name}_{s}") for s in range(S)] for f in fingers]
        self.f = [[self._bool(f"f_{f.name}_{s}") for s in range(S)] for f in fingers]
        self.occupied = []
        for i in range(len(fingers)):
            model.AddExactlyOne(self.u[i] + self.f[i])
            self.occupied.append([self.u[i][s] + self.f[i][s] for s in range(S)])
        self.x = [sum(s * (self.u[i][s] + self.f[i][s]) for s in range(S))
                  for i in range(len(fingers))]
        self.flip = [sum(self.f[i]) for i in range(len(fingers))]
        self.row_occupied = {}
        for kind, members in self.rows.items():
            for s in range(S):
                if members:
                    model.AddAtMostOne([lit for i in members for lit in (self.u[i][s], self.f[i][s])])
                self.row_occupied[kind, s] = sum(self.u[i][s] + self.f[i][s] for i in members)
        self.width = model.NewIntVar(1, S, "slots")
        for i in range(len(fingers)):
            model.Add(self.width >= self.x[i] + 1)
        for members in self.rows.values():
            model.Add(self.width >= len(members))

        # diffusion nets: column 2s takes the left end of slot s and the right end of slot s-1
        self.diffusion = {}
        for kind, members in self.rows.items():
            for s in range(S + 1):
                sources = {}
                for i in members:
                    finger = fingers[i]
                    if s < S:
                        sources.setdefault(finger.left, []).append(self.u[i][s])
                        sources.setdefault(finger.right, []).append(self.f[i][s])
                    if s > 0:
                        sources.setdefault(finger.right, []).append(self.u[i][s - 1])
                        sources.setdefault(finger.left, []).append(self.f[i][s - 1])
                present = []
                for net in self.nets:
                    if net in sources:
                        literal = self._or(sources[net], f"d_{kind}_{2 * s}_{net}")
                        self.diffusion[kind, 2 * s, net] = literal
                        present.append(literal)
                if len(present) > 1:
                    model.AddAtMostOne(present)

        # gate nets; the n and p finger of a slot may take two, with the
        # column's poly cut between them
        self.gate = {}
        self.cuts = []
        for s in range(S):
            present = []
            for net in self.nets:
                users = [lit for i, finger in enumerate(fingers) if finger.gate == net
                         for lit in (self.u[i][s], self.f[i][s])]
                if users:
                    self.gate[s, net] = self._or(users, f"g_{2 * s + 1}_{net}")
                    present.append(self.gate[s, net])
            if len(present) > 1 and self.allow_cuts:
                cut = self._bool(f"cut_{2 * s + 1}")
                model.Add(sum(present) <= 1 + cut)
                self.cuts.append(cut)
            elif len(present) > 1:
                model.AddAtMostOne(present)
        self.joined = {}
        for s in range(1, S):
            same = [self._and([self.gate[s, net], self.gate[s - 1, net]])
                    for net in self.nets if (s, net) in self.gate and (s - 1, net) in self.gate]
            if not same:
                continue
            both = []
            for kind, members in self.rows.items():
                if members:
                    here = self._or([lit for i in members for lit in (self.u[i][s], self.f[i][s])])
                    there = self._or([lit for i in members
                                      for lit in (self.u[i][s - 1], self.f[i][s - 1])])
                    both.append(self._and([here, there]))
            self.joined[s] = self._and([self._or(same), self._or(both)], f"strap_{2 * s + 1}")

        # terminal columns of each signal net; a strapped gate is reached at its group's first column
        self.terminal = {}
        for net in self.signals:
            for c in range(self.columns):
                if c % 2 == 0:
                    literal = self._or([self.diffusion[kind, c, net] for kind in ROWS
                                        if (kind, c, net) in self.diffusion])
                else:
                    s = c // 2
                    literal = None
                    if (s, net) in self.gate:
                        literal = self.gate[s, net]
                        if s in self.joined:
                            literal = self._and([literal, self.joined[s].Not()])
                if literal is not None:
                    self.terminal[net, c] = literal

        # net spans as runs of columns
        self.before, self.after, self.inside = {}, {}, {}
        for net in self.signals:
            running = None
            for c in range(self.columns):
                here = self.terminal.get((net, c))
                running = self._or([lit for lit in (running, here) if lit is not None])
                if running is not None:
                    self.before[net, c] = running
            running = None
            for c in reversed(range(self.columns)):
                here = self.terminal.get((net, c))
                running = self._or([lit for lit in (running, here) if lit is not None])
                if running is not None:
                    self.after[net, c] = running
            for c in range(self.columns):
                if (net, c) in self.before and (net, c) in self.after:
                    self.inside[net, c] = self._and([self.before[net, c], self.after[net, c]])

        # a stack net whose two ends share one diffusion takes no contact and no wire
        self.wired = {}
        for net in self.signals:
            if net in self.stacks:
                ends = [self.terminal[net, c] for c in range(self.columns) if (net, c) in self.terminal]
                apart = self._bool(f"apart_{net}")
                model.Add(sum(ends) >= 2).OnlyEnforceIf(apart)
                model.Add(sum(ends) <= 1).OnlyEnforceIf(apart.Not())
                self.wired[net] = apart
        self.span = sum(self._wire(net, self.inside[net, c]) for net in self.signals
                        for c in range(self.columns) if (net, c) in self.inside)
        self._demand()
        self._penalties()

    def _wire(self, net, literal):
        if net not in self.wired:
            return literal
        return self._and([literal, self.wired[net]])

    def _demand(self):
        """Routing nodes that each column needs at the least: contacts and passing nets.

        A net may pass a gate column in poly as well as in Metal1, so the
        count is a lower bound on both together; bounding it by the Metal1
        tracks alone keeps the placer on the safe side.
        """
        self.demand = []
        for c in range(self.columns):
            needs = []
            for net in self.nets:
                if c % 2 == 0:
                    for kind in ROWS:
                        if (kind, c, net) in self.diffusion:
                            flag = self.diffusion[kind, c, net]
                            if net not in SUPPLIES:
                                flag = self._wire(net, flag)
                            needs.append(self.contacts[kind] * flag)
                if net in SUPPLIES or (net, c) not in self.inside:
                    continue
                if c % 2 == 0 and (net, c) in self.terminal:
                    passing = self._and([self.inside[net, c], self.terminal[net, c].Not()])
                else:
                    passing = self.inside[net, c]
                needs.append(self._wire(net, passing))
            total = sum(needs) if needs else 0
            if needs:
                self.model.Add(total <= self.tracks)
            self.demand.append(total)

    def _penalties(self):
        model = self.model
        S = self.capacity

        # nets that pass over a column where another net joins its two rows
        crossings = []
        for c in range(2, self.columns - 2, 2):
            joins = {}
            for net in self.signals:
                if ("n", c, net) in self.diffusion and ("p", c, net) in self.diffusion:
                    joins[net] = self._and([self.diffusion["n", c, net],
                                            self.diffusion["p", c, net]])
            if not joins:
                continue
            any_join = self._or(list(joins.values()))
            for net in self.signals:
                if (net, c - 1) not in self.before or (net, c + 1) not in self.after:
                    continue
                cross = self._bool()
                own = joins.get(net, 0)
                model.Add(cross >= self.before[net, c - 1] + self.after[net, c + 1] +
                          any_join - own - 2)
                crossings.append(cross)
        self.crossings = sum(crossings)

        # a signal diffusion with no diffusion of its own net across the gap
        unmatched = []
        for (kind, c, net), literal in self.diffusion.items():
            if net in SUPPLIES:
                continue
            other = self.diffusion.get(("p" if kind == "n" else "n", c, net))
            lonely = self._bool()
            model.Add(lonely >= literal - (other if other is not None else 0))
            unmatched.append(lonely)
        self.unmatched = sum(unmatched)

        # slots with a device in one row only
        alone = []
        for s in range(S):
            single = self._bool()
            model.Add(single >= self.row_occupied["n", s] - self.row_occupied["p", s])
            model.Add(single >= self.row_occupied["p", s] - self.row_occupied["n", s])
            alone.append(single)
        self.alone = sum(alone)

    def empty_in(self, first, last):
        """One slot of first..last holds no finger in either row."""
        chosen = []
        for s in range(first, last + 1):
            empty = self._bool(f"empty_{s}")
            for i in range(len(self.fingers)):
                self.model.AddImplication(empty, self.u[i][s].Not())
                self.model.AddImplication(empty, self.f[i][s].Not())
            chosen.append(empty)
        self.model.AddBoolOr(chosen)
        self.breaks.append((first, last))

    # ---- solving -------------------------------------------------------------
    def solve(self, name, objective):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
        self.model.Minimize(objective)
        status = solver.Solve(self.model)
        if status not in ACCEPTED:
            raise PlacementError(f"cell {self.cell}: placement stage '{name}' ended "
                                 f"{STATUS_NAMES.get(status, status)}")
        stage = Stage(name, ACCEPTED[status], int(round(solver.ObjectiveValue())),
                      int(round(solver.BestObjectiveBound())), round(solver.deterministic_time, 4))
        return solver, stage

    def hint(self, slots, flips):
        self.model.ClearHints()
        for i in range(len(self.fingers)):
            for s in range(self.capacity):
                here = slots.get(i) == s
                self.model.AddHint(self.u[i][s], here and not flips.get(i))
                self.model.AddHint(self.f[i][s], here and bool(flips.get(i)))

    def read(self, solver):
        slots = {i: solver.Value(self.x[i]) for i in range(len(self.fingers))}
        flips = {i: solver.Value(self.flip[i]) for i in range(len(self.fingers))}
        return slots, flips


def least_contacts(grid, fingers):
    """Contact nodes that a contacted diffusion takes at the least, by row."""
    counts = {}
    for finger in fingers:
        tracks = grid.n_contacts(finger.width) if finger.kind == "n" else \
            grid.p_contacts(finger.width)
        counts.setdefault(finger.kind, []).append(len(tracks))
    return {kind: min(counts.get(kind, [1])) for kind in ROWS}


# ----------------------------------------------------------------------------
# stages
# ----------------------------------------------------------------------------

def place(cell, fingers, grid, ports, tracks=None, max_sites=None, gaps=(), cuts=False):
    """gaps: slot ranges that must each hold one empty slot, one more slot apiece.
    cuts: an n and a p finger of one slot may take different gate nets."""
    slots_hint, flips_hint, upper = first_placement(fingers)
    stages = []

    # width first, in a model no wider than the first placement or the sites allow
    if max_sites is not None:
        length = max(f.length for f in fingers)
        room = max_sites * grid.site - 2 * grid.margin
        capacity = room // (2 * grid.tight_pitch(length))
        if capacity < 1:
            raise PlacementError(f"cell {cell}: no slot fits in {max_sites} sites")
    else:
        capacity = upper
    problem = PlacerProblem(cell, fingers, grid, ports, capacity, tracks, cuts)
    problem.hint(slots_hint, flips_hint)
    try:
        solver, stage = problem.solve("width", problem.width)
    except PlacementError:
        # the first placement can break the column demand; the widest legal
        # placement leaves an empty slot after every finger
        widest = 2 * len(fingers)
        if max_sites is not None or capacity >= widest:
            raise
        problem = PlacerProblem(cell, fingers, grid, ports, widest, tracks, cuts)
        solver, stage = problem.solve("width", problem.width)
    stages.append(stage)
    slots_hint, flips_hint = problem.read(solver)

    # then the summed span of the nets in a model of exactly that width, with
    # a crossing of a joined column counted as a long detour
    slots = stage.objective + len(gaps)
    problem = PlacerProblem(cell, fingers, grid, ports, slots, tracks, cuts)
    for first, last in gaps:
        problem.empty_in(first, min(last, slots - 1))
    problem.hint(slots_hint, flips_hint)
    columns = problem.columns
    cost = problem.span + CROSSING_WEIGHT * columns * (problem.crossings + problem.alone) + \
        columns * (problem.unmatched + sum(problem.cuts))
    solver, stage = problem.solve("span", cost)
    stages.append(stage)
    problem.model.Add(cost <= stage.objective)
    slots_hint, flips_hint = problem.read(solver)

    # tie-break: each finger as far left and unflipped as it can go, in order,
    # a block of fingers a solve with weights that keep the order lexicographic
    base = 2 * slots
    for first in range(0, len(fingers), TIE_BLOCK):
        block = list(range(first, min(first + TIE_BLOCK, len(fingers))))
        code = sum(base ** (block[-1] - i) * (2 * problem.x[i] + problem.flip[i]) for i in block)
        problem.hint(slots_hint, flips_hint)
        names = fingers[block[0]].name + ("" if len(block) == 1 else f"..{fingers[block[-1]].name}")
        solver, stage = problem.solve(f"order {names}", code)
        stages.append(stage)
        problem.model.Add(code == stage.objective)
        slots_hint, flips_hint = problem.read(solver)

    devices = [PlacedDevice(f.name, f.kind, f.gate, f.left, f.right, f.width, f.length,
                            slots_hint[i], flips_hint[i]) for i, f in enumerate(fingers)]
    demand = [int(solver.Value(problem.demand[c])) for c in range(problem.columns)]
    return Placement(cell, slots, devices, stages, list(problem.breaks), demand, problem.tracks)
