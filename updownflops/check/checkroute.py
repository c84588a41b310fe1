# ----------------------------------------------------------------------------
# checkroute.py
# Checker's checks of the routing kinds
# ----------------------------------------------------------------------------

import klayout.db as db

from .checkread import SUPPLIES, at, box_at, covered, pieces, um


# ----------------------------------------------------------------------------
# terminals, shorts and enclosures
# ----------------------------------------------------------------------------

def contact_roles(check):
    """Each contact as 'tie', 'gate', 'diffusion' or 'floating'."""
    f, e = check.frame, check.extraction
    roles = []
    for contact, touched in zip(e.contacts, e.contact_parts):
        y = contact.bbox().center().y
        layers = {layer for layer, _ in touched}
        if any(low <= y <= high for low, high in (f.substrate_tie, f.well_tie)):
            roles.append("tie")
        elif "poly" in layers:
            roles.append("gate")
        elif "diffusion" in layers:
            roles.append("diffusion")
        else:
            roles.append("floating")
    return roles


def check_terminal(check):
    f, d, e, routing = check.frame, check.drawing, check.extraction, check.routing
    node = routing.node
    seen = set()
    for contact, role in zip(e.contacts, contact_roles(check)):
        box = contact.bbox()
        where = at(box.center())
        if role == "tie":
            continue
        if role == "floating":
            check.add("terminal", f"contact at {where} lies on no diffusion or gate")
            continue
        place = check.node_at(box.center())
        if place is None:
            check.add("terminal", f"{role} contact at {where} is at no column and track")
            continue
        column, track = place
        kind = "p" if covered(d.psd, box) else "n"
        seen.add((role, kind, column, track))
        if role == "gate":
            if not (db.Region(box).sized(f.pad_activ_space) & d.activ).is_empty():
                check.add("terminal", f"gate contact at {where} is closer than "
                                      f"{um(f.pad_activ_space)} um to Activ")
            if place not in routing.pads:
                check.add("terminal", f"gate contact at {where} is on no pad of the record")
                continue
            net = routing.poly.get(place)
            if net is None:
                check.add("terminal", f"pad ({column}, {track}) has no poly node in the record")
                continue
        else:
            diffusion = check.diffusions.get((kind, column))
            if diffusion is None:
                check.add("terminal", f"contact at {where} is on column {column}, which holds "
                                      f"no {kind}MOS diffusion")
                continue
            if len(diffusion.nets) != 1:
                continue
            net = diffusion.nets[0]
        if node.get(place) != net:
            check.add("terminal", f"contact at {where} is on {net}, but the record's node "
                                  f"({column}, {track}) is {node.get(place, 'empty')}")

    # every pad and every diffusion outside a stack is contacted
    gate_nodes = {(column, track) for role, _, column, track in seen if role == "gate"}
    diffusion_nodes = {(kind, column) for role, kind, column, _ in seen if role == "diffusion"}
    for column, track in sorted(routing.pads - gate_nodes):
        check.add("terminal", f"pad ({column}, {track}) of the record has no gate contact")
    for (kind, column), diffusion in sorted(check.diffusions.items()):
        if len(diffusion.nets) != 1 or check.stacked(diffusion):
            continue
        if (kind, column) not in diffusion_nodes:
            check.add("terminal", f"{kind}MOS diffusion {diffusion.nets[0]} of column {column} "
                                  "has no contact")


def check_overlap(check):
    names, _ = check.names()
    for root, found in sorted(names.items()):
        if len(found) > 1:
            joined = ", ".join(f"{net} ({source})" for net, source in sorted(found.items()))
            check.add("overlap", f"one conductor joins {joined}, "
                                 f"{check.extraction.where(root)}")


def enclosed(region, box, x, y):
    return covered(region, box.enlarged(x, y))


