# ----------------------------------------------------------------------------
# routemodel.py
# z3 model of the Metal1 and poly routing graph
# ----------------------------------------------------------------------------

import z3

from .cdl import SUPPLIES
from .errors import RoutingError
from .kinds import ROUTER

# constraint kinds, each tracked on its own so that an unsat core names it
KINDS = ROUTER


def contact_span(terminal, tracks):
    """Tracks of the Metal1 that a diffusion terminal holds; a supply straps to its rail."""
    low, high = min(terminal.tracks), max(terminal.tracks)
    if terminal.net == "VSS":
        return range(0, high + 1)
    if terminal.net == "VDD":
        return range(low, tracks)
    return range(low, high + 1)


def close(size_a, size_b, dx, dy, space):
    """Two node shapes whose centres lie dx and dy apart are closer than the space."""
    wa, ha = size_a
    wb, hb = size_b
    gx = dx - (wa + wb) / 2 if dx else -1
    gy = dy - (ha + hb) / 2 if dy else -1
    if gx < 0 and gy < 0:
        return True
    if gx < 0 or gy < 0:
        return max(gx, gy) < space
    return gx * gx + gy * gy < space * space


class Model:
    """Nets on a graph of Metal1 nodes at every column and track, poly nodes
    at the levels of the gate columns, poly jumpers between neighbouring gate
    columns, poly contacts, and Metal2 nodes where allowed. Each signal net is
    one integer flow from its first terminal to the others and its pin, and
    every node that a net holds carries some of that flow."""

    def __init__(self, problem, margin=None, ctx=None):
        self.problem = problem
        self.margin = margin
        self.ctx = ctx or z3.Context()
        self.constraints = []
        self.trackers = []
        self.tracker_names = {}
        self._build()

    # ---- tracking -------------------------------------------------------------
    def track(self, kind, column):
        if kind not in KINDS:
            raise RoutingError(f"constraint kind {kind} is not a router kind")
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

    # ---- helpers --------------------------------------------------------------
    def true(self):
        return z3.BoolVal(True, self.ctx)

    def false(self):
        return z3.BoolVal(False, self.ctx)

    def any_of(self, terms):
        terms = [t for t in terms if not z3.is_false(t)]
        if not terms:
            return self.false()
        return terms[0] if len(terms) == 1 else z3.Or(*terms)

    # ---- model ----------------------------------------------------------------
    def _build(self):
        p = self.problem
        C, T = p.columns, p.tracks
        nets = list(p.nets)
        signals = [n for n in nets if n not in SUPPLIES]
        cells = [(c, t) for c in range(C) for t in range(T)]
        self.cells = cells
        levels = {c: list(p.levels[c]) for c in sorted(p.levels)}
        self.levels = levels
        poly_nodes = [(c, t) for c in levels for t in levels[c]]

        by_net = {n: [] for n in nets}
        for terminal in p.terminals:
            if terminal.net not in by_net:
                raise RoutingError(f"cell {p.cell}: terminal of unknown net {terminal.net}")
            if terminal.gate and terminal.net in SUPPLIES:
                raise RoutingError(f"cell {p.cell}: supply {terminal.net} drives a gate")
            by_net[terminal.net].append(terminal)
        for net in nets:
            if not by_net[net]:
                raise RoutingError(f"cell {p.cell}: net {net} has no terminal")

        # each signal net keeps to its terminal columns and a margin; the
        # columns just past the margin exist so that a core can name it
        self.box = {}
        for net in signals:
            columns = [t.column for t in by_net[net]]
            low, high = min(columns), max(columns)
            if self.margin is None:
                self.box[net] = (0, C - 1, [])
            else:
                first, last = max(0, low - self.margin - 1), min(C - 1, high + self.margin + 1)
                ring = [c for c in (low - self.margin - 1, high + self.margin + 1) if 0 <= c < C]
                self.box[net] = (first, last, ring)

        def inside(net, column):
            if net in SUPPLIES:
                return False
            first, last, _ = self.box[net]
            return first <= column <= last

        # Metal1 nodes; the supplies strap straight to their rails
        fixed = {}
        x = {}
        for net in nets:
            for v in cells:
                if inside(net, v[0]):
                    x[v, net] = z3.Bool(f"m_{v[0]}_{v[1]}_{net}", self.ctx)
                else:
                    x[v, net] = self.false()
        for net in nets:
            for terminal in by_net[net]:
                if terminal.gate:
                    continue
                c = terminal.column
                for t in contact_span(terminal, T):
                    if fixed.get((c, t), net) != net:
                        raise RoutingError(f"cell {p.cell}: two nets share the Metal1 node "
                                           f"({c}, {t})")
                    fixed[c, t] = net
                    if net in SUPPLIES:
                        x[(c, t), net] = self.true()
        self.fixed = fixed
        self.x = x

        # poly nodes, jumpers and pads
        pv = {}
        for net in nets:
            for v in poly_nodes:
                pv[v, net] = z3.Bool(f"p_{v[0]}_{v[1]}_{net}", self.ctx) if inside(net, v[0]) \
                    else self.false()
        jumper_places = [(c, t) for c in levels for t in levels[c]
                         if c + 2 in levels and t in levels[c + 2]]
        jv = {}
        for net in nets:
            for (c, t) in jumper_places:
                if inside(net, c) and inside(net, c + 2):
                    jv[(c, t), net] = z3.Bool(f"j_{c}_{t}_{net}", self.ctx)
                    self.add("jumper", c, z3.Implies(jv[(c, t), net],
                                                     z3.And(pv[(c, t), net], pv[(c + 2, t), net])))
                else:
                    jv[(c, t), net] = self.false()
        pad_places = [(c, t) for c in sorted(p.pad_levels) for t in p.pad_levels[c]
                      if c in levels and t in levels[c]]
        padn = {}
        for net in nets:
            for v in pad_places:
                if inside(net, v[0]):
                    padn[v, net] = z3.Bool(f"pad_{v[0]}_{v[1]}_{net}", self.ctx)
                    self.add("poly", v[0], z3.Implies(padn[v, net], z3.And(pv[v, net], x[v, net])))
                else:
                    padn[v, net] = self.false()
        pad = {v: self.any_of([padn[v, n] for n in nets]) for v in pad_places}
        self.pv, self.jv, self.padn, self.pad = pv, jv, padn, pad
        self.jumper_places, self.pad_places = jumper_places, pad_places

        # Metal2 nodes and vias, only when allowed
        u = {}
        vian = {}
        for net in nets:
            for v in cells:
                if p.metal2 and inside(net, v[0]):
                    u[v, net] = z3.Bool(f"u_{v[0]}_{v[1]}_{net}", self.ctx)
                    vian[v, net] = z3.Bool(f"via_{v[0]}_{v[1]}_{net}", self.ctx)
                    self.add("metal2", v[0], z3.Implies(vian[v, net], z3.And(x[v, net], u[v, net])))
                else:
                    u[v, net] = self.false()
                    vian[v, net] = self.false()
        self.u, self.vian = u, vian
        via = {v: self.any_of([vian[v, n] for n in nets]) for v in cells}
        self.via = via

        # the margin ring holds nothing
        for net in signals:
            for c in self.box[net][2]:
                held = [x[(c, t), net] for t in range(T)] + \
                       [pv[(c, t), net] for t in levels.get(c, [])] + \
                       [u[(c, t), net] for t in range(T)] + \
                       [jv[(d, t), net] for (d, t) in jumper_places if c in (d, d + 2)]
                held = [h for h in held if not z3.is_false(h)]
                if held:
                    self.add("margin", c, z3.Not(z3.Or(*held)))

        # terminals: contacts and the gate poly nodes of each device row
        terminal_nodes = {n: [] for n in nets}
        for net in nets:
            for terminal in by_net[net]:
                c = terminal.column
                if terminal.gate:
                    level = terminal.tracks[0]
                    if c not in levels or level not in levels[c]:
                        raise RoutingError(f"cell {p.cell}: gate of {net} on column {c} has "
                                           f"no poly level {level}")
                    self.add("terminal", c, pv[(c, level), net])
                    node = ("p", c, level)
                else:
                    node = ("m", c, min(terminal.tracks))
                if node not in terminal_nodes[net]:
                    terminal_nodes[net].append(node)
        for v, net in sorted(fixed.items()):
            self.add("terminal", v[0], x[v, net])
        self.terminal_nodes = terminal_nodes

        # a gate column whose rows take two nets is cut between two levels
        gate_rows = {}
        for terminal in p.terminals:
            if terminal.gate:
                gate_rows.setdefault(terminal.column, {})[terminal.gate] = terminal.net
        for c, rows in sorted(gate_rows.items()):
            if len(set(rows.values())) > 1 and len(levels.get(c, [])) < 2:
                self.add("cut", c, self.false())

        # a column whose two rows share a gate net is drawn as one piece
        for c, rows in sorted(gate_rows.items()):
            if len(rows) == 2 and len(set(rows.values())) == 1:
                net = rows["n"]
                for t in levels.get(c, []):
                    self.add("cut", c, pv[(c, t), net])

        # occupancy: one net a node
        occupied = {}
        for v in cells:
            holders = [x[v, n] for n in nets if not z3.is_false(x[v, n])]
            occupied[v] = self.any_of(holders)
            if len(holders) > 1:
                self.add("overlap", v[0], z3.AtMost(*holders, 1))
            if v in p.blocked:
                self.add("overlap", v[0], z3.Not(occupied[v]))
            uppers = [u[v, n] for n in nets if not z3.is_false(u[v, n])]
            if len(uppers) > 1:
                self.add("metal2", v[0], z3.AtMost(*uppers, 1))
        for v in poly_nodes:
            holders = [pv[v, n] for n in nets if not z3.is_false(pv[v, n])]
            if len(holders) > 1:
                self.add("overlap", v[0], z3.AtMost(*holders, 1))
        for v in jumper_places:
            holders = [jv[v, n] for n in nets if not z3.is_false(jv[v, n])]
            if len(holders) > 1:
                self.add("jumper", v[0], z3.AtMost(*holders, 1))
        self.occupied = occupied

        self._poly_rules(nets, levels)
        self._pins(signals, by_net)
        self._flows(signals, levels, poly_nodes)
        self._shapes(nets, signals)
        self._metal2(signals)

        # wiring length: every node, jumper and via
        self.total_terms = [(occupied[v], 1) for v in cells]
        for v in poly_nodes:
            self.total_terms.append((self.any_of([pv[v, n] for n in nets]), 1))
        for v in jumper_places:
            self.total_terms.append((self.any_of([jv[v, n] for n in nets]), 1))
        self.upper_terms = [(u[v, n], 1) for v in cells for n in nets if not z3.is_false(u[v, n])]
        for v in cells:
            if not z3.is_false(via[v]):
                self.total_terms.append((via[v], 1))

    def _poly_rules(self, nets, levels):
        """Poly space around pads: Gat.b is larger than a pad's reach past a level."""
        pv, jv, pad, padn = self.pv, self.jv, self.pad, self.padn
        for (c, t) in self.pad_places:
            for other in (t - 1, t + 1):
                if other not in levels[c]:
                    continue
                if (c, other) in pad:
                    self.add("poly", c, z3.Not(z3.And(pad[c, t], pad[c, other])))
                for net in nets:
                    if z3.is_false(padn[(c, t), net]):
                        continue
                    others = [pv[(c, other), n] for n in nets
                              if n != net and not z3.is_false(pv[(c, other), n])]
                    if others:
                        self.add("cut", c, z3.Implies(padn[(c, t), net], z3.Not(z3.Or(*others))))

    def _pins(self, signals, by_net):
        """Two stacked nodes of each port net, on its pin tracks, within its margin."""
        p = self.problem
        T = p.tracks
        self.pin_choice = {}
        for net in p.ports:
            if net in SUPPLIES:
                continue
            lower = p.pin_tracks.get(net) or list(range(T - 1))
            first, last, ring = self.box[net]
            choices = []
            for c in range(first, last + 1):
                if c in ring:
                    continue
                for t in lower:
                    if t + 1 >= T:
                        continue
                    choice = z3.Bool(f"pin_{net}_{c}_{t}", self.ctx)
                    self.pin_choice[net, c, t] = choice
                    self.add("pin", c, z3.Implies(choice, z3.And(
                        self.x[(c, t), net], self.x[(c, t + 1), net])))
                    choices.append(choice)
            if not choices:
                self.add("pin", None, self.false())
            else:
                self.add("pin", None, z3.PbEq([(b, 1) for b in choices], 1))

    def _flows(self, signals, levels, poly_nodes):
        """One unit of flow from the root terminal to every other terminal and pin node."""
        p = self.problem
        C, T = p.columns, p.tracks
        x, pv, jv, padn, u, vian = self.x, self.pv, self.jv, self.padn, self.u, self.vian
        for net in signals:
            first, last, _ = self.box[net]
            held = {}
            for c in range(first, last + 1):
                for t in range(T):
                    held["m", c, t] = x[(c, t), net]
                    if not z3.is_false(u[(c, t), net]):
                        held["u", c, t] = u[(c, t), net]
                for t in levels.get(c, []):
                    held["p", c, t] = pv[(c, t), net]

            # edges with the condition under which the net may use them
            edges = []
            for c in range(first, last + 1):
                for t in range(T):
                    if c + 1 <= last:
                        edges.append((("m", c, t), ("m", c + 1, t), None))
                        if ("u", c, t) in held and ("u", c + 1, t) in held:
                            edges.append((("u", c, t), ("u", c + 1, t), None))
                    if t + 1 < T:
                        edges.append((("m", c, t), ("m", c, t + 1), None))
                    if ("u", c, t) in held:
                        edges.append((("m", c, t), ("u", c, t), vian[(c, t), net]))
                column_levels = levels.get(c, [])
                for a, b in zip(column_levels, column_levels[1:]):
                    edges.append((("p", c, a), ("p", c, b), None))
                for t in column_levels:
                    if ((c, t), net) in jv and not z3.is_false(jv[(c, t), net]):
                        edges.append((("p", c, t), ("p", c + 2, t), jv[(c, t), net]))
                    if ((c, t), net) in padn and not z3.is_false(padn[(c, t), net]):
                        edges.append((("m", c, t), ("p", c, t), padn[(c, t), net]))

            # a net holds some node in every column between its outer terminals,
            # or passes it on a jumper; connection implies it, and the solver
            # finds a full column at once
            ends = [key[1] for key in self.terminal_nodes[net]]
            for c in range(min(ends) + 1, max(ends)):
                present = [h for key, h in held.items() if key[1] == c and not z3.is_false(h)]
                present += [jv[(c - 1, t), net] for t in levels.get(c - 1, [])
                            if ((c - 1, t), net) in jv and not z3.is_false(jv[(c - 1, t), net])]
                self.add("connect", c, self.any_of(present))

            sinks = self.terminal_nodes[net]
            root, others = sinks[0], sinks[1:]
            pins = {key: choice for key, choice in self.pin_choice.items() if key[0] == net}
            total = len(others) + (2 if pins else 0)
            if total == 0:
                # a single terminal: nothing but its own contacts
                for key, h in sorted(held.items()):
                    if key != root and not self._fixed(key, net):
                        self.add("connect", key[1], z3.Not(h))
                continue
            inflow = {key: [] for key in held}
            outflow = {key: [] for key in held}
            for a, b, condition in edges:
                use = condition if condition is not None else z3.And(held[a], held[b])
                for source, sink in ((a, b), (b, a)):
                    f = z3.Int(f"f_{net}_{'_'.join(map(str, source))}_{'_'.join(map(str, sink))}",
                               self.ctx)
                    column = min(source[1], sink[1])
                    self.add("connect", column, z3.And(f >= 0, f <= total))
                    self.add("connect", column, z3.Implies(z3.Not(use), f == 0))
                    outflow[source].append(f)
                    inflow[sink].append(f)
            for key in sorted(held):
                demand = 0
                if key == root:
                    demand = -total
                elif key in others:
                    demand = 1
                pin_terms = []
                if key[0] == "m":
                    for (n, c, t), choice in sorted(pins.items()):
                        if c == key[1] and key[2] in (t, t + 1):
                            pin_terms.append(z3.If(choice, 1, 0))
                balance = z3.Sum(*inflow[key]) - z3.Sum(*outflow[key]) if inflow[key] else \
                    z3.IntVal(0, self.ctx)
                wanted = z3.IntVal(demand, self.ctx) + (z3.Sum(*pin_terms) if pin_terms else 0)
                self.add("connect", key[1], balance == wanted)
                if key != root and not self._fixed(key, net) and key not in others:
                    carried = z3.Sum(*inflow[key]) if inflow[key] else z3.IntVal(0, self.ctx)
                    self.add("connect", key[1], z3.Implies(held[key], carried >= 1))

    def _fixed(self, key, net):
        return key[0] == "m" and self.fixed.get((key[1], key[2])) == net

    def _shapes(self, nets, signals):
        """Metal1 node shapes, end caps, spacing, area and the width budget."""
        p = self.problem
        C, T = p.columns, p.tracks
        cells = self.cells
        x, occupied, via = self.x, self.occupied, self.via
        wide = {v: z3.Bool(f"w_{v[0]}_{v[1]}", self.ctx) for v in cells}
        tall = {v: z3.Bool(f"t_{v[0]}_{v[1]}", self.ctx) for v in cells}
        loose = [z3.Bool(f"loose_{c}", self.ctx) for c in range(C - 1)]
        wider = [z3.Bool(f"wider_{c}", self.ctx) for c in range(C - 1)]
        for c in range(C - 1):
            self.constraints.append(z3.Implies(wider[c], loose[c]))
        self.wide, self.tall, self.loose, self.wider = wide, tall, loose, wider
        # a pin node is a post just wide enough for a Via1 landing, or wide
        # where it also holds a contact
        pinned = {v: [] for v in cells}
        for (net, c, t), choice in self.pin_choice.items():
            pinned[c, t].append(choice)
            pinned[c, t + 1].append(choice)
        post = {v: z3.Bool(f"post_{v[0]}_{v[1]}", self.ctx) if pinned[v] else self.false()
                for v in cells}
        self.post = post
        for v in cells:
            self.constraints.append(z3.AtMost(wide[v], tall[v], via[v], post[v], 1))
            self.constraints.append(z3.Implies(z3.Not(occupied[v]),
                                               z3.And(z3.Not(wide[v]), z3.Not(tall[v]))))

        # end caps: a contact needs a wide or tall node, only pins are wide besides
        contact = {v: self.true() if v in self.fixed else self.pad.get(v, self.false())
                   for v in cells}
        self.contact = contact
        for v in cells:
            for choice in pinned[v]:
                self.add("pin", v[0], z3.Implies(choice, z3.Or(wide[v], post[v])))
            if pinned[v]:
                self.add("pin", v[0], z3.Implies(post[v], z3.Or(*pinned[v])))
            self.add("endcap", v[0], z3.Implies(contact[v], z3.Or(wide[v], tall[v], via[v])))
            self.add("endcap", v[0], z3.Implies(z3.Not(contact[v]), z3.Not(tall[v])))
            self.add("endcap", v[0], z3.Implies(wide[v], z3.Or(contact[v], *pinned[v])))

        sizes = p.node_sizes()
        shape = {}
        for v in cells:
            shape[v] = {"narrow": z3.And(z3.Not(wide[v]), z3.Not(tall[v]), z3.Not(via[v]),
                                         z3.Not(post[v])),
                        "wide": wide[v], "tall": tall[v], "via": via[v], "pin": post[v]}
        self.shape_of = shape
        space = p.node_width["space"]
        pitch_t = p.node_width["pitch"]

        # two nodes held by one net, or by two different nets
        same = {}

        def joined(u, v):
            u, v = min(u, v), max(u, v)
            if (u, v) not in same:
                shared = [z3.And(x[u, n], x[v, n]) for n in nets
                          if not z3.is_false(x[u, n]) and not z3.is_false(x[v, n])]
                same[u, v] = self.any_of(shared)
            return same[u, v]

        def different(u, v):
            return z3.And(occupied[u], occupied[v], z3.Not(joined(u, v)))

        def pitch_options(c):
            return ((z3.Not(loose[c]), p.tight[c]),
                    (z3.And(loose[c], z3.Not(wider[c])), p.loose[c]),
                    (wider[c], p.wider[c]))

        def forbidden(u, v, dx, dy):
            """Shape pairs of u and v closer than the Metal1 space."""
            pairs = []
            for a, (wa, ha) in sizes.items():
                if z3.is_false(shape[u][a]):
                    continue
                for b, (wb, hb) in sizes.items():
                    if z3.is_false(shape[v][b]):
                        continue
                    if close((wa, ha), (wb, hb), dx, dy, space):
                        pairs.append(z3.And(shape[u][a], shape[v][b]))
            return pairs

        # spacing between shapes of the grid
        for c in range(C - 1):
            for t in range(T):
                u, v = (c, t), (c + 1, t)
                for choice, dx in pitch_options(c):
                    bad = forbidden(u, v, dx, 0)
                    if not bad:
                        continue
                    self.add("spacing_h", c, z3.Implies(z3.And(different(u, v), choice),
                                                        z3.Not(z3.Or(*bad))))
        for c in range(C):
            for t in range(T - 1):
                u, v = (c, t), (c, t + 1)
                bad = forbidden(u, v, 0, pitch_t)
                if not bad:
                    continue
                self.add("spacing_v", c, z3.Implies(different(u, v), z3.Not(z3.Or(*bad))))
        for c in range(C - 1):
            for t in range(T - 1):
                block = [(c, t), (c + 1, t), (c, t + 1), (c + 1, t + 1)]
                filled = self.any_of([z3.And(*[x[b, n] for b in block]) for n in nets
                                      if not any(z3.is_false(x[b, n]) for b in block)])
                for u, v in (((c, t), (c + 1, t + 1)), ((c, t + 1), (c + 1, t))):
                    for choice, dx in pitch_options(c):
                        bad = forbidden(u, v, dx, pitch_t)
                        if bad:
                            self.add("spacing_d", c, z3.Implies(
                                z3.And(occupied[u], occupied[v], choice, z3.Not(filled)),
                                z3.Not(z3.Or(*bad))))

        # notches within a net: where a node stands taller than the link to its
        # neighbour, which goes on along the column while the node does not,
        # the two face each other across the notch
        for c in range(C - 1):
            for t in range(T):
                for step in (1, -1):
                    if not 0 <= t + step < T:
                        continue
                    for here, there in (((c, t), (c + 1, t)), ((c + 1, t), (c, t))):
                        beyond = (here[0], t + step)
                        across = (there[0], t + step)
                        pattern = z3.And(joined(here, there), joined(here, beyond),
                                         z3.Not(joined(there, across)))
                        for choice, dx in pitch_options(c):
                            bad = []
                            for a, (wa, ha) in sizes.items():
                                for b, (wb, hb) in sizes.items():
                                    for d, (wd, hd) in sizes.items():
                                        if hb <= ha:
                                            continue
                                        if dx - min(wa, wd) / 2 - wb / 2 >= space:
                                            continue
                                        terms = (shape[here][a], shape[there][b], shape[beyond][d])
                                        if not any(z3.is_false(term) for term in terms):
                                            bad.append(z3.And(*terms))
                            if bad:
                                self.add("spacing_h", c, z3.Implies(z3.And(pattern, choice),
                                                                    z3.Not(z3.Or(*bad))))

        # Metal1 area of every signal net: node shapes plus the links outside them
        for net in signals:
            terms = []
            for v in cells:
                if z3.is_false(x[v, net]):
                    continue
                for name, (w, h) in sizes.items():
                    if not z3.is_false(shape[v][name]):
                        terms.append((z3.And(x[v, net], shape[v][name]), w * h))
            for c in range(C):
                for t in range(T):
                    for u, v, along in (((c, t), (c + 1, t), p.tight[c] if c < C - 1 else 0),
                                        ((c, t), (c, t + 1), pitch_t)):
                        if v not in occupied or not along:
                            continue
                        if z3.is_false(x[u, net]) or z3.is_false(x[v, net]):
                            continue
                        for a, (wa, ha) in sizes.items():
                            for b, (wb, hb) in sizes.items():
                                if z3.is_false(shape[u][a]) or z3.is_false(shape[v][b]):
                                    continue
                                if v[1] == u[1]:
                                    outside = along - (wa + wb) // 2
                                    across = min(ha, hb)
                                else:
                                    outside = along - (ha + hb) // 2
                                    across = min(wa, wb)
                                if outside > 0:
                                    terms.append((z3.And(x[u, net], x[v, net], shape[u][a],
                                                         shape[v][b]), outside * across))
            if terms:
                self.add("min_area", None, z3.PbGe(terms, p.metal_area))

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
            self.add("width", None, self.false())
        elif extra:
            self.add("width", None, z3.PbLe(extra, room))

    def _metal2(self, signals):
        """Metal2 runs of three columns at least, apart from other nets, off the pins."""
        p = self.problem
        C, T = p.columns, p.tracks
        u = self.u
        if not p.metal2:
            return
        for net in signals:
            for c in range(C):
                for t in range(T):
                    here = u[(c, t), net]
                    if z3.is_false(here):
                        continue

                    def held(d):
                        return u[(d, t), net] if 0 <= d < C else self.false()

                    self.add("metal2", c, z3.Implies(here, z3.Or(
                        z3.And(held(c - 2), held(c - 1)), z3.And(held(c - 1), held(c + 1)),
                        z3.And(held(c + 1), held(c + 2)))))
        keys = sorted((v, n) for (v, n), b in u.items() if not z3.is_false(b))
        for (v, a) in keys:
            for (w, b) in keys:
                if a < b and abs(v[0] - w[0]) <= 1 and abs(v[1] - w[1]) <= 1:
                    self.add("metal2", min(v[0], w[0]), z3.Not(z3.And(u[v, a], u[w, b])))
        for (net, c, t), choice in self.pin_choice.items():
            above = [b for (v, n), b in u.items() if v[0] == c and not z3.is_false(b)]
            if above:
                self.add("pin", c, z3.Implies(choice, z3.Not(z3.Or(*above))))

    def bound_length(self, most):
        return z3.PbLe(self.total_terms, most)

    def read(self, model):
        def true(expr):
            return z3.is_true(model.eval(expr, model_completion=True))

        node = {}
        shape = {}
        for (v, n), var in sorted(self.x.items()):
            if not z3.is_false(var) and true(var):
                node[v] = n
                if true(self.wide[v]):
                    shape[v] = "wide"
                elif true(self.post[v]):
                    shape[v] = "pin"
                elif true(self.via[v]):
                    shape[v] = "via"
                elif true(self.tall[v]):
                    shape[v] = "tall"
                else:
                    shape[v] = "narrow"
        loose = [2 if true(self.wider[c]) else 1 if true(self.loose[c]) else 0
                 for c in range(len(self.loose))]
        pads = [v for v in self.pad_places if true(self.pad[v])]
        pins = {}
        for (net, c, t), choice in sorted(self.pin_choice.items()):
            if net not in pins and true(choice):
                pins[net] = (c, t)
        poly = {v: n for (v, n), var in sorted(self.pv.items())
                if not z3.is_false(var) and true(var)}
        jumpers = {v: n for (v, n), var in sorted(self.jv.items())
                   if not z3.is_false(var) and true(var)}
        metal2 = {v: n for (v, n), var in sorted(self.u.items())
                  if not z3.is_false(var) and true(var)}
        self.prune(node, shape, pads, pins, poly, jumpers, metal2)
        length = len(node) + len(poly) + len(jumpers) + sum(1 for v in self.cells
                                                            if shape.get(v) == "via")
        return {"node": node, "shape": shape, "loose": loose, "pads": pads, "pins": pins,
                "poly": poly, "jumpers": jumpers, "metal2": metal2, "length": length}

    def prune(self, node, shape, pads, pins, poly, jumpers, metal2):
        """Drop metal and poly that reach no terminal of their net.

        A loop of flow that touches no terminal meets every constraint of
        the flow, so such islands are removed before drawing; removing a
        shape only widens the space to its neighbours.
        """
        neighbours = {}

        def join(a, b):
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)

        held = {("m",) + v: n for v, n in node.items()}
        held.update({("p",) + v: n for v, n in poly.items()})
        held.update({("u",) + v: n for v, n in metal2.items()})
        for key, net in held.items():
            layer, c, t = key
            if layer in ("m", "u"):
                for other in ((layer, c + 1, t), (layer, c, t + 1)):
                    if held.get(other) == net:
                        join(key, other)
            else:
                levels = self.levels[c]
                above = levels.index(t) + 1
                if above < len(levels) and held.get(("p", c, levels[above])) == net:
                    join(key, ("p", c, levels[above]))
        for (c, t), net in jumpers.items():
            join(("p", c, t), ("p", c + 2, t))
        for (c, t) in pads:
            join(("m", c, t), ("p", c, t))
        for v, kind in shape.items():
            if kind == "via" and ("u",) + v in held:
                join(("m",) + v, ("u",) + v)

        # everything reached from a terminal node or a pin node stays
        starts = [key for net, keys in self.terminal_nodes.items() for key in keys]
        starts += [("m",) + v for v in self.fixed]
        for net, (c, t) in pins.items():
            starts += [("m", c, t), ("m", c, t + 1)]
        reached = set()
        stack = [key for key in starts if key in held]
        while stack:
            key = stack.pop()
            if key in reached:
                continue
            reached.add(key)
            stack.extend(k for k in neighbours.get(key, []) if k not in reached)
        for key in sorted(set(held) - reached):
            layer, c, t = key
            if layer == "m":
                del node[c, t]
                del shape[c, t]
            elif layer == "p":
                del poly[c, t]
            else:
                del metal2[c, t]
        for (c, t) in list(jumpers):
            if ("p", c, t) not in reached:
                del jumpers[c, t]
        pads[:] = [v for v in pads if ("m",) + v in reached]
