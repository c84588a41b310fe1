# ----------------------------------------------------------------------------
# records.py
# Plain-text placement and routing records
# ----------------------------------------------------------------------------

from pathlib import Path

from .errors import RecordError
from .layout.placer import Placement, PlacedDevice, Stage
from .layout.router import Routing, margin_name
from .textio import write_atomic


def _line(*words):
    return " ".join(str(w) for w in words)


# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------

def format_placement(placement, schematic, solver):
    lines = [f"# placement of {placement.cell}, written by updownflops.layout.placer",
             _line("cell", placement.cell),
             _line("schematic", schematic),
             _line("solver", solver, "workers 1 seed", placement.seed,
                   "limit", placement.limit)]
    for stage in placement.stages:
        lines.append(_line("stage", stage.name.replace(" ", "_"), stage.status, "objective",
                           stage.objective, "bound", stage.bound, "dtime", f"{stage.dtime:.4f}"))
    lines.append(_line("tracks", placement.tracks))
    lines.append(_line("slots", placement.slots))
    lines.append(_line("breaks", *([f"{a}-{b}" for a, b in placement.breaks] or ["-"])))
    for d in placement.devices:
        lines.append(_line("device", d.name, d.kind, "slot", d.slot, "flip", d.flip, "gate", d.gate,
                           "left", d.left, "right", d.right, "w", d.width, "l", d.length))
    lines.append(_line("demand", *placement.demand))
    for note in placement.notes:
        lines.append(_line("note", note))
    return "\n".join(lines) + "\n"


