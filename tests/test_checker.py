# ----------------------------------------------------------------------------
# test_checker.py
# Checker limits on edited copies of built cells
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT, run_build
from updownflops import checker, router
from updownflops.checker import Check, CheckerError, check_cell

STEP = 5              # manufacturing grid, nm
CELLS = {
    "detclkdrv_2":      None,
    "inverter":         CASES / "inverter.cdl",
    "inverter_pair":    CASES / "inverter_pair.cdl",
    "nand2":            CASES / "nand2.cdl",
    "tgate_pair":       CASES / "tgate_pair.cdl",
    "clocked_inverter": CASES / "clocked_inverter.cdl",
    "inverter_quad":    CASES / "inverter_quad.cdl",
}


class Built:
    """Paths of one built cell, and its clean drawing read back."""

    def __init__(self, kit, build, cell, schematic):
        self.kit = kit
        self.cell = cell
        self.gds = build / "gds" / f"{cell}.gds"
        self.placement = build / "cells" / cell / "placement.txt"
        self.routing = build / "cells" / cell / "routing.txt"
        self.schematic = schematic or ROOT / "cells" / f"{cell}.cdl"
        self.geometry = Check(kit, cell, self.gds, self.placement, self.routing, self.schematic)
        self.drawing = self.geometry.drawing

    def findings(self, gds=None, placement=None, routing=None, schematic=None):
        return check_cell(self.kit, self.cell, gds or self.gds, placement or self.placement,
                          routing or self.routing, schematic or self.schematic)

    def kinds(self, **paths):
        return {finding.kind for finding in self.findings(**paths)}

    def polygon(self, layer, point):
        found = [p for p in getattr(self.drawing, layer).each() if p.inside(point)]
        assert len(found) == 1, (layer, point)
        return found[0]

    def label(self, name):
        return self.drawing.labels[name][0]

    def contacts(self, role):
        roles = checker.contact_roles(self.geometry)
        return [c.bbox() for c, r in zip(self.geometry.extraction.contacts, roles) if r == role]


