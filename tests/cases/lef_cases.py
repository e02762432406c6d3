# writes lef_short.lef, lef_no_obs.lef and lef_garbled.lef beside it from one abstract of layout/lef.py
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from layout.lef import Pin, write_lef  # noqa: E402

PINS = [
    Pin("iin", "INPUT", "SIGNAL", "TopMetal1", db.DBox(0, 13, 3, 15)),
    Pin("vdd", "INOUT", "POWER", "TopMetal2", db.DBox(10, 26, 30, 30)),
    Pin("out", "OUTPUT", "SIGNAL", "Metal3", db.DBox(38, 10, 40, 10.4)),
    Pin("vss", "INOUT", "GROUND", "Metal1", db.DBox(5, 0, 35, 1)),
]


def obstruction(text, layer):
    """the OBS stanza of one layer, from its LAYER line to the next LAYER or END"""
    match = re.search(rf"^    LAYER {layer} ;\n(?:      RECT .*\n)+", text, re.M)
    return match.group(0)


def clipped(stanza, left):
    """the stanza's rectangles cut back to x >= left"""
    lines = [stanza.splitlines()[0]]
    for line in stanza.splitlines()[1:]:
        x1, y1, x2, y2 = (float(value) for value in line.split()[1:5])
        if x2 > left:
            lines.append(f"      RECT {max(x1, left):g} {y1:g} {x2:g} {y2:g} ;")
    return "\n".join(lines) + "\n"


with tempfile.TemporaryDirectory() as folder:
    path = Path(folder) / "case.lef"
    write_lef(path, "case", db.DBox(0, 0, 40, 30), PINS)
    text = path.read_text()

# TopMetal2 left open over a 5 um strip at the left edge, 150 um2
stanza = obstruction(text, "TopMetal2")
(HERE / "lef_short.lef").write_text(text.replace(stanza, clipped(stanza, 5)))

# no Metal3 obstruction at all, though Metal3 has a pin
(HERE / "lef_no_obs.lef").write_text(text.replace(obstruction(text, "Metal3"), ""))

# a RECT of three values in the Metal2 obstruction
stanza = obstruction(text, "Metal2")
(HERE / "lef_garbled.lef").write_text(text.replace(stanza, re.sub(r"(RECT \S+ \S+ \S+) \S+ ;", r"\1 ;", stanza, count=1)))
