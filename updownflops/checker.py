# ----------------------------------------------------------------------------
# checker.py
# Independent re-check of drawn cells
# ----------------------------------------------------------------------------
# The readers of checkread.py are its own, so that a fault in a shared
# parser or grid derivation cannot hide from it.

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .checkread import (KINDS, SUPPLIES, Drawing, Extraction, Finding, Frame, at, box_at,
                        covered, pieces, read_placement, read_routing, read_schematic, um)
from .errors import GeneratorError
from .kit import Kit


# ----------------------------------------------------------------------------
# one cell under check
# ----------------------------------------------------------------------------

@dataclass
class Diffusion:
    kind: str
    column: int
    nets: list            # every net the placement puts here, one when sound
    users: list


class Check:
    def __init__(self, kit, cell, gds, placement, routing, schematic):
        self.cell = cell
        self.kit = kit
        self.frame = Frame(kit)
        self.placement = read_placement(cell, placement)
        self.routing = read_routing(cell, routing)
        self.schematic = read_schematic(cell, schematic)
        self.drawing = Drawing(kit, cell, gds, bool(self.routing.metal2))
        self.width = self.routing.sites * self.frame.site
        self.x = self.routing.column_x
        self.y = self.routing.track_y
        self.extraction = Extraction(self.drawing)
        self.diffusions = self.placed_diffusions()
        self.findings = []
        self._names = None
        self._terminal_names = None

    def add(self, kind, message):
        finding = Finding(kind, message)
        if finding not in self.findings:
            self.findings.append(finding)

    def run(self):
        for kinds, method in CHECKS:
            try:
                method(self)
            except Exception as error:
                for kind in kinds:
                    self.add(kind, f"could not be evaluated ({type(error).__name__}: {error})")
        return self.findings

    # records
    def placed_diffusions(self):
        result = {}
        for device in self.placement.devices:
            for column, net in zip((2 * device.slot, 2 * device.slot + 2), device.sides()):
                diffusion = result.setdefault((device.kind, column),
                                              Diffusion(device.kind, column, [], []))
                if net not in diffusion.nets:
                    diffusion.nets.append(net)
                diffusion.users.append(device)
        return result

    def gate_devices(self):
        """Gate column -> {kind: device}, the first device of each row there."""
        result = {}
        for device in self.placement.devices:
            result.setdefault(device.column, {}).setdefault(device.kind, device)
        return result

    def stacked(self, diffusion):
        """A diffusion that is right without a contact: two devices of one row
        share it, and its net appears nowhere else in the records."""
        if len(diffusion.nets) != 1 or len(diffusion.users) != 2:
            return False
        net = diffusion.nets[0]
        if net in SUPPLIES or net in self.schematic.ports or net in self.routing.nets:
            return False
        devices = self.placement.devices
        if any(device.gate == net for device in devices):
            return False
        ends = sum(side == net for device in devices for side in device.sides())
        return ends == 2

    def terminal_columns(self):
        """Net -> the columns of its contacted diffusions and of its gates."""
        result = {}
        for diffusion in self.diffusions.values():
            if len(diffusion.nets) == 1 and not self.stacked(diffusion):
                result.setdefault(diffusion.nets[0], set()).add(diffusion.column)
        for device in self.placement.devices:
            result.setdefault(device.gate, set()).add(device.column)
        return result

    def node_at(self, point):
        for column, x in enumerate(self.x):
            for track, y in enumerate(self.y):
                if point == db.Point(x, y):
                    return column, track
        return None

    # drawing against records
    def device_channels(self, device):
        x = self.x[device.column]
        return [i for i, c in enumerate(self.extraction.channels)
                if c.kind == device.kind and c.box.left < x < c.box.right]

    def device_channel(self, device):
        found = self.device_channels(device)
        return self.extraction.channels[found[0]] if len(found) == 1 else None

    def record_anchors(self):
        """(conductor, net, source) of every node, poly node, jumper and
        Metal2 node of the routing record."""
        e, routing, x, y = self.extraction, self.routing, self.x, self.y
        result = []
        for (column, track), net in sorted(routing.node.items()):
            result.append((e.containing("metal", db.Point(x[column], y[track])), net,
                           f"node ({column}, {track})"))
        for (column, track), net in sorted(routing.poly.items()):
            result.append((e.containing("poly", db.Point(x[column], y[track])), net,
                           f"poly node ({column}, {track})"))
        for (column, track), net in sorted(routing.jumpers.items()):
            result.append((e.containing("poly", db.Point(x[column + 1], y[track])), net,
                           f"jumper ({column}, {track})"))
        for (column, track), net in sorted(routing.metal2.items()):
            result.append((e.containing("metal2", db.Point(x[column], y[track])), net,
                           f"Metal2 node ({column}, {track})"))
        return result

    def terminal_anchors(self):
        """(conductor, net, source) of the rails, gates, diffusions and labels."""
        e, f = self.extraction, self.frame
        result = []
        for net, (low, high) in (("VSS", f.vss), ("VDD", f.vdd)):
            result.append((e.containing("metal", db.Point(self.width // 2, (low + high) // 2)),
                           net, f"{net} rail"))
        for device in self.placement.devices:
            channel = self.device_channel(device)
            if channel is None:
                continue
            if channel.gate is not None:
                result.append((channel.gate, device.gate, f"gate of {device.name}"))
            if len(channel.sides) == 2:
                for key, net in zip(channel.sides, device.sides()):
                    result.append((key, net, f"diffusion of {device.name}"))
        for label, points in sorted(self.drawing.labels.items()):
            for point in points:
                result.append((e.containing("metal", point), label, f"label at {at(point)}"))
        return result

    def named(self, anchors):
        """Conductor root -> {net: source}, net -> {root: source}, and the
        anchors that lie on no conductor."""
        e = self.extraction
        names, roots, loose = {}, {}, []
        for key, net, source in anchors:
            if key is None:
                loose.append((net, source))
                continue
            root = e.find(key)
            names.setdefault(root, {}).setdefault(net, source)
            roots.setdefault(net, {}).setdefault(root, source)
        return names, roots, loose

    def names(self):
        """Conductor root -> {net: source} from the records and the labels,
        with the record anchors that lie on no conductor."""
        if self._names is None:
            names, _, loose = self.named(self.record_anchors() + self.terminal_anchors())
            self._names = (names, loose)
        return self._names

    def terminal_names(self):
        """As named(), from the terminals alone."""
        if self._terminal_names is None:
            self._terminal_names = self.named(self.terminal_anchors())
        return self._terminal_names

    def on_net(self, key, net):
        """The conductor holds a terminal of the net."""
        names, _, _ = self.terminal_names()
        return key is not None and net in names.get(self.extraction.find(key), {})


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


# ----------------------------------------------------------------------------
# cell width, grid and demand
# ----------------------------------------------------------------------------

def rail_bands(check):
    f = check.frame
    return db.Region([db.Box(0, f.vss[0], check.width, f.vss[1]),
                      db.Box(0, f.vdd[0], check.width, f.vdd[1])])


def tie_bands(check):
    f = check.frame
    return db.Region([db.Box(0, f.substrate_tie[0], check.width, f.substrate_tie[1]),
                      db.Box(0, f.well_tie[0], check.width, f.well_tie[1])])


def check_width(check):
    f, d = check.frame, check.drawing
    frame = d.boundary.bbox()
    if frame.width() % f.site:
        check.add("width", f"cell width {um(frame.width())} um is not whole "
                           f"{um(f.site)} um sites")
    if frame != db.Box(0, 0, check.width, f.height):
        check.add("width", f"boundary {frame} is not the frame of {check.routing.sites} sites, "
                           f"{um(check.width)} by {um(f.height)} um")
    for name, region, side in (("Activ", d.activ - tie_bands(check), f.activ_side),
                               ("GatPoly", d.poly, f.poly_side),
                               ("Metal1", d.metal - rail_bands(check), f.metal_side)):
        for polygon in pieces(region):
            box = polygon.bbox()
            if box.left < side or box.right > check.width - side:
                check.add("width", f"{name} at {at(box.center())} is closer than {um(side)} um "
                                   "to a cell side")


def increasing(values):
    return all(a < b for a, b in zip(values, values[1:]))


def check_grid(check):
    f, d, e = check.frame, check.drawing, check.extraction
    p, routing, x, y = check.placement, check.routing, check.x, check.y

    # the record's grid
    columns = 2 * p.slots + 1
    if routing.columns != columns:
        check.add("grid", f"routing grid has {routing.columns} columns, the placement's "
                          f"{p.slots} slots take {columns}")
    if routing.tracks != p.tracks:
        check.add("grid", f"routing grid has {routing.tracks} tracks, the placement plans "
                          f"{p.tracks}")
    if len(x) != routing.columns or len(y) != routing.tracks:
        check.add("grid", f"{len(x)} column and {len(y)} track positions for a grid of "
                          f"{routing.columns} by {routing.tracks}")
    for name, values in (("column", x), ("track", y)):
        off = [v for v in values if v % f.step]
        if off:
            check.add("grid", f"{name} position {um(off[0])} um is off the {um(f.step)} um grid")
    if not increasing(x) or x[0] <= 0 or x[-1] >= check.width:
        check.add("grid", "column positions do not increase inside the cell")
    if not increasing(y) or y[0] <= f.vss[1] or y[-1] >= f.vdd[0]:
        check.add("grid", "track positions do not increase between the rails")
    pitch = f.narrow + f.metal_space
    for k, (low, high) in enumerate(zip(y, y[1:])):
        if high - low < pitch:
            check.add("grid", f"tracks {k} and {k + 1} are {um(high - low)} um apart, "
                              f"less than {um(pitch)} um")

    # Metal1 corners on the node outlines
    halves = {w // 2 for size in f.shapes.values() for w in size}
    xs = {0, check.width} | {c + s * h for c in x for h in halves for s in (-1, 1)}
    ys = set(f.vss) | set(f.vdd) | {t + s * h for t in y for h in halves for s in (-1, 1)}
    for polygon in pieces(d.metal):
        off = [q for q in polygon.each_point_hull() if q.x not in xs or q.y not in ys]
        if off:
            check.add("grid", f"Metal1 corner {at(off[0])} is off the node grid "
                              f"({len(off)} corners)")
    for (column, track), net in sorted(routing.node.items()):
        w, h = f.shapes[routing.shape[column, track]]
        if not covered(d.metal, box_at(x[column], y[track], w, h)):
            check.add("grid", f"{routing.shape[column, track]} node ({column}, {track}) of {net} "
                              "is not drawn")
    nodes = [db.Point(x[c], y[t]) for c, t in routing.node]
    rail_points = [db.Point(check.width // 2, (low + high) // 2) for low, high in (f.vss, f.vdd)]
    for polygon in pieces(d.metal):
        if not any(polygon.inside(q) for q in nodes + rail_points):
            check.add("grid", f"Metal1 at {at(polygon.bbox().center())} holds no node of the record")

    # contacts, gates and gate poly
    ties = f.tie_contacts(check.width)
    for contact, role in zip(e.contacts, contact_roles(check)):
        box = contact.bbox()
        if box.width() != f.contact or box.height() != f.contact or not contact.is_box():
            check.add("grid", f"contact at {at(box.center())} is not {um(f.contact)} um square")
        middle = box.center()
        if role == "tie":
            band = f.substrate_tie if middle.y < f.height // 2 else f.well_tie
            if middle.x not in ties or middle.y != (band[0] + band[1]) // 2:
                check.add("grid", f"tie contact at {at(middle)} is off the tie pitch")
        elif check.node_at(middle) is None:
            check.add("grid", f"contact at {at(middle)} is off the column and track grid")
    for name, places in (("level", routing.levels), ("pad", routing.pads),
                         ("poly node", routing.poly), ("jumper", routing.jumpers)):
        for column in sorted({place if name == "level" else place[0] for place in places}):
            if column % 2 == 0:
                check.add("grid", f"{name} of the record on column {column} is on no gate "
                                  "column")
    gate_x = {x[c] for c in range(1, len(x), 2)}
    for channel in e.channels:
        middle = channel.box.center()
        if 2 * middle.x != channel.box.left + channel.box.right or middle.x not in gate_x:
            check.add("grid", f"gate at {at(middle)} is off the gate columns")
    poly_halves = {device.length // 2 for device in p.devices} | {f.pad // 2, f.poly_width // 2}
    poly_xs = {x[c] + s * h for c in range(1, len(x), 2) for h in poly_halves for s in (-1, 1)}
    for polygon in pieces(d.poly):
        off = [q for q in polygon.each_point_hull() if q.x not in poly_xs]
        if off:
            check.add("grid", f"GatPoly corner {at(off[0])} is off the gate columns")


def check_demand(check):
    # a net may pass a gate column in poly and a diffusion column on a jumper,
    # so the poly drawn at its levels or tracks counts
    f, p, d = check.frame, check.placement, check.drawing
    for column, need in enumerate(p.demand):
        used = sum(covered(d.metal, box_at(check.x[column], y, f.narrow, f.narrow)) for y in check.y)
        tracks = check.routing.levels.get(column, []) if column % 2 else range(len(check.y))
        used += sum(covered(d.poly, box_at(check.x[column], check.y[track], f.poly_width,
                                           f.poly_width))
                    for track in tracks)
        if used < need:
            check.add("demand", f"column {column} uses {used} tracks and poly levels, fewer "
                                f"than the {need} the placement demands")


# ----------------------------------------------------------------------------
# devices and diffusions
# ----------------------------------------------------------------------------

def check_shared_diffusion(check):
    f, d, e, p = check.frame, check.drawing, check.extraction, check.placement
    activ = pieces(d.activ)

    # the placement itself
    slots = {}
    for device in p.devices:
        slots.setdefault((device.kind, device.slot), []).append(device.name)
    for (kind, slot), names in sorted(slots.items()):
        if len(names) > 1:
            check.add("shared_diffusion", f"{kind}MOS slot {slot} holds {', '.join(names)}")
    for (kind, column), diffusion in sorted(check.diffusions.items()):
        if len(diffusion.nets) > 1:
            check.add("shared_diffusion", f"{kind}MOS diffusion of column {column} is placed "
                                          f"as {len(diffusion.nets)} nets: "
                                          f"{', '.join(diffusion.nets)}")

    # each device on its own gate, drawn at its size
    where = {}
    matched = set()
    for device in p.devices:
        found = check.device_channels(device)
        if len(found) != 1:
            check.add("shared_diffusion", f"{device.name} ({device.kind}MOS, slot {device.slot}) "
                                          f"has {len(found)} gates at x "
                                          f"{um(check.x[device.column])} um")
            continue
        channel = e.channels[found[0]]
        matched.add(found[0])
        if channel.box.width() != device.length or channel.box.height() != device.width:
            check.add("shared_diffusion", f"{device.name} is drawn W {um(channel.box.height())} "
                                          f"L {um(channel.box.width())} um, placed W "
                                          f"{um(device.width)} L {um(device.length)} um")
        where[device.kind, device.slot] = next(
            (i for i, a in enumerate(activ) if a.inside(channel.box.center())), None)
    for i, channel in enumerate(e.channels):
        if i not in matched:
            check.add("shared_diffusion", f"gate at {at(channel.box.center())} ({channel.kind}) "
                                          "belongs to no placed device")

    # neighbours share Activ, an empty slot breaks it
    for (kind, slot), index in sorted(where.items()):
        if (kind, slot + 1) in where:
            if where[kind, slot + 1] != index:
                check.add("shared_diffusion", f"{kind}MOS slots {slot} and {slot + 1} are not "
                                              "on one Activ")
        elif (kind, slot + 2) in where and where[kind, slot + 2] == index:
            check.add("shared_diffusion", f"{kind}MOS slot {slot + 1} is empty but its "
                                          "Activ is not broken")
    for pair in d.activ.space_check(f.activ_space).each():
        check.add("shared_diffusion", f"Activ space {um(pair.distance())} um < "
                                      f"{um(f.activ_space)} um at {at(pair.bbox().center())}")

    # contacted pitch
    contacts = db.Region()
    for contact, role in zip(e.contacts, contact_roles(check)):
        if role == "diffusion":
            contacts.insert(contact)
    for pair in contacts.separation_check(d.poly, f.contact_gate_space).each():
        check.add("shared_diffusion", f"contact to gate {um(pair.distance())} um < "
                                      f"{um(f.contact_gate_space)} um at {at(pair.bbox().center())}")


def check_gate_space(check):
    f, d = check.frame, check.drawing
    pairs = d.poly.separation_check(d.activ, f.poly_activ_space, False, db.Metrics.Euclidian)
    for pair in pairs.each():
        check.add("gate_space", f"GatPoly to Activ {um(pair.distance())} um < "
                                f"{um(f.poly_activ_space)} um at {at(pair.bbox().center())}")


# ----------------------------------------------------------------------------
# connectivity
# ----------------------------------------------------------------------------

def check_connectivity(check):
    e = check.extraction
    names, loose = check.names()
    for net, source in loose:
        check.add("connectivity", f"{source} of {net} lies on no conductor")

    # one conductor a net
    roots = {}
    for root, found in names.items():
        for net in found:
            roots.setdefault(net, []).append(root)
    for net, found in sorted(roots.items()):
        if len(found) > 1:
            check.add("connectivity", f"net {net} is drawn in {len(found)} pieces ("
                                      f"{', '.join(e.where(r) for r in sorted(found))})")

    # every conductor ends on a transistor or a port
    reached = set()
    for channel in e.channels:
        for key in [channel.gate] + channel.sides:
            if key is not None:
                reached.add(e.find(key))
    ports = set(check.schematic.ports)
    for label, points in check.drawing.labels.items():
        for point in points:
            key = e.containing("metal", point)
            if key is not None and label in ports:
                reached.add(e.find(key))
    for root in sorted({e.find(key) for key in e.parent} - reached):
        check.add("connectivity", f"{e.where(root)} reaches no transistor or port")


# ----------------------------------------------------------------------------
# rails, wells and ties
# ----------------------------------------------------------------------------

def check_rails(check):
    f, d, routing = check.frame, check.drawing, check.routing
    width = check.width
    outside = db.Region(db.Box(-width, f.vss[0] - f.height, 2 * width, f.vdd[1] + f.height)) - \
        db.Region(db.Box(0, f.vss[0], width, f.vdd[1]))
    if not (d.metal & outside).is_empty():
        check.add("rails", f"Metal1 at {at((d.metal & outside).bbox().center())} lies outside "
                           "the cell and its rails")
    half = f.narrow // 2
    for net, (low, high), track, edge in (("VSS", f.vss, 0, f.vss[1]),
                                          ("VDD", f.vdd, len(check.y) - 1, f.vdd[0] - f.step)):
        if not covered(d.metal, db.Box(0, low, width, high)):
            check.add("rails", f"{net} rail does not fill {um(low)} to {um(high)} um across the cell")
        straps = db.Region()
        for column, x in enumerate(check.x):
            if routing.node.get((column, track)) != net:
                continue
            w = f.shapes[routing.shape[column, track]][0]
            straps.insert(db.Box(x - w // 2, edge, x + w // 2, edge + f.step))
            if routing.node.get((column + 1, track)) == net:
                straps.insert(db.Box(x - half, edge, check.x[column + 1] + half, edge + f.step))
        beside = (d.metal & db.Region(db.Box(0, edge, width, edge + f.step))) - straps
        if not beside.is_empty():
            check.add("rails", f"{net} rail reaches beyond {um(high if net == 'VSS' else low)} um "
                               f"at {at(beside.bbox().center())}")


def xor_findings(check, kind, name, drawn, wanted):
    for polygon in pieces(drawn ^ wanted):
        check.add(kind, f"{name} differs from the template at {at(polygon.bbox().center())}")


def check_wells(check):
    f, d, width = check.frame, check.drawing, check.width
    nwell = db.Region(db.Box(-f.nwell_overhang, f.nwell[0], width + f.nwell_overhang, f.nwell[1]))
    psd = db.Region([db.Box(-f.psd_overhang, f.psd_tie[0], width + f.psd_overhang, f.psd_tie[1]),
                     db.Box(-f.psd_overhang, f.psd_pmos[0], width + f.psd_overhang, f.psd_pmos[1])])
    xor_findings(check, "wells", "NWell", d.nwell, nwell)
    xor_findings(check, "wells", "pSD", d.psd, psd.merged())
    for channel in check.extraction.channels:
        inside = covered(d.nwell, channel.box)
        outside = (d.nwell & db.Region(channel.box)).is_empty()
        if not {"p": inside, "n": outside}.get(channel.kind, False):
            check.add("wells", f"gate at {at(channel.box.center())} ({channel.kind}MOS) is not "
                               f"{'inside' if channel.kind == 'p' else 'outside'} NWell")

    # implant around the device rows, ties aside
    rows = d.activ - tie_bands(check)
    p_rows = rows.interacting(d.psd)
    n_rows = rows - p_rows
    for pair in d.psd.enclosing_check(p_rows, f.psd_enclosure, False,
                                      db.Metrics.Euclidian).each():
        check.add("wells", f"pSD encloses pMOS Activ by {um(pair.distance())} um < "
                           f"{um(f.psd_enclosure)} um at {at(pair.bbox().center())}")
    for pair in d.psd.separation_check(n_rows, f.psd_space, False, db.Metrics.Euclidian).each():
        check.add("wells", f"pSD to nMOS Activ {um(pair.distance())} um < "
                           f"{um(f.psd_space)} um at {at(pair.bbox().center())}")


def check_ties(check):
    f, d, width = check.frame, check.drawing, check.width
    for name, band, in_well in (("substrate", f.substrate_tie, False),
                                ("well", f.well_tie, True)):
        wanted = db.Box(0, band[0], width, band[1])
        drawn = d.activ.interacting(db.Region(wanted))
        xor_findings(check, "ties", f"{name} tie Activ", drawn, db.Region(wanted))
        y = (band[0] + band[1]) // 2
        contacts = d.contact & db.Region(db.Box(-width, band[0], 2 * width, band[1]))
        expected = db.Region([box_at(x, y, f.contact, f.contact) for x in f.tie_contacts(width)])
        xor_findings(check, "ties", f"{name} tie contacts", contacts, expected)
        if not (expected - d.metal).is_empty():
            check.add("ties", f"{name} tie contacts are not all under Metal1")
        well = d.nwell & db.Region(wanted)
        implant = d.psd & db.Region(wanted)
        if in_well and (not covered(d.nwell, wanted) or not implant.is_empty()):
            check.add("ties", f"{name} tie is not all NWell without pSD")
        if not in_well and (not covered(d.psd, wanted) or not well.is_empty()):
            check.add("ties", f"{name} tie is not all pSD outside NWell")


# ----------------------------------------------------------------------------
# entry points
# ----------------------------------------------------------------------------

CHECKS = (
    (("shared_diffusion",), check_shared_diffusion),
    (("demand",), check_demand),
    (("terminal",), check_terminal),
    (("connect",), check_connect),
    (("overlap",), check_overlap),
    (("endcap",), check_endcap),
    (("spacing_h", "spacing_v", "spacing_d"), check_spacing),
    (("pin",), check_pin),
    (("min_area",), check_min_area),
    (("poly",), check_poly),
    (("jumper",), check_jumper),
    (("cut",), check_cut),
    (("margin",), check_margin),
    (("metal2",), check_metal2),
    (("width",), check_width),
    (("grid",), check_grid),
    (("notch",), check_notch),
    (("gate_space",), check_gate_space),
    (("connectivity",), check_connectivity),
    (("rails",), check_rails),
    (("wells",), check_wells),
    (("ties",), check_ties),
)


def check_cell(kit, cell, gds, placement, routing, schematic):
    """Findings of the drawn cell against its records; empty when clean."""
    check = Check(kit, cell, gds, placement, routing, schematic)
    findings = check.run()
    return sorted(findings, key=lambda f: (KINDS.index(f.kind), f.message))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m updownflops.checker",
                                     description="re-check drawn cells against their records")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--root", default=".")
    parser.add_argument("--build", default="build")
    parser.add_argument("--schematic", help="schematic file, for a single cell")
    args = parser.parse_args(argv)
    failed = 0
    try:
        kit = Kit(args.kit)
    except GeneratorError as error:
        print(f"checker: {error}", file=sys.stderr)
        return 1
    for cell in args.cells:
        build = Path(args.build)
        schematic = args.schematic or Path(args.root) / "cells" / f"{cell}.cdl"
        try:
            findings = check_cell(kit, cell, build / "gds" / f"{cell}.gds",
                                  build / "cells" / cell / "placement.txt",
                                  build / "cells" / cell / "routing.txt", schematic)
        except GeneratorError as error:
            print(f"checker: {error}", file=sys.stderr)
            failed += 1
            continue
        for finding in findings:
            print(f"checker: {cell}: {finding.kind}: {finding.message}")
        if findings:
            failed += 1
        else:
            print(f"checker: {cell}: clean ({len(KINDS)} kinds)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
