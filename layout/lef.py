import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

if __package__:
    from .kit import LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2
else:
    from kit import LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2

# routing layers of the kit, by LEF name, with their GDS layer numbers
LAYERS = {
    "Metal1": METAL1[0],
    "Metal2": METAL2[0],
    "Metal3": METAL3[0],
    "Metal4": METAL4[0],
    "Metal5": METAL5[0],
    "TopMetal1": TOPMETAL1[0],
    "TopMetal2": TOPMETAL2[0],
}
PIN_DATATYPE = 2

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    net: str
    direction: str
    use: str
    layer: str
    box: db.DBox


def check_pin(pin):
    if not re.fullmatch(r"[^\s;#\"]+", pin.net or ""):
        raise LefError(f"pin net name {pin.net!r} is not a LEF name")
    if pin.layer not in LAYERS:
        raise LefError(f"pin {pin.net}: unknown layer {pin.layer}, not one of {', '.join(LAYERS)}")
    if pin.direction not in DIRECTIONS:
        raise LefError(f"pin {pin.net}: direction {pin.direction} is not one of {', '.join(DIRECTIONS)}")
    if pin.use not in USES:
        raise LefError(f"pin {pin.net}: use {pin.use} is not one of {', '.join(USES)}")
    if pin.box.empty() or pin.box.width() <= 0 or pin.box.height() <= 0:
        raise LefError(f"pin {pin.net}: empty rectangle {pin.box}")


def draw_pin(drawing, pin):
    check_pin(pin)
    number = LAYERS[pin.layer]
    drawing.top.shapes(drawing.layer((number, 0))).insert(pin.box)
    drawing.top.shapes(drawing.layer((number, PIN_DATATYPE))).insert(pin.box)
    centre = pin.box.center()
    drawing.top.shapes(drawing.layer((number, LABEL_DATATYPE))).insert(db.DText(pin.net, centre.x, centre.y))


# technology LEF

@dataclass(frozen=True)
class Technology:
    units: int
    spacing: dict
    layers: frozenset


def tech_path(tech=None):
    if tech is not None:
        return Path(tech)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set, so the kit's technology LEF can't be found")
    return Path(root) / TECH_LEF


# statements that open a block and carry no ';', by their token count
OPENERS = {"UNITS": 1, "MACRO": 2, "PIN": 2, "PORT": 1, "OBS": 1}


def statements(text):
    """LEF text as lists of tokens, one a statement: up to ';', or a block's opening or END line"""
    found, current = [], []
    for line in text.splitlines():
        tokens = re.findall(r'"[^"]*"|;|[^\s;]+', line.split("#", 1)[0])
        if not current and tokens and ";" not in tokens and (tokens[0] == "END" or OPENERS.get(tokens[0]) == len(tokens)):
            found.append(tokens)
            continue
        for token in tokens:
            if token == ";":
                found.append(current)
                current = []
            else:
                current.append(token)
    if current:
        found.append(current)
    return found


