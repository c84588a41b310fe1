# ----------------------------------------------------------------------------
# routemodel.py
# z3 model of the Metal1 and poly routing graph
# ----------------------------------------------------------------------------

import z3

from ..cdl import SUPPLIES
from ..errors import RoutingError
from ..kinds import ROUTER
from .routeshapes import Shapes

# constraint kinds, each tracked on its own so that an unsat core names it
KINDS = ROUTER

NESTED = 6          # rings of links around a piece that get cuts of their own


def contact_span(terminal, tracks):
    """Tracks of the Metal1 that a diffusion terminal holds; a supply straps to its rail."""
    low, high = min(terminal.tracks), max(terminal.tracks)
    if terminal.net == "VSS":
        return range(0, high + 1)
    if terminal.net == "VDD":
        return range(low, tracks)
    return range(low, high + 1)


def pad_clearance(problem):
    """Whether a pad keeps Gat.b from a pad, and from another net's poly,
    on the next level of its gate column."""
    w = problem.node_width
    apart = w["pitch"] - w["pad"] >= w["poly_space"]
    beside = w["pitch"] - (w["pad"] + w["poly"]) / 2 >= w["poly_space"]
    return apart, beside


class Model(Shapes):
    """Nets on a graph of Metal1 nodes at every column and track, poly nodes
    at the levels of the gate columns, poly jumpers between neighbouring gate
    columns, poly contacts, and Metal2 nodes where allowed. Every constraint
    is Boolean or pseudo-Boolean, for z3's SAT engine; a net's pieces are
    joined by the cuts that the solver loop adds after each answer."""

    def __init__(self, problem, margin=None, ctx=None):
        self.problem = problem
        self.margin = margin
        self.ctx = ctx or z3.Context()
        self.constraints = []
        self.guards = 0         # bound literals handed out so far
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
                if p.metal2 and inside(net, v[0]) and (p.metal2_columns is None or
                                                       v[0] in p.metal2_columns.get(net, ())):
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
        self._connect(signals, levels)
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
        """Poly space around pads on the next level of their column, where
        the pitch leaves less than Gat.b."""
        pv, jv, pad, padn = self.pv, self.jv, self.pad, self.padn
        apart, beside = pad_clearance(self.problem)
        for (c, t) in self.pad_places:
            for other in (t - 1, t + 1):
                if other not in levels[c]:
                    continue
                if (c, other) in pad and not apart:
                    self.add("poly", c, z3.Not(z3.And(pad[c, t], pad[c, other])))
                if beside:
                    continue
                for net in nets:
                    if z3.is_false(padn[(c, t), net]):
                        continue
                    others = [pv[(c, other), n] for n in nets
                              if n != net and not z3.is_false(pv[(c, other), n])]
                    if others:
                        self.add("pad_beside", c, z3.Implies(padn[(c, t), net],
                                                             z3.Not(z3.Or(*others))))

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

    def _connect(self, signals, levels):
        """Boolean connectivity: a node that is neither a terminal nor a pin
        node joins two nodes of its net at least; cuts() then joins the pieces."""
        p = self.problem
        T = p.tracks
        x, pv, jv, padn, u, vian = self.x, self.pv, self.jv, self.padn, self.u, self.vian
        self.links = {}
        self.held = {}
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

            # links, each with the condition under which the net uses it
            links = []

            def link(a, b, condition=None):
                use = condition if condition is not None else z3.And(held[a], held[b])
                links.append((a, b, use))

            for c in range(first, last + 1):
                for t in range(T):
                    if c + 1 <= last:
                        link(("m", c, t), ("m", c + 1, t))
                        if ("u", c, t) in held and ("u", c + 1, t) in held:
                            link(("u", c, t), ("u", c + 1, t))
                    if t + 1 < T:
                        link(("m", c, t), ("m", c, t + 1))
                    if ("u", c, t) in held:
                        link(("m", c, t), ("u", c, t), vian[(c, t), net])
                column_levels = levels.get(c, [])
                for a, b in zip(column_levels, column_levels[1:]):
                    link(("p", c, a), ("p", c, b))
                for t in column_levels:
                    if not z3.is_false(jv.get(((c, t), net), self.false())):
                        link(("p", c, t), ("p", c + 2, t), jv[(c, t), net])
                    if not z3.is_false(padn.get(((c, t), net), self.false())):
                        link(("m", c, t), ("p", c, t), padn[(c, t), net])
            links = [(a, b, use) for a, b, use in links if not z3.is_false(use)]
            self.links[net] = links
            self.held[net] = held

            # a net holds some node in every column between its outer terminals,
            # or passes it on a jumper; connection implies it, and the solver
            # finds a full column at once
            ends = [key[1] for key in self.terminal_nodes[net]]
            for c in range(min(ends) + 1, max(ends)):
                present = [h for key, h in held.items() if key[1] == c and not z3.is_false(h)]
                present += [jv[(c - 1, t), net] for t in levels.get(c - 1, [])
                            if not z3.is_false(jv.get(((c - 1, t), net), self.false()))]
                self.add("connect", c, self.any_of(present))

            pins = [(key, choice) for key, choice in self.pin_choice.items() if key[0] == net]
            if len(self.terminal_nodes[net]) == 1 and not pins:
                # a single terminal: nothing but its own contacts
                root = self.terminal_nodes[net][0]
                for key, h in sorted(held.items()):
                    if key != root and not self._fixed(key, net):
                        self.add("connect", key[1], z3.Not(h))
                continue

            # every other node carries the net on at least two of its links
            uses = {key: [] for key in held}
            for a, b, use in links:
                uses[a].append(use)
                uses[b].append(use)
            ends = set(self.terminal_nodes[net])
            for key in sorted(held):
                if key in ends or self._fixed(key, net) or z3.is_false(held[key]):
                    continue
                covering = [choice for (_, c, t), choice in pins
                            if key[0] == "m" and c == key[1] and key[2] in (t, t + 1)]
                joined = z3.PbGe([(use, 1) for use in uses[key]], 2) if len(uses[key]) >= 2 \
                    else self.false()
                self.add("connect", key[1], z3.Implies(held[key], self.any_of(covering + [joined])))

    def cuts(self, model):
        """Constraints that part the pieces of a net in a model from each other.

        A piece that holds a terminal but misses another terminal or the
        chosen pin, or that holds the chosen pin and no terminal, must use
        some link that leaves it. Each such cut holds for every routing, so
        it is added at the solver's base level and kept.
        """
        def true(expr):
            return z3.is_true(model.eval(expr, model_completion=True))

        found = []
        for net in sorted(self.links):
            links = self.links[net]
            held = {key for key, on in self.held[net].items() if not z3.is_false(on) and true(on)}
            pin = None      # the chosen pin's literal and nodes
            for (name, c, t), choice in sorted(self.pin_choice.items()):
                if name == net and true(choice):
                    pin = (choice, {("m", c, t), ("m", c, t + 1)})
            terminals = set(self.terminal_nodes[net])
            if len(terminals) == 1 and pin is None:
                continue
            neighbours = {}
            for a, b, use in links:
                neighbours.setdefault(a, []).append((b, use))
                neighbours.setdefault(b, []).append((a, use))
            pieces = []
            seen = set()
            for start in sorted(held):
                if start in seen:
                    continue
                piece = {start}
                stack = [start]
                while stack:
                    key = stack.pop()
                    for other, use in neighbours.get(key, []):
                        if other in held and other not in piece and true(use):
                            piece.add(other)
                            stack.append(other)
                pieces.append(piece)
                seen |= piece
            for piece in pieces:
                has_terminal = bool(piece & terminals)
                has_pin = pin is not None and bool(piece & pin[1])
                if not has_terminal and not has_pin:
                    continue
                if terminals <= piece and (pin is None or has_pin):
                    continue

                # the piece and its rings out to NESTED links, none of which
                # may take in a terminal that the piece lacks
                outside = terminals - piece if has_terminal else terminals
                region = set(piece)
                for ring in range(NESTED + 1):
                    if ring:
                        grown = {other for key in region for other, _ in neighbours.get(key, [])
                                 if other not in region}
                        if not grown or grown & outside:
                            break
                        region |= grown
                    leaving = [use for a, b, use in links if (a in region) != (b in region)]
                    if has_terminal and terminals <= piece:
                        # the pin lies outside; any choice of a pin inside also serves
                        leaving += [choice for (name, c, t), choice in
                                    sorted(self.pin_choice.items())
                                    if name == net and region & {("m", c, t), ("m", c, t + 1)}]
                    elif not has_terminal:
                        leaving.append(z3.Not(pin[0]))
                    cut = self.any_of(leaving)
                    columns = [key[1] for key in piece
                               if ("connect", key[1]) in self.tracker_names]
                    found.append(z3.Implies(self.track("connect", min(columns)), cut)
                                 if columns else cut)
        return found

    def _fixed(self, key, net):
        return key[0] == "m" and self.fixed.get((key[1], key[2])) == net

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
