import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import blocks, params, read, spice
from wolframcup.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def parameters(**changes):
    values = dict(
        corner="tt", temp=27.0,
        c_low=1e-12, c_high=8e-12, c_sum=0.0,
        leak_core_low=1e-12, leak_core_high=2e-12,
        ota_gain=1e4, ota_offset=0.0,
        follower_gain=0.9, follower_offset=0.8, adc_gain=1.003,
        pedestal_low=1e-3, pedestal_high=0.2e-3,
        noise_frequency=(1e3, 1e7), noise_density=(1e-7, 1e-7),
    )
    values.update(changes)
    return read.Parameters(**values)


# equations

def test_finite_gain_factor():
    assert read.finite_gain_factor(10e-12, 1e-12, 1e4) == pytest.approx(1.0011, rel=1e-12)


def test_read_by_hand():
    # (10 fC + 1 pA x 1 ms) / 1 pF / (1 + 11 pF / (1e4 x 1 pF)) x 0.9
    expected = 0.9 * 11e-3 / 1.0011
    assert read.read(10e-15, 1e-3, parameters()) == pytest.approx(expected, rel=1e-12)


def test_high_range_reads_over_eight_units():
    expected = 0.9 * (10e-15 + 2e-12 * 1e-3) / 8e-12 / (1 + 18e-12 / (1e4 * 8e-12))
    assert read.read(10e-15, 1e-3, parameters(), high=True) == pytest.approx(expected, rel=1e-12)


def test_positive_offset_draws_current_through_the_detector():
    # 1 mV above vref over 100 GOhm takes 0.01 pA from the summing node
    assert parameters(ota_offset=1e-3).leakage() == pytest.approx(1e-12 - 0.01e-12, rel=1e-12)


def test_negative_leakage_lowers_the_read():
    assert read.read(10e-15, 1e-3, parameters(leak_core_low=-1e-12)) == pytest.approx(0.9 * 9e-3 / 1.0011, rel=1e-12)


def test_adc_read_carries_the_switch_gain():
    assert read.adc_read(10e-15, 1e-3, parameters()) == pytest.approx(1.003 * 0.9 * 11e-3 / 1.0011, rel=1e-12)
    assert read.adc_read(10e-15, 1e-3, parameters(adc_gain=0.997)) < read.read(10e-15, 1e-3, parameters())


def test_pedestal_cancels_from_a_read():
    assert read.read(10e-15, 1e-3, parameters(pedestal_low=5e-3)) == read.read(10e-15, 1e-3, parameters())


def test_single_ended_output_carries_the_pedestal():
    p = parameters(leak_core_low=0.0, ota_gain=1e12)
    # out falls 10 mV from 1.5 V, the follower adds 0.8 V, the pedestal 1 mV
    assert read.single_ended(10e-15, 1e-3, p) == pytest.approx(1.49 + 0.8 + 1e-3, abs=1e-9)


def test_pedestal_charge_sign():
    # vout stepping up 1 mV is the move of 1 fC drawn from sum, over the follower's gain
    assert read.pedestal_charge(parameters()) * 1e15 == pytest.approx(-1 / 0.9, rel=1e-12)


def test_charge_from_read_inverts_the_gains():
    assert read.charge_from_read(9e-3, parameters()) == pytest.approx(10e-15, rel=1e-12)


def test_flat_noise_over_the_band():
    expected = 1e-7 * math.sqrt(1e7 - 1e3)
    assert read.output_noise(parameters()) == pytest.approx(expected, rel=1e-12)


