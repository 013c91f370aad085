"""How far the transients of a bench's run folder have got, printed while the bench runs."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

REACHED = re.compile(r"^\s*reached\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SEGMENTS = 80


class ProgressError(ValueError):
    pass


def segmented(tran, stop, marker, segments=SEGMENTS):
    """Control lines that run a transient in segments and write the time reached into marker after each.

    ngspice in batch mode prints nothing while a transient runs, because the sign-off's start-up
    file sets norefvalue and no command clears it again. Each stop condition is deleted once it
    has fired, because a condition that stays true stops every later resume at once.
    """
    lines = []
    for segment in range(1, segments):
        lines += [f"stop when time > {stop * segment / segments:.4e}", tran if segment == 1 else "resume",
                  "delete all", "let reached = time[length(time) - 1]", f"print reached > {marker}"]
    return lines + ["resume"]


def spice_number(word):
    """A SPICE number such as 41.5n or 4.1500e-08, in SI units."""
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise ProgressError(f"{word} is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix and suffix[0] not in SCALE:
        raise ProgressError(f"{word} has an unknown scale")
    return float(match.group(1)) * (SCALE[suffix[0]] if suffix else 1.0)


def stop_time(deck_text):
    """The stop time of the deck's last transient."""
    found = TRAN.findall(deck_text)
    if not found:
        raise ProgressError("the deck has no transient")
    return spice_number(found[-1][1])


def simulated_time(marker_text):
    """The time reached that a segment's marker holds."""
    found = REACHED.findall(marker_text)
    if len(found) != 1:
        raise ProgressError("the marker holds no single time reached")
    return float(found[0])


def reports(folder, since):
    """A line for every transient in the folder whose marker was written since then."""
    lines = []
    for marker in sorted(Path(folder).rglob("*.progress")):
        try:
            if marker.stat().st_mtime < since:
                continue
            deck = marker.with_suffix(".sp")
            reached = simulated_time(marker.read_text(errors="replace"))
            stop = stop_time(deck.read_text(errors="replace"))
        except (OSError, ProgressError):
            continue
        where = marker.parent.relative_to(folder) / deck.name
        lines.append(f"{where}: {reached * 1e9:.2f} of {stop * 1e9:.2f} ns simulated ({100 * reached / stop:.0f}%)")
    return lines


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def watch(folder, pid, every):
    """Report every so many seconds, on the logs written since the last report, until the process ends."""
    last = time.time()
    while running(pid):
        time.sleep(1)
        if time.time() - last < every:
            continue
        lines = reports(folder, last)
        last = time.time()
        stamp = time.strftime("%H:%M:%S")
        for line in lines or ["no transient running yet (model steps, training or start-up)"]:
            print(f"[{stamp}] {line}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("pid", type=int, help="the bench's process; the watch ends with it")
    parser.add_argument("--every", type=float, default=50.0, help="seconds between reports")
    arguments = parser.parse_args(argv)
    watch(arguments.folder, arguments.pid, arguments.every)
    return 0


if __name__ == "__main__":
    sys.exit(main())
