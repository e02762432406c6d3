import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CONT, GATPOLY, NWELL, THICKOX, VIAS, Drawing  # noqa: E402
from kit import METAL1 as M1, METAL2 as M2, METAL3 as M3, METAL4 as M4, METAL5 as M5, TOPMETAL1 as TM1  # noqa: E402

output = globals().get("output", "build/layout/core.gds")

drawing = Drawing("core")
layout, top = drawing.layout, drawing.top
box, square, stack, label, place = drawing.box, drawing.square, drawing.stack, drawing.label, drawing.place


# capacitor array
PITCH = 34.0
UNIT = 25.82
PLATE = (0.31, 25.51)
BOTTOM = (-0.6, 26.42)
C0 = (2, 2)
SPARE = (1, 2)
HIGH_RANGE = [(1, 1), (2, 1), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3)]
ring = [(i, 0) for i in range(5)] + [(4, j) for j in range(1, 5)] + [(i, 4) for i in range(3, -1, -1)] + [(0, j) for j in range(3, 0, -1)]

for i in range(5):
    for j in range(5):
        place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, i * PITCH, j * PITCH)


def bridge(target, first, second, start=10.0, stop=16.0):
    (i1, j1), (i2, j2) = sorted([first, second])
    edge = PLATE if target == TM1 else BOTTOM
    if j1 == j2:
        box(target, i1 * PITCH + edge[1] - 0.5, j1 * PITCH + start, i2 * PITCH + edge[0] + 0.5, j1 * PITCH + stop)
    else:
        box(target, i1 * PITCH + start, j1 * PITCH + edge[1] - 0.5, i1 * PITCH + stop, j2 * PITCH + edge[0] + 0.5)


def tie_plates(i, j, side):
    # a dummy's top plate reaches its bottom plate through a TopVia1 beside the MIM
    x, y = i * PITCH, j * PITCH
    outer, inner, via = {"left": (-3.0, 1.0, -2.19), "right": (UNIT + 3.0, UNIT - 1.0, UNIT + 2.19)}.get(side, (None, None, None))
    if outer is not None:
        box(TM1, x + outer, y + 10, x + inner, y + 16)
        box(M5, x + outer, y + 10, x + (0 if side == "left" else UNIT), y + 16)
        for k in range(4):
            square(VIAS[4], x + via, y + 11.0 + 1.3 * k, 0.42)
    else:
        outer, inner, via = {"down": (-3.0, 1.0, -2.19), "up": (UNIT + 3.0, UNIT - 1.0, UNIT + 2.19)}[side]
        box(TM1, x + 10, y + outer, x + 16, y + inner)
        box(M5, x + 10, y + outer, x + 16, y + (0 if side == "down" else UNIT))
        for k in range(4):
            square(VIAS[4], x + 11.0 + 1.3 * k, y + via, 0.42)


# dummies, both plates on vss
for i, j in ring:
    tie_plates(i, j, "left" if i == 0 else "right" if i == 4 else "down" if j == 0 else "up")
tie_plates(*SPARE, "left")
for first, second in zip(ring, ring[1:]):
    bridge(M5, first, second)
bridge(M5, SPARE, (0, 2))

# high-range units: p1 on TopMetal1, out on Metal5
for first, second in zip(HIGH_RANGE, HIGH_RANGE[1:]):
    bridge(TM1, first, second)
    bridge(M5, first, second)
bridge(M5, C0, (2, 1))
bridge(M5, C0, (3, 2))

# vss guard around C0 on TopMetal1
# C0 faces three p1 plates at about 1.5 fF an edge, and in the low range that charge is sum-to-out feedback.
c0_low, c0_high = 2 * PITCH + PLATE[0], 2 * PITCH + PLATE[1]
gap = 1.64
sum_low, sum_high = c0_high + gap, c0_high + gap + 2.0
guard_top = (sum_high + gap, 3 * PITCH + PLATE[0] - gap)
guard_right = (c0_high + gap, c0_high + gap + 2.0)
guard_bottom = (c0_low - gap - 2.0, c0_low - gap)
guard_left = (c0_low - gap - 2.0, c0_low - gap)
box(TM1, 2.0, guard_top[0], guard_right[1], guard_top[1])
box(TM1, guard_right[0], guard_bottom[0], guard_right[1], guard_top[1])
box(TM1, guard_left[0], guard_bottom[0], guard_right[1], guard_bottom[1])
box(TM1, guard_left[0], guard_bottom[0], guard_left[1], sum_low - gap)
box(TM1, SPARE[0] * PITCH + PLATE[1] - 0.5, 2 * PITCH + 8, guard_left[0] + 0.5, 2 * PITCH + 14)

# transistor row left of the array, its origin on the bottom of every device
ROW_X, ROW_Y, SLOT = -82.0, 83.0, 7.0
devices = [
    ("pmosHV", 1.6, 0.4, "m2", "p1", "hib", "vref"),  # xtgbp
    ("nmosHV", 1.0, 0.45, "m2", "p1", "hi", None),  # xtgbn
    ("nmosHV", 0.5, 0.45, "vref", "m2", "s2", None),  # xs2
    ("pmosHV", 2.5, 0.4, "m1", "out", "rstb", "vdd"),  # xtg2p
    ("nmosHV", 1.0, 0.45, "m1", "out", "rst", None),  # xtg2n
    ("nmosHV", 0.5, 0.45, "vref", "m1", "s3", None),  # xs3
    ("pmosHV", 1.6, 0.4, "sum", "m2", "hib", "vref"),  # xtgap
    ("nmosHV", 1.0, 0.45, "sum", "m2", "hi", None),  # xtgan
    ("nmosHV", 1.0, 0.45, "sum", "m1", "rst", None),  # xtg1n
    ("pmosHV", 1.6, 0.4, "sum", "m1", "rstb", "vref"),  # xtg1p
]
upper_tracks = ["m1", "m2", "out", "p1", "vdd", "vref", "sum"]
lower_tracks = ["rst", "rstb", "s3", "hi", "hib", "s2"]
track_y = {net: ROW_Y + 7.0 + k for k, net in enumerate(upper_tracks)}
track_y.update({net: ROW_Y - 5.0 - k for k, net in enumerate(lower_tracks)})
taps = {net: [] for net in track_y}

