# ----------------------------------------------------------------------------
# checkread.py
# Own readers of the checker: schematic, records, layout
# ----------------------------------------------------------------------------
# Shares only the constraint kinds and the kit's values with the generator.
# Readers are its own and every position comes from the records, so that a
# fault in a shared parser or grid derivation cannot hide from it.

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import GeneratorError
from ..kinds import ALL
from ..kit_template import TEMPLATE

KINDS = ALL
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SHAPES = ("narrow", "wide", "tall", "via", "pin")
STATUSES = ("OPTIMAL", "FEASIBLE")

LAYERS = {
    "activ":    "Activ.drawing",
    "poly":     "GatPoly.drawing",
    "contact":  "Cont.drawing",
    "metal":    "Metal1.drawing",
    "pin":      "Metal1.pin",
    "text":     "Metal1.text",
    "nwell":    "NWell.drawing",
    "psd":      "pSD.drawing",
    "boundary": "prBoundary.boundary",
}
UPPER_LAYERS = {
    "via":      "Via1.drawing",
    "metal2":   "Metal2.drawing",
}


class CheckerError(GeneratorError):
    pass


@dataclass(frozen=True)
class Finding:
    kind: str
    message: str


def nm(value_um):
    return int(round(value_um * 1000))


def um(value):
    return f"{value / 1000:.3f}"


def at(point):
    return f"({um(point.x)}, {um(point.y)})"


def box_at(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def covered(region, box):
    return (db.Region(box) - region).is_empty()


def pieces(region):
    return sorted((p for p in region.merged().each()), key=lambda p: (p.bbox().left, p.bbox().bottom))


# ----------------------------------------------------------------------------
# schematic reader
# ----------------------------------------------------------------------------

@dataclass
class SchematicDevice:
    name: str
    nets: tuple           # drain, gate, source, bulk
    model: str
    width: float          # m
    length: float         # m
    fingers: int


@dataclass
class Schematic:
    cell: str
    ports: list
    directions: dict
    devices: list


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def statements(text, fail):
    """Lines joined across '+' continuations; plain comments drop out."""
    result = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not result:
                raise fail(number, "continuation with nothing before it")
            result[-1] = (result[-1][0], f"{result[-1][1]} {line[1:].strip()}")
        elif line.startswith("*") and not line.upper().startswith("*.PININFO"):
            continue
        else:
            result.append((number, line))
    return result


def read_schematic(cell, path):
    path = Path(path)
    where = f"cell {cell}: schematic {path}"

    def fail(number, message):
        return CheckerError(f"{where} line {number}: {message}")

    if not path.is_file():
        raise CheckerError(f"{where} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckerError(f"{where} cannot be read ({error})") from None

    current = None
    schematic = None
    ended = False
    directions = {}
    names = set()
    for number, line in statements(text, fail):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise fail(number, f".SUBCKT inside subcircuit {current}")
            if len(words) < 2:
                raise fail(number, ".SUBCKT without a name")
            current = words[1]
            if current == cell:
                if schematic is not None:
                    raise fail(number, f"subcircuit {cell} is defined twice")
                ports = words[2:]
                if any("=" in port for port in ports):
                    raise fail(number, f"subcircuit {cell} has parameters on its .SUBCKT line")
                if len(set(ports)) != len(ports):
                    raise fail(number, f"subcircuit {cell} names a port twice")
                schematic = Schematic(cell, ports, {}, [])
            continue
        if head == ".ENDS":
            if current is None:
                raise fail(number, ".ENDS outside a subcircuit")
            if current == cell:
                ended = True
            current = None
            continue
        if current != cell:
            continue
        if head.startswith("*.PININFO"):
            for item in words[1:]:
                name, colon, direction = item.rpartition(":")
                if not colon or not name:
                    raise fail(number, f"cannot read '{item}' in *.PININFO")
                if direction.upper() not in DIRECTIONS:
                    raise fail(number, f"port {name} has the unknown direction '{direction}'")
                if name not in schematic.ports:
                    raise fail(number, f"port {name} of *.PININFO is not on the .SUBCKT line")
                directions[name] = DIRECTIONS[direction.upper()]
            continue
        if not head.startswith("M"):
            raise fail(number, f"'{line[:40]}' is no MOS device")
        try:
            device = read_device(words)
        except ValueError as error:
            raise fail(number, f"device {words[0]}: {error}") from None
        if device.name in names:
            raise fail(number, f"device {device.name} is defined twice")
        names.add(device.name)
        schematic.devices.append(device)

    if schematic is None:
        raise CheckerError(f"{where} has no subcircuit {cell}")
    if not ended:
        raise CheckerError(f"{where}: subcircuit {cell} has no .ENDS")
    for port in schematic.ports:
        if port not in directions:
            raise CheckerError(f"{where}: port {port} has no direction in *.PININFO")
    if not schematic.devices:
        raise CheckerError(f"{where}: subcircuit {cell} has no devices")
    schematic.directions = directions
    return schematic


def read_device(words):
    nets = [w for w in words[1:] if "=" not in w]
    if len(nets) != 5:
        raise ValueError("needs four nets and a model")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or key.lower() in values:
                raise ValueError(f"cannot read '{word}'")
            values[key.lower()] = spice_value(text)
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"has no {key}=")
        if values[key] <= 0:
            raise ValueError(f"{key}= is not positive")
    fingers = values.get("ng", 1.0)
    if fingers != int(fingers) or fingers < 1:
        raise ValueError(f"ng={fingers:g} is no whole number of fingers")
    return SchematicDevice(words[0], tuple(nets[:4]), nets[4], values["w"], values["l"],
                           int(fingers))


# ----------------------------------------------------------------------------
# record readers
# ----------------------------------------------------------------------------

class RecordLines:
    """Lines of one record, each with its number for the errors."""

    def __init__(self, cell, name, path):
        path = Path(path)
        self.where = f"cell {cell}: {name} record {path}"
        if not path.is_file():
            raise CheckerError(f"{self.where} is missing")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckerError(f"{self.where} cannot be read ({error})") from None
        self.items = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
                      if line.strip() and not line.lstrip().startswith("#")]
        self.seen = {}

    def error(self, number, message):
        return CheckerError(f"{self.where} line {number}: {message}")

    def once(self, key, number):
        if key in self.seen:
            raise ValueError(f"repeats the '{key}' line of line {self.seen[key]}")
        self.seen[key] = number

    def require(self, *keys):
        for key in keys:
            if key not in self.seen:
                raise CheckerError(f"{self.where}: no '{key}' line")


