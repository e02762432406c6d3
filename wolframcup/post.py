"""figures from the waveforms that the benches write, read in the windows that each deck prints beside them"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from wolframcup import measure
from wolframcup.measure import MeasureError, column, read_table

TRAIN_WINDOWS = 6
LOW_RANGE_NOMINAL = 1e-12
HIGH_RANGE_NOMINAL = 8e-12
ELEMENTARY_CHARGE = 1.602176634e-19


class Scalars(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no value of {name}")


def read_scalars(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = Scalars(path)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        # ngspice names each vector by its plot (tran1.out_hi) when they come from several
        match = re.fullmatch(r"\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        if match[1] in values:
            raise MeasureError(f"{path}:{number}: {match[1]} given twice")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if not values:
        raise MeasureError(f"{path}: empty")
    return values


def pedestal(folder):
    table = read_table(folder / "pedestal.txt")
    times = read_scalars(folder / "pedestal_times.txt")
    t, v = column(table, "time"), column(table, "v(vout)")
    opening, calibration, calibration_end = times["t_open"], times["t_cal"], times["t_cal_end"]
    before = measure.mean(t, v, opening - 0.5e-6, opening - 0.05e-6)
    after = measure.mean(t, v, opening + 1.5e-6, calibration - 0.1e-6)
    output_slope = measure.slope(t, v, calibration + 2e-6, calibration_end - 1e-6)
    c_low = measure.capacitance(times["i_cal"], output_slope)
    return {
        "q_ped_fc": -c_low * (after - before) * 1e15,
        "c_low_pf": c_low * 1e12,
    }


def calibrated_leakage(t, v, times, start, current):
    """input current and feedback capacitance of the half of a leakage record that begins at start"""
    # the first 4 us of the calibration current carry the input network's step
    output_slope = measure.slope(t, v, start + times["t_cal"] + 4e-6, start + times["t_cal_end"] - 1e-6)
    feedback = measure.capacitance(current, output_slope)
    leak = measure.input_current(feedback, measure.slope(t, v, start + times["t_leak"], start + times["t_half"]))
    return leak, feedback


def leakage(folder):
    table = read_table(folder / "leakage.txt")
    times = read_scalars(folder / "leakage_times.txt")
    t, v = column(table, "time"), column(table, "v(vout)")
    figures = {}
    for leak_name, c_name, start, current in (
        ("leak_pa", "c_low_pf", 0.0, times["i_cal_low"]),
        ("leak_high_pa", "c_high_pf", times["t_half"], times["i_cal_high"]),
    ):
        leak, feedback = calibrated_leakage(t, v, times, start, current)
        figures[leak_name] = leak * 1e12
        figures[c_name] = feedback * 1e12
    return figures


def inl(folder):
    table = read_table(folder / "inl.txt")
    times = read_scalars(folder / "inl_times.txt")
    t = column(table, "time")
    vout = column(table, "v(vout)")
    out = column(table, "v(xdut.out)")
    start, stop = times["t_in"] + 1e-6, times["t_in_end"] - 1e-6
    _, out_window = measure.window(t, out, start, stop)

    # p1 floats on the seven high-range units, and above vref it would forward-bias the TGb pmos drain
    # in the drawn macro's flat netlist p1 is xcore_p1
    _, p1_rise = measure.window(t, column(table, "v(xdut.xcore_p1)", "v(xdut.xcore.p1)") - column(table, "v(vref)"), times["t_in"], t[-1])

    # the output range that an adc must take
    _, vout_ramp = measure.window(t, vout, times["t_in"], t[-1])
    vout_reset = measure.value_at(t, vout, times["t_in"])

    # the same ramp at out gives the gain from out to vout
    _, out_ramp = measure.window(t, out, times["t_in"], t[-1])
    out_reset = measure.value_at(t, out, times["t_in"])
    out_swing = out_reset - float(out_ramp.min())
    vout_swing = vout_reset - float(vout_ramp.min())
    if not out_swing > 0:
        raise MeasureError(f"out does not ramp down from {out_reset} V")
    return {
        "inl_pct": measure.inl_percent(t, vout, start, stop),
        "out_min_v": float(out_window.min()),
        "p1_rise_mv": float(p1_rise.max()) * 1e3,
        "vout_reset_v": vout_reset,
        "vout_min_v": float(vout_ramp.min()),
        "out_reset_v": out_reset,
        "out_swing_v": out_swing,
        "vout_swing_v": vout_swing,
        "follower_gain": vout_swing / out_swing,
    }


def ratio(folder):
    table = read_table(folder / "ratio.txt")
    times = read_scalars(folder / "ratio_times.txt")
    t, v = column(table, "time"), column(table, "v(vout)")

    def swing(start):
        stop = start + times["t_q"]
        return measure.mean(t, v, start - 0.4e-6, start - 0.2e-6) - measure.mean(t, v, stop + 1.5e-6, stop + 1.8e-6)

    # the raised charge is read against the nominal low one, so that it shows as 1% more capacitance
    high = times["q_high"] / swing(times["t_high"])
    low = times["q_low"] / swing(times["t_low"])
    low_raised = times["q_low"] / swing(times["t_raised"])
    return {
        "range_ratio": high / low,
        "ratio_step_pct": (low / low_raised - 1) * 100,
    }


def integrating_point(op):
    """the channel's operating point is the integrating one, not power-down or a rail"""
    return (
        100e-6 < op["i_supply"] < 600e-6
        and abs(op["v_out"] - op["v_ref"]) < 0.05
        and op["v_ref"] + 0.4 < op["v_vout"] < op["v_dd"] - 0.1
    )


