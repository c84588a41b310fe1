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


def output_edge(job, arc, rises):
    """The output's edge when the related input rises (rises true) or falls."""
    from .cells import evaluate
    side = dict(arc.side)
    high = evaluate(job.outputs[arc.pin], {**side, arc.related: 1})
    low = evaluate(job.outputs[arc.pin], {**side, arc.related: 0})
    if high == low:
        raise CharacterisationError(f"{job.name}: {arc.pin} does not follow {arc.related} "
                                    f"with {side or 'no side inputs'}")
    return "rise" if (high > low) == rises else "fall"


def window_names(job):
    """Rise and fall windows of every group, named after its input and,
    where an input has several side states, their number."""
    names = []
    for related, side in job.groups():
        count = sum(1 for other, _ in job.groups() if other == related)
        number = sum(1 for other, _ in names if other == related) // 2
        stem = related.lower() if count == 1 else f"{related.lower()}{number}"
        names += [(related, f"{stem}_r"), (related, f"{stem}_f")]
    return [name for _, name in names]


def group_windows(job):
    """(related, side, rise window, fall window) of every group."""
    names = window_names(job)
    return [(related, side, names[2 * k], names[2 * k + 1])
            for k, (related, side) in enumerate(job.groups())]


def window_starts(job, slew, load, step=None, extra=0.0):
    """Start of every window by name, with the groups' own starts under
    "groups", the window length, stop time and time step."""
    groups, length, stop, step = timing(slew, load, len(job.groups()), step, extra)
    starts = {"groups": [group for group, _, _ in groups]}
    for (_, _, rise, fall), (_, rise_start, fall_start) in zip(group_windows(job), groups):
        starts[rise], starts[fall] = rise_start, fall_start
    return starts, length, stop, step


def measure_name(kind, arc, edge, window):
    """Name of a delay (d) or slew (s) figure of one arc in one window."""
    return f"{kind}_{window[:-2]}_{arc.pin.lower()}_{edge}"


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
    """The deck text of one combinational cell at one corner, and the points
    it sweeps (default: all)."""
    if job.sequential() or job.constraint_arcs():
        raise CharacterisationError(f"{job.name}: a sequential cell is swept by its own "
                                    f"deck, not the combinational one")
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
    probes = [f"v({pin.lower()})" for pin in (*job.inputs, *job.outputs)]
    probes += ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in job.inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]

    for index, state in enumerate(job.states):
        levels = _state_levels(job, state, vdd)
        lines += [f"alter @v{pin.lower()}[pwl] = {_pwl([(0, levels[pin]), (1, levels[pin])])}"
                  for pin in job.inputs]
        inputs = " + ".join(f"i(v{pin.lower()}) * {levels[pin]:g}" for pin in job.inputs)
        lines += ["op",
                  f"let p_leak_{index} = -(i(vvdd) * {vdd:g} + {inputs})",
                  f"let p_vdd_{index} = -i(vvdd) * {vdd:g}",
                  f'echo "leak {index} p_leak_{index} $&p_leak_{index}"',
                  f'echo "leak {index} p_vdd_{index} $&p_vdd_{index}"',
                  "destroy all"]

    for point in sweep:
        starts, length, stop, step = window_starts(job, point.slew, point.load, point.step,
                                                   point.extra)
        lines += [f'echo "point {point.index} begin"']
        for pin in job.inputs:
            wave = input_wave(job, pin, starts, point.slew, vdd, stop)
            lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl(wave)}")
        lines += [f"alter c{pin.lower()} = {point.load * 1e-12:.6g}" for pin in job.outputs]
        lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata {waveform_name(point)} " + " ".join(probes),
                  "destroy all",
                  f'echo "point {point.index} end"']

    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sweep


def input_wave(job, pin, starts, slew, vdd, stop):
    """Breakpoints of one input over every group's windows.

    In its own group an input ramps up at the rise window and down at the
    fall window; elsewhere it holds the level that the group's side state
    gives it, or 0. Side levels change at the start of their group, a settle
    window ahead of its rise window.
    """
    full = ramp(slew)
    wave = [(0, 0.0)]
    level = 0.0
    for (related, side, rise, fall), group_start in zip(group_windows(job), starts["groups"]):
        held = dict(side)
        if pin == related:
            target = 0.0
        else:
            target = vdd * held.get(pin, 0)
        if target != level:
            wave += [(group_start, level), (group_start + full, target)]
            level = target
        if pin == related:
            wave += [(starts[rise], 0.0), (starts[rise] + full, vdd),
                     (starts[fall], vdd), (starts[fall] + full, 0.0)]
    wave.append((stop + 1e-9, level))
    return wave


def write_run_folder(folder, job, corner, netlist, pdk_root, sweep=None, name="deck.sp"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if job.sequential():
        from .sequential import sweep_deck
        text, sweep = sweep_deck(job, corner, netlist, pdk_root, sweep)
    else:
        text, sweep = deck(job, corner, netlist, pdk_root, sweep)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(spice_init(pdk_root))
    return folder / name, sweep


def pdk_root():
    return environment("PDK_ROOT", "the folder that holds the ihp-sg13g2 kit")
