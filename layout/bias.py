import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CONT, GATPOLY, NWELL, THICKOX, Drawing, clear_ring_corners, column, enclose, tie_ring  # noqa: E402
from kit import tracks_with_ports, verticals_to_tracks  # noqa: E402
from kit import METAL1 as M1, METAL2 as M2  # noqa: E402
from kit import row as kit_row  # noqa: E402

output = globals().get("output", "build/layout/bias.gds")

drawing = Drawing("bias")
box, square, place = drawing.box, drawing.square, drawing.place

PORTS = ["iota", "ifol", "pd", "pdb", "vdd", "vss"]
TRACKS = ["vss", "ng", "pg", "iota", "ifol", "kick", "kx", "pd", "pdb", "ld", "lk", "vdd"]
TRACK_PITCH = 0.8
GAP = 1.0
verticals = {"pmos": [], "nmos": []}

# lower band: the nmos mirror row and the resistor inside one substrate ring
RING = (0.0, 0.0, 111.2, 9.6)

# mirror row, one 2u/2u finger a unit, each on its own diffusion so that every unit sees the same edges
ROW_X, ROW_Y, SLOT = 2.5, 2.5, 3.0
ORDER = "DBOBABFBBFBABOBD"
UNIT_NETS = {"D": ("vss", "vss"), "B": ("rs", "pg"), "A": ("vss", "ng"), "O": ("vss", "iota"), "F": ("vss", "ifol")}
BUSES = ["rs", "vss", "pg", "ng", "iota", "ifol"]
BUS_PITCH = 0.62
bus_y = {net: ROW_Y + 2.5 + BUS_PITCH * k for k, net in enumerate(BUSES)}
GATE_Y = ROW_Y - 0.8

strips = {net: [] for net in BUSES}
gates = []
for slot, kind in enumerate(ORDER):
    x = ROW_X + SLOT * slot
    place("nmosHV", {"w": "2u", "l": "2u", "ng": "1"}, x, ROW_Y)
    source, drain = x + 0.15, x + 2.53
    gate = x + 1.34
    for strip, net in zip((source, drain), UNIT_NETS[kind]):
        box(M1, strip - 0.08, ROW_Y + 1.9, strip + 0.08, bus_y[net])
        column(drawing, strip, bus_y[net], 0, 1)
        strips[net].append(strip)
    box(GATPOLY, gate - 1.0, ROW_Y - 1.0, gate + 1.0, ROW_Y)
    square(CONT, gate, GATE_Y, 0.16)
    if kind == "D":
        # dummy gate to its outer strip
        outer = source if slot == 0 else drain
        box(M1, outer - 0.08, GATE_Y - 0.15, outer + 0.08, ROW_Y + 0.1)
        box(M1, min(outer - 0.08, gate - 0.15), GATE_Y - 0.15, max(outer + 0.08, gate + 0.15), GATE_Y + 0.15)
    else:
        gates.append(gate)
    if kind == "A":
        # the diode: drain down to the gate line
        box(M1, drain - 0.08, GATE_Y - 0.15, drain + 0.08, ROW_Y + 0.1)

# one gate line under every active unit
box(GATPOLY, gates[0] - 1.0, ROW_Y - 1.0, gates[-1] + 1.0, ROW_Y - 0.6)
box(M1, gates[0] - 0.2, GATE_Y - 0.15, gates[-1] + 0.2, GATE_Y + 0.15)

# resistor strips along x beside the row, xr between two dummies
RES_X, RES_LENGTH = 52.5, 56.3
res_rows = {name: bus_y["rs"] + 0.5 + offset for name, offset in (("dummy_low", -2.0), ("xr", 0.0), ("dummy_high", 2.0))}
for y in res_rows.values():
    cell = drawing.pcell("rppd", {"w": "1u", "l": f"{RES_LENGTH:g}u", "b": "0"})
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(3, False, RES_X, y)))
left_end, right_end = RES_X - 0.28, RES_X + RES_LENGTH + 0.28


def end(name):
    return res_rows[name] - 0.5


# dummies and the far end of xr on the ring, the near end of xr on rs
box(M1, left_end - 0.15, RING[1] + 0.9, left_end + 0.15, end("dummy_low"))
box(M1, left_end - 0.15, end("dummy_high"), left_end + 0.15, RING[3] - 0.9)
box(M1, right_end - 0.15, RING[1] + 0.9, right_end + 0.15, RING[3] - 0.9)
column(drawing, left_end, end("xr"), 0, 1)

