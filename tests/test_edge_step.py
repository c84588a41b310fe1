# ----------------------------------------------------------------------------
# test_edge_step.py
# Driver tables at the slowest CLK against a fine step
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT, deck_figure, run_deck
from updownflops.char import between, liberty
from updownflops.char.deck import model_lines, pdk_root
from updownflops.char.job import Corner


# The slowest CLK of the grid with the lightest load gives the characteriser
# its longest time step against the fastest output edge of detclkdrv_2.
SLEW = 2.5074
LOAD = 0.001

# largest time step of the reference, and the share of the shortest output
# transition that it may take
STEP  = 0.5e-12
SHARE = 0.1

CORNERS = {"tt": (Corner("tt", "tt", 1.2, 25.0), "updownflops_tt_1p20V_25C.lib"),
           "ss": (Corner("ss", "ss", 1.08, 125.0), "updownflops_ss_1p08V_125C.lib")}

# outputs that follow CLK, and those that invert it
SENSES = {"CLK_N": "negative_unate", "CLK_P": "positive_unate",
          "CLKD_N": "negative_unate", "CLKD_P": "positive_unate"}


@pytest.fixture(scope="module", params=sorted(CORNERS))
def reference(request, tmp_path_factory):
    """Delays and transitions of every output of detclkdrv_2 at the point,
    by ngspice's own measures at STEP."""
    corner, _ = CORNERS[request.param]
    netlist = ROOT / "build" / "extracted" / "detclkdrv_2.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    vdd = corner.vdd
    ramp = SLEW * 1e-9 / 0.6
    rising = 0.5e-9
    falling = rising + ramp + 1.5e-9
    stop = falling + ramp + 1.5e-9
    lines = [f"* detclkdrv_2 at {corner.name}, CLK slew {SLEW} ns, {LOAD * 1e3:g} fF",
             *model_lines(pdk_root(), corner), f".temp {corner.temp:g}",
             f".include {netlist}",
             "xdut clk clk_n clk_p clkd_n clkd_p vdd vss detclkdrv_2",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"vclk clk 0 pwl(0 0 {rising} 0 {rising + ramp} {vdd} {falling} {vdd} "
             f"{falling + ramp} 0)",
             *[f"c{pin.lower()} {pin.lower()} 0 {LOAD}p" for pin in SENSES],
             ".control", f"tran 0.1p {stop} 0 {STEP}"]
    names = []
    for pin, sense in SENSES.items():
        node = pin.lower()
        for clock, start in (("rise", rising), ("fall", falling)):
            out = clock if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[clock]
            low, high = (0.2 * vdd, 0.8 * vdd) if out == "rise" else (0.8 * vdd, 0.2 * vdd)
            delay, transition = f"d_{node}_{out}", f"s_{node}_{out}"
            names += [delay, transition]
            lines += [f"meas tran {delay} trig v(clk) val={vdd / 2} {clock}=1 td={start} "
                      f"targ v({node}) val={vdd / 2} {out}=1 td={start}",
                      f"meas tran {transition} trig v({node}) val={low} {out}=1 td={start} "
                      f"targ v({node}) val={high} {out}=1 td={start}"]
    lines += [f'echo "{name} $&{name}"' for name in names]
    output = run_deck(tmp_path_factory.mktemp(f"edge_{corner.name}") / "run",
                      lines + ["quit", ".endc", ".end"])
    figures = {name: deck_figure(output, name) for name in names}

    shortest = min(value for name, value in figures.items() if name.startswith("s_"))
    assert STEP <= SHARE * shortest, (f"a step of {STEP * 1e12:g} ps does not resolve a "
                                      f"{shortest * 1e12:.2f} ps edge")
    return request.param, figures


@pytest.mark.parametrize("folder", ["lib", "build/lib"])
def test_driver_tables_at_the_slowest_clk_hold_against_a_fine_step(reference, folder):
    corner, figures = reference
    path = ROOT / folder / CORNERS[corner][1]
    assert path.is_file(), f"{path} is missing"
    cell = liberty.read_liberty(path.read_text(), str(path)).child("cell", "detclkdrv_2")

    misses = []
    for pin, sense in SENSES.items():
        timing = cell.child("pin", pin).child("timing")
        assert timing.attributes["timing_sense"] == sense, pin
        for out in ("rise", "fall"):
            for table, name in ((f"cell_{out}", f"d_{pin.lower()}_{out}"),
                                (f"{out}_transition", f"s_{pin.lower()}_{out}")):
                index_1, index_2, rows = liberty.table_values(timing.child(table))
                value = rows[index_1.index(SLEW)][index_2.index(LOAD)]
                misses.append(between.Miss(f"{pin} {table}", SLEW, LOAD, value,
                                           figures[name] * 1e9))
    over = [f"{miss.table}: table {miss.table_value * 1e3:.2f} ps, ngspice "
            f"{miss.simulated * 1e3:.2f} ps" for miss in misses if miss.share() > 1]
    assert not over, f"{path.name}, over 5 % or 2 ps: " + "; ".join(over)
