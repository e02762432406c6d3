import math

import numpy as np
import pytest

from wolframcup import post
from wolframcup.measure import MeasureError


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def times(path, **values):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))


def ramp_with(t, segments, start=2.28):
    """piecewise output from ("step", time, volts) and (stop, start, volts per second) entries"""
    v = np.full_like(t, start)
    for first, at, value in segments:
        after = t >= at
        if first == "step":
            v[after] += value
        else:
            v[after] += value * (np.minimum(t[after], first) - at)
    return v


@pytest.mark.parametrize("charge", [2e-15, -2e-15])
def test_pedestal_recovers_charge_and_capacitance(tmp_path, charge):
    capacitance = 1.1e-12
    t = np.linspace(0, 35e-6, 35001)
    # 1 nA from 11 us to 31 us, pedestal step at 8.1 us
    v = ramp_with(t, [("step", 8.1e-6, -charge / capacitance), (31e-6, 11e-6, -1e-9 / capacitance)])
    write(tmp_path / "pedestal.txt", {"time": t, "v(vout)": v})
    times(tmp_path / "pedestal_times.txt", t_open=8e-6, t_cal=11e-6, t_cal_end=31e-6, i_cal=1e-9)
    figures = post.pedestal(tmp_path)
    assert figures["q_ped_fc"] == pytest.approx(charge * 1e15, rel=1e-3)
    assert figures["c_low_pf"] == pytest.approx(1.1, rel=1e-3)


def test_pedestal_follows_the_deck_times(tmp_path):
    capacitance = 0.9e-12
    t = np.linspace(0, 50e-6, 50001)
    # retimed: reset opens at 14 us, 2 nA from 20 us to 45 us
    v = ramp_with(t, [("step", 14.1e-6, -3e-15 / capacitance), (45e-6, 20e-6, -2e-9 / capacitance)])
    write(tmp_path / "pedestal.txt", {"time": t, "v(vout)": v})
    times(tmp_path / "pedestal_times.txt", t_open=14e-6, t_cal=20e-6, t_cal_end=45e-6, i_cal=2e-9)
    figures = post.pedestal(tmp_path)
    assert figures["q_ped_fc"] == pytest.approx(3.0, rel=1e-3)
    assert figures["c_low_pf"] == pytest.approx(0.9, rel=1e-3)


def test_pedestal_refuses_missing_times(tmp_path):
    t = np.linspace(0, 35e-6, 3501)
    write(tmp_path / "pedestal.txt", {"time": t, "v(vout)": 2.28 - 1e3 * t})
    with pytest.raises(MeasureError):
        post.pedestal(tmp_path)
    (tmp_path / "pedestal_times.txt").write_text("t_open = 8e-06\nt_cal = 1.1e-05\n")
    with pytest.raises(MeasureError):
        post.pedestal(tmp_path)


def write_leakage(folder, low, high, leak_low, leak_high):
    """two halves of 2.1 ms, each calibrated from 11 us to 61 us and reset at its start"""
    t = np.linspace(0, 4.2e-3, 42001)
    v = ramp_with(t, [(61e-6, 11e-6, -1e-9 / low), (2.1e-3, 61e-6, -leak_low / low)])
    second = t >= 2.1e-3
    v[second] = ramp_with(t[second] - 2.1e-3, [(61e-6, 11e-6, -8e-9 / high), (2.1e-3, 61e-6, -leak_high / high)])
    write(folder / "leakage.txt", {"time": t, "v(vout)": v})
    times(folder / "leakage_times.txt", t_half=2.1e-3, t_cal=11e-6, t_cal_end=61e-6, t_leak=0.2e-3,
          i_cal_low=1e-9, i_cal_high=8e-9)


