"""npn13G2 instances in SPICE netlists, and how many keep the kit's self-heating on."""

import argparse
import collections
import os
import pathlib
import re
import sys

# The kit's bipolar subcircuits all default to selft=1.
NPN_SUBCIRCUIT = re.compile(r"^npn13g2[lv]?(_5t)?$", re.IGNORECASE)

# ngspice takes both names as the ground node
GROUND = ("0", "gnd")

# two-terminal elements that the device walk reads
TWO_TERMINAL_ELEMENTS = "rclvi"

Device = collections.namedtuple("Device", "path model nets block cell")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _instance(line):
    """(name, subcircuit, {parameter: text}) of an X line."""
    words = words_of(line)
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return words[0], positional[-1] if positional else "", parameters


def npn_devices(texts, top):
    """(path, Nx, m, block) of every npn13G2 below the subcircuit named top.

    Paths are instance names joined as ngspice joins them, m is the instance's own
    multiplier, and block is the subcircuit of the path's first instance.

    texts hold the .subckt definitions. An instance of a subcircuit not defined there
    (a kit device) ends the walk on that branch.
    """
    bodies, name = {}, None
    for text in texts:
        for line in logical_lines(text):
            keyword = line.split()[0].lower()
            if keyword == ".subckt":
                name = line.split()[1].lower()
                bodies[name] = []
            elif keyword == ".ends":
                name = None
            elif name is not None and line[0] in "xX":
                bodies[name].append(_instance(line))
    if top.lower() not in bodies:
        raise NetlistError(f"no subcircuit {top}")

    found, waiting = [], [("", top.lower(), None)]
    while waiting:
        path, cell, block = waiting.pop(0)
        for instance, subcircuit, parameters in bodies[cell]:
            here = f"{path}.{instance}".lstrip(".").lower()
            if NPN_SUBCIRCUIT.match(subcircuit):
                try:
                    nx, multiplier = float(parameters.get("nx", "1")), float(parameters.get("m", "1"))
                except ValueError:
                    raise NetlistError(f"{here}: Nx={parameters.get('nx')} or m={parameters.get('m')} "
                                       "is not a number") from None
                found.append((here, nx, multiplier, block or top.lower()))
            elif subcircuit.lower() in bodies:
                waiting.append((here, subcircuit.lower(), block or subcircuit.lower()))
    return found


def words_of(line):
    """Words of a logical line, keeping braces and quotes whole and joining name = value."""
    words, current, depth, quote = [], "", 0, ""
    for character in line:
        if quote:
            quote = "" if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and not depth and not quote:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth or quote:
        raise NetlistError(f"unbalanced braces or quotes in: {line}")
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def subcircuit_bodies(texts):
    """{name: (ports, element lines as words)} of every .subckt in the texts, names in lower case."""
    bodies = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            words = words_of(line)
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(".subckt without a name")
                if name is not None:
                    raise NetlistError(f"subcircuit {words[1]} opens inside {name}")
                name = words[1].lower()
                if name in bodies:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                bodies[name] = (ports, [])
            elif keyword == ".ends":
                if name is None:
                    raise NetlistError(".ends outside a subcircuit")
                name = None
            elif keyword == ".global":
                raise NetlistError("the device walk does not follow .global nodes")
            elif name is not None and not keyword.startswith("."):
                bodies[name][1].append(words)
        if name is not None:
            raise NetlistError(f"subcircuit {name} has no .ends")
    return bodies


