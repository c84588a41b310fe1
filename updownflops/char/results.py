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
from .deck import (group_windows, leakage_names, measure_name, output_edge, waveform_name,
                   window_starts)
from .job import (DELAY_THRESHOLD, LOAD_INDEX, SETTLE_TAIL, SETTLED, SLEW_INDEX, SLEW_LOWER,
                  SLEW_UPPER, unsettled, window)
from .measure import MeasureError, crossing, integral, read_waveforms, value_at


FORMAT = "updownflops-char-4"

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


class Markers:
    """Begin and end lines of the runs (points or probes) of one session."""

    def __init__(self, word, known=None):
        self.word = word
        self.known = known
        self.current = None
        self.ended = set()

    def take(self, index, event, where):
        if self.known is not None and index not in self.known:
            raise CharacterisationError(f"{where}: {self.word} {index} is not in the sweep")
        if event == "begin":
            self.current = index
        elif index != self.current:
            raise CharacterisationError(f"{where}: {self.word} {index} ends inside "
                                        f"{self.word} {self.current}")
        else:
            self.ended.add(index)
            self.current = None

    def check(self, expected, where):
        missing = sorted(set(expected) - self.ended)
        if missing:
            raise CharacterisationError(f"{where}: {self.word} {missing[0]} never ended; the "
                                        f"session stopped early")


def parse_log(text, job, sweep, log_name="run.log"):
    """Leakage figures and the points that ended, or an error naming the first fault."""
    leakage = {}
    markers = Markers("point", {point.index for point in sweep})
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{log_name} line {number}"
        line = line.strip()
        if FAILURES.search(line):
            point = f"point {markers.current}" if markers.current is not None else "the session"
            raise CharacterisationError(f"{where} ({point}): ngspice says '{line}'")
        if marker := MARKER.match(line):
            markers.take(int(marker.group(1)), marker.group(2), where)
        elif leak := LEAKAGE.match(line):
            leakage[leak.group(2)] = finite_number(leak.group(3).strip(), where)
        elif line.startswith(("leak", "point")):
            raise CharacterisationError(f"{where}: unparsed line '{line}'")
    markers.check([point.index for point in sweep], log_name)
    missing = [name for name in leakage_names(job) if name not in leakage]
    if missing:
        raise CharacterisationError(f"{log_name}: no leakage figure {', '.join(missing)}")
    return leakage


def measure_point(path, job, corner, point):
    """Every figure of one point from its waveform file."""
    columns = read_waveforms(path)
    needed = [f"v({pin.lower()})" for pin in (*job.inputs, *job.outputs)]
    needed += ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in job.inputs]
    absent = [name for name in needed if name not in columns]
    if absent:
        raise CharacterisationError(f"{path}: no column {', '.join(absent)}")
    time = columns["time"]
    starts, length, _, step = window_starts(job, point.slew, point.load, point.step, point.extra)
    vdd = corner.vdd
    low, middle, high = SLEW_LOWER * vdd, DELAY_THRESHOLD * vdd, SLEW_UPPER * vdd

    figures = {}
    for related, side, rise_window, fall_window in group_windows(job):
        arcs = [arc for arc in job.delay_arcs() if (arc.related, arc.side) == (related, side)]
        source = related.lower()
        for window_name, rises in ((rise_window, True), (fall_window, False)):
            start = starts[window_name]
            end = start + length
            edge_in = "rise" if rises else "fall"
            for arc in arcs:
                pin, edge = arc.pin.lower(), output_edge(job, arc, rises)
                trace = columns[f"v({pin})"]
                first, second = (low, high) if edge == "rise" else (high, low)
                try:
                    launch = crossing(time, columns[f"v({source})"], middle, edge_in, start, end)
                    figures[measure_name("d", arc, edge, window_name)] = \
                        crossing(time, trace, middle, edge, start, end) - launch
                    slew = (crossing(time, trace, second, edge, start, end)
                            - crossing(time, trace, first, edge, start, end))
                    if slew <= 0:
                        raise MeasureError(f"the {edge} passes {second:g} V before {first:g} V")
                    figures[measure_name("s", arc, edge, window_name)] = slew

                    # the output must end its window at the rail it is driven to
                    level = value_at(time, trace, end - step)
                    rail = vdd if edge == "rise" else 0.0
                    if abs(level - rail) > SETTLED * vdd:
                        raise MeasureError(f"{arc.pin} ends its window at {level:.4g} V, not "
                                           f"within {SETTLED:.0%} of {rail:g} V")
                    figures[f"e_{window_name}_{pin}"] = level
                except MeasureError as error:
                    raise CharacterisationError(f"{path}: point {point.index} (slew "
                                                f"{point.slew * 1e3:g} ps, load "
                                                f"{point.load * 1e3:g} fF), {related} {edge_in}, "
                                                f"{arc.pin} {edge}: {error}") from None
            figures[f"q_vdd_{window_name}"] = integral(time, columns["i(vvdd)"], start, end)
            figures[f"t_vdd_{window_name}"] = integral(time, columns["i(vvdd)"],
                                                       end - SETTLE_TAIL, end)
            figures[f"q_in_{window_name}"] = integral(time, columns[f"i(v{source})"], start,
                                                      end)
    return figures


