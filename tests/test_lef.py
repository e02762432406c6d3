import re
from pathlib import Path

import klayout.db as db
import pytest

from layout.kit import Drawing
from layout.lef import LAYERS, LefError, Pin, draw_pin, read_lef, spacings, uncovered, write_lef

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
OUTLINE = db.DBox(0, 0, 40, 30)

PINS = [
    Pin("iin", "INPUT", "SIGNAL", "TopMetal1", db.DBox(0, 13, 3, 15)),
    Pin("vdd", "INOUT", "POWER", "TopMetal2", db.DBox(10, 26, 30, 30)),
    Pin("out", "OUTPUT", "SIGNAL", "Metal3", db.DBox(38, 10, 40, 10.4)),
    Pin("vss", "INOUT", "GROUND", "Metal1", db.DBox(5, 0, 35, 1)),
    Pin("vss", "INOUT", "GROUND", "Metal1", db.DBox(39, 20, 40, 25)),
    Pin("vss", "INOUT", "GROUND", "Metal2", db.DBox(5, 0, 35, 1)),
]


def written(tmp_path, pins=PINS, outline=OUTLINE):
    path = tmp_path / "case.lef"
    write_lef(path, "case", outline, pins)
    return path


def nothing_uncovered(result):
    assert list(result) == list(LAYERS)
    return all(area == 0 for area in result.values())


def obstructed_area(abstract, layer):
    return sum(box.area() for box in abstract.obstructions.get(layer, []))


# the kit's spacing
def test_kit_spacing():
    assert spacings() == {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
                          "TopMetal1": 1.64, "TopMetal2": 2.0}


def test_technology_without_spacing_refused():
    with pytest.raises(LefError, match="TopMetal2 has no SPACING"):
        spacings(CASES / "lef_tech_no_spacing.lef")


def test_missing_technology_refused(tmp_path, monkeypatch):
    with pytest.raises(LefError, match="not found"):
        spacings(tmp_path / "absent.lef")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LefError, match="PDK_ROOT"):
        spacings()


# written abstract
def test_written_abstract_covered(tmp_path):
    assert nothing_uncovered(uncovered(written(tmp_path)))


def test_written_pins(tmp_path):
    abstract = read_lef(written(tmp_path))
    assert abstract.macro == "case"
    assert abstract.size == (40, 30)
    assert abstract.kinds == {"iin": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
                              "out": ("OUTPUT", "SIGNAL"), "vss": ("INOUT", "GROUND")}
    assert abstract.pins == {
        "iin": {"TopMetal1": [db.DBox(0, 13, 3, 15)]},
        "vdd": {"TopMetal2": [db.DBox(10, 26, 30, 30)]},
        "out": {"Metal3": [db.DBox(38, 10, 40, 10.4)]},
        "vss": {"Metal1": [db.DBox(5, 0, 35, 1), db.DBox(39, 20, 40, 25)], "Metal2": [db.DBox(5, 0, 35, 1)]},
    }


def test_written_text(tmp_path):
    text = written(tmp_path).read_text()
    assert text.startswith("VERSION 5.8 ;")
    assert "  SIZE 40 BY 30 ;\n" in text
    assert "  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN case 0 0 ;\n" in text
    iin = re.search(r"^  PIN iin\n(.*?)^  END iin\n", text, re.M | re.S).group(1)
    assert iin.split() == ["DIRECTION", "INPUT", ";", "USE", "SIGNAL", ";", "PORT",
                           "LAYER", "TopMetal1", ";", "RECT", "0", "13", "3", "15", ";", "END"]
    out = re.search(r"^  PIN out\n(.*?)^  END out\n", text, re.M | re.S).group(1)
    assert "DIRECTION OUTPUT ;" in out and "LAYER Metal3 ;" in out and "RECT 38 10 40 10.4 ;" in out


def test_obstruction_keeps_spacing(tmp_path):
    abstract = read_lef(written(tmp_path))
    assert obstructed_area(abstract, "Metal4") == pytest.approx(1200)
    # iin grown by 1.64 um and clipped at the left edge: 4.64 by 5.28 um
    assert obstructed_area(abstract, "TopMetal1") == pytest.approx(1200 - 4.64 * 5.28)
    # vdd grown by 2 um and clipped at the top edge: 24 by 6 um
    assert obstructed_area(abstract, "TopMetal2") == pytest.approx(1200 - 24 * 6)


# cases
def test_short_obstruction_found():
    result = uncovered(CASES / "lef_short.lef")
    assert result.pop("TopMetal2") == pytest.approx(150)
    assert all(area == 0 for area in result.values())


def test_missing_obstruction_found():
    result = uncovered(CASES / "lef_no_obs.lef")
    assert result.pop("Metal3") == pytest.approx(1200)
    assert all(area == 0 for area in result.values())


