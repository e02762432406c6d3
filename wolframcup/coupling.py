import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from wolframcup.cpu import cpu_line

# capacitor models of the kit that are drawn on purpose, never parasitic
DEVICE_MODELS = ("cap_cmim", "cap_rfcmim")

SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")

FIGURE_NAME = re.compile(r"^[a-z_][a-z0-9_]*$", re.IGNORECASE)
NET_NAME = re.compile(r"^[^\s:,=-]+$")

Figure = namedtuple("Figure", "name net others leaves")
Leaf = namedtuple("Leaf", "path cell port")
Extraction = namedtuple("Extraction", "where ports nets capacitors devices")


class CouplingError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix.startswith("meg"):
        value *= 1e6
    elif suffix.startswith("mil"):
        value *= 25.4e-6
    elif suffix:
        if suffix[0] not in SCALES:
            raise CouplingError(f"unknown scale in {text}")
        value *= SCALES[suffix[0]]
    if not math.isfinite(value):
        raise CouplingError(f"not finite: {text}")
    return value


def logical_lines(text):
    """lower-case statements with comments dropped and continuations joined, each with its first line number"""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_parameters(tokens):
    words = []
    parameters = {}
    joined = re.sub(r"\s*=\s*", "=", " ".join(tokens)).split()
    for token in joined:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise CouplingError(f"malformed parameter {token}")
            parameters[key] = value
        else:
            words.append(token)
    return words, parameters


def capacitor(where, tokens):
    """(node, node, farads) of a parasitic capacitor, or (node, node, model) of a drawn device"""
    if len(tokens) < 4:
        raise CouplingError(f"{where}: capacitor without a value: {' '.join(tokens)}")
    name, first, second = tokens[:3]
    words, parameters = split_parameters(tokens[3:])

    if words and words[0][0].isalpha():
        model = words[0]
        if model not in DEVICE_MODELS:
            raise CouplingError(f"{where}: {name} has an unknown value or model {model}")
        return first, second, model

    if len(words) > 1:
        raise CouplingError(f"{where}: {name} has more than one value")
    if words:
        text = words[0]
    else:
        keys = [key for key in ("c", "value", "cap") if key in parameters]
        if len(keys) != 1:
            raise CouplingError(f"{where}: {name} has no value")
        text = parameters[keys[0]]
    try:
        value = spice_number(text) * spice_number(parameters.get("m", "1"))
    except CouplingError as error:
        raise CouplingError(f"{where}: {name}: {error}") from None
    if value < 0:
        raise CouplingError(f"{where}: {name} is negative")
    return first, second, value


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such file")
    statements = logical_lines(path.read_text())

    scopes = {}
    ports = {}
    scope = None
    for number, line in statements:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if scope is not None:
                raise CouplingError(f"{path}:{number}: nested .subckt")
            if len(tokens) < 2:
                raise CouplingError(f"{path}:{number}: .subckt without a name")
            scope = tokens[1]
            words, _ = split_parameters(tokens[2:])
            ports[scope] = set(words)
            scopes[scope] = []
        elif tokens[0] == ".ends":
            if scope is None:
                raise CouplingError(f"{path}:{number}: .ends without .subckt")
            scope = None
        else:
            scopes.setdefault(scope, []).append((number, tokens))
    if scope is not None:
        raise CouplingError(f"{path}: .subckt {scope} is not closed")

    cell = cell.lower()
    if cell not in ports:
        raise CouplingError(f"{path}: no .subckt {cell}")
    return path, cell, ports[cell], scopes[cell]




def read_extraction(path, cell):
    path, cell, ports, statements = read_netlist(path, cell)
    where = f"{path} ({cell})"
    nets = set(ports)
    capacitors = []
    devices = []
    for number, tokens in statements:
        kind = tokens[0][0]
        if kind == "x":
            words, _ = split_parameters(tokens[1:])
            nets.update(words[:-1])
            if words and words[-1] in DEVICE_MODELS:
                devices.append((tokens[0], words[-1], tuple(words[:-1])))
            continue
        if kind in "rl":
            nets.update(tokens[1:3])
            continue
        if kind != "c":
            continue
        first, second, value = capacitor(f"{path}:{number}", tokens)
        nets.update((first, second))
        if isinstance(value, str):
            devices.append((tokens[0], value, (first, second)))
        else:
            capacitors.append((first, second, value))
    if not capacitors:
        raise CouplingError(f"{where}: no parasitic capacitor")
    return Extraction(where, ports, nets, capacitors, devices)


def between(extraction, net, others):
    others = set(others)
    total = 0.0
    for first, second, value in extraction.capacitors:
        if (first == net and second in others) or (second == net and first in others):
            total += value
    return total


def attached(extraction, net):
    # a capacitor from a net to itself holds no charge
    return sum(value for first, second, value in extraction.capacitors
               if (first == net) != (second == net))


