# ----------------------------------------------------------------------------
# build.py
# Cell build: schematic, placement, routing, drawing, LEF
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

import ortools
import z3

from . import records
from .cdl import kit_models, read_cdl
from .checker import check_cell
from .cellplan import check_sizes, column_positions, least_sites, routing_problem
from .draw import draw
from .errors import GeneratorError, RoutingError
from .geometry import load_grid
from .kit import Kit
from .lef import write_lef
from .placer import place
from .router import Unroutable, margin_name, route
from .textio import remove, write_atomic

ATTEMPTS = 6          # placement and routing attempts of a round
ROUNDS = ((False, False), (False, True), (True, False))   # (Metal2, cut gate columns)
BREAKS = 2            # empty slots that an unsat core may ask for


class Paths:
    def __init__(self, root, build, cell):
        self.schematic = Path(root) / "cells" / f"{cell}.cdl"
        self.folder = Path(build) / "cells" / cell
        self.placement = self.folder / "placement.txt"
        self.routing = self.folder / "routing.txt"
        self.gds = Path(build) / "gds" / f"{cell}.gds"
        self.lef = Path(build) / "lef" / f"{cell}.lef"

    def outputs(self):
        return (self.placement, self.routing, self.gds, self.lef)


def solver_names():
    return f"ortools-{ortools.__version__}", f"z3-{z3.get_version_string()}"


def build_cell(cell, kit, root=".", build="build", schematic=None, log=print):
    paths = Paths(root, build, cell)
    if schematic is not None:
        paths.schematic = Path(schematic)
    remove(*paths.outputs())
    try:
        return _build_cell(cell, kit, paths, log)
    except BaseException:
        remove(*paths.outputs())
        raise


def _build_cell(cell, kit, paths, log):
    started = time.process_time()
    grid = load_grid(kit)
    models = kit_models(kit.path("cell_cdl").read_text())
    schematic = read_cdl(paths.schematic, cell, models, kit.manufacturing_grid())
    fingers = schematic.fingers()
    check_sizes(cell, fingers, grid)
    ports = schematic.ports
    placer_name, router_name = solver_names()

    # Metal1 and poly first, with cut gate columns only when that fails, and
    # Metal2 only when every placement attempt in Metal1 and poly is unsat
    attempts = []
    cores = {}
    routing = None
    for metal2, cuts in ROUNDS:
        routing, placement, sites = _attempts(cell, grid, fingers, ports, schematic.directions,
                                              paths, placer_name, metal2, cuts, attempts, cores)
        if routing is not None:
            break
    if routing is None:
        raise GeneratorError(f"cell {cell}: no routing after {ATTEMPTS} attempts in each of "
                             f"{len(ROUNDS)} rounds ({'; '.join(attempts)})")
    routing.column_x = column_positions(routing, placement, grid, sites)
    routing.track_y = list(grid.tracks)
    records.write(paths.routing, records.format_routing(routing, sites, router_name, attempts))

    # drawing and abstract read back the records and the layout
    placement = records.read_placement(paths.placement)
    routing, sites = records.read_routing(paths.routing)
    draw(kit, grid, placement, routing, sites, ports, paths.gds)
    findings = check_cell(kit, cell, paths.gds, paths.placement, paths.routing, paths.schematic)
    if findings:
        for finding in findings:
            log(f"checker: {cell}: {finding.kind}: {finding.message}")
        kinds = sorted({f.kind for f in findings})
        raise GeneratorError(f"cell {cell}: the independent checker reports "
                             f"{', '.join(kinds)} on {paths.gds}")
    text = write_lef(kit, paths.gds, cell, ports, schematic.directions,
                     _site_name(), paths.lef)
    write_atomic(paths.lef, text)
    seconds = time.process_time() - started
    log(f"{cell}: {placement.slots} slots, {sites} sites, routing {routing.length} nodes, "
        f"{len(routing.metal2)} Metal2 nodes, margin {margin_name(routing.margin)}, "
        f"rlimit {routing.used}/{routing.rlimit}, {seconds:.1f} s")
    return placement, routing, sites


def _attempts(cell, grid, fingers, ports, directions, paths, placer_name, metal2, cuts,
              attempts, cores):
    """Placement and routing rounds; each unsat core asks for room where it lies.

    cores holds the unsat core of every routing problem tried so far, so that
    a round whose placer finds no cut column does not route the same problem
    again.
    """
    gaps = []
    extra_sites = 0
    layers = ("Metal1_Metal2" if metal2 else "Metal1") + ("_cuts" if cuts else "")
    for attempt in range(ATTEMPTS):
        placement = place(cell, fingers, grid, ports, gaps=gaps, cuts=cuts)
        records.write(paths.placement, records.format_placement(placement, paths.schematic.as_posix(),
                                                                placer_name))
        placement = records.read_placement(paths.placement)
        sites = least_sites(placement, grid) + extra_sites
        problem = routing_problem(placement, grid, ports, sites, directions)
        problem.metal2 = metal2
        described = f"{layers} {attempt} slots {placement.slots} sites {sites} gaps " + \
            (",".join(f"{a}-{b}" for a, b in gaps) or "-")
        tried = (metal2, sites, placement.slots,
                 tuple((d.name, d.slot, d.flip) for d in placement.devices))
        if tried in cores:
            kinds, span = cores[tried]
            described += " as before"
        else:
            try:
                routing = route(problem)
            except Unroutable as error:
                kinds, span = cores[tried] = error.kinds, error.span
            except RoutingError as error:
                raise RoutingError(f"{error}; attempts: "
                                   f"{'; '.join(attempts + [described])}") from None
            else:
                attempts.append(f"{described} sat margin {margin_name(routing.margin)}")
                return routing, placement, sites
        attempts.append(f"{described} unsat {','.join(kinds)} span "
                        f"{'%d-%d' % span if span else '-'}")

        # an empty slot where the core lies, else one site wider
        if span and len(gaps) < BREAKS:
            gaps.append((span[0] // 2, (span[1] + 1) // 2))
        else:
            extra_sites += 1
    return None, None, None


def _site_name():
    from .kit_template import TEMPLATE
    return TEMPLATE["site_name"][0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m updownflops.build",
                                     description="generate cells from their schematics")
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
        print(f"build: {error}", file=sys.stderr)
        return 1
    for cell in args.cells:
        try:
            build_cell(cell, kit, args.root, args.build, args.schematic)
        except GeneratorError as error:
            print(f"build: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
