# ----------------------------------------------------------------------------
# liberty.py
# Liberty writer from raw results, and a Liberty reader
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CharacterisationError, KitError
from ..template import lef_macros, lef_size
from ..textio import write_atomic
from .cells import cell_job
from .deck import group_windows, measure_name, output_edge
from .job import (CONSTRAINT_INDEX, DELAY_THRESHOLD, LOAD_INDEX, SLEW_INDEX, SLEW_LOWER,
                  SLEW_UPPER, command_line, constraints_path, corners, library_path,
                  netlist_path, results_path)
from .results import read_constraints, read_results
from .sequential import STEPS, quiet, toggling


DELAY_TEMPLATE      = "delay_template"
POWER_TEMPLATE      = "energy_template"
PASSIVE_TEMPLATE    = "passive_energy_template"
CONSTRAINT_TEMPLATE = "constraint_template"
PULSE_TEMPLATE      = "pulse_template"


# ---- figures from raw results ------------------------------------------------

def worst(values):
    """The largest of figures taken in different side states or edges."""
    values = list(values)
    if not values:
        raise CharacterisationError("no figure to take the worst of")
    return max(values)


def grid_of(results, figure):
    """A figure of every grid point, rows by slew and columns by load."""
    slews, loads = results["grid"]["slew"], results["grid"]["load"]
    table = [[None] * len(loads) for _ in slews]
    for point in results["points"]:
        if point["on_grid"]:
            i, j = (int(position) for position in point["position"])
            table[i][j] = figure(point)
    if any(value is None for row in table for value in row):
        raise CharacterisationError(f"{results['cell']} {results['corner']['name']}: the grid "
                                    f"is incomplete")
    return table


def grid_table(results, name, scale=1.0):
    """Values of one measure at every grid point."""
    def figure(point):
        if name not in point["measures"]:
            raise CharacterisationError(f"{results['cell']} {results['corner']['name']}: point "
                                        f"{point['index']} has no {name}")
        return point["measures"][name] * scale
    return grid_of(results, figure)


def internal_energy(results, job, window_name, arcs):
    """Energy in pJ that the cell draws in one edge window, less leakage and load charge.

    The loads of outputs that rise in the window are charged from VDD, and
    their C V^2 goes to the load's own switching power, so it is taken off.
    Leakage is taken as VDD's own, the mean of the input states.
    """
    vdd = results["corner"]["vdd"]
    leakage = sum(results["supply_leakage"].values()) / len(results["supply_leakage"])
    rises = window_name.endswith("_r")
    rising = sum(1 for arc in arcs if output_edge(job, arc, rises) == "rise")

    def figure(point):
        supply = -point["measures"][f"q_vdd_{window_name}"] * vdd
        load = point["load"] * 1e-12
        return (supply - leakage * point["window"] - rising * load * vdd * vdd) * 1e12
    return grid_of(results, figure)


def pin_capacitance(results, windows):
    """Rise and fall input capacitance in pF over the grid, as charge over swing.

    windows gives the rise and fall windows of the pin, as lists of names of
    charges of its source.
    """
    vdd = results["corner"]["vdd"]
    figures = {}
    for edge, sign in (("r", -1.0), ("f", 1.0)):
        values = [sign * point["measures"][name] / vdd * 1e12
                  for point in results["points"] if point["on_grid"]
                  for name in windows[edge]]
        if not values:
            raise CharacterisationError(f"{results['cell']}: no charge to take a "
                                        f"capacitance from")
        figures[edge] = (sum(values) / len(values), min(values), max(values))
    return figures


def worst_table(tables):
    """Entry by entry, the largest of tables taken in different side states."""
    return [[worst(values) for values in zip(*rows)] for rows in zip(*tables)]


def mean_table(tables):
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


