# ----------------------------------------------------------------------------
# constraints.py
# Setup, hold and pulse-width searches of edge-triggered cells
# ----------------------------------------------------------------------------

import math
import time as clock_time
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..errors import CharacterisationError
from .criterion import judge
from .deck import _pwl, model_lines, spice_init, subcircuit_ports
from .job import CONSTRAINT_INDEX, DELAY_THRESHOLD, LEAD, SETTLE_BASE, SETTLE_PER_LOAD, ramp
from .measure import MeasureError, crossing, read_waveforms


# ---- method ------------------------------------------------------------------
# Q carries this load in every search, as at the specify point of the Verilog
CONSTRAINT_LOAD = 0.012

# D is held this long on each side of an edge where it must be relaxed
RELAXED = 1.0e-9

# Time step of every probe. On the first twelve searches of the rising edge
# at tt, 10 ps moved no limit by more than 1.4 ps against 5 ps, in two thirds
# of the time.
PROBE_STEP = 10e-12

# a probe stopped by a time step too small runs again at this share of it
RETRY   = 0.8
RETRIES = 2

# the first search of a family brackets this range; every later one starts
# from a guess taken from the finished searches beside it, WARM on either side
FIRST = {"setup": (-1.0e-9, 1.5e-9), "hold": (-1.0e-9, 1.5e-9), "pulse": (5e-12, 2.5e-9)}
WARM  = 16e-12

# no pulse narrower than this is tried
NARROWEST = 5e-12

# bisection ends within this width, and the limit is its passing end
RESOLUTION = 1e-12

# a bracket that misses the limit moves beyond its end and doubles, this many times
EXPANSIONS = 5

# a change just inside a limit, by this share of it or this time, must fail
INSIDE_SHARE = 0.05
INSIDE_FLOOR = 2e-12

# Whether a trailing pulse capture passes need not rise steadily with the
# width where the pulse turns back below the rail: D moves at the leading
# edge's hold while CLK is still above its 50 % point. Above the largest
# limit of its CLK slew, every width of a grid whose steps are the bar (this
# share of the width, at least INSIDE_FLOOR) must pass, up to the width past
# which a wider pulse changes nothing ahead of its trailing ramp.
CONFIRM_SHARE = 0.05

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Key:
    """One search: a family at one CLK edge, a D edge or pulse case, and grid point.

    For setup and hold, data is the sense of the constrained D change and i,
    j index D's and CLK's slew. For a pulse, clock is the leading edge (rise
    for a high pulse), data is the value captured ("rise" for 1) and case is
    "lead" or "trail"; i is 0 and j indexes CLK's slew.
    """
    family: str
    clock: str
    data: str
    i: int
    j: int
    case: str = ""

    def label(self):
        case = f" {self.case}" if self.case else ""
        return (f"{self.family} {self.clock} D {self.data}{case} at D slew "
                f"{CONSTRAINT_INDEX[self.i] * 1e3:g} ps, CLK slew "
                f"{CONSTRAINT_INDEX[self.j] * 1e3:g} ps")


@dataclass(frozen=True)
class Probe:
    key: Key
    offset: float


@dataclass
class Search:
    key: Key
    low: float
    high: float
    steps: int
    fails_at: float = None
    passes_at: float = None
    expansions: int = 0
    probes: list = field(default_factory=list)

    def next_offset(self):
        """Next offset to try, or None once the limit is bracketed finely."""
        if self.passes_at is None:
            if self.fails_at is None:
                return (self.low + self.high) / 2
            if self.fails_at >= self.high:
                return None
            return self.high
        if self.fails_at is None:
            return self.low if self.passes_at > self.low else None
        if self.passes_at - self.fails_at <= RESOLUTION or self.steps <= 0:
            return None
        return (self.passes_at + self.fails_at) / 2

    def record(self, offset, passed):
        self.probes.append((offset, passed))
        if passed and (self.passes_at is None or offset < self.passes_at):
            self.passes_at = offset
        if not passed and (self.fails_at is None or offset > self.fails_at):
            self.fails_at = offset
        if self.passes_at is not None and self.fails_at is not None \
                and self.fails_at > self.passes_at:
            raise CharacterisationError(f"{self.key.label()}: passes at "
                                        f"{self.passes_at * 1e12:.1f} ps and fails at "
                                        f"{self.fails_at * 1e12:.1f} ps, so the criterion is "
                                        f"not monotonic there")
        if self.passes_at is not None and self.fails_at is not None:
            self.steps -= 1
        elif offset in (self.low, self.high) and len(self.probes) > 1:
            width = 2 * (self.high - self.low)
            self.expansions += 1
            if self.expansions > EXPANSIONS:
                raise CharacterisationError(f"{self.key.label()}: no limit between "
                                            f"{self.low * 1e12:.0f} and "
                                            f"{self.high * 1e12:.0f} ps after "
                                            f"{EXPANSIONS} moves")
            if passed:
                if self.key.family == "pulse" and self.low <= NARROWEST:
                    raise CharacterisationError(f"{self.key.label()}: passes with a pulse "
                                                f"of {self.low * 1e12:.0f} ps")
                self.low, self.high = self.low - width, self.low
                if self.key.family == "pulse":
                    self.low = max(self.low, NARROWEST)
            else:
                self.low, self.high = self.high, self.high + width
            self.steps = bisection_steps(self.low, self.high)

    def limit(self):
        if self.passes_at is None or self.fails_at is None:
            raise CharacterisationError(f"{self.key.label()}: the search ended unbracketed")
        return self.passes_at


