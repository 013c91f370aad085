"""Front-end pulse response from a transistor run, and the corner's parameter set."""

import argparse
import os
import resource
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import decks
from rxlane import netlist, progress
from model import params as parameters
from model.pulse import STEP, from_waveform, peak_delay
from rxlane.rawfile import RawError, read_raw
from rxlane.prbs import prbs7
from rxlane.stimulus import DRIVER_EDGE, DRIVER_OPEN_VOLTS, T_FIRST, UNIT_INTERVAL, clock_sources, control_sources, \
    driver_pwl, far_end_driver

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("bias", "rx_pad", "rx_term", "ctle1", "ctle2", "ck_inbuf", "pi", "clk_buf", "cml_latch", "trim_dac")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

CTLE_CODE = decks.STATIC_CODES["ctle"]
CHANNEL_DELAY = 2.4e-9
STOP = T_FIRST + 12e-9
MAX_STEP = 5e-12

# The clocked samplers kick ctle2's output by a few millivolts with every decision. Alone on the
# line, the bit's tail would set those decisions and leave their kicks in the pulse. So the bit is
# sent first in PRBS7, whose bits hold every other decision, and again with its sign flipped, and
# half the difference of the two runs is the bit's own response.
PATTERN_BITS = int(round((STOP - T_FIRST) / UNIT_INTERVAL))
PULSE_RUNS = {"pulse": 1, "pulse_flipped": 0}


def corner_row(corner):
    """The corner's row of signoff/lane.limits.toml."""
    table = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    rows = [row for row in table.get("corner", []) if row.get("name") == corner]
    if not rows:
        raise SystemExit(f"signoff/lane.limits.toml has no corner {corner}")
    return rows[0]


def supplies(corner):
    """VCC and VDD of the corner, from signoff when it runs the bench."""
    if "SIGNOFF_VCC" in os.environ and "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    row = corner_row(corner)
    return float(row["params"]["vcc"]), float(row["vdd"])


def corner_header(corner):
    """Model libraries, temperature and supplies of a corner of signoff/lane.limits.toml."""
    row = corner_row(corner)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = row["process"]
    return "\n".join([
        f"* corner {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{row.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{row.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{row.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {row['temp']}",
        f".param vdd={row['vdd']}",
        f".param vcc={row['params']['vcc']}",
    ]) + "\n"


def pattern(first):
    """The bits of a pulse run: PRBS7 with its first bit given."""
    bits = prbs7(PATTERN_BITS)
    bits[0] = first
    return bits


def pulse_deck(header, cells, raw, vcc, vdd, first=1):
    bits = pattern(first)
    lines = [
        f"* front-end pulse: PRBS7 with a first bit of {first} through the channel into the lane's front end "
        "and its clocked samplers",
        *decks.lane_lines(header, cells),
        f".include {ROOT / 'spice' / 'channel.spice'}",
        "",
        *decks.supplies(),
        "",
        *far_end_driver(driver_pwl(bits, 1), driver_pwl(bits, -1)),
        "xchannel TXP TXN RXP RXN channel",
        "",
        "* clock source",
        *clock_sources(vcc),
        "",
        f"* CTLE code {CTLE_CODE}, CAL low, phase code 0 and middle trims",
        *control_sources(decks.STATIC_CODES, vdd, ramp=False),
        "",
        "* At slow the operating point converged only by true gmin stepping, and with pi's",
        "* planted polarity slip every stepping method failed. Stepping gmin down by 2 rather",
        "* than 10, with 300 Newton iterations allowed, converges in both cases.",
        ".option abstol=1e-10 method=gear gminfactor=2 itl1=300 klu",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(sp) v(sn)",
        "op",
        f"tran 1p {STOP:.4e} 0 {MAX_STEP * 1e12:g}p",
        f"write {raw} v(sp) v(sn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder, corner, leaves=LEAVES):
    """Run folder, the corner's model header and the cell netlists of every model deck.

    Under signoff the header and the netlist are signoff's. Outside it the header is
    built here, and the kit's compiled models are loaded from a .spiceinit in the run
    folder, which ngspice reads first.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if header is None:
        header = folder / "header.spice"
        header.write_text(corner_header(corner))
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        (folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in OSDI))
    source = os.environ.get("SIGNOFF_NETLIST")
    if source is not None:
        cells = [own_cells(Path(source), leaves, folder / "model_cells.spice")]
    else:
        cells = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in leaves]
    missing = [str(cell) for cell in cells if not cell.is_file()]
    if missing:
        raise SystemExit(f"cell netlists missing, run make netlist: {', '.join(missing)}")
    return folder, Path(header), cells


def own_cells(source, leaves, path):
    """The leaves' subcircuits from a bench's netlist, and those they use, into a file of their own.

    Benches hand over netlists with other cells besides, so the model's decks read only these,
    in the leaves' order, in lower case and without comments (ngspice reads names in any case),
    so that every bench writes the same file from the same cells. Every npn13G2 gets selft=0,
    which an extracted netlist leaves out.
    """
    try:
        text, _ = netlist.without_self_heating(source.read_text())
        bodies = netlist.subcircuit_bodies([text])
    except (OSError, netlist.NetlistError) as error:
        raise SystemExit(f"{source}: {error}") from None
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            name = words[1].lower()
            blocks[name] = []
        if name is None or not words or line.lstrip().startswith("*"):
            continue
        blocks[name].append(".ends" if keyword == ".ends" else line.rstrip().lower())
        if keyword == ".ends":
            name = None

    # each leaf, then the subcircuits below it that the netlist defines
    wanted, waiting = [], [leaf.lower() for leaf in leaves]
    while waiting:
        cell = waiting.pop(0)
        if cell in wanted:
            continue
        if cell not in blocks:
            raise SystemExit(f"{source} has no subcircuit {cell}")
        wanted.append(cell)
        used = set()
        for words in bodies[cell][1]:
            positional = [word for word in words[1:] if "=" not in word]
            if words[0][0].lower() == "x" and positional:
                used.add(positional[-1].lower())
        waiting += sorted(used & set(blocks))
    path.write_text("\n".join("\n".join(blocks[cell]) for cell in wanted) + "\n")
    return path


class Run:
    """One deck's ngspice process, started in its run folder."""

    def __init__(self, folder, name, text):
        self.folder, self.name = Path(folder), name
        (self.folder / f"{name}.sp").write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT, env=progress.environment(self.folder))
        self.usage = None

    def wait(self):
        if self.usage is None:
            _, status, self.usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
        return self.process.returncode

    def kill(self):
        # Popen.kill would reap an ngspice that has already ended, and wait4 would then find no child
        if self.usage is None:
            os.kill(self.process.pid, signal.SIGKILL)
            self.wait()

    def cpu_s(self):
        self.wait()
        return self.usage.ru_utime + self.usage.ru_stime


