"""How far the transients of a bench's run folder have got, printed while the bench runs."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

REFERENCE = re.compile(r"Reference value\s*:\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
QUIET = ["set", "norefvalue"]
TAIL_BYTES = 4096


class ProgressError(ValueError):
    pass


def environment(folder):
    """Environment for an ngspice run in folder, whose start-up file lets it report the time reached.

    The sign-off's start-up file sets norefvalue, which keeps ngspice from printing the simulated
    time as a transient runs, and no command in a deck clears it again. The run reads a copy of
    that file without the line, so that a watcher can follow a long transient in its log at no cost.
    """
    variables = dict(os.environ)
    source = os.environ.get("SPICE_USERINIT_DIR")
    if not source or not (Path(source) / ".spiceinit").is_file():
        return variables
    lines = (Path(source) / ".spiceinit").read_text().splitlines()
    own = Path(folder) / "spiceinit"
    own.mkdir(parents=True, exist_ok=True)
    (own / ".spiceinit").write_text("".join(f"{line}\n" for line in lines if line.split() != QUIET))
    variables["SPICE_USERINIT_DIR"] = str(own)
    return variables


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


def simulated_time(log_text):
    """The last simulated time that ngspice reported in a log."""
    found = REFERENCE.findall(log_text)
    if not found:
        raise ProgressError("the log reports no simulated time")
    return float(found[-1])


def tail(path):
    with open(path, "rb") as handle:
        handle.seek(max(0, path.stat().st_size - TAIL_BYTES))
        return handle.read().decode("latin-1")


def reports(folder, since):
    """A line for every transient in the folder whose log grew since then."""
    lines = []
    for log in sorted(Path(folder).rglob("*.log")):
        deck = log.with_suffix(".sp")
        try:
            if log.stat().st_mtime < since or not deck.is_file():
                continue
            reached = simulated_time(tail(log))
            stop = stop_time(deck.read_text(errors="replace"))
        except (OSError, ProgressError):
            continue
        where = log.parent.relative_to(folder) / deck.name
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