def read_technology(tech=None):
    path = tech_path(tech)
    if not path.is_file():
        raise LefError(f"{path}: technology LEF not found")
    text = path.read_text()

    units = re.search(r"^\s*DATABASE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise LefError(f"{path}: no UNITS DATABASE MICRONS")

    blocks = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        blocks[match.group(1)] = match.group(2)

    # the kit gives Metal1 to Metal5 their spacing only in a SPACINGTABLE, so the least entry is taken
    spacing = {}
    for name in LAYERS:
        if name not in blocks:
            raise LefError(f"{path}: no LAYER {name}")
        values = []
        for tokens in statements(blocks[name]):
            if len(tokens) == 2 and tokens[0] == "SPACING":
                values.append(_number(tokens[1], path, name))
            elif tokens[:2] == ["SPACINGTABLE", "PARALLELRUNLENGTH"]:
                values += _table(tokens, path, name)
        if not values:
            raise LefError(f"{path}: layer {name} has no SPACING")
        spacing[name] = min(values)
    return Technology(int(units.group(1)), spacing, frozenset(blocks))


def _number(text, path, where):
    try:
        return float(text)
    except ValueError:
        raise LefError(f"{path}: {where}: not a number: {text}") from None


def _table(tokens, path, name):
    """every spacing of a PARALLELRUNLENGTH table"""
    try:
        first = tokens.index("WIDTH")
    except ValueError:
        raise LefError(f"{path}: layer {name}: SPACINGTABLE without WIDTH rows") from None
    lengths = len(tokens[2:first])
    rows = tokens[first:]
    if lengths == 0 or len(rows) % (lengths + 2):
        raise LefError(f"{path}: layer {name}: SPACINGTABLE rows do not match its {lengths} lengths")
    values = []
    for start in range(0, len(rows), lengths + 2):
        if rows[start] != "WIDTH":
            raise LefError(f"{path}: layer {name}: SPACINGTABLE row without WIDTH")
        values += [_number(value, path, name) for value in rows[start + 2:start + 2 + lengths]]
    return values


def spacings(tech=None):
    return read_technology(tech).spacing


# writer

def write_lef(path, macro, outline, pins, tech=None):
    technology = read_technology(tech)
    scale = technology.units

    def grid(value, what):
        units = round(value * scale)
        if abs(units - value * scale) > 1e-6:
            raise LefError(f"{what}: {value} is off the {1 / scale} um database grid")
        return units

    def integer_box(box, what):
        return db.Box(*(grid(value, what) for value in (box.left, box.bottom, box.right, box.top)))

    if outline.empty() or outline.width() <= 0 or outline.height() <= 0:
        raise LefError(f"{macro}: empty outline")
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{macro}: the outline's lower left is at {outline.left}, {outline.bottom}, not at 0 0")
    whole = integer_box(outline, f"{macro} outline")

    boxes = []
    for pin in pins:
        check_pin(pin)
        box = integer_box(pin.box, f"pin {pin.net}")
        if not box.inside(whole):
            raise LefError(f"pin {pin.net} on {pin.layer} at {pin.box} is outside the outline {outline}")
        if box.left != whole.left and box.bottom != whole.bottom and box.right != whole.right and box.top != whole.top:
            raise LefError(f"pin {pin.net} on {pin.layer} at {pin.box} does not reach the outline's edge")
        boxes.append((pin, box))

    # pins of one net
    nets = {}
    for pin, box in boxes:
        first = nets.setdefault(pin.net, (pin, []))[0]
        if (first.direction, first.use) != (pin.direction, pin.use):
            raise LefError(f"pin {pin.net}: rectangles with different DIRECTION or USE")
        nets[pin.net][1].append((pin.layer, box))
    for k, (pin, box) in enumerate(boxes):
        for other, other_box in boxes[k + 1:]:
            if pin.layer == other.layer and pin.net != other.net and box.touches(other_box):
                raise LefError(f"pins {pin.net} and {other.net} overlap on {pin.layer}")

    def number(units):
        return format(Decimal(units) / Decimal(scale), "f")

    def rect(box):
        return " ".join(number(value) for value in (box.left, box.bottom, box.right, box.top))

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {scale} ;",
        "END UNITS",
        "",
        f"MACRO {macro}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro} 0 0 ;",
        f"  SIZE {number(whole.width())} BY {number(whole.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for net, (pin, shapes) in nets.items():
        lines += [f"  PIN {net}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for layer in LAYERS:
            on_layer = [box for name, box in shapes if name == layer]
            if on_layer:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {rect(box)} ;" for box in on_layer]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer in LAYERS:
        space = grid(technology.spacing[layer], f"{layer} spacing")
        kept = db.Region()
        for pin, box in boxes:
            if pin.layer == layer:
                kept.insert(box.enlarged(space, space))
        obstruction = (db.Region(whole) - kept).merged()
        pieces = obstruction.decompose_trapezoids_to_region(db.Polygon.TD_simple)
        if pieces.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        for polygon in pieces.each():
            if not polygon.is_box():
                raise LefError(f"{macro}: obstruction on {layer} is not made of rectangles")
            lines.append(f"      RECT {rect(polygon.bbox())} ;")
    lines += ["  END", f"END {macro}", "", "END LIBRARY", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# reader and coverage

@dataclass
class Abstract:
    macro: str
    size: tuple
    pins: dict
    kinds: dict
    obstructions: dict


def read_lef(lef_path, tech=None):
    """the macro of a LEF abstract

    Gives its size in um, its pins as net -> {layer: [DBox]}, each net's (DIRECTION, USE), and its
    obstructions as layer -> [DBox].
    """
    technology = read_technology(tech)
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise LefError(f"{lef_path}: not found")
    found = iter(statements(lef_path.read_text()))

    def fail(message):
        raise LefError(f"{lef_path}: {message}")

    def following(where):
        tokens = next(found, None)
        if tokens is None:
            fail(f"{where} ends early")
        return tokens

    def geometry(shapes, where):
        layer = None
        while (tokens := following(where)) != ["END"]:
            if tokens[:1] == ["LAYER"] and len(tokens) == 2:
                layer = tokens[1]
                if layer not in technology.layers:
                    fail(f"{where}: unknown layer {layer}")
                shapes.setdefault(layer, [])
            elif tokens[:1] == ["RECT"]:
                if layer is None:
                    fail(f"{where}: RECT before any LAYER")
                if len(tokens) != 5:
                    fail(f"{where}: RECT needs four values: {' '.join(tokens)}")
                shapes[layer].append(db.DBox(*(_number(value, lef_path, where) for value in tokens[1:])))
            else:
                fail(f"{where}: unparsed statement: {' '.join(tokens) or ';'}")

    def pin(net):
        where = f"PIN {net}"
        shapes = pins.setdefault(net, {})
        direction, use = None, None
        while (tokens := following(where)) != ["END", net]:
            if tokens[:1] == ["DIRECTION"] and len(tokens) == 2:
                direction = tokens[1]
            elif tokens[:1] == ["USE"] and len(tokens) == 2:
                use = tokens[1]
            elif tokens[:1] == ["SHAPE"] and len(tokens) == 2:
                pass
            elif tokens == ["PORT"]:
                geometry(shapes, where)
            else:
                fail(f"{where}: unparsed statement: {' '.join(tokens) or ';'}")
        kinds[net] = (direction, use)

    macro, size = None, None
    pins, kinds, obstructions = {}, {}, {}
    for tokens in found:
        head = tokens[:1]
        if head in (["VERSION"], ["BUSBITCHARS"], ["DIVIDERCHAR"]):
            continue
        if tokens == ["UNITS"]:
            while (tokens := following("UNITS")) != ["END", "UNITS"]:
                if tokens[:2] != ["DATABASE", "MICRONS"]:
                    fail(f"UNITS: unparsed statement: {' '.join(tokens) or ';'}")
            continue
        if tokens == ["END", "LIBRARY"]:
            break
        if macro is not None or head != ["MACRO"] or len(tokens) != 2:
            fail(f"unparsed statement outside a MACRO: {' '.join(tokens) or ';'}")
        macro = tokens[1]
        while (tokens := following(f"MACRO {macro}")) != ["END", macro]:
            head = tokens[:1]
            if head == ["SIZE"]:
                if len(tokens) != 4 or tokens[2] != "BY":
                    fail(f"SIZE needs w BY h: {' '.join(tokens)}")
                size = (_number(tokens[1], lef_path, "SIZE"), _number(tokens[3], lef_path, "SIZE"))
            elif head == ["ORIGIN"]:
                if len(tokens) != 3 or any(_number(value, lef_path, "ORIGIN") != 0 for value in tokens[1:]):
                    fail(f"only ORIGIN 0 0 is read: {' '.join(tokens)}")
            elif head in (["CLASS"], ["FOREIGN"], ["SYMMETRY"], ["SITE"]):
                pass
            elif head == ["PIN"] and len(tokens) == 2:
                pin(tokens[1])
            elif tokens == ["OBS"]:
                geometry(obstructions, "OBS")
            else:
                fail(f"MACRO {macro}: unparsed statement: {' '.join(tokens) or ';'}")

    if macro is None:
        fail("no MACRO")
    if size is None:
        fail(f"MACRO {macro} has no SIZE")
    return Abstract(macro, size, pins, kinds, obstructions)


def uncovered(lef_path, tech=None):
    """area in um2 of the outline on each layer, Metal1 to TopMetal2, under no OBS, PIN or spacing around a PIN"""
    technology = read_technology(tech)
    abstract = read_lef(lef_path, tech)
    scale = technology.units
    outline = db.Region(db.DBox(0, 0, *abstract.size).to_itype(1 / scale))
    result = {}
    for layer in LAYERS:
        if not abstract.obstructions.get(layer):
            result[layer] = outline.area() / scale ** 2
            continue
        space = round(technology.spacing[layer] * scale)
        covered = db.Region()
        for box in abstract.obstructions[layer]:
            covered.insert(box.to_itype(1 / scale))
        for shapes in abstract.pins.values():
            for box in shapes.get(layer, []):
                covered.insert(box.to_itype(1 / scale).enlarged(space, space))
        result[layer] = (outline - covered).area() / scale ** 2
    return result