def test_leakage_recovers_known_currents(tmp_path):
    write_leakage(tmp_path, 0.9e-12, 7.3e-12, 0.5e-12, 1.2e-12)
    figures = post.leakage(tmp_path)
    assert figures["leak_pa"] == pytest.approx(0.5, rel=0.02)
    assert figures["leak_high_pa"] == pytest.approx(1.2, rel=0.02)
    assert figures["c_low_pf"] == pytest.approx(0.9, rel=0.02)
    assert figures["c_high_pf"] == pytest.approx(7.3, rel=0.02)


def test_leakage_out_of_the_input(tmp_path):
    write_leakage(tmp_path, 1.1e-12, 8.8e-12, -1.5e-12, 0.2e-12)
    figures = post.leakage(tmp_path)
    assert figures["leak_pa"] == pytest.approx(-1.5, rel=0.02)
    assert figures["leak_high_pa"] == pytest.approx(0.2, rel=0.05)


def test_ratio_recovers_capacitances(tmp_path):
    low, high = 1.0e-12, 8.08e-12
    t = np.linspace(0, 54e-6, 54001)
    v = ramp_with(t, [
        (19e-6, 9e-6, -100e-9 / high),
        ("step", 21e-6, 100e-9 * 10e-6 / high),
        (36e-6, 26e-6, -12.5e-9 / low),
        ("step", 38e-6, 12.5e-9 * 10e-6 / low),
        (52e-6, 42e-6, -12.625e-9 / low),
    ])
    write(tmp_path / "ratio.txt", {"time": t, "v(vout)": v})
    times(tmp_path / "ratio_times.txt", t_high=9e-6, t_low=26e-6, t_raised=42e-6, t_q=10e-6, q_high=1e-12, q_low=0.125e-12)
    figures = post.ratio(tmp_path)
    assert figures["range_ratio"] == pytest.approx(8.08, rel=1e-4)
    assert figures["ratio_step_pct"] == pytest.approx(1.0, rel=1e-3)