def noise(folder):
    op = read_scalars(folder / "noise_op.txt")
    total = read_scalars(folder / "noise_total.txt")
    figures = {
        "op_supply_ua": op["i_supply"] * 1e6,
        "op_out_v": op["v_out"],
        "op_vout_v": op["v_vout"],
    }
    integrating = integrating_point(op)
    figures["op_integrating"] = 1 if integrating else 0
    # a powered-down or saturated channel gives no noise figure at all
    if integrating:
        figures["vn_out_mv"] = total["onoise_total"] * 1e3
    return figures


def high_range_point(op):
    """the range switches as in the high range: hi driven to vdd and s2 to ground"""
    return op["v_hi"] > op["v_dd"] / 2 and op["v_s2"] < op["v_dd"] / 2


def charge_noise(output, gain_path):
    """output noise over the charge gain dvout/dq that the deck's ac run gives, in fC and electrons"""
    gain = read_scalars(gain_path)["charge_gain"]
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"{gain_path}: charge gain {gain}")
    charge = output / gain
    return {"gain_mv_per_fc": gain * 1e-12, "fc": charge * 1e15, "e": charge / ELEMENTARY_CHARGE}


def noise_ranges(folder):
    """output noise and input-referred charge noise of each range, none for a range off its integrating point"""
    figures = noise(folder)
    if figures["op_integrating"]:
        low = charge_noise(figures["vn_out_mv"] * 1e-3, folder / "noise_gain.txt")
        figures["gain_low_mv_per_fc"] = low["gain_mv_per_fc"]
        figures["q_noise_low_fc"] = low["fc"]
        figures["q_noise_low_e"] = low["e"]

    op = read_scalars(folder / "noise_op_high.txt")
    integrating = integrating_point(op) and high_range_point(op)
    figures["op_integrating_high"] = 1 if integrating else 0
    if integrating:
        output = read_scalars(folder / "noise_total_high.txt")["onoise_total"]
        high = charge_noise(output, folder / "noise_gain_high.txt")
        figures["vn_out_high_mv"] = output * 1e3
        figures["gain_high_mv_per_fc"] = high["gain_mv_per_fc"]
        figures["q_noise_high_fc"] = high["fc"]
        figures["q_noise_high_e"] = high["e"]
    return figures


