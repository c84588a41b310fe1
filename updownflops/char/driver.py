# ----------------------------------------------------------------------------
# driver.py
# Runs the characterisation sessions, one job a core
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from ..errors import CharacterisationError, GeneratorError
from .cells import cell_job
from .deck import pdk_root, waveform_name, write_run_folder
from .constraints import search_edge
from .job import (EDGE_RUNS, SETTLE_MORE, SETTLE_RUNS, command_line, constraints_path,
                  corners, netlist_path, resolving_step, run_folder, unsettled)
from .results import collect, write_results
from .sequential import leakage_deck


def run_session(folder, job, corner, netlist, root, sweep=None, say=print):
    """One ngspice session of one cell at one corner; returns the raw results."""
    folder = Path(folder)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    for stale in (*folder.glob("wave_*.txt"), *folder.glob("edge_*"),
                  *folder.glob("settle_*")):
        stale.unlink()
    deck, sweep = write_run_folder(folder, job, corner, netlist, root, sweep)
    leak = None
    if job.sequential():
        leak = folder / "leak.sp"
        leak.write_text(leakage_deck(job, corner, netlist, root))

    say(f"char: {job.name} {corner.name} start, {len(sweep)} points")
    start = time.monotonic()
    try:
        if leak is not None:
            run_ngspice(folder, leak.name, "leak.log")
        run_ngspice(folder, deck.name, "run.log")
        raw = collect(folder, job, corner, sweep, netlist,
                      leak_name=None if leak is None else "leak.log")
        _delete_waveforms(folder, sweep)
        points = _resolve_settling(folder, job, corner, netlist, root, sweep, raw, leak, say)
        _resolve_edges(folder, job, corner, netlist, root, points, raw, leak, say)
        for entry in raw["points"]:
            if late := unsettled(entry["measures"]):
                raise CharacterisationError(f"{job.name} {corner.name}: point {entry['index']} "
                                            f"run again at a finer step has not settled by "
                                            f"the end of window {', '.join(late)}")
        seconds = time.monotonic() - start
    except CharacterisationError:
        seconds = time.monotonic() - start
        say(f"char: {job.name} {corner.name} failed, {len(sweep)} points, {seconds:.1f} s")
        raise
    raw["seconds"] = round(seconds, 2)
    write_results(results, raw)
    say(f"char: {job.name} {corner.name} done, {len(sweep)} points, {seconds:.1f} s")
    return raw


def _delete_waveforms(folder, sweep):
    # waveforms are measured; only the figures are kept
    for point in sweep:
        (Path(folder) / waveform_name(point)).unlink()


def _run_again(folder, job, corner, netlist, root, again, name, leak, entries, points):
    """Runs the points of again in one more session, named name; their
    entries and points take the new run's figures, time step and settling."""
    deck, _ = write_run_folder(folder, job, corner, netlist, root, again, name=f"{name}.sp")
    run_ngspice(folder, deck.name, f"{name}.log")
    rerun = collect(folder, job, corner, again, netlist, f"{name}.log",
                    leak_name=None if leak is None else "leak.log")
    _delete_waveforms(folder, again)
    for entry, point in zip(rerun["points"], again):
        entries[point.index].clear()
        entries[point.index].update(entry)
        points[point.index] = point


def _resolve_settling(folder, job, corner, netlist, root, sweep, raw, leak, say):
    """Run again, with longer settling, every point with a window whose supply
    has not settled by its end, until each has; the raw results take the new
    figures."""
    entries = {entry["index"]: entry for entry in raw["points"]}
    points = {point.index: point for point in sweep}
    for run in range(1, SETTLE_RUNS + 1):
        again = [replace(point, extra=run * SETTLE_MORE) for index, point in points.items()
                 if unsettled(entries[index]["measures"])]
        if not again:
            return points
        if run == SETTLE_RUNS:
            point = again[0]
            late = unsettled(entries[point.index]["measures"])
            raise CharacterisationError(f"{job.name} {corner.name}: point {point.index} (slew "
                                        f"{point.slew * 1e3:g} ps, load {point.load * 1e3:g} "
                                        f"fF): the supply has not settled by the end of window "
                                        f"{', '.join(late)} after {SETTLE_RUNS - 1} longer runs")
        say(f"char: {job.name} {corner.name} {len(again)} of {len(sweep)} points run again "
            f"with {run * SETTLE_MORE * 1e9:g} ns more settling in every window")
        _run_again(folder, job, corner, netlist, root, again, f"settle_{run}", leak, entries,
                   points)