def collect(folder, job, corner, sweep, netlist, log_name="run.log", leak_name=None):
    """Raw results of a finished session: its log and every point's waveforms.

    A sequential cell takes its leakage from a log of its own (leak_name).
    """
    folder = Path(folder)
    log = folder / log_name
    if not log.is_file():
        raise CharacterisationError(f"{log}: no session log")
    text = log.read_text(errors="replace")
    if leak_name is not None:
        leak_log = folder / leak_name
        if not leak_log.is_file():
            raise CharacterisationError(f"{leak_log}: no leakage log")
        leak_text = leak_log.read_text(errors="replace")
        leakage = parse_log(leak_text + "\n" + text, job, sweep,
                            f"{leak_log} and {log}")
        _check_states(job, corner, leakage, leak_log)
    else:
        leakage = parse_log(text, job, sweep, str(log))
    if job.sequential():
        from .sequential import measure_point as measure, step_windows
    else:
        measure, step_windows = measure_point, None
    measures = {point.index: measure(folder / waveform_name(point), job, corner, point)
                for point in sweep}
    found = {"format": FORMAT,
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
                         "window": window(point.slew, point.load, point.extra),
                         "extra": point.extra,
                         "step": time_step(job, point),
                         "measures": measures[point.index]} for point in sweep]}
    if step_windows is not None:
        for entry, point in zip(found["points"], sweep):
            entry["steps"] = {str(number): list(lengths)
                              for number, lengths in step_windows(point).items()}
    return found


def time_step(job, point):
    """Largest time step in s of a point's transient."""
    if job.sequential():
        from .sequential import sweep_timing
        return sweep_timing(point.slew, point.load, point.step, point.extra)[2]
    return window_starts(job, point.slew, point.load, point.step, point.extra)[3]


def _check_states(job, corner, leakage, where):
    """Each copy of a sequential cell must hold the Q of its leakage state."""
    (output,) = job.outputs
    for index, state in enumerate(job.states):
        name = f"q_{index}"
        if name not in leakage:
            raise CharacterisationError(f"{where}: no Q level of state {state}")
        wanted = 0.0 if f"!{output}" in state.split("&") else corner.vdd
        if abs(leakage[name] - wanted) > SETTLED * corner.vdd:
            raise CharacterisationError(f"{where}: state {state} settled with Q at "
                                        f"{leakage[name]:.4g} V")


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
            if not _finite(point["step"]) or point["step"] <= 0:
                raise CharacterisationError(f"{path}: point {point['index']}: step is "
                                            f"{point['step']!r}")
            if not _finite(point["extra"]) or point["extra"] < 0:
                raise CharacterisationError(f"{path}: point {point['index']}: extra settling "
                                            f"is {point['extra']!r}")
            for name, value in point["measures"].items():
                if not _finite(value) or name.startswith("s_") and value <= 0:
                    raise CharacterisationError(f"{path}: point {point['index']}: {name} is "
                                                f"{value!r}")
            try:
                late = unsettled(point["measures"])
            except CharacterisationError as error:
                raise CharacterisationError(f"{path}: point {point['index']}: {error}") from None
            if late:
                raise CharacterisationError(f"{path}: point {point['index']}: the supply has "
                                            f"not settled by the end of window "
                                            f"{', '.join(late)}")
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


