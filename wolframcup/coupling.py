import argparse
import math
import re
import sys
from pathlib import Path

SUMMING_NODE = "sum"
NEIGHBOURS = ("out", "p1")

# capacitor models of the kit that are drawn on purpose, never parasitic
DEVICE_MODELS = ("cap_cmim", "cap_rfcmim")

SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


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


def read_netlist(path, cell=None):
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

    if cell is not None:
        cell = cell.lower()
        if cell not in ports:
            raise CouplingError(f"{path}: no .subckt {cell}")
        chosen = cell
    else:
        names = list(ports)
        if len(names) > 1:
            raise CouplingError(f"{path}: several subcircuits ({', '.join(names)}), name the cell")
        chosen = names[0] if names else None
    return path, chosen, ports.get(chosen, set()), scopes.get(chosen, [])


def couplings(path, cell=None):
    path, chosen, nets, statements = read_netlist(path, cell)
    nets = set(nets)
    totals = {neighbour: 0.0 for neighbour in NEIGHBOURS}
    devices = []
    found = 0
    for number, tokens in statements:
        kind = tokens[0][0]
        if kind == "x":
            words, _ = split_parameters(tokens[1:])
            nets.update(words[:-1])
            if words and words[-1] in DEVICE_MODELS and SUMMING_NODE in words[:-1]:
                devices.append(f"{tokens[0]} ({words[-1]}) {' '.join(words[:-1])}")
            continue
        if kind != "c":
            continue
        first, second, value = capacitor(f"{path}:{number}", tokens)
        nets.update((first, second))
        if isinstance(value, str):
            if SUMMING_NODE in (first, second):
                devices.append(f"{tokens[0]} ({value}) {first} {second}")
            continue
        found += 1
        pair = {first, second}
        for neighbour in NEIGHBOURS:
            if pair == {SUMMING_NODE, neighbour}:
                totals[neighbour] += value

    where = f"{path}" + (f" ({chosen})" if chosen else "")
    if found == 0:
        raise CouplingError(f"{where}: no parasitic capacitor")
    missing = [net for net in (SUMMING_NODE,) + NEIGHBOURS if net not in nets]
    if missing:
        raise CouplingError(f"{where}: no net {', '.join(missing)}")
    return totals, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wolframcup.coupling")
    parser.add_argument("netlist")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)
    try:
        totals, devices = couplings(args.netlist, args.cell)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for device in devices:
        print(f"note: left out the device {device}", file=sys.stderr)
    sum_out = totals["out"] * 1e15
    sum_p1 = totals["p1"] * 1e15
    print(f"sum_out_ff = {sum_out:.4f}")
    print(f"sum_p1_ff = {sum_p1:.4f}")
    print(f"sum_coupling_ff = {sum_out + sum_p1:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