def start(folder, name, text):
    """Write NAME.sp into folder and start ngspice on it."""
    try:
        return Run(folder, name, text)
    except OSError as error:
        raise SystemExit(f"{name}.sp in {folder}: {error}") from None


def finish(run, folder, name):
    """Wait for ngspice and stop with its first errors when it failed."""
    code = run.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith("error")]
    if code != 0 or failed or "simulation(s) aborted" in text:
        tail = "\n".join(failed[:5] or text.splitlines()[-10:])
        raise SystemExit(f"ngspice failed on {name}.sp in {folder} (exit {code}):\n{tail}")
    return run


def pulse_from_raw(raws):
    """The pulse on the 1 ps grid and the time from the bit's launch to its peak in seconds.

    raws holds the run with the first bit one and the run with it zero, in that order.
    """
    grid = None
    outputs = []
    for raw in raws:
        try:
            plot = read_raw(raw)
            time, output = plot["time"], plot["v(sp)"] - plot["v(sn)"]
        except (OSError, RawError, KeyError) as error:
            raise SystemExit(f"{raw}: {error}") from None
        if time[-1] < 0.99 * STOP:
            raise SystemExit(f"{raw}: the transient stopped at {time[-1]:g} s of {STOP:g} s")
        if grid is None:
            grid = np.arange(T_FIRST, time[-1], STEP)
        outputs.append(np.interp(grid, time, output))
    response = (outputs[0] - outputs[1]) / 2
    return from_waveform(grid, response, T_FIRST, T_FIRST + CHANNEL_DELAY), peak_delay(grid, response, T_FIRST)


def start_pulse(folder, header, cells, vcc, vdd, name):
    return start(folder, name, pulse_deck(header, cells, folder / f"{name}.raw", vcc, vdd, PULSE_RUNS[name]))


def run_pulse(folder, corner):
    """Write and run the decks in folder with one ngspice thread each; return the pulse on the 1 ps grid."""
    folder, header, cells = prepare(folder, corner)
    vcc, vdd = supplies(corner)
    runs = [start_pulse(folder, header, cells, vcc, vdd, name) for name in PULSE_RUNS]
    for run, name in zip(runs, PULSE_RUNS):
        finish(run, folder, name)
    return pulse_from_raw([folder / f"{name}.raw" for name in PULSE_RUNS])[0]


def pulse_note(corner):
    return (f"two transistor runs at {corner} of 800 mVppd PRBS7 through spice/channel.spice into the lane's "
            f"front end at CTLE code {CTLE_CODE}, the first bit flipped in the second, with the four samplers "
            "clocked at phase code 0; half the difference of the two at the sampler input, kept from 1 ns "
            "before to 7 ns after its peak")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pulse of the front end on transistors and the corner's parameters")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--params", help="parameter set to write, model/corners/CORNER.json in the project")
    arguments = parser.parse_args(argv)

    volts = run_pulse(arguments.out, arguments.corner)

    # the run folder does not change the result, so it is not written into the set
    command = f"python3 -m model.extract --corner {arguments.corner} --out FOLDER"
    if arguments.params:
        command += f" --params {arguments.params}"
    result = parameters.Params(
        generated_by=command,
        corner=arguments.corner,
        pulse_volts=volts,
        offsets_mv={name: 0.0 for name in parameters.SAMPLERS},
        notes={"pulse": pulse_note(arguments.corner), **parameters.ASSUMPTIONS},
    )
    if arguments.params:
        parameters.save(result, arguments.params)

    peak = int(np.argmax(volts))
    print(f"pulse_peak_mv = {1e3 * volts[peak]:.6g}")
    print(f"pulse_pre_cursor_mv = {1e3 * volts[peak - 100]:.6g}")
    print(f"pulse_post_cursor_mv = {1e3 * volts[peak + 100]:.6g}")
    print(f"cpu_s = {cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