def whole(word, least=None, below=None):
    if not re.fullmatch(r"-?\d+", word):
        raise ValueError(f"'{word}' is no whole number")
    value = int(word)
    if least is not None and value < least:
        raise ValueError(f"{value} is below {least}")
    if below is not None and value >= below:
        raise ValueError(f"{value} is not below {below}")
    return value


def real(word):
    if not re.fullmatch(r"-?\d+(\.\d+)?", word):
        raise ValueError(f"'{word}' is no number")
    return float(word)


def keyed(words, keys):
    """Values of a line laid out as 'key value' pairs in this order."""
    if len(words) != 2 * len(keys) or words[0::2] != list(keys):
        raise ValueError("expected " + " ".join(f"{key} VALUE" for key in keys))
    return words[1::2]


def count(words, number):
    if len(words) != number:
        raise ValueError(f"expected {number - 1} values after '{words[0]}'")
    return words[1:]


@dataclass
class Device:
    name: str
    kind: str
    slot: int
    flip: int
    gate: str
    left: str
    right: str
    width: int
    length: int
    line: int

    @property
    def column(self):
        return 2 * self.slot + 1

    def sides(self):
        """Nets of the left and right diffusion as placed."""
        return (self.right, self.left) if self.flip else (self.left, self.right)


@dataclass
class Placement:
    cell: str = ""
    slots: int = 0
    tracks: int = 0
    breaks: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    demand: list = field(default_factory=list)


