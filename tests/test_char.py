# ----------------------------------------------------------------------------
# test_char.py
# Characterisation driver, Liberty and Verilog writers
# ----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from updownflops.char import between, driver, liberty, verilog
from updownflops.char.cells import cell_job
from updownflops.char.deck import deck, model_lines, pdk_root, spice_init
from updownflops.char.driver import run_session
from updownflops.char.job import (LOAD_INDEX, SLEW_INDEX, Corner, Point, check_point, corners,
                                  points)
from updownflops.char.measure import (MeasureError, crossing, integral, read_waveforms,
                                      value_at)
from updownflops.char.results import parse_log, read_results
from updownflops.errors import CharacterisationError


CONFIG    = ROOT / "signoff" / "updownflops.toml"
EXTRACTED = ROOT / "build" / "extracted" / "detclkdrv_2.spice"
BUILT     = ROOT / "build"
DRIVER    = cell_job("detclkdrv_2")
TT        = Corner("tt", "tt", 1.2, 25.0)


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing; run make first"
    return path


def one_point(slew=SLEW_INDEX[0], load=LOAD_INDEX[0], count=1):
    return [Point(index, slew, load, True, (0, 0)) for index in range(count)]


def session(tmp_path, netlist, sweep):
    return run_session(tmp_path / "run", DRIVER, TT, netlist, pdk_root(), sweep,
                       say=lambda text: None)


# ---- corners and grid --------------------------------------------------------

def test_library_names_follow_the_kit():
    assert Corner("tt", "tt", 1.2, 25).library_name() == "updownflops_tt_1p20V_25C"
    assert Corner("ss", "ss", 1.08, 125).library_name() == "updownflops_ss_1p08V_125C"
    assert Corner("ff", "ff", 1.32, -40).library_name() == "updownflops_ff_1p32V_m40C"


def test_corners_come_from_the_signoff_configuration():
    found = corners(CONFIG)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found] == \
        [("tt", "tt", 1.2, 25.0), ("ss", "ss", 1.08, 125.0)]


@pytest.mark.parametrize("text", ["[[corner]]\nname = 'tt'\nlib = ['x.lib']\n",
                                  "[[corner\nname = 'tt'\n", ""])
def test_a_garbled_or_empty_configuration_is_refused(tmp_path, text):
    config = tmp_path / "broken.toml"
    config.write_text(text)
    with pytest.raises(CharacterisationError):
        corners(config)


def test_a_point_at_the_grid_edge_is_taken_and_one_just_outside_refused():
    check_point(SLEW_INDEX[0], LOAD_INDEX[0])
    check_point(SLEW_INDEX[-1], LOAD_INDEX[-1])
    for slew, load in ((SLEW_INDEX[0] * 0.999, LOAD_INDEX[0]),
                       (SLEW_INDEX[-1] * 1.001, LOAD_INDEX[0]),
                       (SLEW_INDEX[0], LOAD_INDEX[0] * 0.999),
                       (SLEW_INDEX[0], LOAD_INDEX[-1] * 1.001)):
        with pytest.raises(CharacterisationError, match="outside the grid"):
            check_point(slew, load)


def test_a_deck_refuses_a_point_just_outside_the_grid():
    sweep = one_point(load=LOAD_INDEX[-1] * 1.001)
    with pytest.raises(CharacterisationError, match="outside the grid"):
        deck(DRIVER, TT, built(EXTRACTED), pdk_root(), sweep)


def test_the_sweep_holds_every_grid_point_and_every_square_centre():
    sweep = points(DRIVER)
    on_grid = [point for point in sweep if point.on_grid]
    assert len(on_grid) == len(SLEW_INDEX) * len(LOAD_INDEX)
    assert len(sweep) - len(on_grid) == (len(SLEW_INDEX) - 1) * (len(LOAD_INDEX) - 1)


def test_constraint_arcs_are_described_for_both_edges_but_not_yet_swept():
    job = cell_job("detffq_1")
    kinds = {arc.kind for arc in job.arcs}
    assert {"rising_edge", "falling_edge", "setup_rising", "hold_rising", "setup_falling",
            "hold_falling"} <= kinds
    with pytest.raises(CharacterisationError, match="no deck yet"):
        deck(job, TT, built(EXTRACTED), pdk_root())


def test_every_session_runs_on_one_thread():
    assert spice_init(pdk_root()).splitlines()[0] == "set num_threads=1"


# ---- session failures ----------------------------------------------------------

def test_an_ngspice_error_fails_and_leaves_no_results(tmp_path):
    with pytest.raises(CharacterisationError, match="ngspice"):
        session(tmp_path, CASES / "char_unknown_model.spice", one_point())
    assert not (tmp_path / "run" / "results.json").exists()


