# ----------------------------------------------------------------------------
# test_sequential.py
# Capture criterion, constraint searches and DET cell views
# ----------------------------------------------------------------------------

import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from updownflops.char import constraints, liberty
from updownflops.char.cells import cell_job
from updownflops.char.criterion import Verdict, judge
from updownflops.char.deck import pdk_root
from updownflops.char.job import (CONSTRAINT_INDEX, LOAD_INDEX, SETTLE_MORE, SLEW_INDEX, Corner,
                                  Point, ramp, unsettled)
from updownflops.char.measure import crossing, read_waveforms
from updownflops.char.results import read_constraints
from updownflops.errors import CharacterisationError


BUILT     = ROOT / "build"
LATCH     = cell_job("detffq_1")
TT        = Corner("tt", "tt", 1.2, 25.0)
EXTRACTED = BUILT / "extracted" / "detffq_1.spice"


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing; run make first"
    return path


# ---- criterion on written waveforms ------------------------------------------
# Each case has CLK at 50 % at 1 ns, the next edge at 3 ns and a relaxed clock
# to Q of 100 ps, at VDD 1.2 V.

def _judge(name, before, expected):
    wave = read_waveforms(CASES / f"criterion_{name}.txt")
    return judge(wave["time"], wave["v(q)"], 1.2, 1e-9, 3e-9, before, expected, 100e-12)


@pytest.mark.parametrize("name, before, expected", [
    ("clean", 0, 1), ("fall_clean", 1, 0), ("late_9", 0, 1), ("held_clean", 1, 1),
    ("held_81", 1, 1)])
def test_a_clean_capture_passes(name, before, expected):
    verdict = _judge(name, before, expected)
    assert verdict.passed, verdict.reason


@pytest.mark.parametrize("name, before, expected, message", [
    # the first and the last crossing are those of the clean case
    ("dip", 0, 1, "falls back to 67%"),
    ("held_glitch", 1, 1, "must hold 1 and reaches 30%"),
    ("held_79", 1, 1, "must hold 1 and reaches 79%"),
    ("late_11", 0, 1, "more than 10% above"),
    ("recross", 0, 1, "more than 10% above"),
    ("short", 0, 1, "ends at 75%"),
    # the right waveform judged for the other value
    ("clean", 1, 0, "ends at 100%"),
])
def test_a_disturbed_capture_fails(name, before, expected, message):
    verdict = _judge(name, before, expected)
    assert not verdict.passed
    assert message in verdict.reason


def test_the_delay_is_taken_at_the_last_crossing():
    assert _judge("clean", 0, 1).delay == pytest.approx(100e-12)
    assert _judge("late_9", 0, 1).delay == pytest.approx(109e-12)


def test_a_change_of_q_needs_a_relaxed_clock_to_q_and_levels_of_0_or_1():
    wave = read_waveforms(CASES / "criterion_clean.txt")
    with pytest.raises(CharacterisationError, match="relaxed"):
        judge(wave["time"], wave["v(q)"], 1.2, 1e-9, 3e-9, 0, 1)
    with pytest.raises(CharacterisationError, match="not 0 or 1"):
        judge(wave["time"], wave["v(q)"], 1.2, 1e-9, 3e-9, 0, 2, 100e-12)
    with pytest.raises(CharacterisationError, match="outside the waveform"):
        judge(wave["time"], wave["v(q)"], 1.2, 1e-9, 4e-9, 0, 1, 100e-12)


# ---- searches on a known limit -------------------------------------------------

KEY = constraints.Key("setup", "fall", "rise", 0, 0)


def _search(low, high, limit):
    search = constraints.Search(KEY, low, high, constraints.bisection_steps(low, high))
    count = 0
    while (offset := search.next_offset()) is not None:
        search.record(offset, offset >= limit)
        count += 1
    return search, count


@pytest.mark.parametrize("low, high", [(90e-12, 122e-12), (130e-12, 162e-12),
                                       (40e-12, 72e-12), (-1e-9, 1.5e-9)])
def test_a_search_ends_on_the_passing_side_within_the_resolution(low, high):
    limit = 123.45e-12
    search, _ = _search(low, high, limit)
    assert limit <= search.limit() <= limit + constraints.RESOLUTION


