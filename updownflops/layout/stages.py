# ----------------------------------------------------------------------------
# stages.py
# Named stages placed one by one, then joined
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace
from itertools import permutations, product
from math import factorial

from ortools.sat.python import cp_model

from ..cdl import SUPPLIES
from ..errors import PlacementError
from .candidates import candidates, crossing_nets
from .cellplan import least_sites, least_width, placed_sides, routing_problem
from .placer import ACCEPTED, ROWS, SEED, STATUS_NAMES, Placement, PlacerProblem, Stage
from .search import search

STAGE_WIDENING = 12     # sites past its narrowest that a stage may take on its own
STAGE_CANDIDATES = 8    # candidates of a stage rated by the search at each width
MOST_STAGES = 6         # stages whose orders and mirror images are all tried
MOST_JOINS = 200_000    # joins of stage candidates, orders and mirror images ranked
PIN_WEIGHT = 20         # columns of span that a cell port inside a crossing costs
JOINED = 24             # best joins kept, checked against the placer's rules
JOIN_LIMIT = 2.0        # CP-SAT work units of the solve that checks a joined placement


@dataclass
class PlacedStage:
    name: str
    placement: Placement    # the stage alone, slots from 0
    note: str               # how it was chosen


def stage_fingers(schematic, fingers):
    """The fingers of each stage, in the order of the schematic's *.STAGE lines."""
    owner = {device: name for name, devices in schematic.stages.items() for device in devices}
    grouped = {name: [] for name in schematic.stages}
    index = 0
    for device in schematic.devices:
        for _ in range(device.fingers):
            grouped[owner[device.name]].append(fingers[index])
            index += 1
    return grouped


def stage_ports(grouped, ports):
    """For each stage, the cell's ports on it and the nets it shares with another stage."""
    nets = {name: {net for f in members for net in (f.gate, f.left, f.right)}
            for name, members in grouped.items()}
    result = {}
    for name in grouped:
        shared = set().union(*(nets[other] for other in grouped if other != name))
        result[name] = [net for net in sorted(nets[name])
                        if net in ports or net in SUPPLIES or net in shared]
    return result


def place_stage(cell, name, fingers, grid, ports, directions):
    """Every candidate that the search routes at the narrowest width where
    one does, or else the one whose search ended with the fewest conflicts."""
    least = least_width(fingers, grid)
    best = None
    for sites in range(least, least + STAGE_WIDENING + 1):
        routed = []
        for number, placement in enumerate(candidates(cell, fingers, grid, ports, sites,
                                                      STAGE_CANDIDATES)):
            result = search(routing_problem(placement, grid, ports, sites, directions))
            if result.routed:
                routed.append(PlacedStage(name, placement,
                                          f"stage {name} at {sites} sites try {number} "
                                          f"search {result.rounds} rounds routed"))
                continue
            key = (len(result.conflicts), sites, number)
            if best is None or key < best[0]:
                best = (key, placement)
        if routed:
            return routed
    if best is None:
        raise PlacementError(f"cell {cell}: stage {name} has no placement up to "
                             f"{least + STAGE_WIDENING} sites")
    (conflicts, sites, number), placement = best
    return [PlacedStage(name, placement, f"stage {name} at {sites} sites try {number} "
                                         f"search ended with {conflicts} conflicts")]


def mirrored(devices, slots):
    return [replace(d, slot=slots - 1 - d.slot, flip=1 - d.flip) for d in devices]


def edge_nets(devices, slot, side):
    """Net of each row on one side of a slot: side 0 left, 1 right."""
    return {d.kind: placed_sides(d)[side] for d in devices if d.slot == slot}


def join(parts):
    """Devices of the stages side by side, in the order given, each part a
    (PlacedStage, mirror) pair; an empty slot goes between two stages whose
    facing diffusions hold different nets in one row. Returns the devices,
    the slot count and the first slot of each stage."""
    devices, starts = [], []
    offset = 0
    previous = {}
    for stage, mirror in parts:
        slots = stage.placement.slots
        own = mirrored(stage.placement.devices, slots) if mirror else \
            list(stage.placement.devices)
        first = edge_nets(own, 0, 0)
        if any(kind in previous and kind in first and previous[kind] != first[kind]
               for kind in ROWS):
            offset += 1
        starts.append(offset)
        devices.extend(replace(d, slot=d.slot + offset) for d in own)
        previous = edge_nets(own, slots - 1, 1)
        offset += slots
    return devices, offset, starts


def crossing_span(devices, between, ports=()):
    """Summed span, in columns, of the nets that run between stages, and the
    count of terminals of cell ports that lie inside the span of another
    net that runs between stages; a pin keeps Metal2 off its column, so a
    crossing has to pass it in Metal1 or poly."""
    ends = {}
    port_columns = []
    for d in devices:
        left, right = placed_sides(d)
        for column, net in ((2 * d.slot, left), (2 * d.slot + 1, d.gate),
                            (2 * d.slot + 2, right)):
            if net in between:
                low, high = ends.get(net, (column, column))
                ends[net] = (min(low, column), max(high, column))
            if net in ports:
                port_columns.append((column, net))
    span = sum(high - low for low, high in ends.values())
    inside = sum(1 for net, (low, high) in ends.items() for column, port in port_columns
                 if port != net and low < column < high)
    return span, inside