def test_a_failed_measure_fails_and_names_it(tmp_path):
    with pytest.raises(CharacterisationError, match="CLKD_P rise: no rise"):
        session(tmp_path, CASES / "char_stuck_output.spice", one_point())
    assert not (tmp_path / "run" / "results.json").exists()


def test_a_failed_session_leaves_nothing_for_the_liberty_writer(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "char_unknown_model.spice", build / "extracted" / "detclkdrv_2.spice")
    (build / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "detclkdrv_2.lef", build / "lef")
    arguments = ["detclkdrv_2", "--config", str(CONFIG), "--build", str(build)]
    assert driver.main(arguments + ["--jobs", "2"]) == 1
    assert "FAILED detclkdrv_2 tt" in capsys.readouterr().err
    assert liberty.main(arguments) == 1
    assert not (build / "lib").exists() or list((build / "lib").iterdir()) == []


def test_an_output_short_of_its_rail_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="CLKD_P ends its window"):
        session(tmp_path, CASES / "char_slow_output.spice", one_point())


LEAK_LINES = "leak 0 p_leak_0 3e-10\nleak 1 p_leak_1 3e-10\n"


def test_a_clean_log_parses():
    text = LEAK_LINES + "point 0 begin\npoint 0 end\n"
    assert parse_log(text, DRIVER, TT, one_point()) == {"p_leak_0": 3e-10, "p_leak_1": 3e-10}


@pytest.mark.parametrize("text, message", [
    (LEAK_LINES + "point 0 begin\n", "never ended"),
    ("leak 0 p_leak_0 3e-10\npoint 0 begin\npoint 0 end\n", "no leakage"),
    (LEAK_LINES.replace("3e-10\nleak 1", "abc\nleak 1") + "point 0 begin\npoint 0 end\n",
     "no number"),
    (LEAK_LINES + "point 0 begin\npoint 1 end\n", "not in the sweep"),
    (LEAK_LINES + "point 0 begin\ndoAnalyses: TRAN:  Timestep too small\npoint 0 end\n",
     "point 0"),
    (LEAK_LINES + "point 0 begin\nError: no such vector v(clk_x)\npoint 0 end\n", "point 0"),
    (LEAK_LINES + "point zero begin\npoint 0 begin\npoint 0 end\n", "unparsed"),
])
def test_a_log_with_a_fault_fails(text, message):
    with pytest.raises(CharacterisationError, match=message):
        parse_log(text, DRIVER, TT, one_point())


# ---- measures on waveforms ---------------------------------------------------

def test_crossings_levels_and_charges_by_hand():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    ramp_up = [0.0, 0.0, 1.0, 1.0, 1.0]
    assert crossing(time, ramp_up, 0.5, "rise", 0.0, 4.0) == pytest.approx(1.5)
    assert crossing(time, ramp_up, 0.2, "rise", 0.0, 4.0) == pytest.approx(1.2)
    assert value_at(time, ramp_up, 1.25) == pytest.approx(0.25)
    assert integral(time, ramp_up, 0.0, 4.0) == pytest.approx(2.5)
    assert integral(time, ramp_up, 1.5, 2.5) == pytest.approx(0.875)


def test_a_crossing_outside_its_window_or_of_the_other_sense_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    ramp_up = [0.0, 0.0, 1.0, 1.0]
    with pytest.raises(MeasureError):
        crossing(time, ramp_up, 0.5, "fall", 0.0, 3.0)
    with pytest.raises(MeasureError):
        crossing(time, ramp_up, 0.5, "rise", 1.6, 3.0)
    with pytest.raises(MeasureError):
        crossing(time, ramp_up, 0.5, "rise", 0.0, 1.4)
    assert crossing(time, ramp_up, 0.5, "rise", 0.0, 1.5) == pytest.approx(1.5)


@pytest.mark.parametrize("text, message", [
    ("", "too short"),
    (" v(clk) v(clk_n)\n 0 1\n 1 1\n", "no time column"),
    (" time v(clk)\n 0 0\n 1\n 2 1\n", "fields"),
    (" time v(clk)\n 0 0\n 1 x\n 2 1\n", "unreadable"),
    (" time v(clk)\n 0 0\n 2 1\n 1 1\n", "backwards"),
])
def test_a_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave_0000.txt"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        read_waveforms(path)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no waveform file"):
        read_waveforms(tmp_path / "wave_0000.txt")


# ---- memory of a long session ------------------------------------------------

def _program_sizes(text):
    return [float(size) for size in
            re.findall(r"Current ngspice program size =\s+([\d.]+) MB", text)]


