# ----------------------------------------------------------------------------
# checkcell.py
# Checker's checks of placement, frame and connectivity
# ----------------------------------------------------------------------------

import klayout.db as db

from .checkread import at, box_at, covered, pieces, um
from .checkroute import contact_roles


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
    # A net may pass a gate column in poly and a diffusion column on a jumper,
    # so the poly drawn at its levels or tracks counts. Metal2 counts on a
    # track where it does not land on the Metal1 below through a via.
    f, p, d = check.frame, check.placement, check.drawing
    for column, need in enumerate(p.demand):
        used = 0
        for y in check.y:
            spot = box_at(check.x[column], y, f.narrow, f.narrow)
            used += covered(d.metal, spot)
            used += covered(d.metal2, spot) and (d.via & db.Region(spot)).is_empty()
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
