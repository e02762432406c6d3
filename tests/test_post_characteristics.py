import numpy as np
import pytest

from tests.test_post import times, write
from wolframcup import post
from wolframcup.measure import MeasureError

LOW_OP = "i_supply = 2.85e-04\nv_out = 1.5\nv_vout = 2.28\nv_ref = 1.5\nv_dd = 3.3\n"
HIGH_OP = LOW_OP + "v_hi = 3.3\nv_s2 = 0\n"


def write_noise(folder, low_op=LOW_OP, high_op=HIGH_OP, low_gain=1.0e12, high_gain=0.125e12):
    (folder / "noise_op.txt").write_text(low_op)
    (folder / "noise_total.txt").write_text("onoise_total = 3.2e-04\n")
    (folder / "noise_gain.txt").write_text(f"charge_gain = {low_gain:e}\n")
    (folder / "noise_op_high.txt").write_text(high_op)
    (folder / "noise_total_high.txt").write_text("onoise_total = 1.0e-04\n")
    (folder / "noise_gain_high.txt").write_text(f"charge_gain = {high_gain:e}\n")


def test_charge_noise_of_both_ranges(tmp_path):
    write_noise(tmp_path)
    figures = post.noise_ranges(tmp_path)
    assert figures["op_integrating"] == 1
    assert figures["op_integrating_high"] == 1
    assert figures["vn_out_mv"] == pytest.approx(0.32)
    assert figures["vn_out_high_mv"] == pytest.approx(0.1)
    assert figures["gain_low_mv_per_fc"] == pytest.approx(1.0)
    assert figures["gain_high_mv_per_fc"] == pytest.approx(0.125)
    # 0.32 mV over 1 mV/fC, and 0.1 mV over 0.125 mV/fC
    assert figures["q_noise_low_fc"] == pytest.approx(0.32)
    assert figures["q_noise_high_fc"] == pytest.approx(0.8)
    assert figures["q_noise_low_e"] == pytest.approx(1997.3, rel=1e-4)
    assert figures["q_noise_high_e"] == pytest.approx(4993.2, rel=1e-4)


def test_charge_noise_follows_the_gain(tmp_path):
    write_noise(tmp_path, low_gain=0.9e12, high_gain=0.11e12)
    figures = post.noise_ranges(tmp_path)
    assert figures["q_noise_low_fc"] == pytest.approx(0.32 / 0.9)
    assert figures["q_noise_high_fc"] == pytest.approx(0.1 / 0.11)


def test_high_range_off_its_point_gives_no_noise(tmp_path):
    write_noise(tmp_path, high_op=HIGH_OP.replace("v_out = 1.5", "v_out = 0.99"))
    figures = post.noise_ranges(tmp_path)
    assert figures["op_integrating_high"] == 0
    assert figures["q_noise_low_fc"] == pytest.approx(0.32)
    assert not {"vn_out_high_mv", "q_noise_high_fc", "q_noise_high_e"} & set(figures)


def test_high_range_left_in_the_low_range_gives_no_noise(tmp_path):
    write_noise(tmp_path, high_op=LOW_OP + "v_hi = 0\nv_s2 = 3.3\n")
    figures = post.noise_ranges(tmp_path)
    assert figures["op_integrating_high"] == 0
    assert "vn_out_high_mv" not in figures


def test_low_range_powered_down_gives_no_noise(tmp_path):
    write_noise(tmp_path, low_op=LOW_OP.replace("2.85e-04", "5e-08"))
    figures = post.noise_ranges(tmp_path)
    assert figures["op_integrating"] == 0
    assert not {"vn_out_mv", "q_noise_low_fc", "q_noise_low_e"} & set(figures)
    assert figures["q_noise_high_fc"] == pytest.approx(0.8)