def _run_with_sizes(folder, text):
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice_init(pdk_root()))
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/usr/local/bin:/bin",
                                            "SPICE_USERINIT_DIR": str(folder)})
    sizes = _program_sizes(result.stdout)
    assert len(sizes) == 2, result.stdout[-2000:]
    return sizes


def test_two_hundred_points_leave_the_resident_size_flat(tmp_path):
    text, _ = deck(DRIVER, TT, built(EXTRACTED), pdk_root(), one_point(count=200))
    text = text.replace('echo "point 20 end"', 'echo "point 20 end"\nrusage space')
    text = text.replace("quit\n", "rusage space\nquit\n")

    # the same deck with its plots kept shows that growth would be seen
    kept = text.replace("destroy all\n", "")
    with ThreadPoolExecutor(2) as pool:
        flat, grown = pool.map(_run_with_sizes, (tmp_path / "flat", tmp_path / "kept"),
                               (text, kept))
    assert flat[1] - flat[0] < 1.0, f"program size grew from {flat[0]} to {flat[1]} MB"
    assert grown[1] - grown[0] > 5.0, f"kept plots grew only from {grown[0]} to {grown[1]} MB"


# ---- Liberty -----------------------------------------------------------------

def test_the_worst_of_two_figures_is_the_larger_in_both_orders():
    assert liberty.worst((2.0, 3.0)) == 3.0
    assert liberty.worst((3.0, 2.0)) == 3.0
    with pytest.raises(CharacterisationError):
        liberty.worst(())


def _copy_results(tmp_path, corner="tt"):
    source = built(BUILT / "char" / "detclkdrv_2" / corner / "results.json")
    return json.loads(source.read_text())


@pytest.mark.parametrize("rise, fall", [(4e-15, 3e-15), (3e-15, 4e-15)])
def test_pin_capacitance_is_the_larger_of_rise_and_fall(tmp_path, rise, fall):
    raw = _copy_results(tmp_path)
    vdd = raw["corner"]["vdd"]
    for point in raw["points"]:
        point["measures"]["q_in_r"] = -rise * vdd
        point["measures"]["q_in_f"] = fall * vdd
    text = "\n".join(liberty.header(TT) + liberty.cell_lines(DRIVER, raw, 20.0) + ["}"]) + "\n"
    pin = liberty.read_liberty(text).child("cell", "detclkdrv_2").child("pin", "CLK")
    assert float(pin.attributes["capacitance"]) == pytest.approx(max(rise, fall) * 1e12)
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(rise * 1e12)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(fall * 1e12)


def _write_inputs(tmp_path, garble=None):
    build = tmp_path / "build"
    for corner in ("tt", "ss"):
        folder = build / "char" / "detclkdrv_2" / corner
        folder.mkdir(parents=True)
        shutil.copy(built(BUILT / "char" / "detclkdrv_2" / corner / "results.json"), folder)
    (build / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "detclkdrv_2.lef", build / "lef")
    if garble:
        garble(build)
    return build


def _liberty(build):
    return liberty.main(["detclkdrv_2", "--config", str(CONFIG), "--build", str(build)])


def test_the_writer_writes_both_corners(tmp_path):
    build = _write_inputs(tmp_path)
    assert _liberty(build) == 0
    assert sorted(path.name for path in (build / "lib").iterdir()) == \
        ["updownflops_ss_1p08V_125C.lib", "updownflops_tt_1p20V_25C.lib"]


@pytest.mark.parametrize("garble", [
    lambda build: (build / "char/detclkdrv_2/ss/results.json").write_text('{"format": '),
    lambda build: (build / "char/detclkdrv_2/ss/results.json").write_text("[]"),
    lambda build: (build / "char/detclkdrv_2/ss/results.json").unlink(),
    lambda build: (build / "lef/detclkdrv_2.lef").write_text("MACRO detclkdrv_2\nEND detclkdrv_2\n"),
], ids=["truncated", "not_results", "missing", "lef_without_size"])
def test_a_garbled_or_missing_input_writes_no_liberty(tmp_path, garble):
    build = _write_inputs(tmp_path, garble)
    (build / "lib").mkdir()
    (build / "lib" / "updownflops_tt_1p20V_25C.lib").write_text("stale\n")
    assert _liberty(build) == 1
    assert list((build / "lib").iterdir()) == []


def test_a_value_that_is_no_number_is_refused(tmp_path):
    def garble(build):
        path = build / "char/detclkdrv_2/tt/results.json"
        raw = json.loads(path.read_text())
        raw["points"][3]["measures"]["d_clk_n_fall"] = "fast"
        path.write_text(json.dumps(raw))
    build = _write_inputs(tmp_path, garble)
    with pytest.raises(CharacterisationError, match="d_clk_n_fall"):
        read_results(build / "char/detclkdrv_2/tt/results.json")


