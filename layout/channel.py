import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LABEL_DATATYPE, METALS, PAD, TOPMETAL2, TOPVIA2, VIA_SIZE, VIAS, Drawing, LayoutError  # noqa: E402
from kit import METAL1 as M1, METAL2 as M2, METAL3 as M3, METAL4 as M4, METAL5 as M5, TOPMETAL1 as TM1  # noqa: E402
from lef import LAYERS, Pin, draw_pin, spacings, write_lef  # noqa: E402

output = globals().get("output", "build/layout/channel.gds")
lef_output = globals().get("lef", "build/layout/channel.lef")
leaves = globals().get("leaves", "build/layout")

LEVEL = {metal: level for level, metal in enumerate(METALS)}
SPACE = {metal: space for name, space in spacings().items() for metal in METALS if LAYERS[name] == metal[0]}

drawing = Drawing("channel")
layout, top = drawing.layout, drawing.top


def leaf(name, path):
    source = db.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def place(cell, x, y, mirror=False):
    # mirror about the cell's own y axis, then move
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# wires of the top level, kept by net so that two nets that come too close are refused
wires = []


def snap(value):
    return round(value / 0.005) * 0.005


def wire(net, layer, x1, y1, x2, y2):
    shape = db.DBox(*(snap(value) for value in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
    drawing.box(layer, shape.left, shape.bottom, shape.right, shape.top)
    wires.append((net, layer, shape))


def hline(net, layer, y, x1, x2, width=0.4):
    y = snap(y)
    wire(net, layer, x1, y - width / 2, x2, y + width / 2)


def vline(net, layer, x, y1, y2, width=0.4):
    x = snap(x)
    wire(net, layer, x - width / 2, y1, x + width / 2, y2)


def stack(net, x, y, lower, upper):
    """the kit's pads from lower to upper with the vias between them, Metal5 narrow where no TopVia1 sits on it"""
    x, y = snap(x), snap(y)
    low, high = LEVEL[lower], LEVEL[upper]
    for level in range(low, high + 1):
        size = PAD[level] if level < 4 or high == 5 else PAD[0]
        wire(net, METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(low, high):
        drawing.square(VIAS[level], x, y, VIA_SIZE[level])


def check_wires():
    for layer, space in SPACE.items():
        shapes = [(net, shape) for net, kind, shape in wires if kind == layer]
        for k, (net, shape) in enumerate(shapes):
            grown = shape.enlarged(space - 0.001, space - 0.001)
            for other, second in shapes[k + 1:]:
                if other != net and grown.overlaps(second):
                    raise LayoutError(f"{net} and {other} too close on layer {layer[0]} near {shape.center()}")


# leaves
core = leaf("core", f"{leaves}/core.gds")
ota = leaf("ota_core", f"{leaves}/ota_core.gds")
boost = leaf("gain_boost", f"{leaves}/gain_boost.gds")
bias = leaf("bias", f"{leaves}/bias.gds")
follower = leaf("follower", f"{leaves}/follower.gds")
shifter = leaf("lshift", f"{leaves}/lshift.gds")
kit_cells = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
buffer = leaf("sg13g2_buf_1", kit_cells)
inverter = leaf("sg13g2_inv_1", kit_cells)

# floorplan, in the core's own coordinates until the end
# The summing node leaves the core on TopMetal1 at x = -6.6, and the OTA sits above the core with the
# column of its inverting input on that line, so iin runs straight up from the core to the macro's edge.
IIN_X = -6.6
OTA_X, OTA_Y = IIN_X - 81.26, 170.82 + 37.85
PAIR_AXIS = OTA_X + 92.99
BOOST_GAP = 18.5
SHIFTER_X = -128.0
SHIFTER_Y0, SHIFTER_PITCH = 30.0, 24.0
FOLLOWER_X, FOLLOWER_Y = 62.0, 195.0
BIAS_X, BIAS_Y = 62.0, 240.0


def port_tracks(cell, metal):
    """each port's label positions on the metal in a leaf's own top cell, by net"""
    tracks = {}
    for shape in cell.shapes(layout.layer(metal[0], LABEL_DATATYPE)).each():
        if shape.is_text():
            text = shape.dtext
            tracks.setdefault(text.string, []).append((text.x, text.y))
    return tracks


# the booster's ports run its whole width, labelled 0.3 um in from each end
boost_ports = port_tracks(boost, M4)
boost_box = boost.dbbox()
TRACK_LEFT = min(x for x, _ in boost_ports["in"]) - 0.3
TRACK_RIGHT = max(x for x, _ in boost_ports["in"]) + 0.3
BOOST_Y = 268.92 + 4.0 - boost_box.bottom
MIRROR_X = PAIR_AXIS + BOOST_GAP - boost_box.left
OUTPUT_X = PAIR_AXIS - BOOST_GAP + boost_box.left

place(core, 0.0, 0.0)
place(ota, OTA_X, OTA_Y)
# the two boosters mirrored about the input pair's axis, so that fm and fo see the same wiring
place(boost, MIRROR_X, BOOST_Y)
place(boost, OUTPUT_X, BOOST_Y, mirror=True)
place(follower, FOLLOWER_X, FOLLOWER_Y)
place(bias, BIAS_X, BIAS_Y)

CONTROLS = ["rst", "s3", "hi", "s2", "pd"]
shifter_y = {}
for k, name in enumerate(CONTROLS):
    y = SHIFTER_Y0 + SHIFTER_PITCH * k
    shifter_y[name] = y
    place(shifter, SHIFTER_X, y)
    place(buffer, SHIFTER_X - 10.71 - 7.0, y + 1.6)
    place(inverter, SHIFTER_X - 10.71 - 7.0 + 1.92, y + 1.6)


def ota_point(x, y):
    return x + OTA_X, y + OTA_Y


def boost_track(name):
    return BOOST_Y + boost_ports[name][0][1]


MIRROR_INNER = MIRROR_X + TRACK_LEFT
OUTPUT_INNER = OUTPUT_X - TRACK_LEFT
OUTPUT_OUTER = OUTPUT_X - TRACK_RIGHT
MIRROR_OUTER = MIRROR_X + TRACK_RIGHT

# outline and the two supply rings just inside it
LEFT, BOTTOM, RIGHT, TOP = -160.0, -12.0, 190.0, 330.0
RING_WIDTH, RING_GAP = 2.0, 1.0
VSS_RING = (LEFT, BOTTOM, RIGHT, TOP)
VDD_RING = (LEFT + RING_WIDTH + RING_GAP, BOTTOM + RING_WIDTH + RING_GAP, RIGHT - RING_WIDTH - RING_GAP, TOP - RING_WIDTH - RING_GAP)
pins = []


def ring(net, left, bottom, right, top):
    """Metal3 sides and Metal4 ends, joined by a field of Via3 at each corner"""
    w = RING_WIDTH
    wire(net, M3, left, bottom, left + w, top)
    wire(net, M3, right - w, bottom, right, top)
    wire(net, M4, left, bottom, right, bottom + w)
    wire(net, M4, left, top - w, right, top)
    for x in (left + w / 2, right - w / 2):
        for y in (bottom + w / 2, top - w / 2):
            for dx in (-0.5, 0.0, 0.5):
                for dy in (-0.5, 0.0, 0.5):
                    drawing.square(VIAS[2], x + dx, y + dy, 0.19)


def to_ring(net, x_or_y, vertical):
    """a line's end on its ring: a Via3 where a Metal3 line meets an end, or a Metal4 line a side"""
    left, bottom, right, top = VSS_RING if net == "vss" else VDD_RING
    w = RING_WIDTH
    if vertical:
        for y in (bottom + w / 2, top - w / 2):
            stack(net, x_or_y, y, M3, M4)
    else:
        for x in (left + w / 2, right - w / 2):
            stack(net, x, x_or_y, M3, M4)


ring("vss", *VSS_RING)
ring("vdd", *VDD_RING)

# iin on TopMetal1 from the core's summing node to the top edge, over the OTA's inverting input
# Vss shields on TopMetal1, a vss plate on Metal5 below and vss TopMetal2 above keep every other line off it.
IIN_LEFT, IIN_RIGHT = IIN_X - 1.1, IIN_X + 1.1
SHIELD_LEFT = (IIN_LEFT - 1.64 - 2.06, IIN_LEFT - 1.64)
SHIELD_RIGHT = (IIN_RIGHT + 1.64, IIN_RIGHT + 1.64 + 2.06)
SUM_TOP = 97.15
IIN_TAP = ota_point(81.26, 21.0)
wire("iin", TM1, IIN_LEFT, SUM_TOP - 2.0, IIN_RIGHT, TOP)
stack("iin", *IIN_TAP, M3, TM1)
shield_bottom = SUM_TOP + 1.7
for left, right in (SHIELD_LEFT, SHIELD_RIGHT):
    wire("vss", TM1, left, shield_bottom, right, TOP - 0.5)
plate = db.DBox(SHIELD_LEFT[0], SUM_TOP - 0.35, SHIELD_RIGHT[1], TOP - 0.5)
hole = db.DBox(IIN_TAP[0] - 0.8, IIN_TAP[1] - 0.8, IIN_TAP[0] + 0.8, IIN_TAP[1] + 0.8)
plate_region = db.Region(plate.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu))
top.shapes(drawing.layer(M5)).insert(plate_region)
for part in plate_region.decompose_trapezoids_to_region().each():
    wires.append(("vss", M5, part.bbox().to_dtype(layout.dbu)))
drawing.box(TOPMETAL2, SHIELD_LEFT[0], shield_bottom, SHIELD_RIGHT[1], TOP - 0.5)
y = shield_bottom + 2.0
while y < TOP - 2.5:
    for left, right in (SHIELD_LEFT, SHIELD_RIGHT):
        middle = (left + right) / 2
        drawing.square(TOPVIA2, middle, y, 0.9)
        inside_core = y < 166.0 and left > IIN_X
        if not hole.enlarged(1.0, 1.0).contains(db.DPoint(middle, y)) and not inside_core:
            drawing.square(VIAS[4], middle, y + 2.5, 0.42)
    y += 10.0
pins.append(Pin("iin", "INPUT", "SIGNAL", "TopMetal1", db.DBox(IIN_LEFT, TOP - 2.0, IIN_RIGHT, TOP)))

# boosters: fm and fo leave the OTA on Metal5 at the same distance either side of the pair's axis
exits = [
    ("fo", 88.74, 8.7, "in", OUTPUT_INNER),
    ("vgo", 87.6, 10.3, "out", OUTPUT_INNER),
    ("fm", 97.24, 7.9, "in", MIRROR_INNER),
    ("vgm", 98.38, 9.5, "out", MIRROR_INNER),
]
for net, x, y, port, inner in exits:
    x, y = ota_point(x, y)
    stack(net, x, y, M4, M5)
    vline(net, M5, x, y, boost_track(port))
    stack(net, x, boost_track(port), M4, M5)
    hline(net, M4, boost_track(port), inner - 0.3 if inner < x else inner + 0.3, x)
# vgm and vgo run along their own tracks to their exits
hline("vgm", M4, OTA_Y + 9.5, OTA_X + 46.79, OTA_X + 98.38)
hline("vgo", M4, OTA_Y + 10.3, OTA_X + 52.55, OTA_X + 87.6)

# yn leaves from its own track and feeds both boosters, whose shared lines are bridged across the gap
yn_x, yn_y = ota_point(12.5, 11.1)
stack("yn", yn_x, yn_y, M4, M5)
vline("yn", M5, yn_x, yn_y, boost_track("ref"))
stack("yn", yn_x, boost_track("ref"), M4, M5)
hline("yn", M4, boost_track("ref"), yn_x, OUTPUT_OUTER + 0.3)
for net, port in (("yn", "ref"), ("ib_ota", "ib"), ("pd_h", "pd"), ("vdd", "vdd"), ("vss", "vss")):
    hline(net, M4, boost_track(port), OUTPUT_INNER - 0.3, MIRROR_INNER + 0.3)

# out: from the OTA's track down to the core's own out track on Metal5, and on to the follower
out_x = OTA_X + 53.44
stack("out", out_x, 92.0, M3, M5)
vline("out", M5, out_x, 92.0, OTA_Y - 12.33)
hline("out", M4, OTA_Y + 3.1, OTA_X + 53.4, FOLLOWER_X + 68.0)
stack("out", FOLLOWER_X + 68.0, OTA_Y + 3.1, M4, M5)
vline("out", M5, FOLLOWER_X + 68.0, OTA_Y + 3.1, FOLLOWER_Y - 0.8)
stack("out", FOLLOWER_X + 68.0, FOLLOWER_Y - 0.8, M1, M5)

# shifters, with the kit's buffer and inverter at each input
KIT_X = SHIFTER_X - 10.71 - 7.0
VDDL_X, KIT_VSS_X = KIT_X - 2.0, KIT_X - 3.0
SHIFTER_EDGE = (SHIFTER_X - 9.71, SHIFTER_X + 15.08)
STREET = {"vref": -96.5, "pd_h": -98.0, "pd_hb": -99.0, "rst_h": -100.0, "rst_hb": -101.0, "s3_h": -102.0,
          "hi_h": -103.0, "hi_hb": -104.0, "s2_h": -105.0, "vdd": -107.0, "vss": -109.0}
street = {net: [] for net in STREET}


def via1(net, x, y):
    x, y = snap(x), snap(y)
    drawing.square(VIAS[0], x, y, 0.19)
    wire(net, M2, x - 0.13, y - 0.2, x + 0.13, y + 0.2)


for name in CONTROLS:
    y0 = shifter_y[name] + 1.6
    a, ab = f"{name}_a", f"{name}_ab"
    pin_y = y0 + 2.095

    # input pin to the buffer
    via1(name, KIT_X + 0.4825, pin_y)
    hline(name, M2, pin_y, LEFT, KIT_X + 0.4825)
    pins.append(Pin(name, "INPUT", "SIGNAL", "Metal2", db.DBox(LEFT, pin_y - 0.2, LEFT + 1.0, pin_y + 0.2)))

    # buffer to inverter, and both to the shifter
    x_pin, inv_a = KIT_X + 1.4475, KIT_X + 1.92 + 0.4675
    via1(a, x_pin, y0 + 2.5)
    via1(a, inv_a, y0 + 1.685)
    vline(a, M2, x_pin, y0 + 1.585, y0 + 2.5, width=0.2)
    hline(a, M2, y0 + 1.685, x_pin - 0.1, inv_a, width=0.2)
    drawing.square(VIAS[1], snap(x_pin), snap(y0 + 2.5), 0.19)
    hline(a, M3, y0 + 2.5, x_pin - 0.2, SHIFTER_X - 11.71)
    stack(a, SHIFTER_X - 11.71, y0 + 2.5, M3, M4)
    hline(a, M4, y0 + 2.5, SHIFTER_X - 11.71, SHIFTER_EDGE[0] + 0.3)
    y_pin = KIT_X + 1.92 + 0.97
    via1(ab, y_pin, y0 + 2.9)
    vline(ab, M2, y_pin, y0 + 2.9, shifter_y[name] + 8.9, width=0.26)
    hline(ab, M2, shifter_y[name] + 8.9, y_pin - 0.13, SHIFTER_X - 12.51)
    stack(ab, SHIFTER_X - 12.51, shifter_y[name] + 8.9, M2, M4)
    hline(ab, M4, shifter_y[name] + 8.9, SHIFTER_X - 12.51, SHIFTER_EDGE[0] + 0.3)

    # kit rails to the vddl strap and the vss strap
    wire("vddl", M1, VDDL_X - 0.2, y0 + 3.56, KIT_X + 0.1, y0 + 4.0)
    stack("vddl", VDDL_X, y0 + 3.78, M1, M3)
    wire("vss", M1, KIT_VSS_X - 0.2, y0 - 0.22, KIT_X + 0.1, y0 + 0.22)
    stack("vss", KIT_VSS_X, y0, M1, M3)

    # outputs and supplies into the street
    for net, local in ((f"{name}_h", 3.3), (f"{name}_hb", 9.7), ("vdd", 10.5), ("vss", 2.5)):
        if net in STREET:
            street[net].append((shifter_y[name] + local, SHIFTER_EDGE[1] - 0.3))

first_rail, last_rail = shifter_y[CONTROLS[0]] + 1.6, shifter_y[CONTROLS[-1]] + 1.6
vline("vddl", M3, VDDL_X, first_rail + 3.78, last_rail + 3.78 + 12.0)
VDDL_PIN_Y = last_rail + 3.78 + 12.0
stack("vddl", VDDL_X, VDDL_PIN_Y, M2, M3)
hline("vddl", M2, VDDL_PIN_Y, LEFT, VDDL_X)
pins.append(Pin("vddl", "INOUT", "POWER", "Metal2", db.DBox(LEFT, VDDL_PIN_Y - 0.5, LEFT + 1.0, VDDL_PIN_Y + 0.5)))
vline("vss", M3, KIT_VSS_X, BOTTOM + 1.0, last_rail)
to_ring("vss", KIT_VSS_X, True)

# the core's control, supply and reference tracks, each carried past the core's edge
CORE_EDGE = -86.0
core_tracks = {"rst_h": (78.0, -50.635), "rst_hb": (77.0, -57.66), "s3_h": (76.0, -43.635), "hi_h": (75.0, -71.635),
               "hi_hb": (74.0, -78.66), "s2_h": (73.0, -64.635), "vdd": (94.0, -60.1), "vref": (95.0, -81.1)}
for net, (y, start) in core_tracks.items():
    hline(net, M3, y, CORE_EDGE, start + 0.4)
    stack(net, CORE_EDGE, y, M3, M4)
    street[net].append((y, CORE_EDGE))
stack("vss", -83.7, 83.0, M1, M4)
street["vss"].append((83.0, -83.7))

# the OTA's supply, bias-off and reference tracks from its left edge
for net, y, start in (("vref", 1.5, -0.05), ("pd_h", 4.7, -0.85), ("pd_hb", 5.5, -0.85), ("vdd", 6.3, -2.15), ("vss", 7.1, -2.15)):
    street[net].append((OTA_Y + y, OTA_X + start + 0.3))

# the boosters' supplies and bias-off from the output booster's outer end
for net, port in (("pd_h", "pd"), ("vdd", "vdd"), ("vss", "vss")):
    street[net].append((boost_track(port), OUTPUT_OUTER + 0.3))

# vref pin
VREF_PIN_Y = VDDL_PIN_Y + 4.0
street["vref"].append((VREF_PIN_Y, LEFT))
pins.append(Pin("vref", "INPUT", "SIGNAL", "Metal2", db.DBox(LEFT, VREF_PIN_Y - 0.2, LEFT + 1.0, VREF_PIN_Y + 0.2)))

# bias-off to the bias and the follower along the top
TOP_STREET = {"pd_h": 318.0, "pd_hb": 319.0}
for net, y in TOP_STREET.items():
    street[net].append((y, 58.0 if net == "pd_h" else 57.0))

for net, x in STREET.items():
    width = 1.0 if net in ("vdd", "vss") else 0.4
    ys = [y for y, _ in street[net]]
    if net in ("vdd", "vss"):
        vline(net, M3, x, BOTTOM + 1.0 if net == "vss" else VDD_RING[1] + 1.0,
              TOP - 1.0 if net == "vss" else VDD_RING[3] - 1.0, width)
        to_ring(net, x, True)
    else:
        vline(net, M3, x, min(ys), max(ys), width)
    for y, end in street[net]:
        if net == "vref" and end == LEFT:
            stack(net, x, y, M2, M3)
            hline(net, M2, y, LEFT, x)
            continue
        stack(net, x, y, M3, M4)
        hline(net, M4, y, min(x, end), max(x, end))

# bias and follower on the right
def bias_point(x, y):
    return x + BIAS_X, y + BIAS_Y


def follower_point(x, y):
    return x + FOLLOWER_X, y + FOLLOWER_Y


bias_exits = [("ib_ota", 11.03, 12.7, 274.0), ("pd_h", 10.24, 15.9, 276.0), ("pd_hb", 30.0, 16.7, 276.8),
              ("vdd", 40.0, 19.1, 278.5), ("vss", 50.0, 10.3, 279.3)]
for net, x, y, level in bias_exits:
    x, y = bias_point(x, y)
    stack(net, x, y, M4, M5)
    vline(net, M5, x, y, level)
    stack(net, x, level, M4, M5)
hline("ib_ota", M4, 274.0, 55.0, BIAS_X + 11.03)
stack("ib_ota", 55.0, 274.0, M3, M4)
vline("ib_ota", M3, 55.0, OTA_Y + 3.9, boost_track("ib"))
stack("ib_ota", 55.0, OTA_Y + 3.9, M3, M4)
hline("ib_ota", M4, OTA_Y + 3.9, OTA_X + 25.2, 55.0)
stack("ib_ota", 55.0, boost_track("ib"), M3, M4)
hline("ib_ota", M4, boost_track("ib"), MIRROR_OUTER - 0.3, 55.0)
for net, x, level in (("pd_h", 58.0, 276.0), ("pd_hb", 57.0, 276.8)):
    bias_x = BIAS_X + (10.24 if net == "pd_h" else 30.0)
    hline(net, M4, level, x, bias_x)
    stack(net, x, level, M3, M4)
    stack(net, x, TOP_STREET[net], M3, M4)
for net, level in (("vdd", 278.5), ("vss", 279.3)):
    x = BIAS_X + (40.0 if net == "vdd" else 50.0)
    hline(net, M4, level, x, (RIGHT if net == "vss" else VDD_RING[2]) - 0.2)
    to_ring(net, level, False)

# follower: the bias current through Metal5 from the bias cell, the bias-off lines from the street
ifol_x = BIAS_X + 23.03
ib_tap = follower_point(45.34, -3.6)
vline("ib_fol", M5, ifol_x, BIAS_Y + 7.9, ib_tap[1])
hline("ib_fol", M5, ib_tap[1], ifol_x, ib_tap[0])
stack("ib_fol", *ib_tap, M3, M5)
for net, x, y, street_x in (("pd_h", 54.09, -2.0, 58.0), ("pd_hb", 52.59, -1.0, 57.0)):
    tap = follower_point(x, y)
    stack(net, *tap, M3, M4)
    hline(net, M4, tap[1], street_x, tap[0])
    vline(net, M3, street_x, tap[1], TOP_STREET[net])
    stack(net, street_x, tap[1], M3, M4)
vdd_tap = follower_point(20.0, 34.0)
stack("vdd", *vdd_tap, M2, M5)
vline("vdd", M5, vdd_tap[0], vdd_tap[1], 278.5)
stack("vdd", vdd_tap[0], 278.5, M4, M5)
hline("vdd", M4, 278.5, vdd_tap[0], BIAS_X + 40.0)
vss_tap = follower_point(-1.5, -13.5)
stack("vss", *vss_tap, M1, M4)
hline("vss", M4, vss_tap[1], vss_tap[0], RIGHT - 0.2)
to_ring("vss", vss_tap[1], False)

# vout to the right edge
vout_tap = follower_point(50.0, 10.0)
stack("vout", *vout_tap, M2, M4)
hline("vout", M4, vout_tap[1], vout_tap[0], RIGHT)
pins.append(Pin("vout", "OUTPUT", "SIGNAL", "Metal4", db.DBox(RIGHT - 1.0, vout_tap[1] - 0.2, RIGHT, vout_tap[1] + 0.2)))

# supply pins on the rings' left sides
pins.append(Pin("vss", "INOUT", "GROUND", "Metal3", db.DBox(LEFT, BOTTOM + RING_WIDTH, LEFT + RING_WIDTH, TOP - RING_WIDTH)))
VDD_PIN = db.DBox(LEFT, 0.0, VDD_RING[0] + RING_WIDTH, 4.0)
wire("vdd", M2, VDD_PIN.left, VDD_PIN.bottom, VDD_PIN.right, VDD_PIN.top)
for k in range(5):
    drawing.square(VIAS[1], VDD_RING[0] + 1.0, 0.5 + 0.75 * k, 0.19)
pins.append(Pin("vdd", "INOUT", "POWER", "Metal2", db.DBox(LEFT, 0.0, LEFT + 1.0, 4.0)))

check_wires()

# pins, then everything moved so that the outline starts at the origin
for pin in pins:
    draw_pin(drawing, pin)
shift = db.DTrans(db.DVector(-LEFT, -BOTTOM))
top.transform(shift)
outline = db.DBox(0.0, 0.0, RIGHT - LEFT, TOP - BOTTOM)
moved = [Pin(pin.net, pin.direction, pin.use, pin.layer, pin.box.moved(db.DVector(-LEFT, -BOTTOM))) for pin in pins]
write_lef(lef_output, "channel", outline, moved)
drawing.write(output)
