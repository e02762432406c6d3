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
