# ----------------------------------------------------------------------------
# placer.py
# Transistor placement with OR-Tools CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .cdl import SUPPLIES, stack_nets
from .errors import PlacementError

SEED = 1
DETERMINISTIC_LIMIT = 20.0     # CP-SAT work units a solve, not seconds
CROSSING_WEIGHT = 2
ACCEPTED = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE"}
STATUS_NAMES = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
                cp_model.INFEASIBLE: "INFEASIBLE", cp_model.MODEL_INVALID: "MODEL_INVALID",
                cp_model.UNKNOWN: "UNKNOWN"}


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


class PlacerProblem:
    """One placement model; the stages below add objectives and bounds to it."""

    def __init__(self, cell, fingers, grid, ports, tracks=None, breaks=(), max_slots=None,
                 contacts=None):
        self.cell = cell
        self.fingers = fingers
        self.grid = grid
        self.ports = set(ports)
        self.tracks = len(grid.tracks) if tracks is None else tracks
        self.forced = sorted(set(breaks))
        self.breaks = []
        self.contacts = contacts or least_contacts(grid, fingers)
        rows = {"n": [], "p": []}
        for index, finger in enumerate(fingers):
            if finger.kind not in rows:
                raise PlacementError(f"cell {cell}: device {finger.name} is neither n nor p")
            rows[finger.kind].append(index)
        self.rows = rows
        longest = max(len(rows["n"]), len(rows["p"]))
        self.capacity = max_slots if max_slots is not None else \
            len(rows["n"]) + len(rows["p"]) + len(self.forced) + 4
        self.columns = 2 * self.capacity + 1
        if longest == 0:
            raise PlacementError(f"cell {cell}: no devices to place")
        self.nets = []
        for finger in fingers:
            for net in (finger.gate, finger.left, finger.right):
                if net not in self.nets:
                    self.nets.append(net)
        self.stack_nets = stack_nets(fingers, self.ports)
        self._build()

    def _build(self):
        model = cp_model.CpModel()
        fingers = self.fingers
        capacity = self.capacity
        self.model = model
        self.x = [model.NewIntVar(0, capacity - 1, f"x_{f.name}") for f in fingers]
        self.f = [model.NewBoolVar(f"flip_{f.name}") for f in fingers]
        self.width = model.NewIntVar(1, capacity, "slots")

        for index in range(len(fingers)):
            model.Add(self.width >= self.x[index] + 1)
            for slot in self.forced:
                if slot < capacity:
                    model.Add(self.x[index] != slot)

        # one device a slot in each row, neighbours share their diffusion
        strapped = [[] for _ in fingers]
        for kind, members in self.rows.items():
            if len(members) > 1:
                model.AddAllDifferent([self.x[i] for i in members])
            for d in members:
                for e in members:
                    if d == e:
                        continue
                    adjacent = model.NewBoolVar(f"adj_{fingers[d].name}_{fingers[e].name}")
                    if fingers[d].gate == fingers[e].gate:
                        strapped[e].append(adjacent)
                    model.Add(self.x[e] == self.x[d] + 1).OnlyEnforceIf(adjacent)
                    model.Add(self.x[e] != self.x[d] + 1).OnlyEnforceIf(adjacent.Not())
                    for flip_d in (0, 1):
                        for flip_e in (0, 1):
                            right = fingers[d].left if flip_d else fingers[d].right
                            left = fingers[e].right if flip_e else fingers[e].left
                            if right != left:
                                model.AddBoolOr([adjacent.Not(), self._is(d, 1 - flip_d),
                                                 self._is(e, 1 - flip_e)])

        # an n and a p device in one slot share their gate
        for d in self.rows["n"]:
            for e in self.rows["p"]:
                if fingers[d].gate != fingers[e].gate:
                    model.Add(self.x[d] != self.x[e])

        # terminal columns and net spans
        # a gate strapped in poly to its left neighbour is reached there
        self.terminals = {net: [] for net in self.nets}
        for index, finger in enumerate(fingers):
            x2 = 2 * self.x[index]
            flip = self.f[index]
            if strapped[index]:
                joined = model.NewBoolVar("")
                model.AddMaxEquality(joined, strapped[index])
                self.terminals[finger.gate].append(x2 + 1 - 2 * joined)
            else:
                self.terminals[finger.gate].append(x2 + 1)
            self.terminals[finger.left].append(x2 + 2 * flip)
            self.terminals[finger.right].append(x2 + 2 - 2 * flip)
        self.low = {}
        self.high = {}
        spans = []
        for net in self.nets:
            if net in SUPPLIES:
                continue
            low = model.NewIntVar(0, self.columns - 1, f"low_{net}")
            high = model.NewIntVar(0, self.columns - 1, f"high_{net}")
            model.AddMinEquality(low, self.terminals[net])
            model.AddMaxEquality(high, self.terminals[net])
            self.low[net] = low
            self.high[net] = high
            spans.append(high - low)
        self.span = sum(spans)
        self._demand()

    def empty_in(self, first, last):
        chosen = []
        for slot in range(first, last + 1):
            empty = self.model.NewBoolVar(f"empty_{slot}")
            for index in range(len(self.fingers)):
                self.model.Add(self.x[index] != slot).OnlyEnforceIf(empty)
            chosen.append(empty)
        self.model.AddBoolOr(chosen)
        self.breaks.append((first, last))

    def _is(self, index, value):
        return self.f[index] if value else self.f[index].Not()

    def _demand(self):
        """Metal1 nodes that each column needs at the least."""
        model = self.model
        fingers = self.fingers
        terms = {}
        for index, finger in enumerate(fingers):
            for column in range(0, self.columns, 2):
                slot_left = column // 2
                starts = model.NewBoolVar("")
                model.Add(self.x[index] == slot_left).OnlyEnforceIf(starts)
                model.Add(self.x[index] != slot_left).OnlyEnforceIf(starts.Not())
                ends = model.NewBoolVar("")
                model.Add(self.x[index] == slot_left - 1).OnlyEnforceIf(ends)
                model.Add(self.x[index] != slot_left - 1).OnlyEnforceIf(ends.Not())
                for net, left_value in ((finger.left, 0), (finger.right, 1)):
                    # terminal 'net' sits on the left end when flip == left_value
                    for place, flip in ((starts, left_value), (ends, 1 - left_value)):
                        term = model.NewBoolVar("")
                        model.AddBoolAnd([place, self._is(index, flip)]).OnlyEnforceIf(term)
                        model.AddBoolOr([place.Not(), self._is(index, 1 - flip), term])
                        terms.setdefault((net, finger.kind, column), []).append(term)
        at = {}
        for key, found in terms.items():
            at[key] = model.NewBoolVar("")
            model.AddMaxEquality(at[key], found)

        self.demand = []
        count = self.contacts
        for column in range(self.columns):
            needs = []
            for net in self.nets:
                rows = [(kind, at[(net, kind, column)]) for kind in ("n", "p")
                        if (net, kind, column) in at]
                contacts = sum(count[kind] * flag for kind, flag in rows) if rows else 0
                if net in SUPPLIES:
                    if rows:
                        needs.append(contacts)
                    continue
                after = model.NewBoolVar("")
                model.Add(self.low[net] <= column).OnlyEnforceIf(after)
                model.Add(self.low[net] > column).OnlyEnforceIf(after.Not())
                before = model.NewBoolVar("")
                model.Add(self.high[net] >= column).OnlyEnforceIf(before)
                model.Add(self.high[net] < column).OnlyEnforceIf(before.Not())
                inside = model.NewBoolVar("")
                present = [after, before]
                # a stack net in one shared diffusion has no contact and no wire
                if net in self.stack_nets:
                    apart = model.NewBoolVar("")
                    model.Add(self.high[net] > self.low[net]).OnlyEnforceIf(apart)
                    model.Add(self.high[net] == self.low[net]).OnlyEnforceIf(apart.Not())
                    present.append(apart)
                    contacted = model.NewIntVar(0, 4, "")
                    model.Add(contacted == contacts).OnlyEnforceIf(apart)
                    model.Add(contacted == 0).OnlyEnforceIf(apart.Not())
                    contacts = contacted
                model.AddBoolAnd(present).OnlyEnforceIf(inside)
                model.AddBoolOr([p.Not() for p in present] + [inside])
                need = model.NewIntVar(0, 4, "")
                if rows:
                    held = model.NewIntVar(0, 4, "")
                    model.Add(held == contacts)
                    model.AddMaxEquality(need, [inside, held])
                else:
                    model.Add(need == inside)
                needs.append(need)
            total = sum(needs)
            model.Add(total <= self.tracks)
            self.demand.append(total)

        # nets that pass over a column where another net joins its two rows
        crossings = []
        signals = [n for n in self.nets if n not in SUPPLIES]
        for column in range(2, self.columns - 2, 2):
            joins = {}
            for net in signals:
                if (net, "n", column) in at and (net, "p", column) in at:
                    both = model.NewBoolVar("")
                    model.Add(both >= at[(net, "n", column)] + at[(net, "p", column)] - 1)
                    joins[net] = both
            if not joins:
                continue
            for net in signals:
                others = [b for m, b in joins.items() if m != net]
                if not others:
                    continue
                left = model.NewBoolVar("")
                model.Add(self.low[net] < column).OnlyEnforceIf(left)
                model.Add(self.low[net] >= column).OnlyEnforceIf(left.Not())
                right = model.NewBoolVar("")
                model.Add(self.high[net] > column).OnlyEnforceIf(right)
                model.Add(self.high[net] <= column).OnlyEnforceIf(right.Not())
                joined = model.NewBoolVar("")
                model.AddMaxEquality(joined, others)
                cross = model.NewBoolVar("")
                model.Add(cross >= left + right + joined - 2)
                crossings.append(cross)
        self.crossings = sum(crossings) if crossings else 0

        # a signal diffusion with no diffusion of its own net across the gap
        unmatched = []
        for column in range(0, self.columns, 2):
            for net in signals:
                pair = [at.get((net, kind, column)) for kind in ("n", "p")]
                for mine, theirs in ((pair[0], pair[1]), (pair[1], pair[0])):
                    if mine is None:
                        continue
                    lonely = model.NewBoolVar("")
                    if theirs is None:
                        model.Add(lonely >= mine)
                    else:
                        model.Add(lonely >= mine - theirs)
                    unmatched.append(lonely)
        self.unmatched = sum(unmatched) if unmatched else 0

        # devices without a partner of the other row on their gate column
        alone = []
        for d in range(len(fingers)):
            other = "p" if fingers[d].kind == "n" else "n"
            partners = []
            for e in self.rows[other]:
                if fingers[e].gate == fingers[d].gate:
                    same = model.NewBoolVar("")
                    model.Add(self.x[d] == self.x[e]).OnlyEnforceIf(same)
                    model.Add(self.x[d] != self.x[e]).OnlyEnforceIf(same.Not())
                    partners.append(same)
            single = model.NewBoolVar("")
            model.AddBoolOr(partners + [single])
            alone.append(single)
        self.alone = sum(alone)

    def solve(self, name, objective=None):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
        if objective is not None:
            self.model.Minimize(objective)
        else:
            self.model.ClearObjective()
        status = solver.Solve(self.model)
        if status not in ACCEPTED:
            raise PlacementError(f"cell {self.cell}: placement stage '{name}' ended "
                                 f"{STATUS_NAMES.get(status, status)}")
        if objective is not None:
            value = int(round(solver.ObjectiveValue()))
            bound = int(round(solver.BestObjectiveBound()))
        else:
            value = bound = 0
        stage = Stage(name, ACCEPTED[status], value, bound, round(solver.deterministic_time, 4))
        return solver, stage

    def hint(self, solver):
        self.model.ClearHints()
        for var in self.x + self.f:
            self.model.AddHint(var, solver.Value(var))


