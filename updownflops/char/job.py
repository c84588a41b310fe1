# ----------------------------------------------------------------------------
# job.py
# Characterisation jobs: cells, arcs, grids and corners
# ----------------------------------------------------------------------------

import argparse
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ..errors import CharacterisationError


# ---- thresholds, as in the kit's Liberty -----------------------------------
DELAY_THRESHOLD = 0.5
SLEW_LOWER      = 0.2
SLEW_UPPER      = 0.8

# ---- table grids -----------------------------------------------------------
# Input slews (20 to 80 %) in ns and output loads in pF. The slew index is the
# kit's; the loads add points at the light end, where the driver's phases
# work, so that a point between two grid points interpolates within 5 %.
SLEW_INDEX       = (0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_INDEX       = (0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# ---- arc kinds -------------------------------------------------------------
DELAY_KINDS      = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "min_pulse_width")
KINDS            = DELAY_KINDS + CONSTRAINT_KINDS

# ---- transient ---------------------------------------------------------------
# An edge window holds the whole input ramp and then the output's settling,
# which grows with the load. The outputs must reach their rail within SETTLED
# of the supply by the window's end, or the point fails.
SETTLE_BASE     = 1.0e-9
SETTLE_PER_LOAD = 40.0e-9 / 1.0e-12
SETTLED         = 0.01
LEAD            = 0.2e-9

# ---- settling of the supply ------------------------------------------------
# A window has settled when VDD's charge over its last SETTLE_TAIL is at most
# SETTLE_SHARE of the window's charge, or SETTLE_FLOOR where that is larger.
# A point with a window that has not runs again with SETTLE_MORE added to the
# settling of every window, SETTLE_MORE more at each run, SETTLE_RUNS runs in
# all.
SETTLE_TAIL  = 0.5e-9
SETTLE_SHARE = 0.005
SETTLE_FLOOR = 0.05e-15
SETTLE_MORE  = 2.0e-9
SETTLE_RUNS  = 3

# ---- time step -----------------------------------------------------------------
# A point's time step follows from its input ramp and window, so at a slow
# input and a light load it is as long as the output edge. Every output
# transition (20 to 80 %) must span EDGE_STEPS steps. A point whose shortest
# transition does not runs again at that transition over EDGE_STEPS *
# EDGE_MARGIN; the margin allows for the finer run finding a shorter edge.
EDGE_STEPS  = 5
EDGE_MARGIN = 1.5
EDGE_RUNS   = 3


@dataclass(frozen=True)
class Arc:
    kind: str
    related: str
    pin: str
    sense: str = ""
    side: tuple = ()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise CharacterisationError(f"arc {self.related} -> {self.pin}: unknown kind "
                                        f"'{self.kind}'; the kinds are {', '.join(KINDS)}")
        if self.kind in DELAY_KINDS and self.sense not in ("positive_unate", "negative_unate",
                                                           "non_unate"):
            raise CharacterisationError(f"arc {self.related} -> {self.pin}: a delay arc "
                                        f"needs a timing sense")


@dataclass(frozen=True)
class CellJob:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    states: tuple
    clock: str = ""
    storage: tuple = ()

    def delay_arcs(self):
        return [arc for arc in self.arcs if arc.kind in DELAY_KINDS]

    def constraint_arcs(self):
        return [arc for arc in self.arcs if arc.kind in CONSTRAINT_KINDS]

    def sequential(self):
        return bool(self.clock)

    def groups(self):
        """Each input that switches with the side inputs held for it, in arc order."""
        found = []
        for arc in self.delay_arcs():
            if (arc.related, arc.side) not in found:
                found.append((arc.related, arc.side))
        return found


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    library: str = "updownflops"

    def library_name(self):
        """Name of the Liberty file of the corner's configuration; each
        configuration has its own."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"{self.library}_{self.name}_{volts}V_{temp}C"


@dataclass(frozen=True)
class Point:
    """One transient: an input slew and an output load, at a grid point or between,
    with its largest time step in s where the window's own is too long, and the
    settling in s added to each of its windows where their own was too short."""
    index: int
    slew: float
    load: float
    on_grid: bool
    position: tuple
    step: float | None = None
    extra: float = 0.0


def run_folder(build, cell, corner):
    """Run folder of one cell at one corner, which holds its raw results."""
    return Path(build) / "char" / cell / corner.name


def results_path(build, cell, corner):
    return run_folder(build, cell, corner) / "results.json"


def constraints_path(build, cell, corner, edge):
    """Raw results of the setup, hold and pulse searches led by one CLK edge."""
    return run_folder(build, cell, corner) / f"constraints_{edge}.json"


def netlist_path(build, cell):
    """The netlist that signoff extract writes and the sign-off simulates."""
    return Path(build) / "extracted" / f"{cell}.spice"


def library_path(build, corner):
    return Path(build) / "lib" / f"{corner.library_name()}.lib"


def command_line(description):
    """Arguments that every characterisation step takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/updownflops.toml")
    parser.add_argument("--build", default="build")
    return parser


def every_corner(config):
    """Every [[corner]] of a sign-off configuration, in its order, each with
    whether it carries Liberty."""
    path = Path(config)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such configuration")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: not TOML: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "typ"),
                            entry.get("cap", "typ"), entry.get("hbt", "typ"), path.stem)
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{path}: corner {entry.get('name', '?')} lacks "
                                        f"name, process, vdd or temp ({error})") from None
        found.append((corner, bool(entry.get("lib"))))
    return found


