# ----------------------------------------------------------------------------
# search.py
# Negotiated-congestion search for a routing topology
# ----------------------------------------------------------------------------

import heapq
from dataclasses import dataclass, field

from ..cdl import SUPPLIES
from ..errors import RoutingError
from .routemodel import contact_span, pad_clearance
from .routeshapes import close

ROUNDS = 40                  # rip-up rounds of one search
PRESENT_START = 0.5          # weight of a node that another net holds, first round
PRESENT_GROWTH = 2.0         # its growth from round to round
HISTORY_STEP = 1.0           # cost added to a node each round it ends in conflict
FACING = 0.3                 # present cost of another net on the next column, same
                             # track, and beside a pad or a pin node
FACING_STEP = 0.05           # its rise after a round whose pitches overrun the width
POLY_COST = 1.2              # a poly node against 1 for Metal1
PAD_COST = 2.0               # a poly contact, which also asks for a wide or tall node
JUMPER_COST = 1.5
METAL2_COST = 3.0            # a Metal2 node, where the problem allows Metal2
VIA_COST = 4.0               # a Via1, which also asks for a landing in Metal1
METAL2_RUN = 3               # columns of the shortest Metal2 run
NEAR_METAL2_COST = 10.0      # a Metal2 node within a column of a pin
BLOCKED = float("inf")


@dataclass
class Found:
    """The topology that a search ended with."""

    node: dict                # (column, track) -> net, Metal1
    poly: dict                # (gate column, track) -> net
    jumpers: dict             # (gate column, track) -> net
    pads: dict                # (gate column, track) -> net
    pins: dict                # net -> (column, lower track)
    rounds: int
    conflicts: list = field(default_factory=list)   # descriptions of what is left
    metal2: dict = field(default_factory=dict)      # (column, track) -> net
    vias: dict = field(default_factory=dict)        # (column, track) -> net

    @property
    def routed(self):
        return not self.conflicts


# ----------------------------------------------------------------------------
# spacing table
# ----------------------------------------------------------------------------

class Spacing:
    """The least pitch choice (0 tight, 1 loose, 2 wider, 3 none) of each
    pair of shapes across a column gap, on one track or diagonally."""

    def __init__(self, problem):
        self.sizes = problem.node_sizes()
        self.space = problem.node_width["space"]
        self.pitch = problem.node_width["pitch"]
        self.options = [(problem.tight[g], problem.loose[g], problem.wider[g])
                        for g in range(problem.columns - 1)]
        self.memo = {}

    def across(self, gap, a, b, diagonal):
        key = (gap, a, b, diagonal)
        if key not in self.memo:
            dy = self.pitch if diagonal else 0
            level = 3
            for choice, dx in enumerate(self.options[gap]):
                if not close(self.sizes[a], self.sizes[b], dx, dy, self.space):
                    level = choice
                    break
            self.memo[key] = level
        return self.memo[key]

    def above(self, a, b):
        return close(self.sizes[a], self.sizes[b], 0, self.pitch, self.space)


# ----------------------------------------------------------------------------
# graph
# ----------------------------------------------------------------------------

class Graph:
    """Metal1 nodes ('m', column, track) and poly nodes ('p', column, level),
    with jumpers and pads as edges that hold a resource of their own; where
    Metal2 is allowed, Metal2 nodes ('u', column, track) along each track,
    each with a Via1 to the Metal1 node below."""

    def __init__(self, problem):
        C, T = problem.columns, problem.tracks
        self.levels = {c: list(problem.levels[c]) for c in sorted(problem.levels)}
        self.pad_levels = {c: [t for t in problem.pad_levels.get(c, []) if t in self.levels[c]]
                           for c in self.levels}
        self.edges = {}

        def join(a, b, resource):
            self.edges.setdefault(a, []).append((b, resource))
            self.edges.setdefault(b, []).append((a, resource))

        for c in range(C):
            for t in range(T):
                self.edges.setdefault(("m", c, t), [])
                if c + 1 < C:
                    join(("m", c, t), ("m", c + 1, t), None)
                if t + 1 < T:
                    join(("m", c, t), ("m", c, t + 1), None)
        for c, levels in self.levels.items():
            for a, b in zip(levels, levels[1:]):
                join(("p", c, a), ("p", c, b), None)
            for t in levels:
                self.edges.setdefault(("p", c, t), [])
                if c + 2 in self.levels and t in self.levels[c + 2]:
                    join(("p", c, t), ("p", c + 2, t), ("j", c, t))
            for t in self.pad_levels[c]:
                join(("m", c, t), ("p", c, t), ("pad", c, t))
        if problem.metal2:
            # every other track, so that no two Metal2 runs are neighbours
            for c in range(C):
                for t in range(1, T, 2):
                    self.edges.setdefault(("u", c, t), [])
                    if c + 1 < C:
                        join(("u", c, t), ("u", c + 1, t), None)
                    join(("m", c, t), ("u", c, t), ("v", c, t))