def test_garbled_raises():
    with pytest.raises(LefError, match="RECT needs four values"):
        uncovered(CASES / "lef_garbled.lef")


@pytest.mark.parametrize("old, new, message", [
    ("MACRO case\n", "", "outside a MACRO"),
    ("  SIZE 40 BY 30 ;\n", "", "no SIZE"),
    ("  SIZE 40 BY 30 ;", "  SIZE 40 30 ;", "SIZE needs"),
    ("    USE SIGNAL ;\n", "    USE SIGNAL ;\n    SHIELD vss ;\n", "PIN iin: unparsed"),
    ("    LAYER Metal4 ;\n", "    LAYER Metal4 ;\n      POLYGON 0 0 1 0 1 1 ;\n", "OBS: unparsed"),
    ("    LAYER Metal4 ;\n", "    LAYER Metal9 ;\n", "unknown layer"),
    ("RECT 0 13 3 15 ;", "RECT 0 13 3 x ;", "not a number"),
    ("  ORIGIN 0 0 ;", "  ORIGIN 1 0 ;", "ORIGIN"),
])
def test_unparsed_raises(tmp_path, old, new, message):
    text = (CASES / "lef_short.lef").read_text()
    assert old in text
    path = tmp_path / "changed.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LefError, match=message):
        uncovered(path)


def test_truncated_raises(tmp_path):
    text = (CASES / "lef_short.lef").read_text()
    path = tmp_path / "truncated.lef"
    path.write_text(text[:text.index("  OBS")])
    with pytest.raises(LefError, match="ends early"):
        uncovered(path)


def test_missing_or_empty_raises(tmp_path):
    with pytest.raises(LefError, match="not found"):
        uncovered(tmp_path / "absent.lef")
    (tmp_path / "empty.lef").write_text("")
    with pytest.raises(LefError, match="no MACRO"):
        uncovered(tmp_path / "empty.lef")


# refusals of the writer
def test_outline_off_origin_refused(tmp_path):
    with pytest.raises(LefError, match="not at 0 0"):
        written(tmp_path, outline=db.DBox(1, 0, 41, 30))


@pytest.mark.parametrize("pin, message", [
    (Pin("a", "INPUT", "SIGNAL", "Metal2", db.DBox(39, 5, 41, 6)), "outside the outline"),
    (Pin("a", "INPUT", "SIGNAL", "Metal2", db.DBox(10, 10, 12, 12)), "does not reach the outline's edge"),
    (Pin("a", "INPUT", "SIGNAL", "Metal6", db.DBox(0, 5, 2, 6)), "unknown layer"),
    (Pin("a", "INPUT", "SIGNAL", "Metal1", db.DBox(20, 0, 22, 2)), "pins vss and a overlap on Metal1"),
    (Pin("a", "INPUT", "SUPPLY", "Metal2", db.DBox(0, 5, 2, 6)), "use SUPPLY"),
    (Pin("a", "IN", "SIGNAL", "Metal2", db.DBox(0, 5, 2, 6)), "direction IN"),
    (Pin("a", "INPUT", "SIGNAL", "Metal2", db.DBox(0, 5.0005, 2, 6)), "database grid"),
])
def test_pin_refused(tmp_path, pin, message):
    with pytest.raises(LefError, match=message):
        written(tmp_path, pins=PINS + [pin])


def test_pins_of_one_net_or_other_layers_may_overlap(tmp_path):
    extra = [Pin("vss", "INOUT", "GROUND", "Metal1", db.DBox(30, 0, 40, 1)),
             Pin("a", "INPUT", "SIGNAL", "Metal4", db.DBox(20, 0, 22, 2))]
    assert nothing_uncovered(uncovered(written(tmp_path, pins=PINS + extra)))


# drawn pin
def test_draw_pin():
    drawing = Drawing("case")
    draw_pin(drawing, PINS[0])
    for datatype in (0, 2):
        shapes = list(drawing.top.shapes(drawing.layer((126, datatype))).each())
        assert [shape.dbox for shape in shapes] == [db.DBox(0, 13, 3, 15)]
    texts = list(drawing.top.shapes(drawing.layer((126, 25))).each())
    assert [(text.text_string, text.dtext.x, text.dtext.y) for text in texts] == [("iin", 1.5, 14)]
    with pytest.raises(LefError, match="unknown layer"):
        draw_pin(drawing, Pin("a", "INPUT", "SIGNAL", "Metal6", db.DBox(0, 5, 2, 6)))


# the channel macro, written by make build/layout/channel.gds
def test_channel_abstract_covered():
    path = ROOT / "build/layout/channel.lef"
    assert path.is_file(), f"{path} is missing; make build/layout/channel.gds writes it"
    assert uncovered(path) == {layer: 0 for layer in LAYERS}
    assert "TopMetal1" in read_lef(path).pins["iin"]
