# ==============================================================================
# fit.py             line, sine and channel fits
# ==============================================================================
"""Fits that the figures rest on. Every figure is referred to the input, in % of the 1 V full scale."""

import math

import numpy as np

from .table import MeasureError

FULL_SCALE = 1.0


def line(x, y):
    """Least-squares gain and offset of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError(f"a line needs two distinct inputs, got {len(x)}")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def input_residuals(x, y, gain, offset):
    """Residuals of y about the line, referred to the input (volts)."""
    return (np.asarray(y, float) - (gain * np.asarray(x, float) + offset)) / gain


def bad_samples(x, y, expected, limit=0.01 * FULL_SCALE):
    """Samples off one common line by more than the limit, plus those that never came."""
    if len(x) < 3:
        return expected
    gain, offset = line(x, y)
    if abs(gain) < 0.05:
        return expected
    errors = np.abs(input_residuals(x, y, gain, offset))
    return int(np.sum(errors > limit)) + max(0, expected - len(x))


def inl_pct(channels):
    """Largest deviation of any channel from its own line. channels: {cell: (x, y)}."""
    worst = 0.0
    for cell, (x, y) in sorted(channels.items()):
        if len(x) < 3:
            raise MeasureError(f"channel {cell} has {len(x)} samples, too few for a line")
        gain, offset = line(x, y)
        worst = max(worst, float(np.max(np.abs(input_residuals(x, y, gain, offset)))))
    return 100 * worst / FULL_SCALE


def channel_spread(channels):
    """Largest channel offset and gain deviation from the mean of the four, in % (input-referred)."""
    fits = {cell: line(x, y) for cell, (x, y) in sorted(channels.items())}
    gains = np.array([gain for gain, _ in fits.values()])
    offsets = np.array([offset for _, offset in fits.values()])
    mean_gain = float(np.mean(gains))
    offset_dev = (offsets - np.mean(offsets)) / mean_gain
    gain_dev = (gains - mean_gain) / mean_gain
    return 100 * float(np.max(np.abs(offset_dev))) / FULL_SCALE, 100 * float(np.max(np.abs(gain_dev)))


def deviation_of_first(values, scale):
    """Channel 0 less the mean of the four, times sqrt(4/3), over scale, in %."""
    values = np.asarray(values, float)
    if len(values) != 4:
        raise MeasureError(f"four channels needed, got {len(values)}")
    return 100 * float(values[0] - np.mean(values)) * math.sqrt(4 / 3) / scale


def sine(times, values, frequency):
    """Amplitude, phase and offset of the best sine of a known frequency."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 4:
        raise MeasureError(f"a sine fit needs four samples, got {len(times)}")
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(times)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.atan2(b, a), float(c)


def boxcar_db(frequency, window):
    """20 log10 of sin(pi f T)/(pi f T): the gain of a T-long integrating window."""
    x = math.pi * frequency * window
    return 20 * math.log10(abs(math.sin(x) / x)) if x else 0.0
