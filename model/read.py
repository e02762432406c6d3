"""the channel's read, leakage drift, pedestal and noise from block parameters"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import integrate

DETECTOR_RESISTANCE = 100e9
DETECTOR_CAPACITANCE = 10e-12
NOISE_BAND = (1e3, 10e6)


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp: float
    c_low: float              # F, sum to out in the low range
    c_high: float             # F, sum to out in the high range
    c_sum: float              # F, the rest of the core's capacitance at sum
    leak_core_low: float      # A, into sum with the reset open, low range
    leak_core_high: float     # A, the same in the high range
    ota_gain: float           # V/V, open loop at the reset level
    ota_offset: float         # V, sum less vref with out at the reset level
    follower_gain: float      # V/V, vout over out near the reset level
    follower_offset: float    # V, vout less out at the reset level
    adc_gain: float           # V/V, the bench adc's held step over vout's step near the reset level
    pedestal_low: float       # V, step of vout as the reset opens, low range
    pedestal_high: float      # V, the same in the high range
    noise_frequency: tuple    # Hz
    noise_density: tuple      # V/sqrt(Hz) at vout, low range integrating

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ValueError(f"{field.name}: not a corner name")
            elif field.name.startswith("noise_"):
                array = np.asarray(value, dtype=float)
                if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
                    raise ValueError(f"{field.name}: not a finite spectrum")
            elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{field.name}: {value!r} is not a finite number")
        if len(self.noise_frequency) != len(self.noise_density):
            raise ValueError("noise frequency and density differ in length")
        for name in ("c_low", "c_high", "ota_gain", "follower_gain", "adc_gain"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")

    def feedback(self, high):
        return self.c_high if high else self.c_low

    def leakage(self, high=False):
        """input-equivalent leakage: the core's junctions, and the offset across the detector resistor"""
        core = self.leak_core_high if high else self.leak_core_low
        return core - self.ota_offset / DETECTOR_RESISTANCE

    def pedestal(self, high):
        return self.pedestal_high if high else self.pedestal_low

    def input_capacitance(self):
        return DETECTOR_CAPACITANCE + self.c_sum


def finite_gain_factor(c_in, c_f, gain):
    """1 + (C_in + C_f) / (A C_f): the charge that the summing node keeps as it moves by out/A"""
    return 1 + (c_in + c_f) / (gain * c_f)


def out_step(charge, window, params, high=False):
    """out's move for an input charge over a window, positive downwards

    (Q + I_leak T) / C_f over the finite-gain factor
    """
    c_f = params.feedback(high)
    c_in = params.input_capacitance()
    drift = params.leakage(high) * window
    return (charge + drift) / c_f / finite_gain_factor(c_in, c_f, params.ota_gain)


def read(charge, window, params, high=False):
    """double-sampled read at vout: the first sample less the last, positive for positive input

    The pedestal is in both samples and cancels, so it is never added here.
    """
    return params.follower_gain * out_step(charge, window, params, high)


def adc_read(charge, window, params, high=False):
    """the same read as the bench's adc holds it, whose switch charge grows with the level"""
    return params.adc_gain * read(charge, window, params, high)


def single_ended(charge, window, params, high=False, reset_level=1.5):
    """vout at the end of a window, pedestal included, from out at the reset level"""
    out = reset_level + params.ota_offset - out_step(charge, window, params, high)
    return out + params.follower_offset + params.pedestal(high)


def charge_from_read(volts, params, high=False):
    """the charge that a user reads back once the capacitance and follower gain are known"""
    return volts / params.follower_gain * params.feedback(high)


def pedestal_charge(params, high=False):
    return -params.pedestal(high) / params.follower_gain * params.feedback(high)


def output_noise(params, band=NOISE_BAND):
    """rms at vout: the density squared, integrated over the band"""
    frequency = np.asarray(params.noise_frequency, dtype=float)
    density = np.asarray(params.noise_density, dtype=float)
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(integrate.trapezoid(density[keep] ** 2, frequency[keep]))