def bisection_steps(low, high):
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION)))


def widest(key, hold):
    """The width past which a wider pulse of a trailing capture leaves its
    waveforms unchanged ahead of the trailing ramp: the leading ramp has
    reached the rail and D's move at the hold has ended."""
    if key.family != "pulse" or key.case != "trail":
        raise CharacterisationError(f"{key.label()}: only a trailing pulse capture is "
                                    f"confirmed")
    if hold is None:
        raise CharacterisationError(f"{key.label()}: no hold of the leading edge")
    full = ramp(CONSTRAINT_INDEX[key.j])
    return max(full, hold + ramp(CONSTRAINT_INDEX[0]) / 2 + full / 2)


def confirming(least, top):
    """Widths above least, each a bar wider than the one before, up to the
    first at or past top."""
    widths, width = [], least
    while width < top:
        width += max(CONFIRM_SHARE * width, INSIDE_FLOOR)
        widths.append(width)
    return widths


def inside(limit):
    """An offset just inside a limit, which must fail."""
    return limit - max(INSIDE_SHARE * abs(limit), INSIDE_FLOOR)


# ---- one probe's transient -----------------------------------------------------

@dataclass(frozen=True)
class Span:
    """One judged CLK edge: its sense, nominal 50 % time, end, Q before and after."""
    clock: str
    at: float
    end: float
    before: int
    after: int
    reference: tuple


