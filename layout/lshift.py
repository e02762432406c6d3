import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL4, NWELL, THICKOX, Drawing, LayoutError, column, enclose, finger_group, tie_ring  # noqa: E402
from kit import clear_ring_corners, verticals_to_tracks  # noqa: E402

output = globals().get("output", "build/layout/lshift.gds")

drawing = Drawing("lshift")
box, label = drawing.box, drawing.label

PORTS = ["a", "ab", "y", "yb", "vdd", "vss"]

# one Metal4 track a net, over the well
# y and yb each lie between a supply and their own input, and no two nets that move apart are neighbours
TRACKS = ["vss", "y", "a", "n1d", "n1", "n2d", "n2", "n1i", "ab", "yb", "vdd"]
TRACK_PITCH = 0.8
GAP = 0.8
NMOS_Y = 0.0
WELL_GAP = 1.0
verticals = {"pmos": [], "nmos": []}

# the latch pair's two gate lanes below the pmos row
PMOS_LANES = 0.79 + 0.9 + 0.21

# the pass gate at half the width of xn5 and xp5, which trims y against yb
PASS_N = (0.5, 0.45)
PASS_P = (1.25, 0.4)


def mirrored_row(sides, middle, tail, y, side, metal, kind):
    """groups in mirror image about the middle group, then the tail to the right

    sides holds pairs of (width, length, units) for the left and the right of the middle, innermost first.
    Each pair's diffusions start at the same distance from the axis.
    """
    points, outlines = [], []

    def place(group, x):
        width, length, units = group
        group_points, outline = finger_group(drawing, kind, width, length, units, x, y, side, metal)
        points.extend(group_points)
        outlines.append(outline)

    place(middle, 0.0)
    axis = outlines[0].center().x
    for left, right in sides:
        # a gate column may stand up to 0.85 um outside a group's diffusion
        start = max(axis - min(outline.left for outline in outlines),
                    max(outline.right for outline in outlines) - axis) + GAP + 0.85
        place(right, axis + start)
        place(left, axis - start - diffusion_width(left))
    for group in tail:
        place(group, max(outline.right for outline in outlines) + GAP + 0.85)
    return points, outlines


def diffusion_width(group):
    width, length, units = group
    fingers = sum(len(nets) - 1 for _, nets in units)
    return fingers * (length + 0.38) + 0.3


# nmos in the substrate ring
# the latch pair shares its source, the inverter of y mirrors the inverter of yb
nmos_points, nmos_outlines = mirrored_row(
    sides=[
        ((*PASS_N, [("vdd", ["n1d", "n1"])]), (1.0, 0.45, [("n1", ["n1i", "vss"])])),  # xpgn, xn5
        ((1.0, 0.45, [("n1d", ["y", "vss"])]), (1.0, 0.45, [("n1i", ["vss", "yb"])])),  # xn3, xn4
    ],
    middle=(2.0, 0.45, [("a", ["n1", "vss"]), ("ab", ["vss", "n2"])]),  # xn1, xn2
    tail=[(2.0, 0.45, [("n2", ["vss", "n2d"])])],  # xn6
    y=NMOS_Y, side=1, metal=4, kind="nmosHV",
)
verticals["nmos"] += nmos_points
nmos_box = enclose(nmos_outlines, 1.6)
nmos_box.top = clear_ring_corners(nmos_box.bottom, nmos_box.top)

# the pmos ring just above the substrate ring, its gate lanes facing the nmos
PMOS_Y = nmos_box.top + 0.62 + WELL_GAP + 1.6 + PMOS_LANES

# pmos in the vdd well, in the same order
pmos_points, pmos_outlines = mirrored_row(
    sides=[
        ((*PASS_P, [("vss", ["n1d", "n1"])]), (2.5, 0.4, [("n1", ["n1i", "vdd"])])),  # xpgp, xp5
        ((2.5, 0.4, [("n1d", ["y", "vdd"])]), (2.5, 0.4, [("n1i", ["vdd", "yb"])])),  # xp3, xp4
    ],
    middle=(0.5, 1.0, [("n2", ["n1", "vdd"]), ("n1", ["vdd", "n2"])]),  # xp1, xp2
    tail=[(2.5, 0.4, [("n2", ["vdd", "n2d", "vdd"])])],  # xp6
    y=PMOS_Y, side=-1, metal=2, kind="pmosHV",
)
verticals["pmos"] += pmos_points
pmos_box = enclose(pmos_outlines, 1.6)
pmos_box.top = clear_ring_corners(pmos_box.bottom, pmos_box.top)


# both rings on the same width, so that the well and the substrate ties line up
left, right = min(nmos_box.left, pmos_box.left), max(nmos_box.right, pmos_box.right)
tie_ring(drawing, "ntap1", left, pmos_box.bottom, right, pmos_box.top)
box(NWELL, left - 0.62, pmos_box.bottom - 0.62, right + 0.62, pmos_box.top + 0.62)
column(drawing, left + 0.5, pmos_box.bottom + 0.5, 0, 2)
verticals["pmos"].append(("vdd", left + 0.5, pmos_box.bottom + 0.5))
tie_ring(drawing, "ptap1", left, nmos_box.bottom, right, nmos_box.top)
column(drawing, left + 0.5, nmos_box.bottom + 0.5, 0, 4)
verticals["nmos"].append(("vss", left + 0.5, nmos_box.bottom + 0.5))

# tracks from just above the nmos columns, across the pmos row, which rises no higher than Metal3
base = max(outline.top for outline in nmos_outlines) + 0.6
track_y = {net: round(base + TRACK_PITCH * k, 2) for k, net in enumerate(TRACKS)}
lines = verticals_to_tracks(drawing, verticals, track_y)

# ports run the whole width, so y and yb carry the same length of track
for net in TRACKS:
    xs = [x for kind in lines for name, x, _, _ in lines[kind] if name == net]
    if not xs:
        raise LayoutError(f"net {net} has no device")
    start, stop = (left, right) if net in PORTS else (min(xs) - 0.2, max(xs) + 0.2)
    box(METAL4, start, track_y[net] - 0.2, stop, track_y[net] + 0.2)
    if net in PORTS:
        label(net, METAL4, start + 0.3, track_y[net])

top = max(pmos_box.top, track_y[TRACKS[-1]] + 0.2)
box(THICKOX, left - 1.0, nmos_box.bottom - 1.0, right + 1.0, top + 1.0)

drawing.write(output)
