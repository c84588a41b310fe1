# ----------------------------------------------------------------------------
# results.py
# Reads an ngspice session's log into raw results
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import re
from pathlib import Path

from ..errors import CharacterisationError
from ..textio import write_atomic
from .deck import WINDOWS, leakage_names, output_edge, waveform_name
from .job import (DELAY_THRESHOLD, LOAD_INDEX, SETTLED, SLEW_INDEX, SLEW_LOWER, SLEW_UPPER,
                  timing, window)
from .measure import MeasureError, crossing, integral, read_waveforms, value_at


FORMAT = "updownflops-char-1"

# any of these in a session's output voids it
FAILURES = re.compile(r"error|timestep too small|aborted|singular matrix|no convergence|"
                      r"failed|fatal|could not|unknown", re.I)

LEAKAGE = re.compile(r"^leak (\d+) (\w+) ?(.*)$")
MARKER  = re.compile(r"^point (\d+) (begin|end)$")


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacterisationError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"{where}: {text} is not finite")
    return value


def parse_log(text, job, sweep, log_name="run.log"):
    """Leakage figures and the points that ended, or an error naming the first fault."""
    current = None
    leakage = {}
    ended = set()
    indices = {point.index for point in sweep}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{log_name} line {number}"
        line = line.strip()
        if FAILURES.search(line):
            point = f"point {current}" if current is not None else "the session"
            raise CharacterisationError(f"{where} ({point}): ngspice says '{line}'")
        if marker := MARKER.match(line):
            index = int(marker.group(1))
            if index not in indices:
                raise CharacterisationError(f"{where}: point {index} is not in the sweep")
            if marker.group(2) == "begin":
                current = index
            elif index != current:
                raise CharacterisationError(f"{where}: point {index} ends inside point "
                                            f"{current}")
            else:
                ended.add(index)
                current = None
        elif leak := LEAKAGE.match(line):
            leakage[leak.group(2)] = finite_number(leak.group(3).strip(), where)
        elif line.startswith(("leak", "point")):
            raise CharacterisationError(f"{where}: unparsed line '{line}'")

    for point in sweep:
        if point.index not in ended:
            raise CharacterisationError(f"{log_name}: point {point.index} never ended; the "
                                        f"session stopped early")
    missing = [name for name in leakage_names(job) if name not in leakage]
    if missing:
        raise CharacterisationError(f"{log_name}: no leakage figure {', '.join(missing)}")
    return leakage


def measure_point(path, job, corner, point):
    """Every figure of one point from its waveform file."""
    columns = read_waveforms(path)
    input_pin = job.delay_arcs()[0].related.lower()
    needed = [f"v({pin.lower()})" for pin in (*job.inputs, *job.outputs)]
    needed += ["i(vvdd)", f"i(v{input_pin})"]
    absent = [name for name in needed if name not in columns]
    if absent:
        raise CharacterisationError(f"{path}: no column {', '.join(absent)}")
    time = columns["time"]
    starts, length, _, step = timing(point.slew, point.load)
    vdd = corner.vdd
    low, middle, high = SLEW_LOWER * vdd, DELAY_THRESHOLD * vdd, SLEW_UPPER * vdd

    figures = {}
    for window_name in WINDOWS:
        start = starts[window_name]
        end = start + length
        edge_in = "rise" if window_name == "r" else "fall"
        for arc in job.delay_arcs():
            pin, edge = arc.pin.lower(), output_edge(arc, window_name)
            trace = columns[f"v({pin})"]
            first, second = (low, high) if edge == "rise" else (high, low)
            try:
                launch = crossing(time, columns[f"v({input_pin})"], middle, edge_in, start, end)
                figures[f"d_{pin}_{edge}"] = crossing(time, trace, middle, edge, start, end) - launch
                slew = (crossing(time, trace, second, edge, start, end)
                        - crossing(time, trace, first, edge, start, end))
                if slew <= 0:
                    raise MeasureError(f"the {edge} passes {second:g} V before {first:g} V")
                figures[f"s_{pin}_{edge}"] = slew

                # the output must end its window at the rail it is driven to
                level = value_at(time, trace, end - step)
                rail = vdd if edge == "rise" else 0.0
                if abs(level - rail) > SETTLED * vdd:
                    raise MeasureError(f"{arc.pin} ends its window at {level:.4g} V, not "
                                       f"within {SETTLED:.0%} of {rail:g} V")
                figures[f"e_{pin}_{window_name}"] = level
            except MeasureError as error:
                raise CharacterisationError(f"{path}: point {point.index} (slew "
                                            f"{point.slew * 1e3:g} ps, load "
                                            f"{point.load * 1e3:g} fF), {arc.pin} {edge}: "
                                            f"{error}") from None
        figures[f"q_vdd_{window_name}"] = integral(time, columns["i(vvdd)"], start, end)
        figures[f"q_in_{window_name}"] = integral(time, columns[f"i(v{input_pin})"], start, end)
    return figures


