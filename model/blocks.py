"""model parameters from the block runs, each read in the windows that its deck prints"""

import numpy as np

from wolframcup import measure
from wolframcup.measure import MeasureError, column, read_table
from wolframcup.post import integrating_point, read_scalars

RESET_LEVEL = 1.5
# out's span for the gain figures: the first 15 mV below the reset level, where a 10 fC read lies
GAIN_SPAN = (RESET_LEVEL - 0.015, RESET_LEVEL + 0.005)


def core(folder):
    table = read_table(folder / "core.txt")
    times = read_scalars(folder / "core_times.txt")
    t, current = column(table, "time"), column(table, "i_sum")

    def current_over(start, stop):
        return measure.mean(t, current, start, stop)

    # each ramp is read after 5 us, once the step of its start has settled
    leak_low = current_over(times["t_leak"], times["t_ramp"] - 1e-6)
    out_slope = -times["ramp"] / (times["t_ramp_end"] - times["t_ramp"])
    c_low = (current_over(times["t_ramp"] + 5e-6, times["t_ramp_end"] - 1e-6) - leak_low) / out_slope

    # sum ramps with out still, so the current also charges C_f
    sum_slope = -times["sum_ramp"] / (times["t_sum_end"] - times["t_sum"])
    c_total = -(current_over(times["t_sum"] + 5e-6, times["t_sum_end"] - 1e-6) - leak_low) / sum_slope

    leak_high = current_over(times["t_leak_high"], times["t_ramp_high"] - 1e-6)
    high_slope = -times["ramp"] / (times["t_ramp_high_end"] - times["t_ramp_high"])
    c_high = (current_over(times["t_ramp_high"] + 5e-6, times["t_ramp_high_end"] - 1e-6) - leak_high) / high_slope

    for name, value in (("low-range", c_low), ("high-range", c_high), ("summing-node", c_total)):
        if value <= 0:
            raise MeasureError(f"{name} capacitance {value:g} F is not positive")
    return {
        "c_low": c_low,
        "c_high": c_high,
        "c_sum": c_total - c_low,
        "leak_core_low": leak_low,
        "leak_core_high": leak_high,
    }


def span_fit(x, y, span, by):
    """slope and intercept of y against x where the record by lies in span"""
    keep = (by >= span[0]) & (by <= span[1])
    if np.count_nonzero(keep) < 5:
        raise MeasureError(f"fewer than five points within {span[0]} to {span[1]} V")
    gradient, intercept = np.polyfit(x[keep], y[keep], 1)
    return float(gradient), float(intercept)


def ota(folder):
    table = read_table(folder / "ota.txt")
    sweep, out = column(table, "v-sweep"), column(table, "v(out)")
    gradient, intercept = span_fit(sweep, out, GAIN_SPAN, by=out)
    if gradient >= 0:
        raise MeasureError(f"out rises with inn (slope {gradient:g}), the ota is not inverting there")
    return {"ota_gain": -gradient, "ota_offset": (RESET_LEVEL - intercept) / gradient}


def follower(folder):
    table = read_table(folder / "follower.txt")
    sweep, vout = column(table, "v-sweep"), column(table, "v(vout)")
    gradient, intercept = span_fit(sweep, vout, GAIN_SPAN, by=sweep)
    if gradient <= 0:
        raise MeasureError(f"vout falls with its input (slope {gradient:g})")
    return {
        "follower_gain": float(gradient),
        "follower_offset": gradient * RESET_LEVEL + intercept - RESET_LEVEL,
    }


def adc(folder):
    """the bench adc's sampled step over vout's own step: its switch's charge follows the level"""
    table = read_table(folder / "adc.txt")
    t, vout, sampled, strobe = (column(table, name) for name in ("time", "v(vout)", "v(vadc)", "v(adc_on)"))
    falls = measure.edges(t, strobe, strobe.max() / 2, rising=False)
    if len(falls) != 2:
        raise MeasureError(f"{len(falls)} adc strobes, the run has two")
    held = [measure.value_at(t, sampled, fall + 20e-9) for fall in falls]
    tracked = [measure.value_at(t, vout, fall - 1e-9) for fall in falls]
    if abs(tracked[0] - tracked[1]) < 1e-3:
        raise MeasureError("vout did not step between the two samples")
    return {"adc_gain": (held[0] - held[1]) / (tracked[0] - tracked[1])}


def pedestal(folder):
    """step of vout as the reset opens, before the input moves it"""
    table = read_table(folder / "pedestal.txt")
    times = read_scalars(folder / "pedestal_times.txt")
    t, vout = column(table, "time"), column(table, "v(vout)")
    opening = times["t_open"]
    before = measure.mean(t, vout, opening - 0.5e-6, opening - 0.05e-6)
    after = measure.mean(t, vout, opening + 1.5e-6, times["t_end"] - 0.1e-6)
    return after - before


def noise(folder):
    op = read_scalars(folder / "noise_op.txt")
    if not integrating_point(op):
        raise MeasureError(f"the noise run is not at the integrating operating point: {dict(op)}")
    table = read_table(folder / "noise.txt")
    frequency, density = column(table, "frequency"), column(table, "onoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("the spectrum is not a rising frequency with a positive density")
    return {"noise_frequency": tuple(frequency), "noise_density": tuple(density)}


def channel(folder):
    """the transistors' double-sampled read, the adc at the end of each strobe"""
    table = read_table(folder / "channel.txt")
    times = read_scalars(folder / "channel_times.txt")
    t, adc, strobe = column(table, "time"), column(table, "v(vadc)"), column(table, "v(adc_on)")
    falls = measure.edges(t, strobe, strobe.max() / 2, rising=False)
    if len(falls) != 2:
        raise MeasureError(f"{len(falls)} adc strobes, the window has two")
    if not falls[0] < times["t_beam"] < times["t_beam"] + times["t_beam_length"] < falls[1]:
        raise MeasureError("the beam is not inside the window")
    # the adc keeps what it had when its switch opened
    first, last = (measure.value_at(t, adc, fall + 20e-9) for fall in falls)
    return {
        "read": first - last,
        "window": falls[1] - falls[0],
        "charge": times["i_beam"] * times["t_beam_length"],
    }
