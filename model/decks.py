"""The lane deck's own lines around the samplers, cut out for the model's decks."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LANE = ROOT / "spice" / "rx_lane.spice"
COMPOSITES = ("sampler", "div2")
NAME = "model_lane"

# Everything that loads ctle2, DCK and ECK in the lane: the bias cell, the front end, both
# interpolators on one ck_inbuf pair, both clk_buf, the four samplers, the first divider and
# the wire estimates on those nets. The stages behind the samplers and the divider stay out.
KEPT = (
    "xbias",
    "xpadp", "xpadn", "xterm", "xctle1", "xctle2",
    "xckinbufi", "xckinbufq", "xpidata", "xpiedge", "xbufdata", "xbufedge",
    "xsampd0", "xsampd1", "xsampe0", "xsampe1",
    "xdivide2",
    "cwiresp", "cwiresn", "cwiredckp", "cwiredckn", "cwireeckp", "cwireeckn", "cwirectp", "cwirectn",
    "cwires0p", "cwires0n", "cwires1p", "cwires1n", "cwiret0p", "cwiret0n", "cwiret1p", "cwiret1n",
    "cwirei2p", "cwirei2n", "cwireq2p", "cwireq2n",
)

# The decks join VBN's two halves. VBN's wire carries no current, and with its 26 ohm in the
# decks the pulse deck's operating point failed on two copies with a planted slip.
JOINED = {"VBN_FRONT": "VBN", "VBN_BACK": "VBN"}

# inner nets brought out to be probed
PROBES = ("SP", "SN", "DCKP", "DCKN", "ECKP", "ECKN", "S0P", "S0N", "S1P", "S1N")

# the lane deck's names for the supplies, which must not be vcc or vdd
SUPPLIES = {"VCC": "VCC_LANE", "VDD": "VDD_LANE", "VSS": "0"}

# the sweeps' codes: phase 0, CTLE code 3 and every trim in the middle
STATIC_CODES = {"phase": 0, "ctle": 3, "trim_d0": 16, "trim_d1": 16, "trim_e0": 16, "trim_e1": 16}


class DeckError(ValueError):
    pass


def statements(text):
    """SPICE statements with their continuation lines joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise DeckError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def lane_subcircuit(text, name="rx_lane"):
    """Ports and body statements of one subcircuit of a netlist."""
    ports, body, inside = None, [], False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            return ports, body
        elif inside:
            body.append(statement)
    raise DeckError(f"no whole subcircuit {name} in the netlist")


def cut(text, kept=KEPT, probes=PROBES):
    """Subcircuit of the lane's statements named in kept, and its ports in the deck's order.

    The ports are the lane's own, where a kept statement uses them, then the probed nets.
    """
    ports, body = lane_subcircuit(text)
    found = {statement.split()[0].lower(): statement for statement in body}
    missing = [name for name in kept if name not in found]
    if missing:
        raise DeckError(f"the lane deck has no {', '.join(missing)}")
    lines = [" ".join(JOINED.get(word, word) for word in found[name].split()) for name in kept]
    nets = {word for line in lines for word in line.split()[1:]}
    outer = [port for port in ports if port in nets]
    absent = [net for net in probes if net not in nets]
    if absent:
        raise DeckError(f"the kept lines do not reach {', '.join(absent)}")
    header = f".subckt {NAME} " + " ".join(outer + list(probes))
    return [header, *lines, f".ends {NAME}"], outer + list(probes)


def instance(ports):
    """The instance line of the cut, its supplies on the lane deck's nets."""
    return "xlane " + " ".join(SUPPLIES.get(port, port) for port in ports) + f" {NAME}"


def lane_lines(header, cells):
    """Includes, the cut subcircuit and its instance for a model deck."""
    try:
        subcircuit, ports = cut(LANE.read_text())
    except (OSError, DeckError) as error:
        raise SystemExit(f"{LANE}: {error}") from None
    lines = [f".include {header}", *(f".include {cell}" for cell in cells)]
    lines += [f".include {ROOT / 'spice' / name}.spice" for name in COMPOSITES]
    lines += ["", "* the lane deck's lines around the samplers", *subcircuit, "", instance(ports)]
    return lines


def supplies():
    return [
        "* supplies, not named vcc or vdd because those are the corner's parameters",
        "vvcc VCC_LANE 0 {vcc}",
        "vvdd VDD_LANE 0 {vdd}",
    ]
