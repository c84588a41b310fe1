# ----------------------------------------------------------------------------
# sequential.py
# Delay, energy and leakage sweep of edge-triggered cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from ..errors import CharacterisationError
from .criterion import judge
from .deck import _pwl, model_lines, subcircuit_ports, waveform_name
from .job import (DELAY_THRESHOLD, LEAD, SETTLE_BASE, SETTLE_PER_LOAD, SETTLE_TAIL, SETTLED,
                  SLEW_LOWER, SLEW_UPPER, check_point, points, ramp)
from .measure import MeasureError, crossing, integral, last_crossing, read_waveforms, value_at


# D is set up this long after its own ramp ends and before CLK starts to move,
# and a CLK window holds its ramp and then the longer of CLOCK_SETTLE and the
# load's settling (Characterisation, section 1). In a trial sweep at tt and ss
# every window of detffq_1 met the settling rule of job.py within these
# times; its delayed phase closes the write window up to 1.27 ns after a fast
# CLK edge at ss.
D_SETTLE     = 2.0e-9
CLOCK_SETTLE = 3.0e-9

# The combinational sweep's time step, but never below this. At three points
# 5 ps moved every delay and slew by 0.2 ps at most against 1.55 ps, and
# took about half the time.
STEP_FLOOR = 5e-12


@dataclass(frozen=True)
class Step:
    """One CLK edge of the sweep, with D ahead of it and Q before and after."""
    number: int
    clock: str
    data: int
    before: int
    after: int

    def toggles(self):
        return self.before != self.after


def _steps():
    # The first edge (number 0, CLK rising with D low) sets Q to 0. The six
    # after it give Q rising and falling at each CLK edge, and one edge of
    # each sense at which Q holds 1.
    plan = (("fall", 1), ("rise", 1), ("fall", 0), ("rise", 1), ("fall", 1), ("rise", 0))
    found, q = [Step(0, "rise", 0, 0, 0)], 0
    for number, (clock, data) in enumerate(plan, 1):
        found.append(Step(number, clock, data, q, data))
        q = data
    return tuple(found)


STEPS = _steps()


def toggling(clock, q_edge):
    """The step at which Q makes q_edge at a CLK edge of sense clock."""
    for step in STEPS[1:]:
        if step.clock == clock and step.toggles() and (step.after == 1) == (q_edge == "rise"):
            return step
    raise CharacterisationError(f"no step with CLK {clock} and Q {q_edge}")


def quiet(clock):
    """The step at which Q holds through a CLK edge of sense clock."""
    for step in STEPS[1:]:
        if step.clock == clock and not step.toggles():
            return step
    raise CharacterisationError(f"no quiet step with CLK {clock}")


@dataclass(frozen=True)
class StepTimes:
    data: float
    clock: float
    end: float


def sweep_timing(slew, load, time_step=None, extra=0.0):
    """Times of every step, stop time and time step of one point, all in s;
    a time step given replaces the sweep's own, and extra lengthens the
    settling of every window."""
    full = ramp(slew)
    settle = max(CLOCK_SETTLE, SETTLE_BASE + SETTLE_PER_LOAD * load * 1e-12) + extra
    times = [StepTimes(0.0, LEAD, LEAD + full + settle)]
    for _ in STEPS[1:]:
        data = times[-1].end
        clock = data + full + D_SETTLE + extra
        times.append(StepTimes(data, clock, clock + full + settle))
    if time_step is None:
        time_step = max(min(full / 20, (full + settle) / 500), STEP_FLOOR)
    return times, times[-1].end + time_step, time_step


def waves(slew, load, vdd, time_step=None, extra=0.0):
    """Breakpoints of CLK and D over the whole sweep of one point."""
    full = ramp(slew)
    times, stop, _ = sweep_timing(slew, load, time_step, extra)
    clock, data = [(0, 0.0)], [(0, 0.0)]
    clock_level, data_level = 0.0, 0.0
    for step, at in zip(STEPS, times):
        target = vdd * step.data
        if target != data_level:
            data += [(at.data, data_level), (at.data + full, target)]
            data_level = target
        target = vdd if step.clock == "rise" else 0.0
        clock += [(at.clock, clock_level), (at.clock + full, target)]
        clock_level = target
    clock.append((stop + 1e-9, clock_level))
    data.append((stop + 1e-9, data_level))
    return clock, data


