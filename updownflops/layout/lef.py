# ----------------------------------------------------------------------------
# lef.py
# LEF abstract read from the drawn layout
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from ..cdl import SUPPLIES
from ..errors import GeneratorError

USES = {"VDD": "POWER", "VSS": "GROUND"}


def rectangles(region):
    """Manhattan polygons cut into horizontal slabs, in a fixed order."""
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise GeneratorError(f"non-Manhattan Metal1 at {piece.bbox()}")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def um(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def write_lef(kit, gds_path, cell, ports, directions, site_name, out_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise GeneratorError(f"cell {cell}: layout {gds_path} is missing")
    layout = db.Layout()
    layout.read(str(gds_path))
    dbu = layout.dbu
    top = layout.cell(cell)
    if top is None:
        raise GeneratorError(f"cell {cell}: {gds_path} has no cell {cell}")

    def layer(name):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            raise GeneratorError(f"cell {cell}: {gds_path} has no {name} layer")
        return index

    boundary = db.Region(top.begin_shapes_rec(layer("prBoundary.boundary"))).bbox()
    metal = db.Region(top.begin_shapes_rec(layer("Metal1.drawing"))).merged()
    upper = db.Region()
    vias = db.Region()
    if layout.find_layer(*kit.layer("Metal2.drawing")) is not None:
        upper = db.Region(top.begin_shapes_rec(layer("Metal2.drawing"))).merged()
    if layout.find_layer(*kit.layer("Via1.drawing")) is not None:
        vias = db.Region(top.begin_shapes_rec(layer("Via1.drawing"))).merged()
    labels = {}
    for shape in top.shapes(layer("Metal1.text")).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    def joined(pieces):
        """Metal1 reached from these pieces through vias and Metal2."""
        while True:
            bridges = upper.interacting(vias.interacting(pieces))
            grown = (pieces + metal.interacting(vias.interacting(bridges))).merged()
            if grown.area() == pieces.area():
                return pieces
            pieces = grown

    pins = {}
    claimed = db.Region()
    for port in ports:
        if port not in labels:
            raise GeneratorError(f"cell {cell}: port {port} has no label on Metal1")
        pieces = db.Region()
        for point in labels[port]:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = metal.interacting(probe)
            if touched.is_empty():
                raise GeneratorError(f"cell {cell}: label {port} lies on no Metal1")
            pieces += touched
        pieces = joined(pieces.merged())
        if not (pieces & claimed).is_empty():
            raise GeneratorError(f"cell {cell}: port {port} shares its Metal1 with another port")
        claimed += pieces
        pins[port] = pieces
    obstruction = metal - claimed

    lines = [f"MACRO {cell}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {um(boundary.width(), dbu)} BY {um(boundary.height(), dbu)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site_name} ;"]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        lines.append(f"    USE {USES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        for box in rectangles(pins[port]):
            corners = " ".join(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))
            lines.append(f"        RECT {corners} ;")
        lines.append("    END")
        lines.append(f"  END {port}")
    if not obstruction.is_empty() or not upper.is_empty():
        lines.append("  OBS")
        for name, region in (("Metal1", obstruction), ("Metal2", upper)):
            if region.is_empty():
                continue
            lines.append(f"    LAYER {name} ;")
            for box in rectangles(region):
                corners = " ".join(um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))
                lines.append(f"      RECT {corners} ;")
        lines.append("  END")
    lines.append(f"END {cell}")
    header = ["# " + "-" * 76,
              f"# {cell}.lef",
              f"# LEF abstract of {cell}",
              "# " + "-" * 76,
              "# Generated by updownflops/layout/lef.py from the drawn layout; do not edit.",
              "",
              "VERSION 5.7 ;",
              'BUSBITCHARS "[]" ;',
              'DIVIDERCHAR "/" ;',
              ""]
    return "\n".join(header + lines + ["", "END LIBRARY", ""])
