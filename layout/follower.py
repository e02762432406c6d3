import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CONT, GATPOLY, NWELL, THICKOX, Drawing, tie_ring  # noqa: E402
from kit import METAL1 as M1, METAL2 as M2, METAL3 as M3, METAL5 as M5, TOPMETAL1 as TM1  # noqa: E402

output = globals().get("output", "build/layout/follower.gds")

drawing = Drawing("follower")
top = drawing.top
box, square, stack, label, place = drawing.box, drawing.square, drawing.stack, drawing.label, drawing.place

GATE_BAR = (-1.0, -0.6)
GATE_CONTACT_Y = -0.8


def transistor(x, width, length, fingers):
    """a pmosHV at (x, 0) and the x of its diffusion strips and gates"""
    place("pmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}, x, 0.0)
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
    return strips, gates


def gate_line(gates, length):
    """poly from each gate down to one bar, a contact under each gate, and Metal1 over the contacts"""
    for x in gates:
        box(GATPOLY, x - length / 2, GATE_BAR[0], x + length / 2, 0.0)
        square(CONT, x, GATE_CONTACT_Y, 0.16)
    box(GATPOLY, gates[0] - length / 2, GATE_BAR[0], gates[-1] + length / 2, GATE_BAR[1])
    box(M1, gates[0] - 0.2, GATE_CONTACT_Y - 0.15, gates[-1] + 0.2, GATE_CONTACT_Y + 0.15)


def bus(y, xs):
    """Metal2 across the strips at xs, with a Via1 on each"""
    for x in xs:
        stack(x, y, 0, 1)
    box(M2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


def riser(x, y1, y2):
    box(M3, x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)


def tie_strip(tap, x1, x2, y):
    place(tap, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)


# bus heights inside the 32 um devices
VDD_TIE_Y = 33.5
MID_Y, MREF_Y, IBH_Y, OUT_Y, VSS_Y = 28.0, 22.0, 16.0, 10.0, 4.0

# mirror row: dummy, xsrc1-4, xdio, xsrc5-8, dummy
SLOT = 4.0
row = ["dummy"] + [f"xsrc{k}" for k in range(1, 5)] + ["xdio"] + [f"xsrc{k}" for k in range(5, 9)] + ["dummy"]
mid_strips, mirror_gates, vdd_strips = [], [], []
for slot, name in enumerate(row):
    (source, drain), (gate,) = transistor(slot * SLOT, 32, 2, 1)
    vdd_strips.append(source)
    if name == "dummy":
        vdd_strips.append(drain)
        gate_line([gate], 2)
        box(M1, gate - 0.15, -2.1, gate + 0.15, GATE_CONTACT_Y)
    elif name == "xdio":
        mref_strip, dio_gate = drain, gate
        mirror_gates.append(gate)
    else:
        mid_strips.append(drain)
        mirror_gates.append(gate)
gate_line(mirror_gates, 2)

# reference cascode, output cascode and power-down switch beside the row
(cref_source, cref_drain), (cref_gate,) = transistor(44.5, 32, 1, 1)
gate_line([cref_gate], 1)
cas_strips, cas_gates = transistor(48.0, 64, 0.5, 2)
gate_line(cas_gates, 0.5)
cas_gate = sum(cas_gates) / 2
(pd_source, pd_drain), (pd_gate,) = transistor(52.0, 1, 0.5, 1)
gate_line([pd_gate], 0.5)
vdd_strips.append(pd_source)

# sources on vdd straight up to the well tie
for x in vdd_strips:
    box(M1, x - 0.08, 0.5, x + 0.08, VDD_TIE_Y + 0.1)
box(M1, pd_drain - 0.08, 0.5, pd_drain + 0.08, IBH_Y)

bus(MID_Y, mid_strips + [cas_strips[0], cas_strips[2]])
bus(MREF_Y, [mref_strip, cref_source])
bus(IBH_Y, [cref_drain, pd_drain])
box(M2, dio_gate - 0.2, IBH_Y - 0.2, cref_drain, IBH_Y + 0.2)

# vdd well, tied above and below
WELL_A = (-1.0, 54.0)
tie_strip("ntap1", WELL_A[0], WELL_A[1], VDD_TIE_Y)
tie_strip("ntap1", WELL_A[0], WELL_A[1], -3.0)
box(NWELL, WELL_A[0] - 0.8, -3.8, WELL_A[1] + 0.8, VDD_TIE_Y + 1.8)
box(THICKOX, WELL_A[0] - 0.5, -3.5, WELL_A[1] + 0.5, VDD_TIE_Y + 1.5)
VDD_X = WELL_A[0] + 0.5
stack(VDD_X, -2.5, 0, 2)
riser(VDD_X, -2.5, VDD_TIE_Y + 0.5)
stack(VDD_X, VDD_TIE_Y + 0.5, 0, 2)

# follower in its own well on out, 25 um fingers so that both ties reach every point
FOLLOWER_X = 59.5
fol_strips, fol_gates = transistor(FOLLOWER_X, 200, 1, 8)
gate_line(fol_gates, 1)
fol_top = 25.0
out_strips, vss_strips = fol_strips[0::2], fol_strips[1::2]
for x in out_strips:
    box(M1, x - 0.08, 0.5, x + 0.08, fol_top + 1.6)
WELL_B = (58.0, 72.3)
tie_strip("ntap1", WELL_B[0], WELL_B[1], fol_top + 1.5)
tie_strip("ntap1", WELL_B[0], WELL_B[1], -3.0)
box(NWELL, WELL_B[0] - 0.8, -3.8, WELL_B[1] + 0.8, fol_top + 3.3)
box(THICKOX, WELL_B[0] - 0.5, -3.5, WELL_B[1] + 0.5, fol_top + 3.0)
OUT_LINK_X = WELL_B[0] + 0.5
stack(OUT_LINK_X, -2.5, 0, 2)
riser(OUT_LINK_X, -2.5, OUT_Y)
stack(OUT_LINK_X, OUT_Y, 1, 2)

bus(OUT_Y, [cas_strips[1]] + out_strips)
bus(VSS_Y, vss_strips)

# filter and reference resistors, turned to run along x, with a dummy strip on each side
RES_X, RES_LENGTH = 2.0, 77.0
strips = {"dummy_top": -10.0, "xrref": -12.0, "xrf": -14.0, "dummy_bottom": -16.0}
for y in strips.values():
    cell = drawing.pcell("rppd", {"w": "1u", "l": f"{RES_LENGTH}u", "b": "0"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(3, False, RES_X, y)))
left_end, right_end = RES_X - 0.28, RES_X + RES_LENGTH + 0.28


def end(name):
    return strips[name] - 0.5


# substrate ring around the resistors
RING = (-2.0, -19.0, 84.0, -8.0)
tie_ring(drawing, "ptap1", *RING)
for x in (left_end, right_end):
    box(M1, x - 0.15, end("dummy_top"), x + 0.15, RING[3] - 0.5)
    box(M1, x - 0.15, RING[1] + 0.5, x + 0.15, end("dummy_bottom"))

# ib joins both resistors at their left ends, cg leaves xrf at its right end
box(M1, left_end - 0.15, end("xrf"), left_end + 0.15, end("xrref"))
CG_X = 82.0
box(M1, right_end - 0.15, end("xrf") - 0.2, CG_X + 0.2, end("xrf") + 0.2)

# filter capacitor, top plate on vdd
CAP = (76.0, -4.0)
place("cmim", {"w": "36u", "l": "36u"}, *CAP)
cap_middle = CAP[0] + 18.0
VDD_BUS_Y = VDD_TIE_Y + 0.5
box(M2, VDD_X - 0.2, VDD_BUS_Y - 0.2, cap_middle + 0.2, VDD_BUS_Y + 0.2)
for x in (WELL_A[1] - 0.5, (WELL_A[0] + WELL_A[1]) / 2):
    stack(x, VDD_BUS_Y, 0, 1)
stack(cap_middle, VDD_BUS_Y, 1, 5)
box(TM1, cap_middle - 1.0, CAP[1] + 35.0, cap_middle + 1.0, VDD_BUS_Y)

# ibh, ib and cg run on Metal2 tracks between the wells and the resistors
IBH_TRACK, IB_TRACK, CG_TRACK = -4.5, -5.5, -6.5
stack(dio_gate, IBH_Y, 1, 2)
nets = [
    (IBH_TRACK, [(dio_gate, GATE_CONTACT_Y), (dio_gate, IBH_Y)], [(right_end, end("xrref"))]),
    (IB_TRACK, [(cref_gate, GATE_CONTACT_Y)], [(left_end, end("xrref"))]),
    (CG_TRACK, [(cas_gate, GATE_CONTACT_Y)], [(CG_X, end("xrf"))]),
]
for track, upper, lower in nets:
    for x, y in upper + lower:
        if y == GATE_CONTACT_Y or y < track:
            stack(x, y, 0, 2)
        riser(x, y, track)
        stack(x, track, 1, 2)
    xs = [x for x, _ in upper + lower]
    box(M2, min(xs) - 0.2, track - 0.2, max(xs) + 0.2, track + 0.2)

# cg up to the capacitor's bottom plate
stack(CG_X, CG_TRACK, 2, 4)
box(M5, CG_X - 0.5, CG_TRACK - 0.5, CG_X + 0.5, CAP[1])

# vss from the follower's drains down to the ring
vss_x = vss_strips[0]
stack(vss_x, VSS_Y, 1, 2)
riser(vss_x, VSS_Y, RING[3] - 0.5)
stack(vss_x, RING[3] - 0.5, 0, 2)

# pdb and pd, which has no device, each on a Metal3 stub
stack(pd_gate, GATE_CONTACT_Y, 0, 2)
riser(pd_gate, GATE_CONTACT_Y, -3.5)
riser(pd_gate + 1.5, -1.5, -3.5)

label("vdd", M2, VDD_X + 1.0, VDD_BUS_Y)
label("vss", M1, RING[0] + 0.5, (RING[1] + RING[3]) / 2)
label("out", M2, OUT_LINK_X, OUT_Y)
label("in", M1, fol_gates[0], GATE_CONTACT_Y)
label("ib", M3, cref_gate, -3.0)
label("pdb", M3, pd_gate, -3.0)
label("pd", M3, pd_gate + 1.5, -2.5)

drawing.write(output)
