# ----------------------------------------------------------------------------
# test_checker.py
# Checker limits on edited copies of built cells
# ----------------------------------------------------------------------------

import ast
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from conftest import CASES, ROOT, run_build
from updownflops import kinds
from updownflops.check import checker, checkread, checkroute
from updownflops.check.checker import Check, check_cell
from updownflops.check.checkread import CheckerError, read_schematic
from updownflops.kit import Kit
from updownflops.layout import routemodel

STEP = checkread.nm(Kit().rule("grid"))
CELLS = {
    "detclkdrv_2":       None,
    "inverter":          CASES / "inverter.cdl",
    "inverter_pair":     CASES / "inverter_pair.cdl",
    "pipe_nets":         CASES / "pipe_nets.cdl",
    "nand2":             CASES / "nand2.cdl",
    "tgate_pair":        CASES / "tgate_pair.cdl",
    "clocked_inverter":  CASES / "clocked_inverter.cdl",
    "inverter_quad":     CASES / "inverter_quad.cdl",
    "inverter_pair_step": CASES / "inverter_pair_step.cdl",
    "delay_stage":       CASES / "delay_stage.cdl",
}
LIFTED = "inverter_pair_metal2"
SPLIT = "split_gate"


class Built:
    """Paths of one built cell, and its clean drawing read back."""

    def __init__(self, kit, cell, gds, placement, routing, schematic):
        self.kit = kit
        self.cell = cell
        self.gds = gds
        self.placement = placement
        self.routing = routing
        self.schematic = schematic
        self.geometry = Check(kit, cell, gds, placement, routing, schematic)
        self.drawing = self.geometry.drawing
        self.frame = self.geometry.frame

    def findings(self, gds=None, placement=None, routing=None, schematic=None):
        return check_cell(self.kit, self.cell, gds or self.gds, placement or self.placement,
                          routing or self.routing, schematic or self.schematic)

    def kinds(self, **paths):
        return {finding.kind for finding in self.findings(**paths)}

    def polygon(self, layer, point):
        found = [p for p in getattr(self.drawing, layer).each() if p.inside(point)]
        assert len(found) == 1, (layer, point)
        return found[0]

    def node(self, column, track):
        return db.Point(self.geometry.x[column], self.geometry.y[track])

    def label(self, name):
        return self.drawing.labels[name][0]

    def contacts(self, role):
        roles = checkroute.contact_roles(self.geometry)
        return [c.bbox() for c, r in zip(self.geometry.extraction.contacts, roles) if r == role]


def built_cell(kit, build, cell, schematic):
    return Built(kit, cell, build / "gds" / f"{cell}.gds",
                 build / "cells" / cell / "placement.txt", build / "cells" / cell / "routing.txt",
                 schematic or ROOT / "cells" / f"{cell}.cdl")


# inverter_pair drawn from these records, with its inner net M lifted into
# Metal2 nodes on track 4 and vias on column 0 and above the pad of column 3;
# column 4 sits 40 nm further right than the router would put it, so that
# the via landing keeps M1.b from the output's Metal1
LIFTED_PLACEMENT = f"""cell {LIFTED}
schematic {LIFTED}.cdl
solver ortools workers 1 seed 1 limit 20.0
stage width OPTIMAL objective 2 bound 2 dtime 0.0001
tracks 8
slots 2
breaks -
device MN1 n slot 0 flip 0 gate A left M right VSS w 720 l 130
device MP1 p slot 0 flip 0 gate A left M right VDD w 1080 l 130
device MN2 n slot 1 flip 1 gate M left Y right VSS w 720 l 130
device MP2 p slot 1 flip 1 gate M left Y right VDD w 1080 l 130
demand 4 2 4 1 4
"""
LIFTED_NODES = ["0 0 M tall", "0 1 M wide", "0 2 M narrow", "0 3 M narrow", "0 4 M via",
                "0 5 M narrow", "0 6 M tall", "0 7 M tall", "1 2 A wide", "1 3 A wide",
                "2 0 VSS wide", "2 1 VSS wide", "2 6 VDD tall", "2 7 VDD tall", "3 3 M tall",
                "3 4 M via", "4 0 Y tall", "4 1 Y tall", "4 2 Y narrow", "4 3 Y narrow",
                "4 4 Y narrow", "4 5 Y narrow", "4 6 Y wide", "4 7 Y wide"]
LIFTED_ROUTING = f"""cell {LIFTED}
solver z3 seed 1
rlimit 40000000 used 1 margin 39999999
checks 1 shortest proved
margin_columns 0
sites 4
grid 5 8
nets M VSS VDD Y A
loose 2 0 1 2
column_x 295 685 940 1280 1660
track_y TRACKS
level 1 3 4
level 3 3 4
pad 1 3
pad 3 3
poly 1 3 A
poly 1 4 A
poly 3 3 M
poly 3 4 M
pin A 1 2
pin Y 4 6
""" + "".join(f"metal2 {column} 4 M\n" for column in range(4)) + \
    "".join(f"node {node}\n" for node in LIFTED_NODES) + f"length {len(LIFTED_NODES)}\n"


# one column whose nMOS and pMOS take the gates A and B, drawn from these
# records: A on the two lower levels with its pad, B on the two upper ones
# with no pad, so that the column is cut between levels 3 and 4; B is a
# net of the schematic alone, which the checker's own reader takes
SPLIT_SCHEMATIC = f""".SUBCKT {SPLIT} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=420n l=130n ng=1
.ENDS
"""
SPLIT_PLACEMENT = f"""cell {SPLIT}
schematic {SPLIT}.cdl
solver ortools workers 1 seed 1 limit 20.0
stage width OPTIMAL objective 1 bound 1 dtime 0.0000
tracks 8
slots 1
breaks -
device MN1 n slot 0 flip 0 gate A left Y right VSS w 420 l 130
device MP1 p slot 0 flip 0 gate B left Y right VDD w 420 l 130
demand 2 1 2
"""
SPLIT_NODES = ["0 0 Y tall"] + [f"0 {track} Y narrow" for track in range(1, 6)] + \
    ["0 6 Y wide", "0 7 Y wide", "1 2 A wide", "1 3 A wide", "2 0 VSS wide", "2 7 VDD wide"]
SPLIT_ROUTING = f"""cell {SPLIT}
solver z3 seed 1
rlimit 40000000 used 1 margin 39999999
checks 1 shortest proved
margin_columns 0
sites 3
grid 3 8
nets Y VSS VDD A B
loose 2 0
column_x 395 785 1040
track_y TRACKS
level 1 2 3 4 5
pad 1 2
poly 1 2 A
poly 1 3 A
poly 1 4 B
poly 1 5 B
pin A 1 2
pin Y 0 6
""" + "".join(f"node {node}\n" for node in SPLIT_NODES) + f"length {len(SPLIT_NODES)}\n"


def drawn_cell(kit, build, cell, placement, routing, schematic, ports):
    """A cell drawn by the generator from records given in this file."""
    from updownflops import geometry, records
    from updownflops.layout import draw

    grid = geometry.load_grid(kit)
    folder = build / "cells" / cell
    folder.mkdir(parents=True)
    (folder / "placement.txt").write_text(placement)
    (folder / "routing.txt").write_text(
        routing.replace("TRACKS", " ".join(str(y) for y in grid.tracks)))
    path = build / f"{cell}.cdl"
    path.write_text(schematic)
    routing, sites = records.read_routing(folder / "routing.txt")
    draw.draw(kit, grid, records.read_placement(folder / "placement.txt"), routing, sites,
              ports, build / "gds" / f"{cell}.gds")
    return built_cell(kit, build, cell, path)


