"""Rotator sweep through the 64 codes on the extracted pi, wired and loaded as in the lane."""

import os
import re
import resource
import sys
from pathlib import Path

from model import extract, noise, rotator
from rxlane import netlist
from rxlane.rawfile import RawError, read_raw

ROOT = Path(__file__).resolve().parents[1]
DRIVERS = tuple(leaf for leaf in extract.LEAVES if leaf != "pi")
NPN = re.compile(r"^\s*x\S*\s.*\snpn13g2[lv]?(_5t)?(\s|$)", re.IGNORECASE)


class BenchError(ValueError):
    pass


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2 instance that does not set selft itself.

    Continuation lines are joined first, so that a parameter on a later line is seen.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    changed = 0
    for index, line in enumerate(lines):
        if NPN.match(line) and not re.search(r"\sselft\s*=", line, re.IGNORECASE):
            lines[index] = line.rstrip() + " selft=0"
            changed += 1
    if not any(line.lower().startswith(".subckt pi ") for line in lines):
        raise BenchError("the netlist has no subcircuit pi")
    if not any(NPN.match(line) for line in lines):
        raise BenchError("the netlist has no npn13G2 instance")
    return "\n".join(lines) + "\n", changed


def cells(folder):
    """The extracted pi with selft=0 on its own copy, then the schematic cells around it in the lane."""
    source = Path(os.environ["SIGNOFF_NETLIST"])
    text, _ = without_self_heating(source.read_text())
    copy = folder / "pi_selft0.spice"
    copy.write_text(text)
    drivers = [ROOT / "build" / "netlist" / f"{name}.spice" for name in DRIVERS]
    missing = [str(path) for path in drivers if not path.is_file()]
    if missing:
        raise BenchError(f"schematic netlists missing, run make netlist: {', '.join(missing)}")
    return [copy] + drivers


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"])
    try:
        decks = cells(folder)
    except (OSError, BenchError) as error:
        print(f"extracted_rotator: {error}", file=sys.stderr)
        return 1

    raw, noise_raw = folder / "rotator.raw", folder / "rotator_noise.raw"
    for path in (raw, noise_raw):
        path.unlink(missing_ok=True)
    vcc, vdd = extract.supplies(os.environ.get("SIGNOFF_CORNER"))
    extract.finish(extract.start(folder, "rotator", rotator.deck(header, decks, raw, noise_raw, vcc, vdd)), folder, "rotator")

    try:
        heated, total = netlist.self_heating_count(netlist.deck_files(folder / "rotator.sp"))
        plot = read_raw(raw)
        sweep = rotator.measure(plot["time"], plot["v(dckp)"] - plot["v(dckn)"])
        frequency, density = noise.read_spectrum(noise_raw)
        jitter = rotator.jitter_ps_rms(frequency, density, sweep.slope_v_per_ps)
    except (OSError, KeyError, RawError, netlist.NetlistError, rotator.RotatorError, noise.NoiseError) as error:
        print(f"extracted_rotator: {error}", file=sys.stderr)
        return 1
    if total == 0:
        print("extracted_rotator: no npn13G2 instance in the deck", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "step_max_ps": sweep.step_max_ps,
        "step_min_ps": sweep.step_min_ps,
        "inl_deg": sweep.inl_deg,
        "spread_ps": sweep.spread_ps,
        "jitter_ps_rms": jitter,
        "npn_instances": total,
        "npn_self_heating": heated,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
