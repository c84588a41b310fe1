# ----------------------------------------------------------------------------
# test_window.py
# Window bench of detffq_1 and its runner
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from conftest import CASES, ROOT
from updownflops.bench import BenchError, bench_corners, figures, run, stage
from updownflops.cdl import read_cdl
from updownflops.kit import Kit

DECK   = ROOT / "benches" / "window" / "detffq_1.sp"
CONFIG = ROOT / "signoff" / "updownflops.toml"
CASE_NAMES = ("rise_d1", "rise_d0", "fall_d1", "fall_d0")
EXPECTED = [f"{kind}_{case}" for case in CASE_NAMES
            for kind in ("window", "write", "margin", "capture")]
FAST_CLK = {"slew": "18.6p", "cload": "300f"}


@pytest.fixture(scope="module")
def tt():
    return bench_corners(CONFIG)["tt"]


def bench(tmp_path, corner, params=FAST_CLK, **options):
    return run(stage(DECK, tmp_path / "run", corner, params, **options), EXPECTED)


# ---- write time against a second simulation ------------------------------------

# Each case: CLK edge index, opening phase and its sense, closing phase and its
# sense, and the sense of X, as the deck's table gives them.
CASES_BY_HAND = {"fall_d1": (1, "clk_n", +1, "clkd_p", -1, -1),
                 "fall_d0": (3, "clk_p", -1, "clkd_n", +1, +1),
                 "rise_d1": (4, "clk_p", +1, "clkd_n", -1, -1),
                 "rise_d0": (6, "clk_n", -1, "clkd_p", +1, +1)}
PROBES = ("clk_n", "clk_p", "clkd_n", "clkd_p", "x")


def crossings(time, wave, level, sense):
    """Interpolated times at which wave crosses level in one sense (+1 up, -1 down)."""
    above = wave > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in steps:
        if (wave[index + 1] - wave[index]) * sense > 0:
            share = (level - wave[index]) / (wave[index + 1] - wave[index])
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def test_write_time_at_tt_against_a_second_simulation_at_a_tenth_of_the_step(tmp_path, tt):
    """The deck's figures at its 5 ps step against an own reading at 0.5 ps."""
    figures_at_step = bench(tmp_path / "step", tt)
    probes = " ".join(f"v(xdut.{name})" for name in PROBES)
    fine = run(stage(DECK, tmp_path / "fine", tt, {**FAST_CLK, "tmax": "0.5p"},
                     after_tran=[f"wrdata waves.txt {probes}"]), EXPECTED)
    data = np.loadtxt(tmp_path / "fine" / "waves.txt")
    time = data[:, 0]
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(PROBES)}

    vdd, ramp = tt.vdd, 18.6e-12 / 0.6
    half, t0 = ramp + 5e-9, 1e-9
    for case, (edge, opener, opens, closer, closes, sense) in CASES_BY_HAND.items():
        start, stop = t0 + edge * half, t0 + (edge + 1) * half
        def first(name, direction):
            times = crossings(time, waves[name], vdd / 2, direction)
            return times[(times >= start) & (times <= stop)][0]
        opened, closed = first(opener, opens), first(closer, closes)
        writes = crossings(time, waves["x"], vdd / 2, sense)
        written = writes[(writes >= start) & (writes <= stop)][-1]
        by_hand = {"window": (closed - opened) * 1e12, "write": (written - opened) * 1e12}
        for kind, value in by_hand.items():
            assert figures_at_step[f"{kind}_{case}"] == pytest.approx(value, abs=2.0), \
                f"{kind}_{case}"
            assert fine[f"{kind}_{case}"] == pytest.approx(value, abs=0.5), f"{kind}_{case}"
        assert by_hand["write"] > 20, case


# ---- measures on ideal waveforms -------------------------------------------------

IDEAL = CASES / "detffq_1_ideal_phases.spice"
IDEAL_FIGURES = {"fall_d1": (350, 200, 150), "fall_d0": (250, 80, 170),
                 "rise_d1": (250, 110, 140), "rise_d0": (350, 500, -150)}


def test_window_write_and_margin_of_ideal_waveforms(tmp_path, tt):
    """Windows, the last of three crossings of X, and a write after the close."""
    found = bench(tmp_path, tt, schematic=IDEAL)
    for case, (window, write, margin) in IDEAL_FIGURES.items():
        assert found[f"window_{case}"] == pytest.approx(window, abs=0.5), case
        assert found[f"write_{case}"] == pytest.approx(write, abs=0.5), case
        assert found[f"margin_{case}"] == pytest.approx(margin, abs=0.5), case
        assert found[f"capture_{case}"] == 1, case


@pytest.mark.parametrize("level, captured", [(0.095, 1), (0.105, 0)])
def test_x_must_settle_within_10_percent_of_its_rail(tmp_path, tt, level, captured):
    found = bench(tmp_path, tt, {**FAST_CLK, "xlow": f"{level * tt.vdd:.4f}"}, schematic=IDEAL)
    for case in ("fall_d1", "rise_d1"):
        assert found[f"capture_{case}"] == captured, case


@pytest.mark.parametrize("level, captured", [(0.905, 1), (0.895, 0)])
def test_q_must_settle_within_10_percent_of_its_rail(tmp_path, tt, level, captured):
    found = bench(tmp_path, tt, {**FAST_CLK, "qhigh": f"{level * tt.vdd:.4f}"}, schematic=IDEAL)
    for case in ("fall_d1", "rise_d1"):
        assert found[f"capture_{case}"] == captured, case


