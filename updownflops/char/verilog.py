# ----------------------------------------------------------------------------
# verilog.py
# Verilog models with delays from the typical Liberty
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from ..errors import CharacterisationError
from ..textio import write_atomic
from .cells import cell_job
from .job import CONSTRAINT_INDEX, DELAY_KINDS, command_line, corners, library_path
from .liberty import read_liberty, table_values


# The specify delays are the typical Liberty's at this input slew (ns) and
# load (pF): a fast CLK edge and the phases of about four latch slices.
SPECIFY_SLEW = 0.0966
SPECIFY_LOAD = 0.012


def table_point(group, slew, load):
    index_1, index_2, rows = table_values(group)
    if slew not in index_1 or load not in index_2:
        raise CharacterisationError(f"table {group.kind}: slew {slew} ns and load {load} pF "
                                    f"are no grid point of it")
    return rows[index_1.index(slew)][index_2.index(load)], rows


def point_delay(table, slew=SPECIFY_SLEW, load=SPECIFY_LOAD):
    """One delay table at the specify point, checked to lie in the table."""
    value, rows = table_point(table, slew, load)
    rounded = round(value, 4)
    values = [entry for row in rows for entry in row]
    if not min(values) <= rounded <= max(values):
        raise CharacterisationError(f"{table.kind} {rounded} ns lies outside its table "
                                    f"({min(values)} to {max(values)} ns)")
    return rounded


def specify_delay(timing, slew=SPECIFY_SLEW, load=SPECIFY_LOAD):
    """Rise and fall delays of one timing group, each checked to lie in its table."""
    return tuple(point_delay(timing.child(kind), slew, load)
                 for kind in ("cell_rise", "cell_fall"))


def constraint_values(table, dimensions):
    """Every value of a constraint table (2 indices) or pulse table (1 index)."""
    if dimensions == 2:
        index_1, index_2, rows = table_values(table)
        indices = (index_1, index_2)
    else:
        if "index_2" in table.attributes:
            raise CharacterisationError(f"table {table.kind}: index_2 in a pulse table")
        try:
            index_1 = [float(value) for value in ",".join(table.attributes["index_1"]).split(",")]
            rows = [[float(value) for value in row.split(",")]
                    for row in table.attributes["values"]]
        except (KeyError, ValueError) as error:
            raise CharacterisationError(f"table {table.kind}: unreadable ({error})") from None
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise CharacterisationError(f"table {table.kind}: {len(rows)} rows do not fit one "
                                        f"row of {len(index_1)}")
        indices = (index_1,)
    for index in indices:
        if index != list(CONSTRAINT_INDEX):
            raise CharacterisationError(f"table {table.kind}: index {index} is not the "
                                        f"constraint grid {list(CONSTRAINT_INDEX)}")
    return [value for row in rows for value in row]


def _edge_arcs(job):
    return [arc for arc in job.delay_arcs() if arc.kind in ("rising_edge", "falling_edge")]


def _body(job):
    if _edge_arcs(job):
        return _edge_body(job)
    lines = []
    for number, (pin, function) in enumerate(job.outputs.items(), 1):
        source = function.lstrip("!")
        if source not in job.inputs or function.count("!") > 1:
            raise CharacterisationError(f"{job.name}: no Verilog body for {pin} = {function}")
        primitive = "not" if function.startswith("!") else "buf"
        lines.append(f"  {primitive} stage{number} ({pin}, {source});")
    return lines


def _edge_pins(job):
    """Clock, data input and output of a cell that captures on both edges."""
    clocks = sorted({arc.related for arc in _edge_arcs(job)})
    kinds = sorted({arc.kind for arc in _edge_arcs(job)})
    data = [pin for pin in job.inputs if pin not in clocks]
    if len(clocks) != 1 or kinds != ["falling_edge", "rising_edge"] or len(data) != 1 \
            or len(job.outputs) != 1:
        raise CharacterisationError(f"{job.name}: a Verilog model is written for one clock "
                                    f"with both edges, one data input and one output only")
    return clocks[0], data[0], next(iter(job.outputs))


def _edge_body(job):
    """Both CLK edges capture the data input, as in the cell's statetable."""
    clock, pin, output = _edge_pins(job)
    return ["  reg    IQ;",
            "",
            f"  always @(posedge {clock} or negedge {clock})",
            f"    IQ <= {pin};",
            "",
            f"  buf output_stage ({output}, IQ);"]


# specparams by Liberty timing type and the tables they are read from
EDGE_SPECPARAMS = {
    "rise_to_q_rise": ("rising_edge",     "cell_rise"),
    "rise_to_q_fall": ("rising_edge",     "cell_fall"),
    "fall_to_q_rise": ("falling_edge",    "cell_rise"),
    "fall_to_q_fall": ("falling_edge",    "cell_fall"),
    "setup_rise":     ("setup_rising",    "rise_constraint", "fall_constraint"),
    "hold_rise":      ("hold_rising",     "rise_constraint", "fall_constraint"),
    "setup_fall":     ("setup_falling",   "rise_constraint", "fall_constraint"),
    "hold_fall":      ("hold_falling",    "rise_constraint", "fall_constraint"),
    "width_high":     ("min_pulse_width", "rise_constraint"),
    "width_low":      ("min_pulse_width", "fall_constraint"),
}


def _arc_timing(job, cell, arc):
    found = [timing for pin in cell.children("pin") if pin.name == arc.pin
             for timing in pin.children("timing")
             if timing.attributes.get("timing_type") == arc.kind
             and timing.attributes.get("related_pin") == arc.related]
    if len(found) != 1:
        raise CharacterisationError(f"{job.name} pin {arc.pin}: {len(found)} {arc.kind} timing "
                                    f"groups related to {arc.related}, one expected")
    return found[0]


