# ----------------------------------------------------------------------------
# test_settling.py
# detffq_1 delay and energy against fully settled edges
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT, deck_figure, run_deck
from updownflops.char import liberty
from updownflops.char.deck import model_lines, pdk_root, subcircuit_ports
from updownflops.char.job import Corner


# At ss the cell settles longest after a fast CLK edge at a light load.
SS    = Corner("ss", "ss", 1.08, 125.0)
SLEW  = 0.0186
LOAD  = 0.001
PANEL = "updownflops_ss_1p08V_125C.lib"

# Every CLK edge starts a half period of HALF; D moves MOVE after the edge
# starts, long after the cell has settled, and the edge's window ends there.
HALF  = 8e-9
MOVE  = 4e-9
START = 1e-9

# the tail of a window over which the supply must already be quiet
TAIL  = 0.5e-9
QUIET = 0.005

# CLK edge and D ahead of it, in order: the first sets Q to 0; the second
# (falling) and the fifth (rising) write a 1 into a 0
EDGES = (("rise", 0), ("fall", 1), ("rise", 1), ("fall", 0), ("rise", 1))
WRITES = {"fall": 1, "rise": 4}


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    """Clock to Q of the rising edge writing a 1, and the internal energy of
    both CLK edges writing a 1, each edge with the whole half period to settle."""
    netlist = ROOT / "build" / "extracted" / "detffq_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    vdd = SS.vdd
    ramp = SLEW * 1e-9 / 0.6
    clock, data = [(0.0, 0.0)], [(0.0, 0.0)]
    level, value = 0.0, 0
    for number, (edge, wanted) in enumerate(EDGES):
        at = START + number * HALF
        if wanted != value:
            # D moves MOVE after the edge before, half a period ahead of this one
            moves = at - HALF + MOVE
            data += [(moves, vdd * value), (moves + ramp, vdd * wanted)]
            value = wanted
        target = vdd if edge == "rise" else 0.0
        clock += [(at, level), (at + ramp, target)]
        level = target
    stop = START + len(EDGES) * HALF

    ports = subcircuit_ports(netlist, "detffq_1")
    pwl = lambda pairs: " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs)
    lines = [f"* detffq_1 at ss, CLK slew {SLEW} ns, {LOAD * 1e3:g} fF, settled edges",
             *model_lines(pdk_root(), SS), f".temp {SS.temp:g}", f".include {netlist}",
             "xdut " + " ".join(port.lower() for port in ports) + " detffq_1",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 pwl({pwl(clock)})", f"vd d 0 pwl({pwl(data)})",
             f"cq q 0 {LOAD}p",
             ".control", "save v(clk) v(q) i(vvdd)", f"tran 1p {stop} 0 5p"]
    names = []
    for edge, number in WRITES.items():
        at = START + number * HALF
        names += [f"delay_{edge}", f"supply_{edge}", f"tail_{edge}", f"idle_{edge}"]
        lines += [f"meas tran delay_{edge} trig v(clk) val={vdd / 2} {edge}=1 td={at} "
                  f"targ v(q) val={vdd / 2} rise=1 td={at}",
                  f"meas tran supply_{edge} integ i(vvdd) from={at} to={at + MOVE}",
                  f"meas tran tail_{edge} integ i(vvdd) from={at + MOVE - TAIL} "
                  f"to={at + MOVE}",
                  # the supply at rest, with D set up and CLK still
                  f"meas tran idle_{edge} avg i(vvdd) from={at - TAIL} to={at}"]
    lines += [f'echo "{name} $&{name}"' for name in names]
    output = run_deck(tmp_path_factory.mktemp("settled") / "run",
                      lines + ["quit", ".endc", ".end"])
    figures = {name: deck_figure(output, name) for name in names}

    energy = {}
    for edge in WRITES:
        idle = -figures[f"idle_{edge}"]
        supply = -figures[f"supply_{edge}"]
        tail = -figures[f"tail_{edge}"] - idle * TAIL
        assert abs(tail) <= QUIET * supply, (f"CLK {edge}: {tail * 1e15:.3f} fC in the last "
                                             f"{TAIL * 1e9:g} ns of {supply * 1e15:.2f} fC")
        energy[edge] = (supply - idle * MOVE - LOAD * 1e-12 * vdd) * vdd
    return figures["delay_rise"], (energy["rise"] + energy["fall"]) / 2


@pytest.mark.parametrize("folder", ["lib", "build/lib"])
def test_ss_rising_edge_delay_and_write_energy_hold_against_settled_edges(settled, folder):
    delay, energy = settled
    path = ROOT / folder / PANEL
    assert path.is_file(), f"{path} is missing"
    cell = liberty.read_liberty(path.read_text(), str(path)).child("cell", "detffq_1")
    pin = cell.child("pin", "Q")
    (timing,) = [group for group in pin.children("timing")
                 if group.attributes["timing_type"] == "rising_edge"]

    def at_point(group):
        index_1, index_2, rows = liberty.table_values(group)
        return rows[index_1.index(SLEW)][index_2.index(LOAD)]

    table_delay = at_point(timing.child("cell_rise")) * 1e-9
    table_energy = at_point(pin.child("internal_power").child("rise_power")) * 1e-12
    misses = []
    if abs(table_delay - delay) > max(0.05 * delay, 2e-12):
        misses.append(f"rising_edge cell_rise: table {table_delay * 1e12:.1f} ps, settled "
                      f"{delay * 1e12:.1f} ps")
    if abs(table_energy - energy) > 0.05 * energy:
        misses.append(f"rise_power: table {table_energy * 1e15:.2f} fJ, settled "
                      f"{energy * 1e15:.2f} fJ")
    assert not misses, f"{path.name}, over 5 % or 2 ps: " + "; ".join(misses)