def parse_net(text, figure):
    if not NET_NAME.match(text):
        raise CouplingError(f"malformed figure {figure}: bad net name '{text}'")
    return text.lower()


def parse_figure(text):
    """NAME=NET, NAME=NET:OTHER[,OTHER...] or NAME=NET-FILE:SUBCKT:PORT[-FILE:SUBCKT:PORT...]"""
    name, equals, body = text.partition("=")
    if not equals or not FIGURE_NAME.match(name):
        raise CouplingError(f"malformed figure {text}: no NAME= in front")
    fields = body.split(":")

    if len(fields) == 1:
        return Figure(name, parse_net(body, text), None, ())

    if len(fields) == 2:
        net = parse_net(fields[0], text)
        others = [parse_net(other, text) for other in fields[1].split(",")]
        if len(set(others)) != len(others):
            raise CouplingError(f"malformed figure {text}: a net listed twice")
        if net in others:
            raise CouplingError(f"malformed figure {text}: {net} against itself")
        return Figure(name, net, tuple(others), ())

    # nets, cells and ports hold no '-' or ':', so each '-' that ends a
    # net or a port starts a path, and a path may hold '-' of its own
    if len(fields) % 2 == 0:
        raise CouplingError(f"malformed figure {text}: leaves need FILE:SUBCKT:PORT")
    net, dash, path = fields[0].partition("-")
    if not dash:
        raise CouplingError(f"malformed figure {text}: leaves need NET-FILE:SUBCKT:PORT")
    net = parse_net(net, text)
    leaves = []
    for index in range(1, len(fields), 2):
        last = index + 2 == len(fields)
        port, dash, following = fields[index + 1].partition("-")
        if not path or bool(dash) == last:
            raise CouplingError(f"malformed figure {text}: leaves need FILE:SUBCKT:PORT joined by '-'")
        leaves.append(Leaf(path, parse_net(fields[index], text), parse_net(port, text)))
        path = following
    return Figure(name, net, None, tuple(leaves))


def leaf_key(leaf):
    return str(Path(leaf.path).resolve()), leaf.cell


def measure(path, cell, figures):
    """(name, farads) of each figure in order, and the drawn devices left out"""
    if not figures:
        raise CouplingError("no figure to print")
    names = [figure.name.lower() for figure in figures]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CouplingError(f"figure named twice: {', '.join(repeated)}")

    macro = read_extraction(path, cell)
    leaves = {}
    for figure in figures:
        for leaf in figure.leaves:
            if leaf_key(leaf) not in leaves:
                leaves[leaf_key(leaf)] = read_extraction(leaf.path, leaf.cell)

    missing = []
    watched = {}
    for figure in figures:
        for net in (figure.net,) + (figure.others or ()):
            if net not in macro.nets:
                missing.append(f"{macro.where}: no net {net}")
        watched.setdefault(macro.where, set()).add(figure.net)
        for leaf in figure.leaves:
            extraction = leaves[leaf_key(leaf)]
            if leaf.port not in extraction.ports:
                missing.append(f"{extraction.where}: no port {leaf.port}")
            watched.setdefault(extraction.where, set()).add(leaf.port)
    if missing:
        raise CouplingError("; ".join(dict.fromkeys(missing)))

    results = []
    for figure in figures:
        if figure.others is not None:
            value = between(macro, figure.net, figure.others)
        else:
            value = attached(macro, figure.net)
            for leaf in figure.leaves:
                value -= attached(leaves[leaf_key(leaf)], leaf.port)
        results.append((figure.name, value))

    devices = []
    for extraction in [macro] + list(leaves.values()):
        nets = watched.get(extraction.where, set())
        for name, model, terminals in extraction.devices:
            if nets.intersection(terminals):
                devices.append(f"{name} ({model}) {' '.join(terminals)} in {extraction.where}")
    return results, devices


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CouplingError(message)


def main(argv=None):
    parser = Parser(
        prog="python3 -m wolframcup.coupling",
        description="Parasitic capacitance of an extracted flat netlist, in fF, one line a figure.",
        epilog="FIGURE is NAME=NET (all on NET), NAME=NET:OTHER[,OTHER...] (NET to the OTHER nets together) "
               "or NAME=NET-FILE:SUBCKT:PORT[-FILE:SUBCKT:PORT...] (all on NET less all on PORT in each "
               "leaf netlist). Net, cell and port names hold no '-', ':', ',' or '='; a FILE may hold '-'.",
    )
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("figures", nargs="*", metavar="FIGURE")
    try:
        args = parser.parse_args(argv)
        figures = [parse_figure(text) for text in args.figures]
        results, devices = measure(args.netlist, args.cell, figures)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for device in devices:
        print(f"note: left out the device {device}", file=sys.stderr)
    for name, value in results:
        print(f"{name} = {value * 1e15:.4f}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
