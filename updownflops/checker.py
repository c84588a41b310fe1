# ----------------------------------------------------------------------------
# checker.py
# Independent re-check of drawn cells
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import records
from .cdl import SUPPLIES, kit_models, read_cdl
from .errors import GeneratorError
from .kit import Kit
from .kit_template import TEMPLATE

KINDS = ("terminal", "overlap", "endcap", "spacing_h", "spacing_v", "spacing_d", "notch",
         "pin", "min_area", "metal2", "width", "grid", "shared_diffusion", "connectivity",
         "rails", "wells", "ties", "demand")

LAYERS = {
    "activ":    "Activ.drawing",
    "poly":     "GatPoly.drawing",
    "contact":  "Cont.drawing",
    "metal":    "Metal1.drawing",
    "pin":      "Metal1.pin",
    "text":     "Metal1.text",
    "nwell":    "NWell.drawing",
    "psd":      "pSD.drawing",
    "boundary": "prBoundary.boundary",
}
UPPER_LAYERS = {
    "via":      "Via1.drawing",
    "metal2":   "Metal2.drawing",
}


class CheckerError(GeneratorError):
    pass


@dataclass(frozen=True)
class Finding:
    kind: str
    message: str


def nm(value_um):
    return int(round(value_um * 1000))


def um(value):
    return f"{value / 1000:.3f}"


def at(point):
    return f"({um(point.x)}, {um(point.y)})"


