# ----------------------------------------------------------------------------
# test_char.py
# Characterisation driver, Liberty and Verilog writers
# ----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT, deck_figure, run_deck
from updownflops.char import between, driver, liberty, measure, verilog
from updownflops.char.cells import cell_job, combinational
from updownflops.char.deck import deck, model_lines, pdk_root, spice_init
from updownflops.char.driver import run_session
from updownflops.char.job import (EDGE_MARGIN, EDGE_STEPS, LOAD_INDEX, SETTLE_FLOOR,
                                  SETTLE_SHARE, SLEW_INDEX, Corner, Point, check_point, corners,
                                  points, resolving_step, timing, unsettled)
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


def test_each_configuration_names_its_own_liberty(tmp_path):
    other = tmp_path / "central.toml"
    other.write_text(CONFIG.read_text())
    assert [corner.library_name() for corner in corners(other)] == \
        ["central_tt_1p20V_25C", "central_ss_1p08V_125C"]
    assert [corner.library_name() for corner in corners(CONFIG)] == \
        ["updownflops_tt_1p20V_25C", "updownflops_ss_1p08V_125C"]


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


def test_a_sequential_cell_is_refused_by_the_combinational_deck():
    job = cell_job("detffq_1")
    kinds = {arc.kind for arc in job.arcs}
    assert {"rising_edge", "falling_edge", "setup_rising", "hold_rising", "setup_falling",
            "hold_falling", "min_pulse_width"} <= kinds
    with pytest.raises(CharacterisationError, match="its own deck"):
        deck(job, TT, built(EXTRACTED), pdk_root())


def test_every_session_runs_on_one_thread():
    assert spice_init(pdk_root()).splitlines()[0] == "set num_threads=1"


# ---- time step -----------------------------------------------------------------

def test_an_edge_of_five_steps_stands_and_one_just_shorter_runs_again():
    step = 4e-12
    assert resolving_step([EDGE_STEPS * step * 1.001], step) is None
    shorter = EDGE_STEPS * step * 0.999
    assert resolving_step([shorter], step) == pytest.approx(shorter / (EDGE_STEPS * EDGE_MARGIN))


def test_the_shortest_transition_sets_the_step_in_both_orders():
    for transitions in ([12e-12, 30e-12], [30e-12, 12e-12]):
        assert resolving_step(transitions, 10e-12) == \
            pytest.approx(12e-12 / (EDGE_STEPS * EDGE_MARGIN))


@pytest.mark.parametrize("transitions", [[], [0.0], [15e-12, -1e-12]])
def test_a_point_with_no_transition_or_one_not_positive_is_refused(transitions):
    with pytest.raises(CharacterisationError, match="transition"):
        resolving_step(transitions, 1e-12)


# ---- settling of the supply ----------------------------------------------------
# VDD's charge is negative where the cell draws it; a tail may flow either way.

@pytest.mark.parametrize("sign", [1, -1])
def test_a_tail_at_the_share_stands_and_one_just_past_it_runs_again(sign):
    charge = -50e-15
    assert unsettled({"q_vdd_c1": charge, "t_vdd_c1": sign * 0.999 * SETTLE_SHARE * charge}) == []
    assert unsettled({"q_vdd_c1": charge,
                      "t_vdd_c1": sign * 1.001 * SETTLE_SHARE * charge}) == ["c1"]


def test_a_window_of_little_charge_is_held_to_the_floor():
    assert unsettled({"q_vdd_d2": -0.04e-15, "t_vdd_d2": -0.999 * SETTLE_FLOOR}) == []
    assert unsettled({"q_vdd_d2": -0.04e-15, "t_vdd_d2": 1.001 * SETTLE_FLOOR}) == ["d2"]


def test_each_window_is_judged_by_its_own_charge_in_both_orders():
    big, small = (-50e-15, -0.2e-15), (-2e-15, -0.2e-15)
    for first, second in ((big, small), (small, big)):
        measures = {"q_vdd_a": first[0], "t_vdd_a": first[1],
                    "q_vdd_b": second[0], "t_vdd_b": second[1]}
        assert unsettled(measures) == ["b" if first is big else "a"]


