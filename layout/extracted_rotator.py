"""Rotator sweep through the 64 codes on the extracted pi, wired and loaded as in the lane."""

import os
import resource
import sys
from pathlib import Path

from model import extract, noise, rotator
from rxlane import netlist
from rxlane.rawfile import RawError, read_raw

ROOT = Path(__file__).resolve().parents[1]
DRIVERS = tuple(leaf for leaf in extract.LEAVES if leaf != "pi")


class BenchError(ValueError):
    pass


def without_self_heating(text):
    """The extracted pi with selft=0 on every npn13G2 instance that does not set selft itself."""
    if not any(line.lower().startswith(".subckt pi ") for line in text.splitlines()):
        raise BenchError("the netlist has no subcircuit pi")
    text, changed = netlist.without_self_heating(text)
    if not netlist.npn_instances(text):
        raise BenchError("the netlist has no npn13G2 instance")
    return text, changed


def cells(folder):
    """The extracted pi with selft=0 and the schematic cells around it in the lane, as the model's decks read them."""
    source = Path(os.environ["SIGNOFF_NETLIST"])
    text, _ = without_self_heating(source.read_text())
    drivers = [ROOT / "build" / "netlist" / f"{name}.spice" for name in DRIVERS]
    missing = [str(path) for path in drivers if not path.is_file()]
    if missing:
        raise BenchError(f"schematic netlists missing, run make netlist: {', '.join(missing)}")
    joined = folder / "pi_and_drivers.spice"
    joined.write_text(text + "".join(path.read_text() for path in drivers))
    return [extract.own_cells(joined, extract.LEAVES, folder / "model_cells.spice")]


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
    sweep = extract.start(folder, "rotator", rotator.deck(header, decks, raw, vcc, vdd))
    try:
        extract.finish(extract.start(folder, "rotator_noise", rotator.noise_deck(header, decks, noise_raw, vcc, vdd)),
                       folder, "rotator_noise")
    except SystemExit:
        sweep.kill()
        raise
    extract.finish(sweep, folder, "rotator")

    try:
        files = netlist.deck_files(folder / "rotator.sp")
        files += [path for path in netlist.deck_files(folder / "rotator_noise.sp") if path not in files]
        heated, total = netlist.self_heating_count(files)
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