# ----------------------------------------------------------------------------
# search
# ----------------------------------------------------------------------------

class Search:
    def __init__(self, problem, rounds=ROUNDS):
        self.problem = problem
        self.rounds = rounds
        self.graph = Graph(problem)
        self.spacing = Spacing(problem)
        self.apart, self.beside = pad_clearance(problem)
        self.signals = [n for n in problem.nets if n not in SUPPLIES]
        self._terminals()
        self.history = {}

    def _terminals(self):
        p = self.problem
        self.fixed = {}
        self.groups = {net: [] for net in p.nets}
        gate_rows = {}
        for terminal in p.terminals:
            if terminal.net not in self.groups:
                raise RoutingError(f"cell {p.cell}: terminal of unknown net {terminal.net}")
            c = terminal.column
            if terminal.gate:
                level = terminal.tracks[0]
                if level not in self.graph.levels.get(c, []):
                    raise RoutingError(f"cell {p.cell}: gate of {terminal.net} on column {c} "
                                       f"has no poly level {level}")
                gate_rows.setdefault(c, {})[terminal.gate] = terminal.net
                self.groups[terminal.net].append({("p", c, level)})
                continue
            group = set()
            for t in contact_span(terminal, p.tracks):
                if self.fixed.get(("m", c, t), terminal.net) != terminal.net:
                    raise RoutingError(f"cell {p.cell}: two nets share the Metal1 node ({c}, {t})")
                self.fixed["m", c, t] = terminal.net
                group.add(("m", c, t))
            self.groups[terminal.net].append(group)
        self.contacts = set(self.fixed)

        # a gate column of one net is one piece from its lowest level to its highest
        for c, rows in sorted(gate_rows.items()):
            if len(rows) == 2 and rows["n"] == rows["p"]:
                whole = {("p", c, t) for t in self.graph.levels[c]}
                for key in whole:
                    self.fixed[key] = rows["n"]
                self.groups[rows["n"]].append(whole)
        for net in self.signals:
            if not self.groups[net]:
                raise RoutingError(f"cell {p.cell}: net {net} has no terminal")

    # ---- costs ----------------------------------------------------------------
    def _holders(self, key):
        return self.owner.get(key, ())

    def _others(self, key, net):
        return sum(1 for n in self._holders(key) if n != net)

    def _enter(self, key, net, present):
        """Cost for net of taking node key."""
        known = self.known.get(key)
        if known is None:
            known = self.known[key] = self._entering(key, net, present)
        return known

    def _entering(self, key, net, present):
        fixed = self.fixed.get(key)
        if fixed is not None and fixed != net:
            return BLOCKED
        if key[0] == "m" and (key[1], key[2]) in self.problem.blocked:
            return BLOCKED
        if key[0] == "u":
            return self._entering_metal2(key, net, present)
        base = POLY_COST if key[0] == "p" else 1.0
        crowd = self._others(key, net)
        if key[0] == "m":
            _, c, t = key
            for d in (c - 1, c + 1):
                crowd += self.facing * self._others(("m", d, t), net)
            crowd += sum(self._others(("v", c, t + d), net) for d in (-1, 1))
        return (base + self.history.get(key, 0.0)) * (1.0 + present * crowd)

    def _entering_metal2(self, key, net, present):
        """Metal2 where the net may take it; another net on this node or any
        of the eight around it is charged, since Metal2 keeps them all apart."""
        _, c, t = key
        allowed = self.problem.metal2_columns
        if allowed is not None and c not in allowed.get(net, ()):
            return BLOCKED
        crowd = sum(self._others(("u", c + dc, t + dt), net)
                    for dc in (-1, 0, 1) for dt in (-1, 0, 1))

        # a pin within a column is a conflict that no later round may part,
        # so it costs in full at once
        near = sum(1 for column in self.pin_columns.values() if abs(column - c) <= 1)
        return (METAL2_COST + self.history.get(key, 0.0)) * (1.0 + present * crowd) + \
            NEAR_METAL2_COST * near

    def _use(self, resource, net, present):
        kind, c, t = resource
        if kind == "v":
            # the landing is taller and wider than a wire
            crowd = self._others(resource, net)
            crowd += sum(self._others(("m", c, t + dt), net) for dt in (-1, 1))
            crowd += self.facing * sum(self._others(("m", c + dc, t), net) for dc in (-1, 1))
            return (VIA_COST + self.history.get(resource, 0.0)) * (1.0 + present * crowd)
        base = JUMPER_COST if kind == "j" else PAD_COST
        crowd = self._others(resource, net)
        if kind == "pad":
            for other in (t - 1, t + 1):
                crowd += 0 if self.apart else len(self._holders(("pad", c, other)))
                crowd += 0 if self.beside else self._others(("p", c, other), net)
            for d in (c - 1, c + 1):
                crowd += self.facing * self._others(("m", d, t), net)
        return (base + self.history.get(resource, 0.0)) * (1.0 + present * crowd)

    # ---- one net ---------------------------------------------------------------
    def _grow(self, tree, net, present, targets):
        """Cheapest path from the tree to any target node; None if none."""
        best = {key: 0.0 for key in tree}
        back = {}
        queue = [(0.0, key) for key in sorted(tree)]
        heapq.heapify(queue)
        while queue:
            cost, key = heapq.heappop(queue)
            if cost > best.get(key, BLOCKED):
                continue
            if key in targets and key not in tree:
                path, resources = [key], []
                while key in back:
                    key, resource = back[key]
                    if resource is not None:
                        resources.append(resource)
                    if key not in tree:
                        path.append(key)
                return path, resources
            self._relax(key, cost, net, present, best, back, queue)
        return None

    def _relax(self, key, cost, net, present, best, back, queue):
        """One Dijkstra step out of a settled node."""
        for other, resource in self.graph.edges.get(key, ()):
            step = self._enter(other, net, present)
            if resource is not None:
                step += self._use(resource, net, present)
            total = cost + step
            if total < best.get(other, BLOCKED):
                best[other] = total
                back[other] = (key, resource)
                heapq.heappush(queue, (total, other))

    def _route_net(self, net, present):
        self.known = {}
        groups = self.groups[net]
        tree = set(groups[0])
        resources = set()
        pending = [g for g in groups[1:] if not g <= tree]
        while pending:
            targets = set().union(*pending) - tree
            found = self._grow(tree, net, present, targets)
            if found is None:
                return None
            path, used = found
            tree.update(path)
            resources.update(used)
            for group in pending:
                if group & tree:
                    tree.update(group)
            pending = [g for g in pending if not g <= tree]
        pin = None
        if net in self.problem.ports:
            pin = self._pin(tree, net, present, resources)
            if pin is None:
                return None
        self._trim(net, tree, resources, pin)
        self._lengthen(net, tree, resources)
        return tree, resources, pin

    def _lengthen(self, net, tree, resources):
        """Each Metal2 run of the net grown to the shortest run that the
        rules allow, to the right first, and each via landing given a
        Metal1 neighbour of its net for the minimum area, on nodes that
        nothing else holds."""
        for kind, c, t in sorted(resources):
            if kind != "v" or any(("m", c + dc, t + dt) in tree
                                  for dc, dt in ((-1, 0), (1, 0), (0, -1), (0, 1))):
                continue
            for dc, dt in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                key = ("m", c + dc, t + dt)
                if 0 <= key[1] < self.problem.columns and 0 <= key[2] < self.problem.tracks and \
                        not self._holders(key) and self._entering(key, net, 0.0) != BLOCKED:
                    tree.add(key)
                    break
        runs = {}
        for layer, c, t in sorted(tree):
            if layer == "u":
                runs.setdefault(t, []).append(c)
        for t, columns in sorted(runs.items()):
            pieces = []
            for c in columns:
                if pieces and c == pieces[-1][-1] + 1:
                    pieces[-1].append(c)
                else:
                    pieces.append([c])
            for piece in pieces:
                while len(piece) < METAL2_RUN:
                    free = [c for c in (piece[-1] + 1, piece[0] - 1)
                            if 0 <= c < self.problem.columns and
                            not self._holders(("u", c, t)) and
                            self._entering(("u", c, t), net, 0.0) != BLOCKED]
                    if not free:
                        break
                    tree.add(("u", free[0], t))
                    if free[0] > piece[-1]:
                        piece.append(free[0])
                    else:
                        piece.insert(0, free[0])

    def _trim(self, net, tree, resources, pin):
        """Drop each pad, jumper and node that the net's terminals and pin do not need."""
        needed = set().union(*self.groups[net])
        if pin is not None:
            needed |= {("m", pin[0], pin[1]), ("m", pin[0], pin[1] + 1)}

        def joined(nodes, used):
            start = min(needed)
            seen = {start}
            stack = [start]
            while stack:
                key = stack.pop()
                for other, resource in self.graph.edges.get(key, ()):
                    if other in nodes and other not in seen and \
                            (resource is None or resource in used):
                        seen.add(other)
                        stack.append(other)
            return needed <= seen

        for resource in sorted(resources):
            if joined(tree, resources - {resource}):
                resources.discard(resource)
        for key in sorted(tree - needed):
            if joined(tree - {key}, resources):
                tree.discard(key)
        for kind, c, t in sorted(resources):
            ends = {"pad": [("m", c, t), ("p", c, t)], "j": [("p", c, t), ("p", c + 2, t)],
                    "v": [("m", c, t), ("u", c, t)]}[kind]
            if not all(end in tree for end in ends):
                resources.discard((kind, c, t))

    def _pin(self, tree, net, present, resources):
        """Two stacked Metal1 nodes on the net's pin tracks, the cheapest to reach.

        A pin node is wider than a wire, so another net beside it on either
        column is charged at the facing weight, and the node's history is
        charged as well. The costs grow from the tree outward, so the search
        stops once no pair left can be cheaper than the best one found.
        """
        p = self.problem
        lower = [t for t in (p.pin_tracks.get(net) or range(p.tracks - 1)) if t + 1 < p.tracks]
        pairs = {}
        for c in range(p.columns):
            for t in lower:
                for key in (("m", c, t), ("m", c, t + 1)):
                    pairs.setdefault(key, []).append((c, t))

        upper = {}
        for key, holders in self.owner.items():
            if key[0] == "u" and holders:
                upper[key[1]] = upper.get(key[1], 0) + 1

        def penalty(key):
            c, t = key[1], key[2]
            beside = self.facing * sum(self._others(("m", d, t), net) for d in (c - 1, c + 1))
            beside += sum(upper.get(d, 0) for d in (c - 1, c, c + 1))
            return (self.history.get(key, 0.0) + beside) * (1.0 + present)

        best = {key: 0.0 for key in tree}
        back = {}
        settled = set()
        chosen = None
        queue = [(0.0, key) for key in sorted(tree)]
        heapq.heapify(queue)
        while queue:
            cost, key = heapq.heappop(queue)
            if key in settled or cost > best.get(key, BLOCKED):
                continue
            if chosen is not None and cost > chosen[0]:
                break
            settled.add(key)
            for c, t in pairs.get(key, ()):
                pair = (("m", c, t), ("m", c, t + 1))
                if all(k in settled for k in pair):
                    total = sum(best[k] + penalty(k) for k in pair)
                    if chosen is None or (total, c, t) < chosen:
                        chosen = (total, c, t)
            self._relax(key, cost, net, present, best, back, queue)
        if chosen is None:
            return None
        _, c, t = chosen
        for key in (("m", c, t), ("m", c, t + 1)):
            while key not in tree:
                tree.add(key)
                key, resource = back[key]
                if resource is not None:
                    resources.add(resource)
        return c, t

    # ---- rounds ------------------------------------------------------------------
    def run(self):
        present = PRESENT_START
        self.facing = FACING
        self.owner = {}
        self.pin_columns = {}
        routes = {}
        order = sorted(self.signals, key=lambda n: (-len(self.groups[n]), n))
        for key, net in self.fixed.items():
            self.owner.setdefault(key, []).append(net)
        conflicts = []
        rounds = 0
        for rounds in range(1, self.rounds + 1):
            for net in order:
                if net in routes:
                    self._release(net, routes.pop(net))
                found = self._route_net(net, present)
                if found is None:
                    return self._found(routes, rounds, [f"net {net} has no path"])
                routes[net] = found
                self._hold(net, found)
            conflicts, keys = self._conflicts(routes)
            if not conflicts:
                break
            for key in keys:
                self.history[key] = self.history.get(key, 0.0) + HISTORY_STEP
            present *= PRESENT_GROWTH

            # an overrun of the width raises the price of facing another net
            if self.overrun:
                self.facing += FACING_STEP
        return self._found(routes, rounds, conflicts)

    def _hold(self, net, found):
        tree, resources, pin = found
        if pin is not None:
            self.pin_columns[net] = pin[0]
        for key in sorted(tree | resources):
            if self.fixed.get(key) == net:
                continue
            self.owner.setdefault(key, []).append(net)

    def _release(self, net, found):
        tree, resources, _ = found
        self.pin_columns.pop(net, None)
        for key in tree | resources:
            if self.fixed.get(key) == net:
                continue
            holders = self.owner.get(key, [])
            if net in holders:
                holders.remove(net)

    # ---- judging -------------------------------------------------------------------
    def _conflicts(self, routes):
        """What the spacing table and the width budget forbid, with the nodes to blame."""
        p = self.problem
        C, T = p.columns, p.tracks
        found = []
        blame = set()
        for key, holders in sorted(self.owner.items()):
            if len(set(holders)) > 1:
                found.append(f"{key} held by {', '.join(sorted(set(holders)))}")
                blame.add(key)
        node = {}
        poly = {}
        pads = {}
        metal2 = {}
        vias = {}
        pin_nodes = set()
        for key, holders in self.owner.items():
            if not holders:
                continue
            table = {"m": node, "p": poly, "pad": pads, "u": metal2, "v": vias}.get(key[0])
            if table is not None:
                table[key[1], key[2]] = holders[0]
        pins_at = []
        for _, _, pin in routes.values():
            if pin is not None:
                pin_nodes.update({(pin[0], pin[1]), (pin[0], pin[1] + 1)})
                pins_at.append(pin)

        # Metal2 runs: long enough, apart from every other run, clear of pins
        for (c, t), net in sorted(metal2.items()):
            run = 1 + sum(1 for step in (-1, 1) for d in (1, 2)
                          if all(metal2.get((c + step * e, t)) == net for e in range(1, d + 1)))
            if run < METAL2_RUN:
                found.append(f"Metal2 ({c}, {t}) of {net} in a run shorter than {METAL2_RUN}")
                blame.add(("u", c, t))
            for dc in (-1, 0, 1):
                other = metal2.get((c + dc, t + 1))
                if other is not None:
                    found.append(f"Metal2 ({c}, {t}) of {net} beside ({c + dc}, {t + 1}) "
                                 f"of {other}")
                    blame.update({("u", c, t), ("u", c + dc, t + 1)})
            if (c + 1, t) in metal2 and metal2[c + 1, t] != net:
                found.append(f"Metal2 ({c}, {t}) of {net} beside ({c + 1}, {t}) "
                             f"of {metal2[c + 1, t]}")
                blame.update({("u", c, t), ("u", c + 1, t)})
            for pin in pins_at:
                if abs(c - pin[0]) <= 1:
                    found.append(f"Metal2 ({c}, {t}) of {net} beside the pin column {pin[0]}")
                    blame.update({("u", c, t), ("m", pin[0], pin[1]), ("m", pin[0], pin[1] + 1)})

        # a via landing is a piece of Metal1 of its own, never a pin, and
        # takes a neighbour of its net for the minimum area
        for (c, t), net in sorted(vias.items()):
            if (c, t) in pin_nodes:
                found.append(f"via ({c}, {t}) of {net} on a pin node")
                blame.add(("v", c, t))
            if not any(node.get(w) == net for w in ((c - 1, t), (c + 1, t), (c, t - 1),
                                                   (c, t + 1))):
                found.append(f"via ({c}, {t}) of {net} has no Metal1 neighbour of its net")
                blame.add(("v", c, t))

        # pads apart and clear of other poly
        for (c, t), net in sorted(pads.items()):
            if (c, t + 1) in pads and not self.apart:
                found.append(f"pads ({c}, {t}) and ({c}, {t + 1}) are neighbours")
                blame.update({("pad", c, t), ("pad", c, t + 1)})
            for other in (t - 1, t + 1):
                if not self.beside and poly.get((c, other), net) != net:
                    found.append(f"pad ({c}, {t}) of {net} beside poly of {poly[c, other]}")
                    blame.update({("pad", c, t), ("p", c, other)})

        # Metal1 shapes, chosen greedily, then the pitch each gap needs
        contacts = {(k[1], k[2]) for k in self.contacts} | set(pads)
        shape = {}
        for v in sorted(node):
            if v in pin_nodes:
                shape[v] = "wide" if v in contacts else "pin"
            elif v in vias:
                shape[v] = "via"
            elif v in contacts:
                shape[v] = "wide"
            else:
                shape[v] = "narrow"

        def differs(u, v):
            return u in node and v in node and node[u] != node[v]

        # a contact that faces another net sideways stands tall if nothing of
        # another net lies above or below it
        for v in sorted(node):
            if shape[v] != "wide" or v in pin_nodes:
                continue
            c, t = v
            sideways = differs(v, (c - 1, t)) or differs(v, (c + 1, t))
            upright = not differs(v, (c, t - 1)) and not differs(v, (c, t + 1))
            if sideways and upright:
                shape[v] = "tall"

        need = [0] * (C - 1)
        where = [[] for _ in range(C - 1)]
        for c in range(C - 1):
            for t in range(T):
                u, v = (c, t), (c + 1, t)
                if differs(u, v):
                    level = self.spacing.across(c, shape[u], shape[v], False)
                    need[c] = max(need[c], level)
                    where[c].append((u, v))
                for u, v in (((c, t), (c + 1, t + 1)), ((c, t + 1), (c + 1, t))):
                    if u not in node or v not in node:
                        continue
                    block = [(c, t), (c + 1, t), (c, t + 1), (c + 1, t + 1)]
                    if len({node.get(b) for b in block}) == 1:
                        continue
                    level = self.spacing.across(c, shape[u], shape[v], True)
                    if level:
                        need[c] = max(need[c], level)
                        where[c].append((u, v))
        for c in range(C):
            for t in range(T - 1):
                u, v = (c, t), (c, t + 1)
                if differs(u, v) and self.spacing.above(shape[u], shape[v]):
                    found.append(f"Metal1 ({c}, {t}) and ({c}, {t + 1}) too close")
                    blame.update({("m", c, t), ("m", c, t + 1)})
                    blame.update(("v",) + w for w in (u, v) if w in vias)
        extra = 0
        for c in range(C - 1):
            if need[c] == 3:
                found.append(f"no pitch of gap {c} clears its shapes")
                for u, v in where[c]:
                    blame.update({("m",) + u, ("m",) + v})
            else:
                extra += self.spacing.options[c][need[c]] - p.tight[c]
        room = p.budget - sum(p.tight)
        self.overrun = extra > room
        if self.overrun:
            found.append(f"pitches need {extra} nm beyond the tight ones, the cell has {room}")
            for c in range(C - 1):
                if need[c]:
                    for u, v in where[c]:
                        blame.update({("m",) + u, ("m",) + v})
        blame = {key for key in blame if self.fixed.get(key) is None}
        return found, sorted(blame)

    def _found(self, routes, rounds, conflicts):
        node, poly, jumpers, pads, pins, metal2, vias = {}, {}, {}, {}, {}, {}, {}
        for net in sorted(routes):
            tree, resources, pin = routes[net]
            for layer, c, t in sorted(tree):
                {"m": node, "p": poly, "u": metal2}[layer][c, t] = net
            for kind, c, t in sorted(resources):
                {"j": jumpers, "pad": pads, "v": vias}[kind][c, t] = net
            if pin is not None:
                pins[net] = pin
        for key, net in sorted(self.fixed.items()):
            if net in SUPPLIES and key[0] == "m":
                node[key[1], key[2]] = net
        return Found(node, poly, jumpers, pads, pins, rounds, list(conflicts), metal2, vias)


def search(problem, rounds=ROUNDS):
    """Route every signal net on the problem's graph by negotiated congestion."""
    return Search(problem, rounds).run()
