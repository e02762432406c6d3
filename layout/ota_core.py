import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import NWELL, THICKOX, Drawing, column, enclose, tie_ring, tracks_with_ports, verticals_to_tracks  # noqa: E402
from kit import row as kit_row  # noqa: E402

output = globals().get("output", "build/layout/ota_core.gds")

drawing = Drawing("ota_core")
box = drawing.box

PORTS = ["inp", "inn", "out", "ib", "pd", "pdb", "vdd", "vss", "fm", "fo", "vgm", "vgo", "yn"]
TRACKS = PORTS + ["tail", "a", "b", "c", "nb", "vcn", "xb", "vcp", "zp", "yp"]
TRACK_PITCH = 0.8
GAP = 2.5

# channel between the rows, one Metal4 track a net
channel_bottom = 0.0
track_y = {net: channel_bottom + 1.5 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
channel_top = channel_bottom + 3.0 + TRACK_PITCH * len(TRACKS)

# the pmos row above the channel reaches it on Metal3, the nmos row below on Metal5
PMOS_Y = channel_top + 5.0
NMOS_Y = channel_bottom - 4.0
verticals = {"pmos": [], "nmos": []}


def row(groups, start, y, side, metal, kind):
    points, outlines = kit_row(drawing, groups, start, y, side, metal, kind, GAP)
    verticals["pmos" if side < 0 else "nmos"] += points
    return outlines


# pmos in the vdd well
# xbn1 and xref share their source, with the other mirrors from ib beside them
vdd_groups = row([
    (1.0, 0.4, [("pdb", ["a", "vdd"]), ("pdb", ["vdd", "vcp"])]),  # xpd2, xpd3
    (1.0, 0.4, [("pdb", ["ib", "vdd"])]),  # xpd1
    (5.0, 2.0, [("ib", ["vcn", "vdd"])]),  # xcn1
    (10.0, 2.0, [("ib", ["nb", "vdd"]), ("ib", ["vdd", "ib"])]),  # xbn1, xref
    (20.0, 2.0, [("ib", ["tail", "vdd", "tail", "vdd", "tail"])]),  # xtail
    (13.0, 2.0, [("a", ["b", "vdd"]), ("a", ["vdd", "c"])]),  # xtop1, xtop2
    (20.0, 2.0, [("vcp", ["a", "b"])]),  # xcasp1
    (20.0, 2.0, [("vcp", ["c", "out"])]),  # xcasp2
    (5.0, 2.0, [("vcp", ["vcp", "yp"])]),  # xcp4
    (1.0, 4.0, [("vcp", ["yp", "vdd"])]),  # xcp3
], 0.0, PMOS_Y, -1, 2, "pmosHV")

# input pair, A B B A with a dummy finger at each end, in its own well on tail
side_a = ("inn", ["tail"] + ["fo", "tail"] * 4)  # xin1
side_b = ("inp", ["tail"] + ["fm", "tail"] * 4)  # xin2
dummy = ("tail", ["tail", "tail"])
vdd_box = enclose(vdd_groups, 1.6)
pair_groups = row([(31.25, 1.0, [dummy, side_a, side_b, side_b, side_a, dummy])], vdd_box.right + 5.0, PMOS_Y, -1, 2, "pmosHV")
pair_box = enclose(pair_groups, 1.6)

# nmos, the cascode pair beside the two interdigitated sinks
sink_a = ("nb", ["vss", "fm", "vss"])  # xsink1a..d
sink_b = ("nb", ["vss", "fo", "vss"])  # xsink2a..d
nmos_groups = row([
    (1.0, 0.45, [("pd", ["inp", "out"])]),  # xclamp
    (1.0, 0.45, [("pd", ["nb", "vss"]), ("pd", ["vss", "vcn"])]),  # xpd4, xpd5
    (2.6, 2.0, [("vcn", ["vss", "yn"])]),  # xcn3
    (12.5, 1.0, [("vcn", ["yn", "vcn"])]),  # xcn2
    (12.5, 1.0, [("vcn", ["zp", "vcp"])]),  # xcp2
    (20.0, 4.0, [("nb", ["vss", "zp"])]),  # xcp1
    (25.0, 1.0, [("vcn", ["xb", "nb"])]),  # xbn2
    (20.0, 4.0, [("nb", ["vss", "xb", "vss"])]),  # xbn3
    (25.0, 1.0, [("vgm", ["fm", "a", "fm"])]),  # xcasn1
    (25.0, 1.0, [("vgo", ["fo", "out", "fo"])]),  # xcasn2
    (31.25, 4.0, [sink_a, sink_b, sink_b, sink_a, sink_a, sink_b, sink_b, sink_a]),
], 0.0, NMOS_Y, 1, 4, "nmosHV")
nmos_box = enclose(nmos_groups, 1.6)

# tie rings, lifted to their tracks at a corner where no device column passes
for ring, tap, net in ((vdd_box, "ntap1", "vdd"), (pair_box, "ntap1", "tail"), (nmos_box, "ptap1", "vss")):
    tie_ring(drawing, tap, ring.left, ring.bottom, ring.right, ring.top)
    if tap == "ntap1":
        box(NWELL, ring.left - 0.62, ring.bottom - 0.62, ring.right + 0.62, ring.top + 0.62)
        column(drawing, ring.left + 0.5, ring.bottom + 0.5, 0, 2)
        verticals["pmos"].append((net, ring.left + 0.5, ring.bottom + 0.5))
    else:
        column(drawing, ring.left + 0.5, ring.top - 0.5, 0, 4)
        verticals["nmos"].append((net, ring.left + 0.5, ring.top - 0.5))

# verticals to the tracks
lines = verticals_to_tracks(drawing, verticals, track_y)

# tracks and port labels
tracks_with_ports(drawing, lines, track_y, PORTS)

whole = enclose([vdd_box, pair_box, nmos_box], 1.0)
box(THICKOX, whole.left, whole.bottom, whole.right, whole.top)

drawing.write(output)
