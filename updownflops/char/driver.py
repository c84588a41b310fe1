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
from pathlib import Path

from ..errors import CharacterisationError, GeneratorError
from .cells import cell_job
from .deck import pdk_root, waveform_name, write_run_folder
from .job import command_line, corners, netlist_path, run_folder
from .results import collect, write_results


def run_session(folder, job, corner, netlist, root, sweep=None, say=print):
    """One ngspice session of one cell at one corner; returns the raw results."""
    folder = Path(folder)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    for stale in folder.glob("wave_*.txt"):
        stale.unlink()
    deck, sweep = write_run_folder(folder, job, corner, netlist, root, sweep)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacterisationError("ngspice is not on the PATH")

    say(f"char: {job.name} {corner.name} start, {len(sweep)} points")
    start = time.monotonic()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / "run.log", "w") as log:
        process = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                 stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    try:
        if process.returncode != 0:
            raise CharacterisationError(f"{folder / 'run.log'}: ngspice exited with "
                                        f"{process.returncode}")
        raw = collect(folder, job, corner, sweep, netlist)
    except CharacterisationError:
        say(f"char: {job.name} {corner.name} failed, {len(sweep)} points, {seconds:.1f} s")
        raise
    raw["seconds"] = round(seconds, 2)
    write_results(results, raw)

    # waveforms are measured; only the figures are kept
    for point in sweep:
        (folder / waveform_name(point)).unlink()
    say(f"char: {job.name} {corner.name} done, {len(sweep)} points, {seconds:.1f} s")
    return raw


def main(arguments=None):
    parser = command_line("ngspice characterisation of library cells")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)

    try:
        root = pdk_root()
        work = [(cell_job(cell), corner) for cell in options.cells
                for corner in corners(options.config)]
    except GeneratorError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    # one whole line at a time from parallel jobs
    lock = threading.Lock()

    def say(text):
        with lock:
            print(text, flush=True)

    def one(item):
        job, corner = item
        try:
            run_session(run_folder(options.build, job.name, corner), job, corner,
                        netlist_path(options.build, job.name), root, say=say)
            return None
        except CharacterisationError as error:
            return f"{job.name} {corner.name}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, len(work)))) as pool:
        failures = [failure for failure in pool.map(one, work) if failure]
    for failure in failures:
        print(f"char: FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