@pytest.mark.parametrize("measures", [{"q_vdd_c1": -50e-15}, {"t_vdd_c1": -0.1e-15}])
def test_a_window_without_its_tail_or_charge_is_refused(measures):
    with pytest.raises(CharacterisationError, match="charge"):
        unsettled(measures)


SLOW_LIGHT = dict(slew=SLEW_INDEX[-1], load=LOAD_INDEX[0])


def test_a_slow_input_at_a_light_load_runs_again_until_its_edge_is_resolved(tmp_path):
    window_step = timing(SLEW_INDEX[-1], LOAD_INDEX[0])[3]
    raw = session(tmp_path, built(EXTRACTED), one_point(**SLOW_LIGHT))
    (point,) = raw["points"]
    shortest = min(value for name, value in point["measures"].items() if name.startswith("s_"))
    assert EDGE_STEPS * window_step > shortest
    assert EDGE_STEPS * point["step"] <= shortest
    assert (tmp_path / "run" / "edge_1.sp").is_file()
    assert not list((tmp_path / "run").glob("wave_*"))


def test_an_edge_unresolved_after_the_last_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "EDGE_RUNS", 1)
    with pytest.raises(CharacterisationError, match="shorter than its step allows"):
        session(tmp_path, built(EXTRACTED), one_point(**SLOW_LIGHT))
    assert not (tmp_path / "run" / "results.json").exists()


# ---- session failures ----------------------------------------------------------

def test_an_ngspice_error_fails_and_leaves_no_results(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "results.json").write_text("{}\n")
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


LEAK_LINES = ("leak 0 p_leak_0 3e-10\nleak 0 p_vdd_0 2.9e-10\n"
              "leak 1 p_leak_1 3e-10\nleak 1 p_vdd_1 2.9e-10\n")


def test_a_clean_log_parses():
    text = LEAK_LINES + "point 0 begin\npoint 0 end\n"
    assert parse_log(text, DRIVER, one_point()) == {"p_leak_0": 3e-10, "p_vdd_0": 2.9e-10,
                                                        "p_leak_1": 3e-10, "p_vdd_1": 2.9e-10}


@pytest.mark.parametrize("text, message", [
    (LEAK_LINES + "point 0 begin\n", "never ended"),
    (LEAK_LINES.replace("leak 1 p_vdd_1 2.9e-10\n", "") + "point 0 begin\npoint 0 end\n",
     "no leakage"),
    (LEAK_LINES.replace("p_leak_1 3e-10", "p_leak_1 abc") + "point 0 begin\npoint 0 end\n",
     "no number"),
    (LEAK_LINES + "point 0 begin\npoint 1 end\n", "not in the sweep"),
    (LEAK_LINES + "point 0 begin\ndoAnalyses: TRAN:  Timestep too small\npoint 0 end\n",
     "point 0"),
    (LEAK_LINES + "point 0 begin\nError: no such vector v(clk_x)\npoint 0 end\n", "point 0"),
    (LEAK_LINES + "point zero begin\npoint 0 begin\npoint 0 end\n", "unparsed"),
])
def test_a_log_with_a_fault_fails(text, message):
    with pytest.raises(CharacterisationError, match=message):
        parse_log(text, DRIVER, one_point())


# ---- measures on waveforms ---------------------------------------------------

def test_crossings_levels_and_charges_by_hand():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    ramp_up = [0.0, 0.0, 1.0, 1.0, 1.0]
    assert crossing(time, ramp_up, 0.5, "rise", 0.0, 4.0) == pytest.approx(1.5)
    assert crossing(time, ramp_up, 0.2, "rise", 0.0, 4.0) == pytest.approx(1.2)
    assert value_at(time, ramp_up, 1.25) == pytest.approx(0.25)
    assert integral(time, ramp_up, 0.0, 4.0) == pytest.approx(2.5)
    assert integral(time, ramp_up, 1.5, 2.5) == pytest.approx(0.875)