def test_results_of_another_corner_are_refused(tmp_path):
    raw = _copy_results(tmp_path, "ss")
    with pytest.raises(CharacterisationError, match="given for corner tt"):
        liberty.write_library(tmp_path / "x.lib", TT, [(DRIVER, raw, 20.0)])


@pytest.mark.parametrize("text", ["library (x) { cell (a) { area : 1; }",
                                  "library (x) { area : ; }",
                                  "cell (a) { }",
                                  'library (x) { a : "b }'])
def test_the_reader_refuses_garbled_liberty(text):
    with pytest.raises(CharacterisationError):
        liberty.read_liberty(text)


def test_the_reader_takes_the_kits_liberty(kit):
    path = kit.root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    library = liberty.read_liberty(path.read_text(), str(path))
    cell = library.child("cell", "sg13g2_inv_1")
    index_1, index_2, rows = liberty.table_values(
        cell.child("pin", "Y").child("timing").child("cell_rise"))
    assert len(rows) == len(index_1) == 7 and len(rows[0]) == len(index_2)


# ---- figures against a hand calculation and a second simulation -------------

def _typical():
    path = built(BUILT / "lib" / "updownflops_tt_1p20V_25C.lib")
    return liberty.read_liberty(path.read_text(), str(path)).child("cell", "detclkdrv_2")


def _oxide_capacitance_per_area(kit, device):
    """Gate oxide capacitance in F/m2 of sg13g2_lv_nmos or _pmos at tt, from the kit's cards."""
    models = kit.root / "libs.tech/ngspice/models"
    text = (models / "sg13g2_moslv_parm.lib").read_text()
    card = text[text.index(f".model {device}_psp "):]
    card = card[:card.index(".model", 1)]
    thickness = float(re.search(rf"toxo\s*=\s*'([\d.eE+-]+)\*{device}_toxo'", card).group(1))
    permittivity = float(re.search(r"epsroxo\s*=\s*([\d.eE+-]+)", card).group(1))
    corner = (models / "cornerMOSlv.lib").read_text()
    section = corner[corner.index(".LIB mos_tt\n"):]
    factor = float(re.search(rf"\.param {device}_toxo\s*=\s*([\d.]+)", section).group(1))
    return permittivity * 8.854e-12 / (thickness * factor)


def test_input_capacitance_against_gate_area_times_oxide_capacitance(kit):
    # CLK drives the first stage only: 0.72/0.13 nMOS and 1.08/0.13 pMOS
    area_n, area_p = 0.72e-6 * 0.13e-6, 1.08e-6 * 0.13e-6
    hand = (area_n * _oxide_capacitance_per_area(kit, "sg13g2_lv_nmos")
            + area_p * _oxide_capacitance_per_area(kit, "sg13g2_lv_pmos"))
    measured = float(_typical().child("pin", "CLK").attributes["capacitance"]) * 1e-12

    # depletion over the swing lowers it, overlap, Miller and wiring raise it
    assert 0.7 * hand < measured < 1.3 * hand, f"hand {hand:.3e} F, measured {measured:.3e} F"


