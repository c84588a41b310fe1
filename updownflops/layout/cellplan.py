# ----------------------------------------------------------------------------
# cellplan.py
# Columns, diffusions and gates of a placed cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..cdl import SUPPLIES, stack_nets
from ..errors import PlacementError
from .router import Problem, Terminal


@dataclass
class Diffusion:
    kind: str
    column: int
    net: str
    width: int            # widest device on this diffusion, nm
    contacts: list        # track indexes; empty when shared and uncontacted


@dataclass
class Gate:
    column: int
    n_net: str            # empty where the row has no device
    p_net: str
    n_length: int         # 0 where the row has no device
    p_length: int


def placed_sides(device):
    return (device.right, device.left) if device.flip else (device.left, device.right)


def diffusions(placement, grid, ports):
    stacks = stack_nets(placement.devices, ports)
    found = {}
    for device in placement.devices:
        left, right = placed_sides(device)
        for column, net in ((2 * device.slot, left), (2 * device.slot + 2, right)):
            key = (device.kind, column)
            if key in found:
                if found[key][0] != net:
                    raise PlacementError(f"cell {placement.cell}: column {column} of the "
                                         f"{device.kind} row holds {found[key][0]} and {net}")
                found[key] = (net, max(found[key][1], device.width), found[key][2] + 1)
            else:
                found[key] = (net, device.width, 1)
    result = []
    for (kind, column), (net, width, users) in sorted(found.items(), key=lambda i: (i[0][1], i[0][0])):
        if net in stacks and users == 2:
            contacts = []
        else:
            contacts = grid.n_contacts(width) if kind == "n" else grid.p_contacts(width)
            if not contacts:
                raise PlacementError(f"cell {placement.cell}: a {width} nm {kind}MOS diffusion "
                                     "has room for no contact")
        result.append(Diffusion(kind, column, net, width, contacts))
    return result


def gates(placement):
    found = {}
    for device in placement.devices:
        column = 2 * device.slot + 1
        gate = found.setdefault(column, Gate(column, "", "", 0, 0))
        if device.kind == "n":
            gate.n_net, gate.n_length = device.gate, device.length
        else:
            gate.p_net, gate.p_length = device.gate, device.length
    return [found[c] for c in sorted(found)]


def pitches(placement, grid):
    """Tight, loose and wider pitch between each column and the next."""
    lengths = {g.column: max(g.n_length, g.p_length) for g in gates(placement)}
    shortest = min(d.length for d in placement.devices)
    widths = {(d.kind, d.slot): d.width for d in placement.devices}
    tight, loose, wider = [], [], []
    for column in range(2 * placement.slots):
        gate_column = column if column % 2 else column + 1
        slot = gate_column // 2
        length = lengths.get(gate_column, shortest)
        pitch = grid.tight_pitch(length)

        # a wider neighbour across the shared diffusion puts an Activ step beside this gate
        other = slot + 1 if column % 2 else slot - 1
        for kind in ("n", "p"):
            own, beside = widths.get((kind, slot)), widths.get((kind, other))
            if own is not None and beside is not None and beside > own:
                pitch = max(pitch, grid.step_pitch(length))
        tight.append(pitch)
        loose.append(max(pitch, grid.loose_pitch(length)))
        wider.append(max(pitch, grid.wider_pitch(length)))
    return tight, loose, wider


def least_width(fingers, grid):
    """Sites of the fewest slots that the rows allow, every pitch tight."""
    rows = {}
    for finger in fingers:
        rows[finger.kind] = rows.get(finger.kind, 0) + 1
    pitch = grid.tight_pitch(min(f.length for f in fingers))
    return grid.sites_for(2 * grid.margin + 2 * max(rows.values()) * pitch)


def least_sites(placement, grid):
    tight, _, _ = pitches(placement, grid)
    return grid.sites_for(2 * grid.margin + sum(tight))