class Builds(dict):
    """Built cells by name; a cell that did not build fails each test that asks for it."""

    def __init__(self):
        super().__init__()
        self.failed = {}

    def __getitem__(self, cell):
        if cell in self.failed:
            pytest.fail(f"cell {cell} did not build:\n{self.failed[cell]}")
        return super().__getitem__(cell)


@pytest.fixture(scope="session")
def built(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("checker")

    def run(cell):
        schematic = CELLS[cell]
        extra = ["--schematic", str(schematic)] if schematic else []
        return run_build(cell, "--build", str(build), *extra)

    # two builds at a time
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(CELLS, pool.map(run, CELLS)))
    cells = Builds()
    for cell, result in results.items():
        if result.returncode:
            cells.failed[cell] = result.stdout + result.stderr
        else:
            cells[cell] = built_cell(kit, build, cell, CELLS[cell])
    lifted = (CASES / "inverter_pair.cdl").read_text().replace("inverter_pair", LIFTED)
    cells[LIFTED] = drawn_cell(kit, build, LIFTED, LIFTED_PLACEMENT, LIFTED_ROUTING, lifted,
                               ["A", "Y", "VDD", "VSS"])
    cells[SPLIT] = drawn_cell(kit, build, SPLIT, SPLIT_PLACEMENT, SPLIT_ROUTING,
                              SPLIT_SCHEMATIC, ["A", "Y", "VDD", "VSS"])
    return cells


def edited(cell, folder, name, changes):
    """Paths of a copy of the cell; each change edits a layer, the labels,
    the whole layout or a record."""
    paths = {}
    layers = [(layer, change) for layer, change in changes if layer not in ("placement", "routing")]
    for record, change in changes:
        if record in ("placement", "routing"):
            path = folder / f"{name}_{record}.txt"
            path.write_text(change(getattr(cell, record).read_text()))
            paths[record] = path
    if layers:
        layout = db.Layout()
        layout.read(str(cell.gds))
        top = layout.cell(cell.cell)
        for layer, change in layers:
            if layer == "layout":
                change(layout, top)
                continue
            index = layout.find_layer(*cell.kit.layer(layer))
            if index is None:
                index = layout.layer(*cell.kit.layer(layer))
            shapes = top.shapes(index)
            if layer == "Metal1.text":
                texts = change([shape.text for shape in shapes.each() if shape.is_text()])
                shapes.clear()
                for text in texts:
                    shapes.insert(text)
                continue
            region = change(db.Region(shapes).merged())
            shapes.clear()
            shapes.insert(region)
        paths["gds"] = folder / f"{name}.gds"
        layout.write(str(paths["gds"]))
    return paths


def add(*boxes):
    return lambda region: region + db.Region([b for b in boxes if not b.empty() and b.area()])


def cut(*boxes):
    return lambda region: region - db.Region([b for b in boxes if not b.empty() and b.area()])


def move(polygon, dx, dy):
    return lambda region: region - db.Region(polygon) + db.Region(polygon.moved(dx, dy))


def replace(polygon, box):
    return lambda region: region - db.Region(polygon) + db.Region(box)


def squeeze(between, depth):
    """Everything above y 'between' moved down by depth, in the layout and
    in the record's tracks."""
    def layout_change(layout, top):
        far = 100_000
        below = db.Region(db.Box(-far, -far, far, between))
        above = db.Region(db.Box(-far, between, far, far))
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(((region & below) + (region & above).moved(0, -depth)).merged())
            for text in texts:
                shapes.insert(text.moved(0, -depth) if text.y > between else text)

    def record_change(text):
        line = next(line for line in text.splitlines() if line.startswith("track_y "))
        values = [int(value) for value in line.split()[1:]]
        moved = [value - depth if value > between else value for value in values]
        return text.replace(line, " ".join(["track_y"] + [str(value) for value in moved]))

    return [("layout", layout_change), ("routing", record_change)]


def record_line(line):
    """A line added to the routing record ahead of its length."""
    return lambda text: text.replace("\nlength ", f"\n{line}\nlength ")


# ----------------------------------------------------------------------------
# clean builds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_clean_builds_have_no_findings(built, cell):
    # tgate_pair and detclkdrv_2 join gates by poly jumpers, and the nets of
    # pipe_nets are named with a bar
    assert built[cell].findings() == []


def test_bar_net_reaches_the_records(built):
    cell = built["pipe_nets"]
    assert "mid|a" in cell.routing.read_text().split()
    assert "mid|a" in cell.placement.read_text().split()


def test_split_column_is_clean(built):
    assert built[SPLIT].findings() == []


def test_lifted_net_is_clean_but_for_the_pin_under_it(built):
    # the router never lifts a net over a pin column; this copy does, to give
    # the Metal2 checks a run of nodes
    findings = built[LIFTED].findings()
    assert [(f.kind, f.message.split(" at ")[0]) for f in findings] == [("pin", "pin A")]
    assert findings[0].message.endswith("lies under Metal2")


def test_kinds_are_the_generator_kinds():
    assert checker.KINDS == kinds.ALL
    assert set(routemodel.KINDS) | set(kinds.PLACER) <= set(checker.KINDS)
    checked = [kind for names, _ in checker.CHECKS for kind in names]
    assert sorted(checked) == sorted(checker.KINDS)


CHECKER_MODULES = sorted(path.stem for path in (ROOT / "updownflops" / "check").glob("*.py"))


def imported_modules(path, package):
    """Every module that a source file imports, relative imports resolved
    against its package."""
    parts = package.split(".")
    imported = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = parts[:len(parts) - node.level + 1]
                base = ".".join(parent + ([node.module] if node.module else []))
            if node.module is None:
                imported |= {f"{base}.{alias.name}" for alias in node.names}
            else:
                imported.add(base)
    return imported


@pytest.mark.parametrize("module", CHECKER_MODULES)
def test_checker_imports_nothing_of_the_generator(module):
    # the kinds and the kit's rule values, and the checker's own modules
    allowed = {"updownflops.kinds", "updownflops.kit", "updownflops.kit_template",
               "updownflops.errors", "klayout.db"}
    imported = imported_modules(ROOT / "updownflops" / "check" / f"{module}.py",
                                "updownflops.check")
    assert not {name for name in imported if name.startswith("updownflops.layout")}
    foreign = {name for name in imported
               if name not in allowed and not name.startswith("updownflops.check.")
               and name.split(".")[0] not in sys.stdlib_module_names}
    assert not foreign, foreign


def test_relative_imports_resolve_to_their_package(tmp_path):
    source = tmp_path / "module.py"
    source.write_text("from ..layout import draw\nfrom ..kit import Kit\nfrom .checkread import at\n"
                      "from . import checkroute\n")
    assert imported_modules(source, "updownflops.check") == {
        "updownflops.layout", "updownflops.kit", "updownflops.check.checkread",
        "updownflops.check.checkroute"}


# ----------------------------------------------------------------------------
# each kind one grid step past its limit
# ----------------------------------------------------------------------------
# Each case edits a clean cell by a distance 'step'. With step 0 the edit
# sits at the rule's limit and the kind must pass, with one grid step it
# must fail. Other kinds may fail on either copy.

def on_grid(value):
    return int(math.ceil(value / STEP)) * STEP


def off_grid_contact(c, step):
    contact = c.contacts("gate")[0]
    return [("Cont.drawing", move(db.Polygon(contact), step, 0))]