def test_a_warm_search_inside_its_bracket_takes_a_fixed_count():
    counts = {_search(100e-12, 132e-12, limit)[1] for limit in (101e-12, 117e-12, 131e-12)}
    assert counts == {1 + 1 + constraints.bisection_steps(100e-12, 132e-12) - 1}


def test_a_search_that_never_brackets_its_limit_fails():
    with pytest.raises(CharacterisationError, match="no limit"):
        _search(0.0, 32e-12, 1.0)


def test_a_criterion_that_is_not_monotonic_fails():
    search = constraints.Search(KEY, 0.0, 100e-12, 7)
    search.record(50e-12, True)
    with pytest.raises(CharacterisationError, match="not monotonic"):
        search.record(60e-12, False)


@pytest.mark.parametrize("limit, expected", [(100e-12, 95e-12), (20e-12, 18e-12),
                                             (-100e-12, -105e-12), (0.0, -2e-12),
                                             (40e-12, 38e-12), (41e-12, 38.95e-12)])
def test_a_change_just_inside_takes_5_percent_or_2_ps(limit, expected):
    assert constraints.inside(limit) == pytest.approx(expected)


def test_the_guess_follows_its_neighbours():
    done = {replace(KEY, i=0, j=0): 10e-12, replace(KEY, i=1, j=0): 30e-12,
            replace(KEY, i=0, j=1): 15e-12}
    assert constraints.guess(replace(KEY, i=1, j=1), done) == pytest.approx(35e-12)
    # along D's slew in proportion to the slew, along CLK's by index
    step = (CONSTRAINT_INDEX[2] - CONSTRAINT_INDEX[1]) / (CONSTRAINT_INDEX[1] - CONSTRAINT_INDEX[0])
    assert constraints.guess(replace(KEY, i=2, j=0), done) == pytest.approx(30e-12 + 20e-12 * step)
    assert constraints.guess(replace(KEY, i=0, j=2), done) == pytest.approx(20e-12)
    assert constraints.guess(replace(KEY, i=0, j=0), {}) is None


# ---- confirmation of the pulse widths -------------------------------------------
# Four pulse captures of the rising edge at the slowest CLK slew, where a
# pulse narrower than 4.18 ns turns back; a model passes each capture above
# its limit, except inside bands of widths.

SLOWEST = len(CONSTRAINT_INDEX) - 1
PULSES = [constraints.Key("pulse", "rise", data, 0, SLOWEST, case)
          for case in ("lead", "trail") for data in ("rise", "fall")]
TRAIL = PULSES[2]
HOLD = 1047e-12


def _confirm(limits, bands=(), banded=TRAIL):
    done = dict(zip(PULSES, limits))
    holds = {key: HOLD for key in PULSES if key.case == "trail"}
    truth = dict(done)
    asked = []

    def batch(name, plans):
        asked.append(name)
        return [Verdict(entry.offset >= truth[entry.key]
                        and not (entry.key == banded
                                 and any(low <= entry.offset <= high for low, high in bands)),
                        "") for entry in plans]

    probed = constraints.confirm_pulses(done, holds, batch, 1.2)
    return done, probed, asked


def test_the_grid_steps_by_the_bar_up_to_the_first_width_past_the_top():
    widths = constraints.confirming(1000e-12, 1200e-12)
    assert widths[0] == pytest.approx(1050e-12)
    assert all(later == pytest.approx(earlier * 1.05) for earlier, later in zip(widths, widths[1:]))
    assert widths[-2] < 1200e-12 <= widths[-1]
    assert constraints.confirming(30e-12, 33e-12) == [pytest.approx(32e-12), pytest.approx(34e-12)]
    assert constraints.confirming(1200e-12, 1200e-12) == []
    assert constraints.confirming(1199e-12, 1200e-12) == [pytest.approx(1199e-12 * 1.05)]


def test_the_top_is_the_ramp_or_past_the_d_move_of_a_trailing_capture():
    full = ramp(CONSTRAINT_INDEX[SLOWEST])
    assert constraints.widest(TRAIL, HOLD) == pytest.approx(full)
    late = 3e-9
    assert constraints.widest(TRAIL, late) == pytest.approx(late + ramp(CONSTRAINT_INDEX[0]) / 2
                                                            + full / 2)
    with pytest.raises(CharacterisationError, match="no hold"):
        constraints.widest(TRAIL, None)
    with pytest.raises(CharacterisationError, match="only a trailing"):
        constraints.widest(PULSES[0], HOLD)


