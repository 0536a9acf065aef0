# ---------------------------------------------------------------------------
# thd.py  total harmonic distortion of a transient record
# ---------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

from lpf.vectors import checked_pair

HARMONICS          = 10
POINTS_PER_PERIOD  = 1024
SAMPLES_PER_CYCLE  = 4
MIN_FUNDAMENTAL    = 1e-6


class ThdError(ValueError):
    pass


def harmonic_amplitudes(time, value, f0, periods=5, harmonics=HARMONICS,
                        points_per_period=POINTS_PER_PERIOD):
    """Peak amplitudes of harmonics 1..harmonics of f0 (Hz) in value.

    The window is the last periods whole periods of the record. The record is
    resampled there by a cubic spline before the DFT, so the time steps may be
    uneven, but every step must give SAMPLES_PER_CYCLE points per cycle of the
    highest harmonic.
    """
    # input checks
    time, value = checked_pair(ThdError, "time", time, "value", value, rising=True)
    if not (np.isfinite(f0) and f0 > 0):
        raise ThdError(f"fundamental {f0} Hz must be positive")
    if int(periods) != periods or periods < 1:
        raise ThdError(f"periods {periods} must be a whole number from 1")
    if harmonics < 2 or 2 * harmonics >= points_per_period:
        raise ThdError(f"{harmonics} harmonics do not fit {points_per_period} points a period")
    periods = int(periods)

    # window
    period = 1.0 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise ThdError(f"record holds {(time[-1] - time[0]) * f0:.3g} periods "
                       f"of {f0:g} Hz, {periods} are needed")
    start = max(start, time[0])
    first = np.searchsorted(time, start, side="right") - 1
    coarsest = np.max(np.diff(time[first:]))
    if coarsest > period / (SAMPLES_PER_CYCLE * harmonics):
        raise ThdError(f"time step {coarsest:.3g} s is too coarse for harmonic "
                       f"{harmonics} of {f0:g} Hz")

    # uniform resampling
    fit = max(first - 3, 0)
    count = periods * points_per_period
    grid = start + np.arange(count) * (periods * period / count)
    samples = CubicSpline(time[fit:], value[fit:])(grid)

    # harmonic bins
    spectrum = np.fft.rfft(samples) * (2.0 / count)
    amplitudes = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    if not amplitudes[0] > MIN_FUNDAMENTAL * np.max(np.abs(samples)):
        raise ThdError(f"no fundamental at {f0:g} Hz (amplitude {amplitudes[0]:.3g})")
    return amplitudes


def thd_percent(time, value, f0, periods=5, harmonics=HARMONICS,
                points_per_period=POINTS_PER_PERIOD):
    """THD in percent over the last periods whole periods of f0, harmonics 2..harmonics."""
    amplitudes = harmonic_amplitudes(time, value, f0, periods, harmonics, points_per_period)
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
