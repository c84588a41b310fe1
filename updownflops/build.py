# ----------------------------------------------------------------------------
# build.py
# Cell build: schematic, placement, routing, drawing, LEF
# ----------------------------------------------------------------------------

import argparse
import sys
import time
import tomllib
from pathlib import Path

import ortools
import z3

from . import records
from .cdl import kit_models, read_cdl
from .check.checker import check_cell
from .errors import GeneratorError, RoutingError
from .geometry import load_grid
from .kit import Kit
from .layout.candidates import Candidates, candidates
from .layout.cellplan import (check_sizes, column_positions, least_sites, least_width,
                              routing_problem)
from .layout.draw import draw
from .layout.lef import write_lef
from .layout.router import Rejected, Undecided, Unroutable, decide, route
from .layout.search import search
from .layout.stages import staged_candidates, staged_placement
from .textio import remove, write_atomic

CANDIDATES = 8                  # placements rated by the search at each width
METAL2_CANDIDATES = 1           # of them, fewest conflicts first, decided by the
                                # full model with Metal2
METAL2_MARGINS = (2,)           # columns past their terminals that nets may reach there
METAL2_RLIMIT = 100_000_000     # z3 resource units of each of those decisions
METAL2_REACH = 4                # columns each side of a reserved gate column that take Metal2
TOTAL_RLIMIT = 400_000_000      # z3 resource units of every check of one cell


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


def build_cell(cell, kit, root=".", build="build", schematic=None, log=print, most=None):
    paths = Paths(root, build, cell)
    if schematic is not None:
        paths.schematic = Path(schematic)
    remove(*paths.outputs())
    try:
        return _build_cell(cell, kit, paths, log, most)
    except BaseException:
        remove(*paths.outputs())
        raise


def _build_cell(cell, kit, paths, log, most=None):
    started = time.process_time()
    grid = load_grid(kit)
    models = kit_models(kit.path("cell_cdl").read_text())
    schematic = read_cdl(paths.schematic, cell, models, kit.manufacturing_grid())
    fingers = schematic.fingers()
    check_sizes(cell, fingers, grid)
    ports = schematic.ports
    placer_name, router_name = solver_names()
    if most is None:
        most = max_sites(cell, paths.schematic)

    # candidates of each width, narrowest first
    attempts = []
    budget = Budget(TOTAL_RLIMIT)
    tried = 0
    if schematic.stages:
        # stages placed one by one; their best joins are the candidates
        joined = staged_placement(cell, schematic, fingers, grid, ports, log)
        first = min(least_sites(placement, grid) for placement in joined)
        attempts.append(f"{len(joined)} joins of its stages, {first} sites at the least")
    else:
        first = least_width(fingers, grid)
    for sites in range(first, most + 1):
        if schematic.stages:
            placements = staged_candidates(joined, grid, sites, CANDIDATES)
            placements = Candidates(placements, "FOUND" if placements else "INFEASIBLE")
        else:
            placements = candidates(cell, fingers, grid, ports, sites, CANDIDATES)
        if not placements:
            attempts.append(f"sites {sites} no placement fits" if placements.status == "INFEASIBLE"
                            else f"sites {sites} no placement found ({placements.status})")
            continue
        routing = None
        conflicts = []
        for number, placement in enumerate(placements):
            tried += 1
            routing = _candidate(cell, kit, grid, placement, ports, schematic.directions, paths,
                                 placer_name, router_name, sites, number, budget, attempts, log,
                                 conflicts=conflicts)
            if routing is not None:
                break

        if routing is not None:
            break

        if schematic.stages:
            # Metal2 on the crossings of each candidate, found by the search;
            # the full model is out of reach at the size of a staged cell
            for number, placement in enumerate(placements):
                routing = _candidate(cell, kit, grid, placement, ports, schematic.directions,
                                     paths, placer_name, router_name, sites, number, budget,
                                     attempts, log, metal2=True)
                if routing is not None:
                    break
            if routing is not None:
                break
            attempts.append(f"sites {sites} not proved unroutable: none of {len(placements)} "
                            f"candidates routed, in Metal1 and poly or with Metal2")
            continue

        # the full model, with Metal2 on the crossings that placement marked
        verdicts = []
        ranked = sorted(range(len(placements)), key=lambda n: (conflicts[n], n))
        for number in ranked[:METAL2_CANDIDATES]:
            routing = _candidate(cell, kit, grid, placements[number], ports, schematic.directions,
                                 paths, placer_name, router_name, sites, number, budget, attempts,
                                 log, full=True, verdicts=verdicts)
            if routing is not None:
                break
        if routing is not None:
            break
        attempts.append(f"sites {sites} not proved unroutable: none of {len(placements)} "
                        f"candidates routed, the full model found "
                        f"{len(verdicts) - verdicts.count('undecided')} unsat, "
                        f"{verdicts.count('unsat, no margin')} with no margin in its core, "
                        f"{verdicts.count('undecided')} undecided")
    else:
        raise GeneratorError(f"cell {cell}: no routing up to its maximum of {most} sites "
                             f"({'; '.join(attempts)})")

    text = write_lef(kit, paths.gds, cell, ports, schematic.directions, _site_name(), paths.lef)
    write_atomic(paths.lef, text)
    seconds = time.process_time() - started
    log(f"{cell}: {routing.columns // 2} slots, {sites} sites, routing {routing.length} nodes, "
        f"{len(routing.metal2)} Metal2 nodes, rlimit {budget.spent}/{budget.limit} over "
        f"{tried} candidates, {seconds:.1f} s")
    return records.read_placement(paths.placement), routing, sites