@pytest.mark.parametrize("order", [1, -1])
def test_limits_that_hold_above_the_largest_stay_and_only_trailing_captures_are_probed(order):
    limits = [900e-12, 1000e-12, 1100e-12, 1260e-12][::order]
    done, probed, asked = _confirm(limits)
    assert list(done.values()) == limits
    assert asked == ["confirm"]
    assert set(probed) == {key for key in PULSES if key.case == "trail"}
    assert all(min(widths) == pytest.approx(1260e-12 * 1.05) for widths in probed.values())
    assert all(widths[-1] >= ramp(CONSTRAINT_INDEX[SLOWEST]) for widths in probed.values())


@pytest.mark.parametrize("order", [1, -1])
def test_a_band_above_the_largest_moves_its_capture_past_the_band(order):
    limits = [900e-12, 1000e-12, 1006e-12, 1260e-12][::order]
    banded = PULSES[2] if order == 1 else PULSES[3]
    done, _, asked = _confirm(limits, [(1266e-12, 1392e-12)], banded)
    assert 1392e-12 < done[banded] <= 1392e-12 + constraints.RESOLUTION
    assert asked[0] == "confirm" and all(name.startswith("again") for name in asked[1:])
    assert [done[key] for key in PULSES if key != banded] == \
        [limit for key, limit in zip(PULSES, limits) if key != banded]


def test_of_two_bands_the_search_starts_above_the_wider_width():
    done, _, _ = _confirm([900e-12, 1000e-12, 1006e-12, 1260e-12],
                          [(1600e-12, 1700e-12), (1300e-12, 1400e-12)])
    assert 1700e-12 < done[TRAIL] <= 1700e-12 + constraints.RESOLUTION


def test_a_band_up_to_the_widest_grid_width_is_searched_past_it():
    done, _, _ = _confirm([900e-12, 1000e-12, 1006e-12, 1260e-12], [(1266e-12, 5e-9)])
    assert 5e-9 < done[TRAIL] <= 5e-9 + constraints.RESOLUTION


def test_a_band_below_the_largest_is_not_probed():
    done, probed, _ = _confirm([900e-12, 1000e-12, 1006e-12, 1260e-12], [(1100e-12, 1200e-12)])
    assert done[TRAIL] == 1006e-12
    assert min(probed[TRAIL]) > 1260e-12


# ---- probe waveforms -----------------------------------------------------------

def _half(wave, start=0.0):
    time = [moment for moment, _ in wave]
    values = [value for _, value in wave]
    rising = values[-1] > values[0] if values[-1] != values[0] else values[1] < values[-2]
    return crossing(time, values, 0.6, "rise" if rising else "fall", start, time[-1])


@pytest.mark.parametrize("family, offset", [("setup", 150e-12), ("setup", -80e-12),
                                            ("hold", 300e-12), ("hold", -40e-12)])
@pytest.mark.parametrize("clock", ["rise", "fall"])
def test_d_moves_by_the_offset_from_the_clk_edge(family, offset, clock):
    key = constraints.Key(family, clock, "rise", 1, 2)
    entry = constraints.plan(constraints.Probe(key, offset), 1.2)
    times = [moment for moment, _ in entry.clock]
    edge = crossing(times, [value for _, value in entry.clock], 0.6, clock, 0, times[-1])
    assert edge == pytest.approx(entry.spans[0].at)
    data = [moment for moment, _ in entry.data]
    d_values = [value for _, value in entry.data]
    change = crossing(data, d_values, 0.6, "rise", 0, data[-1])
    assert change - edge == pytest.approx(-offset if family == "setup" else offset)
    # a rising D: setup captures its new value, hold its old one
    assert entry.spans[0].after == (1 if family == "setup" else 0)
    assert entry.spans[0].before == 1 - entry.spans[0].after


@pytest.mark.parametrize("width", [50e-12, 2e-9])
def test_a_pulse_has_its_width_between_50_percent_points(width):
    key = constraints.Key("pulse", "rise", "rise", 0, 2, "lead")
    entry = constraints.plan(constraints.Probe(key, width), 1.2)
    times = [moment for moment, _ in entry.clock]
    values = [value for _, value in entry.clock]
    up = crossing(times, values, 0.6, "rise", 0, times[-1])
    down = crossing(times, values, 0.6, "fall", up, times[-1])
    assert down - up == pytest.approx(width)
    assert max(values) == pytest.approx(1.2 if width >= ramp(CONSTRAINT_INDEX[2])
                                        else 0.6 + 0.6 * width / ramp(CONSTRAINT_INDEX[2]))


