# ----------------------------------------------------------------------------
# checker.py
# Independent re-check of drawn cells
# ----------------------------------------------------------------------------
# The readers of checkread.py are its own, so that a fault in a shared
# parser or grid derivation cannot hide from it. The checks of the routing
# kinds are in checkroute.py, those of placement and the frame in
# checkcell.py.

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..errors import GeneratorError
from ..kit import Kit
from .checkcell import (check_connectivity, check_demand, check_gate_space, check_grid,
                        check_rails, check_shared_diffusion, check_ties, check_wells,
                        check_width)
from .checkread import (KINDS, SUPPLIES, Drawing, Extraction, Finding, Frame, at,
                        read_placement, read_routing, read_schematic)
from .checkroute import (check_connect, check_cut, check_endcap, check_jumper, check_margin,
                         check_metal2, check_min_area, check_notch, check_overlap,
                         check_pad_beside, check_pin, check_poly, check_spacing,
                         check_terminal)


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
    (("pad_beside",), check_pad_beside),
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
    parser = argparse.ArgumentParser(prog="python -m updownflops.check.checker",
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
