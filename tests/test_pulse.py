# ----------------------------------------------------------------------------
# test_pulse.py
# detffq_1 high pulses just wider than the Liberty's least
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT, run_deck
from updownflops.char import liberty
from updownflops.char.deck import model_lines, pdk_root, subcircuit_ports
from updownflops.char.job import CONSTRAINT_INDEX, Corner
from updownflops.char.verilog import constraint_values


# The slowest CLK slew at tt, where a high pulse narrower than its ramp
# turns back before it reaches the rail.
TT    = Corner("tt", "tt", 1.2, 25.0)
SLEW  = 2.5074
FAST  = 0.0186
LOAD  = 0.012
PANEL = "updownflops_tt_1p20V_25C.lib"

# Every width from the Liberty's least up by these shares must pass: a
# pulse that the Liberty allows must not fail.
WIDER = tuple(0.025 * step for step in range(1, 9))

# Capture criterion of the Characterisation document, section 3.2: the 20,
# 50 and 80 % levels, and clock to Q at most 10 % above the relaxed one.
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
PUSHOUT = 0.10
# a capture is judged until the end of the CLK ramp and this long after it,
# as in the characteriser's probes at 12 fF
SETTLE = 1e-9 + 40e-9 * LOAD

# Two fast CLK edges with D at 0 leave Q at 0; the slow pulse starts its
# ramp at PULSE. The relaxed copy's D rises at DATA, after the fast rising
# edge and its hold, and its slow falling edge starts its ramp 1 ns later.
FIRST, SECOND, PULSE = 0.5e-9, 1.5e-9, 2.5e-9
DATA = 1.5e-9
STEP = 5e-12


def full(slew):
    """Whole length of a straight ramp with a 20 to 80 % time of slew ns."""
    return slew * 1e-9 / 0.6


def pulse(lead, width, ramp, vdd):
    """A high pulse with 50 % points at lead and lead + width, turning back
    below VDD where it is narrower than its ramp."""
    trail = lead + width
    if width >= ramp:
        return [(lead - ramp / 2, 0.0), (lead + ramp / 2, vdd), (trail - ramp / 2, vdd),
                (trail + ramp / 2, 0.0)]
    peak = vdd * (0.5 + width / (2 * ramp))
    return [(lead - ramp / 2, 0.0), ((lead + trail) / 2, peak), (trail + ramp / 2, 0.0)]


def table(cell, pin, kind, field):
    (timing,) = [group for group in cell.child("pin", pin).children("timing")
                 if group.attributes["timing_type"] == kind]
    return timing.child(field)


def bounds(path):
    """The Liberty's least high pulse at SLEW, and the rising edge's hold of
    D rising at D slew FAST and CLK slew SLEW, in s."""
    cell = liberty.read_liberty(path.read_text(), str(path)).child("cell", "detffq_1")
    widths = constraint_values(table(cell, "CLK", "min_pulse_width", "rise_constraint"), 1)
    least = widths[CONSTRAINT_INDEX.index(SLEW)]
    data, clock, holds = liberty.table_values(table(cell, "D", "hold_rising", "rise_constraint"))
    return least * 1e-9, holds[data.index(FAST)][clock.index(SLEW)] * 1e-9


def waves(path):
    """Columns of an ngspice wrdata file with vector names, by name."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    assert rows and all(len(row) == len(names) for row in rows), f"{path}: garbled"
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def crossings(time, values, level, rising, start, end):
    """Times at which values crosses level in one sense between start and end."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t1 < start or t0 > end:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return [moment for moment in found if start <= moment <= end]