# ---- writer ------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(name, template, table, indent, index_1=SLEW_INDEX, index_2=LOAD_INDEX):
    pad = " " * indent
    rows = [f'{pad}    "' + ", ".join(_number(value) for value in row) + '"' for row in table]
    return [f"{pad}{name} ({template}) {{",
            f"{pad}  index_1 ({_index(index_1)});",
            f"{pad}  index_2 ({_index(index_2)});",
            f"{pad}  values ( \\",
            *[row + (", \\" if number < len(rows) - 1 else " \\") for number, row in enumerate(rows)],
            f"{pad}  );",
            f"{pad}}}"]


def lef_area(lef_path, cell):
    """Area in um2 of the cell's LEF SIZE, which the LEF writer takes from the layout."""
    path = Path(lef_path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no LEF of {cell}; build the cell first")
    bodies = [body for name, body in lef_macros(path.read_text()) if name == cell]
    if len(bodies) != 1:
        raise CharacterisationError(f"{path}: {len(bodies)} macros {cell}")
    try:
        width, height = lef_size(bodies[0], cell)
    except KitError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    return width * height


def header(corner):
    name = corner.library_name()
    lines = ["/* ----------------------------------------------------------------------------",
             f"   {name}.lib",
             "   Generated by updownflops.char.liberty from ngspice results",
             "   ---------------------------------------------------------------------------- */",
             "",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             f"  input_threshold_pct_fall : {DELAY_THRESHOLD * 100:g};",
             f"  input_threshold_pct_rise : {DELAY_THRESHOLD * 100:g};",
             f"  output_threshold_pct_fall : {DELAY_THRESHOLD * 100:g};",
             f"  output_threshold_pct_rise : {DELAY_THRESHOLD * 100:g};",
             f"  slew_lower_threshold_pct_fall : {SLEW_LOWER * 100:g};",
             f"  slew_lower_threshold_pct_rise : {SLEW_LOWER * 100:g};",
             f"  slew_upper_threshold_pct_fall : {SLEW_UPPER * 100:g};",
             f"  slew_upper_threshold_pct_rise : {SLEW_UPPER * 100:g};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {name};",
             f"  lu_table_template ({DELAY_TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({_index(SLEW_INDEX)});",
             f"    index_2 ({_index(LOAD_INDEX)});",
             "  }",
             f"  power_lut_template ({POWER_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({_index(SLEW_INDEX)});",
             f"    index_2 ({_index(LOAD_INDEX)});",
             "  }",
             f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             f"    index_1 ({_index(SLEW_INDEX)});",
             "  }",
             f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
             "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;",
             f"    index_1 ({_index(CONSTRAINT_INDEX)});",
             f"    index_2 ({_index(CONSTRAINT_INDEX)});",
             "  }",
             f"  lu_table_template ({PULSE_TEMPLATE}) {{",
             "    variable_1 : constrained_pin_transition;",
             f"    index_1 ({_index(CONSTRAINT_INDEX)});",
             "  }"]
    return lines


def _check_results(job, results):
    corner = results["corner"]["name"]
    if results["cell"] != job.name:
        raise CharacterisationError(f"raw results of {results['cell']} given for {job.name}")
    if results["grid"]["slew"] != list(SLEW_INDEX) or results["grid"]["load"] != list(LOAD_INDEX):
        raise CharacterisationError(f"{job.name} {corner}: raw results were taken on another grid")


def _leakage_lines(job, results):
    corner = results["corner"]["name"]
    leakage = {state: value * 1e12 for state, value in results["leakage"].items()}
    if sorted(leakage) != sorted(job.states):
        raise CharacterisationError(f"{job.name} {corner}: leakage states "
                                    f"{', '.join(sorted(leakage))} differ from the job's")
    lines = [f"    cell_leakage_power : {_number(sum(leakage.values()) / len(leakage))};"]
    for state in job.states:
        lines += ["    leakage_power () {",
                  f"      value : {_number(leakage[state])};",
                  f'      when : "{state}";',
                  "    }"]
    return lines


def _capacitance_lines(capacitance):
    rise, fall = capacitance["r"], capacitance["f"]
    return [f"      capacitance : {_number(worst((rise[0], fall[0])))};",
            f"      rise_capacitance : {_number(rise[0])};",
            f"      rise_capacitance_range ({_number(rise[1])}, {_number(rise[2])});",
            f"      fall_capacitance : {_number(fall[0])};",
            f"      fall_capacitance_range ({_number(fall[1])}, {_number(fall[2])});"]


def cell_lines(job, results, area, constraints=None):
    """The cell group of one cell at one corner."""
    _check_results(job, results)
    if job.sequential():
        return sequential_lines(job, results, area, constraints)
    if job.constraint_arcs():
        raise CharacterisationError(f"{job.name}: constraint arcs on a combinational cell")
    lines = [f"  cell ({job.name}) {{",
             f"    area : {area:.4f};",
             *_leakage_lines(job, results)]

    # inputs, each with the charge of its own windows
    windows = group_windows(job)
    for pin in job.inputs:
        own = {"r": [f"q_in_{rise}" for related, _, rise, _ in windows if related == pin],
               "f": [f"q_in_{fall}" for related, _, _, fall in windows if related == pin]}
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  *_capacitance_lines(pin_capacitance(results, own)),
                  f"      max_transition : {_number(SLEW_INDEX[-1])};",
                  "    }"]

    # outputs; a window's internal energy is shared among the arcs that switch in it
    for pin, function in job.outputs.items():
        lines += [f"    pin ({pin}) {{",
                  "      direction : output;",
                  f'      function : "{function}";',
                  f"      max_capacitance : {_number(LOAD_INDEX[-1])};"]
        for related in [name for name in job.inputs
                        if any(arc.pin == pin and arc.related == name for arc in job.delay_arcs())]:
            arcs = [arc for arc in job.delay_arcs() if arc.pin == pin and arc.related == related]
            tables, energy = {}, {"rise": [], "fall": []}
            for edge in ("rise", "fall"):
                delays, slews = [], []
                for arc in arcs:
                    (group,) = [entry for entry in windows if entry[:2] == (arc.related, arc.side)]
                    for window_name, rises in ((group[2], True), (group[3], False)):
                        if output_edge(job, arc, rises) != edge:
                            continue
                        delays.append(grid_table(results, measure_name("d", arc, edge,
                                                                       window_name), 1e9))
                        slews.append(grid_table(results, measure_name("s", arc, edge,
                                                                      window_name), 1e9))
                        shared = [other for other in job.delay_arcs()
                                  if (other.related, other.side) == group[:2]]
                        window_energy = internal_energy(results, job, window_name, shared)
                        energy[edge].append([[value / len(shared) for value in row]
                                             for row in window_energy])
                tables[edge] = (worst_table(delays), worst_table(slews))
            lines += ["      timing () {",
                      f'        related_pin : "{related}";',
                      f"        timing_sense : {arcs[0].sense};",
                      f"        timing_type : {arcs[0].kind};"]
            lines += _table("cell_rise", DELAY_TEMPLATE, tables["rise"][0], 8)
            lines += _table("rise_transition", DELAY_TEMPLATE, tables["rise"][1], 8)
            lines += _table("cell_fall", DELAY_TEMPLATE, tables["fall"][0], 8)
            lines += _table("fall_transition", DELAY_TEMPLATE, tables["fall"][1], 8)
            lines += ["      }",
                      "      internal_power () {",
                      f'        related_pin : "{related}";']
            for edge in ("rise", "fall"):
                lines += _table(f"{edge}_power", POWER_TEMPLATE, mean_table(energy[edge]), 8)
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


