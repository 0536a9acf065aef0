# ---------------------------------------------------------------------------
# noise.py  band-integrated rms of a noise density
# ---------------------------------------------------------------------------

import numpy as np

from lpf.vectors import checked_pair

EDGE_TOLERANCE = 1e-6


class NoiseError(ValueError):
    pass


def _power_at(frequency, power, point):
    index = int(np.clip(np.searchsorted(frequency, point, side="right") - 1,
                        0, frequency.size - 2))
    low, high = frequency[index], frequency[index + 1]
    if power[index] > 0 and power[index + 1] > 0:
        slope = np.log(power[index + 1] / power[index]) / np.log(high / low)
        return power[index] * (point / low) ** slope
    return np.interp(point, (low, high), power[index:index + 2])


def integrated_noise(frequency, density, f_lo, f_hi):
    """Rms voltage in V of a density in V/sqrt(Hz) over f_lo..f_hi (Hz)."""
    # input checks
    frequency, density = checked_pair(NoiseError, "frequency", frequency, "density", density)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must be positive and rise strictly")
    if np.any(density < 0):
        raise NoiseError("density must not be negative")
    if not 0 < f_lo < f_hi:
        raise NoiseError(f"band {f_lo:g}..{f_hi:g} Hz is empty or not positive")

    # A band edge within EDGE_TOLERANCE of the sweep's end is moved onto it,
    # because ngspice prints the end frequency rounded to nine digits.
    if f_lo < frequency[0] * (1 - EDGE_TOLERANCE) or f_hi > frequency[-1] * (1 + EDGE_TOLERANCE):
        raise NoiseError(f"band {f_lo:g}..{f_hi:g} Hz is not inside the data "
                         f"({frequency[0]:g}..{frequency[-1]:g} Hz)")
    f_lo = max(f_lo, frequency[0])
    f_hi = min(f_hi, frequency[-1])

    # band points
    power = density ** 2
    inside = (frequency > f_lo) & (frequency < f_hi)
    points = np.concatenate(([f_lo], frequency[inside], [f_hi]))
    values = np.concatenate(([_power_at(frequency, power, f_lo)], power[inside],
                             [_power_at(frequency, power, f_hi)]))

    # Between points P*f is taken as exponential in ln f, that is P as a power
    # law of f, so white and 1/f stretches integrate exactly. The integral of a
    # stretch is then its step in ln f times the log mean of P*f at its ends.
    span = np.log(points[1:] / points[:-1])
    start = values[:-1] * points[:-1]
    end = values[1:] * points[1:]
    positive = (start > 0) & (end > 0)
    exponent = np.log(np.where(positive, end, 1.0) / np.where(positive, start, 1.0))
    flat = exponent == 0
    growth = np.where(flat, 1.0, np.expm1(exponent) / np.where(flat, 1.0, exponent))
    trapezoid = 0.5 * (values[:-1] + values[1:]) * np.diff(points)
    pieces = np.where(positive, span * start * growth, trapezoid)
    return float(np.sqrt(np.sum(pieces)))