def test_every_crossing_and_the_last_by_hand():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    bounce = [0.0, 1.0, 0.0, 1.0, 1.0, 0.0]
    assert measure.crossings(time, bounce, 0.5, "rise", 0.0, 5.0) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, bounce, 0.5, "fall", 0.0, 5.0) == pytest.approx([1.5, 4.5])
    assert measure.last_crossing(time, bounce, 0.5, "rise", 0.0, 5.0) == pytest.approx(2.5)
    assert measure.last_crossing(time, bounce, 0.5, "rise", 0.0, 2.0) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.last_crossing(time, bounce, 0.5, "rise", 3.0, 5.0)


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

def _resident_sizes(folder, text):
    """Resident size in MB of one session early in its run and at its end."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice_init(pdk_root()))
    (folder / "deck.sp").write_text(text)
    samples = []
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT,
                                   env={"PATH": "/usr/bin:/usr/local/bin:/bin",
                                        "SPICE_USERINIT_DIR": str(folder)})
        while process.poll() is None:
            try:
                status = Path(f"/proc/{process.pid}/status").read_text()
            except FileNotFoundError:
                break
            if match := re.search(r"^VmRSS:\s+(\d+) kB", status, re.M):
                samples.append(int(match.group(1)) / 1024)
            time.sleep(0.02)
    assert process.wait() == 0 and len(samples) > 50, f"{len(samples)} samples"
    count = len(samples)
    return max(samples[count // 5:count // 4]), max(samples[-count // 10:])


def test_two_hundred_points_leave_the_resident_size_flat(tmp_path):
    text, _ = deck(DRIVER, TT, built(EXTRACTED), pdk_root(), one_point(count=200))

    # the same deck with its plots kept shows that growth would be seen
    kept = text.replace("destroy all\n", "")
    with ThreadPoolExecutor(2) as pool:
        flat, grown = pool.map(_resident_sizes, (tmp_path / "flat", tmp_path / "kept"),
                               (text, kept))
    assert flat[1] - flat[0] < 1.0, f"resident size grew from {flat[0]:.1f} to {flat[1]:.1f} MB"
    assert grown[1] - grown[0] > 5.0, \
        f"kept plots grew only from {grown[0]:.1f} to {grown[1]:.1f} MB"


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
        point["measures"]["q_in_clk_r"] = -rise * vdd
        point["measures"]["q_in_clk_f"] = fall * vdd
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
    for folder, source in (("lef", ROOT / "lef" / "detclkdrv_2.lef"), ("extracted", EXTRACTED)):
        (build / folder).mkdir()
        shutil.copy(built(source), build / folder)
    if garble:
        garble(build)
    return build


def _edit_results(build, corner, change):
    path = build / "char" / "detclkdrv_2" / corner / "results.json"
    raw = json.loads(path.read_text())
    change(raw)
    path.write_text(json.dumps(raw))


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
    lambda build: shutil.copy(CASES / "char_stuck_output.spice",
                              build / "extracted/detclkdrv_2.spice"),
    lambda build: _edit_results(build, "ss", lambda raw: raw["leakage"].update(CLK="3e-10")),
    lambda build: _edit_results(build, "ss", lambda raw: raw["leakage"].update(CLK=-3e-10)),
    lambda build: _edit_results(build, "ss", lambda raw: raw["points"][0].update(position=[1, 0])),
    lambda build: _edit_results(build, "ss", lambda raw: raw["points"][5].pop("step")),
    lambda build: _edit_results(build, "ss", lambda raw: raw["points"][5].update(step=0)),
    lambda build: _edit_results(build, "ss", lambda raw: raw["points"][5].update(extra=-1e-9)),
    lambda build: _edit_results(build, "ss", lambda raw: raw["points"][5]["measures"].update(
        t_vdd_clk_r=raw["points"][5]["measures"]["q_vdd_clk_r"] * 0.01)),
    lambda build: _edit_results(build, "ss", lambda raw: raw["points"][5]["measures"].pop(
        "q_vdd_clk_f")),
    lambda build: _edit_results(build, "ss", lambda raw: [
        raw["points"][5]["measures"].pop(name) for name in ("t_vdd_clk_r", "t_vdd_clk_f")]),
], ids=["truncated", "not_results", "missing", "lef_without_size", "other_netlist",
        "leakage_text", "leakage_negative", "point_misplaced", "step_missing", "step_zero",
        "extra_negative", "window_unsettled", "window_charge_missing", "window_tails_missing"])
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
        raw["points"][3]["measures"]["d_clk_clk_n_fall"] = "fast"
        path.write_text(json.dumps(raw))
    build = _write_inputs(tmp_path, garble)
    with pytest.raises(CharacterisationError, match="d_clk_clk_n_fall"):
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

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Liberty and Verilog written now by the writers under test, from the raw results."""
    build = tmp_path_factory.mktemp("fresh") / "build"
    for corner in ("tt", "ss"):
        folder = build / "char" / "detclkdrv_2" / corner
        folder.mkdir(parents=True)
        shutil.copy(built(BUILT / "char" / "detclkdrv_2" / corner / "results.json"), folder)
    for folder, name in (("extracted", "detclkdrv_2.spice"), ("lef", "detclkdrv_2.lef")):
        (build / folder).mkdir()
        shutil.copy(built(BUILT / folder / name), build / folder)
    arguments = ["detclkdrv_2", "--config", str(CONFIG), "--build", str(build)]
    assert liberty.main(arguments) == 0
    assert verilog.main(arguments) == 0
    return build


