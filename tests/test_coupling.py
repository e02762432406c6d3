import subprocess
import sys
from pathlib import Path

import pytest

from wolframcup import coupling
from wolframcup.coupling import CouplingError

CASE = Path(__file__).parent / "cases" / "coupling.spice"


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_known_couplings():
    totals, devices = coupling.couplings(CASE)
    assert totals["out"] == pytest.approx(0.98e-15, rel=1e-9)
    assert totals["p1"] == pytest.approx(2.3e-15, rel=1e-9)
    assert [device.split()[0] for device in devices] == ["x0", "c0"]


def test_cell_by_name():
    totals, _ = coupling.couplings(CASE, "CORE")
    assert totals["out"] == pytest.approx(0.98e-15, rel=1e-9)


@pytest.mark.parametrize(
    "text, farads",
    [
        ("1meg", 1e6),
        ("2m", 2e-3),
        ("3u", 3e-6),
        ("4n", 4e-9),
        ("5p", 5e-12),
        ("6f", 6e-15),
        ("7a", 7e-18),
        ("1.5e-15", 1.5e-15),
        ("2pF", 2e-12),
        ("1F", 1e-15),
        (".5fF", 0.5e-15),
        ("-3e2", -300.0),
    ],
)
def test_spice_number(text, farads):
    assert coupling.spice_number(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1..2", "0.5.2f", "1x", "{cval}", "", "nan"])
def test_spice_number_refuses_garbled(text):
    with pytest.raises(CouplingError):
        coupling.spice_number(text)


@pytest.mark.parametrize(
    "value",
    ["0.5.2f", "f0.52", "{cval}", "0.52f 0.1f", "c=", "c=abc", "-0.5f", "0.52f m=x"],
)
def test_garbled_value_fails(tmp_path, value):
    text = CASE.read_text().replace("Cw0 sum out 0.52f", f"Cw0 sum out {value}")
    assert text != CASE.read_text()
    with pytest.raises(CouplingError):
        coupling.couplings(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(CouplingError, match="no such file"):
        coupling.couplings(tmp_path / "absent.spice")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "* nothing here\n",
        ".subckt core sum out p1\nX0 sum out cap_cmim l=25.82u w=25.82u\n.ends core\n",
    ],
)
def test_no_capacitor_fails(tmp_path, text):
    with pytest.raises(CouplingError, match="no parasitic capacitor"):
        coupling.couplings(write(tmp_path, text))


@pytest.mark.parametrize("net", ["sum", "out", "p1"])
def test_missing_net_fails(tmp_path, net):
    text = ".subckt core a b c\nC1 a b 1f\nC2 b c 1f\n.ends core\n"
    present = [name for name in ("sum", "out", "p1") if name != net]
    text = text.replace(" a", f" {present[0]}").replace(" b", f" {present[1]}")
    with pytest.raises(CouplingError, match=f"no net {net}"):
        coupling.couplings(write(tmp_path, text))


def test_several_subcircuits_need_a_cell(tmp_path):
    text = (
        ".subckt other sum out p1\nC1 sum out 5f\n.ends other\n"
        ".subckt core sum out p1\nC1 out sum 1f\nC2 p1 sum 2f\n.ends core\n"
    )
    path = write(tmp_path, text)
    with pytest.raises(CouplingError, match="name the cell"):
        coupling.couplings(path)
    totals, _ = coupling.couplings(path, "core")
    assert totals["out"] == pytest.approx(1e-15)
    assert totals["p1"] == pytest.approx(2e-15)
    with pytest.raises(CouplingError, match="no .subckt"):
        coupling.couplings(path, "nocell")


def test_unknown_model_fails(tmp_path):
    text = ".subckt core sum out p1\nC1 sum out cap_other w=1u l=1u\nC2 sum p1 1f\n.ends core\n"
    with pytest.raises(CouplingError, match="unknown value or model"):
        coupling.couplings(write(tmp_path, text))


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wolframcup.coupling", str(CASE)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["sum_out_ff"]) == pytest.approx(0.98, abs=1e-4)
    assert float(lines["sum_p1_ff"]) == pytest.approx(2.3, abs=1e-4)
    assert float(lines["sum_coupling_ff"]) == pytest.approx(3.28, abs=1e-4)

    result = subprocess.run([sys.executable, "-m", "wolframcup.coupling", str(tmp_path / "absent.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "no such file" in result.stderr
