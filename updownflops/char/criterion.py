# ----------------------------------------------------------------------------
# criterion.py
# Pass criterion of a sequential capture
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..errors import CharacterisationError
from .job import DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER
from .measure import crossings, value_at


# clock to Q may exceed its value with relaxed data by this share
PUSHOUT = 0.10


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str
    delay: float = None


def _span(time, values, start, end):
    """Samples inside [start, end]."""
    return [value for moment, value in zip(time, values) if start <= moment <= end]


def judge(time, values, vdd, edge, end, before, expected, relaxed=None):
    """Whether Q captured expected at a CLK edge (50 % crossing at edge),
    judged until end, the next edge.

    before is Q's value ahead of the edge. Where Q must change, clock to Q is
    its last 50 % crossing and must be no more than PUSHOUT above relaxed;
    after that crossing Q must reach and then stay beyond the 80 % (rising)
    or 20 % (falling) level. Where Q must not change, it never leaves that
    level.
    """
    if before not in (0, 1) or expected not in (0, 1):
        raise CharacterisationError(f"Q levels {before!r} and {expected!r} are not 0 or 1")
    if not time or not time[0] <= edge < end <= time[-1]:
        raise CharacterisationError(f"the span {edge:.4g} to {end:.4g} s lies outside the "
                                    f"waveform")
    low, middle, high = SLEW_LOWER * vdd, DELAY_THRESHOLD * vdd, SLEW_UPPER * vdd
    held = high if expected else low

    def beyond(value):
        return value >= held if expected else value <= held

    # no change: Q keeps its level the whole span
    if before == expected:
        samples = _span(time, values, edge, end)
        outside = [value for value in samples if not beyond(value)]
        if outside:
            worst = min(outside) if expected else max(outside)
            return Verdict(False, f"Q must hold {expected} and reaches {worst / vdd:.0%} of "
                                  f"VDD")
        return Verdict(True, f"Q holds {expected}")

    if relaxed is None or relaxed <= 0:
        raise CharacterisationError("a change of Q is judged against a positive relaxed "
                                    "clock to Q")

    # value
    final = value_at(time, values, end)
    if not beyond(final):
        return Verdict(False, f"Q ends at {final / vdd:.0%} of VDD, not {expected}")

    # delay at the last crossing towards the new value
    towards = crossings(time, values, middle, "rise" if expected else "fall", edge, end)
    if not towards:
        return Verdict(False, f"Q never crosses 50 % towards {expected}")
    last = towards[-1]
    delay = last - edge
    if delay > relaxed * (1 + PUSHOUT):
        return Verdict(False, f"clock to Q {delay * 1e12:.1f} ps is more than "
                              f"{PUSHOUT:.0%} above {relaxed * 1e12:.1f} ps", delay)

    # clean output after the last crossing
    after = [(moment, value) for moment, value in zip(time, values) if last <= moment <= end]
    reached = [moment for moment, value in after if beyond(value)]
    if not reached:
        return Verdict(False, f"Q never reaches {held / vdd:.0%} of VDD after its last "
                              f"crossing", delay)
    outside = [value for moment, value in after if moment >= reached[0] and not beyond(value)]
    if outside:
        worst = min(outside) if expected else max(outside)
        return Verdict(False, f"Q falls back to {worst / vdd:.0%} of VDD after reaching "
                              f"{held / vdd:.0%}", delay)
    return Verdict(True, f"Q captures {expected} in {delay * 1e12:.1f} ps", delay)
