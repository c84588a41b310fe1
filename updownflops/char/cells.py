# ----------------------------------------------------------------------------
# cells.py
# Characterisation jobs that follow from each cell's function
# ----------------------------------------------------------------------------

import re
from itertools import product

from ..errors import CharacterisationError
from .job import Arc, CellJob


# ---- Liberty functions -------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|*+^()'])|(\S))")


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function for pin levels given as 0 or 1."""
    tokens = []
    for match in TOKEN.finditer(function):
        name, operator, stray = match.groups()
        if stray:
            raise CharacterisationError(f"function '{function}': unreadable '{stray}'")
        tokens.append(name or operator)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CharacterisationError(f"function '{function}': unbalanced parentheses")
            take()
            return value
        if token is None or token in "&|*+^)'":
            raise CharacterisationError(f"function '{function}': operand expected")
        if token not in levels:
            raise CharacterisationError(f"function '{function}': unknown pin {token}")
        value = levels[token]
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*") or peek() not in (None, "|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    value = either()
    if position != len(tokens):
        raise CharacterisationError(f"function '{function}': text after the expression")
    return value


def _state_name(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


# ---- job builders --------------------------------------------------------------

def combinational(name, inputs, outputs):
    """A job whose arcs are every input and side state to which an output is
    sensitive, each with the timing sense that the function gives."""
    arcs = []
    for pin, function in outputs.items():
        for related in inputs:
            others = [other for other in inputs if other != related]
            senses = []
            for levels in product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low != high:
                    senses.append((tuple(side.items()), high > low))
            if not senses:
                continue
            rising = {positive for _, positive in senses}
            sense = ("non_unate" if len(rising) == 2 else
                     "positive_unate" if rising == {True} else "negative_unate")
            arcs += [Arc("combinational", related, pin, sense, side) for side, _ in senses]
    if not arcs:
        raise CharacterisationError(f"{name}: no output depends on an input")
    states = tuple(_state_name(dict(zip(inputs, levels)))
                   for levels in product((0, 1), repeat=len(inputs)))
    return CellJob(name, tuple(inputs), dict(outputs), tuple(arcs), states)


def double_edge(name, clock, data, output, storage):
    """A job of a cell that captures data on both clock edges into output.

    storage names the inner node that holds the bit and its level as a
    function of the stored bit IQ, so that a leakage state can be set.
    """
    arcs = (Arc("rising_edge", clock, output, "non_unate"),
            Arc("falling_edge", clock, output, "non_unate"),
            Arc("setup_rising", clock, data),
            Arc("hold_rising", clock, data),
            Arc("setup_falling", clock, data),
            Arc("hold_falling", clock, data),
            Arc("min_pulse_width", clock, clock))
    states = tuple(_state_name({clock: c, data: d, output: q})
                   for c, d, q in product((0, 1), repeat=3))
    return CellJob(name, (clock, data), {output: "IQ"}, arcs, states, clock=clock,
                   storage=storage)


# ---- the library's cells -------------------------------------------------------

JOBS = {job.name: job for job in (
    combinational("detclkdrv_2", ("CLK",),
                  {"CLK_N": "!CLK", "CLK_P": "CLK", "CLKD_N": "!CLK", "CLKD_P": "CLK"}),
    double_edge("detffq_1", "CLK", "D", "Q", storage=(("x", "!IQ"),)),
)}


def cell_job(name):
    if name not in JOBS:
        raise CharacterisationError(f"no characterisation job for cell '{name}'; the "
                                    f"jobs are {', '.join(sorted(JOBS))}")
    return JOBS[name]