def other(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Plan:
    key: Key
    offset: float
    clock: list
    data: list
    spans: tuple
    stop: float

    def before(self):
        return self.spans[0].before


def plan(probe, vdd, holds=None):
    """CLK and D breakpoints of one probe, and the edges judged in it.

    The latch starts at the Q ahead of the judged edge, by an initial
    condition on its storage node, with CLK and D still. holds gives the hold
    of the leading edge that a trailing pulse case needs, by key.
    """
    key = probe.key
    offset = probe.offset
    c_full = ramp(CONSTRAINT_INDEX[key.j])
    d_full = ramp(CONSTRAINT_INDEX[key.i])
    settle = SETTLE_BASE + SETTLE_PER_LOAD * CONSTRAINT_LOAD * 1e-12
    after_edge = vdd if key.clock == "rise" else 0.0
    before_edge = vdd - after_edge

    def level(bit):
        return vdd * bit

    if key.family == "hold":
        # the late change of D is the constrained edge
        captured = 0 if key.data == "rise" else 1
    else:
        captured = 1 if key.data == "rise" else 0
    before = 1 - captured
    clock = [(0, before_edge)]
    spans = []

    if key.family == "setup":
        edge = LEAD + max(offset + d_full / 2, c_full / 2)
        change = edge - offset
        data = [(0, level(before)), (change - d_full / 2, level(before)),
                (change + d_full / 2, level(captured))]
        end = edge + max(c_full / 2, d_full / 2 - offset) + settle
        clock += [(edge - c_full / 2, before_edge), (edge + c_full / 2, after_edge)]
        spans.append(Span(key.clock, edge, end, before, captured, (key.clock, captured,
                                                                    key.j)))
    elif key.family == "hold":
        edge = LEAD + max(c_full / 2, d_full / 2 - offset)
        change = edge + offset
        data = [(0, level(captured)), (change - d_full / 2, level(captured)),
                (change + d_full / 2, level(before))]
        end = edge + max(c_full / 2, offset + d_full / 2) + settle
        clock += [(edge - c_full / 2, before_edge), (edge + c_full / 2, after_edge)]
        spans.append(Span(key.clock, edge, end, before, captured, (key.clock, captured,
                                                                    key.j)))
    else:
        width = offset
        lead = LEAD + c_full / 2
        trail = lead + width
        clock += _pulse(lead, trail, c_full, after_edge, before_edge)
        end = trail + c_full / 2 + settle
        if key.case == "lead":
            # D holds the captured value through both edges
            data = [(0, level(captured))]
            spans.append(Span(key.clock, lead, end, before, captured, (key.clock, captured,
                                                                       key.j)))
        else:
            # D moves to the captured value once the leading edge's hold has passed
            if holds is None or key not in holds:
                raise CharacterisationError(f"{key.label()}: no hold of the leading edge")
            fast = ramp(CONSTRAINT_INDEX[0])
            change = max(lead + holds[key], fast / 2)
            data = [(0, level(before)), (change - fast / 2, level(before)),
                    (change + fast / 2, level(captured))]
            spans.append(Span(key.clock, lead, trail, before, before, None))
            spans.append(Span(other(key.clock), trail, end, before, captured,
                              (other(key.clock), captured, key.j)))

    stop = spans[-1].end
    clock.append((stop + 1e-9, clock[-1][1]))
    data.append((stop + 1e-9, data[-1][1]))
    for name, wave in (("CLK", clock), ("D", data)):
        if any(later[0] < earlier[0] for earlier, later in zip(wave, wave[1:])):
            raise CharacterisationError(f"{key.label()} at {offset * 1e12:.1f} ps: the "
                                        f"{name} breakpoints run backwards")
    return Plan(key, offset, clock, data, tuple(spans), stop)


def _pulse(lead, trail, full, high, low):
    """A pulse from low to high and back (high may lie below low), with 50 %
    points at lead and trail.

    A pulse narrower than its ramp turns back before it reaches the rail.
    """
    width = trail - lead
    if width >= full:
        return [(lead - full / 2, low), (lead + full / 2, high), (trail - full / 2, high),
                (trail + full / 2, low)]
    share = 0.5 + width / (2 * full)
    peak = low + (high - low) * share
    middle = (lead + trail) / 2
    return [(lead - full / 2, low), (middle, peak), (trail + full / 2, low)]


# ---- a batch of probes in one session --------------------------------------------

def batch_deck(job, corner, netlist, pdk_root, plans, steps=None):
    """One session's deck; every probe in it starts from the same stored bit."""
    steps = [PROBE_STEP] * len(plans) if steps is None else steps
    clock, data, output = _pins(job)
    starts = {entry.before() for entry in plans}
    if len(starts) != 1:
        raise CharacterisationError(f"{job.name}: probes of one deck start from Q "
                                    f"{sorted(starts)}")
    ports = subcircuit_ports(netlist, job.name)
    for pin in (*job.inputs, *job.outputs, "VDD", "VSS"):
        if pin not in ports:
            raise CharacterisationError(f"{netlist}: subcircuit {job.name} has no port {pin}")
    saved = f"v({clock.lower()}) v({data.lower()}) v({output.lower()})"
    lines = [f"* {job.name} constraint probes at {corner.name}, {corner.vdd:g} V, "
             f"{corner.temp:g} C",
             *model_lines(pdk_root, corner),
             f".temp {corner.temp:g}",
             f".include {Path(netlist).resolve()}",
             "xdut " + " ".join(port.lower() for port in ports) + f" {job.name}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0",
             f"v{clock.lower()} {clock.lower()} 0 pwl(0 0 1 0)",
             f"v{data.lower()} {data.lower()} 0 pwl(0 0 1 0)",
             f"c{output.lower()} {output.lower()} 0 {CONSTRAINT_LOAD * 1e-12:g}",
             *storage_condition(job, corner.vdd, starts.pop()),
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for index, (entry, step) in enumerate(zip(plans, steps)):
        lines += [f'echo "probe {index} begin"',
                  f"alter @v{clock.lower()}[pwl] = {_pwl(entry.clock)}",
                  f"alter @v{data.lower()}[pwl] = {_pwl(entry.data)}",
                  f"tran {step:.6g} {entry.stop:.6g} 0 {step:.6g}",
                  f"wrdata probe_{index:04d}.txt {saved}",
                  "destroy all",
                  f'echo "probe {index} end"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def storage_condition(job, vdd, stored):
    """Initial condition on the storage node for a stored Q."""
    lines = []
    for node, function in job.storage:
        if function not in ("IQ", "!IQ"):
            raise CharacterisationError(f"{job.name}: storage node {node} holds "
                                        f"'{function}', not IQ or !IQ")
        bit = stored if function == "IQ" else 1 - stored
        lines.append(f".ic v(xdut.{node})={vdd * bit:g}")
    if not lines:
        raise CharacterisationError(f"{job.name}: no storage node to start the latch from")
    return lines


def _pins(job):
    (output,) = job.outputs
    (data,) = [pin for pin in job.inputs if pin != job.clock]
    return job.clock, data, output


def check_log(text, count, where):
    """Every probe of a batch began and ended, and ngspice reported no fault
    but a time step too small, whose probes it returns to be run again."""
    from .results import FAILURES, Markers
    markers, stuck = Markers("probe"), set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        current = markers.current
        if current is not None and "timestep too small" in line.lower():
            stuck.add(current)
            continue
        if current in stuck and line == "tran simulation(s) aborted":
            continue
        if FAILURES.search(line):
            probe = f"probe {current}" if current is not None else "the session"
            raise CharacterisationError(f"{where} line {number} ({probe}): ngspice says "
                                        f"'{line}'")
        parts = line.split()
        if parts[:1] == ["probe"]:
            if len(parts) != 3 or not parts[1].isdigit() or parts[2] not in ("begin", "end"):
                raise CharacterisationError(f"{where} line {number}: unparsed line '{line}'")
            markers.take(int(parts[1]), parts[2], f"{where} line {number}")
    markers.check(range(count), where)
    return sorted(stuck)


def judge_probe(path, job, corner, entry, relaxed):
    """Verdict of one probe from its waveform file, over every judged edge."""
    clock, _, output = (pin.lower() for pin in _pins(job))
    columns = read_waveforms(path)
    for name in (f"v({clock})", f"v({output})"):
        if name not in columns:
            raise CharacterisationError(f"{path}: no column {name}")
    time = columns["time"]
    middle = DELAY_THRESHOLD * corner.vdd
    delays = []
    for span in entry.spans:
        try:
            launch = crossing(time, columns[f"v({clock})"], middle, span.clock,
                              span.at - 10e-12, span.end)
        except MeasureError as error:
            raise CharacterisationError(f"{path}: CLK {span.clock}: {error}") from None
        reference = None
        if span.before != span.after and relaxed is None:
            # the relaxed run itself: any clock to Q, still judged for value and
            # a clean output
            reference = 1.0
        elif span.before != span.after:
            if span.reference not in relaxed:
                raise CharacterisationError(f"{path}: no relaxed clock to Q for "
                                            f"{span.reference}")
            reference = relaxed[span.reference]
        verdict = judge(time, columns[f"v({output})"], corner.vdd, launch,
                        min(span.end, time[-1]), span.before, span.after, reference)
        if not verdict.passed:
            return verdict
        delays.append(verdict.delay)
    return replace(verdict, delay=delays[-1])


def run_batch(folder, name, job, corner, netlist, pdk_root, plans, relaxed):
    """Verdicts of a batch of probes, run as one ngspice session for each
    stored bit that they start from.

    ngspice can stop a transient at a breakpoint with a time step too small
    at one time step and not at another, so such a probe runs again alone at
    RETRY of the step, up to RETRIES times.
    """
    from .driver import run_ngspice
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init(pdk_root))
    verdicts = [None] * len(plans)
    work = [(index, PROBE_STEP) for index in range(len(plans))]
    attempt = 0
    while work:
        again = []
        for start in sorted({plans[index].before() for index, _ in work}):
            chosen = [(index, step) for index, step in work if plans[index].before() == start]
            deck = f"{name}_q{start}" + (f"_retry{attempt}" if attempt else "")
            for stale in folder.glob("probe_*.txt"):
                stale.unlink()
            (folder / f"{deck}.sp").write_text(
                batch_deck(job, corner, netlist, pdk_root, [plans[index] for index, _ in chosen],
                           [step for _, step in chosen]))
            run_ngspice(folder, f"{deck}.sp", f"{deck}.log")
            stuck = check_log((folder / f"{deck}.log").read_text(errors="replace"),
                              len(chosen), f"{job.name} {corner.name}: {folder / deck}.log")
            for number, (index, step) in enumerate(chosen):
                entry = plans[index]
                path = folder / f"probe_{number:04d}.txt"
                if number in stuck:
                    if attempt == RETRIES:
                        raise CharacterisationError(
                            f"{job.name} {corner.name}: {entry.key.label()} at "
                            f"{entry.offset * 1e12:.1f} ps: time step too small at "
                            f"{RETRIES + 1} time steps")
                    again.append((index, step * RETRY))
                    path.unlink(missing_ok=True)
                    continue
                try:
                    verdicts[index] = judge_probe(path, job, corner, entry, relaxed)
                except CharacterisationError as error:
                    raise CharacterisationError(f"{job.name} {corner.name}: "
                                                f"{entry.key.label()} at "
                                                f"{entry.offset * 1e12:.1f} ps: {error}") \
                        from None
                path.unlink()
        work = again
        attempt += 1
    return verdicts


# ---- the searches of one CLK edge ------------------------------------------------

def keys(edge):
    """Every search of the setup, hold and pulse families led by one CLK edge."""
    found = []
    size = len(CONSTRAINT_INDEX)
    for family in ("setup", "hold"):
        for data in EDGES:
            found += [Key(family, edge, data, i, j) for i in range(size) for j in range(size)]
    for case in ("lead", "trail"):
        for data in EDGES:
            found += [Key("pulse", edge, data, 0, j, case) for j in range(size)]
    return found


def guess(key, done):
    """A first guess of key's limit from the finished searches beside it.

    With three neighbours it is the fourth corner of their parallelogram.
    With two in a row it carries their line on: along D's slew in proportion
    to the slew, as the limits grow with D's ramp, and along CLK's slew by
    index, as they grow by about the same step there. Else it is the one
    neighbour's value.
    """
    def value(i, j):
        return done.get(replace(key, i=i, j=j)) if i >= 0 and j >= 0 else None

    i, j = key.i, key.j
    slew = CONSTRAINT_INDEX
    left, below, corner = value(i - 1, j), value(i, j - 1), value(i - 1, j - 1)
    if None not in (left, below, corner):
        return left + below - corner
    far = value(i - 2, j)
    if left is not None and far is not None:
        return left + (left - far) * (slew[i] - slew[i - 1]) / (slew[i - 1] - slew[i - 2])
    far = value(i, j - 2)
    if below is not None and far is not None:
        return 2 * below - far
    for near in (left, below):
        if near is not None:
            return near
    return None


def wave_of(key):
    """Searches of one wave run side by side; a trailing pulse case waits for
    the hold that it needs."""
    if key.family == "pulse" and key.case == "trail":
        return key.j + 1
    return key.i + key.j


def hold_key(key):
    """The hold search whose result places D in a trailing pulse case.

    The pulse's trailing edge captures key.data, so D makes that change
    after the leading edge, as the constrained edge of the leading edge's hold.
    """
    return Key("hold", key.clock, key.data, 0, key.j)


def bisect(searches, name, batch, vdd, holds):
    """Rounds of probes, one from each unfinished search, until all end."""
    round_number = 0
    while True:
        asked = [(search, search.next_offset()) for search in searches]
        asked = [(search, offset) for search, offset in asked if offset is not None]
        if not asked:
            return
        plans = [plan(Probe(search.key, offset), vdd, holds) for search, offset in asked]
        verdicts = batch(f"{name}_{round_number}", plans)
        for (search, offset), verdict in zip(asked, verdicts):
            search.record(offset, verdict.passed)
        round_number += 1


def confirm_pulses(done, holds, batch, vdd):
    """Confirm the pulse width of every CLK slew: each trailing capture must
    pass at every width of the grid above the largest limit of that slew.

    A capture that fails is searched again between its widest failing width
    and the next width of the grid, which passed (or, past the last, by the
    search's own moves), and done takes the new limit. Every width above it
    then lies within a step of a passing one, so no second grid runs.
    Returns the grid widths probed by key.
    """
    slews = {}
    for key in done:
        if key.family == "pulse":
            slews.setdefault(key.j, []).append(key)
    asked = []
    for group in slews.values():
        least = max(done[key] for key in group)
        for key in group:
            if key.case == "trail":
                asked += [(key, width) for width in confirming(least, widest(key,
                                                                             holds.get(key)))]
    probed = {}
    for key, width in asked:
        probed.setdefault(key, []).append(width)
    if not asked:
        return probed
    verdicts = batch("confirm", [plan(Probe(key, width), vdd, holds) for key, width in asked])
    failing = {}
    for (key, width), verdict in zip(asked, verdicts):
        if not verdict.passed:
            failing[key] = max(failing.get(key, width), width)
    searches = []
    for key, width in failing.items():
        above = [other for entry, other in asked if entry == key and other > width]
        if above:
            searches.append(Search(key, width, min(above), bisection_steps(width, min(above)),
                                   fails_at=width, passes_at=min(above)))
        else:
            high = width + max(CONFIRM_SHARE * width, INSIDE_FLOOR)
            searches.append(Search(key, width, high, bisection_steps(width, high),
                                   fails_at=width, probes=[(width, False)]))
    bisect(searches, "again", batch, vdd, holds)
    for search in searches:
        done[search.key] = search.limit()
    return probed


def search_edge(folder, job, corner, netlist, pdk_root, edge, say=print):
    """Every search led by one CLK edge at one corner; returns the raw results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*folder.glob("*.sp"), *folder.glob("*.log")):
        stale.unlink()
    vdd = corner.vdd
    start = clock_time.monotonic()
    rounds = probes_run = 0

    def batch(name, entries):
        nonlocal rounds, probes_run
        rounds += 1
        probes_run += len(entries)
        return run_batch(folder, name, job, corner, netlist, pdk_root, entries,
                         relaxed if name != "relaxed" else None)

    # relaxed clock to Q of every edge, captured value and CLK slew
    relaxed = {}
    references = [(clock, captured, j) for clock in EDGES for captured in (0, 1)
                  for j in range(len(CONSTRAINT_INDEX))]
    plans = [plan(Probe(Key("setup", clock, "rise" if captured else "fall", 0, j), RELAXED), vdd)
             for clock, captured, j in references]
    for reference, entry, verdict in zip(references, plans, batch("relaxed", plans)):
        if not verdict.passed or verdict.delay is None:
            raise CharacterisationError(f"{job.name} {corner.name}: relaxed capture "
                                        f"{reference} fails: {verdict.reason}")
        relaxed[reference] = verdict.delay

    # searches in waves, each warm-started from its neighbour
    done = {}
    pending = keys(edge)
    holds = {}
    for wave in sorted({wave_of(key) for key in pending}):
        searches = []
        for key in (key for key in pending if wave_of(key) == wave):
            found = guess(key, done)
            if found is None:
                low, high = FIRST[key.family]
            elif key.family == "pulse" and key.j == 1:
                # The width grew by 10 to 36 % of the CLK ramp's growth at tt
                # and ss, so the first step searches up to half of it.
                grown = ramp(CONSTRAINT_INDEX[1]) - ramp(CONSTRAINT_INDEX[0])
                low, high = max(found - WARM, NARROWEST), found + grown / 2
            else:
                low, high = found - WARM, found + WARM
                if key.family == "pulse":
                    low = max(low, NARROWEST)
            searches.append(Search(key, low, high, bisection_steps(low, high)))
            if key.family == "pulse" and key.case == "trail":
                holds[key] = done[hold_key(key)]
        bisect(searches, f"wave{wave}", batch, vdd, holds)
        for search in searches:
            done[search.key] = search.limit()

    # each trailing capture must pass at the widths above its slew's largest limit
    confirmed = confirm_pulses(done, holds, batch, vdd)

    # a change just inside every limit must fail
    order = list(done)
    plans = [plan(Probe(key, inside(done[key])), vdd, holds) for key in order]
    verdicts = batch("inside", plans)
    passed_inside = [key for key, verdict in zip(order, verdicts) if verdict.passed]
    seconds = clock_time.monotonic() - start
    sessions = len(list(folder.glob("*.log")))
    say(f"char: {job.name} {corner.name} {edge}-edge constraints done, {rounds} rounds, "
        f"{sessions} sessions, {probes_run} probes, {seconds:.1f} s")
    from .results import CONSTRAINT_FORMAT, netlist_digest
    return {"format": CONSTRAINT_FORMAT,
            "cell": job.name,
            "netlist": netlist_digest(netlist),
            "edge": edge,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "temp": corner.temp},
            "index": list(CONSTRAINT_INDEX),
            "load": CONSTRAINT_LOAD,
            "relaxed": [[*reference, relaxed[reference]] for reference in references],
            "limits": [{"family": key.family, "clock": key.clock, "data": key.data,
                        "i": key.i, "j": key.j, "case": key.case, "limit": done[key],
                        "inside": inside(done[key]),
                        "inside_passed": key in passed_inside,
                        "confirmed_to": max(confirmed[key]) if confirmed.get(key) else None}
                       for key in order],
            "rounds": rounds,
            "sessions": sessions,
            "probes": probes_run,
            "seconds": round(seconds, 2)}
