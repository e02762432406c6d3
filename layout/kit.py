import os

import klayout.db as db

# layers of the kit, as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
LABEL_DATATYPE = 25

# via stacks, Metal1 to TopMetal1
PAD = [0.4, 0.4, 0.4, 0.4, 1.0, 1.7]
VIA_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42]

MOS = ("nmosHV", "pmosHV")


class LayoutError(RuntimeError):
    pass


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, lower, upper):
        """pads from METALS[lower] to METALS[upper] with the vias between them"""
        for level in range(lower, upper + 1):
            self.square(METALS[level], x, y, PAD[level])
        for level in range(lower, upper):
            self.square(VIAS[level], x, y, VIA_SIZE[level])

    def label(self, text, metal, x, y):
        self.top.shapes(self.layer((metal[0], LABEL_DATATYPE))).insert(db.DText(text, x, y))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"the kit's PCell {name} did not load; is KLAYOUT_PATH set to the kit's libs.tech/klayout?")
        if name in MOS:
            check_transistor(self.layout, cell, params)
        return cell

    def place(self, name, params, x, y, mirror=False):
        cell = self.pcell(name, params)
        self.insert(cell, x, y, mirror)
        return cell

    def insert(self, cell, x, y, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, mirror, x, y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def microns(text):
    text = str(text)
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def check_transistor(layout, cell, params):
    """IHP's PCells draw broken devices silently, so every finger's gate is measured against w/ng and l"""
    width, length = microns(params["w"]), microns(params["l"])
    fingers = int(params.get("ng", "1"))
    gates = (db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))) & db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))).merged()
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT))).count()
    drawn = [polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()]
    wrong = [box for box in drawn if abs(box.width() - length) > 1e-6 or abs(box.height() - width / fingers) > 1e-6]
    if len(drawn) != fingers or wrong or contacts < fingers + 1:
        found = ", ".join(f"{box.height():.3f}/{box.width():.3f}" for box in drawn) or "none"
        raise LayoutError(f"{cell.name}: drew gates W/L {found} with {contacts} contacts, "
                          f"asked {fingers} of {width / fingers:.3f}/{length:.3f}")


def tie_ring(drawing, tap, left, bottom, right, top):
    """four 1 um strips of ptap1 or ntap1 with one Metal1 ring over them"""
    # the strips' own Metal1 is inset from their ends, which leaves gaps under the minimum space at the corners
    place = drawing.place
    place(tap, {"w": f"{right - left:.2f}u", "l": "1u"}, left, bottom)
    place(tap, {"w": f"{right - left:.2f}u", "l": "1u"}, left, top - 1.0)
    place(tap, {"w": "1u", "l": f"{top - bottom - 2.0:.2f}u"}, left, bottom + 1.0)
    place(tap, {"w": "1u", "l": f"{top - bottom - 2.0:.2f}u"}, right - 1.0, bottom + 1.0)
    dbu = drawing.layout.dbu
    outer = db.DBox(left + 0.08, bottom + 0.08, right - 0.08, top - 0.08).to_itype(dbu)
    inner = db.DBox(left + 0.92, bottom + 0.92, right - 0.92, top - 0.92).to_itype(dbu)
    drawing.top.shapes(drawing.layer(METAL1)).insert(db.Region(outer) - db.Region(inner))


def clear_ring_corners(bottom, top):
    """top raised until the side strips' contacts keep 0.18 um from the end strips' contacts"""
    # the tap strips centre their contacts, so a side strip of the wrong length puts its end contact
    # 0.16 to 0.17 um from the end strip's last row (Cnt.b)
    while round((top - bottom - 2.0 + 0.04) % 0.34, 3) < 0.07:
        top = round(top + 0.01, 2)
    return top


# abutted multi-finger groups, routed out on one metal a row
LANE_PITCH = 0.9
COLUMN_PITCH = 0.62


