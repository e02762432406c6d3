import shutil
from pathlib import Path

import numpy as np
import pytest

from tests.waveforms import write_table, write_times
from wolframcup import measure, post
from wolframcup.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 1e-12
PORT_EDGE = 1e-9
OUTPUT_EDGE = 300e-12
TIMES = {"t_rise": 10e-9, "t_fall": 60e-9, "t_stop": 110e-9, "vdd_level": 3.3, "vddl_level": 1.2}
CURRENT = {"high": 2e-9, "low": 5e-9}

# delays in ps from the port's crossing, y against yb worse on the rising edge, then on the falling one
RISE_WORSE = {"y_rise": 900.0, "yb_rise": 940.0, "y_fall": 2000.0, "yb_fall": 1975.0}
FALL_WORSE = {"y_rise": 910.0, "yb_rise": 900.0, "y_fall": 1940.0, "yb_fall": 2000.0}


def ramp(t, start, duration, low, high):
    return low + (high - low) * np.clip((t - start) / duration, 0, 1)


def output(t, crossings, rising_first):
    """a 0 to 3.3 V output that crosses half-way at each of crossings, alternating in direction"""
    vdd = TIMES["vdd_level"]
    v = np.zeros_like(t) if rising_first else np.full_like(t, vdd)
    rising = rising_first
    for at in crossings:
        after = t >= at - OUTPUT_EDGE / 2
        v[after] = ramp(t[after], at - OUTPUT_EDGE / 2, OUTPUT_EDGE, 0, vdd) if rising else \
            ramp(t[after], at - OUTPUT_EDGE / 2, OUTPUT_EDGE, vdd, 0)
        rising = not rising
    return v


def waveforms(delays):
    t = np.arange(0, TIMES["t_stop"] + STEP / 2, STEP)
    vddl = TIMES["vddl_level"]
    port = np.where(t < TIMES["t_fall"], ramp(t, TIMES["t_rise"], PORT_EDGE, 0, vddl),
                    ramp(t, TIMES["t_fall"], PORT_EDGE, vddl, 0))
    rise, fall = TIMES["t_rise"] + PORT_EDGE / 2, TIMES["t_fall"] + PORT_EDGE / 2
    y = output(t, [rise + delays["y_rise"] * 1e-12, fall + delays["y_fall"] * 1e-12], True)
    yb = output(t, [rise + delays["yb_rise"] * 1e-12, fall + delays["yb_fall"] * 1e-12], False)

    # a charging spike at each edge, then the leakage of the state
    current = np.where(t < TIMES["t_fall"], CURRENT["low"], CURRENT["high"])
    current[(t >= TIMES["t_rise"]) & (t < TIMES["t_fall"])] = CURRENT["high"]
    current[(t >= TIMES["t_fall"])] = CURRENT["low"]
    for edge in (TIMES["t_rise"], TIMES["t_fall"]):
        current[(t >= edge) & (t < edge + 3e-9)] = 400e-6
    return {"time": t, "v(in)": port, "v(y)": y, "v(yb)": yb, "i_vdd": current}


def write_bench(folder, delays=RISE_WORSE, times=TIMES, columns=None):
    write_table(folder / "lshift.txt", columns if columns is not None else waveforms(delays))
    write_times(folder / "lshift_times.txt", times)


@pytest.mark.parametrize("delays, worst", [(RISE_WORSE, 40.0), (FALL_WORSE, 60.0)], ids=["rise worse", "fall worse"])
def test_delays_skews_and_worst(tmp_path, delays, worst):
    write_bench(tmp_path, delays)
    figures = post.lshift(tmp_path)
    for edge in ("rise", "fall"):
        assert figures[f"delay_y_{edge}_ps"] == pytest.approx(delays[f"y_{edge}"], abs=0.5)
        assert figures[f"delay_yb_{edge}_ps"] == pytest.approx(delays[f"yb_{edge}"], abs=0.5)
        assert figures[f"skew_{edge}_ps"] == pytest.approx(delays[f"y_{edge}"] - delays[f"yb_{edge}"], abs=0.5)
    assert figures["skew_ps"] == pytest.approx(worst, abs=0.5)