# ---- sequential cells ----------------------------------------------------------

def step_energy(results, number, part, rising_load=False):
    """Energy in pJ drawn from VDD in one part (d or c) of a sweep step,
    less VDD's mean leakage over it and, where Q rises, its load's C V^2."""
    vdd = results["corner"]["vdd"]
    leakage = sum(results["supply_leakage"].values()) / len(results["supply_leakage"])
    which = 0 if part == "d" else 1

    def figure(point):
        supply = -point["measures"][f"q_vdd_{part}{number}"] * vdd
        length = point["steps"][str(number)][which]
        load = point["load"] * 1e-12 if rising_load else 0.0
        return (supply - leakage * length - load * vdd * vdd) * 1e12
    return grid_of(results, figure)


def by_slew(table):
    """Mean over the loads of each slew's row, for a table of one input's energy."""
    return [sum(row) / len(row) for row in table]


def constraint_table(constraints, family, clock, data):
    """A setup or hold table in ns: rows by D's slew, columns by CLK's."""
    size = len(CONSTRAINT_INDEX)
    table = [[None] * size for _ in range(size)]
    for entry in constraints:
        if (entry["family"], entry["clock"], entry["data"]) == (family, clock, data):
            table[entry["i"]][entry["j"]] = entry["limit"] * 1e9
    if any(value is None for row in table for value in row):
        raise CharacterisationError(f"{family} {clock} D {data}: the constraint grid is "
                                    f"incomplete")
    return table