def corners(config):
    """The corners with Liberty in a sign-off configuration, in its order."""
    path = Path(config)
    found = [corner for corner, liberty in every_corner(path) if liberty]
    if not found:
        raise CharacterisationError(f"{path}: no corner with Liberty")
    return found


def points(job):
    """Every grid point of the delay tables, then the centre of every grid square."""
    slews, loads = SLEW_INDEX, LOAD_INDEX
    found = []
    for (i, slew), (j, load) in product(enumerate(slews), enumerate(loads)):
        found.append(Point(len(found), slew, load, True, (i, j)))
    for i, j in product(range(len(slews) - 1), range(len(loads) - 1)):
        slew = (slews[i] + slews[i + 1]) / 2
        load = (loads[j] + loads[j + 1]) / 2
        found.append(Point(len(found), slew, load, False, (i + 0.5, j + 0.5)))
    return found


def check_point(slew, load):
    """Refuse a point outside the grid, where a table would extrapolate."""
    if not (SLEW_INDEX[0] <= slew <= SLEW_INDEX[-1]):
        raise CharacterisationError(f"input slew {slew * 1e3:g} ps lies outside the grid "
                                    f"({SLEW_INDEX[0] * 1e3:g} to {SLEW_INDEX[-1] * 1e3:g} ps)")
    if not (LOAD_INDEX[0] <= load <= LOAD_INDEX[-1]):
        raise CharacterisationError(f"output load {load * 1e3:g} fF lies outside the grid "
                                    f"({LOAD_INDEX[0] * 1e3:g} to {LOAD_INDEX[-1] * 1e3:g} fF)")


def ramp(slew):
    """Full duration in s of a straight ramp whose 20 to 80 % time is slew ns."""
    return slew * 1e-9 / (SLEW_UPPER - SLEW_LOWER)


def window(slew, load, extra=0.0):
    """Length in s of one edge window at a point, with extra settling."""
    return ramp(slew) + SETTLE_BASE + SETTLE_PER_LOAD * load * 1e-12 + extra


def timing(slew, load, groups=1, step=None, extra=0.0):
    """Start of each group and of its rise and fall windows, window length,
    stop time and time step, all in s.

    The first group opens after LEAD. Every later group first holds a whole
    window for its side inputs to change and the outputs to settle. A step
    given replaces the window's own, and extra lengthens every window.
    """
    length = window(slew, load, extra)
    starts = []
    group_start, rise = 0.0, LEAD
    for _ in range(groups):
        starts.append((group_start, rise, rise + length))
        group_start = rise + 2 * length
        rise = group_start + length
    if step is None:
        step = min(ramp(slew) / 20, length / 500)
    return starts, length, starts[-1][2] + length + step, step


def unsettled(measures):
    """Windows of a point whose supply has not settled by their end.

    measures holds VDD's charge over each window as q_vdd_NAME and over its
    last SETTLE_TAIL as t_vdd_NAME.
    """
    tails = {name[6:]: value for name, value in measures.items() if name.startswith("t_vdd_")}
    if not tails:
        raise CharacterisationError("a point with no supply charge at the end of a window")
    found = []
    for name, tail in tails.items():
        if f"q_vdd_{name}" not in measures:
            raise CharacterisationError(f"window {name} has a tail charge but no charge")
        if abs(tail) > max(SETTLE_SHARE * abs(measures[f"q_vdd_{name}"]), SETTLE_FLOOR):
            found.append(name)
    return found


def resolving_step(transitions, step):
    """The step at which a point runs again so that its output edges are
    resolved, or None where step already resolves the shortest of them."""
    if not transitions:
        raise CharacterisationError("a point with no output transition")
    shortest = min(transitions)
    if shortest <= 0:
        raise CharacterisationError(f"an output transition of {shortest:g} s")
    if EDGE_STEPS * step <= shortest:
        return None
    return shortest / (EDGE_STEPS * EDGE_MARGIN)