def read_placement(cell, path):
    lines = RecordLines(cell, "placement", path)
    record = Placement()
    for number, words in lines.items:
        key = words[0]
        try:
            if key == "cell":
                lines.once(key, number)
                record.cell = count(words, 2)[0]
            elif key == "schematic":
                lines.once(key, number)
                if len(words) < 2:
                    raise ValueError("no file named")
            elif key == "solver":
                lines.once(key, number)
                if len(words) < 2:
                    raise ValueError("no solver named")
                workers, seed, limit = keyed(words[2:], ("workers", "seed", "limit"))
                whole(workers, 1), whole(seed), real(limit)
            elif key == "stage":
                lines.seen.setdefault(key, number)
                if len(words) < 4 or words[3] != "objective":
                    raise ValueError("expected stage NAME STATUS objective N bound N dtime T")
                objective, bound, dtime = keyed(words[3:], ("objective", "bound", "dtime"))
                if words[2] not in STATUSES:
                    raise ValueError(f"unknown status '{words[2]}'")
                whole(objective), whole(bound), real(dtime)
            elif key in ("tracks", "slots"):
                lines.once(key, number)
                setattr(record, key, whole(count(words, 2)[0], 1))
            elif key == "breaks":
                lines.once(key, number)
                if words[1:] == ["-"]:
                    continue
                if len(words) < 2:
                    raise ValueError("no slot ranges and no '-'")
                for item in words[1:]:
                    first, dash, last = item.partition("-")
                    if not dash:
                        raise ValueError(f"cannot read the range '{item}'")
                    first, last = whole(first, 0), whole(last, 0)
                    if last < first:
                        raise ValueError(f"range '{item}' runs backwards")
                    record.breaks.append((first, last))
            elif key == "device":
                lines.seen.setdefault(key, number)
                if len(words) < 3:
                    raise ValueError("expected device NAME KIND and its fields")
                slot, flip, gate, left, right, width, length = keyed(
                    words[3:], ("slot", "flip", "gate", "left", "right", "w", "l"))
                if words[2] not in ("n", "p"):
                    raise ValueError(f"unknown device kind '{words[2]}'")
                if flip not in ("0", "1"):
                    raise ValueError(f"flip is '{flip}', not 0 or 1")
                if any(d.name == words[1] for d in record.devices):
                    raise ValueError(f"device {words[1]} is placed twice")
                record.devices.append(Device(words[1], words[2], whole(slot, 0), int(flip), gate,
                                             left, right, whole(width, 1), whole(length, 1),
                                             number))
            elif key == "demand":
                lines.once(key, number)
                record.demand = [whole(w, 0) for w in words[1:]]
            elif key == "note":
                if len(words) < 2:
                    raise ValueError("a note without text")
            else:
                raise ValueError(f"unknown key '{key}'")
        except ValueError as error:
            raise lines.error(number, str(error)) from None
    lines.require("cell", "schematic", "solver", "stage", "tracks", "slots", "breaks",
                  "device", "demand")

    # ranges that need the whole record
    for device in record.devices:
        if device.slot >= record.slots:
            raise lines.error(device.line, f"slot {device.slot} of {device.name} is outside "
                                           f"the {record.slots} slots")
    columns = 2 * record.slots + 1
    number = lines.seen["demand"]
    if len(record.demand) != columns:
        raise lines.error(number, f"{len(record.demand)} demand values for {columns} columns")
    if max(record.demand) > record.tracks:
        raise lines.error(number, f"a column demands more than the {record.tracks} tracks")
    if record.cell != cell:
        raise lines.error(lines.seen["cell"], f"the record is of cell {record.cell}")
    return record


@dataclass
class Routing:
    cell: str = ""
    sites: int = 0
    columns: int = 0
    tracks: int = 0
    nets: list = field(default_factory=list)
    loose: list = field(default_factory=list)
    column_x: list = field(default_factory=list)
    track_y: list = field(default_factory=list)
    margin: int = None                             # columns beyond the terminals, None for all
    levels: dict = field(default_factory=dict)     # gate column -> poly levels
    pads: set = field(default_factory=set)         # (column, track) of each poly contact
    poly: dict = field(default_factory=dict)       # (column, track) -> net
    jumpers: dict = field(default_factory=dict)    # (left column, track) -> net
    metal2: dict = field(default_factory=dict)     # (column, track) -> net
    pins: dict = field(default_factory=dict)       # net -> (column, lower track)
    node: dict = field(default_factory=dict)       # (column, track) -> net
    shape: dict = field(default_factory=dict)      # (column, track) -> node shape
    length: int = 0


