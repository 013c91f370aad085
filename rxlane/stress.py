"""Stress bench: the largest device voltages of the whole lane over a short transient at the corner's supplies."""

import collections
import os
import pathlib
import subprocess
import sys

import numpy as np

from rxlane import bench, netlist
from rxlane.prbs import prbs7
from rxlane.rawfile import RawError, read_raw

NPN_MODEL = "npn13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_TERMINALS = ("c", "b", "e", "bn")
MOS_TERMINALS = ("d", "g", "s", "b")

# 64 bits let the load register load once and bring bits taken with CAL off into the shift registers.
BITS_SENT = 64
CAL_EDGE = 50e-12
COUPLING = "100n"

# The window opens with the first bit, 1 ns after VDD and 1.4 ns after the clocks have started.
# VBN is still settling from the VDD ramp throughout, 4 to 12 mV above its operating point at every
# corner, so the tails run a few per cent high.
WINDOW_START = bench.T_FIRST
CAL_RELEASE = bench.T_FIRST + BITS_SENT // 2 * bench.UNIT_INTERVAL
STOP = bench.T_FIRST + BITS_SENT * bench.UNIT_INTERVAL

Worst = collections.namedtuple("Worst", "volts device time terminals")


class StressError(ValueError):
    pass


def checked_devices(devices):
    """The npn13G2 and the sg13_lv MOS devices, each with its four nets."""
    npn, mos = [], []
    for device in devices:
        model = device.model.lower()
        if model == NPN_MODEL:
            npn.append(device)
        elif model in MOS_MODELS:
            mos.append(device)
        elif netlist.NPN_SUBCIRCUIT.match(model):
            raise StressError(f"{device.path}: {device.model} has no stress limit of its own")
        else:
            continue
        if len(device.nets) != 4:
            raise StressError(f"{device.path}: {device.model} with {len(device.nets)} nets, not 4")
    if not npn or not mos:
        raise StressError(f"the netlist holds {len(npn)} npn13G2 and {len(mos)} sg13_lv MOS devices")
    return npn, mos


def window_of(time, start):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise StressError("the time axis is not finite and rising")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise StressError(f"fewer than two time points after {start:g} s")
    return window


def waveform(waves, net, device, length):
    if net == "0":
        return np.zeros(length)
    try:
        wave = np.asarray(waves[f"v({net})"], dtype=float)
    except KeyError:
        raise StressError(f"{device.path}: its net {net} has no waveform") from None
    if wave.shape != (length,) or not np.all(np.isfinite(wave)):
        raise StressError(f"{device.path}: the waveform of {net} is of the wrong length or not finite")
    return wave


def device_worst(device, waves, time, window):
    """Largest VCE of an npn13G2, or largest voltage between two terminals of a MOS, over the window."""
    volts = np.array([waveform(waves, net, device, time.size)[window] for net in device.nets])
    npn = device.model.lower() == NPN_MODEL
    if npn:
        stress = volts[0] - volts[2]
    else:
        stress = volts.max(axis=0) - volts.min(axis=0)
    index = int(np.argmax(stress))

    # terminals that set the value, the higher first
    if npn:
        pair = (0, 2)
    else:
        pair = (int(np.argmax(volts[:, index])), int(np.argmin(volts[:, index])))
    names = NPN_TERMINALS if npn else MOS_TERMINALS
    terminals = tuple((names[k], device.nets[k], float(volts[k, index])) for k in pair)
    return Worst(float(stress[index]), device, float(time[window][index]), terminals)


def device_worsts(devices, waves, start):
    time = np.asarray(waves["time"], dtype=float)
    window = window_of(time, start)
    return [device_worst(device, waves, time, window) for device in devices]


def largest(worsts):
    if not worsts:
        raise StressError("no device to judge")
    return max(worsts, key=lambda worst: worst.volts)


def block_swings(devices, waves, start, middle):
    """Largest swing of a net inside each block, before and after middle, by block."""
    time = np.asarray(waves["time"], dtype=float)
    window = window_of(time, start)
    halves = (window & (time < middle), window & (time >= middle))
    if min(np.count_nonzero(half) for half in halves) < 2:
        raise StressError(f"fewer than two time points on one side of {middle:g} s")
    swings = {}
    for device in devices:
        inside = ".".join(device.path.split(".")[:2]) + "."
        for net in device.nets:
            if not net.startswith(inside):
                continue
            wave = waveform(waves, net, device, time.size)
            found = [float(np.ptp(wave[half])) for half in halves]
            before = swings.get(device.block, (0.0, 0.0))
            swings[device.block] = tuple(max(pair) for pair in zip(before, found))
    return swings


def lane_devices(cells):
    """Every device of rx_lane, as the stress deck instances it."""
    texts = [pathlib.Path(cells).read_text()]
    texts += [(bench.ROOT / "spice" / f"{name}.spice").read_text() for name in bench.COMPOSITES]
    return list(netlist.device_instances(texts, "rx_lane", "xlane", bench.lane_ports()))


def cal_source(vdd):
    """CAL high from the supply ramp to CAL_RELEASE, then low."""
    ramp = bench.VDD_RAMP_START + bench.VDD_RAMP
    points = [(0, 0), (bench.VDD_RAMP_START, 0), (ramp, vdd), (CAL_RELEASE, vdd), (CAL_RELEASE + CAL_EDGE, 0)]
    return "vcal CAL 0 pwl(" + " ".join(f"{time:.4e} {volts:g}" for time, volts in points) + ")"


