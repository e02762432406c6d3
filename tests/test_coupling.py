import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wolframcup import coupling
from wolframcup.coupling import CouplingError

CASES = Path(__file__).parent / "cases"
CASE = CASES / "coupling.spice"
MACRO = CASES / "coupling_macro.spice"
OTA = CASES / "coupling_ota_core.spice"
BOOST = CASES / "coupling_gain-boost.spice"

FM_ROUTE = f"fm_route=xota_fm-{OTA}:ota_core:fm-{BOOST}:gain_boost:in"


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def femtofarads(path, cell, *figures):
    results, _ = coupling.measure(path, cell, [coupling.parse_figure(text) for text in figures])
    return [(name, value * 1e15) for name, value in results]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "wolframcup.coupling", *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def test_known_couplings():
    results = femtofarads(CASE, "core", "sum_out_ff=sum:out", "sum_p1_ff=sum:p1",
                          "sum_coupling_ff=sum:out,p1", "sum_all=sum")
    assert [name for name, _ in results] == ["sum_out_ff", "sum_p1_ff", "sum_coupling_ff", "sum_all"]
    values = dict(results)
    assert values["sum_out_ff"] == pytest.approx(0.98, rel=1e-9)
    assert values["sum_p1_ff"] == pytest.approx(2.3, rel=1e-9)
    assert values["sum_coupling_ff"] == pytest.approx(3.28, rel=1e-9)
    assert values["sum_all"] == pytest.approx(15.28, rel=1e-9)


def test_drawn_devices_are_noted():
    _, devices = coupling.measure(CASE, "core", [coupling.parse_figure("sum_p1_ff=sum:p1")])
    assert [device.split()[0] for device in devices] == ["x0", "c0"]


def test_cell_and_nets_in_any_case():
    assert femtofarads(CASE, "CORE", "Sum_Coupling=SUM:Out,P1") == [("Sum_Coupling", pytest.approx(3.28))]


def test_macro_figures():
    results = femtofarads(MACRO, "channel", "outputs=iin:xcore_out,xcore_p1,vout",
                          "switches=iin:rst_h,rst_hb,s3_h", "iin_all=iin", "fm_all=xota_fm")
    assert results == [
        ("outputs", pytest.approx(0.985, rel=1e-9)),
        ("switches", pytest.approx(0.057, rel=1e-9)),
        ("iin_all", pytest.approx(7.742, rel=1e-9)),
        ("fm_all", pytest.approx(16.8, rel=1e-9)),
    ]


def test_figures_in_the_order_given():
    results = femtofarads(MACRO, "channel", "b=iin:vout", "a=iin:xcore_out")
    assert results == [("b", pytest.approx(0.045)), ("a", pytest.approx(0.71))]


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a"), ("A", "b"), ("a", "B")])
def test_node_order_and_case(tmp_path, first, second):
    path = write(tmp_path, f".subckt cell a b c\nC1 {first} {second} 1.3f\nC2 b c 0.2f\nC3 a c 0.05f\n.ends cell\n")
    assert femtofarads(path, "cell", "x=a:b", "y=b:a", "z=a", "w=b") == [
        ("x", pytest.approx(1.3)),
        ("y", pytest.approx(1.3)),
        ("z", pytest.approx(1.35)),
        ("w", pytest.approx(1.5)),
    ]


def test_capacitor_to_itself_adds_nothing(tmp_path):
    path = write(tmp_path, ".subckt cell a b\nC1 a a 5f\nC2 a b 1f\n.ends cell\n")
    assert femtofarads(path, "cell", "a_all=a") == [("a_all", pytest.approx(1.0))]


def test_route_less_the_leaves():
    assert femtofarads(MACRO, "channel", FM_ROUTE) == [("fm_route", pytest.approx(3.65, rel=1e-9))]


def test_leaf_placed_twice_is_subtracted_twice():
    figure = f"fm_two=xota_fm-{OTA}:ota_core:fm-{BOOST}:gain_boost:in-{BOOST}:gain_boost:in"
    assert femtofarads(MACRO, "channel", figure) == [("fm_two", pytest.approx(1.2, rel=1e-9))]


def test_negative_route_is_a_figure():
    result = run(MACRO, "channel", f"nb_route=xota_nb-{OTA}:ota_core:fm")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "nb_route = -8.5000"
    assert lines[1].startswith("cpu time of this run: ") and len(lines) == 2