def box_at(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def covered(region, box):
    return (db.Region(box) - region).is_empty()


def pieces(region):
    return sorted((p for p in region.merged().each()), key=lambda p: (p.bbox().left, p.bbox().bottom))


# ----------------------------------------------------------------------------
# rule and template values
# ----------------------------------------------------------------------------

class Frame:
    """Rule and template values in nm, with the track grid they give."""

    def __init__(self, kit):
        def rule(name):
            return nm(kit.rule(name))

        def template(name):
            if name not in TEMPLATE:
                raise CheckerError(f"template entry {name} is missing")
            return nm(TEMPLATE[name][0])

        self.step = rule("grid")
        self.site = template("site_width")
        self.height = template("row_height")
        self.vss = (template("vss_rail_bottom"), template("vss_rail_top"))
        self.vdd = (template("vdd_rail_bottom"), template("vdd_rail_top"))
        self.substrate_tie = (template("substrate_tie_bottom"), template("substrate_tie_top"))
        self.well_tie = (template("well_tie_bottom"), template("well_tie_top"))
        self.tie_offset = template("tie_contact_offset")
        self.tie_pitch = template("tie_contact_pitch")
        self.nwell = (template("nwell_bottom"), template("nwell_top"))
        self.nwell_overhang = template("nwell_overhang")
        self.psd_tie = (template("psd_tie_bottom"), template("psd_tie_top"))
        self.psd_pmos = (template("psd_pmos_bottom"), template("psd_pmos_top"))
        self.psd_overhang = template("psd_overhang")

        self.contact = rule("Cnt_a")
        self.activ_enclosure = rule("Cnt_c")
        self.poly_enclosure = rule("Cnt_d")
        self.pad_activ_space = rule("Cnt_e")
        self.contact_gate_space = rule("Cnt_f")
        self.activ_space = rule("Act_b")
        self.narrow = rule("M1_a")
        self.metal_space = rule("M1_b")
        self.metal_enclosure = rule("M1_c")
        self.metal_endcap = rule("M1_c1")
        self.metal_area = int(round(kit.rule("M1_d") * 1e6))
        self.via = rule("V1_a")
        self.via_enclosure = rule("V1_c")
        self.via_endcap = rule("V1_c1")
        self.wide = self.contact + 2 * self.metal_endcap
        self.pad = self.contact + 2 * self.poly_enclosure
        self.landing = (self.via + 2 * self.via_enclosure, self.via + 2 * self.via_endcap)
        self.shapes = {"narrow": (self.narrow, self.narrow), "wide": (self.wide, self.narrow),
                       "tall": (self.narrow, self.wide), "via": self.landing}

        # lowest nMOS diffusion edge, then tracks at Metal1 pitch below the VDD rail
        n_bottom = max(self.substrate_tie[1] + rule("Gat_d") + rule("Gat_c"),
                       self.psd_tie[1] + rule("pSD_d"), self.psd_tie[1] + rule("pSD_j"))
        first = max(n_bottom + self.contact // 2 + self.activ_enclosure,
                    self.vss[1] + self.metal_space + self.wide // 2)
        self.tracks = []
        y = first
        while y + self.narrow // 2 + self.metal_space <= self.vdd[0]:
            self.tracks.append(y)
            y += self.narrow + self.metal_space

        # side clearances that let any neighbour abut
        self.activ_side = max(self.activ_space - template("side_clearance_activ"),
                              -(-self.activ_space // 2))
        self.metal_side = max(self.metal_space - template("side_clearance_metal1"),
                              -(-self.metal_space // 2))
        self.margin = self.up(max(self.activ_side + self.contact // 2 + self.activ_enclosure,
                                  self.metal_side + self.wide // 2))

    def up(self, value):
        return int(math.ceil(value / self.step - 1e-9)) * self.step

    def pitches(self, length):
        tight = self.up(length / 2 + self.contact_gate_space + self.contact / 2)
        loose = max(tight, self.narrow + self.metal_space)
        wider = max(loose, self.up((self.narrow + self.wide) / 2) + self.metal_space)
        return tight, loose, wider

    def tie_contacts(self, width):
        result = []
        x = self.tie_offset
        while x + self.contact // 2 <= width:
            result.append(x)
            x += self.tie_pitch
        return result


# ----------------------------------------------------------------------------
# layout, records and schematic
# ----------------------------------------------------------------------------

class Drawing:
    """Regions and labels of one cell read back from its GDS."""

    def __init__(self, kit, cell, gds, upper):
        gds = Path(gds)
        if not gds.is_file():
            raise CheckerError(f"cell {cell}: layout {gds} is missing")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise CheckerError(f"cell {cell}: layout {gds} cannot be read ({error})") from None
        if abs(layout.dbu - 0.001) > 1e-9:
            raise CheckerError(f"cell {cell}: layout {gds} has a database unit of "
                               f"{layout.dbu} um, not 0.001")
        top = layout.cell(cell)
        if top is None:
            raise CheckerError(f"cell {cell}: layout {gds} has no cell {cell}")

        self.labels = {}
        wanted = dict(LAYERS, **UPPER_LAYERS)
        for key, name in wanted.items():
            index = layout.find_layer(*kit.layer(name))
            if index is None:
                if key in UPPER_LAYERS and not upper:
                    setattr(self, key, db.Region())
                    continue
                raise CheckerError(f"cell {cell}: layout {gds} has no {name} layer")
            if key == "text":
                shapes = top.begin_shapes_rec(index)
                while not shapes.at_end():
                    if shapes.shape().is_text():
                        text = shapes.shape().text.transformed(shapes.trans())
                        self.labels.setdefault(text.string, []).append(text.trans.disp)
                    shapes.next()
                if not self.labels:
                    raise CheckerError(f"cell {cell}: layout {gds} has no labels on {name}")
                continue
            region = db.Region(top.begin_shapes_rec(index)).merged()
            if region.is_empty() and key not in UPPER_LAYERS:
                raise CheckerError(f"cell {cell}: layout {gds} has no shapes on {name}")
            setattr(self, key, region)


def read_records(cell, placement_path, routing_path):
    try:
        placement = records.read_placement(placement_path)
        routing, sites = records.read_routing(routing_path)
    except GeneratorError as error:
        raise CheckerError(f"cell {cell}: {error}") from None
    for name, path in ((placement.cell, placement_path), (routing.cell, routing_path)):
        if name != cell:
            raise CheckerError(f"cell {cell}: record {path} is of cell {name}")
    return placement, routing, sites


def read_schematic(kit, cell, path):
    try:
        return read_cdl(path, cell, kit_models(kit.path("cell_cdl").read_text()), kit.manufacturing_grid())
    except GeneratorError as error:
        raise CheckerError(f"cell {cell}: schematic {path} cannot be read ({error})") from None


# ----------------------------------------------------------------------------
# extraction
# ----------------------------------------------------------------------------

@dataclass
class Channel:
    box: db.Box
    kind: str             # "n", "p" or "?" where pSD covers part of it
    gate: tuple           # ("poly", index)
    sides: list           # diffusion parts to the left and right


class Extraction:
    """Conductors joined through contacts and vias, and the gates that split Activ."""

    def __init__(self, drawing):
        d = drawing
        self.parts = {
            "metal":     pieces(d.metal),
            "poly":      pieces(d.poly),
            "diffusion": pieces(d.activ - d.poly),
            "metal2":    pieces(d.metal2),
        }
        self.parent = {(layer, i): (layer, i) for layer, items in self.parts.items()
                       for i in range(len(items))}
        self.contacts = pieces(d.contact)
        self.contact_parts = []
        for contact in self.contacts:
            touched = [key for layer in ("metal", "poly", "diffusion")
                       for key in self.overlapping(layer, contact.bbox())]
            self.contact_parts.append(touched)
            self.join(touched)
        for via in pieces(d.via):
            self.join([key for layer in ("metal", "metal2")
                       for key in self.overlapping(layer, via.bbox())])

        self.channels = []
        for polygon in pieces(d.activ & d.poly):
            box = polygon.bbox()
            inside = covered(d.psd, box)
            kind = "p" if inside else "n" if (d.psd & db.Region(box)).is_empty() else "?"
            gates = self.overlapping("poly", box)
            reach = db.Region(box).sized(1, 0, 2)
            sides = [key for key in self.overlapping("diffusion", box.enlarged(1, 0))
                     if not (reach & db.Region(self.parts["diffusion"][key[1]])).is_empty()]
            sides.sort(key=lambda key: self.parts["diffusion"][key[1]].bbox().center().x)
            self.channels.append(Channel(box, kind, gates[0] if gates else None, sides))

    def overlapping(self, layer, box):
        probe = db.Region(box)
        return [(layer, i) for i, polygon in enumerate(self.parts[layer])
                if polygon.bbox().overlaps(box) and not (probe & db.Region(polygon)).is_empty()]

    def containing(self, layer, point):
        for i, polygon in enumerate(self.parts[layer]):
            if polygon.inside(point):
                return (layer, i)
        return None

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, keys):
        for key in keys[1:]:
            self.parent[self.find(key)] = self.find(keys[0])

    def where(self, key):
        layer, index = key
        return f"{layer} at {at(self.parts[layer][index].bbox().center())}"


# ----------------------------------------------------------------------------
# one cell under check
# ----------------------------------------------------------------------------

class Check:
    def __init__(self, kit, cell, gds, placement, routing, schematic):
        self.cell = cell
        self.kit = kit
        self.frame = Frame(kit)
        self.placement, self.routing, self.sites = read_records(cell, placement, routing)
        self.schematic = read_schematic(kit, cell, schematic)
        self.drawing = Drawing(kit, cell, gds, bool(self.routing.metal2))
        self.width = self.sites * self.frame.site
        self.x = self.columns()
        self.y = self.frame.tracks
        self.extraction = Extraction(self.drawing)
        self.diffusions = self.placed_diffusions()
        self.gate_nets = {2 * d.slot + 1: d.gate for d in self.placement.devices}
        self.by_column = {(d.kind, 2 * d.slot + 1): d for d in self.placement.devices}
        self.findings = []

    def add(self, kind, message):
        finding = Finding(kind, message)
        if finding not in self.findings:
            self.findings.append(finding)

    def columns(self):
        """Column x from the record's pitch choices, centred on the manufacturing grid."""
        p, f = self.placement, self.frame
        count = 2 * p.slots + 1
        if len(self.routing.loose) != count - 1:
            raise CheckerError(f"cell {self.cell}: the routing record has "
                               f"{len(self.routing.loose)} pitch choices for {count} columns")
        lengths = {}
        for device in p.devices:
            column = 2 * device.slot + 1
            lengths[column] = max(lengths.get(column, 0), device.length)
        shortest = min(d.length for d in p.devices)
        self.steps = []
        for gap, choice in enumerate(self.routing.loose):
            gate_column = gap if gap % 2 else gap + 1
            self.steps.append(f.pitches(lengths.get(gate_column, shortest))[choice])
        start = (self.width - sum(self.steps)) // 2 // f.step * f.step
        x = [start]
        for step in self.steps:
            x.append(x[-1] + step)
        return x

    def placed_diffusions(self):
        """(kind, column) -> net, with the devices that share it."""
        result = {}
        for device in self.placement.devices:
            left, right = (device.right, device.left) if device.flip else (device.left, device.right)
            for column, net in ((2 * device.slot, left), (2 * device.slot + 2, right)):
                known, users = result.get((device.kind, column), (net, []))
                result[device.kind, column] = (known if known == net else f"{known}|{net}",
                                               users + [device])
        return result

    def node_at(self, point):
        for column, x in enumerate(self.x):
            for track, y in enumerate(self.y):
                if point == db.Point(x, y):
                    return column, track
        return None

    def stack_net(self, net):
        """An internal net joining two diffusions of one row and nothing else."""
        if net in SUPPLIES or net in self.schematic.ports:
            return False
        devices = self.placement.devices
        if any(d.gate == net for d in devices):
            return False
        ends = [d.kind for d in devices for side in (d.left, d.right) if side == net]
        return len(ends) == 2 and ends[0] == ends[1]

    def run(self):
        for kinds, method in CHECKS:
            try:
                method(self)
            except Exception as error:
                for kind in kinds:
                    self.add(kind, f"could not be evaluated ({error})")
        return self.findings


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
    e, routing = check.extraction, check.routing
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
        kind = "p" if covered(check.drawing.psd, box) else "n"
        seen.add((role, kind, column, track))
        if role == "gate":
            net = check.gate_nets.get(column)
            if net is None:
                check.add("terminal", f"gate contact at {where} is on column {column}, "
                                      "which holds no gate")
                continue
            if routing.pads.get(column) != track:
                check.add("terminal", f"gate contact at {where} is not the record's pad of "
                                      f"column {column}")
            if not (db.Region(box).sized(check.frame.pad_activ_space) & check.drawing.activ).is_empty():
                check.add("terminal", f"gate contact at {where} is closer than "
                                      f"{um(check.frame.pad_activ_space)} um to Activ")
        else:
            net = check.diffusions.get((kind, column), (None,))[0]
            if net is None:
                check.add("terminal", f"contact at {where} is on column {column}, which holds "
                                      f"no {kind}MOS diffusion")
                continue
        if node.get(place) != net:
            check.add("terminal", f"contact at {where} is on {net}, but the record's node "
                                  f"({column}, {track}) is {node.get(place, 'empty')}")

    # every pad and every contacted diffusion is drawn
    gate_nodes = {(column, track) for role, _, column, track in seen if role == "gate"}
    diffusion_nodes = {(kind, column) for role, kind, column, _ in seen if role == "diffusion"}
    for column, track in sorted(routing.pads.items()):
        if (column, track) not in gate_nodes:
            check.add("terminal", f"pad of column {column} on track {track} has no gate contact")
    for (kind, column), (net, users) in sorted(check.diffusions.items()):
        if "|" in net:
            check.add("terminal", f"{kind}MOS diffusion of column {column} is placed as {net}")
            continue
        if len(users) == 2 and check.stack_net(net):
            continue
        if (kind, column) not in diffusion_nodes:
            check.add("terminal", f"{kind}MOS diffusion {net} of column {column} has no contact")


def record_names(check):
    """Net names that the records give to the extracted conductors."""
    e = check.extraction
    names = {}

    def name(key, net, source):
        if key is not None:
            names.setdefault(e.find(key), {}).setdefault(net, source)

    for (column, track), net in sorted(check.routing.node.items()):
        name(e.containing("metal", db.Point(check.x[column], check.y[track])), net,
             f"node ({column}, {track})")
    f = check.frame
    for net, (low, high) in (("VSS", f.vss), ("VDD", f.vdd)):
        name(e.containing("metal", db.Point(check.width // 2, (low + high) // 2)), net, "rail")
    gate_columns = {column: x for column, x in enumerate(check.x) if column % 2}
    for channel in e.channels:
        middle = channel.box.center().x
        column = min(gate_columns, key=lambda c: abs(gate_columns[c] - middle))
        device = check.by_column.get((channel.kind, column))
        if device is None:
            continue
        name(channel.gate, device.gate, f"gate of {device.name}")
        left, right = (device.right, device.left) if device.flip else (device.left, device.right)
        if len(channel.sides) == 2:
            name(channel.sides[0], left, f"diffusion of {device.name}")
            name(channel.sides[1], right, f"diffusion of {device.name}")
    return names


def label_names(check):
    e = check.extraction
    names = {}
    for label, points in sorted(check.drawing.labels.items()):
        for point in points:
            key = e.containing("metal", point)
            if key is not None:
                names.setdefault(e.find(key), {}).setdefault(label, f"label at {at(point)}")
    return names


def check_overlap(check):
    names = record_names(check)
    for root, labels in label_names(check).items():
        for label, source in labels.items():
            names.setdefault(root, {}).setdefault(label, source)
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


def fits(region, width, height):
    """A width x height box fits inside the region, in either orientation."""
    for w, h in ((width, height), (height, width)):
        if not region.sized(-(w // 2 - 1), -(h // 2 - 1), 2).is_empty():
            return True
    return False


def check_pin(check):
    f, d, e = check.frame, check.drawing, check.extraction
    names = record_names(check)
    ports = check.schematic.ports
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
            if port not in SUPPLIES:
                column, track = check.routing.pins.get(port, (None, None))
                if column is None:
                    check.add("pin", f"port {port} has no pin in the routing record")
                    continue
                for k in (track, track + 1):
                    if not pin.inside(db.Point(check.x[column], check.y[k])):
                        check.add("pin", f"pin {port} does not cover the record's node "
                                         f"({column}, {k})")


def check_metal2(check):
    f, d, routing = check.frame, check.drawing, check.routing
    vias = [(place, net) for place, net in routing.node.items() if routing.shape[place] == "via"]
    expected = db.Region()
    for place, net in vias:
        expected.insert(box_at(check.x[place[0]], check.y[place[1]], f.via, f.via))
    if not (expected ^ d.via).is_empty():
        for polygon in pieces(expected ^ d.via):
            check.add("metal2", f"Via1 differs from the record's via nodes at "
                                f"{at(polygon.bbox().center())}")
    if not routing.metal2:
        if not d.metal2.is_empty():
            check.add("metal2", "Metal2 is drawn, but the routing record has no Metal2 trunk")
        return
    kit = check.kit
    width, space, enclosure = nm(kit.rule("Mn_a")), nm(kit.rule("Mn_b")), nm(kit.rule("Mn_c"))
    endcap = nm(kit.deck_rule("M2.c1"))
    for net, (track, first, last) in sorted(routing.metal2.items()):
        trunk = db.Box(check.x[first], check.y[track] - width // 2,
                       check.x[last], check.y[track] + width // 2)
        if not covered(d.metal2, trunk):
            check.add("metal2", f"Metal2 trunk of {net} on track {track} is not drawn "
                                f"from column {first} to {last}")
    for pair in d.metal2.width_check(width).each():
        check.add("metal2", f"Metal2 width {um(pair.distance())} um at {at(pair.bbox().center())}")
    for pair in d.metal2.space_check(space).each():
        check.add("metal2", f"Metal2 space {um(pair.distance())} um at {at(pair.bbox().center())}")
    for polygon in pieces(d.via):
        box = polygon.bbox()
        if not (enclosed(d.metal, box, f.via_enclosure, f.via_endcap) or
                enclosed(d.metal, box, f.via_endcap, f.via_enclosure)):
            check.add("metal2", f"Metal1 encloses the Via1 at {at(box.center())} too little")
        if not (enclosed(d.metal2, box, enclosure, endcap) or
                enclosed(d.metal2, box, endcap, enclosure)):
            check.add("metal2", f"Metal2 encloses the Via1 at {at(box.center())} too little")


# ----------------------------------------------------------------------------
# cell width, grid and demand
# ----------------------------------------------------------------------------

def check_width(check):
    f, d = check.frame, check.drawing
    frame = d.boundary.bbox()
    if frame.width() % f.site:
        check.add("width", f"cell width {um(frame.width())} um is not whole "
                           f"{um(f.site)} um sites")
    if frame != db.Box(0, 0, check.width, f.height):
        check.add("width", f"boundary {frame} is not the frame of {check.sites} sites, "
                           f"{um(check.width)} by {um(f.height)} um")
    need = sum(check.steps) + 2 * f.margin
    if need > check.width:
        check.add("width", f"columns and margins take {um(need)} um, more than the "
                           f"{um(check.width)} um cell")
    rails = db.Region([db.Box(0, f.vss[0], check.width, f.vss[1]),
                       db.Box(0, f.vdd[0], check.width, f.vdd[1])])
    ties = db.Region([db.Box(0, f.substrate_tie[0], check.width, f.substrate_tie[1]),
                      db.Box(0, f.well_tie[0], check.width, f.well_tie[1])])
    for name, region, side in (("Activ", d.activ - ties, f.activ_side),
                               ("Metal1", d.metal - rails, f.metal_side)):
        for polygon in pieces(region):
            box = polygon.bbox()
            if box.left < side or box.right > check.width - side:
                check.add("width", f"{name} at {at(box.center())} is closer than {um(side)} um "
                                   "to a cell side")


def check_grid(check):
    f, d, e, routing = check.frame, check.drawing, check.extraction, check.routing
    columns = 2 * check.placement.slots + 1
    if routing.columns != columns or routing.tracks != len(f.tracks):
        check.add("grid", f"routing grid {routing.columns} x {routing.tracks} differs from "
                          f"{columns} columns and {len(f.tracks)} tracks")

    # Metal1 edges on the node outlines
    halves = {w // 2 for size in f.shapes.values() for w in size}
    xs = {0, check.width} | {x + s * h for x in check.x for h in halves for s in (-1, 1)}
    ys = set(f.vss) | set(f.vdd) | {y + s * h for y in check.y for h in halves for s in (-1, 1)}
    for polygon in pieces(d.metal):
        off = [p for p in polygon.each_point_hull() if p.x not in xs or p.y not in ys]
        if off:
            check.add("grid", f"Metal1 corner {at(off[0])} is off the node grid "
                              f"({len(off)} corners)")
    for (column, track), net in sorted(routing.node.items()):
        if column >= len(check.x) or track >= len(check.y):
            check.add("grid", f"node ({column}, {track}) lies outside the grid")
            continue
        w, h = f.shapes[routing.shape[column, track]]
        if not covered(d.metal, box_at(check.x[column], check.y[track], w, h)):
            check.add("grid", f"{routing.shape[column, track]} node ({column}, {track}) of {net} "
                              "is not drawn")
    nodes = [db.Point(check.x[c], check.y[t]) for c, t in routing.node
             if c < len(check.x) and t < len(check.y)]
    rail_points = [db.Point(check.width // 2, (low + high) // 2) for low, high in (f.vss, f.vdd)]
    for polygon in pieces(d.metal):
        if not any(polygon.inside(p) for p in nodes + rail_points):
            check.add("grid", f"Metal1 at {at(polygon.bbox().center())} holds no node of the record")

    # contacts and gates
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
    gate_x = {check.x[c] for c in range(1, len(check.x), 2)}
    for channel in e.channels:
        middle = channel.box.center()
        if 2 * middle.x != channel.box.left + channel.box.right or middle.x not in gate_x:
            check.add("grid", f"gate at {at(middle)} is off the gate columns")
    lengths = {d.length for d in check.placement.devices}
    poly_xs = {x + s * h for c, x in enumerate(check.x) if c % 2
               for h in {l // 2 for l in lengths} | {f.pad // 2} for s in (-1, 1)}
    for polygon in pieces(d.poly):
        off = [p for p in polygon.each_point_hull() if p.x not in poly_xs]
        if off:
            check.add("grid", f"GatPoly corner {at(off[0])} is off the gate columns")


def check_demand(check):
    f, p, metal = check.frame, check.placement, check.drawing.metal
    count = 2 * p.slots + 1
    if p.tracks != len(f.tracks):
        check.add("demand", f"placement record plans {p.tracks} tracks, but {len(f.tracks)} "
                            "fit between the rails")
    if len(p.demand) != count:
        check.add("demand", f"placement record gives demand for {len(p.demand)} of "
                            f"{count} columns")
    for column, need in enumerate(p.demand[:count]):
        used = sum(covered(metal, box_at(check.x[column], y, f.narrow, f.narrow)) for y in check.y)
        if need > len(f.tracks):
            check.add("demand", f"column {column} demands {need} tracks; {len(f.tracks)} fit")
        if used < need:
            check.add("demand", f"column {column} uses {used} tracks, fewer than the "
                                f"{need} the placement demands")


# ----------------------------------------------------------------------------
# devices and nets
# ----------------------------------------------------------------------------

def check_shared_diffusion(check):
    f, d, e, p = check.frame, check.drawing, check.extraction, check.placement
    activ = pieces(d.activ)
    where = {}
    matched = set()
    for device in p.devices:
        x = check.x[2 * device.slot + 1]
        found = [i for i, c in enumerate(e.channels) if c.kind == device.kind and
                 c.box.left < x < c.box.right]
        if len(found) != 1:
            check.add("shared_diffusion", f"{device.name} ({device.kind}MOS, slot {device.slot}) "
                                          f"has {len(found)} gates at x {um(x)} um")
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


def device_classes(netlist):
    classes = {}
    for kind in ("n", "p"):
        mos = db.DeviceClassMOS3Transistor()
        mos.name = kind
        mos.equal_parameters = (db.EqualDeviceParameters(mos.PARAM_W, 1e-4, 0.0) +
                                db.EqualDeviceParameters(mos.PARAM_L, 1e-4, 0.0))
        netlist.add(mos)
        classes[kind] = mos
    return classes


def schematic_netlist(schematic):
    netlist = db.Netlist()
    classes = device_classes(netlist)
    circuit = db.Circuit()
    circuit.name = schematic.cell
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for finger in schematic.fingers():
        device = circuit.create_device(classes[finger.kind], finger.name)
        for terminal, name in (("D", finger.left), ("G", finger.gate), ("S", finger.right)):
            device.connect_terminal(terminal, net(name))
        device.set_parameter("W", finger.width / 1000)
        device.set_parameter("L", finger.length / 1000)
    for port in schematic.ports:
        circuit.connect_pin(circuit.create_pin(port), net(port))
    return netlist, nets


def layout_netlist(check):
    e, cell = check.extraction, check.cell
    netlist = db.Netlist()
    classes = device_classes(netlist)
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    nets = {}
    labels = {root: sorted(found) for root, found in label_names(check).items()}

    def net(key):
        root = e.find(key)
        if root not in nets:
            name = "/".join(labels.get(root, [])) or e.where(root)
            nets[root] = circuit.create_net(name)
        return nets[root]

    terminals = set()
    for number, channel in enumerate(e.channels):
        where = at(channel.box.center())
        if channel.kind == "?" or channel.gate is None or len(channel.sides) != 2:
            check.add("connectivity", f"gate at {where} is no transistor (pSD {channel.kind}, "
                                      f"{len(channel.sides)} diffusion sides)")
            continue
        device = circuit.create_device(classes[channel.kind], f"gate at {where}")
        for terminal, key in (("S", channel.sides[0]), ("G", channel.gate), ("D", channel.sides[1])):
            device.connect_terminal(terminal, net(key))
            terminals.add(e.find(key))
        device.set_parameter("W", channel.box.height() / 1000)
        device.set_parameter("L", channel.box.width() / 1000)
    for root, names in labels.items():
        for name in names:
            if name in check.schematic.ports:
                circuit.connect_pin(circuit.create_pin(name), net(root))
                terminals.add(root)
    floating = {e.find(key) for key in e.parent} - terminals
    return netlist, nets, floating


def check_connectivity(check):
    layout, layout_nets, floating = layout_netlist(check)
    schematic, schematic_nets = schematic_netlist(check.schematic)
    for root in sorted(floating):
        check.add("connectivity", f"{check.extraction.where(root)} reaches no transistor or port")
    roots = {}
    for root, names in record_names(check).items():
        for net in names:
            roots.setdefault(net, []).append(root)
    for net, found in sorted(roots.items()):
        if len(found) > 1:
            check.add("connectivity", f"net {net} is drawn in {len(found)} pieces ("
                                      f"{', '.join(check.extraction.where(r) for r in sorted(found))})")
    xref = db.NetlistCrossReference()
    same = db.NetlistComparer().compare(layout, schematic, xref)
    good = (xref.Match, xref.MatchWithWarning)
    found = False
    for pair in xref.each_circuit_pair():
        for item in xref.each_net_pair(pair):
            drawn, wanted = item.first(), item.second()
            if item.status() in good and drawn and wanted:
                continue
            found = True
            if wanted is None:
                check.add("connectivity", f"drawn net {drawn.name} matches no schematic net")
            elif drawn is None:
                check.add("connectivity", f"schematic net {wanted.name} is not drawn as one net")
            else:
                check.add("connectivity", f"drawn net {drawn.name} differs from schematic net "
                                          f"{wanted.name} in its terminals")
        for item in xref.each_device_pair(pair):
            drawn, wanted = item.first(), item.second()
            if item.status() == xref.Match:
                continue
            found = True
            if wanted is None:
                check.add("connectivity", f"drawn device {drawn.name} matches no schematic device")
            elif drawn is None:
                check.add("connectivity", f"schematic device {wanted.name} is not drawn")
            elif item.status() == xref.MatchWithWarning:
                check.add("connectivity", f"drawn device {drawn.name} is {wanted.name} with "
                                          "another size")
            else:
                check.add("connectivity", f"drawn device {drawn.name} is not wired as "
                                          f"{wanted.name}")

        # pins of a failed match pair up loosely, so only named pairs are judged
        for item in xref.each_pin_pair(pair):
            drawn, wanted = item.first(), item.second()
            if drawn is not None and wanted is not None and drawn.name() != wanted.name():
                found = True
                check.add("connectivity", f"port {wanted.name()} carries the label "
                                          f"{drawn.name()}")
    if not same and not found:
        check.add("connectivity", "the drawn netlist differs from the schematic")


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
    (("terminal",), check_terminal),
    (("overlap",), check_overlap),
    (("endcap",), check_endcap),
    (("spacing_h", "spacing_v", "spacing_d", "notch"), check_spacing),
    (("pin",), check_pin),
    (("min_area",), check_min_area),
    (("metal2",), check_metal2),
    (("width",), check_width),
    (("grid",), check_grid),
    (("shared_diffusion",), check_shared_diffusion),
    (("connectivity",), check_connectivity),
    (("rails",), check_rails),
    (("wells",), check_wells),
    (("ties",), check_ties),
    (("demand",), check_demand),
)


def check_cell(kit, cell, gds, placement, routing, schematic):
    """Findings of the drawn cell against its records and schematic; empty when clean."""
    check = Check(kit, cell, gds, placement, routing, schematic)
    findings = check.run()
    return sorted(findings, key=lambda f: (KINDS.index(f.kind), f.message))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m updownflops.checker",
                                     description="re-check drawn cells against their records "
                                                 "and schematics")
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