@pytest.fixture(scope="module")
def typical(fresh):
    path = fresh / "lib" / "updownflops_tt_1p20V_25C.lib"
    return liberty.read_liberty(path.read_text(), str(path)).child("cell", "detclkdrv_2")


@pytest.fixture(scope="module")
def slow(fresh):
    path = fresh / "lib" / "updownflops_ss_1p08V_125C.lib"
    return liberty.read_liberty(path.read_text(), str(path)).child("cell", "detclkdrv_2")


def _table_at(group, slew, load):
    index_1, index_2, rows = liberty.table_values(group)
    return rows[index_1.index(slew)][index_2.index(load)]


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


def test_input_capacitance_against_gate_area_times_oxide_capacitance(kit, typical):
    # CLK drives the first stage only: 0.72/0.13 nMOS and 1.08/0.13 pMOS
    area_n, area_p = 0.72e-6 * 0.13e-6, 1.08e-6 * 0.13e-6
    hand = (area_n * _oxide_capacitance_per_area(kit, "sg13g2_lv_nmos")
            + area_p * _oxide_capacitance_per_area(kit, "sg13g2_lv_pmos"))
    measured = float(typical.child("pin", "CLK").attributes["capacitance"]) * 1e-12

    # depletion over the swing lowers it, overlap, Miller and wiring raise it
    assert 0.7 * hand < measured < 1.3 * hand, f"hand {hand:.3e} F, measured {measured:.3e} F"