def pad_near_activ(c, step):
    contact = c.contacts("gate")[0]
    activ = c.polygon("activ", db.Point(contact.center().x, c.geometry.y[0])).bbox()
    return [("Activ.drawing", add(db.Box(activ.left, activ.top, activ.right,
                                         contact.bottom - c.frame.pad_activ_space + step)))]


def shorted(c, step):
    # a bar from A's Metal1 toward Y's, one grid step short of it at the limit,
    # on whichever side Y lies
    polygon = c.polygon("metal", c.label("A"))
    high = polygon.bbox().bottom + c.frame.narrow
    a = (db.Region(polygon) & db.Region(db.Box(-10_000, polygon.bbox().bottom, 10_000, high))).bbox()
    y = c.polygon("metal", c.label("Y"))
    left = (db.Region(y) & db.Region(db.Box(-10_000, a.bottom, a.left, high))).bbox()
    if not left.empty():
        return [("Metal1.drawing", add(db.Box(left.right + STEP - step, a.bottom, a.left, high)))]
    right = (db.Region(y) & db.Region(db.Box(a.right, a.bottom, 10_000, high))).bbox()
    return [("Metal1.drawing", add(db.Box(a.right, a.bottom, right.left - STEP + step, high)))]


def top_contact(c):
    # the highest contact of a signal, whose Metal1 stays below the VDD rail
    signals = [b for b in c.contacts("diffusion")
               if c.polygon("metal", b.center()).bbox().top < c.frame.vdd[0]]
    return max(signals, key=lambda b: (b.top, -b.left))


def endcap_on_x(c, step):
    # Metal1 flush with the top of the contact, one end cap beyond it in x
    contact = top_contact(c)
    endcap = c.frame.metal_endcap
    metal = c.polygon("metal", contact.center()).bbox()
    left, right = contact.left - endcap + step, contact.right + endcap
    return [("Metal1.drawing", cut(db.Box(metal.left, contact.top, metal.right, metal.top),
                                   db.Box(metal.left, contact.bottom, left, contact.top),
                                   db.Box(right, contact.bottom, metal.right, contact.top))),
            ("Metal1.drawing", add(db.Box(left, contact.bottom, right, contact.top)))]


def endcap_on_y(c, step):
    # Metal1 flush with the contact in x, one end cap above it
    contact = top_contact(c)
    endcap = c.frame.metal_endcap
    metal = c.polygon("metal", contact.center()).bbox()
    top = contact.top + endcap - step
    return [("Metal1.drawing", cut(db.Box(metal.left, contact.bottom, contact.left, metal.top),
                                   db.Box(contact.right, contact.bottom, metal.right, metal.top),
                                   db.Box(metal.left, top, metal.right, max(metal.top, top)))),
            ("Metal1.drawing", add(db.Box(contact.left, contact.bottom, contact.right, top)))]


def poly_enclosure(c, step):
    contact = c.contacts("gate")[0]
    edge = contact.right + c.frame.poly_enclosure - step
    return [("GatPoly.drawing", cut(db.Box(edge, contact.bottom - 500, contact.right + 500,
                                           contact.top + 500)))]


def activ_enclosure(c, step):
    contact = min(c.contacts("diffusion"), key=lambda b: (b.bottom, b.left))
    activ = c.polygon("activ", contact.center()).bbox()
    return [("Activ.drawing", cut(db.Box(activ.left, activ.bottom, activ.right,
                                         contact.bottom - c.frame.activ_enclosure + step)))]


def space_h(c, step):
    # A's Metal1 moved to the Metal1 space beside Y's
    a = c.polygon("metal", c.label("A"))
    y = c.polygon("metal", c.label("Y"))
    box = a.bbox()
    facing = (db.Region(y) & db.Region(db.Box(-10_000, box.bottom, box.left, box.top))).bbox()
    return [("Metal1.drawing", move(a, facing.right + c.frame.metal_space - step - box.left, 0))]


def space_v(c, step):
    f = c.frame
    a = c.polygon("metal", c.label("A")).bbox()
    x = a.center().x
    bottom = a.top + f.metal_space - step
    return [("Metal1.drawing", add(db.Box(x - f.narrow // 2, bottom, x + f.narrow // 2,
                                          bottom + f.narrow)))]


# Metal1 of its own, clear of the cell's, for the cases that need a shape
# of known corners; it adds findings of other kinds only
ASIDE = db.Point(-20_000, 2_000)


def space_d(c, step):
    # corner to corner, the least x offset on the grid that keeps the space
    f = c.frame
    dy = on_grid(f.metal_space * 0.7)
    dx = on_grid(math.sqrt(f.metal_space ** 2 - dy ** 2))
    a = db.Box(ASIDE.x, ASIDE.y, ASIDE.x + 600, ASIDE.y + 600)
    left, top = a.right + dx - step, a.bottom - dy
    return [("Metal1.drawing", add(a, db.Box(left, top - f.narrow, left + f.narrow, top)))]


def notch(c, step):
    # a finger joined to a bar at the top, the Metal1 space off its side
    f = c.frame
    a = db.Box(ASIDE.x, ASIDE.y, ASIDE.x + 600, ASIDE.y + 1000)
    finger = a.right + f.metal_space - step
    return [("Metal1.drawing", add(a, db.Box(finger, a.bottom, finger + f.narrow, a.top),
                                   db.Box(a.right, a.top - f.narrow, finger, a.top)))]