def collect(folder, job, corner, sweep, netlist, log_name="run.log"):
    """Raw results of a finished session: its log and every point's waveforms."""
    folder = Path(folder)
    log = folder / log_name
    if not log.is_file():
        raise CharacterisationError(f"{log}: no session log")
    leakage = parse_log(log.read_text(errors="replace"), job, sweep, str(log))
    measures = {point.index: measure_point(folder / waveform_name(point), job, corner, point)
                for point in sweep}
    return {"format": FORMAT,
            "cell": job.name,
            "netlist": netlist_digest(netlist),
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "temp": corner.temp},
            "grid": {"slew": list(SLEW_INDEX), "load": list(LOAD_INDEX)},
            "leakage": {state: leakage[f"p_leak_{index}"]
                        for index, state in enumerate(job.states)},
            "supply_leakage": {state: leakage[f"p_vdd_{index}"]
                               for index, state in enumerate(job.states)},
            "points": [{"index": point.index, "slew": point.slew, "load": point.load,
                        "on_grid": point.on_grid, "position": list(point.position),
                        "window": window(point.slew, point.load),
                        "measures": measures[point.index]} for point in sweep]}


def write_results(path, results):
    write_atomic(path, json.dumps(results, indent=1, sort_keys=True) + "\n")


def netlist_digest(netlist):
    """Fingerprint of the netlist that a session simulated."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no extracted netlist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_results(path, netlist=None):
    """Raw results of one cell at one corner; anything malformed is an error.

    With a netlist, the results must have been taken on exactly that netlist.
    """
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no raw results; run the characterisation first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: garbled raw results ({error})") from None
    if not isinstance(results, dict) or results.get("format") != FORMAT:
        raise CharacterisationError(f"{path}: not raw results of format {FORMAT}")
    try:
        slews, loads = results["grid"]["slew"], results["grid"]["load"]
        taken = set()
        for point in results["points"]:
            for key in ("index", "slew", "load", "on_grid", "position", "window", "measures"):
                point[key]
            for name, value in point["measures"].items():
                if not _finite(value) or name.startswith("s_") and value <= 0:
                    raise CharacterisationError(f"{path}: point {point['index']}: {name} is "
                                                f"{value!r}")
            if point["on_grid"]:
                i, j = point["position"]
                if (not isinstance(i, int) or not isinstance(j, int) or (i, j) in taken
                        or slews[i] != point["slew"] or loads[j] != point["load"]):
                    raise CharacterisationError(f"{path}: point {point['index']} sits at "
                                                f"{point['position']!r}, which does not fit "
                                                f"its slew and load or is taken twice")
                taken.add((i, j))
        for key in ("leakage", "supply_leakage"):
            for state, value in results[key].items():
                if not _finite(value) or value <= 0:
                    raise CharacterisationError(f"{path}: {key} of state {state} is {value!r}, "
                                                f"not a positive number")
        results["cell"]
        for name in ("name", "process", "vdd", "temp"):
            results["corner"][name]
    except (AttributeError, KeyError, TypeError, IndexError, ValueError) as error:
        raise CharacterisationError(f"{path}: garbled raw results (no {error})") from None
    if netlist is not None and results.get("netlist") != netlist_digest(netlist):
        raise CharacterisationError(f"{path}: taken on another netlist than {netlist}; "
                                    f"characterise again")
    return results
