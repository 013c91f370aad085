"""Trim codes and residual offsets of the four samplers from the log of bench offset."""

import argparse
import os
import pathlib
import re
import sys

SAMPLERS = ("d0", "d1", "e0", "e1")

# the logic's trim loop
START_CODE = 16
LAST_CODE = 31
REVERSALS = 3

# The deck's search bisects the eight edges a step at a time, each sampler's rising edge then its
# falling edge, and edges of one kind whose brackets share a midpoint share a trial.
SPAN_VOLTS = 0.064
BISECTION_STEPS = 9
EDGES = ("rising", "falling")
SEARCH_STEPS = len(SAMPLERS) * len(EDGES) * BISECTION_STEPS

# The deck reads each sampler 80 ps after one of its capture edges, which fall once a 200 ps clock
# period, D0 and E0 on the rising edge of DCK and ECK, D1 and E1 on the falling edge.
PERIOD_PS = 200
READ_DELAY_PS = 80

# a decision read from the slave smaller than this has not resolved
RESOLVED_VOLTS = 0.05

# A search trial this close to its edge's final value may leave the sampler unresolved at the read,
# because it sits at the flip point. Its sign is taken, as the deck's bisection took it.
NEAR_EDGE_VOLTS = 0.001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetError(ValueError):
    pass


def _numbers(words, line):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise OffsetError(f"not a number in: {line}") from None


def read_log(text):
    """The read instants, trim windows, final codes, rails, search steps and count of search trials that the deck echoed.

    A trim window is (index, [(code, decision volts) for D0, D1, E0, E1]), and a search step
    (step, edge, trial, test voltage, decision volts of the edge's sampler), edge 2k being sampler
    k's rising edge and 2k + 1 its falling edge.
    """
    trim, search, codes, railed, trials, reads = [], [], None, None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("offset_"):
            continue
        kind = words[0]
        if kind == "offset_trim":
            if len(words) != 10:
                raise OffsetError(f"a trim window needs an index and four pairs: {line}")
            values = _numbers(words[1:], line)
            trim.append((int(values[0]), [(values[1 + 2 * k], values[2 + 2 * k]) for k in range(4)]))
        elif kind == "offset_search":
            if len(words) != 6:
                raise OffsetError(f"a search step needs a step, an edge, a trial, a test voltage and a decision: {line}")
            values = _numbers(words[1:], line)
            search.append((int(values[0]), int(values[1]), int(values[2]), values[3], values[4]))
        elif kind in ("offset_codes", "offset_railed"):
            if len(words) != 5:
                raise OffsetError(f"four values expected: {line}")
            values = [int(value) for value in _numbers(words[1:], line)]
            if kind == "offset_codes":
                codes = values
            else:
                railed = values
        elif kind == "offset_reads":
            if len(words) != 5:
                raise OffsetError(f"four read instants expected: {line}")
            reads = _numbers(words[1:], line)
        elif kind == "offset_trials":
            if len(words) != 2:
                raise OffsetError(f"one count expected: {line}")
            trials = int(_numbers(words[1:], line)[0])
        elif kind == "offset_trim_unfinished":
            raise OffsetError("the trim walks did not end within the deck's 40 windows")
    if not trim:
        raise OffsetError("the log holds no trim window")
    if reads is None:
        raise OffsetError("the log holds no read instants")
    if codes is None or railed is None:
        raise OffsetError("the log holds no final codes")
    if len(search) != SEARCH_STEPS:
        raise OffsetError(f"the log holds {len(search)} search steps, not {SEARCH_STEPS}")
    if trials is None:
        raise OffsetError("the log holds no count of search trials")
    if [window[0] for window in trim] != list(range(len(trim))):
        raise OffsetError("trim windows are missing or out of order")
    return reads, trim, codes, railed, search, trials


def clock_high_ps(reads):
    """How long DCK and ECK stay high in a period, from the read instants of D0, D1, E0 and E1."""
    phases = [(seconds * 1e12 - READ_DELAY_PS) % PERIOD_PS for seconds in reads]
    return (phases[1] - phases[0]) % PERIOD_PS, (phases[3] - phases[2]) % PERIOD_PS


def _decision(volts):
    if abs(volts) < RESOLVED_VOLTS:
        raise OffsetError(f"a decision of {volts * 1000:.1f} mV has not resolved")
    return volts > 0


class TrimLoop:
    """One sampler's trim loop as the logic runs it, one decision a step."""

    def __init__(self, code=START_CODE):
        self.code = code
        self.stepped = False
        self.last_up = False
        self.reversals = 0
        self.done = False
        self.failed = False

    @property
    def walking(self):
        return not (self.done or self.failed)

    def decide(self, ones):
        """Step on a decision: ones is True when the sampler read more ones than zeros."""
        if not self.walking:
            return
        reversal = self.stepped and self.last_up != ones
        if ones:
            if self.code == LAST_CODE:
                self.failed = True
            else:
                self.code += 1
        else:
            if self.code == 0:
                self.failed = True
            else:
                self.code -= 1
        self.stepped = True
        self.last_up = ones
        if reversal:
            self.reversals += 1
            if self.reversals == REVERSALS:
                self.done = True


def walk(decide, code=START_CODE, limit=64):
    """Codes visited and the loop at its end, for a sampler that decides decide(code)."""
    loop, visited = TrimLoop(code), []
    while loop.walking:
        if len(visited) == limit:
            raise OffsetError(f"the walk did not end in {limit} steps")
        visited.append(loop.code)
        loop.decide(decide(loop.code))
    return visited, loop