def orders(alternatives, ports=()):
    """Every choice of stage candidates, order and mirror image, ranked by
    the summed span of the nets between stages plus PIN_WEIGHT for each
    port terminal inside one of those spans, then by slots, stage names,
    mirrors and candidates, so the order of the *.STAGE lines does not
    matter."""
    names = sorted(alternatives)
    if len(names) > MOST_STAGES:
        raise PlacementError(f"a cell may name at most {MOST_STAGES} stages, not {len(names)}")
    count = factorial(len(names)) * 2 ** len(names)
    for name in names:
        count *= len(alternatives[name])
    if count > MOST_JOINS:
        raise PlacementError(f"{count} joins of stage candidates, more than {MOST_JOINS}")
    ports = {net for net in ports if net not in SUPPLIES}
    nets = {name: {net for d in alternatives[name][0].placement.devices
                   for net in (d.gate, d.left, d.right) if net not in SUPPLIES} for name in names}
    between = {net for name in names for net in nets[name]
               if any(net in nets[other] for other in names if other != name)}
    ranked = []
    for choice in product(*(range(len(alternatives[name])) for name in names)):
        chosen = {name: alternatives[name][index] for name, index in zip(names, choice)}
        for order in permutations(names):
            for mirrors in product((0, 1), repeat=len(order)):
                parts = [(chosen[name], mirror) for name, mirror in zip(order, mirrors)]
                devices, slots, _ = join(parts)
                span, inside = crossing_span(devices, between, ports)
                ranked.append(((span + PIN_WEIGHT * inside, slots, order, mirrors, choice),
                               span, inside, parts))
    ranked.sort(key=lambda item: item[0])
    return ranked


def fixed(cell, devices, slots, grid, ports):
    """The placer's model with every device fixed where the join put it: its
    column demand, or None where the join breaks a rule of the placer."""
    problem = PlacerProblem(cell, devices, grid, ports, slots, cuts=True)
    for i, device in enumerate(devices):
        problem.model.Add((problem.f if device.flip else problem.u)[i][device.slot] == 1)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = JOIN_LIMIT
    status = solver.Solve(problem.model)
    if status == cp_model.INFEASIBLE:
        return None
    if status not in ACCEPTED:
        raise PlacementError(f"cell {cell}: the check of a joined placement ended "
                             f"{STATUS_NAMES.get(status, status)}")
    stage = Stage("joined", ACCEPTED[status], 0, 0, round(solver.deterministic_time, 4))
    return [int(solver.Value(problem.demand[c])) for c in range(problem.columns)], stage


def staged_placement(cell, schematic, fingers, grid, ports, log=print):
    """Each stage placed on its own, then the best JOINED joins that keep
    the placer's rules, each as one placement with a note for each stage."""
    grouped = stage_fingers(schematic, fingers)
    own_ports = stage_ports(grouped, set(ports))
    alternatives = {}
    for name, members in grouped.items():
        directions = {net: schematic.directions[net] for net in own_ports[name]
                      if net in schematic.directions}
        alternatives[name] = place_stage(cell, name, members, grid, own_ports[name], directions)
        log(f"{cell}: {alternatives[name][0].note.split(' try ')[0]}, "
            f"{len(alternatives[name])} candidates")
    joined = []
    for (cost, slots, names, mirrors, choice), span, inside, parts in orders(alternatives, ports):
        devices, slots, starts = join(parts)
        checked = fixed(cell, devices, slots, grid, ports)
        if checked is None:
            continue
        demand, solve = checked
        placement = Placement(cell, slots, devices, [solve], [], demand, len(grid.tracks),
                              parts[0][0].placement.limit)
        placement.notes = [f"join {len(joined) + 1} stages {' '.join(names)} span {span} "
                           f"ports inside {inside}"]
        for (stage, mirror), start in zip(parts, starts):
            placement.notes.append(f"stage {stage.name} slots {start} to "
                                   f"{start + stage.placement.slots - 1} "
                                   f"{'mirrored' if mirror else 'as placed'}; {stage.note}")
        placement.notes += [f"crossing {a} {b} reserved -" for a, b in crossing_nets(placement,
                                                                                    ports)]
        joined.append(placement)
        if len(joined) >= JOINED:
            break
    if not joined:
        raise PlacementError(f"cell {cell}: no join of its stages keeps the placer's rules")
    return joined


def staged_candidates(joined, grid, sites, count):
    """The best joins that fit in the sites, in their order."""
    return [placement for placement in joined if least_sites(placement, grid) <= sites][:count]