def test_noise_band_is_cut_from_a_wider_spectrum():
    frequency = np.logspace(2, 8, 601)
    density = np.where(frequency < 1e3, 1.0, 1e-7)
    value = read.output_noise(parameters(noise_frequency=tuple(frequency), noise_density=tuple(density)))
    assert value == pytest.approx(1e-7 * math.sqrt(1e7 - 1e3), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(ValueError):
        read.output_noise(parameters(noise_frequency=(1e3, 1e6), noise_density=(1e-7, 1e-7)))


@pytest.mark.parametrize("change", [
    {"c_low": -1e-12}, {"ota_gain": 0.0}, {"follower_gain": float("nan")}, {"leak_core_low": "1e-12"},
    {"noise_density": (1e-7,)}, {"corner": ""},
])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        parameters(**change)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    params.save(parameters(), path)
    assert params.load(path) == parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "c_low": ')
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_parameter_file_missing_a_key_fails(tmp_path):
    values = dataclasses.asdict(parameters())
    del values["ota_gain"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(params.ParameterError, match="ota_gain"):
        params.load(path)


def test_parameter_file_with_text_for_a_number_fails(tmp_path):
    values = dataclasses.asdict(parameters())
    values["c_low"] = "1p"
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(params.ParameterError):
        params.load(path)


# block runs

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def write_scalars(path, values):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


CORE_TIMES = dict(t_open=3e-6, t_leak=50e-6, t_ramp=100e-6, t_ramp_end=120e-6, t_sum=140e-6, t_sum_end=160e-6,
                  t_high=203e-6, t_leak_high=250e-6, t_ramp_high=300e-6, t_ramp_high_end=320e-6,
                  ramp=0.1, sum_ramp=0.02)


def core_record(folder, c_low, c_high, c_total, leak_low, leak_high):
    t = np.arange(0, 325e-6, 0.1e-6)
    times = CORE_TIMES
    current = np.where(t < 200e-6, leak_low, leak_high)
    low_ramp = (t > times["t_ramp"]) & (t < times["t_ramp_end"])
    current = current + np.where(low_ramp, c_low * -times["ramp"] / 20e-6, 0)
    sum_ramp = (t > times["t_sum"]) & (t < times["t_sum_end"])
    current = current + np.where(sum_ramp, c_total * times["sum_ramp"] / 20e-6, 0)
    high_ramp = (t > times["t_ramp_high"]) & (t < times["t_ramp_high_end"])
    current = current + np.where(high_ramp, c_high * -times["ramp"] / 20e-6, 0)
    write_table(folder / "core.txt", ["time", "i_sum"], [t, current])
    write_scalars(folder / "core_times.txt", times)


def test_core_known_answer(tmp_path):
    core_record(tmp_path, 1.01e-12, 8.05e-12, 1.05e-12, 0.3e-12, -0.2e-12)
    figures = blocks.core(tmp_path)
    assert figures["c_low"] == pytest.approx(1.01e-12, rel=1e-6)
    assert figures["c_high"] == pytest.approx(8.05e-12, rel=1e-6)
    assert figures["c_sum"] == pytest.approx(0.04e-12, rel=1e-4)
    assert figures["leak_core_low"] == pytest.approx(0.3e-12, rel=1e-6)
    assert figures["leak_core_high"] == pytest.approx(-0.2e-12, rel=1e-6)


def test_core_with_the_ramp_the_wrong_way_fails(tmp_path):
    core_record(tmp_path, -1e-12, 8e-12, 1e-12, 0.0, 0.0)
    with pytest.raises(MeasureError):
        blocks.core(tmp_path)


def test_core_without_its_times_fails(tmp_path):
    core_record(tmp_path, 1e-12, 8e-12, 1.05e-12, 0.0, 0.0)
    (tmp_path / "core_times.txt").unlink()
    with pytest.raises(MeasureError):
        blocks.core(tmp_path)


def test_ota_known_answer(tmp_path):
    sweep = np.linspace(-2e-6, 2e-6, 2001)
    out = np.clip(1.5 - 1e5 * (sweep - 4e-7), 0.3, 3.0)
    write_table(tmp_path / "ota.txt", ["v-sweep", "v(out)", "v(vout)"], [sweep, out, out + 0.8])
    figures = blocks.ota(tmp_path)
    assert figures["ota_gain"] == pytest.approx(1e5, rel=1e-6)
    assert figures["ota_offset"] == pytest.approx(4e-7, rel=1e-6)


def test_ota_that_does_not_invert_fails(tmp_path):
    sweep = np.linspace(-2e-6, 2e-6, 2001)
    out = 1.5 + 1e4 * sweep
    write_table(tmp_path / "ota.txt", ["v-sweep", "v(out)", "v(vout)"], [sweep, out, out])
    with pytest.raises(MeasureError):
        blocks.ota(tmp_path)


def test_ota_that_never_reaches_the_reset_level_fails(tmp_path):
    sweep = np.linspace(-2e-6, 2e-6, 2001)
    out = np.full_like(sweep, 0.3)
    write_table(tmp_path / "ota.txt", ["v-sweep", "v(out)", "v(vout)"], [sweep, out, out])
    with pytest.raises(MeasureError):
        blocks.ota(tmp_path)


def test_follower_known_answer(tmp_path):
    sweep = np.arange(0.45, 1.5505, 1e-3)
    write_table(tmp_path / "follower.txt", ["v-sweep", "v(vout)"], [sweep, 0.99 * sweep + 0.795])
    figures = blocks.follower(tmp_path)
    assert figures["follower_gain"] == pytest.approx(0.99, rel=1e-9)
    assert figures["follower_offset"] == pytest.approx(0.795 - 0.01 * 1.5, rel=1e-9)


def adc_record(folder, first, second, gain, strobes=2):
    """vout steps from first to second at 1.5 us; the adc holds each level times gain about 2 V"""
    t = np.arange(0, 2.7e-6, 1e-9)
    vout = np.where(t < 1.5e-6, first, second)
    held = np.empty_like(t)
    strobe = np.zeros_like(t)
    ends = [1.0e-6, 2.5e-6][:strobes]
    for end in ends:
        strobe[(t >= end - 0.3e-6) & (t < end)] = 3.3
    held[:] = 1.3
    for end in ends:
        level = first if end < 1.5e-6 else second
        held[t >= end - 0.3e-6] = 2.0 + gain * (level - 2.0)
    write_table(folder / "adc.txt", ["time", "v(vout)", "v(vadc)", "v(adc_on)"], [t, vout, held, strobe])


@pytest.mark.parametrize("first, second", [(2.28, 2.27), (2.27, 2.28)])
def test_adc_gain_known_answer(tmp_path, first, second):
    adc_record(tmp_path, first, second, 1.0035)
    assert blocks.adc(tmp_path)["adc_gain"] == pytest.approx(1.0035, rel=1e-6)


def test_adc_needs_two_strobes_and_a_step(tmp_path):
    adc_record(tmp_path, 2.28, 2.27, 1.0, strobes=1)
    with pytest.raises(MeasureError):
        blocks.adc(tmp_path)
    adc_record(tmp_path, 2.28, 2.28, 1.0)
    with pytest.raises(MeasureError):
        blocks.adc(tmp_path)
    (tmp_path / "adc.txt").write_text("time v(vout)\n0 x\n")
    with pytest.raises(MeasureError):
        blocks.adc(tmp_path)


def test_pedestal_step(tmp_path):
    t = np.arange(0, 12e-6, 2e-9)
    vout = np.where(t < 8e-6, 2.3, 2.3012)
    write_table(tmp_path / "pedestal.txt", ["time", "v(vout)"], [t, vout])
    write_scalars(tmp_path / "pedestal_times.txt", {"t_open": 8e-6, "t_end": 12e-6})
    assert blocks.pedestal(tmp_path) == pytest.approx(1.2e-3, rel=1e-6)


def noise_record(folder, supply):
    write_scalars(folder / "noise_op.txt", {"i_supply": supply, "v_out": 1.5, "v_vout": 2.3, "v_ref": 1.5, "v_dd": 3.3})
    frequency = np.logspace(3, 7, 161)
    write_table(folder / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 1e-7)])