def least_contacts(grid, fingers):
    """Contact nodes that a contacted diffusion takes at the least, by row."""
    counts = {"n": [1], "p": [1]}
    for finger in fingers:
        tracks = grid.n_contacts(finger.width) if finger.kind == "n" else \
            grid.p_contacts(finger.width)
        counts[finger.kind].append(len(tracks))
    return {kind: min(values[1:]) if len(values) > 1 else 1
            for kind, values in counts.items()}


def place(cell, fingers, grid, ports, tracks=None, breaks=(), max_sites=None, gaps=()):
    """gaps: slot ranges that must each hold one empty slot, one more slot apiece."""
    if max_sites is not None:
        length = max(f.length for f in fingers)
        room = max_sites * grid.site - 2 * grid.margin
        max_slots = room // (2 * grid.tight_pitch(length))
        if max_slots < 1:
            raise PlacementError(f"cell {cell}: no slot fits in {max_sites} sites")
    else:
        max_slots = None
    problem = PlacerProblem(cell, fingers, grid, ports, tracks, breaks, max_slots)
    stages = []

    # width first
    solver, stage = problem.solve("width", problem.width)
    stages.append(stage)
    slots = solver.Value(problem.width) + len(gaps)
    if slots > problem.capacity:
        raise PlacementError(f"cell {cell}: {slots} slots exceed the model's {problem.capacity}")
    problem.model.Add(problem.width == slots)
    for first, last in gaps:
        problem.empty_in(first, min(last, slots - 1))
    problem.hint(solver)

    # then the summed span of the nets, with a crossing of a joined column
    # counted as a long detour
    cost = problem.span + CROSSING_WEIGHT * problem.columns * (problem.crossings + problem.alone)
    cost = cost + problem.columns * problem.unmatched
    solver, stage = problem.solve("span", cost)
    stages.append(stage)
    problem.model.Add(cost <= stage.objective)
    problem.hint(solver)

    # tie-break: each device as far left and unflipped as it can go, in order
    dtime = 0.0
    for index, finger in enumerate(fingers):
        code = 2 * problem.x[index] + problem.f[index]
        solver, stage = problem.solve(f"order {finger.name}", code)
        if stage.status != "OPTIMAL":
            raise PlacementError(f"cell {cell}: tie-break of {finger.name} ended {stage.status}")
        problem.model.Add(code == stage.objective)
        problem.hint(solver)
        dtime += stage.dtime
    stages.append(Stage("order", "OPTIMAL", len(fingers), len(fingers), round(dtime, 4)))

    devices = [PlacedDevice(f.name, f.kind, f.gate, f.left, f.right, f.width, f.length,
                            solver.Value(problem.x[i]), solver.Value(problem.f[i]))
               for i, f in enumerate(fingers)]
    demand = [solver.Value(problem.demand[c]) for c in range(2 * slots + 1)]
    return Placement(cell, slots, devices, stages, list(problem.breaks), demand, problem.tracks)