def edge_specparams(job, cell):
    """Specparam values in ns of an edge-triggered cell from its Liberty cell group.

    A timing check holds one limit for every slew, so it takes the largest
    value of its tables. Negative setup or hold is written as it is.
    """
    arcs = {arc.kind: arc for arc in job.arcs}
    values = {}
    for name, (kind, *tables) in EDGE_SPECPARAMS.items():
        arc = arcs[kind]
        timing = _arc_timing(job, cell, arc)
        dimensions = 1 if kind == "min_pulse_width" else 2
        try:
            if kind in DELAY_KINDS:
                value = point_delay(timing.child(tables[0]))
            else:
                value = max(max(constraint_values(timing.child(table), dimensions))
                            for table in tables)
        except CharacterisationError as error:
            raise CharacterisationError(f"{job.name} pin {arc.pin}, {kind} timing: "
                                        f"{error}") from None

        # Adding 0.0 turns a rounded -0.0 into 0.0, which would print as -0.0000.
        values[name] = round(value, 4) + 0.0
    return values


def _edge_specify(job, values):
    clock, pin, output = _edge_pins(job)
    width = max(len(name) for name in EDGE_SPECPARAMS)
    lines = [f"    specparam {name:<{width}} = {values[name]};" for name in EDGE_SPECPARAMS]
    lines += ["",
              f"    (posedge {clock} => ({output} +: {pin})) = (rise_to_q_rise, rise_to_q_fall);",
              f"    (negedge {clock} => ({output} +: {pin})) = (fall_to_q_rise, fall_to_q_fall);",
              f"    $setuphold(posedge {clock}, {pin}, setup_rise, hold_rise);",
              f"    $setuphold(negedge {clock}, {pin}, setup_fall, hold_fall);",
              f"    $width(posedge {clock}, width_high);",
              f"    $width(negedge {clock}, width_low);"]
    return lines


def _opening(job, generated, notes):
    """Banner, notes, ports and body, up to the opening of the specify block."""
    lines = ["// ----------------------------------------------------------------------------",
             f"// {job.name}.v",
             f"// Generated by updownflops.char.verilog{generated}",
             "// ----------------------------------------------------------------------------",
             *[f"// {note}" for note in notes],
             "",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {job.name} ({', '.join([*job.inputs, *job.outputs])});"]
    lines += [f"  input  {pin};" for pin in job.inputs]
    lines += [f"  output {pin};" for pin in job.outputs]
    return lines + [""] + _body(job) + ["", "  specify"]


def untimed_module(job):
    """A model whose specparams are all zero, for a cell with no Liberty yet."""
    if not _edge_arcs(job):
        raise CharacterisationError(f"{job.name}: only an edge-triggered cell is written "
                                    f"without its Liberty")
    lines = _opening(job, ", untimed",
                     [f"The typical Liberty holds no {job.name} yet, so every specparam is "
                      f"zero.", "They are written from that Liberty once it exists."])
    lines += _edge_specify(job, dict.fromkeys(EDGE_SPECPARAMS, "0.0"))
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def module(job, library):
    """The timed model of one cell from the typical Liberty."""
    cell = library.child("cell", job.name)
    notes = [f"Specify delays are the Liberty's at input slew {SPECIFY_SLEW * 1e3:g} ps "
             f"and load {SPECIFY_LOAD * 1e3:g} fF."]
    if _edge_arcs(job):
        values = {name: f"{value:.4f}" for name, value in edge_specparams(job, cell).items()}
        lines = _opening(job, " from the typical Liberty",
                         notes + ["Setup, hold and width are the largest values of their "
                                  "tables."])
        lines += _edge_specify(job, values)
        lines += ["  endspecify", "endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"

    ports = [*job.outputs, *job.inputs]
    width = max(len(pin) for pin in ports)
    lines = _opening(job, " from the typical Liberty", notes)
    for pin in job.outputs:
        for timing in cell.child("pin", pin).children("timing"):
            related = timing.attributes.get("related_pin")
            if related not in job.inputs:
                raise CharacterisationError(f"{job.name}: timing of {pin} has related pin "
                                            f"{related!r}")
            rise, fall = specify_delay(timing)
            path = f"({related} => {pin})"
            lines.append(f"    {path:<{width * 2 + 8}} = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = command_line("Verilog models from the typical Liberty")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--untimed", nargs="*", default=[], metavar="CELL",
                        help="cells with no Liberty yet, written with zero specparams")
    options = parser.parse_args(arguments)
    try:
        folder = Path(options.build) / "verilog"
        outputs = [folder / f"{cell}.v" for cell in options.cells]
        untimed = [folder / f"{cell}.v" for cell in options.untimed]
        for out in outputs + untimed:
            out.unlink(missing_ok=True)
        found = [corner for corner in corners(options.config) if corner.name == options.corner]
        if not found:
            raise CharacterisationError(f"{options.config}: no corner {options.corner}")
        path = library_path(options.build, found[0])
        if not path.is_file():
            raise CharacterisationError(f"{path}: no typical Liberty; write it first")
        library = read_liberty(path.read_text(), str(path))
        held = {cell.name for cell in library.children("cell")}
        for cell in options.untimed:
            if cell in held:
                raise CharacterisationError(f"{cell} is in {path}; write it from that Liberty, "
                                            f"not untimed")
        for cell, out in zip(options.cells, outputs):
            write_atomic(out, module(cell_job(cell), library))
            print(f"verilog: wrote {out}")
        for cell, out in zip(options.untimed, untimed):
            write_atomic(out, untimed_module(cell_job(cell)))
            print(f"verilog: wrote {out}, untimed")
    except CharacterisationError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