def test_skew_sign(tmp_path):
    write_bench(tmp_path, RISE_WORSE)
    figures = post.lshift(tmp_path)
    assert figures["skew_rise_ps"] < 0 < figures["skew_fall_ps"]
    assert figures["skew_ps"] > 0


def test_static_current(tmp_path):
    write_bench(tmp_path)
    figures = post.lshift(tmp_path)
    assert figures["i_static_high_na"] == pytest.approx(CURRENT["high"] * 1e9, rel=1e-6)
    assert figures["i_static_low_na"] == pytest.approx(CURRENT["low"] * 1e9, rel=1e-6)


def test_swapped_outputs(tmp_path):
    columns = waveforms(RISE_WORSE)
    columns["v(y)"], columns["v(yb)"] = columns["v(yb)"], columns["v(y)"]
    write_bench(tmp_path, columns=columns)
    with pytest.raises(MeasureError, match="expected one rising"):
        post.lshift(tmp_path)


def test_output_that_never_switches(tmp_path):
    columns = waveforms(RISE_WORSE)
    columns["v(yb)"] = np.full_like(columns["time"], TIMES["vdd_level"])
    write_bench(tmp_path, columns=columns)
    with pytest.raises(MeasureError):
        post.lshift(tmp_path)


def test_glitch_on_an_output(tmp_path):
    columns = waveforms(RISE_WORSE)
    t = columns["time"]
    columns["v(y)"][(t > 30e-9) & (t < 30.2e-9)] = 0.0
    write_bench(tmp_path, columns=columns)
    with pytest.raises(MeasureError, match="other crossings"):
        post.lshift(tmp_path)


def test_times_that_miss_the_port_edge(tmp_path):
    write_bench(tmp_path, times=dict(TIMES, t_rise=12e-9))
    with pytest.raises(MeasureError):
        post.lshift(tmp_path)


@pytest.mark.parametrize("name", ["lshift.txt", "lshift_times.txt"])
def test_missing_file(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.lshift(tmp_path)


@pytest.mark.parametrize("name", ["v(in)", "v(y)", "v(yb)", "i_vdd"])
def test_missing_column(tmp_path, name):
    columns = waveforms(RISE_WORSE)
    del columns[name]
    write_bench(tmp_path, columns=columns)
    with pytest.raises(MeasureError, match="no column"):
        post.lshift(tmp_path)


@pytest.mark.parametrize("name", list(TIMES))
def test_missing_time(tmp_path, name):
    write_bench(tmp_path, times={key: value for key, value in TIMES.items() if key != name})
    with pytest.raises(MeasureError, match="no value"):
        post.lshift(tmp_path)


@pytest.mark.parametrize("case, message", [("lshift_garbled.txt", "not a number"), ("lshift_truncated.txt", "fields")])
def test_garbled_waveform(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "lshift.txt")
    shutil.copy(CASES / "lshift_times.txt", tmp_path / "lshift_times.txt")
    with pytest.raises(MeasureError, match=message):
        post.lshift(tmp_path)


def test_garbled_times(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "lshift_times.txt").write_text("t_rise = 1e-8\nt_fall = soon\n")
    with pytest.raises(MeasureError):
        post.lshift(tmp_path)


def test_single_edge():
    t = np.linspace(0, 10e-9, 10001)
    y = ramp(t, 2e-9, 1e-9, 0, 3.3) - ramp(t, 6e-9, 1e-9, 0, 3.3)
    assert measure.single_edge(t, y, 1.65, 0, 5e-9) == pytest.approx(2.5e-9, abs=1e-15)
    assert measure.single_edge(t, y, 0.33, 0, 5e-9) == pytest.approx(2.1e-9, abs=1e-15)
    assert measure.single_edge(t, y, 1.65, 5e-9, 10e-9, rising=False) == pytest.approx(6.5e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.single_edge(t, y, 1.65, 0, 5e-9, rising=False)
    with pytest.raises(MeasureError):
        measure.single_edge(t, y, 1.65, 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.single_edge(t, y, 1.65, 0, 11e-9)
    with pytest.raises(MeasureError):
        measure.single_edge(t, y, 1.65, 5e-9, 2e-9)
