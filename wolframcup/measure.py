import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, *names):
    """the one column among names, for a net that is named by its path in a hierarchy and flat in a macro"""
    found = [name for name in names if name in table]
    if len(found) != 1:
        wanted = " or ".join(names)
        raise MeasureError(f"{'no column' if not found else 'more than one column of'} {wanted}; have {', '.join(table)}")
    return table[found[0]]


def window(t, y, t0, t1):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if not t1 > t0:
        raise MeasureError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0} to {t1} outside the record {t[0]} to {t[-1]}")
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three samples from {t0} to {t1}")
    return t[keep], y[keep]


def value_at(t, y, at):
    t = np.asarray(t, dtype=float)
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at} outside the record {t[0]} to {t[-1]}")
    return float(np.interp(at, t, y))


def mean(t, y, t0, t1):
    """time average, so that uneven solver steps do not weight the result"""
    tw, yw = window(t, y, t0, t1)
    return float(np.trapezoid(yw, tw) / (tw[-1] - tw[0]))


def line_fit(t, y, t0, t1):
    tw, yw = window(t, y, t0, t1)
    slope, intercept = np.polyfit(tw, yw, 1)
    return float(slope), float(intercept), tw, yw


def slope(t, y, t0, t1):
    return line_fit(t, y, t0, t1)[0]


def capacitance(current, output_slope):
    """positive input current moves the output down"""
    if output_slope == 0 or not math.isfinite(output_slope):
        raise MeasureError("no output slope to calibrate against")
    value = -current / output_slope
    if value <= 0:
        raise MeasureError(f"output moved the wrong way for {current} A (slope {output_slope} V/s)")
    return value


def input_current(feedback, output_slope):
    return -feedback * output_slope


def inl_percent(t, y, t0, t1):
    """largest distance from the best-fit line, over the swing of that line"""
    gradient, intercept, tw, yw = line_fit(t, y, t0, t1)
    residual = yw - (gradient * tw + intercept)
    swing = abs(gradient) * (tw[-1] - tw[0])
    if swing <= 1e-9 * np.max(np.abs(yw)):
        raise MeasureError("the record does not move")
    return float(np.max(np.abs(residual)) / swing * 100)


def settling_time(t, y, start, tolerance, final=None):
    """time from start after which y stays within tolerance of final"""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start} outside the record")
    if final is None:
        final = y[-1]
    after = t >= start
    outside = np.nonzero(after & (np.abs(y - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("never settles within the record")
    # interpolate the last crossing into the band
    bound = final + math.copysign(tolerance, y[last] - final)
    crossing = t[last] + (bound - y[last]) * (t[last + 1] - t[last]) / (y[last + 1] - y[last])
    return float(crossing - start)


def edges(t, y, threshold, rising=True):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return [float(t[i] + (threshold - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])) for i in index]


def single_edge(t, y, threshold, start, stop, rising=True):
    """time of the one crossing of threshold from start to stop, which must go the given way"""
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start} to {stop} is not a span inside the record {t[0]} to {t[-1]}")
    way = [at for at in edges(t, y, threshold, rising) if start <= at < stop]
    against = [at for at in edges(t, y, threshold, not rising) if start <= at < stop]
    if len(way) != 1 or against:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{len(way)} {direction} and {len(against)} other crossings of {threshold} "
                           f"from {start} to {stop}, expected one {direction}")
    return way[0]


def loop_gain(voltage_ratio, current_ratio):
    """loop gain from a voltage and a current injection at the same point

    voltage_ratio is -v(return)/v(drive) with the voltage injected, current_ratio
    the current into the return side over the current into the drive side with the
    current injected.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain_db, phase_deg):
    """margin at the first unity-gain crossing of a loop gain that falls through 0 dB"""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    crossings = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    i = crossings[0]
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    phase_at = phase[i] + share * (phase[i + 1] - phase[i])
    # phase of the loop gain T = -v(return)/v(drive) starts near 0 at low frequency
    margin = 180 + math.degrees(phase_at)
    return float(margin), float(np.exp(np.log(frequency[i]) + share * np.log(frequency[i + 1] / frequency[i])))


def crossing(x, y, level):
    """x at the first crossing of level, either way"""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    side = y > level
    index = np.nonzero(side[:-1] != side[1:])[0]
    if len(index) == 0:
        raise MeasureError(f"never crosses {level}")
    i = index[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def gain_against_output(drive, output, low, high):
    """small-signal gain -d(output)/d(drive) and the output it is taken at, inside low to high"""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(drive) < 3 or np.any(np.diff(drive) <= 0):
        raise MeasureError("the drive must rise through at least three points")
    gain = -np.gradient(output, drive)
    inside = (output >= low) & (output <= high)
    if output.min() > low or output.max() < high:
        raise MeasureError(f"the output does not cover {low} to {high}")
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {low} to {high}")
    return gain[inside], output[inside]


def worst_high(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values)


def worst_low(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    return min(values)


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=abs)


def settled_until(t, y, start, stop, level, tolerance):
    """time from start after which y stays within tolerance of level up to stop

    None when y is outside the band at stop, since it has not settled by then.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start} to {stop} is not a span inside the record {t[0]} to {t[-1]}")
    end = value_at(t, y, stop)
    if abs(end - level) > tolerance:
        return None
    before = t < stop
    return settling_time(np.append(t[before], stop), np.append(y[before], end), start, tolerance, final=level)