def test_paths_with_dashes(tmp_path):
    folder = tmp_path / "build" / "work-x-1"
    folder.mkdir(parents=True)
    ota = shutil.copy(OTA, folder / "ota-core.spice")
    boost = shutil.copy(BOOST, folder / "gain-boost-2.spice")
    figure = coupling.parse_figure(f"r=xota_fm-{ota}:OTA_CORE:fm-{boost}:gain_boost:IN")
    assert figure.net == "xota_fm"
    assert figure.leaves == (
        coupling.Leaf(str(ota), "ota_core", "fm"),
        coupling.Leaf(str(boost), "gain_boost", "in"),
    )
    results, _ = coupling.measure(MACRO, "channel", [figure])
    assert results[0][1] * 1e15 == pytest.approx(3.65, rel=1e-9)


def test_relative_leaf_path(monkeypatch):
    monkeypatch.chdir(CASES)
    figure = "fm_route=xota_fm-coupling_ota_core.spice:ota_core:fm-coupling_gain-boost.spice:gain_boost:in"
    assert femtofarads("coupling_macro.spice", "channel", figure) == [("fm_route", pytest.approx(3.65))]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "sum",
        "=sum",
        "1x=sum",
        "a b=sum",
        "a=",
        "a=s um",
        "a=sum:",
        "a=:out",
        "a=sum:out,,p1",
        "a=sum:out,out",
        "a=sum:sum",
        "a=sum:out:p1",
        "a=sum:a:b:c",
        "a=sum-f.spice:core",
        "a=sum-f.spice:core:p-",
        "a=sum-:core:p",
        "a=sum-f.spice::p",
        "a=sum-f.spice:core:",
        "a=sum-f.spice:core:p-g.spice:core",
        "a=sum-f.spice:core:p-g.spice:core:q-",
        "a=sum-f.spice:core:p:q",
        "a=sum-out",
    ],
)
def test_malformed_figure_fails(text):
    with pytest.raises(CouplingError, match="malformed figure"):
        coupling.parse_figure(text)


def test_malformed_figure_on_the_command_line():
    result = run(CASE, "core", "sum_coupling_ff=sum:out,", "sum_out_ff=sum:out")
    assert result.returncode == 1
    assert "malformed figure" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("second", ["first", "FIRST"])
def test_duplicate_name_fails(second):
    figures = [coupling.parse_figure("first=sum:out"), coupling.parse_figure(f"{second}=sum:p1")]
    with pytest.raises(CouplingError, match="named twice: first"):
        coupling.measure(CASE, "core", figures)


def test_no_figure_fails():
    with pytest.raises(CouplingError, match="no figure"):
        coupling.measure(CASE, "core", [])
    result = run(CASE, "core")
    assert result.returncode == 1
    assert "no figure" in result.stderr
    assert result.stdout == ""


def test_cell_is_required():
    result = run(CASE)
    assert result.returncode == 1
    assert "cell" in result.stderr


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
        femtofarads(write(tmp_path, text), "core", "sum_coupling_ff=sum:out,p1")


def test_garbled_value_in_a_leaf_fails(tmp_path):
    leaf = write(tmp_path, BOOST.read_text().replace("0.4f", "0.4.1f"), "leaf.spice")
    with pytest.raises(CouplingError, match="not a number"):
        femtofarads(MACRO, "channel", f"r=xota_fm-{leaf}:gain_boost:in")


def test_missing_file(tmp_path):
    with pytest.raises(CouplingError, match="no such file"):
        femtofarads(tmp_path / "absent.spice", "core", "sum_all=sum")
    result = run(tmp_path / "absent.spice", "core", "sum_all=sum")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_missing_leaf_file(tmp_path):
    absent = tmp_path / "work-x" / "absent.spice"
    with pytest.raises(CouplingError, match=f"{absent}: no such file"):
        femtofarads(MACRO, "channel", f"r=xota_fm-{OTA}:ota_core:fm-{absent}:gain_boost:in")


def test_missing_leaf_cell():
    with pytest.raises(CouplingError, match="no .subckt gain_booster"):
        femtofarads(MACRO, "channel", f"r=xota_fm-{BOOST}:gain_booster:in")