def pulse_row(constraints, clock):
    """Least CLK pulse in ns led by one edge, at each CLK slew: the larger of
    both captured values and of the leading and trailing capture."""
    size = len(CONSTRAINT_INDEX)
    row = [[] for _ in range(size)]
    for entry in constraints:
        if (entry["family"], entry["clock"]) == ("pulse", clock):
            row[entry["j"]].append(entry["limit"] * 1e9)
    if any(len(values) != 4 for values in row):
        raise CharacterisationError(f"pulse led by CLK {clock}: "
                                    f"{[len(values) for values in row]} cases a slew, four "
                                    f"expected")
    return [worst(values) for values in row]


def _constraint_group(name, template, table, indent, one_row=False):
    pad = " " * indent
    if one_row:
        row = '"' + ", ".join(_number(value) for value in table) + '"'
        return [f"{pad}{name} ({template}) {{",
                f"{pad}  index_1 ({_index(CONSTRAINT_INDEX)});",
                f"{pad}  values ({row});",
                f"{pad}}}"]
    return _table(name, template, table, indent, CONSTRAINT_INDEX, CONSTRAINT_INDEX)


def _passive(name, values, indent):
    pad = " " * indent
    row = '"' + ", ".join(_number(value) for value in values) + '"'
    return [f"{pad}{name} ({PASSIVE_TEMPLATE}) {{",
            f"{pad}  index_1 ({_index(SLEW_INDEX)});",
            f"{pad}  values ({row});",
            f"{pad}}}"]