def check_endcap(check):
    f, d = check.frame, check.drawing
    for contact, role in zip(check.extraction.contacts, contact_roles(check)):
        box = contact.bbox()
        where = at(box.center())
        if not (enclosed(d.metal, box, f.metal_endcap, f.metal_enclosure) or
                enclosed(d.metal, box, f.metal_enclosure, f.metal_endcap)):
            check.add("endcap", f"Metal1 encloses the contact at {where} by less than "
                                f"{um(f.metal_endcap)} um on both axes")
        if role == "gate" and not enclosed(d.poly, box, f.poly_enclosure, f.poly_enclosure):
            check.add("endcap", f"GatPoly encloses the contact at {where} by less than "
                                f"{um(f.poly_enclosure)} um")
        if role in ("diffusion", "tie") and not enclosed(d.activ, box, f.activ_enclosure,
                                                          f.activ_enclosure):
            check.add("endcap", f"Activ encloses the contact at {where} by less than "
                                f"{um(f.activ_enclosure)} um")


# ----------------------------------------------------------------------------
# routes
# ----------------------------------------------------------------------------

def check_connect(check):
    e = check.extraction
    names, roots, loose = check.terminal_names()
    for net, source in loose:
        check.add("connect", f"{source} of {net} lies on no conductor")
    for key, net, source in check.record_anchors():
        if key is None:
            check.add("connect", f"{source} of {net} lies on no conductor")
            continue
        found = names.get(e.find(key), {})
        if net not in found:
            check.add("connect", f"{source} of {net} lies on a conductor of "
                                 f"{', '.join(sorted(found)) or 'no terminal'}")
    for net, found in sorted(roots.items()):
        if len(found) > 1:
            parts = ", ".join(f"{source} on {e.where(root)}"
                              for root, source in sorted(found.items()))
            check.add("connect", f"terminals of {net} lie on {len(found)} conductors ({parts})")


def check_margin(check):
    routing = check.routing
    if routing.margin is None:
        return
    spans = check.terminal_columns()
    items = {}
    for table, name in ((routing.node, "node"), (routing.poly, "poly node"),
                        (routing.metal2, "Metal2 node")):
        for (column, track), net in table.items():
            items.setdefault(net, []).append((column, f"{name} ({column}, {track})"))
    for (column, track), net in routing.jumpers.items():
        for end in (column, column + 2):
            items.setdefault(net, []).append((end, f"jumper ({column}, {track})"))
    for net, found in sorted(items.items()):
        if net in SUPPLIES:
            continue
        if net not in spans:
            check.add("margin", f"net {net} has routes but no terminal column")
            continue
        low, high = min(spans[net]), max(spans[net])
        first, last = low - routing.margin, high + routing.margin
        for column, source in sorted(found):
            if not first <= column <= last:
                check.add("margin", f"{source} of {net} is on column {column}, outside its "
                                    f"terminals {low} to {high} widened by {routing.margin}")


# ----------------------------------------------------------------------------
# gate poly
# ----------------------------------------------------------------------------