@pytest.mark.parametrize(
    "text",
    [
        ".subckt core sum out p1\n.ends core\n",
        "* nothing here\n.subckt core sum out p1\n* nor here\n.ends core\n",
        ".subckt core sum out p1\nX0 sum out cap_cmim l=25.82u w=25.82u\n.ends core\n",
    ],
)
def test_no_capacitor_fails(tmp_path, text):
    with pytest.raises(CouplingError, match="no parasitic capacitor"):
        femtofarads(write(tmp_path, text), "core", "sum_all=sum")


def test_leaf_without_capacitor_fails(tmp_path):
    leaf = write(tmp_path, ".subckt gain_boost in out\nX0 in out cap_cmim l=1u w=1u\n.ends gain_boost\n", "leaf.spice")
    with pytest.raises(CouplingError, match="no parasitic capacitor"):
        femtofarads(MACRO, "channel", f"r=xota_fm-{leaf}:gain_boost:in")


@pytest.mark.parametrize("net", ["sum", "out", "p1"])
def test_missing_net_fails(tmp_path, net):
    text = ".subckt core a b c\nC1 a b 1f\nC2 b c 1f\n.ends core\n"
    present = [name for name in ("sum", "out", "p1") if name != net]
    text = text.replace(" a", f" {present[0]}").replace(" b", f" {present[1]}")
    with pytest.raises(CouplingError, match=f"no net {net}$"):
        femtofarads(write(tmp_path, text), "core", "sum_coupling_ff=sum:out,p1")


@pytest.mark.parametrize(
    "figure, net",
    [
        ("a=sum", "sum"),
        ("a=iin:xcore_out,p1", "p1"),
        ("a=iin:vout,xcore_p2", "xcore_p2"),
        (f"a=xota_fo-{OTA}:ota_core:fo", "xota_fo"),
    ],
)
def test_missing_macro_net_fails(figure, net):
    with pytest.raises(CouplingError, match=f"no net {net}$"):
        femtofarads(MACRO, "channel", "good=iin", figure)
    result = run(MACRO, "channel", "good=iin", figure)
    assert result.returncode == 1
    assert f"no net {net}" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("port", ["tail", "fx"])
def test_missing_leaf_port_fails(port):
    with pytest.raises(CouplingError, match=f"no port {port}$"):
        femtofarads(MACRO, "channel", f"r=xota_fm-{OTA}:ota_core:{port}")


def test_several_subcircuits(tmp_path):
    text = (
        ".subckt other sum out p1\nC1 sum out 5f\n.ends other\n"
        ".subckt core sum out p1\nC1 out sum 1f\nC2 p1 sum 2f\n.ends core\n"
    )
    path = write(tmp_path, text)
    assert femtofarads(path, "core", "o=sum:out", "p=sum:p1") == [("o", pytest.approx(1.0)), ("p", pytest.approx(2.0))]
    assert femtofarads(path, "other", "o=sum:out") == [("o", pytest.approx(5.0))]
    with pytest.raises(CouplingError, match="no .subckt nocell"):
        femtofarads(path, "nocell", "o=sum:out")


@pytest.mark.parametrize("text", ["", "* comment only\n", "C1 sum out 1f\n"])
def test_no_subcircuit_fails(tmp_path, text):
    with pytest.raises(CouplingError, match="no .subckt core"):
        femtofarads(write(tmp_path, text), "core", "sum_out_ff=sum:out")


def test_unknown_model_fails(tmp_path):
    text = ".subckt core sum out p1\nC1 sum out cap_other w=1u l=1u\nC2 sum p1 1f\n.ends core\n"
    with pytest.raises(CouplingError, match="unknown value or model"):
        femtofarads(write(tmp_path, text), "core", "sum_p1_ff=sum:p1")


def test_command_line():
    result = run(CASE, "core", "sum_out_ff=sum:out", "sum_p1_ff=sum:p1", "sum_coupling_ff=sum:out,p1")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["sum_out_ff = 0.9800", "sum_p1_ff = 2.3000", "sum_coupling_ff = 3.2800"]
    assert lines[3].startswith("cpu time of this run: ") and len(lines) == 4
    assert "left out the device x0 (cap_cmim)" in result.stderr

    result = run(MACRO, "channel", "outputs=iin:xcore_out,xcore_p1,vout", FM_ROUTE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["outputs = 0.9850", "fm_route = 3.6500"]
    assert lines[2].startswith("cpu time of this run: ") and len(lines) == 3
