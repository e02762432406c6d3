from pathlib import Path

import numpy as np
import pytest

from netlists import slopes
from wolframcup.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CHANNEL = CASES / "slopes_channel.spice"

T_CAL, T_CAL_END, T_LEAK, T_HALF = 11e-6, 61e-6, 0.2e-3, 2.1e-3
I_CAL = 1e-9


def write_run(folder, leak=20e-15, capacitance=1.1e-12, tail_slope=3e-3, fo_slope=-5e-4,
              c0_series=0.0, r_c0=0.055, names=None, drop_time=None):
    """a run of the deck: vout ramps with the calibration current and the leakage, two ota nets ramp alone"""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.linspace(0, T_HALF, 21001)
    charge = I_CAL * (np.clip(t, T_CAL, T_CAL_END) - T_CAL) + leak * t
    columns = {
        "time": t,
        "v(vout)": 2.2 - charge / capacitance,
        "v(iin)": np.full_like(t, 1.5),
        "v(xdut.xota_xcore_tail)": 2.16 + tail_slope * t,
        "v(xdut.xota.fo)": 0.18 + fo_slope * t,
    }
    if names:
        columns = {names.get(name, name): values for name, values in columns.items()}
    header = list(columns)
    rows = np.column_stack([columns[name] for name in header])
    lines = [" ".join(header)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    (folder / slopes.TABLE).write_text("\n".join(lines) + "\n")
    times = {"t_half": T_HALF, "t_cal": T_CAL, "t_cal_end": T_CAL_END, "t_leak": T_LEAK, "i_cal_low": I_CAL,
             "c0_series": c0_series, "r_c0": r_c0}
    if drop_time:
        del times[drop_time]
    (folder / slopes.TIMES).write_text("".join(f"{name} = {value:.9e}\n" for name, value in times.items()))
    return folder


def test_net_names_agree_under_path_and_flat_name():
    assert slopes.net_name("v(xdut.xota.xcore.tail)") == "xota_xcore_tail"
    assert slopes.net_name("V(xdut.xota_xcore_tail)") == "xota_xcore_tail"
    assert slopes.net_name("v(vout)") == "vout"
    with pytest.raises(MeasureError):
        slopes.net_name("i(vdd)")


@pytest.mark.parametrize("leak", [20e-15, -35e-15])
def test_window_recovers_leakage_and_slopes(tmp_path, leak):
    result = slopes.window(write_run(tmp_path, leak=leak))
    assert result["leak_pa"] == pytest.approx(leak * 1e12, rel=1e-3)
    assert result["c_low_pf"] == pytest.approx(1.1, rel=1e-3)
    assert result["r_c0_ohm"] == pytest.approx(0.055)
    assert result["slopes"]["vout"] == pytest.approx(-leak / 1.1e-12, rel=1e-6)
    assert result["slopes"]["xota_xcore_tail"] == pytest.approx(3e-3, rel=1e-6)
    assert result["slopes"]["xota_fo"] == pytest.approx(-5e-4, rel=1e-6)
    assert result["slopes"]["iin"] == pytest.approx(0, abs=1e-12)


def test_window_checks_the_altered_resistor(tmp_path):
    assert slopes.window(write_run(tmp_path / "applied", c0_series=55, r_c0=55))["r_c0_ohm"] == 55
    with pytest.raises(MeasureError, match="series resistor"):
        slopes.window(write_run(tmp_path / "ignored", c0_series=55, r_c0=0.055))


@pytest.mark.parametrize("missing", ["t_leak", "r_c0", "c0_series"])
def test_window_refuses_missing_times(tmp_path, missing):
    with pytest.raises(MeasureError):
        slopes.window(write_run(tmp_path, drop_time=missing))


def test_window_refuses_missing_files(tmp_path):
    run = write_run(tmp_path / "no_table")
    (run / slopes.TABLE).unlink()
    with pytest.raises(MeasureError):
        slopes.window(run)
    run = write_run(tmp_path / "no_times")
    (run / slopes.TIMES).unlink()
    with pytest.raises(MeasureError):
        slopes.window(run)


def test_window_refuses_garbled_table(tmp_path):
    run = write_run(tmp_path)
    lines = (run / slopes.TABLE).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (run / slopes.TABLE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        slopes.window(run)


def test_window_refuses_a_table_without_vout(tmp_path):
    with pytest.raises(MeasureError, match="vout"):
        slopes.window(write_run(tmp_path, names={"v(vout)": "v(xdut.out)"}))


def test_window_refuses_a_net_twice(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        slopes.window(write_run(tmp_path, names={"v(xdut.xota.fo)": "v(xdut.xota.xcore.tail)"}))


def rows_by_name(header, rows):
    return {row[0]: dict(zip(header, row)) for row in rows}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_compare_gives_the_current_of_the_slope_difference(tmp_path, order):
    runs = {"low": write_run(tmp_path / "low", tail_slope=1e-3),
            "high": write_run(tmp_path / "high", tail_slope=5e-3, leak=-15e-15)}
    header, rows = slopes.compare([CHANNEL], [(label, runs[label]) for label in order])
    table = rows_by_name(header, rows)
    sign = 1 if order == ("low", "high") else -1
    difference = header[-1]
    assert difference == f"{order[1]} less {order[0]} (fA)"

    # 50 fF from the tail to iin, 4 mV/s apart, is 0.2 fA
    tail = table["xota_xcore_tail (mV/s)"]
    assert float(tail["C to iin (fF)"]) == pytest.approx(50)
    assert float(tail[difference]) == pytest.approx(sign * 0.2, rel=1e-3)
    assert float(tail["low"]) == pytest.approx(1, rel=1e-4)
    assert float(tail["high"]) == pytest.approx(5, rel=1e-4)
    assert float(table["xota_fo (mV/s)"][difference]) == pytest.approx(0, abs=1e-6)
    assert float(table["leakage (pA)"]["low"]) == pytest.approx(0.02, rel=1e-3)
    assert float(table["leakage (pA)"]["high"]) == pytest.approx(-0.015, rel=1e-3)


def test_compare_refuses_runs_with_other_nets(tmp_path):
    first = write_run(tmp_path / "first")
    second = write_run(tmp_path / "second", names={"v(xdut.xota.fo)": "v(xdut.xota.fm)"})
    with pytest.raises(MeasureError, match="xota_fm"):
        slopes.compare([CHANNEL], [("first", first), ("second", second)])


def test_compare_needs_two_runs(tmp_path):
    with pytest.raises(MeasureError):
        slopes.compare([CHANNEL], [("only", write_run(tmp_path))])


@pytest.mark.parametrize("case", ["slopes_channel_c0_renamed.spice", "slopes_channel_two_c0.spice",
                                  "slopes_channel_no_c0.spice", "no_such_netlist.spice"])
def test_compare_refuses_a_netlist_where_c0_is_not_the_altered_instance(tmp_path, case):
    runs = [("first", write_run(tmp_path / "first")), ("second", write_run(tmp_path / "second"))]
    with pytest.raises(MeasureError):
        slopes.compare([CHANNEL, CASES / case], runs)


def test_main_prints_the_table_and_fails_on_a_missing_run(tmp_path, capsys):
    first, second = write_run(tmp_path / "first"), write_run(tmp_path / "second", tail_slope=2e-3)
    assert slopes.main(["--netlist", str(CHANNEL), f"first={first}", f"second={second}"]) == 0
    assert "| xota_xcore_tail (mV/s) | 50 | 3.00000 | 2.00000 | -0.0500 |" in capsys.readouterr().out
    assert slopes.main(["--netlist", str(CHANNEL), f"first={first}", f"second={tmp_path / 'absent'}"]) == 1


def test_main_prints_the_figures_of_a_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, leak=20e-15)))
    assert slopes.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["leak_pa"]) == pytest.approx(0.02, rel=1e-3)
    assert float(figures["slope_xota_xcore_tail_mv_s"]) == pytest.approx(3, rel=1e-4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert slopes.main([]) == 1
