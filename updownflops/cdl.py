# ----------------------------------------------------------------------------
# cdl.py
# CDL schematic reader
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SchematicError

SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclass
class Device:
    name: str
    kind: str            # "n" or "p"
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int           # nm, total
    length: int          # nm
    fingers: int


@dataclass
class Finger:
    name: str
    kind: str
    gate: str
    left: str            # terminal nets before any flip
    right: str
    width: int
    length: int


@dataclass
class Schematic:
    cell: str
    file: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)
    stages: dict = field(default_factory=dict)    # stage name: device names, as given

    def fingers(self):
        result = []
        for device in self.devices:
            for index in range(device.fingers):
                name = device.name if device.fingers == 1 else f"{device.name}.{index}"
                width = device.width // device.fingers
                result.append(Finger(name, device.kind, device.gate, device.drain,
                                     device.source, width, device.length))
        return result

    def nets(self):
        names = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in names:
                    names.append(net)
        return names


def parse_value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_cdl(path, cell, models, manufacturing_grid):
    """Read one subcircuit; models maps a kit device name to 'n' or 'p'.

    manufacturing_grid is the kit's grid in nm, which every finger width must
    be a multiple of.
    """
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"cell {cell}: schematic {path} is missing")
    where = f"cell {cell}, {path}"
    schematic = None
    pininfo = None
    current = None
    stage_lines = []
    device_lines = {}
    for number, line in logical_lines(path.read_text()):
        stripped = line.strip()
        if not stripped:
            continue
        upper = stripped.upper()
        inside = current == cell

        # pin directions of the wanted subcircuit only
        if upper.startswith("*.PININFO"):
            if current is None:
                raise SchematicError(f"{where} line {number}: *.PININFO outside a subcircuit")
            if not inside:
                continue
            if pininfo is not None:
                raise SchematicError(f"{where} line {number}: second *.PININFO in "
                                     f"subcircuit {cell}")
            pininfo = read_pininfo(stripped, f"{where} line {number}")
            continue

        # named stages of the wanted subcircuit, for the placer
        if upper.startswith("*.STAGE"):
            if current is None:
                raise SchematicError(f"{where} line {number}: *.STAGE outside a subcircuit")
            if inside:
                words = stripped.split()
                if len(words) < 3:
                    raise SchematicError(f"{where} line {number}: *.STAGE needs a name and "
                                         "at least one device")
                stage_lines.append((number, words[1], words[2:]))
            continue
        if stripped.startswith("*"):
            continue

        words = stripped.split()
        if upper.startswith(".SUBCKT"):
            if len(words) < 2:
                raise SchematicError(f"{where} line {number}: .SUBCKT without a name")
            if current is not None:
                raise SchematicError(f"{where} line {number}: subcircuit {words[1]} starts "
                                     f"before the .ENDS of {current}")
            current = words[1]
            if current == cell:
                if schematic is not None:
                    raise SchematicError(f"{where} line {number}: subcircuit {cell} defined twice")
                schematic = Schematic(cell, str(path), words[2:], {})
            continue
        if upper.startswith(".ENDS"):
            current = None
            continue
        if not inside:
            continue
        if upper.startswith("M"):
            schematic.devices.append(read_device(words, models, manufacturing_grid,
                                                 f"{where} line {number}"))
            device_lines[words[0]] = number
            continue
        raise SchematicError(f"{where} line {number}: cannot read '{stripped[:40]}'")

    if schematic is None:
        raise SchematicError(f"{where}: no subcircuit {cell}")
    if current == cell:
        raise SchematicError(f"{where}: subcircuit {cell} has no .ENDS")
    check_ports(schematic, pininfo, where)
    check_gates(schematic, where)
    schematic.stages = read_stages(stage_lines, device_lines, where)
    return schematic


def read_stages(stage_lines, device_lines, where):
    """Named stages: every device in exactly one, each name once; none at all is allowed."""
    stages = {}
    owner = {}
    for number, name, devices in stage_lines:
        if name in stages:
            raise SchematicError(f"{where} line {number}: stage {name} is named twice")
        for device in devices:
            if device not in device_lines:
                raise SchematicError(f"{where} line {number}: stage {name} names the unknown "
                                     f"device {device}")
            if device in owner:
                raise SchematicError(f"{where} line {number}: device {device} of stage {name} "
                                     f"is already in stage {owner[device]}")
            owner[device] = name
        stages[name] = list(devices)
    if stages:
        for device, number in device_lines.items():
            if device not in owner:
                raise SchematicError(f"{where} line {number}: device {device} is in no stage")
    return stages


