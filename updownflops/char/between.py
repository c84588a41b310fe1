# ----------------------------------------------------------------------------
# between.py
# Liberty tables against ngspice between grid points
# ----------------------------------------------------------------------------

import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from ..errors import CharacterisationError
from .cells import cell_job
from .deck import group_windows, measure_name, output_edge
from .job import command_line, corners, library_path, netlist_path, results_path
from .liberty import read_liberty, table_values
from .results import read_results


# the specification's bar for a table against ngspice: 5 % or 2 ps
RELATIVE = 0.05
ABSOLUTE = 2e-3

TABLES = {"cell_rise": ("d", "rise"), "rise_transition": ("s", "rise"),
          "cell_fall": ("d", "fall"), "fall_transition": ("s", "fall")}


@dataclass(frozen=True)
class Miss:
    table: str
    slew: float
    load: float
    table_value: float
    simulated: float

    def allowed(self):
        return max(RELATIVE * abs(self.simulated), ABSOLUTE)

    def share(self):
        """Error as a share of what the bar allows; above 1 fails."""
        return abs(self.table_value - self.simulated) / self.allowed()


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear interpolation inside a table, as a timer reads it."""
    for axis, value, name in ((index_1, x, "index_1"), (index_2, y, "index_2")):
        if not axis[0] <= value <= axis[-1]:
            raise CharacterisationError(f"{value:g} lies outside {name} ({axis[0]:g} to "
                                        f"{axis[-1]:g})")
    i = min(bisect_right(index_1, x) - 1, len(index_1) - 2)
    j = min(bisect_right(index_2, y) - 1, len(index_2) - 2)
    fx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    fy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (rows[i][j] * (1 - fx) * (1 - fy) + rows[i + 1][j] * fx * (1 - fy)
            + rows[i][j + 1] * (1 - fx) * fy + rows[i + 1][j + 1] * fx * fy)


def compare(library, results, job):
    """Every delay and slew table of a cell at every point between grid points."""
    cell = library.child("cell", job.name)
    between = [point for point in results["points"] if not point["on_grid"]]
    if not between:
        raise CharacterisationError(f"{job.name}: the raw results hold no point between grid "
                                    f"points")
    found = []
    firsts = {}
    for arc in job.delay_arcs():
        firsts.setdefault((arc.pin, arc.related, arc.kind), arc)
    for arc in firsts.values():
        timing = [group for group in cell.child("pin", arc.pin).children("timing")
                  if group.attributes.get("related_pin") == arc.related
                  and group.attributes.get("timing_type") == arc.kind]
        if len(timing) != 1:
            raise CharacterisationError(f"{job.name}: {len(timing)} {arc.kind} timing groups "
                                        f"from {arc.related} to {arc.pin}")
        for kind, (measure, edge) in TABLES.items():
            index_1, index_2, rows = table_values(timing[0].child(kind))
            names = [name for other in job.delay_arcs()
                     if (other.pin, other.related, other.kind) == (arc.pin, arc.related, arc.kind)
                     for name in measure_names(job, other, measure, edge)]
            for point in between:
                missing = [name for name in names if name not in point["measures"]]
                if missing:
                    raise CharacterisationError(f"{job.name}: point {point['index']} has no "
                                                f"{missing[0]}")
                value = interpolate(index_1, index_2, rows, point["slew"], point["load"])
                simulated = max(point["measures"][name] for name in names)
                found.append(Miss(f"{arc.pin} {arc.kind} {kind}", point["slew"], point["load"],
                                  value, simulated * 1e9))
    return found


def measure_names(job, arc, measure, edge):
    """Names of the figures of one arc and output edge, one for each side
    state; the table holds the largest."""
    if job.sequential():
        return [f"{measure}_{'rise' if arc.kind == 'rising_edge' else 'fall'}_{edge}"]
    names = []
    for related, side, rise, fall in group_windows(job):
        if (related, side) != (arc.related, arc.side):
            continue
        for window_name, rises in ((rise, True), (fall, False)):
            if output_edge(job, arc, rises) == edge:
                names.append(measure_name(measure, arc, edge, window_name))
    return names


def worst(comparisons):
    if not comparisons:
        raise CharacterisationError("nothing was compared")
    return max(comparisons, key=Miss.share)


def main(arguments=None):
    options = command_line("tables against ngspice between grid points").parse_args(arguments)
    build = Path(options.build)
    failed = False
    try:
        for corner in corners(options.config):
            path = library_path(build, corner)
            if not path.is_file():
                raise CharacterisationError(f"{path}: no Liberty to compare")
            library = read_liberty(path.read_text(), str(path))
            for cell in options.cells:
                results = read_results(results_path(build, cell, corner),
                                       netlist_path(build, cell))
                comparisons = compare(library, results, cell_job(cell))
                over = [item for item in comparisons if item.share() > 1]
                top = worst(comparisons)
                relative = max(abs(item.table_value - item.simulated) / abs(item.simulated)
                               for item in comparisons)
                print(f"between: {cell} {corner.name}: {len(comparisons)} figures, {len(over)} "
                      f"over 5 % or 2 ps; worst {top.table} at slew {top.slew * 1e3:g} ps, load "
                      f"{top.load * 1e3:g} fF: table {top.table_value * 1e3:.2f} ps, ngspice "
                      f"{top.simulated * 1e3:.2f} ps ({top.share():.2f} of the bar); largest "
                      f"error {relative:.1%}")
                for item in over:
                    print(f"between: FAILED {cell} {corner.name} {item.table} at slew "
                          f"{item.slew * 1e3:g} ps, load {item.load * 1e3:g} fF: table "
                          f"{item.table_value * 1e3:.2f} ps, ngspice {item.simulated * 1e3:.2f} ps",
                          file=sys.stderr)
                failed = failed or bool(over)
    except CharacterisationError as error:
        print(f"between: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