def _resolve_edges(folder, job, corner, netlist, root, points, raw, leak, say):
    """Run again, at a finer step, every point whose output edge spans too few
    time steps, until each is resolved; the raw results take the new figures."""
    entries = {entry["index"]: entry for entry in raw["points"]}
    for run in range(1, EDGE_RUNS + 1):
        again = []
        for index, point in points.items():
            entry = entries[index]
            transitions = [value for name, value in entry["measures"].items()
                           if name.startswith("s_")]
            step = resolving_step(transitions, entry["step"])
            if step is not None:
                again.append(replace(point, step=step))
        if not again:
            return
        if run == EDGE_RUNS:
            point = again[0]
            raise CharacterisationError(f"{job.name} {corner.name}: point {point.index} (slew "
                                        f"{point.slew * 1e3:g} ps, load {point.load * 1e3:g} "
                                        f"fF) has an output edge shorter than its step allows "
                                        f"after {EDGE_RUNS - 1} finer runs")
        say(f"char: {job.name} {corner.name} {len(again)} of {len(points)} points run again "
            f"at a step that resolves their output edge")
        _run_again(folder, job, corner, netlist, root, again, f"edge_{run}", leak, entries,
                   points)


def run_searches(build, job, corner, netlist, root, edge, say=print):
    """The setup, hold and pulse-width searches led by one CLK edge, with
    their raw results written only when every search ended."""
    out = constraints_path(build, job.name, corner, edge)
    out.unlink(missing_ok=True)
    say(f"char: {job.name} {corner.name} {edge}-edge constraints start")
    raw = search_edge(out.parent / edge, job, corner, netlist, root, edge, say)
    write_results(out, raw)
    return raw


def run_ngspice(folder, deck_name, log_name):
    """One batch run of ngspice in folder, which holds its .spiceinit."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacterisationError("ngspice is not on the PATH")
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / log_name, "w") as log:
        process = subprocess.run([ngspice, "-b", deck_name], cwd=folder, env=environment,
                                 stdout=log, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise CharacterisationError(f"{folder / log_name}: ngspice exited with "
                                    f"{process.returncode}")


def main(arguments=None):
    parser = command_line("ngspice characterisation of library cells")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)

    try:
        root = pdk_root()
        work = []
        for cell in options.cells:
            job = cell_job(cell)
            parts = ("sweep", "rise", "fall") if job.sequential() else ("sweep",)
            work += [(job, corner, part) for corner in corners(options.config)
                     for part in parts]

        # the longest sessions start first
        work.sort(key=lambda item: (not item[0].sequential(), item[2] == "sweep"))
    except GeneratorError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    # one whole line at a time from parallel jobs
    lock = threading.Lock()

    def say(text):
        with lock:
            print(text, flush=True)

    def one(item):
        job, corner, part = item
        folder = run_folder(options.build, job.name, corner)
        netlist = netlist_path(options.build, job.name)
        try:
            if part == "sweep":
                run_session(folder, job, corner, netlist, root, say=say)
            else:
                run_searches(options.build, job, corner, netlist, root, part, say)
            return None
        except CharacterisationError as error:
            return f"{job.name} {corner.name} {part}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, len(work)))) as pool:
        failures = [failure for failure in pool.map(one, work) if failure]
    for failure in failures:
        print(f"char: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