def supply_step(folder):
    """move of a double-sampled read when vdd steps up or down inside the window, against a window with a steady supply

    A read here is vout at the window's last sample less vout at its first. The charge is
    the input charge that moves the read as much, over the capacitance that the deck's
    calibration current measures.
    """
    table = read_table(folder / "supply_step.txt")
    times = read_scalars(folder / "supply_step_times.txt")
    t = column(table, "time")
    vout, out, vdd = (column(table, name) for name in ("v(vout)", "v(xdut.out)", "v(vdd)"))

    def read(y, window):
        return measure.value_at(t, y, times[f"t_last_{window}"]) - measure.value_at(t, y, times[f"t_first_{window}"])

    steps = {window: read(vdd, window) for window in ("flat", "up", "down")}
    if not steps["up"] > 0 or not steps["down"] < 0:
        raise MeasureError(f"vdd moves by {steps['up']} V and {steps['down']} V in the windows of the steps up and down")
    if abs(steps["flat"]) > 0.1 * min(steps["up"], -steps["down"]):
        raise MeasureError(f"vdd moves by {steps['flat']} V in the steady window")

    # the first 4 us of the calibration current carry the input network's step
    output_slope = measure.slope(t, vout, times["t_cal"] + 4e-6, times["t_cal_end"] - 1e-6)
    capacitance = measure.capacitance(times["i_cal"], output_slope)

    figures = {"c_low_pf": capacitance * 1e12}
    for window in ("up", "down"):
        move = read(vout, window) - read(vout, "flat")
        figures[f"step_{window}_mv"] = steps[window] * 1e3
        figures[f"read_move_{window}_mv"] = move * 1e3
        figures[f"out_move_{window}_mv"] = (read(out, window) - read(out, "flat")) * 1e3
        figures[f"q_move_{window}_fc"] = -capacitance * move * 1e15
    figures["read_move_mv"] = measure.worst_magnitude([figures["read_move_up_mv"], figures["read_move_down_mv"]])
    figures["q_move_fc"] = measure.worst_magnitude([figures["q_move_up_fc"], figures["q_move_down_fc"]])
    return figures


def supply(folder):
    table = read_table(folder / "supply.txt")
    times = read_scalars(folder / "supply_times.txt")
    t, i = column(table, "time"), column(table, "i_supply")
    return {
        "i_pd_ua": measure.mean(t, i, times["t_wake"] / 2, times["t_wake"] - 0.1e-6) * 1e6,
        "i_active_ua": measure.mean(t, i, times["t_open"] + 5e-6, times["t_end"]) * 1e6,
    }


def loop(folder):
    figures = {}
    margins = []
    for config in ("reset", "low", "high", "boost_out", "boost_mirror"):
        op = read_scalars(folder / f"loop_op_{config}")
        if abs(op["v_out"] - op["v_ref"]) > 0.05 or op["i_supply"] < 100e-6:
            raise MeasureError(f"{config}: the operating point is not the integrating one: {op}")
        voltage = read_table(folder / f"loop_voltage_{config}")
        current = read_table(folder / f"loop_current_{config}")
        frequency = column(voltage, "frequency")
        if not np.array_equal(frequency, column(current, "frequency")):
            raise MeasureError(f"{config}: the two injections differ in frequency")
        tv = column(voltage, "tv_re") + 1j * column(voltage, "tv_im")
        into_return = column(current, "iy_re") + 1j * column(current, "iy_im")
        # the injected current is 1 A, so the rest flows into the ota input
        loop_gain = measure.loop_gain(tv, into_return / (1 - into_return))
        margin, crossing = measure.phase_margin(
            frequency, 20 * np.log10(np.abs(loop_gain)), np.degrees(np.angle(loop_gain))
        )
        figures[f"pm_{config}_deg"] = margin
        figures[f"ugf_{config}_mhz"] = crossing / 1e6
        margins.append(margin)
    figures["pm_deg"] = measure.worst_low(margins[:3])
    figures["pm_boost_deg"] = measure.worst_low(margins[3:])
    return figures

def reads(t, adc, sample, hold, capacitance, delay=20e-9):
    """double-sampled reads: the adc at the end of sample less the adc at the end of hold"""
    threshold = max(sample.max(), hold.max()) / 2
    sample_ends = measure.edges(t, sample, threshold, rising=False)
    hold_ends = measure.edges(t, hold, threshold, rising=False)
    if not sample_ends or len(sample_ends) != len(hold_ends):
        raise MeasureError(f"{len(sample_ends)} sample strobes against {len(hold_ends)} holds")
    charges = []
    for first, last in zip(sample_ends, hold_ends):
        if not first < last:
            raise MeasureError(f"hold ends at {last} before the sample strobe at {first}")
        # the adc keeps what it had when its switch opened
        first_read = measure.value_at(t, adc, first + delay)
        last_read = measure.value_at(t, adc, last + delay)
        charges.append(capacitance * (first_read - last_read))
    return charges