# ---- session faults ------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("probe 0 begin\n", "probe 0 never ended"),
    ("probe 0 begin\nError: no such vector\nprobe 0 end\n", "probe 0"),
    ("probe zero begin\n", "unparsed"),
    ("probe 1 begin\nprobe 0 end\n", "ends inside"),
])
def test_a_probe_log_with_a_fault_fails(text, message):
    with pytest.raises(CharacterisationError, match=message):
        constraints.check_log(text, 1, "detffq_1 tt: run.log")


def test_a_garbled_probe_output_fails_naming_cell_corner_and_point(tmp_path, monkeypatch):
    from updownflops.char import driver
    real = driver.run_ngspice

    def garbling(folder, deck, log):
        real(folder, deck, log)
        (Path(folder) / "probe_0000.txt").write_text(" time v(clk) v(d) v(q)\n 0 0 0\n 1 0 0 0\n")

    monkeypatch.setattr(driver, "run_ngspice", garbling)
    key = constraints.Key("setup", "fall", "fall", 0, 0)
    entry = constraints.plan(constraints.Probe(key, 200e-12), TT.vdd)
    with pytest.raises(CharacterisationError,
                       match=r"detffq_1 tt: setup fall D fall .* at 200\.0 ps: .*fields"):
        constraints.run_batch(tmp_path, "one", LATCH, TT, built(EXTRACTED), pdk_root(),
                              [entry], {("fall", 0, 0): 400e-12})


def test_a_probe_stopped_at_every_time_step_fails(tmp_path, monkeypatch):
    from updownflops.char import driver
    real = driver.run_ngspice
    runs = []

    def stuck(folder, deck, log):
        real(folder, deck, log)
        runs.append(deck)
        path = Path(folder) / log
        text = path.read_text().replace("probe 0 end", "doAnalyses: TRAN:  Timestep too small\n"
                                                       "probe 0 end")
        path.write_text(text)

    monkeypatch.setattr(driver, "run_ngspice", stuck)
    key = constraints.Key("setup", "fall", "fall", 0, 0)
    entry = constraints.plan(constraints.Probe(key, 200e-12), TT.vdd)
    with pytest.raises(CharacterisationError, match="time step too small at 3 time steps"):
        constraints.run_batch(tmp_path, "one", LATCH, TT, built(EXTRACTED), pdk_root(),
                              [entry], {("fall", 0, 0): 400e-12})
    assert len(runs) == constraints.RETRIES + 1


# ---- settling of the sweep -----------------------------------------------------
# At ss the cell's supply has not settled 1 ns after a fast CLK edge at a light
# load, the window that section 1 of the Characterisation document gives.

SS = Corner("ss", "ss", 1.08, 125.0)
FAST_LIGHT = [Point(0, SLEW_INDEX[0], LOAD_INDEX[0], True, (0, 0))]


def _fast_light_session(tmp_path):
    from updownflops.char import driver
    return driver.run_session(tmp_path / "run", LATCH, SS, built(EXTRACTED), pdk_root(),
                              FAST_LIGHT, say=lambda text: None)


def test_a_window_that_has_not_settled_runs_again_with_longer_settling(tmp_path, monkeypatch):
    from updownflops.char import sequential
    monkeypatch.setattr(sequential, "CLOCK_SETTLE", 0.0)
    (entry,) = _fast_light_session(tmp_path)["points"]
    assert (tmp_path / "run" / "settle_1.sp").is_file()
    assert entry["extra"] == SETTLE_MORE and not unsettled(entry["measures"])
    assert not list((tmp_path / "run").glob("wave_*"))


def test_a_window_unsettled_after_the_last_run_fails(tmp_path, monkeypatch):
    from updownflops.char import driver, sequential
    monkeypatch.setattr(sequential, "CLOCK_SETTLE", 0.0)
    monkeypatch.setattr(driver, "SETTLE_RUNS", 1)
    with pytest.raises(CharacterisationError, match="has not settled by the end of window .*c1"):
        _fast_light_session(tmp_path)
    assert not (tmp_path / "run" / "results.json").exists()


