# ----------------------------------------------------------------------------
# block.py
# Routed block: cells used and worst slack
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import GeneratorError


class TimingError(GeneratorError):
    """A block that misses a library cell, or a timing report that cannot be read."""


@dataclass(frozen=True)
class TimingPath:
    start: str
    end: str
    group: str
    kind: str
    slack: float
    met: bool


SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.*)$")


def read_report(text, where="report"):
    """Corner, libraries and every path of an OpenSTA report_checks log."""
    lines = text.splitlines()
    corners = [line[len("corner "):] for line in lines if line.startswith("corner ")]
    libraries = [line[len("liberty "):] for line in lines if line.startswith("liberty ")]
    if len(corners) != 1:
        raise TimingError(f"{where}: {len(corners)} corner lines, one expected")
    if not libraries:
        raise TimingError(f"{where}: no liberty line")
    if "end of report" not in lines:
        raise TimingError(f"{where}: the report stops before its end")
    for number, line in enumerate(lines, 1):
        if re.match(r"^(Error|\[ERROR)", line):
            raise TimingError(f"{where} line {number}: {line}")

    paths, current = [], None
    for number, line in enumerate(lines, 1):
        if field := FIELD.match(line):
            name, value = field.groups()
            if name == "Startpoint":
                if current is not None:
                    raise TimingError(f"{where} line {number}: a path with no slack line")
                current = {}
            elif current is None:
                raise TimingError(f"{where} line {number}: {name} outside a path")
            current[name] = value.strip()
        elif slack := SLACK.match(line):
            if current is None:
                raise TimingError(f"{where} line {number}: a slack outside a path")
            missing = [name for name in ("Startpoint", "Endpoint", "Path Group", "Path Type")
                       if name not in current]
            if missing:
                raise TimingError(f"{where} line {number}: the path names no "
                                  f"{', '.join(missing)}")
            if current["Path Type"] not in ("max", "min"):
                raise TimingError(f"{where} line {number}: path type "
                                  f"'{current['Path Type']}'")
            value, state = float(slack.group(1)), slack.group(2)
            if (value < 0) != (state == "VIOLATED"):
                raise TimingError(f"{where} line {number}: slack {value} marked {state}")
            paths.append(TimingPath(current["Startpoint"], current["Endpoint"],
                               current["Path Group"], current["Path Type"], value,
                               state == "MET"))
            current = None
        elif re.search(r"slack \((MET|VIOLATED)\)", line):
            raise TimingError(f"{where} line {number}: unparsed slack line '{line.strip()}'")
    if current is not None:
        raise TimingError(f"{where}: the last path has no slack line")
    return corners[0], libraries, paths


def worst(paths, kind):
    """The path of least slack of one type (max: setup, min: hold)."""
    chosen = [path for path in paths if path.kind == kind]
    if not chosen:
        raise TimingError(f"no path of type {kind}")
    return min(chosen, key=lambda path: path.slack)


def summary(corner, libraries, paths):
    lines = [f"corner {corner}", *[f"liberty {Path(library).name}" for library in libraries]]
    for kind, name in (("max", "setup"), ("min", "hold")):
        path = worst(paths, kind)
        lines.append(f"{name} worst slack {path.slack:.3f} ns "
                     f"({'MET' if path.met else 'VIOLATED'}), group {path.group}: "
                     f"{path.start} to {path.end}")
    return "\n".join(lines)


# ---- cells of the block ----------------------------------------------------------

INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


def masters(text):
    """Cell names of every instance in a structural Verilog netlist."""
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return {master for master, _ in INSTANCE.findall(text) if master not in KEYWORDS}


def library_cells(config):
    path = Path(config)
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TimingError(f"{path}: no library cells ({error})") from None
    if not cells:
        raise TimingError(f"{path}: the library lists no cell")
    return cells


def unused(verilog, cells):
    """Library cells that the block's netlist never instantiates."""
    found = masters(verilog)
    return [cell for cell in cells if cell not in found]


def check_uses(verilog_path, config):
    path = Path(verilog_path)
    if not path.is_file():
        raise TimingError(f"{path}: no netlist of the block")
    missing = unused(path.read_text(), library_cells(config))
    if missing:
        raise TimingError(f"{path}: the block has no instance of {', '.join(missing)}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) == 3 and arguments[0] == "uses":
        try:
            check_uses(arguments[1], arguments[2])
        except TimingError as error:
            print(f"block: {error}", file=sys.stderr)
            return 1
        print(f"block: {arguments[1]} uses every cell of {arguments[2]}")
        return 0
    if len(arguments) != 1:
        print("usage: python -m updownflops.block REPORT | uses NETLIST CONFIG", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise TimingError(f"{path}: no timing report")
        corner, libraries, paths = read_report(path.read_text(errors="replace"), str(path))
        text = summary(corner, libraries, paths)
    except TimingError as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1
    print(text)
    failed = [worst(paths, kind) for kind in ("max", "min") if worst(paths, kind).slack < 0]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
