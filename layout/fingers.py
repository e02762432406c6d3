import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

# The kit's sg13_hv_nmos and sg13_hv_pmos hand w, as, ad, ps and pd to PSP 103 as totals over
# the device, and ng as nf. PSP simulates ng fingers of w/ng, each with 1/ng of the junction areas
# and perimeters, and the perimeters include the gate edge, which PSP takes off per finger. So w and
# the four junction values are summed over the fingers and ng is their count, which keeps the drain
# current and the gate capacitance exactly. PSP and the model card give an ng device more bulk,
# well and gate resistance than ng separate fingers, though, and drain and source capacitance at
# 1 MHz moved by up to 16% on six fingers, so compare a merged block with Magic's netlist once.
TRANSISTORS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
SUMMED = ("w", "ng") + JUNCTIONS
AREAS = ("ad", "as")

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
ELEMENT = re.compile(r"^[a-z]\S*$", re.I)
NET = re.compile(r"^[^=\s]+$")


class FingerError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"{where}: not a number: {text}")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        raise FingerError(f"{where}: not a number: {text}") from None
    suffix = (match.group(2) or "").lower()
    return value.scaleb(SCALES[suffix]) if suffix else value


def write_number(value, unit):
    scaled = value.scaleb(-SCALES[unit]).normalize()
    return f"{scaled:f}{unit}"


class Finger:
    def __init__(self, index, name, nodes, model, parameters, where):
        self.index = index
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.parameters = parameters
        missing = [key for key in ("w", "l") + JUNCTIONS if key not in parameters]
        if missing:
            raise FingerError(f"{where}: transistor {name} has no {', '.join(missing)}")
        self.values = {key: number(parameters[key], where) for key in ("w", "l") + JUNCTIONS}
        self.values["ng"] = number(parameters.get("ng", "1"), where)
        if self.values["w"] <= 0 or self.values["l"] <= 0 or self.values["ng"] < 1 or self.values["ng"] != int(self.values["ng"]):
            raise FingerError(f"{where}: transistor {name} has w, l or ng out of range")

    def key(self):
        others = tuple(sorted((key.lower(), value.lower()) for key, value in self.parameters.items() if key.lower() not in SUMMED + ("l",)))
        nets = frozenset((self.drain.lower(), self.source.lower()))
        width = self.values["w"] / self.values["ng"]
        return (self.model.lower(), self.gate.lower(), self.bulk.lower(), nets, self.values["l"], width, others)


def parse_parameters(tokens, where):
    parameters = {}
    for token in tokens:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value or key.lower() in parameters:
            raise FingerError(f"{where}: cannot read parameter {token}")
        parameters[key.lower()] = value
    return parameters


def statements(text):
    """groups physical lines into statements, each a list of line indices with its continuations"""
    groups = []
    for index, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if line.startswith("+"):
            if not groups or groups[-1][1] != "element":
                raise FingerError(f"line {index + 1}: continuation with nothing to continue")
            groups[-1][0].append(index)
        elif not line or line.startswith("*"):
            groups.append(([index], "comment"))
        elif line.startswith("."):
            groups.append(([index], "command"))
        elif ELEMENT.match(line.split()[0]):
            groups.append(([index], "element"))
        else:
            raise FingerError(f"line {index + 1}: cannot read: {raw}")
    return groups


def read_element(lines, indices):
    where = f"line {indices[0] + 1}"
    text = " ".join(lines[i].strip().lstrip("+") for i in indices)
    text = re.split(r"\s[$;]", text, maxsplit=1)[0]
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    named = tokens[1 + len(positional):]
    if any("=" not in token for token in named):
        raise FingerError(f"{where}: positional field after a parameter in {name}")
    parameters = parse_parameters(named, where)
    kind = name[0].lower()
    if kind == "c":
        if not 2 <= len(positional) <= 4 or (len(positional) == 2 and "c" not in parameters):
            raise FingerError(f"{where}: cannot read capacitor {name}")
        for token in positional[2:] + [parameters.get("c", "0")]:
            if token[0] in "0123456789.+-":
                number(token, where)
        return None
    if kind == "x":
        if len(positional) < 2 or not all(NET.match(token) for token in positional):
            raise FingerError(f"{where}: cannot read instance {name}")
        model = positional[-1]
        if TRANSISTORS.match(model):
            if len(positional) != 5:
                raise FingerError(f"{where}: transistor {name} needs four nets")
            return name, positional[:4], model, parameters, where
    return None


def merged_line(group):
    first = group[0]
    totals = {key: sum((finger.values[key] for finger in group), Decimal(0)) for key in ("w", "ng")}
    for key in JUNCTIONS:
        totals[key] = Decimal(0)
    for finger in group:
        same = finger.drain.lower() == first.drain.lower()
        totals["ad" if same else "as"] += finger.values["ad"]
        totals["as" if same else "ad"] += finger.values["as"]
        totals["pd" if same else "ps"] += finger.values["pd"]
        totals["ps" if same else "pd"] += finger.values["ps"]

    fields = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key, value in first.parameters.items():
        if key == "ng":
            continue
        if key in totals:
            value = write_number(totals[key], "p" if key in AREAS else "u")
        fields.append(f"{key}={value}")
        if key == "w":
            fields.append(f"ng={int(totals['ng'])}")
    return " ".join(fields)


def merge(text):
    if not text.strip():
        raise FingerError("the netlist is empty")
    lines = text.splitlines()
    groups = statements(text)
    commands = [lines[indices[0]].split()[0].lower() for indices, kind in groups if kind == "command"]
    if ".subckt" not in commands or ".ends" not in commands:
        raise FingerError("the netlist has no .subckt or no .ends")

    # fingers of one device within each subcircuit
    devices = {}
    owner = {}
    cell = 0
    for position, (indices, kind) in enumerate(groups):
        if kind == "command" and lines[indices[0]].split()[0].lower() in (".subckt", ".ends"):
            cell += 1
        if kind != "element":
            continue
        found = read_element(lines, indices)
        if found:
            finger = Finger(position, *found)
            group = devices.setdefault((cell,) + finger.key(), [])
            group.append(finger)
            owner[position] = group

    output = []
    for position, (indices, kind) in enumerate(groups):
        group = owner.get(position)
        if group is None or len(group) == 1:
            output += [lines[i] for i in indices]
        elif group[0].index == position:
            output.append(merged_line(group))
    return "\n".join(output) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m layout.fingers IN OUT", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        text = source.read_text()
    except OSError as error:
        print(f"fingers: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        result = merge(text)
    except FingerError as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
