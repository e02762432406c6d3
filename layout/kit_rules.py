import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_LIMIT_UM = 20.0

# sides of the polygon that stands in for a circle in the LU.b dilation
CIRCLE_SIDES = 256

# how far past the required space a wide line looks for its nearest neighbour
WINDOW_UM = 10.0


class KitRulesError(RuntimeError):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = (
    WideRule("metal1_wide", (METAL1,), 0.3, 1.0, 0.22),
    WideRule("metal1_wide_long", (METAL1,), 10.0, 10.0, 0.6),
    WideRule("metal25_wide", (METAL2, METAL3, METAL4, METAL5), 0.39, 1.0, 0.24),
    WideRule("metal25_wide_long", (METAL2, METAL3, METAL4, METAL5), 10.0, 10.0, 0.6),
    WideRule("topmetal2_wide", (TOPMETAL2,), 5.0, 50.0, 5.0),
)


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise KitRulesError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise KitRulesError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRulesError(f"{path}: cannot be read as a layout: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise KitRulesError(f"{path}: expected one top cell, found {names}")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise KitRulesError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise KitRulesError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def nplus_and_ties(layout, cell):
    """N+ Activ and substrate ties in the p-substrate, as the kit's DRC deck derives nact_fet and ptap"""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(activ.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell

    # the deck accepts any P+ Activ in the substrate as a tie; a tie here must also hold a contact
    ties = ((activ & psd) & pwell).interacting(region(layout, cell, CONT))
    return nplus.merged(), ties.merged()


def circle(radius):
    """corners on the circle, so the dilation lies inside the true one and the distance errs long"""
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    reach = (ties.minkowski_sum(circle(radius)) + ties).merged()
    return nplus - reach


def lu_b_distance(layout, cell):
    """largest distance from any N+ point to the nearest tie, in um, and where it is"""
    nplus, ties = nplus_and_ties(layout, cell)
    if nplus.is_empty():
        return None, None, 0
    if ties.is_empty():
        raise KitRulesError(f"cell {cell.name} has N+ Activ outside an n-well and no substrate tie")

    low = 0
    box = (nplus + ties).bbox()
    high = int(math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_SIDES))) + 1
    if not uncovered(nplus, ties, high).is_empty():
        raise KitRulesError("LU.b search did not cover the N+ area")

    # bisect to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    worst = uncovered(nplus, ties, low).bbox().center()
    dbu = layout.dbu
    return high * dbu, (worst.x * dbu, worst.y * dbu), nplus.count()


def wide_margin(layout, cell, rule):
    """count of wide lines and the smallest space less the required space, in um (None without a neighbour)"""
    dbu = layout.dbu
    half_width = round(rule.width_um / 2 / dbu)
    required = round(rule.space_um / dbu)
    window = round(WINDOW_UM / dbu)

    # a parallel run must be longer than the rule's, as in the deck
    run = round(rule.run_um / dbu) + 1

    lines = 0
    smallest = None
    for layer in rule.layers:
        metal = region(layout, cell, layer).merged()
        wide = metal.sized(-half_width).sized(half_width)
        lines += wide.count()
        if wide.is_empty():
            continue

        # look at the deck's own reach first, and wider only where it finds nothing. Shielding stays
        # off because a wide line in both inputs would otherwise hide its wide neighbours.
        for reach in (required, required + window):
            pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, run, None, False)
            if not pairs.is_empty():
                break
        if pairs.is_empty():
            continue
        space = min(pair.distance() for pair in pairs.each())
        if smallest is None or space - required < smallest:
            smallest = space - required

    return lines, None if smallest is None else smallest * dbu


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures = {}
    notes = []

    distance, worst, areas = lu_b_distance(layout, cell)
    figures["lu_b_areas"] = areas
    figures["activ_areas"] = region(layout, cell, ACTIV).merged().count()
    if distance is None:
        notes.append("LU.b: no N+ Activ outside an n-well")
    else:
        figures["lu_b_max_um"] = distance
        figures["lu_b_margin_um"] = LU_B_LIMIT_UM - distance
        notes.append(f"LU.b: farthest N+ near ({worst[0]:.3f}, {worst[1]:.3f}) um")

    margins = []
    for rule in WIDE_RULES:
        lines, margin = wide_margin(layout, cell, rule)
        figures[f"{rule.name}_lines"] = lines
        if lines == 0:
            notes.append(f"{rule.name}: no line wider than {rule.width_um} um")
        elif margin is None:
            notes.append(f"{rule.name}: no neighbour within {rule.space_um + WINDOW_UM} um of a wide line")
        else:
            figures[f"{rule.name}_margin_um"] = margin
            margins.append(margin)
    if margins:
        figures["wide_margin_um"] = min(margins)
    else:
        notes.append("wide_margin_um: no rule found a wide line with a neighbour")
    return figures, notes


def violations(figures):
    failures = []
    if figures.get("lu_b_areas") == 0 and figures.get("activ_areas", 0) > 0:
        pass  # every Activ lies in a well or is a tie, so LU.b has nothing to judge
    elif "lu_b_max_um" not in figures:
        failures.append("LU.b not measured")
    elif figures["lu_b_max_um"] > LU_B_LIMIT_UM:
        failures.append(f"LU.b: N+ {figures['lu_b_max_um']:.3f} um from a tie, over {LU_B_LIMIT_UM} um")
    if "wide_margin_um" not in figures:
        failures.append("no wide-line spacing measured")
    for rule in WIDE_RULES:
        margin = figures.get(f"{rule.name}_margin_um")
        if margin is not None and margin < 0:
            failures.append(f"{rule.name}: space {-margin:.3f} um short of {rule.space_um} um")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.kit_rules")
    parser.add_argument("layout")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--check", action="store_true", help="exit 1 unless both rules are measured and met")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args.layout, args.cell)
    except KitRulesError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    if args.check:
        failures = violations(figures)
        for failure in failures:
            print(f"kit_rules: {failure}", file=sys.stderr)
        return 1 if failures else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