def test_energy_per_clk_edge_against_a_free_running_clock(tmp_path):
    """The four pins' energy of each CLK edge against a clocked second simulation."""
    slew, load = SLEW_INDEX[0], LOAD_INDEX[3]
    cell = _typical()
    tables = {"rise": 0.0, "fall": 0.0}
    for arc in DRIVER.delay_arcs():
        power = cell.child("pin", arc.pin).child("internal_power")
        for clock_edge in tables:
            # a negative-unate phase falls when CLK rises
            edge = clock_edge if arc.sense == "positive_unate" else \
                {"rise": "fall", "fall": "rise"}[clock_edge]
            index_1, index_2, rows = liberty.table_values(power.child(f"{edge}_power"))
            tables[clock_edge] += rows[index_1.index(slew)][index_2.index(load)] * 1e-12

    period, ramp, start = 8e-9, slew * 1e-9 / 0.6, 1e-9
    rising, falling, end = start + period, start + 1.5 * period, start + 2 * period
    text = "\n".join([
        "* detclkdrv_2 on a free-running clock",
        *model_lines(pdk_root(), TT), ".temp 25",
        f".include {built(EXTRACTED)}",
        "xdut clk clk_n clk_p clkd_n clkd_p vdd vss detclkdrv_2",
        "vvdd vdd 0 1.2", "vvss vss 0 0",
        f"vclk clk 0 pulse(0 1.2 {start} {ramp} {ramp} {period / 2 - ramp} {period})",
        *[f"c{pin.lower()} {pin.lower()} 0 {load}p" for pin in DRIVER.outputs],
        ".control", "save i(vvdd)",
        f"tran 5p {start + 3 * period} 0 5p",
        f"meas tran rise integ i(vvdd) from={rising} to={falling}",
        f"meas tran fall integ i(vvdd) from={falling} to={end}",
        'echo "rise $&rise"', 'echo "fall $&fall"', "op",
        'echo "idle $&i(vvdd)"', "quit", ".endc", ".end"])
    folder = tmp_path / "clocked"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice_init(pdk_root()))
    (folder / "deck.sp").write_text(text + "\n")
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/usr/local/bin:/bin",
                                            "SPICE_USERINIT_DIR": str(folder)}).stdout
    idle = -float(re.search(r"^idle (\S+)", output, re.M).group(1)) * 1.2

    # two phases rise on each CLK edge, and their loads' C V^2 is their own
    for clock_edge in tables:
        charge = float(re.search(rf"^{clock_edge} (\S+)", output, re.M).group(1))
        internal = -charge * 1.2 - idle * period / 2 - 2 * load * 1e-12 * 1.2 ** 2
        assert tables[clock_edge] == pytest.approx(internal, rel=0.1), \
            f"CLK {clock_edge}: tables {tables[clock_edge] * 1e15:.2f} fJ, clocked run " \
            f"{internal * 1e15:.2f} fJ"

    # the two edges differ by more than the tolerance, so a swap would show
    assert abs(tables["rise"] - tables["fall"]) > 0.2 * tables["fall"]


# ---- between grid points -------------------------------------------------------

def _miss(table_value, simulated):
    return between.Miss("X cell_rise", 0.1, 0.01, table_value, simulated)


def test_the_bar_between_points_holds_at_5_percent_and_fails_just_past_it():
    assert _miss(1.049, 1.0).share() < 1
    assert _miss(1.051, 1.0).share() > 1
    assert _miss(0.949, 1.0).share() > 1
    # 2 ps floor below 40 ps
    assert _miss(0.0119, 0.010).share() < 1
    assert _miss(0.0121, 0.010).share() > 1


def test_the_worst_between_points_is_picked_in_both_orders():
    small, large = _miss(1.01, 1.0), _miss(1.04, 1.0)
    assert between.worst([small, large]) is large
    assert between.worst([large, small]) is large
    with pytest.raises(CharacterisationError):
        between.worst([])


def test_interpolation_is_bilinear_and_refuses_points_outside():
    rows = [[0.0, 1.0], [2.0, 3.0]]
    assert between.interpolate([0, 1], [0, 1], rows, 0.5, 0.5) == pytest.approx(1.5)
    assert between.interpolate([0, 1], [0, 1], rows, 1.0, 0.0) == pytest.approx(2.0)
    with pytest.raises(CharacterisationError, match="outside"):
        between.interpolate([0, 1], [0, 1], rows, 1.001, 0.5)


def test_the_built_tables_hold_between_points():
    path = built(BUILT / "lib" / "updownflops_tt_1p20V_25C.lib")
    library = liberty.read_liberty(path.read_text())
    raw = read_results(built(BUILT / "char" / "detclkdrv_2" / "tt" / "results.json"))
    comparisons = between.compare(library, raw, DRIVER)
    assert len(comparisons) == 4 * 4 * (len(SLEW_INDEX) - 1) * (len(LOAD_INDEX) - 1)
    assert between.worst(comparisons).share() <= 1


# ---- Verilog -------------------------------------------------------------------

def test_specify_delays_are_the_typical_tables_at_the_stated_point():
    cell = _typical()
    text = built(BUILT / "verilog" / "detclkdrv_2.v").read_text()
    for pin in DRIVER.outputs:
        timing = cell.child("pin", pin).child("timing")
        rise, fall = verilog.specify_delay(timing)
        match = re.search(rf"\(CLK => {pin}\)\s*= \(([\d.]+), ([\d.]+)\);", text)
        assert (float(match.group(1)), float(match.group(2))) == (rise, fall)
        _, _, rows = liberty.table_values(timing.child("cell_rise"))
        assert min(map(min, rows)) <= rise <= max(map(max, rows))


def test_a_specify_point_off_the_grid_is_refused():
    timing = _typical().child("pin", "CLK_N").child("timing")
    with pytest.raises(CharacterisationError, match="no grid point"):
        verilog.specify_delay(timing, slew=0.1, load=verilog.SPECIFY_LOAD)