# buses: rs on to the resistor, vss to the ring's left side
spans = {net: [min(xs), max(xs)] for net, xs in strips.items()}
spans["rs"][1] = left_end
spans["vss"][0] = RING[0] + 0.5
column(drawing, RING[0] + 0.5, bus_y["vss"], 0, 1)
for net, (low, high) in spans.items():
    box(M2, low - 0.2, bus_y[net] - 0.15, high + 0.2, bus_y[net] + 0.15)

# ng, pg and the outputs rise on Metal5 from their first strip
for net in ("ng", "pg", "iota", "ifol"):
    x = strips[net][0]
    column(drawing, x, bus_y[net], 1, 4)
    verticals["nmos"].append((net, x, bus_y[net]))

tie_ring(drawing, "ptap1", *RING)
column(drawing, RING[0] + 0.5, RING[3] - 0.5, 0, 4)
verticals["nmos"].append(("vss", RING[0] + 0.5, RING[3] - 0.5))

# one Metal4 track a net, from just above the lower ring
track_y = {net: RING[3] + 0.7 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}

# upper band, every group with its gate lanes facing down
UPPER_Y = RING[3] + 1.7 + 2.6


def ring_box(outlines):
    """the outlines grown by 1.6 um, made taller where the tie ring's corners would break Cnt.b"""
    # the tap PCells centre their contacts, so a side strip whose length leaves under 0.1 um at its ends
    # puts its last contact 0.16 um from those of the strip across the corner
    whole = enclose(outlines, 1.6)
    whole.top = clear_ring_corners(whole.bottom, whole.top)
    return whole


def row(groups, start, y, kind):
    points, outlines = kit_row(drawing, groups, start, y, -1, 2, kind, GAP)
    verticals["pmos"].extend(points)
    return ring_box(outlines)


# start-up and power-down nmos
startup_box = row([
    (1.0, 2.0, [("ng", ["kick", "vss"])]),  # xsense
    (1.0, 1.0, [("kick", ["vss", "kx"])]),  # xkick
    (1.0, 0.45, [("pdb", ["kx", "pg"])]),  # xken
    (1.0, 0.45, [("pd", ["vss", "ng"])]),  # xpdn
], RING[0] + 1.8, UPPER_Y, "nmosHV")

# xdrop1 in a well of its own on ld
ld_box = row([(0.4, 10.0, [("lk", ["lk", "ld"])])], startup_box.right + 3.4, UPPER_Y, "pmosHV")

# vdd well: the rest of the drop chain, the power-down switches and the pair
# xp4 and xp3 in B A A B with a dummy finger at each end wholly on pg, which LVS drops
dummy = ("pg", ["pg", "pg"])
vdd_box = row([
    (0.4, 10.0, [("ld", ["ld", "vdd"])]),  # xdrop2
    (0.4, 2.0, [("pdb", ["kick", "vdd"])]),  # xpre
    (1.0, 0.4, [("pdb", ["vdd", "pg"])]),  # xpdp
    (8.0, 2.0, [dummy, ("pg", ["pg", "vdd"]), ("pg", ["vdd", "ng"]), ("pg", ["ng", "vdd"]), ("pg", ["vdd", "pg"]), dummy]),
], ld_box.right + 5.0, UPPER_Y, "pmosHV")

# xleak along the top in its own well on lk, far from the resistor
lk_box = row([(0.4, 100.0, [("vss", ["lk", "kick"])])], 6.0, vdd_box.top + 3.2 + 2.6, "pmosHV")

# tie rings, each lifted to its track at a corner
for ring, tap, net in ((startup_box, "ptap1", "vss"), (ld_box, "ntap1", "ld"), (vdd_box, "ntap1", "vdd"), (lk_box, "ntap1", "lk")):
    tie_ring(drawing, tap, ring.left, ring.bottom, ring.right, ring.top)
    if tap == "ntap1":
        box(NWELL, ring.left - 0.62, ring.bottom - 0.62, ring.right + 0.62, ring.top + 0.62)
    column(drawing, ring.left + 0.5, ring.bottom + 0.5, 0, 2)
    verticals["pmos"].append((net, ring.left + 0.5, ring.bottom + 0.5))

lines = verticals_to_tracks(drawing, verticals, track_y)

# tracks and port labels
tracks_with_ports(drawing, lines, track_y, PORTS)

whole = enclose([db.DBox(*RING), startup_box, ld_box, vdd_box, lk_box], 0.7)
box(THICKOX, whole.left, whole.bottom, whole.right, whole.top)

drawing.write(output)