# ---- decks ---------------------------------------------------------------------

def _circuit(job, corner, netlist, pdk_root):
    ports = subcircuit_ports(netlist, job.name)
    for pin in (*job.inputs, *job.outputs, "VDD", "VSS"):
        if pin not in ports:
            raise CharacterisationError(f"{netlist}: subcircuit {job.name} has no port {pin}")
    return ports, [f"* {job.name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
                   *model_lines(pdk_root, corner),
                   f".temp {corner.temp:g}",
                   f".param vdd={corner.vdd:g}",
                   f".include {Path(netlist).resolve()}"]


def _pins(job):
    (output,) = job.outputs
    (data,) = [pin for pin in job.inputs if pin != job.clock]
    return job.clock, data, output


def probes(job):
    clock, data, output = _pins(job)
    return [f"v({clock.lower()})", f"v({data.lower()})", f"v({output.lower()})", "i(vvdd)",
            f"i(v{clock.lower()})", f"i(v{data.lower()})"]


def sweep_deck(job, corner, netlist, pdk_root, sweep=None):
    """Deck of the delay, energy and capacitance sweep of one cell at one corner."""
    if not job.sequential():
        raise CharacterisationError(f"{job.name}: not an edge-triggered cell")
    clock, data, output = _pins(job)
    ports, lines = _circuit(job, corner, netlist, pdk_root)
    sweep = points(job) if sweep is None else sweep
    if len({point.index for point in sweep}) != len(sweep):
        raise CharacterisationError(f"{job.name}: two points of the sweep share an index")
    for point in sweep:
        check_point(point.slew, point.load)

    vdd = corner.vdd
    lines += ["xdut " + " ".join(port.lower() for port in ports) + f" {job.name}",
              f"vvdd vdd 0 {vdd:g}",
              "vvss vss 0 0",
              f"v{clock.lower()} {clock.lower()} 0 pwl(0 0 1 0)",
              f"v{data.lower()} {data.lower()} 0 pwl(0 0 1 0)",
              f"c{output.lower()} {output.lower()} 0 1f",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes(job))]
    for point in sweep:
        clock_wave, data_wave = waves(point.slew, point.load, vdd, point.step, point.extra)
        _, stop, step = sweep_timing(point.slew, point.load, point.step, point.extra)
        lines += [f'echo "point {point.index} begin"',
                  f"alter @v{clock.lower()}[pwl] = {_pwl(clock_wave)}",
                  f"alter @v{data.lower()}[pwl] = {_pwl(data_wave)}",
                  f"alter c{output.lower()} = {point.load * 1e-12:.6g}",
                  f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata {waveform_name(point)} " + " ".join(probes(job)),
                  "destroy all",
                  f'echo "point {point.index} end"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sweep


def _state_levels(job, state):
    levels = {}
    for term in state.split("&"):
        levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return levels


def leakage_deck(job, corner, netlist, pdk_root):
    """Deck of one operating point with a copy of the cell in every state.

    Each copy has its own supply, and its storage node is given a nodeset at
    the level that the state's Q calls for, so the latch settles on that side.
    """
    clock, data, output = _pins(job)
    if not job.storage:
        raise CharacterisationError(f"{job.name}: no storage node to set a leakage state")
    ports, lines = _circuit(job, corner, netlist, pdk_root)
    vdd = corner.vdd
    prints = []
    for index, state in enumerate(job.states):
        levels = _state_levels(job, state)
        nets = {port: f"{port.lower()}{index}" for port in ports}
        nets["VSS"] = "0"
        lines += [f"xleak{index} " + " ".join(nets[port] for port in ports) + f" {job.name}",
                  f"vvdd{index} {nets['VDD']} 0 {vdd:g}"]
        for pin in job.inputs:
            lines.append(f"v{pin.lower()}{index} {nets[pin]} 0 {vdd * levels[pin]:g}")
        for node, function in job.storage:
            stored = levels[output] if function == "IQ" else 1 - levels[output]
            if function not in ("IQ", "!IQ"):
                raise CharacterisationError(f"{job.name}: storage node {node} holds "
                                            f"'{function}', not IQ or !IQ")
            lines.append(f".nodeset v(xleak{index}.{node})={vdd * stored:g}")
        inputs = " + ".join(f"i(v{pin.lower()}{index}) * {vdd * levels[pin]:g}"
                            for pin in job.inputs)
        prints += [f"let p_leak_{index} = -(i(vvdd{index}) * {vdd:g} + {inputs})",
                   f"let p_vdd_{index} = -i(vvdd{index}) * {vdd:g}",
                   f"let q_{index} = v({nets[output]})",
                   f'echo "leak {index} p_leak_{index} $&p_leak_{index}"',
                   f'echo "leak {index} p_vdd_{index} $&p_vdd_{index}"',
                   f'echo "leak {index} q_{index} $&q_{index}"']
    lines += [".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- measures ------------------------------------------------------------------

def measure_point(path, job, corner, point):
    """Every figure of one point of the sweep from its waveform file."""
    columns = read_waveforms(path)
    clock, data, output = (name.lower() for name in _pins(job))
    absent = [name for name in probes(job) if name not in columns]
    if absent:
        raise CharacterisationError(f"{path}: no column {', '.join(absent)}")
    time = columns["time"]
    q = columns[f"v({output})"]
    vdd = corner.vdd
    low, middle, high = SLEW_LOWER * vdd, DELAY_THRESHOLD * vdd, SLEW_UPPER * vdd
    times, _, step_size = sweep_timing(point.slew, point.load, point.step, point.extra)

    figures = {}
    for step, at in zip(STEPS, times):
        where = (f"{path}: point {point.index} (slew {point.slew * 1e3:g} ps, load "
                 f"{point.load * 1e3:g} fF), step {step.number} (CLK {step.clock}, D "
                 f"{step.data}, Q {step.before} to {step.after})")
        try:
            launch = crossing(time, columns[f"v({clock})"], middle, step.clock, at.clock, at.end)

            # D alone must leave Q where it is
            if step.number:
                verdict = judge(time, q, vdd, at.data, at.clock, step.before, step.before)
                if not verdict.passed:
                    raise MeasureError(f"while D moves: {verdict.reason}")

            level = value_at(time, q, at.end - step_size)
            rail = vdd * step.after
            if abs(level - rail) > SETTLED * vdd:
                raise MeasureError(f"Q ends its step at {level:.4g} V, not within "
                                   f"{SETTLED:.0%} of {rail:g} V")
            if step.number and not step.toggles():
                verdict = judge(time, q, vdd, launch, at.end, step.before, step.after)
                if not verdict.passed:
                    raise MeasureError(verdict.reason)
            elif step.number:
                edge = "rise" if step.after else "fall"
                first, second = (low, high) if edge == "rise" else (high, low)
                towards = last_crossing(time, q, middle, edge, at.clock, at.end)
                figures[f"d_{step.clock}_{edge}"] = towards - launch
                slew = (last_crossing(time, q, second, edge, at.clock, at.end)
                        - last_crossing(time, q, first, edge, at.clock, at.end))
                if slew <= 0:
                    raise MeasureError(f"Q passes {second:g} V before {first:g} V")
                figures[f"s_{step.clock}_{edge}"] = slew
                verdict = judge(time, q, vdd, launch, at.end, step.before, step.after,
                                relaxed=towards - launch)
                if not verdict.passed:
                    raise MeasureError(verdict.reason)
        except MeasureError as error:
            raise CharacterisationError(f"{where}: {error}") from None

        if step.number:
            figures[f"q_vdd_d{step.number}"] = integral(time, columns["i(vvdd)"], at.data,
                                                        at.clock)
            figures[f"t_vdd_d{step.number}"] = integral(time, columns["i(vvdd)"],
                                                        at.clock - SETTLE_TAIL, at.clock)
            figures[f"t_vdd_c{step.number}"] = integral(time, columns["i(vvdd)"],
                                                        at.end - SETTLE_TAIL, at.end)
            figures[f"q_data_d{step.number}"] = integral(time, columns[f"i(v{data})"],
                                                         at.data, at.clock)
            figures[f"q_vdd_c{step.number}"] = integral(time, columns["i(vvdd)"], at.clock,
                                                        at.end)
            figures[f"q_clock_c{step.number}"] = integral(time, columns[f"i(v{clock})"],
                                                          at.clock, at.end)
    return figures


def step_windows(point):
    """Length in s of the D and CLK parts of every step after the first."""
    times, _, _ = sweep_timing(point.slew, point.load, extra=point.extra)
    return {step.number: (at.clock - at.data, at.end - at.clock)
            for step, at in zip(STEPS[1:], times[1:])}