def read_placement(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"placement record {path} is missing")
    values = {"devices": [], "stages": [], "notes": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        key = words[0]
        try:
            if key == "cell":
                values["cell"] = words[1]
            elif key in ("schematic", "solver"):
                values[key] = " ".join(words[1:])
            elif key == "stage":
                values["stages"].append(Stage(words[1], words[2], int(words[4]), int(words[6]),
                                              float(words[8])))
            elif key in ("tracks", "slots"):
                values[key] = int(words[1])
            elif key == "breaks":
                values["breaks"] = [] if words[1:] == ["-"] else \
                    [tuple(int(v) for v in w.split("-")) for w in words[1:]]
            elif key == "device":
                fields = dict(zip(words[3::2], words[4::2]))
                values["devices"].append(PlacedDevice(
                    words[1], words[2], fields["gate"], fields["left"], fields["right"],
                    int(fields["w"]), int(fields["l"]), int(fields["slot"]), int(fields["flip"])))
            elif key == "demand":
                values["demand"] = [int(w) for w in words[1:]]
            elif key == "note":
                values["notes"].append(" ".join(words[1:]))
            else:
                raise ValueError(f"unknown key '{key}'")
        except (IndexError, ValueError, KeyError) as error:
            raise RecordError(f"placement record {path} line {number}: cannot read it ({error})")
    for key in ("cell", "slots", "tracks", "breaks", "demand"):
        if key not in values:
            raise RecordError(f"placement record {path}: no '{key}' line")
    if not values["devices"]:
        raise RecordError(f"placement record {path}: no devices")
    for device in values["devices"]:
        if device.kind not in ("n", "p") or not 0 <= device.slot < values["slots"]:
            raise RecordError(f"placement record {path}: device {device.name} is out of range")
    return Placement(values["cell"], values["slots"], values["devices"], values["stages"],
                     values["breaks"], values["demand"], values["tracks"], notes=values["notes"])


# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------

def format_routing(routing, sites, solver, attempts):
    lines = [f"# routing of {routing.cell}, written by updownflops.layout.router",
             _line("cell", routing.cell),
             _line("solver", solver, "seed 1"),
             _line("rlimit", routing.rlimit, "used", routing.used, "margin",
                   routing.rlimit - routing.used),
             _line("checks", routing.checks, "shortest", "proved" if routing.optimal else "not_proved"),
             _line("margin_columns", margin_name(routing.margin)),
             _line("sites", sites),
             _line("grid", routing.columns, routing.tracks),
             _line("nets", *routing.nets),
             _line("loose", *routing.loose),
             _line("column_x", *routing.column_x),
             _line("track_y", *routing.track_y)]
    for attempt in attempts:
        lines.append(_line("attempt", attempt))
    for column in sorted(routing.levels):
        lines.append(_line("level", column, *routing.levels[column]))
    for column, track in sorted(routing.pads):
        lines.append(_line("pad", column, track))
    for (column, track), net in sorted(routing.poly.items()):
        lines.append(_line("poly", column, track, net))
    for (column, track), net in sorted(routing.jumpers.items()):
        lines.append(_line("jumper", column, track, net))
    for net in sorted(routing.pins):
        lines.append(_line("pin", net, *routing.pins[net]))
    for (column, track), net in sorted(routing.metal2.items()):
        lines.append(_line("metal2", column, track, net))
    for (column, track) in sorted(routing.node):
        lines.append(_line("node", column, track, routing.node[column, track],
                           routing.shape[column, track]))
    lines.append(_line("length", routing.length))
    return "\n".join(lines) + "\n"


def read_routing(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"routing record {path} is missing")
    values = {"pads": [], "pins": {}, "node": {}, "shape": {}, "attempts": [], "metal2": {},
              "poly": {}, "jumpers": {}, "levels": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        key = words[0]
        try:
            if key == "cell":
                values["cell"] = words[1]
            elif key == "solver":
                values["solver"] = " ".join(words[1:])
            elif key == "rlimit":
                values["rlimit"] = int(words[1])
                values["used"] = int(words[3])
            elif key == "checks":
                values["checks"] = int(words[1])
                values["optimal"] = words[3] == "proved"
            elif key == "margin_columns":
                values["margin"] = None if words[1] == "all" else int(words[1])
            elif key == "sites":
                values["sites"] = int(words[1])
            elif key == "grid":
                values["columns"], values["tracks"] = int(words[1]), int(words[2])
            elif key == "nets":
                values["nets"] = words[1:]
            elif key == "loose":
                if any(w not in ("0", "1", "2") for w in words[1:]):
                    raise ValueError("pitch choices must be 0, 1 or 2")
                values["loose"] = [int(w) for w in words[1:]]
            elif key in ("column_x", "track_y"):
                values[key] = [int(w) for w in words[1:]]
            elif key == "attempt":
                values["attempts"].append(" ".join(words[1:]))
            elif key == "level":
                values["levels"][int(words[1])] = [int(w) for w in words[2:]]
            elif key == "pad":
                values["pads"].append((int(words[1]), int(words[2])))
            elif key in ("poly", "jumper", "metal2"):
                if len(words) != 4:
                    raise ValueError(f"a {key} line takes a column, a track and a net")
                target = values["jumpers" if key == "jumper" else key]
                target[int(words[1]), int(words[2])] = words[3]
            elif key == "pin":
                values["pins"][words[1]] = (int(words[2]), int(words[3]))
            elif key == "node":
                where = (int(words[1]), int(words[2]))
                if words[4] not in ("narrow", "wide", "tall", "via", "pin"):
                    raise ValueError(f"unknown shape '{words[4]}'")
                values["node"][where] = words[3]
                values["shape"][where] = words[4]
            elif key == "length":
                values["length"] = int(words[1])
            else:
                raise ValueError(f"unknown key '{key}'")
        except (IndexError, ValueError) as error:
            raise RecordError(f"routing record {path} line {number}: cannot read it ({error})")
    for key in ("cell", "sites", "columns", "nets", "loose", "column_x", "track_y", "length",
                "rlimit", "checks", "margin"):
        if key not in values:
            raise RecordError(f"routing record {path}: no '{key}' line")
    if len(values["column_x"]) != values["columns"] or len(values["track_y"]) != values["tracks"]:
        raise RecordError(f"routing record {path}: {len(values['column_x'])} column and "
                          f"{len(values['track_y'])} track positions for a grid of "
                          f"{values['columns']} by {values['tracks']}")
    if len(values["loose"]) != values["columns"] - 1:
        raise RecordError(f"routing record {path}: {len(values['loose'])} loose flags for "
                          f"{values['columns']} columns")
    for name in ("node", "poly", "jumpers", "metal2"):
        for (column, track), net in values[name].items():
            if not (0 <= column < values["columns"] and 0 <= track < values["tracks"]):
                raise RecordError(f"routing record {path}: {name} ({column}, {track}) is off "
                                  "the grid")
            if net not in values["nets"]:
                raise RecordError(f"routing record {path}: {name} ({column}, {track}) has "
                                  f"unknown net {net}")
    for column, track in list(values["poly"]) + list(values["jumpers"]) + values["pads"]:
        if track not in values["levels"].get(column, []):
            raise RecordError(f"routing record {path}: poly at ({column}, {track}) is on no "
                              "level of its column")
    routing = Routing(values["cell"], values["columns"], values["tracks"], values["nets"],
                      values["node"], values["shape"], values["loose"], values["pads"],
                      values["pins"], values["poly"], values["jumpers"], values["metal2"],
                      values["levels"], values["margin"], values["length"], values["rlimit"],
                      values["used"], values["checks"], values["optimal"], values["column_x"],
                      values["track_y"])
    return routing, values["sites"]


def write(path, text):
    write_atomic(path, text)