# ---- writes that must fail ------------------------------------------------------

STRONG_KEEPER_MISS = ("the long falling window of the delay nMOS (L = 3.25 um) lets the nMOS "
                      "pair write 0 past the keeper four times too strong at tt; a listed miss "
                      "of this case")


@pytest.fixture(scope="module")
def strong_keeper(tmp_path_factory, tt):
    """One run of the bench on the schematic with the keeper four times too strong."""
    return bench(tmp_path_factory.mktemp("strong_keeper"), tt,
                 schematic=CASES / "detffq_1_strong_keeper.cdl")


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=STRONG_KEEPER_MISS))
    if case == "fall_d1" else case for case in CASE_NAMES])
def test_a_keeper_four_times_too_strong_fails_every_write(strong_keeper, case):
    found = strong_keeper
    assert found[f"capture_{case}"] == 0, case
    assert found[f"margin_{case}"] < -1000, case


def test_a_clock_that_never_toggles_fails_the_run(tmp_path, tt):
    text = DECK.read_text()
    steady, count = re.subn(r"^vclk .*\n(\+.*\n)*", "vclk clk 0 0\n", text, flags=re.M)
    assert count == 1
    deck = tmp_path / "steady.sp"
    deck.write_text(steady)
    with pytest.raises(BenchError, match="failed|rror"):
        run(stage(deck, tmp_path / "run", tt, FAST_CLK), EXPECTED)
    assert not re.search(r"^margin_\w+ = \S", (tmp_path / "run" / "run.log").read_text(), re.M)


def test_a_missing_schematic_is_refused(tmp_path, tt):
    with pytest.raises(BenchError, match="no such schematic"):
        stage(DECK, tmp_path / "run", tt, FAST_CLK, schematic=tmp_path / "absent.cdl")


def test_a_schematic_without_the_cell_fails_the_run(tmp_path, tt):
    with pytest.raises(BenchError):
        run(stage(DECK, tmp_path / "run", tt, FAST_CLK, schematic=CASES / "garbled.cdl"),
            EXPECTED)


def test_a_missing_deck_or_corner_is_refused(tmp_path, tt):
    with pytest.raises(BenchError, match="no such deck"):
        stage(tmp_path / "absent.sp", tmp_path / "run", tt)
    with pytest.raises(BenchError, match="no such configuration"):
        bench_corners(tmp_path / "absent.toml")


def test_the_skewed_corners_are_read_without_liberty():
    corners = bench_corners(CONFIG)
    assert (corners["sf_hot"].process, corners["sf_hot"].vdd, corners["sf_hot"].temp) == \
        ("sf", 1.08, 125.0)
    assert (corners["fs_cold"].process, corners["fs_cold"].vdd, corners["fs_cold"].temp) == \
        ("fs", 1.32, -40.0)


# ---- reading a run's output ---------------------------------------------------------

def test_figures_are_read_and_measure_lines_left_alone():
    output = "open_rise_d1        =  2.1e-08\nmargin_rise_d1 = 201.9\ncapture_rise_d1 = 1\n"
    assert figures(output) == {"margin_rise_d1": 201.9, "capture_rise_d1": 1.0}


@pytest.mark.parametrize("output, message", [
    ("margin_rise_d1 = 201.9\nError: measure  x_rise_d1  when(WHEN) : out of interval\n", "rror"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.3e-08\nmargin_rise_d1 = 1\n", "too small"),
    (" meas tran open_rise_d1 when v(xdut.clk_p)=0.6 rise=1 from=2e-08 failed!\n", "failed"),
    ("Warning: singular matrix:  check node xdut.kp\nmargin_rise_d1 = 1\n", "singular"),
    ("tran simulation(s) aborted\nmargin_rise_d1 = 1\n", "aborted"),
    ("margin_rise_d1 = \n", "no number"),
    ("margin_rise_d1 = nan\n", "nan"),
    ("Note: Simulation executed from .control section\n", "no figure"),
])
def test_a_fault_or_garbled_figure_fails(output, message):
    with pytest.raises(BenchError, match=message):
        figures(output)


def test_a_figure_the_run_did_not_print_fails(tmp_path, tt):
    deck = tmp_path / "short.sp"
    deck.write_text("* short\n.include cells/detffq_1.cdl\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                    "echo \"margin_rise_d1 = 1\"\n.endc\n.end\n")
    with pytest.raises(BenchError, match="no figure capture_rise_d1"):
        run(stage(deck, tmp_path / "run", tt), ["margin_rise_d1", "capture_rise_d1"])


# ---- the test schematics follow the cell's ------------------------------------------

def _devices(path, models):
    schematic = read_cdl(path, "detffq_1", models, Kit().manufacturing_grid())
    return {device.name: device for device in schematic.devices}


@pytest.mark.parametrize("case, changed", [
    ("detffq_1_strong_keeper", {"MN13", "MP13", "MN14", "MP14"}),
    ("detffq_1_plain_driver", {"MN3", "MP3", "MN4", "MP4"}),
])
def test_a_test_schematic_differs_from_the_cell_only_where_it_says(case, changed, models):
    cell = _devices(ROOT / "cells" / "detffq_1.cdl", models)
    copy = _devices(CASES / f"{case}.cdl", models)
    differ = {name for name in cell.keys() | copy.keys() if cell.get(name) != copy.get(name)}
    assert differ == changed