def device_instances(texts, top, instance, nets):
    """Yield every device below the subcircuit top, instanced as instance on the given nets.

    A device is an instance of a subcircuit not defined in the texts (a kit device) or a
    two-terminal element. Each comes as a Device with its path and its nets named as ngspice
    names them, in lower case, its model, the block (the subcircuit of the path's first
    instance below top, or top itself) and the cell whose definition holds it.
    """
    bodies = subcircuit_bodies(texts)
    top = top.lower()
    if top not in bodies:
        raise NetlistError(f"no subcircuit {top}")
    ports = bodies[top][0]
    if len(nets) != len(ports):
        raise NetlistError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {top}")

    waiting = [(instance.lower(), top, dict(zip(ports, (net.lower() for net in nets))), None)]
    while waiting:
        path, cell, mapping, block = waiting.pop(0)

        def full(net):
            net = net.lower()
            return "0" if net in GROUND else mapping.get(net, f"{path}.{net}")

        for words in bodies[cell][1]:
            here = f"{path}.{words[0].lower()}"
            letter = words[0][0].lower()
            if letter == "x":
                positional = [word for word in words[1:] if "=" not in word]
                if not positional:
                    raise NetlistError(f"{here} names no subcircuit")
                nodes, subcircuit = positional[:-1], positional[-1].lower()
                if subcircuit in bodies:
                    inner = bodies[subcircuit][0]
                    if len(nodes) != len(inner):
                        raise NetlistError(f"{here}: {len(nodes)} nets for the {len(inner)} ports of {subcircuit}")
                    waiting.append((here, subcircuit, dict(zip(inner, map(full, nodes))), block or subcircuit))
                else:
                    yield Device(here, subcircuit, tuple(map(full, nodes)), block or top, cell)
            elif letter in TWO_TERMINAL_ELEMENTS:
                if len(words) < 3:
                    raise NetlistError(f"{here} has fewer than two nets")
                yield Device(here, letter, (full(words[1]), full(words[2])), block or top, cell)
            else:
                raise NetlistError(f"{here}: the device walk does not read {words[0][0].upper()} elements")


def npn_instances(text):
    """(instance, selft) for each subcircuit instance of an npn13G2, selft None when not given."""
    found = []
    for line in logical_lines(text):
        if line[0] not in "xX":
            continue
        name, subcircuit, parameters = _instance(line)
        if not NPN_SUBCIRCUIT.match(subcircuit):
            continue
        selft = None
        if "selft" in parameters:
            try:
                selft = float(parameters["selft"])
            except ValueError:
                raise NetlistError(f"{name}: selft={parameters['selft']} is not a number") from None
        found.append((name, selft))
    return found


def without_self_heating(text):
    """The netlist with selft=0 added to every npn13G2 instance that does not set selft itself.

    Extracted netlists give the kit's npn13G2 its size alone, so a bench that simulates one
    sets selft=0 on its own copy. Continuation lines are joined first, so that a parameter
    on a later line is seen. Returns the text and the number of instances changed.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    changed = 0
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped[:1] not in ("x", "X"):
            continue
        _, subcircuit, parameters = _instance(stripped)
        if NPN_SUBCIRCUIT.match(subcircuit) and "selft" not in parameters:
            lines[index] = line.rstrip() + " selft=0"
            changed += 1
    return "\n".join(lines) + "\n", changed


def own_copy(source, path):
    """A bench's copy of its netlist with selft=0 on every npn13G2; fails on a netlist with none."""
    source, path = pathlib.Path(source), pathlib.Path(path)
    try:
        text, _ = without_self_heating(source.read_text())
    except OSError as error:
        raise NetlistError(f"{source}: {error}") from None
    if not npn_instances(text):
        raise NetlistError(f"{source} holds no npn13G2 instance")
    path.write_text(text)
    return path


def deck_files(deck, root=None):
    """The deck and every file it reaches through .include, in reading order.

    $ROOT in a path is the project's folder, and a relative path is taken from
    the including file's folder. .lib lines name the kit's model files and are
    not followed.
    """
    root = pathlib.Path(root or os.environ.get("ROOT") or pathlib.Path(__file__).resolve().parent.parent)
    files, waiting = [], [pathlib.Path(deck)]
    while waiting:
        path = waiting.pop(0)
        if path in files:
            continue
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        files.append(path)
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            if words[0].lower() not in (".include", ".inc") or len(words) < 2:
                continue
            name = words[1].strip("'\"").replace("$ROOT", str(root))
            included = pathlib.Path(name)
            waiting.append(included if included.is_absolute() else path.parent / included)
    return files


def self_heating_count(paths):
    """Number of npn13G2 instances without selft=0 over the files, and the number read."""
    total, heated = 0, 0
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        for _, selft in npn_instances(path.read_text(errors="replace")):
            total += 1
            heated += selft != 0
    return heated, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?", help="default: run.sp in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    deck = arguments.deck
    if deck is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("rxlane.netlist: give a deck or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        deck = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.sp"
    try:
        heated, total = self_heating_count(deck_files(deck))
    except NetlistError as error:
        print(f"rxlane.netlist: {error}", file=sys.stderr)
        return 1
    print(f"npn_instances = {total}")
    print(f"npn_self_heating = {heated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