def test_inl_and_lowest_output(tmp_path):
    t = np.linspace(0, 115e-6, 11501)
    share = np.clip((t - 10e-6) / 100e-6, 0, 1)
    out = 1.5 - share + 0.006 * share * (1 - share)
    # p1 starts 4 mV above vref and follows out down through the divider of the bank
    p1 = 1.5 + 0.004 - 0.9 * (1.5 - out)
    write(tmp_path / "inl.txt", {"time": t, "v(vout)": out + 0.8, "v(xdut.out)": out, "v(xdut.xcore.p1)": p1, "v(vref)": np.full_like(t, 1.5)})
    times(tmp_path / "inl_times.txt", t_in=10e-6, t_in_end=110e-6)
    figures = post.inl(tmp_path)
    assert figures["inl_pct"] == pytest.approx(0.1, rel=0.05)
    assert figures["out_min_v"] == pytest.approx(1.5 - 0.99, abs=0.002)
    assert figures["p1_rise_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vout_reset_v"] == pytest.approx(2.3, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(1.3, abs=1e-4)


@pytest.mark.parametrize("p1_name", ["v(xdut.xcore_p1)", "v(xdut.xcore.p1)"])
def test_inl_reads_p1_flat_or_in_the_core(tmp_path, p1_name):
    t = np.linspace(0, 115e-6, 11501)
    out = 1.5 - np.clip((t - 10e-6) / 100e-6, 0, 1)
    p1 = 1.5 + 0.002 - 0.9 * (1.5 - out)
    write(tmp_path / "inl.txt", {"time": t, "v(vout)": out + 0.8, "v(xdut.out)": out, p1_name: p1, "v(vref)": np.full_like(t, 1.5)})
    times(tmp_path / "inl_times.txt", t_in=10e-6, t_in_end=110e-6)
    assert post.inl(tmp_path)["p1_rise_mv"] == pytest.approx(2.0, rel=1e-3)


def test_inl_refuses_p1_under_both_names(tmp_path):
    t = np.linspace(0, 115e-6, 1151)
    out = 1.5 - np.clip((t - 10e-6) / 100e-6, 0, 1)
    p1 = 1.5 - 0.9 * (1.5 - out)
    write(tmp_path / "inl.txt", {"time": t, "v(vout)": out + 0.8, "v(xdut.out)": out, "v(xdut.xcore_p1)": p1,
                                 "v(xdut.xcore.p1)": p1 + 0.004, "v(vref)": np.full_like(t, 1.5)})
    times(tmp_path / "inl_times.txt", t_in=10e-6, t_in_end=110e-6)
    with pytest.raises(MeasureError, match="more than one"):
        post.inl(tmp_path)


def test_inl_refuses_missing_p1(tmp_path):
    t = np.linspace(0, 115e-6, 1151)
    out = 1.5 - np.clip((t - 10e-6) / 100e-6, 0, 1)
    write(tmp_path / "inl.txt", {"time": t, "v(vout)": out + 0.8, "v(xdut.out)": out, "v(vref)": np.full_like(t, 1.5)})
    times(tmp_path / "inl_times.txt", t_in=10e-6, t_in_end=110e-6)
    with pytest.raises(MeasureError):
        post.inl(tmp_path)


def pulses(t, starts, width):
    return np.where(np.any([(t >= s) & (t < s + width) for s in starts], axis=0), 1.2, 0.0)


def test_proof_reads_both_windows(tmp_path):
    t = np.linspace(0, 2011.5e-6, 402301)
    sample = pulses(t, [5.4e-6, 1009.2e-6], 100e-9)
    hold = pulses(t, [1006.3e-6, 2010.5e-6], 400e-9)
    adc = np.full_like(t, 1.3)
    adc[t >= 5.45e-6] = 2.28
    adc[t >= 1006.35e-6] = 2.28 - 0.0105
    adc[t >= 1009.25e-6] = 2.27
    adc[t >= 2010.55e-6] = 2.27 - 0.00125
    write(tmp_path / "proof.txt", {"time": t, "v(vadc)": adc, "v(sample)": sample, "v(hold)": hold})
    figures = post.proof(tmp_path)
    assert figures["q_low_fc"] == pytest.approx(10.5, rel=1e-6)
    assert figures["q_high_fc"] == pytest.approx(10.0, rel=1e-6)


def test_proof_refuses_a_missing_hold(tmp_path):
    t = np.linspace(0, 2011.5e-6, 402301)
    sample = pulses(t, [5.4e-6, 1009.2e-6], 100e-9)
    hold = pulses(t, [1006.3e-6], 400e-9)
    write(tmp_path / "proof.txt", {"time": t, "v(vadc)": np.full_like(t, 2.0), "v(sample)": sample, "v(hold)": hold})
    with pytest.raises(MeasureError):
        post.proof(tmp_path)


@pytest.mark.parametrize("bench, figure", [("testbench", "q_low_fc"), ("short", "q_short_fc")])
@pytest.mark.parametrize("step", [0.0105, -0.0021])
def test_one_window_read(tmp_path, bench, figure, step):
    t = np.linspace(0, 1008e-6, 201601)
    sample = pulses(t, [5.4e-6], 100e-9)
    hold = pulses(t, [1006.3e-6], 400e-9)
    adc = np.full_like(t, 1.3)
    adc[t >= 5.45e-6] = 2.28
    adc[t >= 1006.35e-6] = 2.28 - step
    write(tmp_path / f"{bench}.txt", {"time": t, "v(vadc)": adc, "v(sample)": sample, "v(hold)": hold})
    figures = getattr(post, bench)(tmp_path)
    assert figures[figure] == pytest.approx(step * 1e3, rel=1e-6)


def test_testbench_refuses_two_windows(tmp_path):
    t = np.linspace(0, 2011.5e-6, 402301)
    sample = pulses(t, [5.4e-6, 1009.2e-6], 100e-9)
    hold = pulses(t, [1006.3e-6, 2010.5e-6], 400e-9)
    write(tmp_path / "testbench.txt", {"time": t, "v(vadc)": np.full_like(t, 2.0), "v(sample)": sample, "v(hold)": hold})
    with pytest.raises(MeasureError):
        post.testbench(tmp_path)


def test_testbench_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.testbench(tmp_path)


def test_testbench_refuses_a_garbled_record(tmp_path):
    (tmp_path / "testbench.txt").write_text("time v(vadc) v(sample) v(hold)\n0 2.28 0 nope\n")
    with pytest.raises(MeasureError):
        post.testbench(tmp_path)


def test_supply_means(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    current = np.where(t < 20e-6, 0.3e-6, 290e-6)
    write(tmp_path / "supply.txt", {"time": t, "i_supply": current})
    times(tmp_path / "supply_times.txt", t_wake=20e-6, t_open=25e-6, t_end=40e-6)
    figures = post.supply(tmp_path)
    assert figures["i_pd_ua"] == pytest.approx(0.3)
    assert figures["i_active_ua"] == pytest.approx(290)


def write_noise(folder, supply, out, vout):
    (folder / "noise_op.txt").write_text(
        f"i_supply = {supply:e}\nv_out = {out:e}\nv_vout = {vout:e}\nv_ref = 1.5\nv_dd = 3.3\n"
    )
    (folder / "noise_total.txt").write_text("onoise_total = 3.4e-04\n")


def test_noise_integrating(tmp_path):
    write_noise(tmp_path, 285e-6, 1.5, 2.28)
    figures = post.noise(tmp_path)
    assert figures["op_integrating"] == 1
    assert figures["vn_out_mv"] == pytest.approx(0.34)


def test_noise_refuses_powered_down(tmp_path):
    write_noise(tmp_path, 0.05e-6, 1.5, 0.07)
    figures = post.noise(tmp_path)
    assert figures["op_integrating"] == 0
    assert "vn_out_mv" not in figures


def test_noise_refuses_saturated(tmp_path):
    write_noise(tmp_path, 214e-6, 0.99, 1.86)
    assert "vn_out_mv" not in post.noise(tmp_path)


def test_scalars_refuse_garbled(tmp_path):
    (tmp_path / "op.txt").write_text("i_supply = 2.8e-04\nthis is not a value\n")
    with pytest.raises(MeasureError):
        post.read_scalars(tmp_path / "op.txt")
    with pytest.raises(MeasureError):
        post.read_scalars(tmp_path / "absent.txt")


def test_scalars_take_plot_names(tmp_path):
    (tmp_path / "levels.txt").write_text("tran4.out_hi = 2.33\nconst.t_first = 1.005e-06\n")
    assert post.read_scalars(tmp_path / "levels.txt") == {"out_hi": 2.33, "t_first": 1.005e-6}
    (tmp_path / "twice.txt").write_text("tran4.out_hi = 2.33\nop1.out_hi = 2.31\n")
    with pytest.raises(MeasureError):
        post.read_scalars(tmp_path / "twice.txt")


def test_regate_residual(tmp_path):
    t = np.linspace(0, 20e-6, 20001)
    out = np.where((t >= 9e-6) & (t < 17.6e-6), 1.5 - 0.9 * np.clip((t - 9e-6) / 8e-6, 0, 1), 1.5)
    vout = out + 0.78 + np.where(t >= 19.2e-6, 0.4e-3, 0.0)
    write(tmp_path / "regate.txt", {"time": t, "v(vout)": vout, "v(xdut.out)": out})
    times(tmp_path / "regate_times.txt", t_in=9e-6, t_s3=17.5e-6, t_again=19.2e-6)
    figures = post.regate(tmp_path)
    assert figures["residual_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["out_low_v"] == pytest.approx(0.6, abs=1e-3)


def test_main_fails_on_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pedestal"]) == 1
    assert post.main(["nothing"]) == 2


def test_ota_gain_figures(tmp_path):
    drive = np.linspace(-20e-6, 60e-6, 4001)
    out = 0.95 - 3e4 * (drive - 5e-6)
    write(tmp_path / "ota_gain.txt", {"v-sweep": drive, "v(out)": out, "i_supply": 180e-6 + 0 * drive})
    figures = post.ota_gain(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(3e4), abs=0.01)
    assert figures["gain_at_0p35_db"] == pytest.approx(20 * math.log10(3e4), abs=0.01)
    assert figures["offset_uv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["i_ota_ua"] == pytest.approx(180.0)


def test_follower_figures(tmp_path):
    drive = np.linspace(0.99, 1.01, 5)
    write(tmp_path / "follower_gain.txt", {"v-sweep": drive, "v(out)": 0.8 + 0.998 * drive})
    drive = np.linspace(0.5, 1.5, 101)
    share = drive - 0.5
    write(tmp_path / "follower_line.txt", {"v-sweep": drive, "v(out)": 0.8 + drive + 0.0006 * share * (1 - share)})
    t = np.linspace(0, 2.2e-6, 22001)
    high, low = 2.33, 1.18
    sampled = np.full_like(t, high - 1)
    first = (t >= 1.0055e-6) & (t < 2.0055e-6)
    sampled[first] = high - np.exp(-(t[first] - 1.0055e-6) / 5e-9)
    second = t >= 2.0055e-6
    sampled[second] = low + np.exp(-(t[second] - 2.0055e-6) / 8e-9)
    write(tmp_path / "follower_settle.txt", {"time": t, "v(cs)": sampled})
    times(tmp_path / "follower_levels.txt", out_hi=high, out_lo=low, t_first=1.005e-6, t_second=2.005e-6, t_strobe=100e-9)
    figures = post.follower(tmp_path)
    assert figures["gain"] == pytest.approx(0.998, rel=1e-6)
    assert figures["inl_pct"] == pytest.approx(0.01, rel=0.02)
    # the slower of the two strobes: 8 ns ln(1 V / 0.1 mV)
    assert figures["t_settle_ns"] == pytest.approx(8 * math.log(1e4), rel=1e-3)


def test_follower_refuses_unsettled(tmp_path):
    drive = np.linspace(0.99, 1.01, 5)
    write(tmp_path / "follower_gain.txt", {"v-sweep": drive, "v(out)": drive})
    write(tmp_path / "follower_line.txt", {"v-sweep": np.linspace(0.5, 1.5, 11), "v(out)": np.linspace(0.5, 1.5, 11)})
    t = np.linspace(0, 2.2e-6, 2201)
    write(tmp_path / "follower_settle.txt", {"time": t, "v(cs)": np.full_like(t, 1.0)})
    times(tmp_path / "follower_levels.txt", out_hi=2.33, out_lo=1.18, t_first=1.005e-6, t_second=2.005e-6, t_strobe=100e-9)
    with pytest.raises(MeasureError):
        post.follower(tmp_path)


def test_startup_figures(tmp_path):
    times(tmp_path / "startup_op.txt", iota_op=1e-5, ifol_op=1e-5, ibias_op=2e-5, tramp=100e-6, twake=150e-6, tend=170e-6)
    t = np.linspace(0, 170e-6, 17001)
    current = np.where(t < 100e-6, 0, 10e-6)
    current = np.where((t >= 130e-6) & (t < 150e-6), 0, current)
    woken = t >= 150e-6
    current[woken] = 10e-6 * (1 - np.exp(-(t[woken] - 150e-6) / 20e-9))
    write(tmp_path / "startup.txt", {"time": t, "i_iota": current, "i_all": np.where(current == 0, 1e-11, current)})
    figures = post.startup(tmp_path)
    assert figures["i_ratio"] == pytest.approx([1.0, 1.0], rel=1e-6)
    assert figures["t_start_us"] == pytest.approx(0.02 * math.log(100), rel=0.02)
    assert figures["i_pd_ua"] == pytest.approx(1e-5)


TRAIN = {"t_open": 3.45e-6, "t_period": 12.7e-6, "t_beam": 1e-6, "t_beam_len": 8.8e-6}


def write_train(folder, kicks, windows=6, adc_gain=1.0):
    """six windows of 0.44 V ramps, each with an extra step after its beam of kicks[k] times its swing"""
    t = np.linspace(0, 80e-6, 160001)
    vout = np.full_like(t, 2.3)
    sample = np.zeros_like(t)
    hold = np.zeros_like(t)
    for k in range(windows):
        opening = TRAIN["t_open"] + k * TRAIN["t_period"]
        start = opening + TRAIN["t_beam"]
        stop = start + TRAIN["t_beam_len"]
        rate = -0.44 / TRAIN["t_beam_len"] * (1 + 0.1 * k)
        inside = (t >= start) & (t < opening + 10.9e-6)
        vout[inside] += rate * (np.minimum(t[inside], stop) - start)
        vout[(t >= stop + 0.1e-6) & (t < opening + 10.9e-6)] += rate * TRAIN["t_beam_len"] * kicks[k]
        sample[(t >= opening + 0.2e-6) & (t < opening + 0.5e-6)] = 1.2
        hold[(t >= opening + 10.3e-6) & (t < opening + 10.7e-6)] = 1.2
    adc = 2.3 + adc_gain * (vout - 2.3)
    write(folder / "train.txt", {"time": t, "v(vadc)": adc, "v(vout)": vout, "v(sample)": sample, "v(hold)": hold})
    times(folder / "train_times.txt", **TRAIN)


@pytest.mark.parametrize("kicks, worst", [
    ([0, 0.003, 0, -0.001, 0, 0], 0.3),
    ([0, -0.001, 0, 0.003, 0, 0], 0.3),
    ([0, 0, -0.004, 0, 0.002, 0], -0.4),
    ([0, 0.002, 0, 0, 0, -0.004], -0.4),
])
def test_train_finds_the_worst_read(tmp_path, kicks, worst):
    write_train(tmp_path, kicks)
    figures = post.train(tmp_path)
    assert figures["read_error_pct"] == pytest.approx(worst, abs=0.005)
    assert figures["window_error_pct"] == pytest.approx([100 * kick for kick in kicks], abs=0.005)
    assert figures["adc_read_error_pct"] == pytest.approx(worst, abs=0.005)
    assert figures["swing_v"][0] == pytest.approx(0.44 * (1 + kicks[0]), rel=1e-4)
    assert figures["swing_v"][5] == pytest.approx(0.44 * 1.5 * (1 + kicks[5]), rel=1e-4)


def test_train_keeps_the_adc_apart(tmp_path):
    write_train(tmp_path, [0] * 6, adc_gain=1.0035)
    figures = post.train(tmp_path)
    assert figures["read_error_pct"] == pytest.approx(0, abs=0.005)
    assert figures["adc_read_error_pct"] == pytest.approx(0.35, abs=0.005)


def test_train_refuses_a_missing_window(tmp_path):
    write_train(tmp_path, [0] * 5, windows=5)
    with pytest.raises(MeasureError):
        post.train(tmp_path)


def test_train_refuses_missing_times(tmp_path):
    write_train(tmp_path, [0] * 6)
    (tmp_path / "train_times.txt").unlink()
    with pytest.raises((MeasureError, OSError)):
        post.train(tmp_path)


def test_train_refuses_a_garbled_record(tmp_path):
    write_train(tmp_path, [0] * 6)
    (tmp_path / "train.txt").write_text("time v(vadc)\n0 1.2 x\n")
    with pytest.raises(MeasureError):
        post.train(tmp_path)
