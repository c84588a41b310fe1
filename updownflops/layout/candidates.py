# ----------------------------------------------------------------------------
# candidates.py
# Placement candidates for the routing search
# ----------------------------------------------------------------------------

from ortools.sat.python import cp_model

from ..cdl import SUPPLIES, stack_nets
from ..errors import PlacementError
from .cellplan import least_sites, placed_sides
from .placer import (ACCEPTED, CROSSING_WEIGHT, ROWS, SEED, STATUS_NAMES, PlacedDevice, Placement,
                     PlacerProblem, Stage, first_placement, unique)

CANDIDATE_LIMIT = 2.0          # CP-SAT work units a candidate solve
LEVEL_LIMIT = 6.0              # the same for the first solve at a crossing count
SOLVES = 2                     # candidate solves a width may take, per candidate asked
VARIANTS = 2                   # widened copies of a candidate with crossings


class CandidateProblem(PlacerProblem):
    """Placements that fit in a number of sites, priced by their crossings.

    The outline is read as a cycle, the n row left to right and the p row
    right to left. Two nets whose contacts alternate around it (A B A B)
    must cross inside. Each such pair needs an empty slot whose gate column
    lies within one column of the overlap of the two spans, where the
    router can take one of the nets under the other in poly. One net is
    carried through an empty slot, under every net it crosses there.
    """

    def __init__(self, cell, fingers, grid, ports, sites, cuts, shared):
        shortest = min((f.length for f in fingers), default=0)
        self.room = sites * grid.site - 2 * grid.margin
        capacity = max(1, self.room // (2 * grid.tight_pitch(shortest)))
        self.shared = shared
        super().__init__(cell, fingers, grid, ports, capacity, None, cuts)
        self._outline(grid, shortest)
        if shared:
            for apart in self.wired.values():
                self.model.Add(apart == 0)
        self._contact_literals()
        self._crossing_pairs()

    def _outline(self, grid, shortest):
        model, fingers, S = self.model, self.fingers, self.capacity

        # fingers on the first and the last slot
        last = model.NewIntVar(0, S - 1, "last")
        model.AddMaxEquality(last, self.x)
        model.Add(self.width == last + 1)
        model.AddBoolOr([lit for i in range(len(fingers)) for lit in (self.u[i][0], self.f[i][0])])
        self.active = active = [self._bool(f"active_{s}") for s in range(S)]
        for s in range(1, S):
            model.AddImplication(active[s], active[s - 1])
        model.Add(sum(active) == self.width)

        # pitch of each half slot, as cellplan.pitches takes it
        lengths = unique(sorted(f.length for f in fingers))
        widths = {kind: unique(sorted(fingers[i].width for i in members))
                  for kind, members in self.rows.items()}
        steps = [(kind, own, wider) for kind in ROWS for own in widths[kind]
                 for wider in widths[kind] if wider > own]

        def holds(kind, s, width):
            return sum(self.occupied[i][s] for i in self.rows[kind] if fingers[i].width == width)

        on_slot = [{length: self._or([lit for i, f in enumerate(fingers) if f.length == length
                                      for lit in (self.u[i][s], self.f[i][s])])
                    for length in lengths} for s in range(S)]
        most = max(max(grid.tight_pitch(length), grid.step_pitch(length)) for length in lengths)
        halves = []
        for s in range(S):
            for beside in (s - 1, s + 1):
                step = None
                if 0 <= beside < S and steps:
                    step = self._bool(f"step_{s}_{beside}")
                    for kind, own, wider in steps:
                        model.Add(step >= holds(kind, s, own) + holds(kind, beside, wider) - 1)
                pitch = model.NewIntVar(0, most, f"pitch_{s}_{beside}")
                model.Add(pitch >= grid.tight_pitch(shortest) * active[s])
                for length in lengths:
                    model.Add(pitch >= grid.tight_pitch(length) * on_slot[s][length])
                    if step is not None:
                        stepped = max(grid.tight_pitch(length), grid.step_pitch(length))
                        model.Add(pitch >= stepped * (on_slot[s][length] + step - 1))
                halves.append(pitch)
        model.Add(sum(halves) <= self.room)

    def _contact_literals(self):
        """Contacts of each signal net at each position of the outline cycle.

        A gate column that holds one net counts once, on the n side, because
        its poly already joins the rows and Metal1 passes over it. A cut
        column counts its n net on the n side and its p net on the p side.
        A gate strapped to the column before it counts with that column, as
        in the span.
        """
        fingers, C = self.fingers, self.columns
        self.positions = [("n", c) for c in range(C)] + [("p", c) for c in reversed(range(C))]
        n_present = [self._or([lit for i in self.rows["n"] for lit in (self.u[i][s], self.f[i][s])])
                     for s in range(self.capacity)]
        self.contact = {}
        for net in self.signals:
            if self.shared and net in self.wired:
                continue
            literals = []
            for kind, c in self.positions:
                if c % 2 == 0:
                    literal = self.diffusion.get((kind, c, net))
                    literals.append(None if literal is None else self._wire(net, literal))
                    continue
                s = c // 2
                gates = {row: self._or([lit for i in self.rows[row] if fingers[i].gate == net
                                        for lit in (self.u[i][s], self.f[i][s])])
                         for row in ROWS}
                strap = [self.joined[s].Not()] if s in self.joined else []
                if kind == "n":
                    alone = gates["p"]
                    if alone is not None and n_present[s] is not None:
                        alone = self._and([alone, n_present[s].Not()])
                    literal = self._or([g for g in (gates["n"], alone) if g is not None])
                    literals.append(None if literal is None else
                                    self._and([literal] + strap) if strap else literal)
                elif gates["p"] is not None and n_present[s] is not None and self.allow_cuts:
                    across = [n_present[s], gates["p"]] + strap
                    if gates["n"] is not None:
                        across.append(gates["n"].Not())
                    literals.append(self._and(across))
                else:
                    literals.append(None)
            if sum(literal is not None for literal in literals) >= 2:
                self.contact[net] = literals

    def _seen(self, literals):
        """Literals forced true from the first true one of the given ones on."""
        result = []
        running = None
        for literal in literals:
            if literal is not None:
                grown = self._bool()
                self.model.AddImplication(literal, grown)
                if running is not None:
                    self.model.AddImplication(running, grown)
                running = grown
            result.append(running)
        return result

    def _alternate(self, first, second, cross):
        """Force cross when contacts of first, second, first, second follow in order."""
        model = self.model
        before, after = self.prefix[first], self.suffix[second]
        pair = None
        for k, (here_first, here_second) in enumerate(zip(self.contact[first],
                                                          self.contact[second])):
            if here_first is not None and pair is not None and k + 1 < len(after) and \
                    after[k + 1] is not None:
                model.AddBoolOr([pair.Not(), here_first.Not(), after[k + 1].Not(), cross])
            if here_second is not None and k > 0 and before[k - 1] is not None:
                grown = self._bool()
                model.AddBoolOr([before[k - 1].Not(), here_second.Not(), grown])
                if pair is not None:
                    model.AddImplication(pair, grown)
                pair = grown

    def _reach(self, net, columns):
        """A literal that implies a contact of the net in one of the columns."""
        ends = [literal for (_, c), literal in zip(self.positions, self.contact[net])
                if c in columns and literal is not None]
        reach = self._bool()
        self.model.AddBoolOr(ends).OnlyEnforceIf(reach)
        return reach

    def _crossing_pairs(self):
        model, S = self.model, self.capacity
        self.empty = []
        for s in range(S):
            empty = self._bool(f"empty_{s}")
            for i in range(len(self.fingers)):
                model.AddImplication(empty, self.u[i][s].Not())
                model.AddImplication(empty, self.f[i][s].Not())
            self.empty.append(empty)
        self.prefix = {net: self._seen(literals) for net, literals in self.contact.items()}
        self.suffix = {net: self._seen(literals[::-1])[::-1]
                       for net, literals in self.contact.items()}

        # nets reaching each side of a gate column, and the net carried there
        nets = list(self.contact)
        left = {net: [self._reach(net, range(0, 2 * s + 3)) for s in range(S)] for net in nets}
        right = {net: [self._reach(net, range(2 * s, self.columns)) for s in range(S)]
                 for net in nets}
        carried = {net: [self._bool(f"carried_{net}_{s}") for s in range(S)] for net in nets}
        if len(nets) > 1:
            for s in range(S):
                model.AddAtMostOne([carried[net][s] for net in nets])

        # crossing pairs and their empty slots
        self.pairs = [(a, b) for index, a in enumerate(nets) for b in nets[index + 1:]]
        self.cross = {}
        self.reserve = {}
        for a, b in self.pairs:
            cross = self._bool(f"cross_{a}_{b}")
            self._alternate(a, b, cross)
            self._alternate(b, a, cross)
            self.cross[a, b] = cross
            choices = []
            for s in range(1, S - 1):
                reserve = self._bool(f"reserve_{a}_{b}_{s}")
                model.AddImplication(reserve, self.empty[s])
                model.AddImplication(reserve, self.active[s])
                for net in (a, b):
                    model.AddImplication(reserve, left[net][s])
                    model.AddImplication(reserve, right[net][s])
                model.AddBoolOr([carried[a][s], carried[b][s]]).OnlyEnforceIf(reserve)
                self.reserve[a, b, s] = reserve
                choices.append(reserve)
            model.AddBoolOr(choices).OnlyEnforceIf(cross)
        self.crossing_count = sum(self.cross.values())

    def levels(self):
        """Most crossing pairs and least cost, set afresh for each solve.

        The cost is the span and the penalties of place(). Its floor is the
        best bound of an earlier solve, which stays valid because each solve
        only adds no-good cuts.
        """
        columns = self.columns
        self.cost = self.span + CROSSING_WEIGHT * columns * (self.crossings + self.alone) + \
            columns * self.unmatched
        self.ceiling = self.model.NewIntVar(0, len(self.pairs), "ceiling")
        self.floor = self.model.NewIntVar(0, 0, "floor")
        self.model.Add(self.crossing_count <= self.ceiling)
        self.model.Add(self.cost >= self.floor)

    def set_levels(self, ceiling, floor, top=None):
        """Crossings at most ceiling (ceiling to top, where top is given), cost at least floor."""
        for variable, low, high in ((self.ceiling, ceiling, ceiling if top is None else top),
                                    (self.floor, floor, floor)):
            variable.proto.domain[0] = low
            variable.proto.domain[1] = high

    def attempt(self, name, objective, limit=CANDIDATE_LIMIT):
        """One solve, with its stage, or its status name when it found nothing."""
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit
        # the LP relaxation of the span is weak here and costs more than it prunes
        solver.parameters.linearization_level = 0
        self.model.Minimize(objective)
        status = solver.Solve(self.model)
        if status == cp_model.MODEL_INVALID:
            raise PlacementError(f"cell {self.cell}: placement stage '{name}' ended MODEL_INVALID")
        if status not in ACCEPTED:
            return solver, STATUS_NAMES.get(status, str(status))
        return solver, Stage(name, ACCEPTED[status], int(round(solver.ObjectiveValue())),
                             int(round(solver.BestObjectiveBound())),
                             round(solver.deterministic_time, 4))

    def exclude(self, key):
        """No-good cut against one set of (name, slot, flip)."""
        index = {f.name: i for i, f in enumerate(self.fingers)}
        literals = []
        for name, slot, flip in sorted(key):
            if name not in index or not 0 <= slot < self.capacity:
                return
            literals.append((self.f if flip else self.u)[index[name]][slot])
        if len(literals) == len(self.fingers):
            self.model.AddBoolOr([literal.Not() for literal in literals])


class Candidates(list):
    """Placements of one width, with the status that ended the search for more."""

    def __init__(self, placements, status):
        super().__init__(placements)
        self.status = status


def placement_key(devices):
    return frozenset((d.name, d.slot, d.flip) for d in devices)


def mirror_key(key):
    slots = [slot for _, slot, _ in key]
    ends = min(slots) + max(slots)
    return frozenset((name, ends - slot, 1 - flip) for name, slot, flip in key)


def crossing_nets(placement, ports):
    """Pairs of signal nets whose contacts alternate around the outline."""
    stacks = stack_nets(placement.devices, ports)
    columns = 2 * placement.slots + 1
    users = {}
    gates = {}
    for device in placement.devices:
        left, right = placed_sides(device)
        for column, net in ((2 * device.slot, left), (2 * device.slot + 2, right)):
            users.setdefault((device.kind, column, net), []).append(device.name)
        gates.setdefault(2 * device.slot + 1, {})[device.kind] = device.gate
    rows = {(d.kind, d.slot) for d in placement.devices}
    strapped = {c for c in gates if c - 2 in gates and
                set(gates[c].values()) & set(gates[c - 2].values()) and
                any((kind, c // 2) in rows and (kind, c // 2 - 1) in rows for kind in ROWS)}
    outline = [("n", c) for c in range(columns)] + [("p", c) for c in reversed(range(columns))]
    sequence = []
    for kind, c in outline:
        nets = {} if c in strapped else gates.get(c, {})
        if len(set(nets.values())) == 1 and kind == "n":
            sequence.extend(unique(nets.values()))
        elif len(set(nets.values())) == 2:
            sequence.append(nets[kind])
        for (row, column, net), names in users.items():
            if row == kind and column == c and not (net in stacks and len(names) == 2):
                sequence.append(net)
    nets = unique(net for net in sequence if net not in SUPPLIES)
    pairs = []
    for index, a in enumerate(nets):
        for b in nets[index + 1:]:
            runs = []
            for net in sequence:
                if net in (a, b) and (not runs or runs[-1] != net):
                    runs.append(net)
            if len(runs) >= 4:
                pairs.append((a, b))
    return pairs


def widened(placement, slot, grid, sites):
    """The placement with one more empty slot after slot, or None where it does not fit.

    The new columns hold only the nets that pass the empty slot, so their
    demand is that of its gate column.
    """
    devices = [PlacedDevice(d.name, d.kind, d.gate, d.left, d.right, d.width, d.length,
                            d.slot + 1 if d.slot > slot else d.slot, d.flip)
               for d in placement.devices]
    passing = placement.demand[2 * slot + 1]
    demand = placement.demand[:2 * slot + 2] + [passing, passing] + placement.demand[2 * slot + 2:]
    breaks = [(first + (first > slot), last + (last >= slot)) for first, last in placement.breaks]
    result = Placement(placement.cell, placement.slots + 1, devices, list(placement.stages),
                       breaks, demand, placement.tracks, placement.limit, placement.seed)
    return result if least_sites(result, grid) <= sites else None


def reserved_columns(breaks):
    columns = [2 * s + 1 for first, last in breaks for s in range(first, last + 1)]
    return " ".join(str(c) for c in columns) or "-"


def candidates(cell, fingers, grid, ports, sites, count, tried=(), cuts=True):
    """Up to count placements that fit in `sites` sites, best first.

    Candidates are ranked by cut gate columns, then by crossing pairs, each
    of which keeps an empty slot near the crossing, then by the span and the
    penalties of place(). No candidate equals another, the mirror image of
    another, or a placement in `tried` (compared by their (name, slot, flip)
    sets). A candidate with crossings is followed by up to VARIANTS copies,
    each with one more empty slot beside a reserved one.

    Each solve is deterministic and stops at a fixed work count, and a
    FEASIBLE solution at that limit is taken as it is. The list is empty
    when nothing fits in the sites, and its status then says INFEASIBLE or,
    where a first solve found nothing within its limit, UNKNOWN. A solve that
    ends UNKNOWN,
    with no solution at its limit, ends the list with the candidates found
    before it, and so does a width that has taken SOLVES solves for each
    candidate asked. MODEL_INVALID raises PlacementError.
    """
    if not fingers or count < 1:
        return Candidates([], "INFEASIBLE")
    shortest = min(f.length for f in fingers)
    if sites * grid.site - 2 * grid.margin < 2 * grid.tight_pitch(shortest):
        return Candidates([], "INFEASIBLE")

    # fewest cut columns, stack nets shared where the width allows it
    for shared in (True, False):
        problem = CandidateProblem(cell, fingers, grid, ports, sites, cuts, shared)
        apart = 0 if shared else sum(problem.wired.values())
        cut = sum(problem.cuts)
        # finger 0 in the left half, and unflipped where it sits in the middle,
        # since every mirror image is excluded anyway
        problem.model.Add(2 * problem.x[0] <= problem.width - 1)
        middle = problem._bool("middle")
        problem.model.Add(2 * problem.x[0] == problem.width - 1).OnlyEnforceIf(middle)
        problem.model.Add(2 * problem.x[0] != problem.width - 1).OnlyEnforceIf(middle.Not())
        problem.model.Add(problem.flip[0] == 0).OnlyEnforceIf(middle)
        slots_hint, flips_hint, upper = first_placement(fingers)
        if upper <= problem.capacity:
            problem.hint(slots_hint, flips_hint)
        solver, least = problem.attempt("cuts", cut * (len(problem.wired) + 1) + apart,
                                        LEVEL_LIMIT)
        if isinstance(least, Stage):
            break
        if least != "INFEASIBLE" or not problem.wired:
            return Candidates([], least)
    else:
        return Candidates([], "INFEASIBLE")
    least_cuts = int(solver.Value(cut))
    problem.model.Add(cut <= least_cuts)
    if not shared:
        problem.model.Add(apart <= int(solver.Value(apart)))

    # fewest crossing pairs
    problem.hint(*problem.read(solver))
    solver, fewest = problem.attempt("crossings", problem.crossing_count, LEVEL_LIMIT)
    if not isinstance(fewest, Stage):
        return Candidates([], fewest)
    problem.hint(*problem.read(solver))
    problem.levels()
    ceiling, floor = fewest.objective, 0

    # earlier placements and their mirror images
    seen = set()
    for placement in tried:
        key = placement_key(placement.devices)
        for excluded in (key, mirror_key(key)):
            seen.add(excluded)
            problem.exclude(excluded)

    # candidates, least cost first at each count of crossing pairs
    found = []
    ended = "INFEASIBLE"
    number = 0
    limit = LEVEL_LIMIT
    solves = 0
    while len(found) < count and ceiling <= len(problem.pairs) and solves < SOLVES * count:
        solves += 1
        problem.set_levels(ceiling, floor)
        solver, stage = problem.attempt(f"candidate {number + 1}", problem.cost, limit)
        if stage == "INFEASIBLE":
            # the next crossing count that any placement left reaches, in one solve
            problem.set_levels(ceiling + 1, 0, len(problem.pairs))
            solver, next_level = problem.attempt("next crossings", problem.crossing_count,
                                                 LEVEL_LIMIT)
            if not isinstance(next_level, Stage):
                ended = next_level
                break
            ceiling, floor, limit = next_level.objective, 0, LEVEL_LIMIT
            continue
        if not isinstance(stage, Stage):
            ended = stage
            break
        number += 1
        floor = max(floor, stage.bound)
        slots_hint, flips_hint = problem.read(solver)
        problem.hint(slots_hint, flips_hint)
        slots = max(slots_hint.values()) + 1
        devices = [PlacedDevice(f.name, f.kind, f.gate, f.left, f.right, f.width, f.length,
                                slots_hint[i], flips_hint[i]) for i, f in enumerate(fingers)]
        key = placement_key(devices)
        for excluded in (key, mirror_key(key)):
            seen.add(excluded)
            problem.exclude(excluded)

        # the empty slot of each crossing pair
        crossing = crossing_nets(Placement(cell, slots, devices, [], [], [], 0), ports)
        reserved = {}
        for a, b in crossing:
            pair = (a, b) if (a, b) in problem.cross else (b, a)
            reserved[a, b] = next((s for s in range(problem.capacity)
                                   if (*pair, s) in problem.reserve and
                                   solver.Value(problem.reserve[(*pair, s)])), None)
        breaks = [(s, s) for s in sorted(set(reserved.values()) - {None})]
        demand = [int(solver.Value(problem.demand[c])) for c in range(2 * slots + 1)]
        placement = Placement(cell, slots, devices, [least, fewest, stage], breaks, demand,
                              problem.tracks, limit)
        limit = CANDIDATE_LIMIT
        if least_sites(placement, grid) > sites:
            raise PlacementError(f"cell {cell}: candidate {number} takes "
                                 f"{least_sites(placement, grid)} sites, not {sites}")
        summary = f"crossings {len(crossing)} cuts {least_cuts}"
        placement.notes = [f"candidate {number} {summary} reserved {reserved_columns(breaks)}"]
        placement.notes += [f"crossing {a} {b} reserved {'-' if s is None else 2 * s + 1}"
                            for (a, b), s in reserved.items()]
        found.append(placement)

        # one more empty slot beside a reserved one
        for variant, (slot, _) in enumerate(breaks[:VARIANTS], 1):
            wider = widened(placement, slot, grid, sites)
            if len(found) >= count or wider is None:
                continue
            key = placement_key(wider.devices)
            if key in seen:
                continue
            for excluded in (key, mirror_key(key)):
                seen.add(excluded)
                problem.exclude(excluded)
            wider.notes = [f"candidate {number} variant {variant} {summary} reserved "
                           f"{reserved_columns(wider.breaks)}"]
            found.append(wider)
    return Candidates(found, "FOUND" if found else ended)