def pin_size(turned):
    # the VSS pin cut down to a Via1 landing, shortened by the step
    def case(c, step):
        width, height = c.frame.landing[::-1] if turned else c.frame.landing
        label = c.label("VSS")
        pin = c.polygon("pin", label)
        box = db.Box(label.x - width // 2, label.y - height // 2, label.x + width // 2,
                     label.y + height // 2 - step)
        return [("Metal1.pin", replace(pin, box))]
    case.__name__ = f"pin_size_{'turned' if turned else 'upright'}"
    return case


def area(c, step):
    # a rectangle of exactly the Metal1 area, both sides on the grid
    f = c.frame
    width = next(w for w in range(f.narrow, f.metal_area, STEP)
                 if f.metal_area % w == 0 and (f.metal_area // w) % STEP == 0)
    a = c.polygon("metal", c.label("A"))
    box = a.bbox()
    return [("Metal1.drawing", replace(a, db.Box(box.left, box.bottom, box.left + width,
                                                 box.bottom + f.metal_area // width - step)))]


def narrow(c, step):
    # long enough to keep the Metal1 area at the least width
    f = c.frame
    a = c.polygon("metal", c.label("A"))
    box = a.bbox()
    return [("Metal1.drawing", replace(a, db.Box(box.left, box.bottom,
                                                 box.left + f.narrow - step,
                                                 box.bottom + on_grid(f.metal_area / f.narrow))))]


def boundary(c, step):
    box = c.drawing.boundary.bbox()
    wider = db.Box(box.left, box.bottom, box.right + step, box.top)
    return [("prBoundary.boundary", lambda region: db.Region(wider))]


def activ_side(c, step):
    contact = min(c.contacts("diffusion"), key=lambda b: (b.bottom, b.left))
    activ = c.polygon("activ", contact.center()).bbox()
    return [("Activ.drawing", add(db.Box(c.frame.activ_side - step, activ.bottom, activ.left,
                                         activ.top)))]


def poly_side(c, step):
    # a poly stub between the rows, the side clearance off the left side
    f = c.frame
    y = (c.geometry.y[3] + c.geometry.y[4]) // 2
    left = f.poly_side - step
    return [("GatPoly.drawing", add(db.Box(left, y - f.pad // 2, left + f.pad, y + f.pad // 2)))]


def off_grid_metal(c, step):
    return [("Metal1.drawing", move(c.polygon("metal", c.label("A")), step, 0))]


def gate_length(c, step):
    channel = c.geometry.extraction.channels[0].box
    return [("GatPoly.drawing", cut(db.Box(channel.left, channel.bottom, channel.left + step,
                                           channel.top)))]


def contact_to_gate(c, step):
    # a poly stub below the Activ, the contact-to-gate space under a contact
    contact = min(c.contacts("diffusion"), key=lambda b: (b.bottom, b.left))
    top = contact.bottom - c.frame.contact_gate_space + step
    return [("GatPoly.drawing", add(db.Box(contact.left, top - 100, contact.right, top)))]


def poly_to_activ(c, step):
    # an Activ stub below the nMOS diffusion, beside the gate's end cap
    channel = min((ch.box for ch in c.geometry.extraction.channels), key=lambda b: b.bottom)
    edge = channel.left - c.frame.poly_activ_space + step
    return [("Activ.drawing", add(db.Box(edge - 200, channel.bottom - 100, edge,
                                         channel.bottom)))]


def activ_step(c, step):
    # the 740 nm nMOS reaches past the shared diffusion above the 640 nm one;
    # the step of its Activ keeps Gat.d from the narrower gate's poly
    channels = sorted((ch.box for ch in c.geometry.extraction.channels if ch.kind == "n"),
                      key=lambda b: b.height())
    narrow, wide = channels[0], channels[-1]
    above = c.drawing.activ & db.Region(db.Box(narrow.right, narrow.top, wide.left, wide.top))
    edge = above.bbox().left
    assert edge - narrow.right == c.frame.poly_activ_space
    return [("Activ.drawing", add(db.Box(edge - step, narrow.top, edge, wide.top)))]


def open_net(c, step):
    # a cut across Y's Metal1 between two tracks
    y = c.polygon("metal", c.label("Y")).bbox()
    middle = (c.geometry.y[4] + c.geometry.y[5]) // 2
    return [("Metal1.drawing", cut(db.Box(y.left, middle, y.right, middle + step)))]


def open_gate(c, step):
    # a cut across the nMOS gate of A between its Activ and its lowest level
    check = c.geometry
    device = next(d for d in check.placement.devices if d.kind == "n" and d.gate == "A")
    channel = check.device_channel(device).box
    low = channel.top + c.frame.poly_endcap
    return [("GatPoly.drawing", cut(db.Box(channel.left - 100, low, channel.right + 100,
                                           low + step)))]


def split_levels(c):
    """Column and lower track of each pair of neighbouring poly levels that
    the record gives to two nets."""
    poly = c.geometry.routing.poly
    return [(column, track) for (column, track), net in sorted(poly.items())
            if poly.get((column, track + 1)) not in (None, net)]


def cut_gap(c):
    column, track = split_levels(c)[0]
    f, x, y = c.frame, c.geometry.x[column], c.geometry.y
    return x, y[track] + f.poly_width // 2, y[track + 1] - f.poly_width // 2


def poly_space(c, step):
    # the tracks above a split column squeezed until its two nodes are Gat.b apart
    column, track = split_levels(c)[0]
    y = c.geometry.y
    _, low, high = cut_gap(c)
    return squeeze((y[track] + y[track + 1]) // 2, high - low - c.frame.poly_space + step)


def cut_space(c, step):
    # the lower piece of a split column grown up to Gat.b below the upper one
    f = c.frame
    x, low, high = cut_gap(c)
    half = f.poly_width // 2
    return [("GatPoly.drawing", add(db.Box(x - half, low, x + half,
                                           high - f.poly_space + step)))]


def jumper_place(c):
    column, track = min(c.geometry.routing.jumpers)
    return column, track


def jumper_width(c, step):
    # a bite out of the top of a jumper above the diffusion column it crosses
    column, track = jumper_place(c)
    x = c.geometry.x[column + 1]
    top = c.geometry.y[track] + c.frame.poly_width // 2
    return [("GatPoly.drawing", cut(db.Box(x - 50, top - step, x + 50, top)))]


def metal2_beside_pin(c, step):
    # a Metal2 run whose edge meets the side of the pin of A, then one step over it
    f = c.frame
    band = c.polygon("pin", c.label("A")).bbox()
    y = c.geometry.y[0]
    box = db.Box(band.right - step, y - f.metal2_width // 2, band.right - step + 3 * f.metal2_width,
                 y + f.metal2_width // 2)
    return [("Metal2.drawing", add(box))]


def pad_beside(c, step):
    # a poly square beside a pad, Gat.b from it; the first pad and side with
    # no other poly within Gat.b of the square
    f, x, y = c.frame, c.geometry.x, c.geometry.y
    half = f.poly_width // 2
    for column, track in sorted(c.geometry.routing.pads):
        pad = db.Region(checkread.box_at(x[column], y[track], f.pad, f.pad))
        for side in (1, -1):
            centre = x[column] + side * (f.pad // 2 + f.poly_space - step + half)
            square = db.Box(centre - half, y[track] - half, centre + half, y[track] + half)
            near = db.Region(square.enlarged(f.poly_space, f.poly_space))
            if (c.drawing.poly.interacting(near) - c.drawing.poly.interacting(pad)).is_empty() \
                    and (c.drawing.activ & near).is_empty():
                return [("GatPoly.drawing", add(square))]
    raise AssertionError("no pad has room beside it")


def margin_past(side):
    # a node added one column past the widest reach of the record, with a
    # margin that holds it or one column less
    def case(c, step):
        check = c.geometry
        routing = check.routing
        spans = check.terminal_columns()
        columns = [(column, net) for table in (routing.node, routing.poly, routing.metal2)
                   for (column, _), net in table.items()]
        columns += [(column + end, net) for (column, _), net in routing.jumpers.items()
                    for end in (0, 2)]
        need = max(max(min(spans[net]) - column, column - max(spans[net]), 0)
                   for column, net in columns if net not in checkread.SUPPLIES)
        edges = [(net, (max if side > 0 else min)(spans[net]) + side * need)
                 for net in sorted(routing.pins)]
        net, column, track = next(
            (net, edge + side, track) for net, edge in edges for track in range(routing.tracks)
            if 0 <= edge + side < routing.columns and (edge + side, track) not in routing.node)
        reach = need + 1 - step // STEP

        def record(text):
            text = re.sub(r"\nmargin_columns \S+\n", f"\nmargin_columns {reach}\n", text)
            text = text.replace(f"\nlength {routing.length}\n",
                                f"\nlength {routing.length + 1}\n")
            return record_line(f"node {column} {track} {net} narrow")(text)
        return [("routing", record)]
    case.__name__ = f"margin_{'right' if side > 0 else 'left'}"
    return case


def pin_band(above):
    # the pin of A moved onto the two tracks below or above the kit's pin
    # band, its edge on the band, stretched to hold a Via1 landing on the
    # nearest platform track that keeps the landing clear of the band
    def case(c, step):
        f, check = c.frame, c.geometry
        column, _ = check.routing.pins["A"]
        x, y = check.x[column], check.y
        low, high = f.pin_band
        side, half, reach = f.landing[0] // 2, f.landing[1] // 2, f.narrow // 2
        platform = f.platform_tracks()
        if above:
            track = min(t for t, level in enumerate(y) if level > high)
            landing = min(level for level in platform if level - half >= high + STEP)
            box = db.Box(x - side, high + step, x + side,
                         max(y[track + 1] + reach, landing + half))
        else:
            track = max(t for t, level in enumerate(y) if level < low) - 1
            landing = max(level for level in platform if level + half <= low - STEP)
            box = db.Box(x - side, min(y[track] - reach, landing - half), x + side, low - step)
        pin = c.polygon("pin", c.label("A"))
        centre = box.center()

        def labels(texts):
            return [db.Text(t.string, db.Trans(centre.x, centre.y)) if t.string == "A" else t
                    for t in texts]

        def record(text):
            # the nodes of the old place keep their post shape under another name
            text = re.sub(r"\n(node \d+ \d+ A) pin\n", r"\n\1 wide\n", text)
            text = re.sub(r"\n(node \d+ \d+ A) pin\n", r"\n\1 wide\n", text)
            return re.sub(r"\npin A \d+ \d+\n", f"\npin A {column} {track}\n", text)
        return [("Metal1.pin", replace(pin, box)), ("Metal1.drawing", add(box)),
                ("Metal1.text", labels), ("routing", record)]
    case.__name__ = f"pin_band_{'above' if above else 'below'}"
    return case


def metal2_endcap(c, step):
    # Metal2 cut back to the end cap beyond the first via, then one step more
    f = c.frame
    via = c.node(*min(c.geometry.routing.metal2))
    end = via.x - f.via // 2 - f.metal2_endcap + step
    return [("Metal2.drawing", cut(db.Box(end - 500, via.y - 500, end, via.y + 500)))]


def demand(c, step):
    # the pin column of A demands one track more than the pin and pad
    f = c.frame
    column, track = c.geometry.routing.pins["A"]
    used = sum(checkread.covered(c.drawing.metal, checkread.box_at(
        c.geometry.x[column], y, f.narrow, f.narrow)) for y in c.geometry.y)
    used += sum(checkread.covered(c.drawing.poly, checkread.box_at(
        c.geometry.x[column], c.geometry.y[level], f.poly_width, f.poly_width))
        for level in c.geometry.routing.levels.get(column, []))

    def record(text):
        line = next(line for line in text.splitlines() if line.startswith("demand "))
        values = line.split()
        values[1 + column] = str(used)
        return text.replace(line, " ".join(values))

    x, y = c.geometry.x[column], c.geometry.y[track + 1]
    half = f.narrow // 2
    return [("placement", record),
            ("Metal1.drawing", cut(db.Box(x - f.wide, y + half - step, x + f.wide, y + half)))]


def demand_under_jumper(c, step):
    # the diffusion column under a jumper demands what it holds, the jumper
    # counted; a bite out of the jumper there leaves it one short
    f = c.frame
    column, track = min(c.geometry.routing.jumpers)
    crossed = column + 1
    x = c.geometry.x[crossed]
    used = sum(checkread.covered(c.drawing.metal, checkread.box_at(x, y, f.narrow, f.narrow))
               for y in c.geometry.y)
    used += sum(checkread.covered(c.drawing.poly, checkread.box_at(x, y, f.poly_width,
                                                                   f.poly_width))
                for y in c.geometry.y)

    def record(text):
        line = next(line for line in text.splitlines() if line.startswith("demand "))
        values = line.split()
        values[1 + crossed] = str(used)
        return text.replace(line, " ".join(values))

    top = c.geometry.y[track] + f.poly_width // 2
    return [("placement", record),
            ("GatPoly.drawing", cut(db.Box(x - 50, top - step, x + 50, top)))]


def rail(c, step):
    width = c.drawing.boundary.bbox().width()
    top = c.frame.vss[1]
    return [("Metal1.drawing", add(db.Box(0, top, width, top + step)))]


def well(c, step):
    nwell = c.drawing.nwell.bbox()
    return [("NWell.drawing", add(db.Box(nwell.left, nwell.bottom - step, nwell.right,
                                         nwell.bottom)))]


def tie(c, step):
    width = c.drawing.boundary.bbox().width()
    top = c.frame.substrate_tie[1]
    return [("Activ.drawing", cut(db.Box(0, top - step, width, top)))]


def stray_metal2(c, step):
    return [("Metal2.drawing", add(db.Box(0, 1000, 400, 1000 + step)))]


CASES_BY_KIND = [
    ("shared_diffusion", "inverter",      gate_length),
    ("shared_diffusion", "inverter",      contact_to_gate),
    ("demand",           "inverter",      demand),
    ("demand",           "detclkdrv_2",   demand_under_jumper),
    ("terminal",         "inverter",      off_grid_contact),
    ("terminal",         "inverter",      pad_near_activ),
    ("connect",          "inverter",      open_gate),
    ("overlap",          "inverter",      shorted),
    ("endcap",           "inverter",      endcap_on_x),
    ("endcap",           "inverter",      endcap_on_y),
    ("endcap",           "inverter",      poly_enclosure),
    ("endcap",           "inverter",      activ_enclosure),
    ("spacing_h",        "inverter",      space_h),
    ("spacing_v",        "inverter",      space_v),
    ("spacing_d",        "inverter",      space_d),
    ("pin",              "inverter",      pin_size(False)),
    ("pin",              "inverter",      pin_size(True)),
    ("pin",              "inverter",      pin_band(False)),
    ("pin",              "inverter",      pin_band(True)),
    ("pin",              "inverter",      metal2_beside_pin),
    ("min_area",         "inverter",      area),
    ("min_area",         "inverter",      narrow),
    ("poly",             SPLIT,           poly_space),
    ("pad_beside",       "detclkdrv_2",   pad_beside),
    ("jumper",           "detclkdrv_2",   jumper_width),
    ("cut",              SPLIT,           cut_space),
    ("margin",           "inverter_pair", margin_past(1)),
    ("margin",           "inverter_pair", margin_past(-1)),
    ("metal2",           LIFTED,          metal2_endcap),
    ("metal2",           "inverter",      stray_metal2),
    ("width",            "inverter",      boundary),
    ("width",            "inverter",      activ_side),
    ("width",            "inverter",      poly_side),
    ("grid",             "inverter",      off_grid_metal),
    ("notch",            "inverter",      notch),
    ("gate_space",       "inverter",      poly_to_activ),
    ("gate_space",       "inverter_pair_step", activ_step),
    ("connectivity",     "inverter",      open_net),
    ("rails",            "inverter",      rail),
    ("wells",            "inverter",      well),
    ("ties",             "inverter",      tie),
]


@pytest.mark.parametrize("kind, cell, case", CASES_BY_KIND,
                         ids=[f"{kind}-{case.__name__}" for kind, _, case in CASES_BY_KIND])
def test_kind_fails_one_step_past_its_limit(built, tmp_path, kind, cell, case):
    cell = built[cell]
    limit = cell.kinds(**edited(cell, tmp_path, "limit", case(cell, 0)))
    broken = cell.kinds(**edited(cell, tmp_path, "broken", case(cell, STEP)))
    assert kind not in limit
    assert kind in broken


def test_jumper_of_the_record_is_drawn(built, tmp_path):
    # a record jumper where the layout has none, between two levels it could use
    cell = built["detclkdrv_2"]
    routing = cell.geometry.routing
    column, track = next((c, t) for c in sorted(routing.levels) for t in routing.levels[c]
                         if t in routing.levels.get(c + 2, []) and (c, t) not in routing.jumpers)
    net = routing.poly.get((column, track), routing.nets[0])
    paths = edited(cell, tmp_path, "jumper",
                   [("routing", record_line(f"jumper {column} {track} {net}"))])
    messages = [f.message for f in cell.findings(**paths) if f.kind == "jumper"]
    assert f"jumper ({column}, {track}) of {net} is not drawn 0.130 um wide from column " \
           f"{column} to {column + 2}" in messages


def test_cut_column_joined_is_one_conductor(built, tmp_path):
    cell = built[SPLIT]
    column, _ = split_levels(cell)[0]
    x, low, high = cut_gap(cell)
    half = cell.frame.poly_width // 2
    bridge = db.Box(x - half, low - half, x + half, high + half)
    paths = edited(cell, tmp_path, "joined", [("GatPoly.drawing", add(bridge))])
    messages = [f.message for f in cell.findings(**paths) if f.kind == "cut"]
    assert any(m.startswith(f"gate column {column} joins ") for m in messages), messages


def test_margin_of_the_whole_cell_holds_every_node(built, tmp_path):
    cell = built["inverter_pair"]
    broken = edited(cell, tmp_path, "past", margin_past(1)(cell, STEP))
    assert "margin" in cell.kinds(**broken)
    text = broken["routing"].read_text()
    everywhere = tmp_path / "all.txt"
    everywhere.write_text(re.sub(r"\nmargin_columns \S+\n", "\nmargin_columns all\n", text))
    assert "margin" not in cell.kinds(routing=everywhere)


def test_gate_contact_sits_on_a_pad_of_the_record(built, tmp_path):
    cell = built["inverter"]
    column, track = min(cell.geometry.routing.pads)
    paths = edited(cell, tmp_path, "nopad",
                   [("routing", lambda text: text.replace(f"\npad {column} {track}\n", "\n"))])
    messages = [f.message for f in cell.findings(**paths) if f.kind == "terminal"]
    assert any(m.startswith("gate contact at ") and m.endswith("is on no pad of the record")
               for m in messages), messages


def gate_fill(c, column, grow=0):
    """Fill between the n gate of a column and the pad on its next level,
    grown sideways by 'grow'."""
    f, x, y = c.frame, c.geometry.x[column], c.geometry.y
    gate, pad = c.geometry.routing.levels[column][:2]
    assert (column, pad) in c.geometry.routing.pads
    device = next(d for d in c.geometry.placement.devices
                  if d.kind == "n" and 2 * d.slot + 1 == column)
    across = min(device.length, f.pad) // 2 + grow
    return db.Box(x - across, y[gate] + f.poly_width // 2, x + across, y[pad] - f.pad // 2)


def test_long_gate_without_its_fill_leaves_a_poly_notch(built, tmp_path):
    cell = built["delay_stage"]
    paths = edited(cell, tmp_path, "unfilled", [("GatPoly.drawing", cut(gate_fill(cell, 1)))])
    messages = [f.message for f in cell.findings(**paths) if f.kind == "poly"]
    assert any(m.startswith("GatPoly space") for m in messages), messages


def test_fill_wider_than_gate_and_pad_is_unexplained(built, tmp_path):
    cell = built["delay_stage"]
    paths = edited(cell, tmp_path, "wide", [("GatPoly.drawing", add(gate_fill(cell, 1, STEP)))])
    messages = [f.message for f in cell.findings(**paths) if f.kind == "poly"]
    assert any("is no node, stem, jumper, pad or gate of the record" in m
               for m in messages), messages


def test_every_kind_has_a_limit_case():
    assert set(kinds.ALL) - {kind for kind, _, _ in CASES_BY_KIND} == set()


def test_diffusion_break_keeps_activ_space(built, tmp_path):
    # detclkdrv_2 has an empty slot; the Activ left of it grows to Act.b from
    # the Activ right of it, then one step more
    cell = built["detclkdrv_2"]
    f = cell.frame
    rows = sorted((p.bbox() for p in cell.drawing.activ.each()
                   if f.substrate_tie[1] < p.bbox().bottom < f.nwell[0]), key=lambda b: b.left)
    left, right = rows[0], rows[1]
    assert right.left - left.right >= f.activ_space
    for step, failing in ((0, False), (STEP, True)):
        edge = right.left - f.activ_space + step
        paths = edited(cell, tmp_path, f"break{step}",
                       [("Activ.drawing", add(db.Box(left.right, left.bottom, edge, left.top)))])
        assert ("shared_diffusion" in cell.kinds(**paths)) == failing


def test_neighbours_share_activ_and_a_gap_breaks_it(built, tmp_path):
    cell = built["detclkdrv_2"]
    f = cell.frame
    x = cell.geometry.x
    slots = {d.slot for d in cell.geometry.placement.devices if d.kind == "n"}
    pair = min(s for s in slots if s + 1 in slots)
    gap = min(s for s in range(1, max(slots)) if s not in slots and {s - 1, s + 1} <= slots)
    shared = x[2 * pair + 2]
    row = next(p.bbox() for p in cell.drawing.activ.each()
               if p.bbox().left < shared < p.bbox().right
               and f.substrate_tie[1] < p.bbox().bottom < f.nwell[0])
    split = [("Activ.drawing", cut(db.Box(shared - 100, row.bottom, shared + 100, row.top)))]
    bridge = [("Activ.drawing", add(db.Box(x[2 * gap], row.bottom, x[2 * gap + 2], row.top)))]
    messages = [f.message for f in cell.findings(**edited(cell, tmp_path, "split", split))]
    assert f"nMOS slots {pair} and {pair + 1} are not on one Activ" in messages
    messages = [f.message for f in cell.findings(**edited(cell, tmp_path, "bridge", bridge))]
    assert f"nMOS slot {gap} is empty but its Activ is not broken" in messages


def test_stacked_diffusion_needs_a_private_net(built, tmp_path):
    # MID of nand2 is right without a contact only while nothing else names it
    cell = built["nand2"]
    assert cell.findings() == []
    routing = edited(cell, tmp_path, "mid", [("routing", lambda text: text.replace(
        "\nnets ", "\nnets MID "))])
    messages = [f.message for f in cell.findings(**routing)]
    assert any(m.startswith("nMOS diffusion MID of column") and m.endswith("has no contact")
               for m in messages), messages


def test_swapped_labels_fail_connectivity(built, tmp_path):
    cell = built["inverter"]
    layout = db.Layout()
    layout.read(str(cell.gds))
    texts = layout.cell(cell.cell).shapes(layout.find_layer(*cell.kit.layer("Metal1.text")))
    for shape in list(texts.each()):
        text = shape.text
        text.string = {"A": "Y", "Y": "A"}.get(text.string, text.string)
        shape.text = text
    layout.write(str(tmp_path / "swapped.gds"))
    kinds = cell.kinds(gds=tmp_path / "swapped.gds")
    assert {"connectivity", "overlap", "pin"} <= kinds


def test_check_that_cannot_run_is_a_finding(built, monkeypatch):
    def broken(check):
        raise ValueError("no value")
    table = tuple((names, broken if names == ("wells",) else method)
                  for names, method in checker.CHECKS)
    monkeypatch.setattr(checker, "CHECKS", table)
    findings = built["inverter"].findings()
    assert [f.kind for f in findings] == ["wells"]
    assert "could not be evaluated" in findings[0].message


# ----------------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_layout_is_an_error(built, tmp_path):
    cell = built["inverter"]
    missing = tmp_path / "inverter.gds"
    with pytest.raises(CheckerError, match=f"cell inverter: layout {missing} is missing"):
        cell.findings(gds=missing)


def test_missing_layer_is_an_error(built, tmp_path):
    cell = built["inverter"]
    layout = db.Layout()
    layout.read(str(cell.gds))
    layout.delete_layer(layout.find_layer(*cell.kit.layer("Metal1.pin")))
    layout.write(str(tmp_path / "nopin.gds"))
    with pytest.raises(CheckerError, match=r"cell inverter: layout .*nopin.gds has no Metal1.pin"):
        cell.findings(gds=tmp_path / "nopin.gds")


def test_missing_metal2_of_the_record_is_an_error(built, tmp_path):
    cell = built[LIFTED]
    layout = db.Layout()
    layout.read(str(cell.gds))
    layout.delete_layer(layout.find_layer(*cell.kit.layer("Metal2.drawing")))
    layout.write(str(tmp_path / "nom2.gds"))
    with pytest.raises(CheckerError, match=f"cell {LIFTED}: layout .*nom2.gds has no Metal2"):
        cell.findings(gds=tmp_path / "nom2.gds")


GARBLED_RECORDS = [
    ("placement", "unknown key", lambda t: t.replace("\ncell ", "\nnonsense 1 2\ncell "),
     "line 2: unknown key 'nonsense'"),
    ("placement", "unreadable", lambda t: t.replace(" flip 0 ", " flip x ", 1),
     "line [0-9]+: flip is 'x'"),
    ("placement", "missing key", lambda t: t.replace("\nslots ", "\n# slots "), "no 'slots' line"),
    ("placement", "out of range", lambda t: t.replace(" slot 0 ", " slot 7 ", 1),
     "line [0-9]+: slot 7 of MN1 is outside the 1 slots"),
    ("placement", "fractional", lambda t: t.replace(" w 720 ", " w 720.5 ", 1),
     "line [0-9]+: '720.5' is no whole number"),
    ("routing", "unknown key", lambda t: t.replace("\ncell ", "\nnonsense 1 2\ncell "),
     "line 2: unknown key 'nonsense'"),
    ("routing", "unreadable", lambda t: t.replace("\nnode 0 0 ", "\nnode zero 0 "),
     "line [0-9]+: 'zero' is no whole number"),
    ("routing", "missing key", lambda t: t.replace("\ntrack_y ", "\n# track_y "),
     "no 'track_y' line"),
    ("routing", "out of range", lambda t: t.replace("\npad 1 ", "\npad 9 "),
     "line [0-9]+: 9 is not below 3"),
    ("routing", "wrong shape", lambda t: t.replace(" Y wide\n", " Y round\n", 1),
     "line [0-9]+: unknown node shape 'round'"),
    ("routing", "garbled poly", lambda t: t.replace("\npoly 1 ", "\npoly one ", 1),
     "line [0-9]+: 'one' is no whole number"),
    ("routing", "garbled jumper", record_line("jumper 1 3"),
     "line [0-9]+: expected 3 values after 'jumper'"),
    ("routing", "garbled pad", lambda t: t.replace("\npad 1 ", "\npad 1 2 ", 1),
     "line [0-9]+: expected 2 values after 'pad'"),
    ("routing", "garbled margin", lambda t: re.sub(r"\nmargin_columns \S+\n",
                                                   "\nmargin_columns some\n", t),
     "line [0-9]+: 'some' is no whole number"),
    ("routing", "missing margin", lambda t: re.sub(r"\nmargin_columns \S+\n", "\n", t),
     "no 'margin_columns' line"),
]


@pytest.mark.parametrize("record, name, change, message", GARBLED_RECORDS,
                         ids=[f"{record}-{name}" for record, name, _, _ in GARBLED_RECORDS])
def test_garbled_record_is_an_error(built, tmp_path, record, name, change, message):
    cell = built["inverter"]
    path = tmp_path / f"{record}.txt"
    path.write_text(change(getattr(cell, record).read_text()))
    with pytest.raises(CheckerError, match=f"^cell inverter: {record} record {path}:? {message}"):
        cell.findings(**{record: path})


def test_unreadable_schematic_is_an_error(built):
    schematic = CASES / "inverter_garbled.cdl"
    with pytest.raises(CheckerError, match=f"cell inverter: schematic {schematic} line 9: "
                                           "'this line is no device' is no MOS device"):
        built["inverter"].findings(schematic=schematic)


def test_fractional_fingers_are_an_error_of_the_own_reader(built):
    # the generator's reader cuts ng=2.5 down to two fingers
    schematic = CASES / "inverter_fractional.cdl"
    with pytest.raises(CheckerError, match=f"cell inverter: schematic {schematic} line 7: "
                                           "device MN1: ng=2.5 is no whole number of fingers"):
        built["inverter"].findings(schematic=schematic)


# ----------------------------------------------------------------------------
# routing reader
# ----------------------------------------------------------------------------

ROUTING = """# routing of cell
cell cell
solver z3 seed 1
rlimit 100 used 10 margin 90
checks 1 shortest proved
sites 3
grid 5 8
nets A Y VSS VDD
loose 0 1 1 0
column_x 260 515 770 1025 1280
track_y 650 990 1330 1670 2010 2350 2690 3030
margin_columns 1
attempt Metal1 0 sat
level 1 2 3 4
level 3 3 4
pad 1 2
pad 1 4
poly 1 2 A
poly 1 3 A
poly 1 4 Y
poly 3 3 A
jumper 1 3 A
metal2 0 4 Y
metal2 1 4 Y
pin A 1 3
node 0 4 Y via
node 1 3 A pin
node 1 4 Y via
length 3
"""


def test_routing_reader_takes_the_graph_lines(tmp_path):
    path = tmp_path / "routing.txt"
    path.write_text(ROUTING)
    routing = checkread.read_routing("cell", path)
    assert routing.margin == 1
    assert routing.levels == {1: [2, 3, 4], 3: [3, 4]}
    assert routing.pads == {(1, 2), (1, 4)}
    assert routing.poly == {(1, 2): "A", (1, 3): "A", (1, 4): "Y", (3, 3): "A"}
    assert routing.jumpers == {(1, 3): "A"}
    assert routing.metal2 == {(0, 4): "Y", (1, 4): "Y"}
    assert checkroute.metal2_runs(routing) == [("Y", 4, 0, 1)]
    assert routing.shape[1, 3] == "pin"
    path.write_text(ROUTING.replace("margin_columns 1", "margin_columns all"))
    assert checkread.read_routing("cell", path).margin is None


BAD_ROUTINGS = [
    ("garbled poly", "poly 1 3 A", "poly 1 three A", "'three' is no whole number"),
    ("short poly", "poly 1 3 A", "poly 1 3", "expected 3 values after 'poly'"),
    ("poly of an unknown net", "poly 1 3 A", "poly 1 3 B", "poly node of the unknown net B"),
    ("repeated poly", "poly 1 3 A", "poly 1 3 A\npoly 1 3 Y", r"poly node \(1, 3\) is given twice"),
    ("garbled jumper", "jumper 1 3 A", "jumper 1 3", "expected 3 values after 'jumper'"),
    ("jumper off the grid", "jumper 1 3 A", "jumper 3 3 A",
     "jumper from column 3 ends outside the 5 columns"),
    ("garbled pad", "pad 1 2", "pad 1 two", "'two' is no whole number"),
    ("pad off the grid", "pad 1 2", "pad 1 8", "8 is not below 8"),
    ("repeated pad", "pad 1 4", "pad 1 2", r"pad \(1, 2\) is given twice"),
    ("garbled margin", "margin_columns 1", "margin_columns wide", "'wide' is no whole number"),
    ("negative margin", "margin_columns 1", "margin_columns -1", "-1 is below 0"),
    ("repeated margin", "margin_columns 1", "margin_columns 1\nmargin_columns 2",
     "repeats the 'margin_columns' line"),
    ("gapped levels", "level 1 2 3 4", "level 1 2 4",
     "levels of column 1 are not ascending and contiguous"),
    ("empty levels", "level 1 2 3 4", "level 1", "expected level COLUMN TRACK"),
    ("repeated levels", "level 3 3 4", "level 1 3 4", "level column 1 is given twice"),
    ("garbled Metal2", "metal2 0 4 Y", "metal2 Y 4 0 1", "expected 3 values after 'metal2'"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BAD_ROUTINGS],
                         ids=[case[0] for case in BAD_ROUTINGS])
def test_bad_routing_line_is_an_error(tmp_path, old, new, message):
    path = tmp_path / "routing.txt"
    assert old in ROUTING
    path.write_text(ROUTING.replace(old, new, 1))
    with pytest.raises(CheckerError, match=f"^cell cell: routing record {path} line [0-9]+: "
                                           f"{message}"):
        checkread.read_routing("cell", path)


def test_routing_without_a_margin_is_an_error(tmp_path):
    path = tmp_path / "routing.txt"
    path.write_text(ROUTING.replace("margin_columns 1\n", ""))
    with pytest.raises(CheckerError, match="no 'margin_columns' line"):
        checkread.read_routing("cell", path)


# ----------------------------------------------------------------------------
# schematic reader
# ----------------------------------------------------------------------------

HEADER = ".SUBCKT cell A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
NMOS = "MN1 Y A VSS VSS sg13_lv_nmos w=720n l=130n ng=1\n"


def test_schematic_reader_takes_its_own_subcircuit(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT other B Z VDD VSS\n*.PININFO B:I Z:O VDD:B VSS:B Q:I\n"
                    "MN1 Z B VSS VSS sg13_lv_nmos w=1u l=1u\n.ENDS\n"
                    "* the cell\n.subckt cell A Y\n+ VDD VSS\n*.PININFO A:I Y:O\n"
                    "*.PININFO VDD:B VSS:B\n"
                    "MN1 Y A VSS VSS sg13_lv_nmos\n* a comment between\n+ w=0.72u L=130N ng=2\n"
                    "MP1 Y A VDD VDD sg13_lv_pmos w=1.08e-6 l=0.00013m\n.ENDS cell\n")
    schematic = read_schematic("cell", path)
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert schematic.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert [(d.name, d.fingers) for d in schematic.devices] == [("MN1", 2), ("MP1", 1)]
    assert schematic.devices[0].width == pytest.approx(0.72e-6)
    assert schematic.devices[1].length == pytest.approx(130e-9)


BAD_SCHEMATICS = [
    ("fractional fingers", HEADER + "MN1 Y A VSS VSS nmos w=1.5u l=130n ng=2.5\n.ENDS\n",
     "line 3: device MN1: ng=2.5 is no whole number of fingers"),
    ("no width", HEADER + "MN1 Y A VSS VSS nmos l=130n\n.ENDS\n", "line 3: device MN1: has no w="),
    ("no length", HEADER + "MN1 Y A VSS VSS nmos w=1u\n.ENDS\n", "line 3: device MN1: has no l="),
    ("unreadable value", HEADER + "MN1 Y A VSS VSS nmos w=1x l=130n\n.ENDS\n",
     "line 3: device MN1: cannot read the value '1x'"),
    ("no device", HEADER + "R1 Y A 1k\n.ENDS\n", "line 3: 'R1 Y A 1k' is no MOS device"),
    ("short device", HEADER + "MN1 Y A VSS w=1u l=1u\n.ENDS\n",
     "line 3: device MN1: needs four nets and a model"),
    ("no ends", HEADER + NMOS, "subcircuit cell has no .ENDS"),
    ("foreign port", HEADER.replace("VSS:B", "VSS:B Q:O") + NMOS + ".ENDS\n",
     "line 2: port Q of \\*.PININFO is not on the .SUBCKT line"),
    ("no direction", HEADER.replace(" Y:O", "") + NMOS + ".ENDS\n",
     "port Y has no direction in \\*.PININFO"),
    ("unknown direction", HEADER.replace("Y:O", "Y:X") + NMOS + ".ENDS\n",
     "line 2: port Y has the unknown direction 'X'"),
    ("leaking pininfo", ".SUBCKT other Y\n*.PININFO Y:O\n.ENDS\n.SUBCKT cell Y\n"
     "MN1 Y Y Y Y nmos w=1u l=1u\n.ENDS\n", "port Y has no direction in \\*.PININFO"),
    ("no subcircuit", ".SUBCKT other Y\n.ENDS\n", "has no subcircuit cell"),
    ("lone continuation", "+ w=1u\n" + HEADER, "line 1: continuation with nothing before it"),
]


@pytest.mark.parametrize("text, message", [(t, m) for _, t, m in BAD_SCHEMATICS],
                         ids=[name for name, _, _ in BAD_SCHEMATICS])
def test_bad_schematic_is_an_error(tmp_path, text, message):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    with pytest.raises(CheckerError, match=f"^cell cell: schematic {path}:? {message}"):
        read_schematic("cell", path)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def run_checker(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "updownflops.check.checker", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_line(built, tmp_path):
    cell = built["inverter"]
    build = cell.gds.parent.parent
    result = run_checker("inverter", "--build", str(build), "--schematic", str(cell.schematic))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == f"checker: inverter: clean ({len(checker.KINDS)} kinds)\n"

    # a broken copy of the build, then one without its layout
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    broken = edited(cell, tmp_path, "broken", off_grid_metal(cell, STEP))["gds"]
    shutil.copy(broken, copy / "gds" / "inverter.gds")
    result = run_checker("inverter", "--build", str(copy), "--schematic", str(cell.schematic))
    assert result.returncode != 0
    assert "checker: inverter: grid: Metal1 corner" in result.stdout
    (copy / "gds" / "inverter.gds").unlink()
    result = run_checker("inverter", "--build", str(copy), "--schematic", str(cell.schematic))
    assert result.returncode != 0
    assert "inverter.gds is missing" in result.stderr


def _demand_used(c, column):
    f = c.frame
    metal, metal2 = 0, 0
    for y in c.geometry.y:
        spot = checkread.box_at(c.geometry.x[column], y, f.narrow, f.narrow)
        metal += checkread.covered(c.drawing.metal, spot)
        metal2 += checkread.covered(c.drawing.metal2, spot) and \
            (c.drawing.via & db.Region(spot)).is_empty()
    tracks = c.geometry.routing.levels.get(column, []) if column % 2 else \
        range(len(c.geometry.y))
    poly = sum(checkread.covered(c.drawing.poly, checkread.box_at(
        c.geometry.x[column], c.geometry.y[track], f.poly_width, f.poly_width)) for track in tracks)
    return metal + poly, metal2


@pytest.mark.parametrize("extra, found", [(0, False), (1, True)])
def test_metal2_that_crosses_a_column_counts_in_its_demand(built, tmp_path, extra, found):
    c = built[LIFTED]
    columns = [column for column in range(len(c.geometry.x)) if _demand_used(c, column)[1]]
    assert columns, "no column is crossed in Metal2 without a via"
    column = columns[0]
    lower, crossing = _demand_used(c, column)

    def record(text):
        line = next(line for line in text.splitlines() if line.startswith("demand "))
        values = line.split()
        values[1 + column] = str(lower + crossing + extra)
        return text.replace(line, " ".join(values))

    paths = edited(c, tmp_path, LIFTED, [("placement", record)])
    messages = [f.message for f in c.findings(**paths) if f.kind == "demand"]
    assert bool(messages) == found, messages