class Budget:
    """One resource limit for every z3 check of a cell."""

    def __init__(self, limit):
        self.limit = limit
        self.spent = 0

    def left(self):
        return self.limit - self.spent

    def take(self, amount):
        self.spent += amount


def _candidate(cell, kit, grid, placement, ports, directions, paths, placer_name, router_name,
               sites, number, budget, attempts, log, full=False, conflicts=None, verdicts=None,
               metal2=False):
    """One placement: search and z3, with Metal2 on its crossings where
    asked, or the full model alone, then drawing and checker; the routing,
    or None to go on."""
    records.write(paths.placement, records.format_placement(placement, paths.schematic.as_posix(),
                                                            placer_name))
    placement = records.read_placement(paths.placement)
    problem = routing_problem(placement, grid, ports, sites, directions)
    named = placement.notes[0] if placement.notes else "-"
    described = f"sites {sites} try {number} ({named}) slots {placement.slots}"
    if budget.left() <= 0:
        raise RoutingError(f"cell {cell}: the total rlimit {budget.limit} is spent; attempts: "
                           f"{'; '.join(attempts + [described])}")
    if full:
        problem.metal2 = True
        problem.metal2_columns = crossings(placement, problem.columns)
        described += f" full model, Metal2 on {' '.join(problem.metal2_columns) or 'no net'}"
        try:
            routing = route(problem, METAL2_RLIMIT, margins=METAL2_MARGINS,
                            total=budget.left())
        except Unroutable as error:
            budget.take(error.spent)
            attempts.append(f"{described} unsat ({', '.join(error.kinds)}) rlimit {error.spent}")
            verdicts.append("unsat" if "margin" in error.kinds else "unsat, no margin")
            return None
        except Undecided as error:
            # an undecided width widens like an unsat one; the wider one must still route
            budget.take(error.spent)
            attempts.append(f"{described} undecided ({error.reason}) rlimit {error.spent}")
            verdicts.append("undecided")
            return None
        budget.take(routing.spent)
        described += (f" sat, {len(routing.metal2)} Metal2 nodes"
                      f"{'' if routing.fewest_metal2 else ' (fewer not ruled out)'}, "
                      f"rlimit {routing.spent}")
    else:
        if metal2:
            problem.metal2 = True
            problem.metal2_columns = crossings(placement, problem.columns)
            described += f" Metal2 on {' '.join(problem.metal2_columns) or 'no net'}"
        found = search(problem)
        described += f" search {found.rounds} rounds"
        if conflicts is not None:
            conflicts.append(len(found.conflicts))
        if not found.routed:
            attempts.append(f"{described} {len(found.conflicts)} conflicts")
            return None
        try:
            routing = decide(problem, found, total=budget.left())
        except Rejected as error:
            budget.take(sum(error.spent))
            attempts.append(f"{described} z3 rejects ({', '.join(error.answers)}) "
                            f"rlimit {sum(error.spent)}")
            return None
        budget.take(routing.spent)
        described += f" z3 {routing.answer} rlimit {routing.spent}"

    routing.column_x = column_positions(routing, placement, grid, sites)
    routing.track_y = list(grid.tracks)
    attempts.append(described)
    records.write(paths.routing, records.format_routing(routing, sites, router_name,
                                                        attempts + [f"total rlimit {budget.spent} "
                                                                    f"of {budget.limit}"]))

    # drawing and abstract read back the records and the layout
    placement = records.read_placement(paths.placement)
    routing, sites = records.read_routing(paths.routing)
    draw(kit, grid, placement, routing, sites, ports, paths.gds)
    findings = check_cell(kit, cell, paths.gds, paths.placement, paths.routing, paths.schematic)
    if findings:
        for finding in findings:
            log(f"checker: {cell}: try {number} at {sites} sites: {finding.kind}: "
                f"{finding.message}")
        attempts[-1] += f" checker rejects ({', '.join(sorted({f.kind for f in findings}))})"
        remove(paths.routing, paths.gds)
        return None
    return routing


def crossings(placement, columns):
    """Columns where each net of a crossing pair that the placement record
    marks may take Metal2: within METAL2_REACH of the pair's reserved gate
    column, or anywhere where it has none."""
    allowed = {}
    for note in placement.notes:
        words = note.split()
        if words[0] != "crossing":
            continue
        if words[4] == "-":
            near = range(columns)
        else:
            reserved = int(words[4])
            near = range(max(0, reserved - METAL2_REACH), min(columns, reserved + METAL2_REACH + 1))
        for net in words[1:3]:
            allowed.setdefault(net, set()).update(near)
    return {net: sorted(allowed[net]) for net in sorted(allowed)}


def max_sites(cell, schematic):
    """The widest the cell may grow, from the table beside its schematic."""
    table = Path(schematic).parent / "max_sites.toml"
    if not table.is_file():
        raise GeneratorError(f"cell {cell}: no table of maximum widths at {table}")
    try:
        entries = tomllib.loads(table.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError(f"cell {cell}: cannot read {table} ({error})") from None
    entry = entries.get(cell)
    if not isinstance(entry, dict) or type(entry.get("sites")) is not int \
            or entry["sites"] < 1 or not isinstance(entry.get("basis"), str) \
            or not entry["basis"].strip():
        raise GeneratorError(f"cell {cell}: {table} states no maximum width (sites and basis)")
    return entry["sites"]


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
    parser.add_argument("--max-sites", type=int,
                        help="widest the cell may grow, in place of its table entry")
    args = parser.parse_args(argv)
    failed = 0
    try:
        kit = Kit(args.kit)
    except GeneratorError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    for cell in args.cells:
        try:
            build_cell(cell, kit, args.root, args.build, args.schematic, most=args.max_sites)
        except GeneratorError as error:
            print(f"build: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
