# ----------------------------------------------------------------------------
# measure.py
# Crossings, levels and charges on written waveforms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from ..errors import CharacterisationError


class MeasureError(CharacterisationError):
    pass


def read_waveforms(path):
    """Columns of a wrdata file with one time scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no waveform file; the session did not write it")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharacterisationError(f"{path}: {len(lines)} lines, too short for a waveform")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise CharacterisationError(f"{path}: the first line names no time column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharacterisationError(f"{path} line {number}: {len(fields)} fields, "
                                        f"{len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path} line {number}: unreadable number") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path} line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise CharacterisationError(f"{path}: time runs backwards")
    return columns


def crossing(time, values, level, edge, after, before):
    """Time of the first crossing of level in the direction of edge inside a window."""
    for k in range(1, len(time)):
        if time[k] < after:
            continue
        if time[k - 1] > before:
            break
        previous, now = values[k - 1], values[k]
        if edge == "rise" and previous < level <= now or edge == "fall" and previous > level >= now:
            moment = time[k - 1] + (level - previous) / (now - previous) * (time[k] - time[k - 1])
            if after <= moment <= before:
                return moment
    raise MeasureError(f"no {edge} through {level:g} V from {after:.4g} to {before:.4g} s")


def crossings(time, values, level, edge, after, before):
    """Times of every crossing of level in the direction of edge inside a window."""
    found = []
    for k in range(1, len(time)):
        if time[k] < after:
            continue
        if time[k - 1] > before:
            break
        previous, now = values[k - 1], values[k]
        if edge == "rise" and previous < level <= now or edge == "fall" and previous > level >= now:
            moment = time[k - 1] + (level - previous) / (now - previous) * (time[k] - time[k - 1])
            if after <= moment <= before:
                found.append(moment)
    return found


def last_crossing(time, values, level, edge, after, before):
    """Time of the last crossing of level in the direction of edge inside a window."""
    found = crossings(time, values, level, edge, after, before)
    if not found:
        raise MeasureError(f"no {edge} through {level:g} V from {after:.4g} to {before:.4g} s")
    return found[-1]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the waveform")
    for k in range(1, len(time)):
        if time[k] >= moment:
            span = time[k] - time[k - 1]
            share = 0.0 if span == 0 else (moment - time[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def integral(time, values, start, end):
    """Trapezoidal integral of values from start to end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{start:.4g} to {end:.4g} s lies outside the waveform")
    samples = [(start, value_at(time, values, start))]
    samples += [(t, v) for t, v in zip(time, values) if start < t < end]
    samples.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(samples, samples[1:]))