def column(drawing, x, y, lower, upper):
    """0.4 um pads from METALS[lower] to METALS[upper] with the vias between them"""
    for level in range(lower, upper + 1):
        drawing.square(METALS[level], x, y, 0.4)
    for level in range(lower, upper):
        drawing.square(VIAS[level], x, y, VIA_SIZE[level])


def finger_group(drawing, kind, width, length, units, x, y, side, metal):
    """units of one finger size abutted from x, each (gate, [net of each strip]), Activ edge at y facing side

    Gates join on one poly lane a net beyond that edge (side -1 below, +1 above), strips on one Metal2 level
    a net, and each net rises to METALS[metal] at one point. Returns the points as (net, x, y) and the outline.
    """
    pitch = length + 0.38
    origin_y = y if side < 0 else y - width
    strips, gates = [], []
    cursor = x
    for gate, nets in units:
        fingers = len(nets) - 1
        params = {"w": f"{round(width * fingers, 3):g}u", "l": f"{length:g}u", "ng": str(fingers)}
        cell = drawing.place(kind, params, cursor, origin_y)
        drawn = sorted(polygon.bbox().center().x for polygon in db.Region(cell.begin_shapes_rec(drawing.layer(METAL1))).each())
        if [round(value * drawing.layout.dbu, 3) for value in drawn] != [round(0.15 + k * pitch, 3) for k in range(fingers + 1)]:
            raise LayoutError(f"{cell.name}: strips not at the expected pitch of {pitch:.2f} um")
        if strips and abs(strips[-1][0] - (cursor + 0.15)) < 1e-6:
            if strips[-1][1] != nets[0]:
                raise LayoutError(f"abutted strip joins {strips[-1][1]} and {nets[0]}")
            strips += [(cursor + 0.15 + k * pitch, net) for k, net in enumerate(nets) if k > 0]
        else:
            strips += [(cursor + 0.15 + k * pitch, net) for k, net in enumerate(nets)]
        gates += [(cursor + 0.34 + length / 2 + k * pitch, gate) for k in range(fingers)]
        cursor += fingers * pitch

    # gate lanes
    lane_nets = list(dict.fromkeys(net for _, net in gates))
    lane_y = {net: y + side * (0.79 + LANE_PITCH * k) for k, net in enumerate(lane_nets)}
    for k, (centre, net) in enumerate(gates):
        drawing.box(GATPOLY, centre - length / 2, y, centre + length / 2, lane_y[net] + side * 0.21)
        drawing.square(CONT, centre, lane_y[net], 0.16)
        if k == 0 or gates[k - 1][1] != net:
            run_start = centre
        if k == len(gates) - 1 or gates[k + 1][1] != net:
            drawing.box(GATPOLY, run_start - length / 2, lane_y[net] - 0.21, centre + length / 2, lane_y[net] + 0.21)

    # strip levels
    level_nets = list(dict.fromkeys(net for _, net in strips))
    step = width / (len(level_nets) + 1)
    if step < COLUMN_PITCH and len(strips) > len(level_nets):
        raise LayoutError(f"{kind} fingers of {width} um leave no room for {len(level_nets)} Metal2 levels")
    level_y = {net: round(origin_y + step * (k + 1), 2) for k, net in enumerate(level_nets)}
    for strip_x, net in strips:
        column(drawing, strip_x, level_y[net], 0, 1)
    for net in level_nets:
        xs = [strip_x for strip_x, name in strips if name == net]
        drawing.box(METAL2, min(xs) - 0.2, level_y[net] - 0.2, max(xs) + 0.2, level_y[net] + 0.2)

    # one point a net, each on a column of its own
    middle = (strips[0][0] + strips[-1][0]) / 2
    taken, points = [], []

    def pick(candidates):
        for candidate in candidates:
            if all(abs(candidate - other) >= COLUMN_PITCH for other in taken):
                taken.append(candidate)
                return candidate
        raise LayoutError(f"no free column in the group at x = {x}")

    for net in level_nets:
        spot = pick(sorted((strip_x for strip_x, name in strips if name == net), key=lambda value: abs(value - middle)))
        column(drawing, spot, level_y[net], 1, metal)
        points.append((net, spot, level_y[net]))
    outside = [value for k in range(4) for value in (strips[0][0] - 0.8 - 0.7 * k, strips[-1][0] + 0.8 + 0.7 * k)]
    for net in lane_nets:
        centres = [centre for centre, name in gates if name == net]
        spot = pick(sorted(centres, key=lambda value: abs(value - middle)) + outside)
        column(drawing, spot, lane_y[net], 0, metal)
        drawing.box(METAL1, min(centres + [spot]) - 0.2, lane_y[net] - 0.21, max(centres + [spot]) + 0.2, lane_y[net] + 0.21)
        points.append((net, spot, lane_y[net]))

    far = y + side * (0.79 + LANE_PITCH * (len(lane_nets) - 1) + 0.21) if lane_nets else y
    outline = db.DBox(min(taken + [x]) - 0.2, min(origin_y, far), max(taken + [cursor + 0.3]) + 0.2, max(origin_y + width, far))
    return points, outline