# ---- constraint searches -------------------------------------------------------

CONSTRAINT_FORMAT = "updownflops-constraints-2"


def read_constraints(path, netlist, corner, edge):
    """Limits of the searches led by one CLK edge at one corner; anything
    malformed, taken elsewhere or left open is an error."""
    from .constraints import keys
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no constraint results; run the "
                                    f"characterisation first")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: garbled constraint results ({error})") from None
    if not isinstance(raw, dict) or raw.get("format") != CONSTRAINT_FORMAT:
        raise CharacterisationError(f"{path}: not constraint results of format "
                                    f"{CONSTRAINT_FORMAT}")
    if raw.get("netlist") != netlist_digest(netlist):
        raise CharacterisationError(f"{path}: taken on another netlist than {netlist}; "
                                    f"characterise again")
    taken = raw.get("corner", {})
    if (taken.get("name"), taken.get("vdd"), taken.get("temp")) != \
            (corner.name, corner.vdd, corner.temp) or raw.get("edge") != edge:
        raise CharacterisationError(f"{path}: results of corner {taken.get('name')} and CLK "
                                    f"{raw.get('edge')}, not {corner.name} and {edge}")
    try:
        limits = raw["limits"]
        found = set()
        for entry in limits:
            for name in ("limit", "inside"):
                if not _finite(entry[name]):
                    raise CharacterisationError(f"{path}: {entry['family']} {name} is "
                                                f"{entry[name]!r}")
            if not isinstance(entry["inside_passed"], bool):
                raise CharacterisationError(f"{path}: inside_passed is "
                                            f"{entry['inside_passed']!r}")
            found.add((entry["family"], entry["clock"], entry["data"], entry["i"], entry["j"],
                       entry["case"]))
        _check_confirmed(path, limits)
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"{path}: garbled constraint results (no {error})") from None
    wanted = {(key.family, key.clock, key.data, key.i, key.j, key.case) for key in keys(edge)}
    if found != wanted:
        missing = sorted(wanted - found)
        raise CharacterisationError(f"{path}: {len(wanted - found)} searches missing "
                                    f"({missing[:1]}) and {len(found - wanted)} unknown")
    return limits


def _check_confirmed(path, limits):
    """Every trailing pulse capture was probed up to its widest width above
    the largest limit of its CLK slew, where that lies below it."""
    from .constraints import Key, widest
    holds = {(entry["clock"], entry["data"], entry["j"]): entry["limit"] for entry in limits
             if entry["family"] == "hold" and entry["i"] == 0}
    pulses = [entry for entry in limits if entry["family"] == "pulse"]
    for entry in pulses:
        reached = entry["confirmed_to"]
        if reached is not None and not _finite(reached):
            raise CharacterisationError(f"{path}: pulse {entry['case']} confirmed_to is "
                                        f"{reached!r}")
        if entry["case"] != "trail":
            continue
        key = Key("pulse", entry["clock"], entry["data"], 0, entry["j"], entry["case"])
        least = max(other["limit"] for other in pulses if other["j"] == entry["j"])
        top = widest(key, holds.get((entry["clock"], entry["data"], entry["j"])))
        if least < top and (reached is None or reached < top):
            raise CharacterisationError(f"{path}: {key.label()}: widths above "
                                        f"{least * 1e12:.1f} ps are not confirmed up to "
                                        f"{top * 1e12:.1f} ps")
