# ----------------------------------------------------------------------------
# template.py
# Measures the cell template from the kit's own cells
# ----------------------------------------------------------------------------

import argparse
import collections
import re
import sys
from pathlib import Path

from .errors import GeneratorError, KitError
from .kit import Kit
from .textio import write_atomic


# kit cells that are no logic cells
SKIPPED_CELLS = re.compile(r"_(fill|decap)_\d+$|antenna|tiehi|tielo|sighold")


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

def lef_site(text, source):
    match = re.search(r"SITE\s+(\S+)\s+CLASS\s+CORE\s*;.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      text, re.S)
    if not match:
        raise KitError(f"{source}: no core SITE found")
    return match.group(1), float(match.group(2)), float(match.group(3))


def lef_macros(text):
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.S | re.M):
        yield match.group(1), match.group(2)


def lef_pins(body):
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        rects = [tuple(float(v) for v in r.groups()) for r in
                 re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", match.group(2))]
        direction = re.search(r"DIRECTION\s+(\S+)", match.group(2))
        yield match.group(1), (direction.group(1) if direction else ""), rects


def lef_size(body, name):
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not match:
        raise KitError(f"macro {name} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def lef_layer(text, layer, source):
    match = re.search(rf"^LAYER\s+{layer}\s*$(.*?)^END\s+{layer}", text, re.S | re.M)
    if not match:
        raise KitError(f"{source}: no LAYER {layer}")
    body = match.group(1)
    values = {}
    for key in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
        found = re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M)
        if not found:
            raise KitError(f"{source}: LAYER {layer} has no {key}")
        values[key.lower()] = found.group(1) if key == "DIRECTION" else float(found.group(1))
    return values


def platform_tracks(text, source):
    tracks = {}
    for match in re.finditer(r"make_tracks\s+(\S+)\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)"
                             r"\s+-y_offset\s+([\d.]+)\s+-y_pitch\s+([\d.]+)", text):
        tracks[match.group(1)] = tuple(float(v) for v in match.groups()[1:])
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise KitError(f"{source}: no make_tracks line for {layer}")
    return tracks


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

class Tally:
    """Most common value of a quantity over the kit's cells."""

    def __init__(self):
        self.counts = collections.Counter()

    def add(self, value):
        self.counts[value] += 1

    def mode(self, what):
        if not self.counts:
            raise KitError(f"no kit cell gave a value for {what}")
        best = max(self.counts.values())
        value = min(v for v, n in self.counts.items() if n == best)
        return value, best, sum(self.counts.values())


def um(value_dbu, dbu):
    return round(value_dbu * dbu, 4)


def measure(kit):
    import klayout.db as db

    record = collections.OrderedDict()

    def put(name, value, source, count=1, total=None):
        record[name] = (value, source, count, total if total is not None else count)

    cell_lef_file = kit.path("cell_lef")
    tech_lef_file = kit.path("tech_lef")
    gds_file = kit.path("cell_gds")
    tracks_file = kit.platform_tracks()
    cell_lef = cell_lef_file.read_text()
    tech_lef = tech_lef_file.read_text()

    # site
    site, site_width, row_height = lef_site(cell_lef, cell_lef_file.name)
    put("site_name", site, f"{cell_lef_file.name} SITE")
    put("site_width", site_width, f"{cell_lef_file.name} SITE {site}")
    put("row_height", row_height, f"{cell_lef_file.name} SITE {site}")

    # rails and input pins
    rails = {"VDD": Tally(), "VSS": Tally()}
    pin_rects = []
    logic_cells = []
    for name, body in lef_macros(cell_lef):
        if SKIPPED_CELLS.search(name):
            continue
        logic_cells.append(name)
        width, _ = lef_size(body, name)
        for pin, direction, rects in lef_pins(body):
            if pin in rails:
                for x0, y0, x1, y1 in rects:
                    if abs(x0) < 1e-6 and abs(x1 - width) < 1e-6:
                        rails[pin].add((round(y0, 4), round(y1, 4)))
            elif direction == "INPUT" and rects:
                pin_rects.append(max(rects, key=lambda r: (r[2] - r[0]) * (r[3] - r[1])))
    for pin, tally in rails.items():
        (bottom, top), count, total = tally.mode(f"the {pin} rail")
        source = f"{cell_lef_file.name} PIN {pin}, rectangle across the cell"
        put(f"{pin.lower()}_rail_bottom", bottom, source, count, total)
        put(f"{pin.lower()}_rail_top", top, source, count, total)
        put(f"{pin.lower()}_rail_width", round(top - bottom, 4), source, count, total)
        put(f"{pin.lower()}_rail_center", round((top + bottom) / 2, 4), source, count, total)

    # input pin track: the horizontal line that crosses the most input pins
    grid = kit.rule("grid")
    crossings = collections.Counter()
    for _, y0, _, y1 in pin_rects:
        for step in range(int(round(y0 / grid)), int(round(y1 / grid)) + 1):
            crossings[step] += 1
    if not crossings:
        raise KitError(f"{cell_lef_file.name}: no input pins found")
    best = max(crossings.values())
    steps = sorted(s for s, n in crossings.items() if n == best)
    half = [s for s, n in crossings.items() if n * 2 >= len(pin_rects)]
    source = f"{cell_lef_file.name} input pins, largest rectangle of each"
    put("pin_track_y", round(steps[len(steps) // 2] * grid, 3), source, best, len(pin_rects))
    put("pin_band_bottom", round(min(half) * grid, 3), source + ", crossed by half of them",
        len(pin_rects), len(pin_rects))
    put("pin_band_top", round(max(half) * grid, 3), source + ", crossed by half of them",
        len(pin_rects), len(pin_rects))

    # routing layers
    for layer in ("Metal1", "Metal2"):
        values = lef_layer(tech_lef, layer, tech_lef_file.name)
        key = layer.lower()
        source = f"{tech_lef_file.name} LAYER {layer}"
        put(f"{key}_direction", values["direction"], source)
        put(f"{key}_pitch", values["pitch"], source)
        put(f"{key}_offset", values["offset"], source)
        put(f"{key}_width", values["width"], source)
    tracks = platform_tracks(tracks_file.read_text(), tracks_file.name)
    for layer in ("Metal1", "Metal2"):
        x_offset, x_pitch, y_offset, y_pitch = tracks[layer]
        key = layer.lower()
        source = f"ORFS {tracks_file.name} {layer}"
        put(f"{key}_track_x_offset", x_offset, source)
        put(f"{key}_track_x_pitch", x_pitch, source)
        put(f"{key}_track_y_offset", y_offset, source)
        put(f"{key}_track_y_pitch", y_pitch, source)

    # drawn layers of the kit's cells
    layout = db.Layout()
    try:
        layout.read(str(gds_file))
    except RuntimeError as error:
        raise KitError(f"{gds_file}: the kit's cell GDS cannot be read ({error})") from None
    dbu = layout.dbu

    def layer_index(name):
        number, datatype = kit.layer(name)
        return layout.find_layer(number, datatype)

    indexes = {name: layer_index(name) for name in
               ("prBoundary.boundary", "NWell.drawing", "pSD.drawing", "Activ.drawing",
                "Cont.drawing", "Metal1.drawing", "GatPoly.drawing")}
    for name, index in indexes.items():
        if index is None:
            raise KitError(f"{gds_file.name}: layer {name} is not in the kit's cell GDS")

    nwell = Tally()
    psd = Tally()
    fingers = {"n": collections.defaultdict(set), "p": collections.defaultdict(set)}
    outer = {"n": collections.defaultdict(set), "p": collections.defaultdict(set)}
    stacks = {"n": collections.defaultdict(set), "p": collections.defaultdict(set)}
    rails_dbu = (int(round(record["vss_rail_top"][0] / dbu)),
                 int(round(record["vdd_rail_bottom"][0] / dbu)))
    ties = Tally()
    tie_contacts = Tally()
    boundary_count = 0
    edge = {"Activ.drawing": Tally(), "GatPoly.drawing": Tally(), "Metal1.drawing": Tally()}
    seen = 0
    for name in logic_cells:
        cell = layout.cell(name)
        if cell is None:
            raise KitError(f"{gds_file.name}: cell {name} of the LEF is missing")
        seen += 1

        def region(layer_name):
            return db.Region(cell.begin_shapes_rec(indexes[layer_name])).merged()

        boundary = region("prBoundary.boundary")
        if boundary.is_empty():
            continue
        boundary_count += 1
        box = boundary.bbox()
        width = box.width()

        for polygon in region("NWell.drawing").each():
            b = polygon.bbox()
            nwell.add((b.left - box.left, b.bottom, b.right - box.right, b.top))
        psd.add(tuple(sorted((p.bbox().left - box.left, p.bbox().bottom,
                              p.bbox().right - box.right, p.bbox().top)
                             for p in region("pSD.drawing").each())))

        activ = region("Activ.drawing")
        under_rails = [p.bbox() for p in activ.each()
                       if p.bbox().width() == width and (p.bbox().bottom < 0 or p.bbox().top > box.top)]
        ties.add(tuple(sorted((b.bottom, b.top) for b in under_rails)))
        rail_band = db.Region(db.Box(box.left, -box.height(), box.right, 0)) + \
            db.Region(db.Box(box.left, box.top, box.right, 2 * box.top))
        contacts = sorted({(c.bbox().left - box.left, c.bbox().width())
                           for c in (region("Cont.drawing") & rail_band).each()
                           if c.bbox().bottom < 0})
        if len(contacts) >= 2:
            pitch = contacts[1][0] - contacts[0][0]
            tie_contacts.add((contacts[0][0], contacts[0][1], pitch))

        # clearance of inner shapes to the cell's sides
        inner_band = db.Region(db.Box(box.left - width, rails_dbu[0], box.right + width,
                                      rails_dbu[1]))
        for layer_name, tally in edge.items():
            shapes = region(layer_name) & inner_band
            if shapes.is_empty():
                continue
            b = shapes.bbox()
            tally.add(min(b.left - box.left, box.right - b.right))

        # transistor channels, their rows and the contact stacks beside them
        channels = (activ & region("GatPoly.drawing")).merged()
        implant = region("pSD.drawing")
        diffusion = activ - region("GatPoly.drawing")
        contacts_inside = region("Cont.drawing") & inner_band & diffusion
        for channel in channels.each():
            b = channel.bbox()
            kind = "n" if (implant & db.Region(b)).is_empty() else "p"
            fingers[kind][b.height()].add(name)
            outer[kind][b.bottom if kind == "n" else b.top].add(name)
            beside = contacts_inside.interacting(
                diffusion.interacting(db.Region(b.enlarged(1, 0))))
            centres = [c.bbox().center().y for c in beside.each()
                       if b.bottom <= c.bbox().center().y <= b.top]
            if centres:
                stacks[kind][min(centres) if kind == "n" else max(centres)].add(name)

    (nw_left, nw_bottom, nw_right, nw_top), count, total = nwell.mode("NWell")
    source = f"{gds_file.name} NWell.drawing"
    put("nwell_bottom", um(nw_bottom, dbu), source, count, total)
    put("nwell_top", um(nw_top, dbu), source, count, total)
    put("nwell_overhang", um(-nw_left, dbu), source, count, total)
    if nw_right != -nw_left:
        raise KitError(f"{gds_file.name}: NWell overhang differs on the two sides")

    shapes, count, total = psd.mode("pSD")
    source = f"{gds_file.name} pSD.drawing"
    if len(shapes) != 2:
        raise KitError(f"{gds_file.name}: the most common pSD drawing has {len(shapes)} shapes")
    low, high = sorted(shapes, key=lambda s: s[1])
    put("psd_tie_bottom", um(low[1], dbu), source + " over the substrate tie", count, total)
    put("psd_tie_top", um(low[3], dbu), source + " over the substrate tie", count, total)
    put("psd_pmos_bottom", um(high[1], dbu), source + " over the pMOS row", count, total)
    put("psd_pmos_top", um(high[3], dbu), source + " over the pMOS row", count, total)
    put("psd_overhang", um(-low[0], dbu), source, count, total)

    bands, count, total = ties.mode("the ties under the rails")
    source = f"{gds_file.name} Activ.drawing across the cell"
    if len(bands) != 2:
        raise KitError(f"{gds_file.name}: the most common tie drawing has {len(bands)} bands")
    (vss_bottom, vss_top), (vdd_bottom, vdd_top) = sorted(bands)
    put("substrate_tie_bottom", um(vss_bottom, dbu), source + " under VSS", count, total)
    put("substrate_tie_top", um(vss_top, dbu), source + " under VSS", count, total)
    put("well_tie_bottom", um(vdd_bottom, dbu), source + " under VDD", count, total)
    put("well_tie_top", um(vdd_top, dbu), source + " under VDD", count, total)

    (first, size, pitch), count, total = tie_contacts.mode("tie contacts")
    source = f"{gds_file.name} Cont.drawing under the rails"
    put("tie_contact_offset", um(first + size / 2, dbu), source + ", first centre", count, total)
    put("tie_contact_pitch", um(pitch, dbu), source, count, total)

    # device rows: finger widths and the outer edges the kit draws, with the
    # outermost contact of the stacks beside them
    for kind, device in (("n", "nmos"), ("p", "pmos")):
        source = f"{gds_file.name} Activ.drawing under GatPoly.drawing, {device} channels"
        if not fingers[kind]:
            raise KitError(f"{gds_file.name}: no {device} channel found in the kit's cells")
        least, greatest = min(fingers[kind]), max(fingers[kind])
        put(f"{device}_finger_least", um(least, dbu), source + ", least width",
            len(fingers[kind][least]), seen)
        put(f"{device}_finger_greatest", um(greatest, dbu), source + ", greatest width",
            len(fingers[kind][greatest]), seen)
        outermost = min(outer[kind]) if kind == "n" else max(outer[kind])
        put(f"{device}_row_edge", um(outermost, dbu),
            source + (", lowest bottom" if kind == "n" else ", highest top"),
            len(outer[kind][outermost]), seen)
        if not stacks[kind]:
            raise KitError(f"{gds_file.name}: no contact found beside a {device} channel")
        count, value = max((len(cells), -position if kind == "n" else position)
                           for position, cells in stacks[kind].items())
        value = -value if kind == "n" else value
        put(f"{device}_contact_stack_edge", um(value, dbu),
            f"{gds_file.name} Cont.drawing on {device} diffusions, "
            f"{'lowest' if kind == 'n' else 'highest'} centre beside a channel, most common",
            count, seen)

    put("boundary_layer", "prBoundary.boundary", f"{gds_file.name}", boundary_count, seen)
    for layer_name, tally in edge.items():
        values = tally.counts
        if not values:
            raise KitError(f"{gds_file.name}: no {layer_name} shapes inside the kit's cells")
        least = min(values)
        put(f"side_clearance_{layer_name.split('.')[0].lower()}", um(least, dbu),
            f"{gds_file.name} {layer_name}, least distance to a cell side", values[least],
            sum(values.values()))
    return record


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

BANNER = """\
# ----------------------------------------------------------------------------
# kit_template.py
# Cell template measured from the SG13G2 kit
# ----------------------------------------------------------------------------
# Generated by updownflops/template.py from the kit's sg13g2_stdcell.lef,
# sg13g2_tech.lef, sg13g2_stdcell.gds and the flow platform's make_tracks.tcl.
# Do not edit; run 'make template' and commit the result.
#
# Each entry is (value, source, cells with this value, cells measured).
# Lengths are in um.
"""


def format_record(record):
    width = max(len(name) for name in record) + 3
    lines = [BANNER, "TEMPLATE = {"]
    for name, (value, source, count, total) in record.items():
        key = f'"{name}":'
        lines.append(f"    {key:<{width}} ({value!r}, {source!r}, {count}, {total}),")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the cell template from the kit")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        record = measure(Kit(args.kit))
        write_atomic(Path(args.out), format_record(record))
    except GeneratorError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
