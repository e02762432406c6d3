import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL4, NWELL, THICKOX, Drawing, LayoutError, column, enclose, tie_ring, verticals_to_tracks  # noqa: E402
from kit import row as kit_row  # noqa: E402

output = globals().get("output", "build/layout/gain_boost.gds")

drawing = Drawing("gain_boost")
box, label = drawing.box, drawing.label

PORTS = ["in", "ref", "out", "ib", "pd", "vdd", "vss"]
TRACKS = PORTS + ["s", "d"]
TRACK_PITCH = 0.8
GAP = 2.5

# channel between the rows, one Metal4 track a net
track_y = {net: 1.5 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
channel_top = 3.0 + TRACK_PITCH * len(TRACKS)
PMOS_Y = channel_top + 5.0
NMOS_Y = -4.0
verticals = {"pmos": [], "nmos": []}


def row(groups, y, side, metal, kind):
    points, outlines = kit_row(drawing, groups, 0.0, y, side, metal, kind, GAP)
    verticals["pmos" if side < 0 else "nmos"] += points
    return enclose(outlines, 1.6)


# pmos in the vdd well, the input pair sharing its source
pmos_box = row([
    (8.0, 2.0, [("ib", ["vdd", "s"])]),  # xtail
    (12.0, 2.0, [("in", ["out", "s"]), ("ref", ["s", "d"])]),  # xin, xref
    (10.0, 8.0, [("out", ["vdd", "vdd"])]),  # xcomp
], PMOS_Y, -1, 2, "pmosHV")

# nmos, the load mirror sharing its source
nmos_box = row([
    (6.0, 2.0, [("d", ["d", "vss"]), ("d", ["vss", "out"])]),  # xload1, xload2
    (1.0, 0.45, [("pd", ["out", "vss"])]),  # xpd
], NMOS_Y, 1, 4, "nmosHV")

# tie rings, lifted to their tracks at a corner where no device column passes
tie_ring(drawing, "ntap1", pmos_box.left, pmos_box.bottom, pmos_box.right, pmos_box.top)
box(NWELL, pmos_box.left - 0.62, pmos_box.bottom - 0.62, pmos_box.right + 0.62, pmos_box.top + 0.62)
column(drawing, pmos_box.left + 0.5, pmos_box.bottom + 0.5, 0, 2)
verticals["pmos"].append(("vdd", pmos_box.left + 0.5, pmos_box.bottom + 0.5))
tie_ring(drawing, "ptap1", nmos_box.left, nmos_box.bottom, nmos_box.right, nmos_box.top)
column(drawing, nmos_box.left + 0.5, nmos_box.top - 0.5, 0, 4)
verticals["nmos"].append(("vss", nmos_box.left + 0.5, nmos_box.top - 0.5))

# verticals to the tracks, pmos on Metal3 and nmos on Metal5
lines = verticals_to_tracks(drawing, verticals, track_y)

# ports run the whole width, so a mirrored copy meets every one on the same side as the original
whole = pmos_box + nmos_box
for net in TRACKS:
    xs = [x for kind in lines for name, x, _, _ in lines[kind] if name == net]
    if not xs:
        raise LayoutError(f"net {net} has no device")
    left, right = (whole.left, whole.right) if net in PORTS else (min(xs) - 0.2, max(xs) + 0.2)
    box(METAL4, left, track_y[net] - 0.2, right, track_y[net] + 0.2)
    if net in PORTS:
        label(net, METAL4, left + 0.3, track_y[net])
        label(net, METAL4, right - 0.3, track_y[net])

box(THICKOX, whole.left - 1.0, whole.bottom - 1.0, whole.right + 1.0, whole.top + 1.0)

drawing.write(output)