def replay_trim(trim, codes, railed):
    """Check each sampler's walk in the log against the logic's rule; returns the final loops."""
    loops = [TrimLoop() for _ in SAMPLERS]
    for index, pairs in trim:
        for name, loop, (code, volts) in zip(SAMPLERS, loops, pairs):
            if int(code) != loop.code:
                raise OffsetError(f"window {index}: {name} held code {int(code)} where the rule gives {loop.code}")
            ones = _decision(volts)
            loop.decide(ones)
    for name, loop, code, rail in zip(SAMPLERS, loops, codes, railed):
        if loop.walking:
            raise OffsetError(f"{name}'s walk had not ended when the deck stopped it")
        if code != loop.code or bool(rail) != loop.failed:
            raise OffsetError(f"{name} ended at code {code}, rail {rail}, where the rule gives {loop.code}, {int(loop.failed)}")
    return loops


def _check_trials(search):
    """Every trial serves edges of one kind at one test voltage, and the trials run in order."""
    trials = {}
    for step, edge, trial, test, _ in search:
        kind = edge % len(EDGES)
        first = trials.setdefault(trial, (step, kind, test))
        if first[:2] != (step, kind) or abs(first[2] - test) > 1e-6 * SPAN_VOLTS:
            raise OffsetError(f"search trial {trial} serves different steps, kinds of edge or test voltages")
    if sorted(trials) != list(range(len(trials))):
        raise OffsetError("search trials are missing or out of order")
    steps = [trials[trial][0] for trial in sorted(trials)]
    if steps != sorted(steps):
        raise OffsetError("search trials are missing or out of order")
    return len(trials)


def replay_search(search, trials, span=SPAN_VOLTS):
    """Each sampler's (rising, falling) edges, in volts of test voltage on the bus, from the search in the log.

    A sampler that read zeros reads ones above its rising edge, and one that read ones reads zeros
    below its falling edge. An edge that the search could not bracket inside the span fails, as
    does an unresolved decision farther than NEAR_EDGE_VOLTS from the edge that the search found.
    """
    count = len(SAMPLERS) * len(EDGES)
    steps = [[] for _ in range(count)]
    for record in search:
        step, edge = record[:2]
        if not 0 <= edge < count:
            raise OffsetError(f"search step names edge {edge}")
        if step != len(steps[edge]):
            raise OffsetError(f"edge {edge}'s search steps are missing or out of order")
        steps[edge].append(record)
    named = _check_trials(search)
    if named != trials:
        raise OffsetError(f"the search ran {trials} trials, and its steps name {named}")

    edges = [[None, None] for _ in SAMPLERS]
    for edge, records in enumerate(steps):
        k, kind = divmod(edge, len(EDGES))
        if len(records) != BISECTION_STEPS:
            raise OffsetError(f"{SAMPLERS[k]}'s {EDGES[kind]} edge has {len(records)} search steps, not {BISECTION_STEPS}")
        low, high, unresolved = -span, span, []
        for step, _, trial, test, volts in records:
            middle = (low + high) / 2
            if abs(test - middle) > 1e-6 * span:
                raise OffsetError(f"search trial {trial} tried {test:g} V where the bisection gives {middle:g} V")
            if abs(volts) < RESOLVED_VOLTS:
                unresolved.append((trial, middle, volts))
            if volts > 0:
                high = middle
            else:
                low = middle
        if low <= -span or high >= span:
            raise OffsetError(f"{SAMPLERS[k]}'s {EDGES[kind]} edge does not lie inside +-{span * 1000:g} mV")
        found = (low + high) / 2
        for trial, tried, decision in unresolved:
            if abs(tried - found) > NEAR_EDGE_VOLTS:
                raise OffsetError(f"search trial {trial}: a decision of {decision * 1000:.1f} mV has not resolved "
                                  f"{(tried - found) * 1000:.2f} mV from its edge")
        edges[k][kind] = found
    return [tuple(pair) for pair in edges]


def worst(residuals):
    """The residual of largest magnitude, with its sign."""
    if not residuals:
        raise OffsetError("no residual to pick from")
    return max(residuals, key=abs)


def figures(text):
    """Figures of one run of bench offset, from its log."""
    reads, trim, codes, railed, search, trials = read_log(text)
    loops = replay_trim(trim, codes, railed)

    # The chain behaves as if it added the offset to the input, so the decision flips where the test
    # voltage cancels it. Between its two edges a sampler keeps its last decision, so its residual is
    # the edge farther from zero, the largest input that it can still decide wrongly.
    values = {}
    residuals = []
    for name, loop, (rising, falling) in zip(SAMPLERS, loops, replay_search(search, trials)):
        residual = -1000 * max(rising, falling, key=abs)
        residuals.append(residual)
        values[f"residual_{name}_mv"] = residual
        values[f"offset_{name}_mv"] = -500 * (rising + falling)
        values[f"hysteresis_{name}_mv"] = 1000 * (rising - falling)
        values[f"code_{name}"] = loop.code
    values = {"residual_mv": abs(worst(residuals)), **values}
    values["trim_windows"] = len(trim)
    values["trim_rails"] = sum(loop.failed for loop in loops)
    values["search_trials"] = trials
    values["dck_high_ps"], values["eck_high_ps"] = clock_high_ps(reads)
    times = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", text)
    if times:
        values["ngspice_analysis_s"] = float(times[-1])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    log = arguments.log
    if log is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("rxlane.offset: give a log or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        text = pathlib.Path(log).read_text(errors="replace")
        values = figures(text)
    except (OSError, OffsetError) as error:
        print(f"rxlane.offset: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