@pytest.mark.parametrize("corner, slew, load, period, apart", [
    # here the two edges differ by more than the tolerance, so a swap would show
    ("tt", SLEW_INDEX[0], LOAD_INDEX[3], 8e-9, 0.2),
    # a slow edge into a heavy load at the slow corner
    ("ss", SLEW_INDEX[6], LOAD_INDEX[7], 24e-9, 0.0),
])
def test_energy_per_clk_edge_against_a_free_running_clock(tmp_path, request, corner, slew,
                                                          load, period, apart):
    """The four pins' energy of each CLK edge against a clocked second simulation."""
    cell = request.getfixturevalue({"tt": "typical", "ss": "slow"}[corner])
    where = {"tt": TT, "ss": Corner("ss", "ss", 1.08, 125.0)}[corner]
    vdd = where.vdd
    tables = {"rise": 0.0, "fall": 0.0}
    for arc in DRIVER.delay_arcs():
        power = cell.child("pin", arc.pin).child("internal_power")
        for clock_edge in tables:
            # a negative-unate phase falls when CLK rises
            edge = clock_edge if arc.sense == "positive_unate" else \
                {"rise": "fall", "fall": "rise"}[clock_edge]
            tables[clock_edge] += _table_at(power.child(f"{edge}_power"), slew, load) * 1e3

    ramp, start = slew * 1e-9 / 0.6, 1e-9
    rising, falling, end = start + period, start + 1.5 * period, start + 2 * period
    output = run_deck(tmp_path / "clocked", [
        "* detclkdrv_2 on a free-running clock",
        *model_lines(pdk_root(), where), f".temp {where.temp:g}",
        f".include {built(EXTRACTED)}",
        "xdut clk clk_n clk_p clkd_n clkd_p vdd vss detclkdrv_2",
        f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
        f"vclk clk 0 pulse(0 {vdd} {start} {ramp} {ramp} {period / 2 - ramp} {period})",
        *[f"c{pin.lower()} {pin.lower()} 0 {load}p" for pin in DRIVER.outputs],
        ".control", "save i(vvdd)",
        f"tran 5p {start + 3 * period} 0 5p",
        f"meas tran rise integ i(vvdd) from={rising} to={falling}",
        f"meas tran fall integ i(vvdd) from={falling} to={end}",
        'echo "rise $&rise"', 'echo "fall $&fall"', "op",
        'echo "idle $&i(vvdd)"', "quit", ".endc", ".end"])
    idle = -deck_figure(output, "idle") * vdd

    # two phases rise on each CLK edge, and their loads' C V^2 is their own (fJ)
    for clock_edge in tables:
        supply = -deck_figure(output, clock_edge) * vdd
        internal = (supply - idle * period / 2 - 2 * load * 1e-12 * vdd ** 2) * 1e15
        assert tables[clock_edge] == pytest.approx(internal, rel=0.1, abs=0), \
            f"CLK {clock_edge}: tables {tables[clock_edge]:.2f} fJ, clocked run {internal:.2f} fJ"

    assert abs(tables["rise"] - tables["fall"]) >= apart * tables["fall"]


def test_leakage_against_a_second_operating_point(tmp_path, typical):
    """Leakage of each CLK state against an operating point of the test's own deck."""
    lines = ["* detclkdrv_2 at rest", *model_lines(pdk_root(), TT), ".temp 25",
             f".include {built(EXTRACTED)}",
             "xdut clk clk_n clk_p clkd_n clkd_p vdd vss detclkdrv_2",
             "vvdd vdd 0 1.2", "vvss vss 0 0", "vclk clk 0 dc 0", ".control"]
    for state, level in (("low", 0.0), ("high", 1.2)):
        lines += [f"alter vclk dc = {level}", "op",
                  f"let {state} = -i(vvdd) * 1.2 - i(vclk) * {level}",
                  f'echo "{state} ${"&"}{state}"']
    output = run_deck(tmp_path / "rest", lines + ["quit", ".endc", ".end"])

    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in typical.children("leakage_power")}
    assert states["!CLK"] == pytest.approx(deck_figure(output, "low") * 1e12, rel=0.02, abs=0)
    assert states["CLK"] == pytest.approx(deck_figure(output, "high") * 1e12, rel=0.02, abs=0)
    assert float(typical.attributes["cell_leakage_power"]) == \
        pytest.approx(sum(states.values()) / 2, rel=1e-4, abs=0)