def read_pininfo(line, where):
    directions = {}
    for item in line.split()[1:]:
        if ":" not in item:
            raise SchematicError(f"{where}: cannot read '{item}' in *.PININFO")
        name, direction = item.rsplit(":", 1)
        if direction.upper() not in DIRECTIONS:
            raise SchematicError(f"{where}: unknown direction '{direction}'")
        directions[name] = DIRECTIONS[direction.upper()]
    return directions


def read_device(words, models, manufacturing_grid, where):
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) != 5:
        raise SchematicError(f"{where}: device {words[0]} needs four nets and a model")
    drain, gate, source, bulk, model = positional
    if model not in models:
        raise SchematicError(f"{where}: device {words[0]} has the unknown model '{model}'")
    kind = models[model]
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: device {words[0]} has no {key}=")
    if params.get("m", "1") not in ("1",):
        raise SchematicError(f"{where}: device {words[0]} has m={params['m']}; "
                             "give fingers with ng= instead")
    width = int(round(parse_value(params["w"], where) * 1e9))
    length = int(round(parse_value(params["l"], where) * 1e9))
    fingers = parse_value(params.get("ng", "1"), where)
    if fingers != int(fingers):
        raise SchematicError(f"{where}: device {words[0]} has ng={params['ng']}; "
                             "the finger count must be a whole number")
    fingers = int(fingers)
    if fingers < 1 or width <= 0 or length <= 0:
        raise SchematicError(f"{where}: device {words[0]} has a size that is not positive")
    if width % (manufacturing_grid * fingers):
        raise SchematicError(f"{where}: device {words[0]} finger width {width / fingers} nm "
                             f"is off the {manufacturing_grid} nm grid")
    expected_bulk = "VSS" if kind == "n" else "VDD"
    if bulk != expected_bulk:
        raise SchematicError(f"{where}: device {words[0]} has its bulk on {bulk}, "
                             f"not on {expected_bulk}")
    return Device(words[0], kind, model, drain, gate, source, bulk, width, length, fingers)


def check_ports(schematic, pininfo, where):
    ports = schematic.ports
    if pininfo is None:
        raise SchematicError(f"{where}: subcircuit {schematic.cell} has no *.PININFO line")
    for name in pininfo:
        if name not in ports:
            raise SchematicError(f"{where}: port {name} of *.PININFO is missing from the "
                                 ".SUBCKT line")
    for name in ports:
        if name not in pininfo:
            raise SchematicError(f"{where}: port {name} has no direction in *.PININFO")
    for supply in SUPPLIES:
        if supply not in ports:
            raise SchematicError(f"{where}: supply port {supply} is missing")
    used = set(schematic.nets())
    for name in ports:
        if name not in used and name not in SUPPLIES:
            raise SchematicError(f"{where}: port {name} is connected to no device")
    if not schematic.devices:
        raise SchematicError(f"{where}: subcircuit {schematic.cell} has no devices")
    schematic.directions = dict(pininfo)


def check_gates(schematic, where):
    """Refuse an internal net that reaches gates only, so nothing drives it."""
    driven = {net for device in schematic.devices for net in (device.drain, device.source)}
    for device in schematic.devices:
        net = device.gate
        if net not in driven and net not in schematic.ports:
            raise SchematicError(f"{where}: net {net} reaches only gates and no port "
                                 f"(first at device {device.name}), so its gates float")


def stack_nets(devices, ports):
    """Nets whose only two ends are diffusions of one row and touch nothing else."""
    result = set()
    nets = {d.gate for d in devices} | {d.left for d in devices} | {d.right for d in devices}
    for net in nets:
        if net in SUPPLIES or net in ports:
            continue
        if any(d.gate == net for d in devices):
            continue
        ends = [d.kind for d in devices for side in (d.left, d.right) if side == net]
        if len(ends) == 2 and ends[0] == ends[1]:
            result.add(net)
    return result


def kit_models(kit_cdl_text):
    """Device models that the kit's own cell netlist uses, with their polarity."""
    models = {}
    for match in re.finditer(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_\w+)", kit_cdl_text, re.M):
        name = match.group(1)
        if name.endswith("nmos"):
            models[name] = "n"
        elif name.endswith("pmos"):
            models[name] = "p"
    return models