def stress_deck(codes, vcc, vdd, cells, nodes, raw):
    """Deck text of the whole lane driven at its pads with no channel, saving the given nodes."""
    bits = prbs7(BITS_SENT)
    controls = [line for line in bench.control_sources(codes, vdd) if line.split()[1] != "CAL"]
    saves = [" ".join(f"v({node})" for node in nodes[k:k + 40]) for k in range(0, len(nodes), 40)]

    lines = [
        "* receiver lane at the stress supplies, PRBS7 straight into the pads, CAL on then off",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {cells}",
    ]
    lines += [f".include {bench.ROOT / 'spice' / name}.spice" for name in bench.COMPOSITES]
    lines += [
        "",
        "* supplies",
        "* The supply nodes must not be named vcc or vdd: below an OSDI device ngspice reads",
        "* such a node as the corner parameter of that name and leaves it unconnected.",
        f"vvcc VCC_LANE 0 {vcc:g}",
        f"vvdd VDD_LANE 0 {bench.vdd_ramp(vdd)}",
        "",
        *bench.far_end_driver(bench.driver_pwl(bits, 1), bench.driver_pwl(bits, -1)),
        "* the board's coupling capacitors in place of the channel",
        f"ccouplep TXP RXP {COUPLING}",
        f"ccouplen TXN RXN {COUPLING}",
        "",
        "* clock source",
        *bench.clock_sources(vcc),
        "",
        "* static codes, and CAL released halfway through the bits",
        *controls,
        cal_source(vdd),
        "",
        "xlane " + " ".join(bench.lane_ports()) + " rx_lane",
        "",
        "* Tolerances and step as the lane deck, and 10 Gohm from every node to ground, because without it",
        "* the transient stopped on \"timestep too small\" at 3.15 ns (tt, VCC 2.625 V), also with ITL4 at 100.",
        "* Nodes left floating, such as ctle1's main emitters while CAL is high, are the likely cause.",
        ".option abstol=1e-10 method=gear rshunt=1e10",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *(f"save {line}" for line in saves),
        "* The transient's own operating point fails from a cold start, as in the lane deck.",
        "op",
        f"tran 1p {STOP:.4e} {WINDOW_START:.4e} 5p",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stress_figures(npn_worsts, mos_worsts):
    """The bench's two figures with the device counts, and the worst npn13G2 and lv MOS behind them."""
    hbt, lv = largest(npn_worsts), largest(mos_worsts)
    figures = {
        "hbt_vce_max_v": hbt.volts,
        "mos_vmax_v": lv.volts,
        "npn_checked": len(npn_worsts),
        "mos_checked": len(mos_worsts),
    }
    return figures, hbt, lv


def describe(name, worst):
    device = worst.device
    terminals = ", ".join(f"{label} {net} {volts:.3f} V" for label, net, volts in worst.terminals)
    return (f"# {name} {worst.volts:.3f} V: {device.path}, {device.model} in {device.cell}, block {device.block}, "
            f"{terminals}, at {worst.time * 1e9:.3f} ns")


def stress(folder, vcc, vdd):
    cells = bench.own_cells(folder)
    figures = bench.self_heating_figures(cells)
    try:
        npn, mos = checked_devices(lane_devices(cells))
    except (netlist.NetlistError, StressError) as error:
        raise SystemExit(f"stress: {error}") from None
    nodes = sorted({net for device in npn + mos for net in device.nets} - {"0"})

    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "lane.raw"
    (folder / "lane.sp").write_text(stress_deck(bench.MIDDLE_CODES, vcc, vdd, cells, nodes, raw))
    with open(folder / "lane.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    bench.check_ngspice(process, folder)
    cpu = bench.children_cpu_seconds()

    try:
        waves = read_raw(raw)
        if waves["time"][-1] < 0.99 * STOP:
            raise StressError(f"the transient stopped at {waves['time'][-1]:g} s of {STOP:g} s")
        npn_worsts = device_worsts(npn, waves, WINDOW_START)
        mos_worsts = device_worsts(mos, waves, WINDOW_START)
        swings = block_swings(npn + mos, waves, WINDOW_START, CAL_RELEASE)
        found, hbt, lv = stress_figures(npn_worsts, mos_worsts)
    except (KeyError, RawError, StressError) as error:
        raise SystemExit(f"stress measurement failed: {error}") from None

    figures.update(found)
    figures["cpu_s"] = cpu
    bench.print_figures(figures)
    print(describe("hbt_vce_max_v", hbt), file=sys.stderr)
    print(describe("mos_vmax_v", lv), file=sys.stderr)

    # worst devices and swings by block
    for block in sorted({device.block for device in npn + mos}):
        words = []
        for label, worsts in (("vce", npn_worsts), ("lv", mos_worsts)):
            own = [worst for worst in worsts if worst.device.block == block]
            if own:
                worst = largest(own)
                words.append(f"{label} {worst.volts:.3f} V {worst.device.path}")
        on, off = swings.get(block, (0.0, 0.0))
        words.append(f"swing {on:.3f} V with CAL on, {off:.3f} V off")
        print(f"# {block}: " + ", ".join(words), file=sys.stderr)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    stress(folder, float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    sys.exit(main())