def enclose(outlines, margin):
    """one box around the outlines, grown by margin and rounded to 10 nm"""
    whole = db.DBox()
    for outline in outlines:
        whole += outline
    whole = whole.enlarged(margin, margin)
    return db.DBox(*(round(value, 2) for value in (whole.left, whole.bottom, whole.right, whole.top)))


def row(drawing, groups, x, y, side, metal, kind, gap):
    """finger groups side by side from x, each (width, length, units); returns their points and outlines"""
    points, outlines = [], []
    for width, length, units in groups:
        group_points, outline = finger_group(drawing, kind, width, length, units, x, y, side, metal)
        points += group_points
        outlines.append(outline)
        x = outline.right + gap
    return points, outlines


def verticals_to_tracks(drawing, verticals, track_y):
    """each (net, x, y) of the pmos row up or down to its Metal4 track on Metal3, of the nmos row on Metal5

    Returns the lines as (net, x, low, high) by row, and refuses two nets whose lines would touch.
    """
    lines = {"pmos": [], "nmos": []}
    for kind, metal, (lower, upper) in (("pmos", METAL3, (2, 3)), ("nmos", METAL5, (3, 4))):
        for net, x, y in verticals[kind]:
            ty = track_y[net]
            drawing.box(metal, x - 0.1, min(y, ty), x + 0.1, max(y, ty))
            # a point just beside its own track would leave a notch between the two pads
            if abs(y - ty) < 0.62:
                drawing.box(metal, x - 0.2, min(y, ty) - 0.2, x + 0.2, max(y, ty) + 0.2)
            column(drawing, x, ty, lower, upper)
            lines[kind].append((net, x, min(y, ty), max(y, ty)))
        for k, (net, x, low, high) in enumerate(lines[kind]):
            for other, x2, low2, high2 in lines[kind][k + 1:]:
                if other != net and abs(x - x2) < 0.62 and low < high2 + 0.3 and low2 < high + 0.3:
                    raise LayoutError(f"{kind} verticals of {net} and {other} collide near x = {x:.2f}")
    return lines


def tracks_with_ports(drawing, lines, track_y, ports):
    """each net's Metal4 track across its lines, labelled where the net is a port"""
    span = {}
    for kind in lines:
        for net, x, _, _ in lines[kind]:
            span.setdefault(net, []).append(x)
    for net, xs in span.items():
        drawing.box(METAL4, min(xs) - 0.2, track_y[net] - 0.2, max(xs) + 0.2, track_y[net] + 0.2)
        if net in ports:
            drawing.label(net, METAL4, min(xs), track_y[net])
    missing = [net for net in ports if net not in span]
    if missing:
        raise LayoutError(f"ports without a track: {', '.join(missing)}")
