# ----------------------------------------------------------------------------
# draw.py
# Cell layout drawn with klayout.db from the records
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.db as db

from ..cdl import SUPPLIES
from ..errors import GeneratorError
from .cellplan import diffusions, gates

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
          "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing", "NWell.drawing",
          "pSD.drawing", "prBoundary.boundary")


class Canvas:
    def __init__(self, kit, cell):
        self.layout = db.Layout()
        self.layout.dbu = kit.database_unit()
        self.scale = 1e-3 / self.layout.dbu       # nm to database units
        self.cell = self.layout.create_cell(cell)
        self.index = {}
        for name in LAYERS:
            number, datatype = kit.layer(name)
            self.index[name] = self.layout.layer(number, datatype)

    def units(self, value):
        return int(round(value * self.scale))

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(*(self.units(v) for v in (left, bottom, right, top))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(self.units(x),
                                                                          self.units(y))))

    def merge(self):
        for name, index in self.index.items():
            if name == "Metal1.text":
                continue
            region = db.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)


def draw(kit, grid, placement, routing, sites, ports, out_path):
    canvas = Canvas(kit, placement.cell)
    g = grid
    width = sites * g.site
    x = routing.column_x
    y = routing.track_y

    # frame, wells and implants
    canvas.box("prBoundary.boundary", 0, 0, width, g.height)
    canvas.box("NWell.drawing", -g.nwell_overhang, g.nwell[0], width + g.nwell_overhang, g.nwell[1])
    canvas.box("pSD.drawing", -g.psd_overhang, g.psd_tie[0], width + g.psd_overhang, g.psd_tie[1])
    canvas.box("pSD.drawing", -g.psd_overhang, g.psd_pmos[0], width + g.psd_overhang, g.psd_pmos[1])

    # ties and rails
    for tie, rail in ((g.substrate_tie, g.vss_rail), (g.well_tie, g.vdd_rail)):
        canvas.box("Activ.drawing", 0, tie[0], width, tie[1])
        canvas.box("Metal1.drawing", 0, rail[0], width, rail[1])
        centre = (tie[0] + tie[1]) // 2
        position = g.tie_contact_offset
        while position + g.contact // 2 <= width:
            canvas.centred("Cont.drawing", position, centre, g.contact, g.contact)
            position += g.tie_contact_pitch

    # device rows
    span = g.contact_span()
    for device in placement.devices:
        left = x[2 * device.slot] - span
        right = x[2 * device.slot + 2] + span
        if device.kind == "n":
            canvas.box("Activ.drawing", left, g.n_activ_bottom, right, g.n_activ_bottom + device.width)
        else:
            canvas.box("Activ.drawing", left, g.p_activ_top - device.width, right, g.p_activ_top)
    for diffusion in diffusions(placement, grid, ports):
        for track in diffusion.contacts:
            canvas.centred("Cont.drawing", x[diffusion.column], y[track], g.contact, g.contact)

    # device gates, from their Activ to the level at the end of their column
    poly = routing.poly
    half_poly = g.poly_width // 2
    for gate in gates(placement):
        column = gate.column
        levels = routing.levels.get(column)
        if not levels:
            raise GeneratorError(f"cell {placement.cell}: gate column {column} has no poly "
                                 "levels in the routing record")
        for net, length, level in ((gate.n_net, gate.n_length, levels[0]),
                                   (gate.p_net, gate.p_length, levels[-1])):
            if length and poly.get((column, level)) != net:
                raise GeneratorError(f"cell {placement.cell}: the poly node ({column}, {level}) "
                                     f"is not on the gate net {net}")
        if gate.n_length:
            canvas.box("GatPoly.drawing", x[column] - gate.n_length // 2,
                       g.n_activ_bottom - g.poly_endcap, x[column] + gate.n_length // 2,
                       y[levels[0]] + half_poly)
        if gate.p_length:
            canvas.box("GatPoly.drawing", x[column] - gate.p_length // 2,
                       y[levels[-1]] - half_poly, x[column] + gate.p_length // 2,
                       g.p_activ_top + g.poly_endcap)
        for left, low, right, high in gate_fills(g, gate, levels, routing, x[column], y):
            canvas.box("GatPoly.drawing", left, low, right, high)

    # poly nodes, stems between the levels of one net, jumpers and pads
    for (column, track), net in sorted(poly.items()):
        canvas.centred("GatPoly.drawing", x[column], y[track], g.poly_width, g.poly_width)
        levels = routing.levels[column]
        above = levels.index(track) + 1
        if above < len(levels) and poly.get((column, levels[above])) == net:
            canvas.box("GatPoly.drawing", x[column] - half_poly, y[track],
                       x[column] + half_poly, y[levels[above]])
    for (column, track), net in sorted(routing.jumpers.items()):
        canvas.box("GatPoly.drawing", x[column], y[track] - half_poly, x[column + 2],
                   y[track] + half_poly)
    for column, track in sorted(routing.pads):
        canvas.centred("GatPoly.drawing", x[column], y[track], g.pad, g.pad)
        canvas.centred("Cont.drawing", x[column], y[track], g.contact, g.contact)

        # a jumper of the pad's net on the next level would leave a notch
        # narrower than Gat.b above the pad, so the notch is filled
        net = poly[column, track]
        for other in (track - 1, track + 1):
            for start, side in ((column, 1), (column - 2, -1)):
                if routing.jumpers.get((start, other)) != net:
                    continue
                edge = y[other] + (half_poly if other > track else -half_poly)
                left, right = sorted((x[column], x[column] + side * (g.pad // 2)))
                low, high = sorted((y[track], edge))
                canvas.box("GatPoly.drawing", left, low, right, high)

    # Metal1 nodes, the links between them and filled blocks
    node = routing.node
    sizes = {"narrow": (g.narrow, g.narrow), "wide": (g.wide, g.narrow), "tall": (g.narrow, g.wide),
             "pin": (g.via_landing[0], g.narrow),
             "via": g.via_landing}
    half = g.narrow // 2
    rails = {"VSS": (0, g.vss_rail[1] - half), "VDD": (len(y) - 1, g.vdd_rail[0] + half)}

    def size(where):
        return sizes[routing.shape[where]]

    for (column, track), net in node.items():
        w, h = size((column, track))
        canvas.centred("Metal1.drawing", x[column], y[track], w, h)
        if routing.shape[column, track] == "via":
            canvas.centred("Via1.drawing", x[column], y[track], g.via_width, g.via_width)

        # links take the smaller node's width, so that no notch is left
        right = node.get((column + 1, track))
        if right == net:
            across = min(h, size((column + 1, track))[1])
            canvas.box("Metal1.drawing", x[column], y[track] - across // 2,
                       x[column + 1], y[track] + across // 2)
        above = node.get((column, track + 1))
        if above == net:
            across = min(w, size((column, track + 1))[0])
            canvas.box("Metal1.drawing", x[column] - across // 2, y[track],
                       x[column] + across // 2, y[track + 1])
            if right == net and node.get((column + 1, track + 1)) == net:
                canvas.box("Metal1.drawing", x[column] - half, y[track] - half,
                           x[column + 1] + half, y[track + 1] + half)
        if net in rails and track == rails[net][0]:
            rail_y = rails[net][1]
            low, high = sorted((y[track], rail_y))
            canvas.box("Metal1.drawing", x[column] - w // 2, low, x[column] + w // 2, high)
            if right == net:
                canvas.box("Metal1.drawing", x[column] - half, low, x[column + 1] + half, high)

    # Metal2 nodes, joined along a track
    reach = g.via_width // 2 + g.metal2_endcap
    half_metal2 = g.metal2_width // 2
    for (column, track), net in sorted(routing.metal2.items()):
        canvas.box("Metal2.drawing", x[column] - reach, y[track] - half_metal2,
                   x[column] + reach, y[track] + half_metal2)
        if routing.metal2.get((column + 1, track)) == net:
            canvas.box("Metal2.drawing", x[column], y[track] - half_metal2, x[column + 1],
                       y[track] + half_metal2)

    # pins and labels
    for net, (column, track) in sorted(routing.pins.items()):
        across = min(size((column, track))[0], size((column, track + 1))[0])
        canvas.box("Metal1.pin", x[column] - across // 2, y[track] - half,
                   x[column] + across // 2, y[track + 1] + half)
        canvas.text("Metal1.text", net, x[column], (y[track] + y[track + 1]) // 2)
    for net, rail in (("VSS", g.vss_rail), ("VDD", g.vdd_rail)):
        if net in ports:
            canvas.box("Metal1.pin", 0, rail[0], width, rail[1])
            canvas.text("Metal1.text", net, width // 2, (rail[0] + rail[1]) // 2)

    canvas.merge()
    write_gds(canvas.layout, out_path)


def gate_fills(g, gate, levels, routing, x, y):
    """Poly between a gate longer than the poly width and its own net's pad
    on the next level, where the two would face each other across a notch
    narrower than Gat.b; the fill is as wide as the narrower of the two."""
    half_poly = g.poly_width // 2
    fills = []
    if len(levels) < 2:
        return fills
    for net, length, end, beside in ((gate.n_net, gate.n_length, levels[0], levels[1]),
                                     (gate.p_net, gate.p_length, levels[-1], levels[-2])):
        if length <= g.poly_width or (gate.column, beside) not in routing.pads or \
                routing.poly.get((gate.column, beside)) != net:
            continue
        gap = abs(y[beside] - y[end]) - half_poly - g.pad // 2
        if gap <= 0 or gap >= g.poly_space:
            continue
        across = min(length, g.pad) // 2
        low, high = sorted((y[end] + (half_poly if beside > end else -half_poly),
                            y[beside] + (-g.pad // 2 if beside > end else g.pad // 2)))
        fills.append((x - across, low, x + across, high))
    return fills


def write_gds(layout, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_name(f".{out_path.name}.partial")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(temporary), options)
    os.replace(temporary, out_path)