def test_delays_and_slews_against_ngspice_meas(tmp_path, typical):
    """One grid point of every delay and slew table against ngspice's own measures.

    The test's decks have their own ramp, thresholds and timing senses, so a wrong
    ramp length, threshold, crossing direction or sense in the driver or the writer
    shows here.
    """
    circuit = [*model_lines(pdk_root(), TT), ".temp 25", f".include {built(EXTRACTED)}",
               "xdut clk clk_n clk_p clkd_n clkd_p vdd vss detclkdrv_2",
               "vvdd vdd 0 1.2", "vvss vss 0 0"]
    nodes = [pin.lower() for pin in DRIVER.outputs]

    # sense from the levels with CLK high
    output = run_deck(tmp_path / "levels", [
        "* detclkdrv_2 with CLK high", *circuit, "vclk clk 0 dc 1.2", ".control", "op",
        *[f'echo "{node} $&v({node})"' for node in nodes], "quit", ".endc", ".end"])
    follows = {node: deck_figure(output, node) > 0.6 for node in nodes}

    slew, load = SLEW_INDEX[3], LOAD_INDEX[2]
    ramp, rising, falling = slew * 1e-9 / 0.6, 1e-9, 6e-9
    lines = ["* detclkdrv_2 at one grid point", *circuit,
             f"vclk clk 0 pwl(0 0 {rising} 0 {rising + ramp} 1.2 {falling} 1.2 "
             f"{falling + ramp} 0)",
             *[f"c{node} {node} 0 {load}p" for node in nodes],
             ".control", "tran 0.1p 11n 0 0.5p"]
    edges = {}
    for node in nodes:
        for clock, start in (("rise", rising), ("fall", falling)):
            out = clock if follows[node] else {"rise": "fall", "fall": "rise"}[clock]
            low, high = (0.24, 0.96) if out == "rise" else (0.96, 0.24)
            edges[node, out] = (clock, start)
            lines += [f"meas tran d_{node}_{out} trig v(clk) val=0.6 {clock}=1 td={start} "
                      f"targ v({node}) val=0.6 {out}=1 td={start}",
                      f"meas tran s_{node}_{out} trig v({node}) val={low} {out}=1 td={start} "
                      f"targ v({node}) val={high} {out}=1 td={start}",
                      f'echo "d_{node}_{out} $&d_{node}_{out}"',
                      f'echo "s_{node}_{out} $&s_{node}_{out}"']
    output = run_deck(tmp_path / "meas", lines + ["quit", ".endc", ".end"])

    for pin, node in zip(DRIVER.outputs, nodes):
        timing = typical.child("pin", pin).child("timing")
        sense = "positive_unate" if follows[node] else "negative_unate"
        assert timing.attributes["timing_sense"] == sense, pin
        for out in ("rise", "fall"):
            delay = deck_figure(output, f"d_{node}_{out}") * 1e9
            transition = deck_figure(output, f"s_{node}_{out}") * 1e9
            assert _table_at(timing.child(f"cell_{out}"), slew, load) == \
                pytest.approx(delay, rel=0.02, abs=0), f"{pin} cell_{out}"
            assert _table_at(timing.child(f"{out}_transition"), slew, load) == \
                pytest.approx(transition, rel=0.02, abs=0), f"{pin} {out}_transition"