def read_routing(cell, path):
    lines = RecordLines(cell, "routing", path)
    record = Routing()
    late = []
    for number, words in lines.items:
        key = words[0]
        try:
            if key == "cell":
                lines.once(key, number)
                record.cell = count(words, 2)[0]
            elif key == "solver":
                lines.once(key, number)
                if len(words) < 2:
                    raise ValueError("no solver named")
                whole(keyed(words[2:], ("seed",))[0])
            elif key == "rlimit":
                lines.once(key, number)
                limit, used, margin = (whole(w, 0) for w in
                                       keyed(words, ("rlimit", "used", "margin")))
                if used > limit or margin != limit - used:
                    raise ValueError(f"used {used} and margin {margin} do not add up to {limit}")
            elif key == "checks":
                lines.once(key, number)
                checks, shortest = keyed(words, ("checks", "shortest"))
                whole(checks, 1)
                if shortest not in ("proved", "not_proved"):
                    raise ValueError(f"shortest is '{shortest}', not proved or not_proved")
            elif key == "sites":
                lines.once(key, number)
                record.sites = whole(count(words, 2)[0], 1)
            elif key == "grid":
                lines.once(key, number)
                columns, tracks = count(words, 3)
                record.columns, record.tracks = whole(columns, 1), whole(tracks, 2)
            elif key == "nets":
                lines.once(key, number)
                record.nets = words[1:]
                if not record.nets or len(set(record.nets)) != len(record.nets):
                    raise ValueError("no nets, or a net named twice")
            elif key == "loose":
                lines.once(key, number)
                record.loose = [whole(w, 0, 3) for w in words[1:]]
            elif key in ("column_x", "track_y"):
                lines.once(key, number)
                setattr(record, key, [whole(w) for w in words[1:]])
            elif key == "margin_columns":
                lines.once(key, number)
                value = count(words, 2)[0]
                record.margin = None if value == "all" else whole(value, 0)
            elif key == "attempt":
                if len(words) < 2:
                    raise ValueError("an attempt without text")
            elif key in ("level", "pad", "poly", "jumper", "metal2", "pin", "node", "length"):
                late.append((number, words))
            else:
                raise ValueError(f"unknown key '{key}'")
        except ValueError as error:
            raise lines.error(number, str(error)) from None
    lines.require("cell", "solver", "rlimit", "checks", "sites", "grid", "nets", "loose",
                  "column_x", "track_y", "margin_columns")
    if len(record.loose) != record.columns - 1:
        raise lines.error(lines.seen["loose"], f"{len(record.loose)} pitch choices for "
                                               f"{record.columns} columns")

    # lines whose ranges come from the grid and nets lines
    columns, tracks = record.columns, record.tracks

    def place(column, track):
        return whole(column, 0, columns), whole(track, 0, tracks)

    def net_of(net, what):
        if net not in record.nets:
            raise ValueError(f"{what} of the unknown net {net}")
        return net

    def fresh(table, where, what):
        if where in table:
            raise ValueError(f"{what} {where} is given twice")
        return where

    for number, words in late:
        key = words[0]
        try:
            if key == "level":
                if len(words) < 3:
                    raise ValueError("expected level COLUMN TRACK ...")
                column = fresh(record.levels, whole(words[1], 0, columns), "level column")
                levels = [whole(w, 0, tracks) for w in words[2:]]
                if levels != list(range(levels[0], levels[0] + len(levels))):
                    raise ValueError(f"levels of column {column} are not ascending and "
                                     "contiguous")
                record.levels[column] = levels
            elif key == "pad":
                where = place(*count(words, 3))
                if where in record.pads:
                    raise ValueError(f"pad {where} is given twice")
                record.pads.add(where)
            elif key in ("poly", "metal2"):
                column, track, net = count(words, 4)
                table = getattr(record, key)
                where = fresh(table, place(column, track), f"{key} node")
                table[where] = net_of(net, f"{key} node")
            elif key == "jumper":
                column, track, net = count(words, 4)
                where = fresh(record.jumpers, place(column, track), "jumper")
                if where[0] + 2 >= columns:
                    raise ValueError(f"jumper from column {where[0]} ends outside the "
                                     f"{columns} columns")
                record.jumpers[where] = net_of(net, "jumper")
            elif key == "pin":
                net, column, track = count(words, 4)
                if net not in record.nets or net in record.pins:
                    raise ValueError(f"pin of an unknown or repeated net {net}")
                record.pins[net] = (whole(column, 0, columns), whole(track, 0, tracks - 1))
            elif key == "node":
                column, track, net, shape = count(words, 5)
                where = fresh(record.node, place(column, track), "node")
                net_of(net, "node")
                if shape not in SHAPES:
                    raise ValueError(f"unknown node shape '{shape}'")
                record.node[where] = net
                record.shape[where] = shape
            else:
                lines.once(key, number)
                record.length = whole(count(words, 2)[0], 0)
        except ValueError as error:
            raise lines.error(number, str(error)) from None
    lines.require("length")
    if record.length != len(record.node):
        raise lines.error(lines.seen["length"], f"length {record.length} for "
                                                f"{len(record.node)} nodes")
    if record.cell != cell:
        raise lines.error(lines.seen["cell"], f"the record is of cell {record.cell}")
    return record