def sequential_lines(job, results, area, constraints):
    """The cell group of a cell that captures D on both CLK edges."""
    corner = results["corner"]["name"]
    if constraints is None:
        raise CharacterisationError(f"{job.name} {corner}: no constraint results")
    (output,) = job.outputs
    (data,) = [pin for pin in job.inputs if pin != job.clock]
    clock = job.clock
    if any(entry.get("inside_passed") for entry in constraints):
        failed = [entry for entry in constraints if entry.get("inside_passed")][0]
        raise CharacterisationError(f"{job.name} {corner}: a change just inside the "
                                    f"{failed['family']} limit of CLK {failed['clock']}, D "
                                    f"{failed['data']} passes")

    lines = [f"  cell ({job.name}) {{",
             f"    area : {area:.4f};",
             *_leakage_lines(job, results),
             "    ff (IQ,IQN) {",
             f'      clocked_on : "{clock}";',
             f'      clocked_on_also : "!{clock}";',
             f'      next_state : "{data}";',
             "    }"]

    # CLK: capacitance, pulse widths, energy of an edge that leaves Q
    clock_charge = {"r": [f"q_clock_c{step.number}" for step in STEPS[1:] if step.clock == "rise"],
                    "f": [f"q_clock_c{step.number}" for step in STEPS[1:] if step.clock == "fall"]}
    lines += [f"    pin ({clock}) {{",
              "      clock : true;",
              "      direction : input;",
              *_capacitance_lines(pin_capacitance(results, clock_charge)),
              f"      max_transition : {_number(SLEW_INDEX[-1])};",
              "      timing () {",
              f'        related_pin : "{clock}";',
              "        timing_type : min_pulse_width;"]
    lines += _constraint_group("rise_constraint", PULSE_TEMPLATE,
                               pulse_row(constraints, "rise"), 8, one_row=True)
    lines += _constraint_group("fall_constraint", PULSE_TEMPLATE,
                               pulse_row(constraints, "fall"), 8, one_row=True)
    lines += ["      }", "      internal_power () {"]
    lines += _passive("rise_power", by_slew(step_energy(results, quiet("rise").number, "c")), 8)
    lines += _passive("fall_power", by_slew(step_energy(results, quiet("fall").number, "c")), 8)
    lines += ["      }", "    }"]

    # D: capacitance, setup and hold at each edge, energy of a change of D
    data_charge = {"r": [f"q_data_d{step.number}" for step in STEPS[1:]
                         if step.data and not STEPS[step.number - 1].data],
                   "f": [f"q_data_d{step.number}" for step in STEPS[1:]
                         if not step.data and STEPS[step.number - 1].data]}
    lines += [f"    pin ({data}) {{",
              "      direction : input;",
              "      nextstate_type : data;",
              *_capacitance_lines(pin_capacitance(results, data_charge)),
              f"      max_transition : {_number(SLEW_INDEX[-1])};"]
    for kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        family, edge = kind.split("_")
        edge = "rise" if edge == "rising" else "fall"
        lines += ["      timing () {",
                  f'        related_pin : "{clock}";',
                  f"        timing_type : {kind};"]
        lines += _constraint_group("rise_constraint", CONSTRAINT_TEMPLATE,
                                   constraint_table(constraints, family, edge, "rise"), 8)
        lines += _constraint_group("fall_constraint", CONSTRAINT_TEMPLATE,
                                   constraint_table(constraints, family, edge, "fall"), 8)
        lines += ["      }"]
    energy = {}
    for edge, names in (("rise", data_charge["r"]), ("fall", data_charge["f"])):
        numbers = [int(name.rsplit("d", 1)[1]) for name in names]
        energy[edge] = by_slew(mean_table([step_energy(results, number, "d")
                                           for number in numbers]))
    lines += ["      internal_power () {"]
    lines += _passive("rise_power", energy["rise"], 8)
    lines += _passive("fall_power", energy["fall"], 8)
    lines += ["      }", "    }"]

    # Q: both edge arcs, and the whole energy of an edge that changes Q, the
    # mean of the two CLK edges
    lines += [f"    pin ({output}) {{",
              "      direction : output;",
              '      function : "IQ";',
              f"      max_capacitance : {_number(LOAD_INDEX[-1])};"]
    for kind, edge in (("rising_edge", "rise"), ("falling_edge", "fall")):
        lines += ["      timing () {",
                  f'        related_pin : "{clock}";',
                  "        timing_sense : non_unate;",
                  f"        timing_type : {kind};"]
        for q_edge in ("rise", "fall"):
            lines += _table(f"cell_{q_edge}", DELAY_TEMPLATE,
                            grid_table(results, f"d_{edge}_{q_edge}", 1e9), 8)
            lines += _table(f"{q_edge}_transition", DELAY_TEMPLATE,
                            grid_table(results, f"s_{edge}_{q_edge}", 1e9), 8)
        lines += ["      }"]
    lines += ["      internal_power () {", f'        related_pin : "{clock}";']
    for q_edge in ("rise", "fall"):
        tables = [step_energy(results, toggling(edge, q_edge).number, "c",
                              rising_load=q_edge == "rise") for edge in ("rise", "fall")]
        lines += _table(f"{q_edge}_power", POWER_TEMPLATE, mean_table(tables), 8)
    lines += ["      }", "    }", "  }"]
    return lines


