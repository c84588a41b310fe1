# ----------------------------------------------------------------------------
# cells.py
# Characterisation jobs of the library's cells
# ----------------------------------------------------------------------------

from ..errors import CharacterisationError
from .job import Arc, CellJob


def _driver():
    phases = {"CLK_N": "!CLK", "CLK_P": "CLK", "CLKD_N": "!CLK", "CLKD_P": "CLK"}
    arcs = tuple(Arc("combinational", "CLK", pin,
                     "negative_unate" if function.startswith("!") else "positive_unate")
                 for pin, function in phases.items())
    return CellJob("detclkdrv_2", inputs=("CLK",), outputs=phases, arcs=arcs,
                   states=("!CLK", "CLK"))


def _single_latch():
    # Both CLK edges capture D, so every arc and constraint comes once per edge.
    arcs = (Arc("rising_edge", "CLK", "Q", "non_unate"),
            Arc("falling_edge", "CLK", "Q", "non_unate"),
            Arc("setup_rising", "CLK", "D"),
            Arc("hold_rising", "CLK", "D"),
            Arc("setup_falling", "CLK", "D"),
            Arc("hold_falling", "CLK", "D"),
            Arc("min_pulse_width", "CLK", "CLK"))
    return CellJob("detffq_1", inputs=("CLK", "D"), outputs={"Q": "IQ"}, arcs=arcs,
                   states=("!CLK&!D&!Q", "!CLK&D&Q", "CLK&D&!Q"))


JOBS = {job.name: job for job in (_driver(), _single_latch())}


def cell_job(name):
    if name not in JOBS:
        raise CharacterisationError(f"no characterisation job for cell '{name}'; the "
                                    f"jobs are {', '.join(sorted(JOBS))}")
    return JOBS[name]