def check_poly(check):
    f, d, e, routing = check.frame, check.drawing, check.extraction, check.routing
    x, y, half = check.x, check.y, check.frame.poly_width // 2
    explained = db.Region()

    # record nodes and the stems between same-net neighbours
    for (column, track), net in sorted(routing.poly.items()):
        where = f"poly node ({column}, {track}) of {net}"
        if track not in routing.levels.get(column, []):
            check.add("poly", f"{where} is on no level of column {column}")
        box = box_at(x[column], y[track], f.poly_width, f.poly_width)
        explained.insert(box)
        if not covered(d.poly, box):
            check.add("poly", f"{where} is not drawn {um(f.poly_width)} um square")
        elif not check.on_net(e.containing("poly", box.center()), net):
            check.add("poly", f"{where} is not on the conductor of {net}")
        if routing.poly.get((column, track + 1)) == net:
            stem = db.Box(x[column] - half, y[track], x[column] + half, y[track + 1])
            explained.insert(stem)
            if not covered(d.poly, stem):
                check.add("poly", f"stem of {net} from ({column}, {track}) to "
                                  f"({column}, {track + 1}) is not drawn")

    # gates reach the lowest and highest level, where the record holds their nets
    for column, devices in sorted(check.gate_devices().items()):
        levels = routing.levels.get(column)
        if not levels:
            check.add("poly", f"gate column {column} has no poly levels in the record")
        for kind, device in sorted(devices.items()):
            channel = check.device_channel(device)
            if levels:
                track = levels[0] if kind == "n" else levels[-1]
                held = routing.poly.get((column, track))
                if held != device.gate:
                    check.add("poly", f"gate {device.gate} of {device.name} meets column "
                                      f"{column} at level {track}, where the record holds "
                                      f"{held or 'no poly node'}")
            if channel is None:
                continue
            box = channel.box
            if not covered(d.poly, box.enlarged(0, f.poly_endcap)):
                check.add("poly", f"gate of {device.name} at {at(box.center())} ends less "
                                  f"than {um(f.poly_endcap)} um past its Activ")
            left, right = x[column] - device.length // 2, x[column] + device.length // 2
            if not levels:
                explained.insert(box.enlarged(0, f.poly_endcap))
            elif kind == "n":
                explained.insert(db.Box(left, box.bottom - f.poly_endcap, right, y[track] + half))
            else:
                explained.insert(db.Box(left, y[track] - half, right, box.top + f.poly_endcap))

            # a long gate and its own net's pad on the next level leave a
            # notch narrower than Gat.b, which the drawing fills between them
            if levels and len(levels) > 1 and device.length > f.poly_width:
                beside = levels[1] if kind == "n" else levels[-2]
                if (column, beside) in routing.pads and \
                        routing.poly.get((column, beside)) == device.gate:
                    edge = y[track] + (half if kind == "n" else -half)
                    face = y[beside] + (-f.pad // 2 if kind == "n" else f.pad // 2)
                    if 0 < abs(face - edge) < f.poly_space:
                        across = min(device.length, f.pad) // 2
                        explained.insert(db.Box(x[column] - across, min(edge, face),
                                                x[column] + across, max(edge, face)))

    # poly that the record does not explain; a jumper of the pad's own net on
    # the next level leaves a notch that the drawing fills on the jumper's side
    for column, track in routing.pads:
        explained.insert(box_at(x[column], y[track], f.pad, f.pad))
        net = routing.poly.get((column, track))
        for other in (track - 1, track + 1):
            for start, side in ((column, 1), (column - 2, -1)):
                if net is None or routing.jumpers.get((start, other)) != net:
                    continue
                edge = y[other] + (half if other > track else -half)
                left, right = sorted((x[column], x[column] + side * (f.pad // 2)))
                explained.insert(db.Box(left, min(y[track], edge), right, max(y[track], edge)))
    for column, track in routing.jumpers:
        explained.insert(db.Box(x[column], y[track] - half, x[column + 2], y[track] + half))
    for polygon in pieces(d.poly - explained):
        check.add("poly", f"GatPoly at {at(polygon.bbox().center())} is no node, stem, jumper, "
                          "pad or gate of the record")

    # rules on the drawing
    for pair in d.poly.width_check(f.poly_width).each():
        check.add("poly", f"GatPoly width {um(pair.distance())} um < {um(f.poly_width)} um "
                          f"at {at(pair.bbox().center())}")
    for pair in d.poly.space_check(f.poly_space, False, db.Metrics.Euclidian).each():
        check.add("poly", f"GatPoly space {um(pair.distance())} um < {um(f.poly_space)} um "
                          f"at {at(pair.bbox().center())}")


def check_pad_beside(check):
    """Gat.b from each poly contact's pad to poly that is not its own."""
    f, d, routing, x, y = check.frame, check.drawing, check.routing, check.x, check.y
    for column, track in sorted(routing.pads):
        pad = db.Region(box_at(x[column], y[track], f.pad, f.pad))
        others = d.poly.not_interacting(pad)
        for pair in pad.separation_check(others, f.poly_space, False,
                                         db.Metrics.Euclidian).each():
            check.add("pad_beside", f"pad ({column}, {track}) is {um(pair.distance())} um from "
                                    f"other poly at {at(pair.bbox().center())}, less than "
                                    f"{um(f.poly_space)} um")


def check_jumper(check):
    f, d, e, routing = check.frame, check.drawing, check.extraction, check.routing
    x, y, half = check.x, check.y, check.frame.poly_width // 2
    jumpers = db.Region()
    for (column, track), net in sorted(routing.jumpers.items()):
        where = f"jumper ({column}, {track}) of {net}"
        for end in (column, column + 2):
            held = routing.poly.get((end, track))
            if end % 2 == 0 or track not in routing.levels.get(end, []):
                check.add("jumper", f"{where} ends on column {end}, which has no level {track}")
            elif held != net:
                check.add("jumper", f"{where} ends on the poly node ({end}, {track}) of "
                                    f"{held or 'no net'}")
        box = db.Box(x[column], y[track] - half, x[column + 2], y[track] + half)
        jumpers.insert(box)
        if not covered(d.poly, box):
            check.add("jumper", f"{where} is not drawn {um(f.poly_width)} um wide from "
                                f"column {column} to {column + 2}")
        elif not check.on_net(e.containing("poly", db.Point(x[column + 1], y[track])), net):
            check.add("jumper", f"{where} is not on the conductor of {net}")

    # poly across a diffusion column is a jumper of the record
    for column in range(0, len(x), 2):
        strip = db.Region(db.Box(x[column] - 1, -f.height, x[column] + 1, 2 * f.height))
        for polygon in pieces((d.poly & strip) - jumpers):
            check.add("jumper", f"GatPoly crosses diffusion column {column} at "
                                f"{at(polygon.bbox().center())}, where the record has no jumper")


def check_cut(check):
    f, e, routing = check.frame, check.extraction, check.routing
    names, _, _ = check.terminal_names()
    for column, devices in sorted(check.gate_devices().items()):
        if set(devices) != {"n", "p"}:
            continue
        n, p = devices["n"], devices["p"]
        keys = []
        for device in (n, p):
            channel = check.device_channel(device)
            keys.append(channel.gate if channel is not None else None)
        if None in keys:
            check.add("cut", f"gate column {column} has no single gate poly for "
                             f"{n.name} and {p.name}")
            continue
        n_key, p_key = keys
        levels = routing.levels.get(column, [])

        # a column whose gates share a net is split only where the record splits it
        if n.gate == p.gate:
            joined = bool(levels) and all(routing.poly.get((column, t)) == n.gate for t in levels)
            if n_key != p_key and joined:
                check.add("cut", f"gate poly of column {column} ({n.gate}) is split, but the "
                                 "record joins it")
            if n_key == p_key and not joined:
                check.add("cut", f"gate poly of column {column} ({n.gate}) is one piece, but "
                                 "the record splits it")
            continue

        # two gate nets: two conductors, each of its own net, Gat.b apart
        if n_key == p_key or e.find(n_key) == e.find(p_key):
            check.add("cut", f"gate column {column} joins {n.gate} of {n.name} and {p.gate} of "
                             f"{p.name} in one conductor")
            continue
        for key, device, other in ((n_key, n, p), (p_key, p, n)):
            if other.gate in names.get(e.find(key), {}):
                check.add("cut", f"gate poly of {device.name} on column {column} is on the "
                                 f"conductor of {other.gate}")
        lower = db.Region(e.parts["poly"][n_key[1]])
        upper = db.Region(e.parts["poly"][p_key[1]])
        for pair in lower.separation_check(upper, f.poly_space, False,
                                           db.Metrics.Euclidian).each():
            check.add("cut", f"cut of gate column {column} is {um(pair.distance())} um < "
                             f"{um(f.poly_space)} um at {at(pair.bbox().center())}")


# ----------------------------------------------------------------------------
# Metal1 spacing, area and pins
# ----------------------------------------------------------------------------

def facing(pair):
    """Spacing kind of an edge pair, from the overlap of its projections."""
    a, b = pair.first, pair.second
    if a.dx() == 0 and b.dx() == 0:
        low, high = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
        if high > low:
            return "spacing_h"
    if a.dy() == 0 and b.dy() == 0:
        low, high = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
        if high > low:
            return "spacing_v"
    return "spacing_d"


def check_spacing(check):
    f, metal = check.frame, check.drawing.metal
    for pair in metal.isolated_check(f.metal_space).each():
        check.add(facing(pair), f"Metal1 space {um(pair.distance())} um < {um(f.metal_space)} um "
                                f"at {at(pair.bbox().center())}")


def check_notch(check):
    f, metal = check.frame, check.drawing.metal
    for pair in metal.notch_check(f.metal_space).each():
        check.add("notch", f"Metal1 notch {um(pair.distance())} um < {um(f.metal_space)} um "
                           f"at {at(pair.bbox().center())}")


def check_min_area(check):
    f, metal = check.frame, check.drawing.metal
    for polygon in pieces(metal):
        if polygon.area() < f.metal_area:
            check.add("min_area", f"Metal1 at {at(polygon.bbox().center())} has "
                                  f"{polygon.area() / 1e6:.4f} um2 < {f.metal_area / 1e6:.4f} um2")
    for pair in metal.width_check(f.narrow).each():
        check.add("min_area", f"Metal1 width {um(pair.distance())} um < {um(f.narrow)} um "
                              f"at {at(pair.bbox().center())}")


def fits(region, width, height, rows=None):
    """A width x height box fits inside the region, in either orientation,
    centred on one of the given y positions where rows are given."""
    for w, h in ((width, height), (height, width)):
        # one nm short of the half leaves the exact fits as a 2 nm band of centres
        centres = region.sized(-(w // 2 - 1), -(h // 2 - 1), 2)
        if rows is None:
            if not centres.is_empty():
                return True
            continue
        span = centres.bbox()
        for row in rows:
            if not (centres & db.Region(db.Box(span.left, row - 1, span.right, row + 1))).is_empty():
                return True
    return False


def check_pin(check):
    f, d, e, routing = check.frame, check.drawing, check.extraction, check.routing
    names, _ = check.names()
    ports = check.schematic.ports
    pinned = {(column, track + k) for column, track in routing.pins.values() for k in (0, 1)}
    for place, shape in sorted(routing.shape.items()):
        if shape == "pin" and place not in pinned:
            check.add("pin", f"node {place} has the pin shape but is no node of a pin")
    for label in sorted(d.labels):
        if label not in ports:
            check.add("pin", f"label {label} names no port")
    for port in ports:
        if port not in d.labels:
            check.add("pin", f"port {port} has no label")
            continue
        for point in d.labels[port]:
            if port in SUPPLIES:
                low, high = f.vss if port == "VSS" else f.vdd
                if not (low <= point.y <= high and 0 <= point.x <= check.width):
                    check.add("pin", f"label {port} at {at(point)} is off its rail")
            pin = next((p for p in pieces(d.pin) if p.inside(point)), None)
            if pin is None:
                check.add("pin", f"label {port} at {at(point)} lies on no Metal1.pin shape")
                continue
            shape = db.Region(pin)
            if not (shape - d.metal).is_empty():
                check.add("pin", f"pin {port} at {at(point)} is not all on Metal1")
            key = e.containing("metal", point)
            nets = set(names.get(e.find(key), {})) if key else set()
            if nets != {port}:
                check.add("pin", f"pin {port} at {at(point)} lies on the Metal1 of "
                                 f"{', '.join(sorted(nets)) or 'no net'}")
            if not fits(shape & d.metal, *f.landing):
                check.add("pin", f"pin {port} at {at(point)} holds no {um(f.landing[0])} x "
                                 f"{um(f.landing[1])} um Via1 landing")
            if port in SUPPLIES:
                continue
            if port not in check.routing.pins:
                check.add("pin", f"port {port} has no pin in the routing record")
                continue
            column, track = check.routing.pins[port]
            for k in (track, track + 1):
                if not pin.inside(db.Point(check.x[column], check.y[k])):
                    check.add("pin", f"pin {port} does not cover the record's node "
                                     f"({column}, {k})")

            # inputs on the kit's pin band, every pin on a platform Metal1 track
            band = pin.bbox()
            low, high = f.pin_band
            if check.schematic.directions.get(port) == "INPUT" and \
                    not (band.bottom <= high and band.top >= low):
                check.add("pin", f"input pin {port} at {at(point)} spans {um(band.bottom)} to "
                                 f"{um(band.top)} um, off the pin band {um(low)} to {um(high)} um")
            if not fits(shape & d.metal, *f.landing, f.platform_tracks()):
                check.add("pin", f"pin {port} at {at(point)} holds no Via1 landing on a "
                                 "platform Metal1 track")

            # a via from above must reach the pin past any Metal2
            column_band = db.Region(db.Box(band.left, 0, band.right, f.height))
            if not (d.metal2 & column_band).is_empty():
                check.add("pin", f"pin {port} at {at(point)} lies under Metal2")


def metal2_runs(routing):
    """(net, track, first column, last column) of each run of joined Metal2 nodes."""
    runs = []
    for (column, track), net in sorted(routing.metal2.items()):
        if routing.metal2.get((column - 1, track)) == net:
            continue
        last = column
        while routing.metal2.get((last + 1, track)) == net:
            last += 1
        runs.append((net, track, column, last))
    return runs


def check_metal2(check):
    f, d, routing = check.frame, check.drawing, check.routing
    x, y = check.x, check.y
    vias = db.Region()
    for (column, track), shape in sorted(routing.shape.items()):
        if shape == "via":
            vias.insert(box_at(x[column], y[track], f.via, f.via))
            net, above = routing.node[column, track], routing.metal2.get((column, track))
            if above != net:
                check.add("metal2", f"via node ({column}, {track}) of {net} has "
                                    f"{'the Metal2 node of ' + above if above else 'no Metal2 node'}"
                                    " above it")
    for polygon in pieces(vias ^ d.via):
        check.add("metal2", f"Via1 differs from the record's via nodes at "
                            f"{at(polygon.bbox().center())}")

    # Metal2 exactly as the record's runs
    reach = f.via // 2 + f.metal2_endcap
    runs = db.Region()
    for net, track, first, last in metal2_runs(routing):
        runs.insert(db.Box(x[first] - reach, y[track] - f.metal2_width // 2,
                           x[last] + reach, y[track] + f.metal2_width // 2))
    for polygon in pieces(runs ^ d.metal2):
        check.add("metal2", f"Metal2 differs from the record's Metal2 nodes at "
                            f"{at(polygon.bbox().center())}")

    # rules on the drawing
    for pair in d.metal2.width_check(f.metal2_width).each():
        check.add("metal2", f"Metal2 width {um(pair.distance())} um < {um(f.metal2_width)} um "
                            f"at {at(pair.bbox().center())}")
    for pair in d.metal2.space_check(f.metal2_space).each():
        check.add("metal2", f"Metal2 space {um(pair.distance())} um < {um(f.metal2_space)} um "
                            f"at {at(pair.bbox().center())}")
    for polygon in pieces(d.metal2):
        if polygon.area() < f.metal2_area:
            check.add("metal2", f"Metal2 at {at(polygon.bbox().center())} has "
                                f"{polygon.area() / 1e6:.4f} um2 < {f.metal2_area / 1e6:.4f} um2")
    for polygon in pieces(d.via):
        box = polygon.bbox()
        if not (enclosed(d.metal, box, f.via_enclosure, f.via_endcap) or
                enclosed(d.metal, box, f.via_endcap, f.via_enclosure)):
            check.add("metal2", f"Metal1 encloses the Via1 at {at(box.center())} too little")
        if not (enclosed(d.metal2, box, f.metal2_enclosure, f.metal2_endcap) or
                enclosed(d.metal2, box, f.metal2_endcap, f.metal2_enclosure)):
            check.add("metal2", f"Metal2 encloses the Via1 at {at(box.center())} too little")