def check_sizes(cell, fingers, grid):
    for finger in fingers:
        least, most = grid.width_limits(finger.kind)
        if finger.width < least or finger.width > most:
            raise PlacementError(f"cell {cell}: finger {finger.name} is {finger.width} nm wide; "
                                 f"the kit draws {finger.kind}MOS fingers of {least} to {most} nm "
                                 "in this row")
        if grid.tight_pitch(finger.length) < grid.tight_pitch(grid.poly_width):
            raise PlacementError(f"cell {cell}: finger {finger.name} is shorter than the rule")


def neighbour_edges(placement, grid, column):
    """nMOS Activ tops and pMOS Activ bottoms of the slots beside a gate column."""
    slot = column // 2
    tops, bottoms = [], []
    for device in placement.devices:
        if slot - 1 <= device.slot <= slot + 1:
            bottom, top = grid.activ_edges(device.kind, device.width)
            if device.kind == "n":
                tops.append(top)
            else:
                bottoms.append(bottom)
    return tops, bottoms


def poly_levels(placement, grid):
    """Tracks of the poly nodes and of the pads on each gate column.

    A level keeps a poly jumper clear of the Activ of the slots on both
    sides, so that a jumper to the next gate column clears it as well.
    """
    levels, pads = {}, {}
    for column in range(1, 2 * placement.slots, 2):
        tops, bottoms = neighbour_edges(placement, grid, column)
        levels[column] = grid.pad_tracks([], [], tops, bottoms)
        pads[column] = [t for t in grid.pad_tracks(tops, bottoms, [], []) if t in levels[column]]
    return levels, pads


def routing_problem(placement, grid, ports, sites, directions=None):
    tight, loose, wider = pitches(placement, grid)
    levels, pad_levels = poly_levels(placement, grid)
    terminals = []
    nets = []

    def use(net):
        if net not in nets:
            nets.append(net)

    for diffusion in diffusions(placement, grid, ports):
        if diffusion.contacts:
            terminals.append(Terminal(diffusion.net, diffusion.column, list(diffusion.contacts)))
            use(diffusion.net)

    # the n gate reaches the lowest level of its column, the p gate the highest
    for device in sorted(placement.devices, key=lambda d: (2 * d.slot + 1, d.kind)):
        column = 2 * device.slot + 1
        if not levels[column]:
            raise PlacementError(f"cell {placement.cell}: no poly level clears the Activ "
                                 f"around gate column {column}")
        level = levels[column][0] if device.kind == "n" else levels[column][-1]
        terminal = Terminal(device.gate, column, [level], gate=device.kind)
        if not any(t.gate == terminal.gate and t.column == column for t in terminals):
            terminals.append(terminal)
        use(device.gate)
    for port in ports:
        if port not in SUPPLIES:
            use(port)
    return Problem(
        cell=placement.cell,
        columns=2 * placement.slots + 1,
        tracks=len(grid.tracks),
        tight=tight,
        loose=loose,
        wider=wider,
        budget=sites * grid.site - 2 * grid.margin,
        terminals=terminals,
        ports=[p for p in ports if p not in SUPPLIES],
        nets=nets,
        node_width={"narrow": grid.narrow, "wide": grid.wide, "pitch": grid.track_pitch,
                    "pad": grid.pad, "poly": grid.poly_width, "poly_space": grid.poly_space,
                    "space": grid.metal_space, "via": grid.via_landing},
        metal_area=grid.metal_area,
        levels={c: v for c, v in levels.items() if v},
        pad_levels={c: v for c, v in pad_levels.items() if v},
        pin_tracks={p: list(grid.pin_tracks if (directions or {}).get(p) == "INPUT"
                            else grid.access_tracks) for p in ports if p not in SUPPLIES},
    )


def column_positions(routing, placement, grid, sites):
    choices = pitches(placement, grid)
    steps = [choices[routing.loose[c]][c] for c in range(len(choices[0]))]
    width = sites * grid.site
    slack = width - 2 * grid.margin - sum(steps)
    if slack < 0:
        raise PlacementError(f"cell {placement.cell}: columns need {sum(steps)} nm, "
                             f"more than {sites} sites hold")
    x = grid.margin + grid.down(slack // 2)
    positions = [x]
    for step in steps:
        x += step
        positions.append(x)
    return positions
