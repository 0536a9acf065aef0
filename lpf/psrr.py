# ---------------------------------------------------------------------------
# psrr.py  amplitude of a supply tone in a transient record
# ---------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

from lpf.vectors import checked_pair

POINTS_PER_PERIOD  = 256
SAMPLES_PER_PERIOD = 40
HARMONICS          = 5
MIN_TONE           = 1e-9


class PsrrError(ValueError):
    pass


def tone_amplitude(time, value, f0, periods=5, points_per_period=POINTS_PER_PERIOD):
    """Peak amplitude of the f0 (Hz) sine in value over its last whole periods.

    The record is resampled uniformly over the last periods whole periods of
    f0 by a cubic spline, and a least-squares fit of an offset, a quadratic
    drift and the sines and cosines of f0 and its harmonics up to HARMONICS
    gives the amplitude at f0. Drift, the tail of a start-up and distortion
    then do not read as tone.
    """
    # input checks
    time, value = checked_pair(PsrrError, "time", time, "value", value, rising=True)
    if not (np.isfinite(f0) and f0 > 0):
        raise PsrrError(f"tone {f0} Hz must be positive")
    if int(periods) != periods or periods < 1:
        raise PsrrError(f"periods {periods} must be a whole number from 1")
    periods = int(periods)

    # window
    period = 1.0 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise PsrrError(f"record holds {(time[-1] - time[0]) * f0:.3g} periods "
                        f"of {f0:g} Hz, {periods} are needed")
    start = max(start, time[0])
    first = np.searchsorted(time, start, side="right") - 1
    coarsest = np.max(np.diff(time[first:]))
    if coarsest > period / SAMPLES_PER_PERIOD:
        raise PsrrError(f"time step {coarsest:.3g} s is too coarse for {f0:g} Hz")

    # uniform resampling
    fit = max(first - 3, 0)
    count = periods * points_per_period
    grid = start + np.arange(count) * (periods * period / count)
    samples = CubicSpline(time[fit:], value[fit:])(grid)

    # least-squares fit, time centred on the window
    phase = 2 * np.pi * f0 * (grid - start)
    span = (grid - grid.mean()) / (periods * period)
    columns = [np.ones(count), span, span ** 2]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return float(np.hypot(coefficients[3], coefficients[4]))


def rejection_db(time, supply, output, f0, periods=5):
    """Supply tone over output tone, in dB, both taken over the same window.

    A tone below MIN_TONE of its record's largest value is no tone, because a
    simulator's rounding can reach that level, so it fails.
    """
    amplitudes = []
    for name, value in (("supply", supply), ("output", output)):
        amplitude = tone_amplitude(time, value, f0, periods)
        if not amplitude > MIN_TONE * np.max(np.abs(value)):
            raise PsrrError(f"no tone at {f0:g} Hz on the {name} ({amplitude:.3g})")
        amplitudes.append(amplitude)
    return float(20 * np.log10(amplitudes[0] / amplitudes[1]))