@pytest.fixture(scope="session")
def built(kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("checker")
    cells = {}
    for cell, schematic in CELLS.items():
        extra = ["--schematic", str(schematic)] if schematic else []
        result = run_build(cell, "--build", str(build), *extra)
        assert result.returncode == 0, result.stderr
        cells[cell] = Built(kit, build, cell, schematic)
    return cells


def edited(cell, path, changes):
    """Copy of the cell's layout; changes maps a layer name to a Region edit."""
    layout = db.Layout()
    layout.read(str(cell.gds))
    top = layout.cell(cell.cell)
    for name, change in changes:
        index = layout.find_layer(*cell.kit.layer(name))
        if index is None:
            index = layout.layer(*cell.kit.layer(name))
        shapes = top.shapes(index)
        region = change(db.Region(shapes).merged())
        shapes.clear()
        shapes.insert(region)
    layout.write(str(path))
    return path


def add(*boxes):
    return lambda region: region + db.Region([b for b in boxes if not b.empty() and b.area()])


def cut(*boxes):
    return lambda region: region - db.Region([b for b in boxes if not b.empty() and b.area()])


def move(polygon, dx, dy):
    return lambda region: region - db.Region(polygon) + db.Region(polygon.moved(dx, dy))


def replace(polygon, box):
    return lambda region: region - db.Region(polygon) + db.Region(box)


# ----------------------------------------------------------------------------
# clean builds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_clean_builds_have_no_findings(built, cell):
    # tgate_pair straps the gates of its series pairs in poly
    assert built[cell].findings() == []


def test_kinds_cover_the_router():
    assert set(router.KINDS) - {"trunk"} <= set(checker.KINDS)
    checked = [kind for kinds, _ in checker.CHECKS for kind in kinds]
    assert sorted(checked) == sorted(checker.KINDS)


# ----------------------------------------------------------------------------
# each kind one grid step past its limit
# ----------------------------------------------------------------------------
# Each case edits the clean inverter by a distance 'step'. With step 0 the
# edit sits at the rule's limit and the kind must pass, with one grid step
# it must fail. Other kinds may fail on either copy.

def off_grid_contact(c, step):
    contact = c.contacts("gate")[0]
    return [("Cont.drawing", move(db.Polygon(contact), step, 0))]


def pad_near_activ(c, step):
    # 0.14 um from the gate contact to the nMOS Activ
    contact = c.contacts("gate")[0]
    activ = c.polygon("activ", db.Point(contact.center().x, c.geometry.y[0])).bbox()
    return [("Activ.drawing", add(db.Box(activ.left, activ.top, activ.right,
                                         contact.bottom - 140 + step)))]


def shorted(c, step):
    # a bar from A's Metal1 toward Y's, 5 nm short of it at the limit
    a = c.polygon("metal", c.label("A")).bbox()
    y = c.polygon("metal", c.label("Y"))
    facing = (db.Region(y) & db.Region(db.Box(-10_000, a.bottom, a.left, a.bottom + 160))).bbox()
    return [("Metal1.drawing", add(db.Box(facing.right + STEP - step, a.bottom, a.left,
                                          a.bottom + 160)))]


def top_contact(c):
    return max(c.contacts("diffusion"), key=lambda b: (b.top, -b.left))


def endcap_on_x(c, step):
    # Metal1 flush with the contact in y, 0.05 um beyond it in x
    contact = top_contact(c)
    metal = c.polygon("metal", contact.center()).bbox()
    return [("Metal1.drawing", cut(db.Box(metal.left, contact.top, metal.right, metal.top))),
            ("Metal1.drawing", add(db.Box(contact.left - 50 + step, contact.bottom,
                                          contact.right + 50, contact.top)))]


def endcap_on_y(c, step):
    contact = top_contact(c)
    metal = c.polygon("metal", contact.center()).bbox()
    return [("Metal1.drawing", cut(db.Box(metal.left, contact.top + 50 - step, metal.right,
                                          metal.top),
                                   db.Box(metal.left, contact.bottom, contact.left, contact.top),
                                   db.Box(contact.right, contact.bottom, metal.right, contact.top)))]


def poly_enclosure(c, step):
    # 0.07 um of pad beyond the gate contact
    contact = c.contacts("gate")[0]
    return [("GatPoly.drawing", cut(db.Box(contact.right + 70 - step, contact.bottom - 500,
                                           contact.right + 500, contact.top + 500)))]


def activ_enclosure(c, step):
    contact = min(c.contacts("diffusion"), key=lambda b: (b.bottom, b.left))
    activ = c.polygon("activ", contact.center()).bbox()
    return [("Activ.drawing", cut(db.Box(activ.left, activ.bottom, activ.right,
                                         contact.bottom - 70 + step)))]


def space_h(c, step):
    # A's Metal1 moved to 0.18 um beside Y's
    a = c.polygon("metal", c.label("A"))
    y = c.polygon("metal", c.label("Y"))
    box = a.bbox()
    facing = (db.Region(y) & db.Region(db.Box(-10_000, box.bottom, box.left, box.top))).bbox()
    return [("Metal1.drawing", move(a, facing.right + 180 - step - box.left, 0))]


def space_v(c, step):
    a = c.polygon("metal", c.label("A")).bbox()
    x = a.center().x
    bottom = a.top + 180 - step
    return [("Metal1.drawing", add(db.Box(x - 80, bottom, x + 80, bottom + 160)))]


def space_d(c, step):
    # corner to corner 0.125 by 0.13 um apart, 0.1803 um; one step less is 0.1769 um
    a = c.polygon("metal", c.label("A")).bbox()
    left, top = a.right + 125 - step, a.bottom - 130
    return [("Metal1.drawing", add(db.Box(left, top - 160, left + 160, top)))]


def notch(c, step):
    # a finger joined to A's Metal1 at the top, 0.18 um off its side
    a = c.polygon("metal", c.label("A")).bbox()
    finger = a.right + 180 - step
    return [("Metal1.drawing", add(db.Box(finger, a.bottom, finger + 160, a.top),
                                   db.Box(a.right, a.top - 160, finger, a.top)))]


def pin_size(width, height):
    # the VSS pin cut down to a Via1 landing of 0.21 x 0.29 um
    def case(c, step):
        label = c.label("VSS")
        pin = c.polygon("pin", label)
        box = db.Box(label.x - width // 2, label.y - height // 2, label.x + width // 2,
                     label.y + height // 2 - step)
        return [("Metal1.pin", replace(pin, box))]
    return case


def area(c, step):
    # 0.18 x 0.50 um is exactly 0.09 um2
    a = c.polygon("metal", c.label("A"))
    box = a.bbox()
    return [("Metal1.drawing", replace(a, db.Box(box.left, box.bottom, box.left + 180,
                                                 box.bottom + 500 - step)))]


def narrow(c, step):
    a = c.polygon("metal", c.label("A"))
    box = a.bbox()
    return [("Metal1.drawing", replace(a, db.Box(box.left, box.bottom, box.left + 160 - step,
                                                 box.bottom + 600)))]


def boundary(c, step):
    box = c.drawing.boundary.bbox()
    wider = db.Box(box.left, box.bottom, box.right + step, box.top)
    return [("prBoundary.boundary", lambda region: db.Region(wider))]


def activ_side(c, step):
    # 0.105 um from the cell side: half of Act.b, more than Act.b less the kit's 0.11 um
    contact = min(c.contacts("diffusion"), key=lambda b: (b.bottom, b.left))
    activ = c.polygon("activ", contact.center()).bbox()
    return [("Activ.drawing", add(db.Box(105 - step, activ.bottom, activ.left, activ.top)))]


def off_grid_metal(c, step):
    return [("Metal1.drawing", move(c.polygon("metal", c.label("A")), step, 0))]


def gate_length(c, step):
    channel = c.geometry.extraction.channels[0].box
    return [("GatPoly.drawing", cut(db.Box(channel.left, channel.bottom, channel.left + step,
                                           channel.top)))]


def contact_to_gate(c, step):
    # a poly stub below the Activ, 0.11 um under a diffusion contact
    contact = min(c.contacts("diffusion"), key=lambda b: (b.bottom, b.left))
    top = contact.bottom - 110 + step
    return [("GatPoly.drawing", add(db.Box(contact.left, top - 100, contact.right, top)))]


def open_net(c, step):
    # a cut across Y's Metal1 between two tracks
    y = c.polygon("metal", c.label("Y")).bbox()
    middle = (c.geometry.y[4] + c.geometry.y[5]) // 2
    return [("Metal1.drawing", cut(db.Box(y.left, middle, y.right, middle + step)))]


def rail(c, step):
    width = c.drawing.boundary.bbox().width()
    return [("Metal1.drawing", add(db.Box(0, 220, width, 220 + step)))]


def well(c, step):
    nwell = c.drawing.nwell.bbox()
    return [("NWell.drawing", add(db.Box(nwell.left, nwell.bottom - step, nwell.right,
                                         nwell.bottom)))]


def tie(c, step):
    width = c.drawing.boundary.bbox().width()
    return [("Activ.drawing", cut(db.Box(0, 150 - step, width, 150)))]


CASES_BY_KIND = [
    ("terminal",         off_grid_contact),
    ("terminal",         pad_near_activ),
    ("overlap",          shorted),
    ("endcap",           endcap_on_x),
    ("endcap",           endcap_on_y),
    ("endcap",           poly_enclosure),
    ("endcap",           activ_enclosure),
    ("spacing_h",        space_h),
    ("spacing_v",        space_v),
    ("spacing_d",        space_d),
    ("notch",            notch),
    ("pin",              pin_size(210, 290)),
    ("pin",              pin_size(290, 210)),
    ("min_area",         area),
    ("min_area",         narrow),
    ("width",            boundary),
    ("width",            activ_side),
    ("grid",             off_grid_metal),
    ("shared_diffusion", gate_length),
    ("shared_diffusion", contact_to_gate),
    ("connectivity",     open_net),
    ("rails",            rail),
    ("wells",            well),
    ("ties",             tie),
]


@pytest.mark.parametrize("kind, case", CASES_BY_KIND,
                         ids=[f"{kind}-{case.__name__}" for kind, case in CASES_BY_KIND])
def test_kind_fails_one_step_past_its_limit(built, tmp_path, kind, case):
    cell = built["inverter"]
    limit = cell.kinds(gds=edited(cell, tmp_path / "limit.gds", case(cell, 0)))
    broken = cell.kinds(gds=edited(cell, tmp_path / "broken.gds", case(cell, STEP)))
    assert kind not in limit
    assert kind in broken


def test_diffusion_break_keeps_activ_space(built, tmp_path):
    # detclkdrv_2 has an empty slot; Activ of its neighbours is 0.21 um apart
    cell = built["detclkdrv_2"]
    rows = sorted((p.bbox() for p in cell.drawing.activ.each()
                   if 300 < p.bbox().bottom < 1000), key=lambda b: b.left)
    assert rows[1].left - rows[0].right == 210
    left = rows[0]
    for step, failing in ((0, False), (STEP, True)):
        gds = edited(cell, tmp_path / f"break{step}.gds",
                     [("Activ.drawing", add(db.Box(left.right, left.bottom, left.right + step,
                                                   left.top)))])
        assert ("shared_diffusion" in cell.kinds(gds=gds)) == failing


def test_neighbours_share_activ_and_a_gap_breaks_it(built, tmp_path):
    cell = built["detclkdrv_2"]
    x = cell.geometry.x
    slots = {d.slot for d in cell.geometry.placement.devices if d.kind == "n"}
    pair = min(s for s in slots if s + 1 in slots)
    gap = min(s for s in range(1, max(slots)) if s not in slots and {s - 1, s + 1} <= slots)
    shared = x[2 * pair + 2]
    row = next(p.bbox() for p in cell.drawing.activ.each()
               if p.bbox().left < shared < p.bbox().right and 300 < p.bbox().bottom < 1000)
    split = [("Activ.drawing", cut(db.Box(shared - 100, row.bottom, shared + 100, row.top)))]
    bridge = [("Activ.drawing", add(db.Box(x[2 * gap], row.bottom, x[2 * gap + 2], row.top)))]
    messages = [f.message for f in cell.findings(gds=edited(cell, tmp_path / "split.gds", split))]
    assert f"nMOS slots {pair} and {pair + 1} are not on one Activ" in messages
    messages = [f.message for f in cell.findings(gds=edited(cell, tmp_path / "bridge.gds", bridge))]
    assert f"nMOS slot {gap} is empty but its Activ is not broken" in messages


def test_demand_is_met_by_the_drawn_tracks(built, tmp_path):
    # column 1 of the inverter uses two tracks; the record is set to demand two
    cell = built["inverter"]
    text = cell.placement.read_text()
    demand = next(line for line in text.splitlines() if line.startswith("demand "))
    values = demand.split()[1:]
    values[1] = "2"
    placement = tmp_path / "placement.txt"
    placement.write_text(text.replace(demand, "demand " + " ".join(values)))
    x, y = cell.geometry.x[1], cell.geometry.y[cell.geometry.routing.pins["A"][1] + 1]
    for step, failing in ((0, False), (STEP, True)):
        gds = edited(cell, tmp_path / f"demand{step}.gds",
                     [("Metal1.drawing", cut(db.Box(x - 130, y + 80 - step, x + 130, y + 80)))])
        assert ("demand" in cell.kinds(gds=gds, placement=placement)) == failing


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
    assert {"connectivity", "pin"} <= kinds


def test_stray_metal2_fails(built, tmp_path):
    cell = built["inverter"]
    box = db.Box(0, 1000, 400, 1200)
    assert "metal2" in cell.kinds(gds=edited(cell, tmp_path / "m2.gds",
                                             [("Metal2.drawing", add(box))]))


def test_check_that_cannot_run_is_a_finding(built, monkeypatch):
    def broken(check):
        raise ValueError("no value")
    table = tuple((kinds, broken if kinds == ("wells",) else method)
                  for kinds, method in checker.CHECKS)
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


@pytest.mark.parametrize("record", ["placement", "routing"])
def test_garbled_record_is_an_error(built, tmp_path, record):
    cell = built["inverter"]
    path = tmp_path / f"{record}.txt"
    path.write_text(getattr(cell, record).read_text().replace("\ncell ", "\nnonsense 1 2\ncell "))
    with pytest.raises(CheckerError, match=f"cell inverter: {record} record {path} line"):
        cell.findings(**{record: path})


def test_unreadable_schematic_is_an_error(built):
    schematic = CASES / "inverter_garbled.cdl"
    with pytest.raises(CheckerError, match=f"cell inverter: schematic {schematic}.*no device"):
        built["inverter"].findings(schematic=schematic)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def run_checker(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "updownflops.checker", *arguments], cwd=ROOT,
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
    edited(cell, copy / "gds" / "inverter.gds", off_grid_metal(cell, STEP))
    result = run_checker("inverter", "--build", str(copy), "--schematic", str(cell.schematic))
    assert result.returncode != 0
    assert "checker: inverter: grid: Metal1 corner" in result.stdout
    (copy / "gds" / "inverter.gds").unlink()
    result = run_checker("inverter", "--build", str(copy), "--schematic", str(cell.schematic))
    assert result.returncode != 0
    assert "inverter.gds is missing" in result.stderr