for slot, (kind, width, length, source, drain, gate, well) in enumerate(devices):
    slot_x = ROW_X + slot * SLOT
    x = slot_x + 3.0
    place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"}, x, ROW_Y)
    pmos = kind == "pmosHV"
    gate_x = x + (0.54 if pmos else 0.565)

    # gate contact below the channel
    box(GATPOLY, gate_x - length / 2, ROW_Y - 1.0, gate_x + length / 2, ROW_Y)
    square(CONT, gate_x, ROW_Y - 0.79, 0.16)
    box(THICKOX, x - (0.62 if pmos else 0.27), ROW_Y - 1.3, x + (1.7 if pmos else 1.4), ROW_Y)
    stack(gate_x, ROW_Y - 0.79, 0, 1)
    taps[gate].append((gate_x, ROW_Y - 0.79))

    # source and drain pads above the channel
    for net, offset in ((source, 0.15), (drain, 0.93 if pmos else 0.98)):
        pad_y = ROW_Y + width + 0.6
        box(M1, x + offset - 0.08, ROW_Y + width - 0.05, x + offset + 0.08, pad_y)
        stack(x + offset, pad_y, 0, 1)
        taps[net].append((x + offset, pad_y))

    # own n-well with its tie
    if well:
        place("ntap1", {"w": "1u", "l": "2u"}, slot_x + 0.6, ROW_Y)
        box(NWELL, slot_x + 0.3, ROW_Y - 1.4, slot_x + 4.9, ROW_Y + width + 0.7)
        stack(slot_x + 1.1, ROW_Y + 1.0, 0, 1)
        taps[well].append((slot_x + 1.1, ROW_Y + 1.0))

# Metal2 from every pad to its net's Metal3 track
for net, points in taps.items():
    for x, y in points:
        box(M2, x - 0.1, y, x + 0.1, track_y[net])
        stack(x, track_y[net], 1, 2)
reach = {"out": -9.6, "p1": -7.6, "vdd": -4.6, "vref": -4.6, "sum": -4.6}
for net, points in taps.items():
    xs = [x for x, _ in points] + ([reach[net]] if net in reach else [])
    box(M3, min(xs) - 0.2, track_y[net] - 0.2, max(xs) + 0.2, track_y[net] + 0.2)
    if net not in ("m1", "m2", "p1", "sum", "out"):
        label(net, M3, min(xs), track_y[net])

# substrate ring on vss
ring_left, ring_right = ROW_X - 2.2, ROW_X + len(devices) * SLOT + 0.4
ring_bottom, ring_top = ROW_Y - 3.5, ROW_Y + 5.5
height = ring_top - ring_bottom - 2.0
place("ptap1", {"w": f"{ring_right - ring_left:.2f}u", "l": "1u"}, ring_left, ring_bottom)
place("ptap1", {"w": f"{ring_right - ring_left:.2f}u", "l": "1u"}, ring_left, ring_top - 1.0)
place("ptap1", {"w": "1u", "l": f"{height:.2f}u"}, ring_left, ring_bottom + 1.0)
place("ptap1", {"w": "1u", "l": f"{height:.2f}u"}, ring_right - 1.0, ring_bottom + 1.0)
inner = db.DBox(ring_left + 0.92, ring_bottom + 0.92, ring_right - 0.92, ring_top - 0.92)
outer = db.DBox(ring_left + 0.08, ring_bottom + 0.08, ring_right - 0.08, ring_top - 0.08)
top.shapes(drawing.layer(M1)).insert(db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu)))
label("vss", M1, ring_left + 0.5, ROW_Y)

# vss from the dummy ring down to the substrate ring
box(M5, ring_right - 1.0, 80.0, -0.6, 84.0)
stack(ring_right - 0.5, 82.0, 0, 4)

# out: Metal5 from the unit at (1, 1), then Metal4 up to its track
box(M5, reach["out"] - 0.5, 28.5, 44.0, 31.3)
box(M5, 36.0, 28.5, 44.0, 34.0)
stack(reach["out"], 29.9, 3, 4)
box(M4, reach["out"] - 0.2, 29.9, reach["out"] + 0.2, track_y["out"])
stack(reach["out"], track_y["out"], 2, 3)
label("out", M5, -6.0, 29.9)

# p1: TopMetal1 from the unit at (1, 1), then Metal4 up to its track
p1_low = PITCH + PLATE[1] + gap
box(TM1, reach["p1"] - 1.0, p1_low, 56.0, p1_low + 2.0)
box(TM1, 50.0, PITCH + PLATE[1] - 0.5, 56.0, p1_low + 2.0)
stack(reach["p1"], p1_low + 1.0, 3, 5)
box(M4, reach["p1"] - 0.2, p1_low + 1.0, reach["p1"] + 0.2, track_y["p1"])
stack(reach["p1"], track_y["p1"], 2, 3)

# sum: C0's top plate leaves on TopMetal1 between the spare dummy and the guard
box(TM1, reach["sum"] - 1.0, sum_low, c0_low + 4.0, sum_high)
box(TM1, c0_low, c0_high - 0.5, c0_low + 4.0, sum_high)
stack(reach["sum"], track_y["sum"], 2, 5)
label("sum", TM1, -2.0, (sum_low + sum_high) / 2)

drawing.write(output)
