# ----------------------------------------------------------------------------
# bench.py
# Runs a bench deck at one corner in ngspice
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from .char.deck import model_lines, pdk_root, spice_init
from .char.job import every_corner
from .char.results import FAILURES, finite_number
from .errors import CharacterisationError, GeneratorError

ROOT = Path(__file__).resolve().parent.parent

# what a deck prints as a figure
FIGURE = re.compile(r"^(\w+) =(?: (.*))?$")


class BenchError(GeneratorError):
    pass


def bench_corners(config):
    """Every [[corner]] of a sign-off configuration, with or without Liberty."""
    try:
        found = {corner.name: corner for corner, _ in every_corner(config)}
    except CharacterisationError as error:
        raise BenchError(str(error)) from None
    if not found:
        raise BenchError(f"{config}: no corner")
    return found


def spice_from_cdl(text):
    """The kit's devices are subcircuits, so each MOS line becomes an instance."""
    return "\n".join("X" + line if re.match(r"M\w*\s", line, re.I) else line
                     for line in text.splitlines()) + "\n"


def stage(deck, folder, corner, params=None, schematic=None, after_tran=()):
    """Write a deck into its run folder with the kit's models of one corner.

    As in the sign-off, the corner's models and temperature go in after the
    title line, and each parameter is set again after the deck's own. The
    deck's include of its cell's schematic, cells/CELL.cdl, reads a SPICE copy
    of that file, or of schematic when one is given. Lines of after_tran
    follow the tran line.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    if schematic is not None and not Path(schematic).is_file():
        raise BenchError(f"{schematic}: no such schematic")
    title, *body = deck.read_text().splitlines()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    includes, trans, lines = 0, 0, []
    for line in body:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if match and match.group(1).startswith("cells/"):
            includes += 1
            source = Path(schematic) if schematic is not None else ROOT / match.group(1)
            if not source.is_file():
                raise BenchError(f"{deck}: {source} is missing")
            (folder / "cell.spice").write_text(spice_from_cdl(source.read_text()))
            line = ".include cell.spice"
        lines.append(line)
        if re.match(r"tran\s", line):
            trans += 1
            lines += list(after_tran)
    if includes != 1:
        raise BenchError(f"{deck}: {includes} includes of a schematic under cells/, not one")
    if after_tran and trans != 1:
        raise BenchError(f"{deck}: {trans} tran lines, not one")

    if ".end" not in lines:
        raise BenchError(f"{deck}: no .end line")
    ending = lines.index(".end")
    header = [title, *model_lines(pdk_root(), corner), f".temp {corner.temp:g}"]
    settings = {"vdd": corner.vdd, **(params or {})}
    overrides = [f".param {name}={value}" for name, value in settings.items()]
    text = "\n".join(header + lines[:ending] + overrides + lines[ending:]) + "\n"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice_init(pdk_root()))
    return folder / "deck.sp"


def figures(output, where="ngspice"):
    """Figures that a run printed; any fault or garbled figure fails."""
    faults = [line.strip() for line in output.splitlines() if FAILURES.search(line)]
    if faults:
        raise BenchError(f"{where}: {faults[0]}" + (f" and {len(faults) - 1} more"
                                                     if len(faults) > 1 else ""))
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = finite_number(match.group(2) or "",
                                                      f"{where}: figure {match.group(1)}")
            except CharacterisationError as error:
                raise BenchError(str(error)) from None
    if not found:
        raise BenchError(f"{where}: the run printed no figure")
    return found


def run(deck_path, expected=()):
    """Run a staged deck and return its figures, each of expected among them."""
    deck_path = Path(deck_path)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on the PATH")
    folder = deck_path.parent
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    process = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=environment,
                             capture_output=True, text=True)
    output = process.stdout + process.stderr
    (folder / "run.log").write_text(output)
    if process.returncode != 0:
        raise BenchError(f"{folder / 'run.log'}: ngspice exited with {process.returncode}")
    found = figures(output, str(folder / "run.log"))
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"{folder / 'run.log'}: no figure {', '.join(missing)}")
    return found