# ---- raw results and the writer ------------------------------------------------

def _constraint_copy(tmp_path, edge="fall"):
    source = built(BUILT / "char" / "detffq_1" / "tt" / f"constraints_{edge}.json")
    path = tmp_path / source.name
    shutil.copy(source, path)
    return path


@pytest.mark.parametrize("garble, message", [
    (lambda raw: raw["limits"].pop(), "searches missing"),
    (lambda raw: raw["limits"][0].update(limit="fast"), "is 'fast'"),
    (lambda raw: raw.update(netlist="0" * 64), "another netlist"),
    (lambda raw: raw.update(edge="rise"), "not tt and fall"),
    (lambda raw: raw.pop("format"), "not constraint results"),
    (lambda raw: [entry.pop("confirmed_to") for entry in raw["limits"]], "no 'confirmed_to'"),
    (lambda raw: [entry.update(confirmed_to="far") for entry in raw["limits"]
                  if entry["family"] == "pulse"], "confirmed_to is 'far'"),
    (lambda raw: [entry.update(confirmed_to=entry["limit"]) for entry in raw["limits"]
                  if entry["family"] == "pulse" and entry["j"] == 3], "are not confirmed up to"),
    (lambda raw: [entry.update(confirmed_to=None) for entry in raw["limits"]
                  if entry["family"] == "pulse" and entry["j"] == 2], "are not confirmed up to"),
])
def test_garbled_constraint_results_are_refused(tmp_path, garble, message):
    path = _constraint_copy(tmp_path)
    raw = json.loads(path.read_text())
    garble(raw)
    path.write_text(json.dumps(raw))
    with pytest.raises(CharacterisationError, match=message):
        read_constraints(path, built(EXTRACTED), TT, "fall")


@pytest.mark.parametrize("short, refused", [(0.0, False), (1e-15, True)])
def test_a_trailing_capture_confirmed_short_of_its_top_is_refused(tmp_path, short, refused):
    path = _constraint_copy(tmp_path)
    raw = json.loads(path.read_text())
    (entry,) = [entry for entry in raw["limits"] if entry["family"] == "pulse"
                and entry["case"] == "trail" and entry["data"] == "rise" and entry["j"] == 3]
    (hold,) = [other["limit"] for other in raw["limits"] if other["family"] == "hold"
               and other["data"] == "rise" and other["i"] == 0 and other["j"] == 3]
    key = constraints.Key("pulse", "fall", "rise", 0, 3, "trail")
    entry["confirmed_to"] = constraints.widest(key, hold) - short
    path.write_text(json.dumps(raw))
    if refused:
        with pytest.raises(CharacterisationError, match="not confirmed up to"):
            read_constraints(path, built(EXTRACTED), TT, "fall")
    else:
        read_constraints(path, built(EXTRACTED), TT, "fall")


def test_missing_constraint_results_are_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="no constraint results"):
        read_constraints(tmp_path / "constraints_fall.json", built(EXTRACTED), TT, "fall")


def _limits(tmp_path):
    return [entry for edge in ("rise", "fall")
            for entry in read_constraints(_constraint_copy(tmp_path / edge, edge)
                                          if (tmp_path / edge).mkdir() is None else None,
                                          built(EXTRACTED), TT, edge)]


def test_a_change_inside_a_limit_that_passes_stops_the_writer(tmp_path):
    limits = _limits(tmp_path)
    raw = json.loads(built(BUILT / "char" / "detffq_1" / "tt" / "results.json").read_text())
    limits[5]["inside_passed"] = True
    with pytest.raises(CharacterisationError, match="just inside"):
        liberty.cell_lines(LATCH, raw, 70.0, limits)


@pytest.mark.parametrize("order", [1, -1])
def test_the_pulse_width_is_the_largest_of_its_cases_in_both_orders(tmp_path, order):
    limits = _limits(tmp_path)
    cases = [entry for entry in limits if entry["family"] == "pulse"
             and entry["clock"] == "rise" and entry["j"] == 0]
    for number, entry in enumerate(cases[::order]):
        entry["limit"] = (100 + 50 * number) * 1e-12
    row = liberty.pulse_row(limits, "rise")
    assert row[0] == pytest.approx(0.25)
    cases[0]["limit"] = 0.3e-9
    assert liberty.pulse_row(limits, "rise")[0] == pytest.approx(0.3)