def proof(folder):
    table = read_table(folder / "proof.txt")
    t = column(table, "time")
    args = (t, column(table, "v(vadc)"), column(table, "v(sample)"), column(table, "v(hold)"))
    charges = reads(*args, capacitance=1.0)
    if len(charges) != 2:
        raise MeasureError(f"{len(charges)} windows read, the proof has two")
    return {
        "q_low_fc": charges[0] * LOW_RANGE_NOMINAL * 1e15,
        "q_high_fc": charges[1] * HIGH_RANGE_NOMINAL * 1e15,
    }


def train(folder):
    """each window's read against its beam charge over the capacitance that its own ramp shows"""
    table = read_table(folder / "train.txt")
    times = read_scalars(folder / "train_times.txt")
    t = column(table, "time")
    vout = column(table, "v(vout)")
    strobes = (column(table, "v(sample)"), column(table, "v(hold)"))

    # vout just before the strobes fall is the channel's read, ahead of the kick of the adc's
    # switch opening, which the adc's own read keeps
    swings = reads(t, vout, *strobes, capacitance=1.0, delay=-5e-9)
    adc_swings = reads(t, column(table, "v(vadc)"), *strobes, capacitance=1.0)
    if len(swings) != TRAIN_WINDOWS:
        raise MeasureError(f"{len(swings)} windows read, the train has {TRAIN_WINDOWS}")

    # the beam charge I T over the capacitance I / (-slope) is -slope T, the slope taken
    # clear of the loop's settling at both ends of the beam
    expected = []
    margin = times["t_beam_len"] / 6
    for k in range(TRAIN_WINDOWS):
        start = times["t_open"] + k * times["t_period"] + times["t_beam"]
        stop = start + times["t_beam_len"]
        expected.append(-measure.slope(t, vout, start + margin, stop - margin) * times["t_beam_len"])
        if expected[-1] <= 0:
            raise MeasureError(f"window {k + 1}: the output did not ramp down under the beam")
    errors = [100 * (swing / want - 1) for swing, want in zip(swings, expected)]
    adc_errors = [100 * (swing / want - 1) for swing, want in zip(adc_swings, expected)]
    return {
        "read_error_pct": measure.worst_magnitude(errors),
        "adc_read_error_pct": measure.worst_magnitude(adc_errors),
        "window_error_pct": errors,
        "swing_v": swings,
    }


def wake_in_range(t, vout, en, rst, hi, start, stop, span, high):
    """one wake from en rising after start: settling, reset opening and the level it is held to

    The level is the mean of vout over the span before stop, a long reset with en high.
    """
    threshold = en.max() / 2
    if not threshold > 0:
        raise MeasureError("en never rises")
    rises = [edge for edge in measure.edges(t, en, threshold) if start <= edge < stop]
    if len(rises) != 1:
        raise MeasureError(f"{len(rises)} rising edges of en from {start} to {stop}, a wake has one")
    rise = rises[0]

    level_start = stop - span
    opens = [edge for edge in measure.edges(t, rst, threshold, rising=False) if rise <= edge < level_start]
    if not opens:
        raise MeasureError(f"the reset does not open between en rising at {rise} and {level_start}")
    opening = opens[0]
    if (measure.value_at(t, hi, opening) > threshold) != high:
        raise MeasureError(f"the reset opens at {opening} in the other range")

    # the level is taken only from a closed reset with the channel awake
    _, rst_held = measure.window(t, rst, level_start, stop)
    _, en_held = measure.window(t, en, level_start, stop)
    if rst_held.min() < threshold or en_held.min() < threshold:
        raise MeasureError(f"the reset is not closed with en high from {level_start} to {stop}")
    level = measure.mean(t, vout, level_start, stop)

    # vout moves with the pedestal once the reset opens, so the wake ends there
    settled = measure.settled_until(t, vout, rise, opening, level, 1e-3)
    return {
        "wake": settled,
        "open": opening - rise,
        "error": measure.value_at(t, vout, opening) - level,
        "level": level,
    }


