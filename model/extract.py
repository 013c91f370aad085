"""Front-end pulse response from a transistor run, and the corner's parameter set."""

import argparse
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import params as parameters
from model.pulse import from_waveform, peak_delay
from rxlane.stimulus import DRIVER_EDGE, DRIVER_OPEN_VOLTS, T_FIRST, UNIT_INTERVAL, far_end_driver
from rxlane.rawfile import RawError, read_raw

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("rx_pad", "rx_term", "ctle1", "ctle2")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

CTLE_CODE = 3
CHANNEL_DELAY = 2.4e-9
STOP = T_FIRST + 12e-9



def front_end():
    """Deck lines of the pads, the termination and both CTLE stages at CTLE_CODE, with CAL low."""
    peak = CTLE_CODE & 1, (CTLE_CODE >> 1) & 1
    return [
        f"* CTLE code {CTLE_CODE}, CAL low",
        f"vpeak0 PEAK0 0 {{{peak[0]}*vdd}}",
        f"vpeak1 PEAK1 0 {{{peak[1]}*vdd}}",
        "vcal CAL 0 0",
        "",
        "xpadp RXP VCC_FE 0 rx_pad",
        "xpadn RXN VCC_FE 0 rx_pad",
        "xterm RXP RXN VTERM VCC_FE 0 rx_term",
        "xctle1 RXP RXN MIDP MIDN PEAK0 CAL VTERM VBN VCC_FE VDD_FE 0 ctle1",
        "xctle2 MIDP MIDN OUTP OUTN PEAK1 VBN VCC_FE VDD_FE 0 ctle2",
    ]

def corner_row(corner):
    """The corner's row of signoff/lane.limits.toml."""
    table = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    rows = [row for row in table.get("corner", []) if row.get("name") == corner]
    if not rows:
        raise SystemExit(f"signoff/lane.limits.toml has no corner {corner}")
    return rows[0]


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


def bit_pwl(sign):
    """One side of the far-end driver sending one isolated +1 bit from rest, as the lane deck drives it."""
    level = sign * DRIVER_OPEN_VOLTS
    points = [
        (0.0, 0.0),
        (T_FIRST - DRIVER_EDGE / 2, 0.0),
        (T_FIRST + DRIVER_EDGE / 2, level),
        (T_FIRST + UNIT_INTERVAL - DRIVER_EDGE / 2, level),
        (T_FIRST + UNIT_INTERVAL + DRIVER_EDGE / 2, 0.0),
    ]
    return " ".join(f"{time:.4e} {volts:.3f}" for time, volts in points)


def pulse_deck(header, cells, raw):
    lines = [
        "* front-end pulse: one bit through the channel, pads, termination and both CTLE stages",
        f".include {header}",
        *(f".include {cell}" for cell in cells),
        f".include {ROOT / 'spice' / 'channel.spice'}",
        "",
        "* supplies, not named vcc or vdd because those are the corner's parameters",
        "vvcc VCC_FE 0 {vcc}",
        "vvdd VDD_FE 0 {vdd}",
        "",
        "* tail bias from a unit NMOS, as in benches/frontend.sp",
        "vbias VDD_BIAS 0 {vdd}",
        "ibias VDD_BIAS VBN 100u",
        "xmbias VBN VBN 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1",
        "",
        *far_end_driver(bit_pwl(1), bit_pwl(-1)),
        "xchannel TXP TXN RXP RXN channel",
        "",
        *front_end(),
        "",
        "* The four samplers and the bus wire are stood in for by 120 fF a side, as in the",
        "* front-end bench, so the pulse leaves out the samplers' own input currents.",
        "cloadp OUTP 0 120f",
        "cloadn OUTN 0 120f",
        "",
        ".option abstol=1e-10 method=gear",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(outp) v(outn)",
        "op",
        f"tran 1p {STOP:.4e} 0 2p",
        f"write {raw} v(outp) v(outn)",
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
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is not None:
        cells = [Path(netlist)]
    else:
        cells = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in leaves]
    missing = [str(cell) for cell in cells if not cell.is_file()]
    if missing:
        raise SystemExit(f"cell netlists missing, run make netlist: {', '.join(missing)}")
    return folder, Path(header), cells


def start(folder, name, text):
    """Write NAME.sp into folder and start ngspice on it."""
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def finish(process, folder, name):
    """Wait for ngspice and stop with its first errors when it failed."""
    code = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith("error")]
    if code != 0 or failed or "simulation(s) aborted" in text:
        tail = "\n".join(failed[:5] or text.splitlines()[-10:])
        raise SystemExit(f"ngspice failed on {name}.sp in {folder} (exit {code}):\n{tail}")


def pulse_from_raw(raw):
    """The pulse on the 1 ps grid, and the time from the bit's launch to its peak in seconds."""
    try:
        plot = read_raw(raw)
        time, output = plot["time"], plot["v(outp)"] - plot["v(outn)"]
    except (OSError, RawError, KeyError) as error:
        raise SystemExit(f"{raw}: {error}") from None
    if time[-1] < 0.99 * STOP:
        raise SystemExit(f"the transient stopped at {time[-1]:g} s of {STOP:g} s")
    return from_waveform(time, output, T_FIRST, T_FIRST + CHANNEL_DELAY), peak_delay(time, output, T_FIRST)


def start_pulse(folder, header, cells):
    raw = folder / "pulse.raw"
    raw.unlink(missing_ok=True)
    return start(folder, "pulse", pulse_deck(header, cells, raw))


def run_pulse(folder, corner):
    """Write and run the deck in folder with one ngspice thread; return the pulse on the 1 ps grid."""
    folder, header, cells = prepare(folder, corner)
    finish(start_pulse(folder, header, cells), folder, "pulse")
    return pulse_from_raw(folder / "pulse.raw")[0]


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
        notes={
            "pulse": f"transistor run at {arguments.corner} of one 800 mVppd bit through spice/channel.spice, "
                     f"rx_pad, rx_term, ctle1 and ctle2 at CTLE code {CTLE_CODE}, differential at ctle2's output, "
                     "loaded by 120 fF a side in place of the samplers and the bus wire, "
                     "kept from 1 ns before to 7 ns after its peak",
            **parameters.ASSUMPTIONS,
        },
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
