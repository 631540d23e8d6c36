"""Figures that the LIMOS benches compute from simulated waveforms and codes."""

import math
from pathlib import Path

import numpy as np

from . import trim

CLOCK_S = 50e-9


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, columns):
    """An ngspice wrdata file as arrays: the scale, then one array per named column.

    wrdata writes a scale and a value for each vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 2 * len(columns):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(columns)} for {', '.join(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"waveform file {path} holds {len(rows)} rows")
    table = np.array(rows)
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


# LINE FITS

def fit_line(x, y):
    """Least-squares slope and intercept."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) == 0:
        raise MeasureError("a line fit needs three or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def within(time, value, low, high):
    """The samples of a rising waveform between two levels."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not low < high:
        raise MeasureError(f"window {low:g} V to {high:g} V is empty")
    keep = (value >= low) & (value <= high)
    if keep.sum() < 10:
        raise MeasureError(f"the ramp has {int(keep.sum())} samples between {low:g} V and {high:g} V")
    return time[keep], value[keep]


def ramp_slope(time, value, low, high):
    """Ramp slope in V/s over a voltage window."""
    return fit_line(*within(time, value, low, high))[0]


def ramp_inl_lsb(time, value, low, high, bits=10, clock_s=CLOCK_S):
    """Largest distance from the best-fit line over the window, in LSB of the ramp itself.

    One LSB is the ramp's rise in one clock, so the figure is independent of the full scale.
    """
    t, v = within(time, value, low, high)
    slope, intercept = fit_line(t, v)
    if slope <= 0:
        raise MeasureError(f"the ramp falls ({slope:g} V/s) between {low:g} V and {high:g} V")
    return float(np.max(np.abs(v - (slope * t + intercept))) / (slope * clock_s))


def slope_ratio(fine_slope, fast_slope):
    if fine_slope <= 0 or fast_slope <= 0:
        raise MeasureError(f"ramp slopes must be positive: fine {fine_slope:g}, fast {fast_slope:g} V/s")
    return fast_slope / fine_slope


def best_fit_deviation(temperatures, values):
    """Largest distance from the best-fit line, in units of the abscissa (C)."""
    slope, intercept = fit_line(temperatures, values)
    residual = np.asarray(values, float) - (slope * np.asarray(temperatures, float) + intercept)
    return float(np.max(np.abs(residual)) / abs(slope))


# TRIMMED CONVERSIONS

def trimmed_errors(range_name, conversions, t1=25, t2=100):
    """Error after two-point trim of each (temperature, code), trimmed at its own t1 and t2 codes."""
    codes = dict(conversions)
    for point in (t1, t2):
        if point not in codes:
            raise MeasureError(f"no {range_name} conversion at the trim point {point} C")
    words = trim.derive_words(range_name, t1, codes[t1], t2, codes[t2])
    return {temp: trim.apply_words(range_name, words, code) / 256 - temp for temp, code in conversions}, words


def worst_abs(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(abs(value) for value in values)


def span_fraction(code_cold, code_hot, bits):
    return (code_hot - code_cold) / 2**bits


def supply_shift_c(crossing_s, gain_word, clock_s=CLOCK_S):
    """Spread of the comparator crossing times over the supplies, in C through the trimmed gain.

    Crossing times are taken from the ramp's release, so the figure is not rounded to whole codes.
    """
    times = list(crossing_s)
    if len(times) < 2:
        raise MeasureError("a supply shift needs two or more crossings")
    if not all(math.isfinite(time) and time > 0 for time in times):
        raise MeasureError(f"crossing times must be positive: {times}")
    celsius_per_second = gain_word / 2**trim.GAIN_FRACTION_BITS / clock_s
    return (max(times) - min(times)) * celsius_per_second
