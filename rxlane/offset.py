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

# the deck's search: for each sampler in turn its rising edge, then its falling edge, each a bisection
SPAN_VOLTS = 0.064
BISECTION_STEPS = 9
EDGES = ("rising", "falling")
SEARCH_TRIALS = len(SAMPLERS) * len(EDGES) * BISECTION_STEPS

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
    """The trim windows, final codes, rails and search trials that the deck echoed.

    A trim window is (index, [(code, decision volts) for D0, D1, E0, E1]), and a search trial
    (index, test voltage, decision volts of the sampler under test).
    """
    trim, search, codes, railed = [], [], None, None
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
            if len(words) != 4:
                raise OffsetError(f"a search trial needs an index, a test voltage and a decision: {line}")
            values = _numbers(words[1:], line)
            search.append((int(values[0]), values[1], values[2]))
        elif kind in ("offset_codes", "offset_railed"):
            if len(words) != 5:
                raise OffsetError(f"four values expected: {line}")
            values = [int(value) for value in _numbers(words[1:], line)]
            if kind == "offset_codes":
                codes = values
            else:
                railed = values
        elif kind == "offset_trim_unfinished":
            raise OffsetError("the trim walks did not end within the deck's 40 windows")
    if not trim:
        raise OffsetError("the log holds no trim window")
    if codes is None or railed is None:
        raise OffsetError("the log holds no final codes")
    if len(search) != SEARCH_TRIALS:
        raise OffsetError(f"the log holds {len(search)} search trials, not {SEARCH_TRIALS}")
    for windows in (trim, search):
        if [window[0] for window in windows] != list(range(len(windows))):
            raise OffsetError("windows are missing or out of order")
    return trim, codes, railed, search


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


def replay_search(search, span=SPAN_VOLTS):
    """Each sampler's (rising, falling) edges, in volts of test voltage on the bus, from the search in the log.

    A sampler that read zeros reads ones above its rising edge, and one that read ones reads zeros
    below its falling edge. An edge that the search could not bracket inside the span fails, as
    does an unresolved decision farther than NEAR_EDGE_VOLTS from the edge that the search found.
    """
    edges = [[None, None] for _ in SAMPLERS]
    low = high = 0.0
    unresolved = []
    for index, test, volts in search:
        k, edge = divmod(index // BISECTION_STEPS, len(EDGES))
        step = index % BISECTION_STEPS
        if step == 0:
            low, high, unresolved = -span, span, []
        middle = (low + high) / 2
        if abs(test - middle) > 1e-6 * span:
            raise OffsetError(f"search trial {index} tried {test:g} V where the bisection gives {middle:g} V")
        if abs(volts) < RESOLVED_VOLTS:
            unresolved.append((index, middle, volts))
        if volts > 0:
            high = middle
        else:
            low = middle
        if step == BISECTION_STEPS - 1:
            if low <= -span or high >= span:
                raise OffsetError(f"{SAMPLERS[k]}'s {EDGES[edge]} edge does not lie inside +-{span * 1000:g} mV")
            found = (low + high) / 2
            for trial, tried, decision in unresolved:
                if abs(tried - found) > NEAR_EDGE_VOLTS:
                    raise OffsetError(f"search trial {trial}: a decision of {decision * 1000:.1f} mV has not resolved "
                                      f"{(tried - found) * 1000:.2f} mV from its edge")
            edges[k][edge] = found
    return [tuple(pair) for pair in edges]


def worst(residuals):
    """The residual of largest magnitude, with its sign."""
    if not residuals:
        raise OffsetError("no residual to pick from")
    return max(residuals, key=abs)


def figures(text):
    """Figures of one run of bench offset, from its log."""
    trim, codes, railed, search = read_log(text)
    loops = replay_trim(trim, codes, railed)

    # The chain behaves as if it added the offset to the input, so the decision flips where the test
    # voltage cancels it. Between its two edges a sampler keeps its last decision, so its residual is
    # the edge farther from zero, the largest input that it can still decide wrongly.
    values = {}
    residuals = []
    for name, loop, (rising, falling) in zip(SAMPLERS, loops, replay_search(search)):
        residual = -1000 * max(rising, falling, key=abs)
        residuals.append(residual)
        values[f"residual_{name}_mv"] = residual
        values[f"offset_{name}_mv"] = -500 * (rising + falling)
        values[f"hysteresis_{name}_mv"] = 1000 * (rising - falling)
        values[f"code_{name}"] = loop.code
    values = {"residual_mv": abs(worst(residuals)), **values}
    values["trim_windows"] = len(trim)
    values["trim_rails"] = sum(loop.failed for loop in loops)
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
