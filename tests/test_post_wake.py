import math

import numpy as np
import pytest

from tests.waveforms import write_table, write_times
from wolframcup import measure, post
from wolframcup.measure import MeasureError

STEP = 1e-9
RAMP = 1e-9
TIMES = {
    "t_en_low": 3e-6,
    "t_off_low": 9e-6,
    "t_en_high": 12e-6,
    "t_stop": 18e-6,
    "t_level": 0.5e-6,
}
SLOW = {"offset": -1.0, "tau": 0.16e-6, "open": 1.5e-6}
FAST = {"offset": 0.5, "tau": 0.1e-6, "open": 1.3e-6}
LEVELS = {"low": 2.28, "high": 2.30}
PEDESTAL = 5e-3


def expected(wake):
    return {
        "wake_us": wake["tau"] * math.log(abs(wake["offset"]) / 1e-3) * 1e6,
        "open_us": wake["open"] * 1e6,
        "error_mv": wake["offset"] * math.exp(-wake["open"] / wake["tau"]) * 1e3,
    }


def edge(t, at, rising):
    """logic level with a 1 ns ramp from at, crossing half-way at at + 0.5 ns"""
    share = np.clip((t - at) / RAMP, 0, 1)
    return 1.2 * (share if rising else 1 - share)


def waveforms(low, high, hi_moves=True, opens_high=True):
    t = np.arange(0, TIMES["t_stop"] + STEP / 2, STEP)
    en = np.zeros_like(t)
    rst = np.full_like(t, 1.2)
    hi = edge(t, TIMES["t_en_high"] + 0.6e-6, True) if hi_moves else np.zeros_like(t)
    vout = np.full_like(t, 1.35)
    segments = (
        ("low", TIMES["t_en_low"], TIMES["t_off_low"], low),
        ("high", TIMES["t_en_high"], TIMES["t_stop"], high),
    )
    for name, start, stop, wake in segments:
        rise = start + RAMP / 2
        opening = rise + wake["open"]
        closing = opening + 1.8e-6
        awake = (t >= start) & (t <= stop)
        en[awake] = edge(t[awake], start, True)
        if name == "low":
            en[t > stop] = edge(t[t > stop], stop, False)
            vout[t > stop] = 1.8
        if name == "low" or opens_high:
            span = (t >= opening - RAMP / 2) & (t < closing)
            rst[span] = np.maximum(edge(t[span], opening - RAMP / 2, False), edge(t[span], closing, True))
        settling = (t >= rise) & (t <= opening)
        vout[settling] = LEVELS[name] + wake["offset"] * np.exp(-(t[settling] - rise) / wake["tau"])
        # the pedestal step follows the switch a few nanoseconds after the control edge
        window = (t > opening) & (t < closing)
        vout[window] = vout[settling][-1] + np.where(t[window] >= opening + 3e-9, PEDESTAL, 0)
        vout[(t >= closing) & awake] = LEVELS[name]
    return {"time": t, "v(vout)": vout, "v(en)": en, "v(rst)": rst, "v(hi)": hi}


def write_bench(folder, low=SLOW, high=FAST, times=TIMES, **options):
    write_table(folder / "wake.txt", waveforms(low, high, **options))
    write_times(folder / "wake_times.txt", times)


@pytest.mark.parametrize("low, high", [(SLOW, FAST), (FAST, SLOW)], ids=["low slower", "high slower"])
def test_wake_figures_and_worst(tmp_path, low, high):
    write_bench(tmp_path, low, high)
    figures = post.wake(tmp_path)
    for name, wake in (("low", low), ("high", high)):
        known = expected(wake)
        assert figures[f"t_wake_{name}_us"] == pytest.approx(known["wake_us"], rel=1e-3)
        assert figures[f"t_open_{name}_us"] == pytest.approx(known["open_us"], abs=1e-6)
        assert figures[f"open_error_{name}_mv"] == pytest.approx(known["error_mv"], rel=1e-2)
        assert figures[f"vout_level_{name}_v"] == pytest.approx(LEVELS[name], abs=1e-9)

    slow = expected(SLOW)
    assert figures["t_wake_us"] == pytest.approx(slow["wake_us"], rel=1e-3)
    assert figures["t_open_us"] == pytest.approx(slow["open_us"], abs=1e-6)
    assert figures["open_error_mv"] == pytest.approx(slow["error_mv"], rel=1e-2)
    assert figures["open_error_mv"] < 0


def test_unsettled_wake_gives_no_wake_time(tmp_path):
    late = {"offset": 1.0, "tau": 0.3e-6, "open": 1.5e-6}
    write_bench(tmp_path, low=late)
    figures = post.wake(tmp_path)
    assert "t_wake_us" not in figures
    assert "t_wake_low_us" not in figures
    assert figures["t_wake_high_us"] == pytest.approx(expected(FAST)["wake_us"], rel=1e-3)
    assert figures["open_error_mv"] == pytest.approx(1e3 * math.exp(-5), rel=1e-2)


def test_missing_files(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "wake_times.txt").unlink()
    with pytest.raises(MeasureError):
        post.wake(tmp_path)
    write_bench(tmp_path)
    (tmp_path / "wake.txt").unlink()
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


@pytest.mark.parametrize("name", ["v(rst)", "v(hi)", "v(en)", "v(vout)"])
def test_missing_column(tmp_path, name):
    columns = waveforms(SLOW, FAST)
    del columns[name]
    write_table(tmp_path / "wake.txt", columns)
    write_times(tmp_path / "wake_times.txt", TIMES)
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


@pytest.mark.parametrize("name", list(TIMES))
def test_missing_time(tmp_path, name):
    times = {key: value for key, value in TIMES.items() if key != name}
    write_bench(tmp_path, times=times)
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def test_garbled_time(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "wake_times.txt").write_text("t_en_low = 3e-6\nt_stop = later\n")
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def test_no_reset_opening(tmp_path):
    write_bench(tmp_path, opens_high=False)
    with pytest.raises(MeasureError, match="does not open"):
        post.wake(tmp_path)


def test_high_wake_in_the_low_range(tmp_path):
    write_bench(tmp_path, hi_moves=False)
    with pytest.raises(MeasureError, match="other range"):
        post.wake(tmp_path)


def test_level_window_with_the_reset_open(tmp_path):
    times = dict(TIMES, t_level=3e-6)
    write_bench(tmp_path, times=times)
    with pytest.raises(MeasureError, match="not closed"):
        post.wake(tmp_path)


def test_times_that_miss_the_en_edge(tmp_path):
    times = dict(TIMES, t_en_low=3.5e-6)
    write_bench(tmp_path, times=times)
    with pytest.raises(MeasureError, match="rising edges of en"):
        post.wake(tmp_path)


def test_settled_until():
    t = np.linspace(0, 2e-6, 20001)
    y = 1.0 - 0.5 * np.exp(-t / 0.1e-6)
    assert measure.settled_until(t, y, 0, 1.5e-6, 1.0, 1e-3) == pytest.approx(0.1e-6 * math.log(500), rel=1e-3)
    assert measure.settled_until(t, y, 0, 0.5e-6, 1.0, 1e-3) is None
    with pytest.raises(MeasureError):
        measure.settled_until(t, y, 1e-6, 0.5e-6, 1.0, 1e-3)
    with pytest.raises(MeasureError):
        measure.settled_until(t, y, 0, 3e-6, 1.0, 1e-3)
    with pytest.raises(MeasureError):
        measure.settled_until(t, y, 0, 1e-6, 1.0, 0)