def test_setup_and_hold_tables_are_filed_by_edge_and_d_sense(tmp_path):
    limits = _limits(tmp_path)
    for entry in limits:
        code = {"setup": 1, "hold": 2, "pulse": 3}[entry["family"]] * 1000 \
            + (entry["clock"] == "fall") * 100 + (entry["data"] == "fall") * 10
        entry["limit"] = (code + entry["i"] * 4 + entry["j"]) * 1e-12
    table = liberty.constraint_table(limits, "hold", "fall", "rise")
    assert table[2][3] == pytest.approx((2100 + 11) * 1e-3)
    assert liberty.constraint_table(limits, "setup", "rise", "fall")[0][1] == \
        pytest.approx(1011 * 1e-3)


def test_a_probe_stopped_by_a_time_step_too_small_is_returned_to_run_again():
    text = ("probe 0 begin\nprobe 0 end\nprobe 1 begin\n"
            " Reference value :  1.4e-09doAnalyses: TRAN:  Timestep too small; time = 3e-09\n"
            "\ntran simulation(s) aborted\nprobe 1 end\n")
    assert constraints.check_log(text, 2, "run.log") == [1]
    with pytest.raises(CharacterisationError, match="aborted"):
        constraints.check_log(text.replace("Timestep too small", "Timestep fine"), 2,
                              "run.log")


# ---- limits against a tenth of the time step ------------------------------------

@pytest.mark.parametrize("family", ["setup", "hold"])
def test_falling_edge_limits_against_a_tenth_of_the_time_step(tmp_path, monkeypatch, family):
    """Setup and hold of the falling edge, D rising, at the fastest slews, found
    again with a time step ten times finer.

    The limits of the rising edge lie further from them than the 3 ps held
    here, and so does twice the limit, so neither a swapped edge nor a
    factor of 2 would pass.
    """
    path = built(BUILT / "char" / "detffq_1" / "tt" / "constraints_fall.json")
    limits = read_constraints(path, built(EXTRACTED), TT, "fall")
    raw = json.loads(path.read_text())
    coarse = {(entry["family"], entry["clock"], entry["data"], entry["i"], entry["j"],
               entry["case"]): entry["limit"] for entry in limits}
    rising = {(entry["family"], entry["clock"], entry["data"], entry["i"], entry["j"],
               entry["case"]): entry["limit"]
              for entry in read_constraints(
                  built(BUILT / "char" / "detffq_1" / "tt" / "constraints_rise.json"),
                  built(EXTRACTED), TT, "rise")}
    key = constraints.Key(family, "fall", "rise", 0, 0)
    limit = coarse[(family, "fall", "rise", 0, 0, "")]
    other = rising[(family, "rise", "rise", 0, 0, "")]
    assert abs(other - limit) > 3e-12 and abs(limit) > 3e-12, (limit, other)

    monkeypatch.setattr(constraints, "PROBE_STEP", constraints.PROBE_STEP / 10)
    captured = 1 if family == "setup" else 0
    reference = ("fall", captured, 0)
    relaxed_plan = constraints.plan(constraints.Probe(
        constraints.Key("setup", "fall", "rise" if captured else "fall", 0, 0),
        constraints.RELAXED), TT.vdd)
    (verdict,) = constraints.run_batch(tmp_path, "relaxed", LATCH, TT, built(EXTRACTED),
                                       pdk_root(), [relaxed_plan], None)
    fine_relaxed = verdict.delay
    coarse_relaxed = {tuple(entry[:3]): entry[3] for entry in raw["relaxed"]}[reference]
    assert fine_relaxed == pytest.approx(coarse_relaxed, abs=1e-12)

    search = constraints.Search(key, limit - 8e-12, limit + 8e-12,
                                constraints.bisection_steps(limit - 8e-12, limit + 8e-12))
    number = 0
    while (offset := search.next_offset()) is not None:
        entry = constraints.plan(constraints.Probe(key, offset), TT.vdd)
        (verdict,) = constraints.run_batch(tmp_path, f"fine{number}", LATCH, TT,
                                           built(EXTRACTED), pdk_root(), [entry],
                                           {reference: fine_relaxed})
        search.record(offset, verdict.passed)
        number += 1
    assert search.limit() == pytest.approx(limit, abs=3e-12)