def test_noise_spectrum_is_read(tmp_path):
    noise_record(tmp_path, 250e-6)
    figures = blocks.noise(tmp_path)
    assert len(figures["noise_frequency"]) == 161
    assert figures["noise_density"][0] == pytest.approx(1e-7)


def test_noise_of_a_powered_down_channel_fails(tmp_path):
    noise_record(tmp_path, 0.2e-6)
    with pytest.raises(MeasureError):
        blocks.noise(tmp_path)


def channel_record(folder, first, last, beam=(8.6e-6, 1e-3)):
    t = np.arange(0, 1010e-6, 10e-9)
    strobe = np.where(((t > 8.2e-6) & (t < 8.5e-6)) | ((t > 1008.7e-6) & (t < 1009.1e-6)), 3.3, 0.0)
    adc = np.where(t < 1008.7e-6, first, last)
    write_table(folder / "channel.txt", ["time", "v(vadc)", "v(vout)", "v(adc_on)"], [t, adc, adc, strobe])
    write_scalars(folder / "channel_times.txt", {
        "t_open": 8e-6, "t_sample": 8.2e-6, "t_beam": beam[0], "t_beam_length": beam[1],
        "t_hold": 1008.7e-6, "i_beam": 10e-12})


def test_channel_read_is_first_less_last(tmp_path):
    channel_record(tmp_path, 2.3, 2.29)
    figures = blocks.channel(tmp_path)
    assert figures["read"] == pytest.approx(0.01, rel=1e-9)
    assert figures["charge"] == pytest.approx(10e-15, rel=1e-12)
    assert figures["window"] == pytest.approx(1000.6e-6, rel=1e-4)


def test_channel_with_the_beam_outside_the_window_fails(tmp_path):
    channel_record(tmp_path, 2.3, 2.29, beam=(8.3e-6, 1e-3))
    with pytest.raises(MeasureError):
        blocks.channel(tmp_path)


def test_garbled_block_table_fails(tmp_path):
    (tmp_path / "follower.txt").write_text("v-sweep v(vout)\n1.0 0.5\n1.1 nonsense\n1.2 0.7\n")
    with pytest.raises(MeasureError):
        blocks.follower(tmp_path)


# simulation runs

def test_deck_carries_the_netlist_under_test(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt channel iin vout\n.ends channel\n")
    text = spice.deck("pedestal", "title", "/x/header.spice", str(cells), {"high": 1}, channel=True)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".include /x/header.spice" in lines and f".include {cells}" in lines
    assert f".include {ROOT / 'circuits/channel.spice'}" not in lines
    assert f".include {ROOT / 'benches/fixture.inc'}" in lines
    assert f".include {ROOT / 'circuits/ota.spice'}" in lines
    assert ".param high=1" in lines
    assert lines[-1] == ".end"


def test_channel_deck_refuses_a_netlist_without_the_macro(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core sum out\n.ends core\n")
    with pytest.raises(spice.SimulationError, match="holds no channel"):
        spice.deck("pedestal", "title", "/x/header.spice", str(cells), channel=True)


@pytest.mark.parametrize("log", [
    "Error: could not find include file x\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n",
    "Warning: singular matrix: check node sum\n",
])
def test_failed_runs_are_recognised(log):
    assert spice.FAILURE.search(log)


def test_bench_exits_non_zero_when_a_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_mv" not in result.stdout
