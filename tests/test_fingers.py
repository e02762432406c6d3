import subprocess
import sys
from pathlib import Path

import pytest

from layout import fingers
from layout.fingers import FingerError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"fingers_{name}.spice").read_text()


def transistors(text):
    return [line for line in text.splitlines() if " sg13_hv_" in line]


def per_net(line):
    """junction areas and perimeters by net, so that the drain and source may come in either order"""
    fields = line.split()
    drain, source = fields[1], fields[3]
    values = {key: fingers.number(value, "test") for key, value in (field.split("=") for field in fields[6:])}
    sides = {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])}
    return sides, values["w"], values["ng"]


def build(header, lines):
    return "\n".join([header, ".subckt cell a b c g h vss vdd", *lines, ".ends cell"]) + "\n"


# known answer
def test_known_answer():
    assert fingers.merge(case("known")) == case("known_merged")


def test_known_answer_by_net():
    merged = fingers.merge(case("known"))
    nmos = [line for line in merged.splitlines() if line.startswith("X1 ")][0]
    sides, width, count = per_net(nmos)
    assert float(width) == pytest.approx(6e-6, rel=1e-12)
    assert count == 3
    assert float(sides["out"][0]) == pytest.approx(1.82e-12, rel=1e-12)
    assert float(sides["out"][1]) == pytest.approx(11.82e-6, rel=1e-12)
    assert float(sides["tail"][0]) == pytest.approx(1.16e-12, rel=1e-12)
    assert float(sides["tail"][1]) == pytest.approx(7.16e-6, rel=1e-12)


def test_other_lines_kept_in_order():
    source = case("known").splitlines()
    merged = fingers.merge(case("known")).splitlines()
    kept = [line for line in source if "sg13_hv_" not in line]
    assert [line for line in merged if "sg13_hv_" not in line] == kept
    assert sum(line.startswith("Cw") for line in merged) == 2
    assert "X6 p1 out cap_cmim l=25.82u w=25.82u" in merged


# drain and source swapped between fingers
@pytest.mark.parametrize("order", [["X0", "X8"], ["X8", "X0"]])
def test_swapped_fingers_either_order(order):
    lines = {line.split()[0]: line for line in case("apart").splitlines() if line.startswith("X")}
    merged = transistors(fingers.merge(build("* swapped", [lines[name] for name in order])))
    assert len(merged) == 1
    assert merged[0].split()[0] == order[0]
    sides, width, count = per_net(merged[0])
    assert count == 2
    assert float(width) == pytest.approx(2e-6, rel=1e-12)
    assert [float(value) for value in sides["a"]] == pytest.approx([0.64e-12, 4.88e-6], rel=1e-12)
    assert [float(value) for value in sides["b"]] == pytest.approx([0.54e-12, 4.08e-6], rel=1e-12)


# fingers that differ stay apart
@pytest.mark.parametrize("other", ["X1", "X2", "X3", "X4", "X5", "X6", "X7"])
@pytest.mark.parametrize("reverse", [False, True])
def test_different_fingers_stay_apart(other, reverse):
    lines = {line.split()[0]: line for line in case("apart").splitlines() if line.startswith("X")}
    pair = [lines["X0"], lines[other]]
    if reverse:
        pair.reverse()
    text = build("* apart", pair)
    assert fingers.merge(text) == text


def test_device_with_fingers_joins_a_finger_of_its_width():
    merged = transistors(fingers.merge(case("ng")))
    assert merged == [
        "X0 a g b vss sg13_hv_nmos ad=1.14p pd=7.14u as=2.04p ps=14.04u w=6u ng=3 l=0.45u pre_layout=0",
        "X2 a g b vss sg13_hv_nmos ad=0.38p pd=2.76u as=0.68p ps=5.36u w=2u l=0.45u ng=2 pre_layout=0",
    ]


def test_reference_merges_with_its_swapped_copy():
    merged = fingers.merge(case("apart"))
    assert len(transistors(merged)) == 8
    assert "X8" not in merged


# refused inputs
@pytest.mark.parametrize(
    "name, message",
    [
        ("empty", "empty"),
        ("garbled", "line 3"),
        ("short", "four nets"),
        ("nojunction", "pd, ps"),
        ("nolength", "no l"),
        ("badnumber", "not a number"),
        ("badline", "line 4"),
        ("badcap", "line 4: not a number"),
        ("noends", ".ends"),
    ],
)
def test_refused(name, message):
    with pytest.raises(FingerError, match=message):
        fingers.merge(case(name))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "layout.fingers", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def test_command_writes_merged(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "fingers_known.spice", target)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == case("known_merged")


@pytest.mark.parametrize("name", ["missing", "empty", "garbled"])
def test_command_refuses_without_output(tmp_path, name):
    target = tmp_path / "merged.spice"
    result = run(CASES / f"fingers_{name}.spice", target)
    assert result.returncode != 0
    assert "fingers:" in result.stderr
    assert not target.exists()