@pytest.mark.parametrize("name", ["noise_gain.txt", "noise_op_high.txt", "noise_total_high.txt", "noise_gain_high.txt"])
def test_charge_noise_refuses_a_missing_file(tmp_path, name):
    write_noise(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post.noise_ranges(tmp_path)


@pytest.mark.parametrize("text", ["charge_gain = 1e12,0\n", "charge_gain = -1e12\n", "charge_gain = 0\n", "gain = 1e12\n"])
def test_charge_noise_refuses_a_garbled_gain(tmp_path, text):
    write_noise(tmp_path)
    (tmp_path / "noise_gain_high.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.noise_ranges(tmp_path)


WINDOWS = {"flat": 9.5e-6, "up": 47.5e-6, "down": 65.5e-6}
WINDOW = 12e-6


def write_supply_step(folder, move_up, move_down, capacitance=1.1e-12, steps=(0.05, -0.05), edge_at=4e-6):
    """vout and out at 2.3 V and 1.5 V, each window's read moved from its edge on, 10 nA calibration after the first"""
    t = np.linspace(0, 78e-6, 78001)
    vout = np.full_like(t, 2.3)
    out = np.full_like(t, 1.5)
    vdd = np.full_like(t, 3.3)
    calibrating = (t > 22e-6) & (t < 42e-6)
    vout[calibrating] -= 10e-9 / capacitance * (t[calibrating] - 22e-6)
    out[calibrating] -= 10e-9 / capacitance * (t[calibrating] - 22e-6)
    for window, move, step in (("up", move_up, steps[0]), ("down", move_down, steps[1])):
        first = WINDOWS[window]
        moving = (t >= first + edge_at) & (t < first + WINDOW + 1e-6)
        vdd[moving] += step
        vout[moving] += move
        out[moving] -= 3 * move
    write(folder / "supply_step.txt", {"time": t, "v(vout)": vout, "v(xdut.out)": out, "v(vdd)": vdd})
    values = {f"t_first_{window}": first for window, first in WINDOWS.items()}
    values |= {f"t_last_{window}": first + WINDOW for window, first in WINDOWS.items()}
    times(folder / "supply_step_times.txt", **values, t_cal=22e-6, t_cal_end=42e-6, i_cal=10e-9)


def test_supply_step_moves(tmp_path):
    write_supply_step(tmp_path, 90e-6, -80e-6)
    figures = post.supply_step(tmp_path)
    assert figures["c_low_pf"] == pytest.approx(1.1, rel=1e-4)
    assert figures["step_up_mv"] == pytest.approx(50)
    assert figures["step_down_mv"] == pytest.approx(-50)
    assert figures["read_move_up_mv"] == pytest.approx(0.09, rel=1e-6)
    assert figures["read_move_down_mv"] == pytest.approx(-0.08, rel=1e-6)
    assert figures["out_move_up_mv"] == pytest.approx(-0.27, rel=1e-6)
    # vout moving up is a negative input charge
    assert figures["q_move_up_fc"] == pytest.approx(-0.099, rel=1e-4)
    assert figures["q_move_down_fc"] == pytest.approx(0.088, rel=1e-4)


@pytest.mark.parametrize("up, down, worst", [(90e-6, -80e-6, 0.09), (60e-6, -70e-6, -0.07)])
def test_supply_step_worst_in_either_order(tmp_path, up, down, worst):
    write_supply_step(tmp_path, up, down, capacitance=1e-12)
    figures = post.supply_step(tmp_path)
    assert figures["read_move_mv"] == pytest.approx(worst, rel=1e-6)
    assert figures["q_move_fc"] == pytest.approx(-worst, rel=1e-4)


def test_supply_step_refuses_swapped_steps(tmp_path):
    write_supply_step(tmp_path, 90e-6, -80e-6, steps=(-0.05, 0.05))
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_supply_step_refuses_a_step_outside_the_window(tmp_path):
    write_supply_step(tmp_path, 90e-6, -80e-6, edge_at=-2e-6)
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_supply_step_refuses_a_missing_column(tmp_path):
    write_supply_step(tmp_path, 90e-6, -80e-6)
    path = tmp_path / "supply_step.txt"
    path.write_text(path.read_text().replace("v(vdd)", "v(vddl)", 1))
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_supply_step_refuses_missing_times(tmp_path):
    write_supply_step(tmp_path, 90e-6, -80e-6)
    path = tmp_path / "supply_step_times.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "t_last_down" not in line))
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_supply_step_refuses_a_garbled_record(tmp_path):
    write_supply_step(tmp_path, 90e-6, -80e-6)
    path = tmp_path / "supply_step.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def write_inl(folder, gain):
    t = np.linspace(0, 115e-6, 11501)
    out = 1.5 - np.clip((t - 10e-6) / 100e-6, 0, 1)
    vout = 0.8 + gain * out
    columns = {"time": t, "v(vout)": vout, "v(xdut.out)": out, "v(xdut.xcore.p1)": out, "v(vref)": np.full_like(t, 1.5)}
    write(folder / "inl.txt", columns)
    times(folder / "inl_times.txt", t_in=10e-6, t_in_end=110e-6)


def test_inl_swings_and_follower_gain(tmp_path):
    write_inl(tmp_path, 0.95)
    figures = post.inl(tmp_path)
    assert figures["out_reset_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["out_swing_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vout_swing_v"] == pytest.approx(0.95, rel=1e-6)
    assert figures["follower_gain"] == pytest.approx(0.95, rel=1e-6)


def test_inl_refuses_an_output_that_does_not_ramp(tmp_path):
    write_inl(tmp_path, 0.95)
    path = tmp_path / "inl.txt"
    table = np.loadtxt(path, skiprows=1)
    table[:, 2] = 1.5
    write(path, dict(zip(["time", "v(vout)", "v(xdut.out)", "v(xdut.xcore.p1)", "v(vref)"], table.T)))
    with pytest.raises(MeasureError):
        post.inl(tmp_path)