# ----------------------------------------------------------------------------
# rule and template values
# ----------------------------------------------------------------------------

class Frame:
    """Rule and template values in nm."""

    def __init__(self, kit):
        def rule(name):
            return nm(kit.rule(name))

        def template(name):
            if name not in TEMPLATE:
                raise CheckerError(f"template entry {name} is missing")
            return nm(TEMPLATE[name][0])

        def band(name):
            return template(f"{name}_bottom"), template(f"{name}_top")

        self.step = rule("grid")
        self.site = template("site_width")
        self.height = template("row_height")
        self.vss = band("vss_rail")
        self.vdd = band("vdd_rail")
        self.substrate_tie = band("substrate_tie")
        self.well_tie = band("well_tie")
        self.tie_offset = template("tie_contact_offset")
        self.tie_pitch = template("tie_contact_pitch")
        self.nwell = band("nwell")
        self.nwell_overhang = template("nwell_overhang")
        self.psd_tie = band("psd_tie")
        self.psd_pmos = band("psd_pmos")
        self.psd_overhang = template("psd_overhang")
        self.pin_band = band("pin_band")
        self.platform_offset = template("metal1_track_y_offset")
        self.platform_pitch = template("metal1_track_y_pitch")

        self.contact = rule("Cnt_a")
        self.activ_enclosure = rule("Cnt_c")
        self.poly_enclosure = rule("Cnt_d")
        self.pad_activ_space = rule("Cnt_e")
        self.contact_gate_space = rule("Cnt_f")
        self.activ_space = rule("Act_b")
        self.poly_width = rule("Gat_a")
        self.poly_space = rule("Gat_b")
        self.poly_endcap = rule("Gat_c")
        self.poly_activ_space = rule("Gat_d")
        self.psd_enclosure = rule("pSD_c")
        self.psd_space = rule("pSD_d")
        self.narrow = rule("M1_a")
        self.metal_space = rule("M1_b")
        self.metal_enclosure = rule("M1_c")
        self.metal_endcap = rule("M1_c1")
        self.metal_area = int(round(kit.rule("M1_d") * 1e6))
        self.via = rule("V1_a")
        self.via_enclosure = rule("V1_c")
        self.via_endcap = rule("V1_c1")
        self.metal2_width = rule("Mn_a")
        self.metal2_space = rule("Mn_b")
        self.metal2_enclosure = rule("Mn_c")
        self.metal2_endcap = nm(kit.deck_rule("M2.c1"))
        self.metal2_area = int(round(kit.rule("Mn_d") * 1e6))

        # node shapes of the routing model
        self.wide = self.contact + 2 * self.metal_endcap
        self.pad = self.contact + 2 * self.poly_enclosure
        self.landing = (self.via + 2 * self.via_enclosure, self.via + 2 * self.via_endcap)
        self.shapes = {"narrow": (self.narrow, self.narrow), "wide": (self.wide, self.narrow),
                       "tall": (self.narrow, self.wide), "via": self.landing,
                       "pin": (self.landing[0], self.narrow)}

        # a neighbour may come as close to the side as the kit's own cells do,
        # and a mirrored copy of this cell as close as this cell itself
        self.activ_side = max(self.activ_space - template("side_clearance_activ"),
                              -(-self.activ_space // 2))
        self.poly_side = max(self.poly_space - template("side_clearance_gatpoly"),
                             -(-self.poly_space // 2))
        self.metal_side = max(self.metal_space - template("side_clearance_metal1"),
                              -(-self.metal_space // 2))

    def platform_tracks(self):
        """Platform Metal1 routing tracks across the cell height."""
        if self.platform_pitch <= 0:
            raise CheckerError(f"template Metal1 track pitch {self.platform_pitch} nm is not "
                               "positive")
        result = []
        y = self.platform_offset
        while y <= self.height:
            result.append(y)
            y += self.platform_pitch
        return result

    def tie_contacts(self, width):
        result = []
        x = self.tie_offset
        while x + self.contact // 2 <= width:
            result.append(x)
            x += self.tie_pitch
        return result


# ----------------------------------------------------------------------------
# layout read back
# ----------------------------------------------------------------------------

class Drawing:
    """Regions and labels of one cell read back from its GDS."""

    def __init__(self, kit, cell, gds, upper):
        gds = Path(gds)
        if not gds.is_file():
            raise CheckerError(f"cell {cell}: layout {gds} is missing")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise CheckerError(f"cell {cell}: layout {gds} cannot be read ({error})") from None
        # records and rules are compared in nm, so one database unit must be 1 nm
        if abs(layout.dbu - kit.database_unit()) > 1e-12 or abs(layout.dbu * 1000 - 1) > 1e-9:
            raise CheckerError(f"cell {cell}: layout {gds} has a database unit of "
                               f"{layout.dbu} um; the kit's is {kit.database_unit()} um and the "
                               "records are in nm")
        top = layout.cell(cell)
        if top is None:
            raise CheckerError(f"cell {cell}: layout {gds} has no cell {cell}")

        self.labels = {}
        for key, name in dict(LAYERS, **UPPER_LAYERS).items():
            index = layout.find_layer(*kit.layer(name))
            if index is None:
                if key in UPPER_LAYERS and not upper:
                    setattr(self, key, db.Region())
                    continue
                raise CheckerError(f"cell {cell}: layout {gds} has no {name} layer")
            if key == "text":
                shapes = top.begin_shapes_rec(index)
                while not shapes.at_end():
                    if shapes.shape().is_text():
                        text = shapes.shape().text.transformed(shapes.trans())
                        self.labels.setdefault(text.string, []).append(text.trans.disp)
                    shapes.next()
                if not self.labels:
                    raise CheckerError(f"cell {cell}: layout {gds} has no labels on {name}")
                continue
            region = db.Region(top.begin_shapes_rec(index)).merged()
            if region.is_empty() and (key not in UPPER_LAYERS or upper):
                raise CheckerError(f"cell {cell}: layout {gds} has no shapes on {name}")
            setattr(self, key, region)


# ----------------------------------------------------------------------------
# conductors
# ----------------------------------------------------------------------------

@dataclass
class Channel:
    box: db.Box
    kind: str             # "n", "p" or "?" where pSD covers part of it
    gate: tuple           # ("poly", index)
    sides: list           # diffusion parts to the left and right


class Extraction:
    """Conductors joined through contacts and vias, and the gates that split Activ."""

    def __init__(self, drawing):
        d = drawing
        self.parts = {
            "metal":     pieces(d.metal),
            "poly":      pieces(d.poly),
            "diffusion": pieces(d.activ - d.poly),
            "metal2":    pieces(d.metal2),
        }
        self.parent = {(layer, i): (layer, i) for layer, items in self.parts.items()
                       for i in range(len(items))}
        self.contacts = pieces(d.contact)
        self.contact_parts = []
        for contact in self.contacts:
            touched = [key for layer in ("metal", "poly", "diffusion")
                       for key in self.overlapping(layer, contact.bbox())]
            self.contact_parts.append(touched)
            self.join(touched)
        for via in pieces(d.via):
            self.join([key for layer in ("metal", "metal2")
                       for key in self.overlapping(layer, via.bbox())])

        self.channels = []
        for polygon in pieces(d.activ & d.poly):
            box = polygon.bbox()
            inside = covered(d.psd, box)
            kind = "p" if inside else "n" if (d.psd & db.Region(box)).is_empty() else "?"
            gates = self.overlapping("poly", box)
            reach = db.Region(box).sized(1, 0, 2)
            sides = [key for key in self.overlapping("diffusion", box.enlarged(1, 0))
                     if not (reach & db.Region(self.parts["diffusion"][key[1]])).is_empty()]
            sides.sort(key=lambda key: self.parts["diffusion"][key[1]].bbox().center().x)
            self.channels.append(Channel(box, kind, gates[0] if gates else None, sides))

    def overlapping(self, layer, box):
        probe = db.Region(box)
        return [(layer, i) for i, polygon in enumerate(self.parts[layer])
                if polygon.bbox().overlaps(box) and not (probe & db.Region(polygon)).is_empty()]

    def containing(self, layer, point):
        for i, polygon in enumerate(self.parts[layer]):
            if polygon.inside(point):
                return (layer, i)
        return None

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, keys):
        for key in keys[1:]:
            self.parent[self.find(key)] = self.find(keys[0])

    def where(self, key):
        layer, index = key
        return f"{layer} at {at(self.parts[layer][index].bbox().center())}"