def write_library(path, corner, entries):
    """Write one whole library; entries are (job, raw results, area, constraint
    results or None) of each cell."""
    lines = header(corner)
    for job, results, area, *constraints in entries:
        taken = results["corner"]
        if (taken["name"], taken["process"], taken["vdd"], taken["temp"]) != \
                (corner.name, corner.process, corner.vdd, corner.temp):
            raise CharacterisationError(f"{job.name}: raw results of corner {taken['name']} "
                                        f"({taken['process']}, {taken['vdd']} V, "
                                        f"{taken['temp']} C) given for corner {corner.name} "
                                        f"({corner.process}, {corner.vdd} V, {corner.temp} C)")
        lines += cell_lines(job, results, area, constraints[0] if constraints else None)
    lines += ["}"]
    text = "\n".join(lines) + "\n"
    read_liberty(text, str(path))
    write_atomic(path, text)


# ---- reader --------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise CharacterisationError(f"{self.kind} {self.name}: {len(found)} groups "
                                        f"{kind} {name or ''}".rstrip())
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text, where):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise CharacterisationError(f"{where}: unreadable text at offset {position}")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise CharacterisationError(f"{where}: unreadable text at offset {position}")


def read_liberty(text, where="Liberty"):
    """The library group of a Liberty text; a syntax fault is an error."""
    tokens = list(_tokens(text, where))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise CharacterisationError(f"{where}: the text ends inside a group")
        token = tokens[position]
        if expected is not None and token != expected:
            raise CharacterisationError(f"{where}: '{expected}' expected, '{token}' found")
        position += 1
        return token

    def group_body(group):
        while True:
            if position >= len(tokens):
                raise CharacterisationError(f"{where}: the text ends inside group {group.name}")
            if tokens[position] == "}":
                return group
            name = take()
            if tokens[position] == ":":
                take(":")
                value = take()
                take(";")
                group.attributes[name] = value.strip('"')
                continue
            take("(")
            arguments = []
            while tokens[position] != ")":
                token = take()
                if token != ",":
                    arguments.append(token.strip('"'))
            take(")")
            if position < len(tokens) and tokens[position] == "{":
                take("{")
                child = Group(name, ",".join(arguments))
                group_body(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.attributes[name] = arguments

    if take() != "library":
        raise CharacterisationError(f"{where}: no library group")
    take("(")
    name = take()
    take(")")
    take("{")
    library = group_body(Group("library", name))
    take("}")
    if position != len(tokens):
        raise CharacterisationError(f"{where}: text after the library group")
    return library


def table_values(group):
    """The rows of a table group as floats, checked against its indices."""
    try:
        index_1 = [float(value) for value in ",".join(group.attributes["index_1"]).split(",")]
        index_2 = [float(value) for value in ",".join(group.attributes["index_2"]).split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"table {group.kind}: unreadable ({error})") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CharacterisationError(f"table {group.kind}: {len(rows)} rows do not fit its "
                                    f"indices of {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


# ---- command -------------------------------------------------------------------

def main(arguments=None):
    options = command_line("Liberty of the library from raw results").parse_args(arguments)
    build = Path(options.build)
    written = []
    try:
        libraries = []
        for corner in corners(options.config):
            path = library_path(build, corner)
            written.append(path)
            path.unlink(missing_ok=True)
            entries = []
            for cell in options.cells:
                job = cell_job(cell)
                netlist = netlist_path(build, cell)
                results = read_results(results_path(build, cell, corner), netlist)
                constraints = None
                if job.sequential():
                    constraints = [entry for edge in ("rise", "fall")
                                   for entry in read_constraints(
                                       constraints_path(build, cell, corner, edge), netlist,
                                       corner, edge)]
                entries.append((job, results, lef_area(build / "lef" / f"{cell}.lef", cell),
                                constraints))
            libraries.append((path, corner, entries))

        # no library is written unless every corner's results read
        for path, corner, entries in libraries:
            write_library(path, corner, entries)
            print(f"liberty: wrote {path}")
    except CharacterisationError as error:
        for path in written:
            path.unlink(missing_ok=True)
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