def wake(folder):
    """en to vout within 1 mV of its reset level and en to the reset's opening, low range then high

    A wake that has not settled when the reset opens gives no wake time, so its row fails.
    """
    times = read_scalars(folder / "wake_times.txt")
    table = read_table(folder / "wake.txt")
    t = column(table, "time")
    vout, en, rst, hi = (column(table, name) for name in ("v(vout)", "v(en)", "v(rst)", "v(hi)"))
    try:
        spans = {
            "low": (times["t_en_low"], times["t_off_low"], False),
            "high": (times["t_en_high"], times["t_stop"], True),
        }
        span = times["t_level"]
    except KeyError as missing:
        raise MeasureError(f"{folder / 'wake_times.txt'}: no {missing}") from None

    ranges = {
        name: wake_in_range(t, vout, en, rst, hi, start, stop, span, high)
        for name, (start, stop, high) in spans.items()
    }
    figures = {}
    if all(one["wake"] is not None for one in ranges.values()):
        figures["t_wake_us"] = measure.worst_high(one["wake"] for one in ranges.values()) * 1e6
    figures["t_open_us"] = measure.worst_high(one["open"] for one in ranges.values()) * 1e6
    figures["open_error_mv"] = measure.worst_magnitude(one["error"] for one in ranges.values()) * 1e3
    for name, one in ranges.items():
        if one["wake"] is not None:
            figures[f"t_wake_{name}_us"] = one["wake"] * 1e6
        figures[f"t_open_{name}_us"] = one["open"] * 1e6
        figures[f"open_error_{name}_mv"] = one["error"] * 1e3
        figures[f"vout_level_{name}_v"] = one["level"]
    return figures


def regate(folder):
    table = read_table(folder / "regate.txt")
    times = read_scalars(folder / "regate_times.txt")
    t, vout, out = column(table, "time"), column(table, "v(vout)"), column(table, "v(xdut.out)")
    start = measure.mean(t, vout, times["t_in"] - 0.5e-6, times["t_in"] - 0.1e-6)
    again = measure.mean(t, vout, times["t_again"] + 0.4e-6, times["t_again"] + 0.7e-6)
    _, out_window = measure.window(t, out, times["t_in"], times["t_s3"] - 0.1e-6)
    return {"residual_mv": (again - start) * 1e3, "out_low_v": float(out_window.min())}


def one_read(path):
    """the charge of the one low-range window in a record, over the nominal 1 pF"""
    table = read_table(path)
    t = column(table, "time")
    args = (t, column(table, "v(vadc)"), column(table, "v(sample)"), column(table, "v(hold)"))
    charges = reads(*args, capacitance=LOW_RANGE_NOMINAL)
    if len(charges) != 1:
        raise MeasureError(f"{path}: {len(charges)} windows read, where the bench has one")
    return charges[0]


def short(folder):
    return {"q_short_fc": one_read(folder / "short.txt") * 1e15}


def testbench(folder):
    return {"q_low_fc": one_read(folder / "testbench.txt") * 1e15}


def ota_gain(folder):
    table = read_table(folder / "ota_gain.txt")
    drive = column(table, "v-sweep")
    out = column(table, "v(out)")
    gain, level = measure.gain_against_output(drive, out, 0.35, 1.55)
    order = np.argsort(level)

    def gain_db_at(volts):
        return 20 * np.log10(np.interp(volts, level[order], gain[order]))

    figures = {"gain_min_db": 20 * np.log10(measure.worst_low(gain))}
    for volts in (0.35, 0.45, 0.6, 0.95, 1.25, 1.55):
        figures[f"gain_at_{volts:.2f}".replace(".", "p") + "_db"] = gain_db_at(volts)
    middle = measure.crossing(drive, out, 0.95)
    figures["offset_uv"] = middle * 1e6
    figures["i_ota_ua"] = float(np.interp(middle, drive, column(table, "i_supply"))) * 1e6
    return figures


