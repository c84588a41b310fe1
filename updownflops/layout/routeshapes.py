# ----------------------------------------------------------------------------
# routeshapes.py
# Metal1 shapes, spacing, area and Metal2 of the z3 model
# ----------------------------------------------------------------------------

import z3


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


class Shapes:
    """The geometric part of the routing model, mixed into its Model."""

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

        # a node wider than the link to the next track up or down, where the
        # net turns along that track, faces the turn across a notch unless
        # the four nodes fill their block
        for c in range(C):
            for t in range(T):
                here = (c, t)
                for step in (1, -1):
                    beyond = (c, t + step)
                    if beyond not in occupied:
                        continue
                    for side in (1, -1):
                        across, corner = (c + side, t + step), (c + side, t)
                        if across not in occupied:
                            continue
                        bad = []
                        for a, (wa, ha) in sizes.items():
                            for b, (wb, hb) in sizes.items():
                                for d, (wd, hd) in sizes.items():
                                    if wa <= wb or pitch_t - (ha + min(hb, hd)) / 2 >= space:
                                        continue
                                    terms = (shape[here][a], shape[beyond][b], shape[across][d])
                                    if not any(z3.is_false(term) for term in terms):
                                        bad.append(z3.And(*terms))
                        if not bad:
                            continue
                        filled = self.any_of([z3.And(x[here, n], x[beyond, n], x[across, n],
                                                     x[corner, n]) for n in nets
                                              if not any(z3.is_false(x[v, n]) for v in
                                                         (here, beyond, across, corner))])
                        pattern = z3.And(joined(here, beyond), joined(beyond, across),
                                         z3.Not(filled))
                        self.add("spacing_v", c, z3.Implies(pattern, z3.Not(z3.Or(*bad))))

        # the Metal1 of a via node is a piece of its own where Metal2 joins the
        # net, so it takes a neighbour of its net whose link, at the tightest
        # pitch and the narrow width, makes up the minimum area
        via_width, via_height = sizes["via"]
        narrow = sizes["narrow"][0]
        landing = via_width * via_height + narrow * narrow
        for v in cells:
            if z3.is_false(via[v]) or via_width * via_height >= p.metal_area:
                continue
            c, t = v
            apart = [((c, t + 1), pitch_t - (via_height + narrow) / 2),
                     ((c, t - 1), pitch_t - (via_height + narrow) / 2)]
            if c + 1 < C:
                apart.append(((c + 1, t), p.tight[c] - (via_width + narrow) / 2))
            if c > 0:
                apart.append(((c - 1, t), p.tight[c - 1] - (via_width + narrow) / 2))
            held = [joined(v, w) for w, gap in apart
                    if w in occupied and landing + max(gap, 0) * narrow >= p.metal_area]
            self.add("min_area", c, z3.Implies(via[v], self.any_of(held)))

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
        # Metal2 runs only along a track, so even one net's runs on two
        # neighbouring tracks stand apart
        for (v, a) in keys:
            for (w, b) in keys:
                if abs(v[0] - w[0]) > 1 or abs(v[1] - w[1]) > 1:
                    continue
                if a < b or (a == b and w[1] == v[1] + 1):
                    self.add("metal2", min(v[0], w[0]), z3.Not(z3.And(u[v, a], u[w, b])))
        # a Metal2 node on the next column reaches over a wide pin node
        for (net, c, t), choice in self.pin_choice.items():
            above = [b for (v, n), b in u.items() if abs(v[0] - c) <= 1 and not z3.is_false(b)]
            if above:
                self.add("pin", c, z3.Implies(choice, z3.Not(z3.Or(*above))))