def test_header_units_thresholds_and_templates_follow_the_kit(kit, typical, fresh):
    path = kit.root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    reference = liberty.read_liberty(path.read_text(), str(path))
    own = liberty.read_liberty((fresh / "lib" / "updownflops_tt_1p20V_25C.lib").read_text())
    for name in ("delay_model", "time_unit", "voltage_unit", "current_unit",
                 "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_rise",
                 "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                 "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        assert own.attributes[name] == reference.attributes[name], name
    kits = {"lu_table_template": reference.child("lu_table_template", "TIMING_DELAY_7x7ds1"),
            "power_lut_template": reference.child("power_lut_template", "POWER_7x7ds1")}
    for kind, template in kits.items():
        (ours,) = own.children(kind)[:1]
        for variable in ("variable_1", "variable_2"):
            assert ours.attributes[variable] == template.attributes[variable], kind
    assert float(own.attributes["nom_voltage"]) == 1.2
    assert float(own.attributes["nom_temperature"]) == 25


def test_area_is_the_lef_size():
    text = (ROOT / "lef" / "detclkdrv_2.lef").read_text()
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    for corner in ("tt_1p20V_25C", "ss_1p08V_125C"):
        library = liberty.read_liberty((ROOT / "lib" / f"updownflops_{corner}.lib").read_text())
        area = float(library.child("cell", "detclkdrv_2").attributes["area"])
        assert area == pytest.approx(width * height, abs=1e-4)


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


def test_the_built_tables_hold_between_points(fresh):
    path = fresh / "lib" / "updownflops_tt_1p20V_25C.lib"
    library = liberty.read_liberty(path.read_text())
    raw = read_results(built(BUILT / "char" / "detclkdrv_2" / "tt" / "results.json"))
    comparisons = between.compare(library, raw, DRIVER)
    assert len(comparisons) == 4 * 4 * (len(SLEW_INDEX) - 1) * (len(LOAD_INDEX) - 1)
    assert between.worst(comparisons).share() <= 1


# ---- Verilog -------------------------------------------------------------------

def test_specify_delays_are_the_typical_tables_at_the_stated_point(typical, fresh):
    text = (fresh / "verilog" / "detclkdrv_2.v").read_text()
    assert f"slew {verilog.SPECIFY_SLEW * 1e3:g} ps" in text
    for pin in DRIVER.outputs:
        timing = typical.child("pin", pin).child("timing")
        match = re.search(rf"\(CLK => {pin}\)\s*= \(([\d.]+), ([\d.]+)\);", text)
        assert match, pin
        for value, kind in zip(match.groups(), ("cell_rise", "cell_fall")):
            table = _table_at(timing.child(kind), verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
            assert float(value) == pytest.approx(table, abs=5e-5), f"{pin} {kind}"


def test_a_specify_point_off_the_grid_is_refused(typical):
    timing = typical.child("pin", "CLK_N").child("timing")
    with pytest.raises(CharacterisationError, match="no grid point"):
        verilog.specify_delay(timing, slew=0.1, load=verilog.SPECIFY_LOAD)


SINGLE_LATCH = cell_job("detffq_1")

# Each CLK edge, rising and falling in turn, captures the D set up before it.
BOTH_EDGES_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0, D = 0;
  wire Q;
  detffq_1 dut (.CLK(CLK), .D(D), .Q(Q));
  integer edge_count;
  initial begin
    for (edge_count = 0; edge_count < 6; edge_count = edge_count + 1) begin
      D = (edge_count == 1 || edge_count == 2 || edge_count == 4);
      #5 CLK = ~CLK;
      #1 $display("edge %0d %s D=%b Q=%b", edge_count, CLK ? "rise" : "fall", D, Q);
      #4;
    end
    $finish;
  end
endmodule
"""


def test_an_untimed_model_captures_on_both_edges(tmp_path):
    (tmp_path / "detffq_1.v").write_text(verilog.untimed_module(SINGLE_LATCH))
    (tmp_path / "bench.v").write_text(BOTH_EDGES_BENCH)
    compiled = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "detffq_1.v"],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    lines = re.findall(r"^edge (\d) (rise|fall) D=(\d) Q=(\d)$", run.stdout, re.M)
    assert [edge for _, edge, _, _ in lines] == ["rise", "fall"] * 3
    assert all(d == q for _, _, d, q in lines), run.stdout
    assert {d for _, _, d, _ in lines} == {"0", "1"}


def test_an_untimed_model_has_every_arc_and_check_at_zero():
    text = verilog.untimed_module(SINGLE_LATCH)
    for name in verilog.EDGE_SPECPARAMS:
        assert re.search(rf"specparam {name}\s+= 0\.0;", text), name
    for line in ("(posedge CLK => (Q +: D))", "(negedge CLK => (Q +: D))",
                 "$setuphold(posedge CLK, D", "$setuphold(negedge CLK, D",
                 "$width(posedge CLK", "$width(negedge CLK"):
        assert line in text
    assert "holds no detffq_1 yet" in text


def test_a_combinational_cell_is_never_written_untimed():
    with pytest.raises(CharacterisationError, match="only an edge-triggered cell"):
        verilog.untimed_module(DRIVER)


def test_a_cell_the_liberty_holds_is_refused_untimed(fresh, capsys):
    arguments = ["detclkdrv_2", "--config", str(CONFIG), "--build", str(fresh)]
    assert verilog.main(arguments + ["--untimed", "detclkdrv_2"]) == 1
    assert "write it from that Liberty" in capsys.readouterr().err


def test_an_edge_cell_is_refused_as_a_timed_cell_before_its_liberty_exists(fresh, capsys):
    assert verilog.main(["detffq_1", "--config", str(CONFIG), "--build", str(fresh)]) == 1
    assert not (fresh / "verilog" / "detffq_1.v").exists()
    assert capsys.readouterr().err


# ---- jobs from a cell's function -------------------------------------------------

NAND2 = combinational("nand2", ("A", "B"), {"Y": "!(A&B)"})


def test_a_two_input_job_holds_the_other_input_at_its_non_controlling_level():
    arcs = {arc.related: arc for arc in NAND2.delay_arcs()}
    assert sorted(arcs) == ["A", "B"]
    assert arcs["A"].side == (("B", 1),) and arcs["B"].side == (("A", 1),)
    assert {arc.sense for arc in arcs.values()} == {"negative_unate"}
    assert NAND2.states == ("!A&!B", "!A&B", "A&!B", "A&B")


def test_an_exclusive_or_has_two_side_states_and_no_single_sense():
    job = combinational("xor2", ("A", "B"), {"X": "A^B"})
    assert sorted((arc.related, arc.side) for arc in job.delay_arcs()) == \
        [("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))]
    assert {arc.sense for arc in job.delay_arcs()} == {"non_unate"}


@pytest.mark.parametrize("function", ["!(A&B", "A&", "A#B", "C"])
def test_a_garbled_function_is_refused(function):
    with pytest.raises(CharacterisationError, match="function"):
        combinational("broken", ("A", "B"), {"Y": function})


def test_each_input_of_a_nand2_is_swept_on_its_own(tmp_path):
    """A and B of the NAND2 against ngspice's meas on the test's own deck.

    A drives the device next to Y and B the one at VSS, so at this point
    their delays differ by more than twice the 3 % or 2 ps held here; a job
    that swept B in place of A would fail. The test's deck starts from an
    operating point, where the stack node holds more charge than after the
    job's settling window, so B's fall comes about 2 ps later in it.
    """
    netlist = CASES / "char_nand2.spice"
    slew, load = SLEW_INDEX[2], LOAD_INDEX[0]
    raw = run_session(tmp_path / "run", NAND2, TT, netlist, pdk_root(),
                      one_point(slew, load), say=lambda text: None)
    measures = raw["points"][0]["measures"]

    ramp = slew * 1e-9 / 0.6
    lines = ["* nand2, each input in turn", *model_lines(pdk_root(), TT), ".temp 25",
             f".include {netlist}", "xdut a b y vdd vss nand2", "vvdd vdd 0 1.2", "vvss vss 0 0",
             f"cy y 0 {load}p"]
    for pin, other in (("a", "b"), ("b", "a")):
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1n 0 {1e-9 + ramp} 1.2 4n 1.2 {4e-9 + ramp} 0)")
    # A and B each toggle in a deck of their own, the other input held high
    figures = {}
    for pin, other in (("a", "b"), ("b", "a")):
        deck = [line for line in lines if not line.startswith(f"v{other} ")]
        deck += [f"v{other} {other} 0 dc 1.2", ".control", "tran 0.1p 8n 0 0.5p",
                 f"meas tran fall trig v({pin}) val=0.6 rise=1 targ v(y) val=0.6 fall=1",
                 f"meas tran rise trig v({pin}) val=0.6 fall=1 targ v(y) val=0.6 rise=1",
                 'echo "fall $&fall"', 'echo "rise $&rise"', "quit", ".endc", ".end"]
        output = run_deck(tmp_path / pin, deck)
        figures[pin] = {edge: deck_figure(output, edge) for edge in ("rise", "fall")}

    for pin in ("a", "b"):
        for edge in ("rise", "fall"):
            assert measures[f"d_{pin}_y_{edge}"] == pytest.approx(figures[pin][edge], rel=0.03,
                                                                  abs=2e-12), f"{pin} {edge}"
    assert any(abs(figures["a"][edge] - figures["b"][edge])
               > 2 * max(0.03 * figures["a"][edge], 2e-12) for edge in ("rise", "fall")), figures
