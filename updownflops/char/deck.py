# ----------------------------------------------------------------------------
# deck.py
# ngspice decks that sweep one cell at one corner
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from ..errors import CharacterisationError
from ..kit import environment
from .job import check_point, points, ramp, timing


MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI_FOLDER  = "ihp-sg13g2/libs.tech/ngspice/osdi"

# ngspice lowercases every name
WINDOWS = ("r", "f")


def model_lines(pdk_root, corner):
    """The kit's corner sections, loaded as the sign-off loads them for a corner."""
    folder = Path(pdk_root) / MODEL_FOLDER
    if not folder.is_dir():
        raise CharacterisationError(f"model folder {folder} is missing")
    process = corner.process
    sections = (("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"),
                ("RES", f"res_{corner.res}"), ("CAP", f"cap_{corner.cap}"),
                ("HBT", f"hbt_{corner.hbt}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}"))
    lines = []
    for name, section in sections:
        library = folder / f"corner{name}.lib"
        if not library.is_file():
            raise CharacterisationError(f"model library {library} is missing")
        if not re.search(rf"^\.lib\s+{section}\s*$", library.read_text(), re.M | re.I):
            raise CharacterisationError(f"{library} has no section {section}")
        lines.append(f".lib {library} {section}")
    lines.append(f".include {folder / 'sg13g2_bondpad.lib'}")
    return lines


def spice_init(pdk_root):
    """Start-up lines of every session: one thread and the kit's compact models."""
    folder = Path(pdk_root) / OSDI_FOLDER
    modules = sorted(folder.glob("*.osdi"))
    if not modules:
        raise CharacterisationError(f"no compiled models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {module}" for module in modules]
    return "\n".join(lines) + "\n"


def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise CharacterisationError(f"extracted netlist {netlist} is missing; run "
                                    f"'signoff extract' first")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacterisationError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


def output_edge(arc, window_name):
    """The output's edge when the related input rises (r) or falls (f)."""
    rises = window_name == "r"
    if arc.sense == "negative_unate":
        rises = not rises
    return "rise" if rises else "fall"


def waveform_name(point):
    return f"wave_{point.index:04d}.txt"


def leakage_names(job):
    """Power of all sources, and of VDD alone, in each input state."""
    return [f"{kind}_{index}" for index in range(len(job.states)) for kind in ("p_leak", "p_vdd")]


def _state_levels(job, state, vdd):
    levels = {}
    for term in state.split("&"):
        name = term.lstrip("!")
        if name in job.inputs:
            levels[name] = 0.0 if term.startswith("!") else vdd
    missing = [name for name in job.inputs if name not in levels]
    if missing:
        raise CharacterisationError(f"{job.name}: state '{state}' sets no level on "
                                    f"{', '.join(missing)}")
    return levels


def _pwl(pairs):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs) + " ]"


def deck(job, corner, netlist, pdk_root, sweep=None):
    """The deck text of one cell at one corner, and the points it sweeps (default: all)."""
    if job.constraint_arcs():
        kinds = sorted({arc.kind for arc in job.constraint_arcs()})
        raise CharacterisationError(f"{job.name}: constraint arcs ({', '.join(kinds)}) have "
                                    f"no deck yet; only delay, slew, energy, capacitance and "
                                    f"leakage are characterised")
    related = {arc.related for arc in job.delay_arcs()}
    if len(related) != 1 or job.delay_arcs()[0].kind != "combinational":
        raise CharacterisationError(f"{job.name}: only combinational arcs from one input "
                                    f"are swept so far")
    (input_pin,) = related
    vdd = corner.vdd
    ports = subcircuit_ports(netlist, job.name)
    for pin in (*job.inputs, *job.outputs, "VDD", "VSS"):
        if pin not in ports:
            raise CharacterisationError(f"{netlist}: subcircuit {job.name} has no port {pin}")

    sweep = points(job) if sweep is None else sweep
    if len({point.index for point in sweep}) != len(sweep):
        raise CharacterisationError(f"{job.name}: two points of the sweep share an index")
    for point in sweep:
        check_point(point.slew, point.load)

    # circuit
    lines = [f"* {job.name} at {corner.name}, {vdd:g} V, {corner.temp:g} C",
             *model_lines(pdk_root, corner),
             f".temp {corner.temp:g}",
             f".param vdd={vdd:g}",
             f".include {Path(netlist).resolve()}",
             "xdut " + " ".join(port.lower() for port in ports) + f" {job.name}",
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0"]
    for pin in job.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for pin in job.outputs:
        lines.append(f"c{pin.lower()} {pin.lower()} 0 1f")

    # sweep
    source = f"v{input_pin.lower()}"
    probes = [f"v({pin.lower()})" for pin in (*job.inputs, *job.outputs)]
    probes += ["i(vvdd)", f"i({source})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]

    for index, state in enumerate(job.states):
        level = _state_levels(job, state, vdd)[input_pin]
        lines += [f"alter @{source}[pwl] = {_pwl([(0, level), (1, level)])}",
                  "op",
                  f"let p_leak_{index} = -(i(vvdd) * {vdd:g} + i({source}) * {level:g})",
                  f"let p_vdd_{index} = -i(vvdd) * {vdd:g}",
                  f'echo "leak {index} p_leak_{index} $&p_leak_{index}"',
                  f'echo "leak {index} p_vdd_{index} $&p_vdd_{index}"',
                  "destroy all"]

    for point in sweep:
        starts, length, stop, step = timing(point.slew, point.load)
        full = ramp(point.slew)
        wave = [(0, 0), (starts["r"], 0), (starts["r"] + full, vdd), (starts["f"], vdd),
                (starts["f"] + full, 0), (stop + 1e-9, 0)]
        lines += [f'echo "point {point.index} begin"',
                  f"alter @{source}[pwl] = {_pwl(wave)}"]
        lines += [f"alter c{pin.lower()} = {point.load * 1e-12:.6g}" for pin in job.outputs]
        lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata {waveform_name(point)} " + " ".join(probes),
                  "destroy all",
                  f'echo "point {point.index} end"']

    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sweep


def write_run_folder(folder, job, corner, netlist, pdk_root, sweep=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, sweep = deck(job, corner, netlist, pdk_root, sweep)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice_init(pdk_root))
    return folder / "deck.sp", sweep


def pdk_root():
    return environment("PDK_ROOT", "the folder that holds the ihp-sg13g2 kit")