def follower(folder):
    gain_table = read_table(folder / "follower_gain.txt")
    line_table = read_table(folder / "follower_line.txt")
    settle_table = read_table(folder / "follower_settle.txt")
    levels = read_scalars(folder / "follower_levels.txt")
    drive, out = column(gain_table, "v-sweep"), column(gain_table, "v(out)")
    figures = {"gain": measure.slope(drive, out, drive[0], drive[-1])}
    drive, out = column(line_table, "v-sweep"), column(line_table, "v(out)")
    figures["inl_pct"] = measure.inl_percent(drive, out, 0.5, 1.5)

    # each strobe starts 0.5 ns into the switch edge and ends as the switch opens
    t, sampled = column(settle_table, "time"), column(settle_table, "v(cs)")
    times, residuals = [], []
    for strobe, final in ((levels["t_first"], levels["out_hi"]), (levels["t_second"], levels["out_lo"])):
        start, stop = strobe + 0.5e-9, strobe + levels["t_strobe"]
        residuals.append(abs(measure.value_at(t, sampled, stop) - final))
        until = t <= stop
        times.append(measure.settling_time(t[until], sampled[until], start, 0.1e-3, final=final))
    figures["v_residual_uv"] = measure.worst_high(residuals) * 1e6
    figures["t_settle_ns"] = measure.worst_high(times) * 1e9
    return figures


def startup(folder):
    op = read_scalars(folder / "startup_op.txt")
    table = read_table(folder / "startup.txt")
    t, iota, total = column(table, "time"), column(table, "i_iota"), column(table, "i_all")
    after_ramp = measure.value_at(t, iota, op["tramp"] + 25e-6)
    after_wake = measure.value_at(t, iota, op["tend"] - 1e-6)
    wake = op["twake"]
    return {
        "i_iota_ua": op["iota_op"] * 1e6,
        "i_ifol_ua": op["ifol_op"] * 1e6,
        "i_bias_ua": op["ibias_op"] * 1e6,
        "i_ratio": [after_ramp / op["iota_op"], after_wake / op["iota_op"]],
        "t_start_us": measure.settling_time(t, iota, wake, 0.01 * after_wake, final=after_wake) * 1e6,
        "i_pd_ua": measure.value_at(t, total, wake - 2e-6) * 1e6,
    }


def lshift(folder):
    """delays from the 1.2 V port to y and yb on each input edge, and the skew of y against yb"""
    table = read_table(folder / "lshift.txt")
    times = read_scalars(folder / "lshift_times.txt")
    t = column(table, "time")
    port, y, yb, supply_current = (column(table, name) for name in ("v(in)", "v(y)", "v(yb)", "i_vdd"))
    port_level, output_level = times["vddl_level"] / 2, times["vdd_level"] / 2
    spans = {
        "rise": (times["t_rise"], times["t_fall"], True),
        "fall": (times["t_fall"], times["t_stop"], False),
    }
    figures, skews = {}, []
    for name, (start, stop, rising) in spans.items():
        edge = measure.single_edge(t, port, port_level, start, stop, rising)

        # y follows the port and yb is its complement
        to_y = measure.single_edge(t, y, output_level, start, stop, rising) - edge
        to_yb = measure.single_edge(t, yb, output_level, start, stop, not rising) - edge
        figures[f"delay_y_{name}_ps"] = to_y * 1e12
        figures[f"delay_yb_{name}_ps"] = to_yb * 1e12
        figures[f"skew_{name}_ps"] = (to_y - to_yb) * 1e12
        skews.append(to_y - to_yb)

        # the supply current once the latch has settled, clear of the next edge
        level = "high" if rising else "low"
        settled = measure.mean(t, supply_current, (start + stop) / 2, stop - (stop - start) / 10)
        figures[f"i_static_{level}_na"] = settled * 1e9
    figures["skew_ps"] = abs(measure.worst_magnitude(skews)) * 1e12
    return figures


BENCHES = {
    "lshift": lshift,
    "startup": startup,
    "follower": follower,
    "ota_gain": ota_gain,
    "short": short,
    "testbench": testbench,
    "regate": regate,
    "proof": proof,
    "train": train,
    "wake": wake,
    "pedestal": pedestal,
    "leakage": leakage,
    "inl": inl,
    "ratio": ratio,
    "noise": noise_ranges,
    "supply_step": supply_step,
    "supply": supply,
    "loop": loop,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m wolframcup.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