def simulate(folder, width_least, hold):
    """Verdicts of the trailing capture at each width above width_least."""
    netlist = ROOT / "build" / "extracted" / "detffq_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    vdd, ramp, fast = TT.vdd, full(SLEW), full(FAST)
    lead = PULSE + ramp / 2
    widths = [width_least * (1 + share) for share in WIDER]
    ports = [port.lower() for port in subcircuit_ports(netlist, "detffq_1")]

    def instance(name, clock, data):
        pins = {"clk": f"clk_{name}", "d": f"d_{name}", "q": f"q_{name}"}
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in clock)
        dwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in data)
        return [f"x{name} " + " ".join(pins.get(port, port) for port in ports) + " detffq_1",
                f"vclk_{name} clk_{name} 0 pwl({pwl})", f"vd_{name} d_{name} 0 pwl({dwl})",
                f"cq_{name} q_{name} 0 {LOAD}p"]

    fast_edges = [(0.0, 0.0), (FIRST - fast / 2, 0.0), (FIRST + fast / 2, vdd),
                  (SECOND - fast / 2, vdd), (SECOND + fast / 2, 0.0)]
    relaxed_edge = DATA + fast / 2 + 1e-9 + ramp / 2
    lines = [f"* detffq_1 at tt, high pulses at CLK slew {SLEW} ns, {LOAD * 1e3:g} fF",
             *model_lines(pdk_root(), TT), f".temp {TT.temp:g}", f".include {netlist}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += instance("r", [(0.0, 0.0), (FIRST - fast / 2, 0.0), (FIRST + fast / 2, vdd),
                            (relaxed_edge - ramp / 2, vdd), (relaxed_edge + ramp / 2, 0.0)],
                      [(0.0, 0.0), (DATA - fast / 2, 0.0), (DATA + fast / 2, vdd)])
    ends = [relaxed_edge + ramp / 2 + SETTLE]
    for number, width in enumerate(widths):
        change = lead + hold
        lines += instance(f"w{number}", fast_edges + pulse(lead, width, ramp, vdd),
                          [(0.0, 0.0), (change - fast / 2, 0.0), (change + fast / 2, vdd)])
        ends.append(lead + width + ramp / 2 + SETTLE)
    saved = " ".join(f"v(clk_{name}) v(q_{name})"
                     for name in ["r", *(f"w{number}" for number in range(len(widths)))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran {STEP} {max(ends):.6g} 0 {STEP}", f"wrdata waves.txt {saved}",
              "quit", ".endc", ".end"]
    run_deck(folder, lines)
    columns = waves(folder / "waves.txt")
    time = columns["time"]

    def q_at(name, moment):
        return next(value for t, value in zip(time, columns[f"v(q_{name})"]) if t >= moment)

    # relaxed clock to Q of the slow falling edge capturing a 1
    assert q_at("r", relaxed_edge - ramp / 2) <= LOW * vdd, "relaxed copy: Q is not 0"
    (launch,) = crossings(time, columns["v(clk_r)"], MIDDLE * vdd, False, relaxed_edge - ramp,
                          relaxed_edge + ramp)
    rising = crossings(time, columns["v(q_r)"], MIDDLE * vdd, True, launch, ends[0])
    assert rising, "relaxed copy: Q never rises"
    relaxed = rising[-1] - launch

    verdicts = []
    for number, (width, end) in enumerate(zip(widths, ends[1:])):
        name = f"w{number}"
        clock, q = columns[f"v(clk_{name})"], columns[f"v(q_{name})"]
        assert q_at(name, PULSE) <= LOW * vdd, f"{width * 1e12:.1f} ps: Q is not 0 ahead"
        (start,) = crossings(time, clock, MIDDLE * vdd, True, PULSE, lead + ramp)
        (stop,) = crossings(time, clock, MIDDLE * vdd, False, start, end)
        held = [value for t, value in zip(time, q) if start <= t <= stop]
        after = [(t, value) for t, value in zip(time, q) if stop <= t <= end]
        towards = crossings(time, q, MIDDLE * vdd, True, stop, end)
        if max(held) > LOW * vdd:
            verdicts.append((width, f"Q reaches {max(held) / vdd:.0%} of VDD before the "
                                    f"trailing edge"))
        elif after[-1][1] < HIGH * vdd or not towards:
            verdicts.append((width, f"Q ends at {after[-1][1] / vdd:.0%} of VDD"))
        elif towards[-1] - stop > relaxed * (1 + PUSHOUT):
            verdicts.append((width, f"clock to Q {(towards[-1] - stop) * 1e12:.1f} ps against "
                                    f"{relaxed * 1e12:.1f} ps relaxed"))
        else:
            reached = [t for t, value in after if t >= towards[-1] and value >= HIGH * vdd]
            back = [value for t, value in after if reached and t >= reached[0]
                    and value < HIGH * vdd]
            verdicts.append((width, "" if reached and not back else "Q is not clean"))
    return verdicts


@pytest.mark.parametrize("folder", ["lib", "build/lib"])
def test_tt_high_pulses_wider_than_the_least_capture_on_the_trailing_edge(tmp_path, folder):
    path = ROOT / folder / PANEL
    assert path.is_file(), f"{path} is missing"
    least, hold = bounds(path)
    verdicts = simulate(tmp_path / "run", least, hold)
    misses = [f"{width * 1e12:.1f} ps: {reason}" for width, reason in verdicts if reason]
    assert not misses, (f"{path.name}: least high pulse {least * 1e12:.1f} ps at CLK slew "
                        f"{SLEW} ns; wider pulses fail: " + "; ".join(misses))
