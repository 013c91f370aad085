"""A bench deck run on the bench's own copy of its cells, with selft=0 on every npn13G2, and its CPU time."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from rxlane import netlist

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DeckError(ValueError):
    pass


def run_deck(deck, header, cells):
    """run.sp in the folder of cells: the deck's title, the corner's header, the cells, then the deck's body."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise DeckError(f"{deck} is empty")
    title = lines[0] if lines[0].startswith("*") else f"* {lines[0]}"
    return "\n".join([title, f".include {header}", f".include {cells}", *lines[1:]]) + "\n"


def retries(text):
    """NAME=V1,V2 as the parameter's name and the values to try after the deck's own."""
    name, _, values = text.partition("=")
    try:
        numbers = [float(value) for value in values.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: give NAME=V1,V2,...") from None
    if not name.isidentifier():
        raise argparse.ArgumentTypeError(f"{text}: give NAME=V1,V2,...")
    return name, numbers


def with_parameter(text, name, value):
    """The deck with its one .param line for name set to value.

    That line holds name alone, so that setting it drops no other parameter.
    """
    line = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(line.findall(text)) != 1:
        raise DeckError(f"the deck needs exactly one line .param {name}=VALUE with nothing else on it")
    return line.sub(f".param {name}={value:g}", text)


def no_operating_point(log):
    return "operating point could not be simulated" in log


def figures(log):
    """name = value lines that the deck's measures and prints left in its log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def failures(code, log):
    """Why a run failed, or nothing."""
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if code != 0 or errors or "simulation(s) aborted" in log:
        return "\n".join(errors[:5] or log.splitlines()[-10:]) or f"ngspice exited with {code}"
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--retry", type=retries, metavar="NAME=V1,V2",
                        help="when no operating point is found, run again with the parameter at each value in turn")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, source = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"rxlane.deck: {error.args[0]} is not set; run the bench under signoff", file=sys.stderr)
        return 1
    try:
        text, _ = netlist.without_self_heating(Path(source).read_text())
        cells = folder / "cells_selft0.spice"
        cells.write_text(text)
        text = run_deck(arguments.deck, header, cells)
        decks = [text]
        if arguments.retry:
            name, values = arguments.retry
            decks += [with_parameter(text, name, value) for value in values]
    except (OSError, netlist.NetlistError, DeckError) as error:
        print(f"rxlane.deck: {error}", file=sys.stderr)
        return 1

    # ngspice's stdout is line-buffered, because its messages on stderr, such as those of a paused
    # transient, otherwise land in the middle of an echoed line.
    for attempt, run in enumerate(decks):
        (folder / "run.sp").write_text(run)
        with open(folder / "run.log", "w") as log:
            code = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / "run.log").read_text(errors="replace")
        if attempt + 1 < len(decks) and no_operating_point(text):
            name, values = arguments.retry
            print(f"rxlane.deck: no operating point, so the deck runs again with {name}={values[attempt]:g}",
                  file=sys.stderr)
            continue
        break
    failed = failures(code, text)
    if failed:
        print(f"rxlane.deck: ngspice failed on {folder / 'run.sp'}:\n{failed}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in {**figures(text), "cpu_s": usage.ru_utime + usage.ru_stime}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
