import subprocess
import sys

import klayout.db as db
import pytest

from layout import kit_rules
from layout.kit_rules import KitRulesError


def write_layout(path, shapes, cell_name="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return {
        kit_rules.ACTIV: [(x, y, x + 2, y + 2)],
        kit_rules.PSD: [(x - 0.1, y - 0.1, x + 2.1, y + 2.1)],
        kit_rules.CONT: [(x + 0.9, y + 0.9, x + 1.06, y + 1.06)],
        kit_rules.METAL1: [(x + 0.8, y + 0.8, x + 1.16, y + 1.16)],
    }


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def measure(tmp_path, *groups):
    return kit_rules.measure(write_layout(tmp_path / "core.gds", merge(*groups)), "core")[0]


# lu.b

def test_lu_b_euclidean_distance(tmp_path):
    # far corner 15 um across and 20 um up from the tie's corner
    nplus = {kit_rules.ACTIV: [(10, 10, 17, 22)]}
    figures = measure(tmp_path, tie(0, 0), nplus)
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.02)
    assert figures["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.02)
    assert figures["lu_b_areas"] == 1


def test_lu_b_pass(tmp_path):
    nplus = {kit_rules.ACTIV: [(4, 0, 6, 2)]}
    figures = measure(tmp_path, tie(0, 0), nplus)
    assert figures["lu_b_max_um"] == pytest.approx(4.0, abs=0.01)
    assert figures["lu_b_margin_um"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farthest_area(tmp_path, order):
    areas = [(4, 0, 6, 2), (0, 10, 2, 12)]
    figures = measure(tmp_path, tie(0, 0), {kit_rules.ACTIV: areas[::order]})
    assert figures["lu_b_max_um"] == pytest.approx(10.0, abs=0.01)
    assert figures["lu_b_areas"] == 2


def test_lu_b_ignores_what_is_no_tie_or_no_nplus(tmp_path):
    nplus = {kit_rules.ACTIV: [(10, 10, 17, 22)]}
    # p+ without a contact, a contacted p+ inside an n-well, an n-well tap far away
    uncontacted = {kit_rules.ACTIV: [(17.5, 20, 19, 22)], kit_rules.PSD: [(17.4, 19.9, 19.1, 22.1)]}
    in_well = merge(tie(10, 23), {kit_rules.NWELL: [(8, 21.5, 14, 27)]})
    well_tap = {kit_rules.ACTIV: [(100, 100, 101, 101)], kit_rules.NWELL: [(99, 99, 102, 102)]}
    figures = measure(tmp_path, tie(0, 0), nplus, uncontacted, in_well, well_tap)
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.02)
    assert figures["lu_b_areas"] == 1


def test_lu_b_without_a_tie_fails(tmp_path):
    path = write_layout(tmp_path / "core.gds", {kit_rules.ACTIV: [(0, 0, 2, 2)]})
    with pytest.raises(KitRulesError, match="no substrate tie"):
        kit_rules.measure(path, "core")


def test_lu_b_without_nplus(tmp_path):
    figures = measure(tmp_path, tie(0, 0))
    assert figures["lu_b_areas"] == 0
    assert "lu_b_max_um" not in figures


# wide lines

def facing(layer, wide_width, space, run, narrow_width=0.2, x=0.0):
    return {layer: [(x, 0, x + wide_width, run),
                    (x + wide_width + space, 0, x + wide_width + space + narrow_width, run)]}


def test_metal1_wide(tmp_path):
    figures = measure(tmp_path, facing(kit_rules.METAL1, 0.5, 0.2, 5))
    assert figures["metal1_wide_margin_um"] == pytest.approx(-0.02, abs=1e-4)
    assert figures["metal1_wide_lines"] == 1
    assert figures["metal1_wide_long_lines"] == 0
    assert figures["wide_margin_um"] == pytest.approx(-0.02, abs=1e-4)


def test_metal1_wide_long(tmp_path):
    figures = measure(tmp_path, facing(kit_rules.METAL1, 12, 0.5, 20))
    assert figures["metal1_wide_long_margin_um"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.28, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(-0.1, abs=1e-4)


@pytest.mark.parametrize("layer", [kit_rules.METAL2, kit_rules.METAL3, kit_rules.METAL4, kit_rules.METAL5])
def test_metal25_wide(tmp_path, layer):
    figures = measure(tmp_path, facing(layer, 0.5, 0.2, 5))
    assert figures["metal25_wide_margin_um"] == pytest.approx(-0.04, abs=1e-4)
    assert "metal1_wide_margin_um" not in figures
    assert figures["wide_margin_um"] == pytest.approx(-0.04, abs=1e-4)


def test_metal25_wide_long(tmp_path):
    figures = measure(tmp_path, facing(kit_rules.METAL4, 12, 0.5, 20))
    assert figures["metal25_wide_long_margin_um"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["metal25_wide_margin_um"] == pytest.approx(0.26, abs=1e-4)


def test_wide_beside_wide(tmp_path):
    plates = {kit_rules.METAL5: [(0, 0, 7.2, 7.2), (8, 0, 15.2, 7.2)]}
    figures = measure(tmp_path, plates)
    assert figures["metal25_wide_lines"] == 2
    assert figures["metal25_wide_margin_um"] == pytest.approx(0.56, abs=1e-4)


def test_topmetal2_wide(tmp_path):
    figures = measure(tmp_path, facing(kit_rules.TOPMETAL2, 6, 4, 60, narrow_width=2))
    assert figures["topmetal2_wide_margin_um"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(-1.0, abs=1e-4)


def test_topmetal2_short_run_is_exempt(tmp_path):
    figures = measure(tmp_path, facing(kit_rules.TOPMETAL2, 6, 4, 40, narrow_width=2))
    assert figures["topmetal2_wide_lines"] == 1
    assert "topmetal2_wide_margin_um" not in figures
    assert "wide_margin_um" not in figures


def test_width_thresholds(tmp_path):
    # 0.3 um is not wider than 0.3 um, and 0.35 um is wide on Metal1 only
    figures = measure(tmp_path, facing(kit_rules.METAL1, 0.3, 0.2, 5), facing(kit_rules.METAL2, 0.35, 0.2, 5))
    assert figures["metal1_wide_lines"] == 0
    assert figures["metal25_wide_lines"] == 0
    assert "wide_margin_um" not in figures


def test_short_run_is_exempt(tmp_path):
    shapes = {kit_rules.METAL1: [(0, 0, 0.5, 5), (0.7, 0, 0.9, 0.9), (1.0, 2, 1.2, 5)]}
    figures = measure(tmp_path, shapes)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.28, abs=1e-4)


@pytest.mark.parametrize("spaces", [(0.17, 0.23), (0.23, 0.17)])
def test_wide_takes_the_smallest_margin(tmp_path, spaces):
    metal1 = facing(kit_rules.METAL1, 0.5, spaces[0], 5)
    metal3 = facing(kit_rules.METAL3, 0.5, spaces[1], 5)
    figures = measure(tmp_path, metal1, metal3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(spaces[0] - 0.22, abs=1e-4)
    assert figures["metal25_wide_margin_um"] == pytest.approx(spaces[1] - 0.24, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(min(spaces[0] - 0.22, spaces[1] - 0.24), abs=1e-4)


@pytest.mark.parametrize("spaces", [(0.2, 0.22), (0.22, 0.2)])
def test_metal25_takes_the_smallest_layer(tmp_path, spaces):
    figures = measure(tmp_path, facing(kit_rules.METAL2, 0.5, spaces[0], 5), facing(kit_rules.METAL5, 0.5, spaces[1], 5))
    assert figures["metal25_wide_lines"] == 2
    assert figures["metal25_wide_margin_um"] == pytest.approx(-0.04, abs=1e-4)


def test_clean_layout(tmp_path):
    nplus = {kit_rules.ACTIV: [(4, 0, 6, 2)]}
    figures = measure(
        tmp_path,
        tie(0, 0),
        nplus,
        facing(kit_rules.METAL1, 0.5, 0.3, 5, x=20),
        facing(kit_rules.METAL2, 0.5, 0.3, 5, x=20),
        facing(kit_rules.METAL5, 12, 0.8, 20, x=20),
        facing(kit_rules.TOPMETAL2, 6, 6, 60, narrow_width=2, x=20),
    )
    assert figures["lu_b_max_um"] == pytest.approx(4.0, abs=0.01)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.08, abs=1e-4)
    assert figures["metal25_wide_margin_um"] == pytest.approx(0.06, abs=1e-4)
    assert figures["metal25_wide_long_margin_um"] == pytest.approx(0.2, abs=1e-4)
    assert figures["topmetal2_wide_margin_um"] == pytest.approx(1.0, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(0.06, abs=1e-4)


# inputs

def test_missing_layout(tmp_path):
    with pytest.raises(KitRulesError, match="no such file"):
        kit_rules.measure(tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbage bytes \xff\xfe" * 8])
def test_unreadable_layout(tmp_path, content):
    path = tmp_path / "core.gds"
    path.write_bytes(content)
    with pytest.raises(KitRulesError):
        kit_rules.measure(path)


def test_missing_cell(tmp_path):
    path = write_layout(tmp_path / "core.gds", tie(0, 0))
    with pytest.raises(KitRulesError, match="no cell"):
        kit_rules.measure(path, "nocell")


def test_empty_cell(tmp_path):
    path = write_layout(tmp_path / "core.gds", {})
    with pytest.raises(KitRulesError, match="no shapes"):
        kit_rules.measure(path, "core")


def test_command_line(tmp_path):
    path = write_layout(tmp_path / "core.gds", merge(tie(0, 0), {kit_rules.ACTIV: [(4, 0, 6, 2)]},
                                                     facing(kit_rules.METAL1, 0.5, 0.2, 5, x=20)))
    result = subprocess.run([sys.executable, "-m", "layout.kit_rules", str(path), "core"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["lu_b_max_um"]) == pytest.approx(4.0, abs=0.01)
    assert float(lines["wide_margin_um"]) == pytest.approx(-0.02, abs=1e-3)

    result = subprocess.run([sys.executable, "-m", "layout.kit_rules", str(tmp_path / "absent.gds")],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize(
    "groups, code",
    [
        ((tie(0, 0), {kit_rules.ACTIV: [(4, 0, 6, 2)]}, facing(kit_rules.METAL1, 0.5, 0.3, 5, x=20)), 0),
        ((tie(0, 0), {kit_rules.ACTIV: [(10, 10, 17, 22)]}, facing(kit_rules.METAL1, 0.5, 0.3, 5, x=30)), 1),
        ((tie(0, 0), {kit_rules.ACTIV: [(4, 0, 6, 2)]}, facing(kit_rules.METAL3, 0.5, 0.2, 5, x=20)), 1),
        ((tie(0, 0), {kit_rules.ACTIV: [(4, 0, 6, 2)]}), 1),
        ((facing(kit_rules.METAL1, 0.5, 0.3, 5, x=20),), 1),
        # pmos only: no N+ outside a well, so only the spacing is judged
        (({kit_rules.ACTIV: [(4, 0, 6, 2)], kit_rules.NWELL: [(3, -1, 7, 3)]}, facing(kit_rules.METAL1, 0.5, 0.3, 5, x=20)), 0),
        (({kit_rules.ACTIV: [(4, 0, 6, 2)], kit_rules.NWELL: [(3, -1, 7, 3)]}, facing(kit_rules.METAL1, 0.5, 0.2, 5, x=20)), 1),
    ],
)
def test_check(tmp_path, capsys, groups, code):
    path = write_layout(tmp_path / "core.gds", merge(*groups))
    assert kit_rules.main([str(path), "core", "--check"]) == code
    assert kit_rules.main([str(path), "core"]) == 0
