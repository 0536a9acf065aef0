# ---------------------------------------------------------------------------
# records.py  glitch, distortion and settling from long runs
# ---------------------------------------------------------------------------

import math

import numpy as np

from lpf import thd
from lpf.fit import ModelError, checked_vectors, finite, window_mean
from lpf.model import MID_LEVEL, corner_hz, range_of, simulate, steady_state

GLITCH_BEFORE             = 2e-3
GLITCH_WINDOW             = 20e-3
GLITCH_POINTS             = 4001
SETTLE_TIME_CONSTANTS     = 20
SETTLE_PERIODS            = 3
THD_PERIODS               = 5
RECORD_POINTS_PER_PERIOD  = 256
SETTLING_POINTS           = 20001
SETTLING_TRIES            = 8
SETTLED_MARGIN            = 0.5


# ---------------------------------------------------------------------------
# Range-change glitch
# ---------------------------------------------------------------------------

def _excursion(time, value, edge, before, window):
    """Larger of the rise and the fall in window (s) after edge, against the mean before."""
    ahead = (time >= edge - before) & (time <= edge)
    after = (time >= edge) & (time <= edge + window)
    if time[-1] < edge + window or np.count_nonzero(ahead) < 2 or np.count_nonzero(after) < 2:
        raise ModelError(f"record {time[0]:g}..{time[-1]:g} s does not hold {before:g} s before "
                         f"and {window:g} s after the edge at {edge:g} s")
    reference = window_mean(time[ahead], value[ahead])
    return max(float(np.max(value[after])) - reference, reference - float(np.min(value[after])))


def glitch(time, value, edge, before=GLITCH_BEFORE, window=GLITCH_WINDOW):
    """Range-change glitch of a record in V, as the func bench reads it."""
    time, value = checked_vectors("time", time, "value", value, 4)
    if np.any(np.diff(time) <= 0):
        raise ModelError("time must rise strictly")
    return _excursion(time, value, finite("edge", edge), before, window)


def range_change_glitch(filter_model, source, target, level=None, before=GLITCH_BEFORE,
                        window=GLITCH_WINDOW):
    """(glitch in V, time, v_int) of the loop at rest at level, changed from source to target.

    The level defaults to that of the change's block run.
    """
    try:
        change = filter_model.changes[source, target]
    except KeyError:
        raise ModelError(f"no range change from {source!r} to {target!r}") from None
    level = change.level if level is None else finite("level", level)

    # The grid holds the change's own record points, so its fastest part is
    # sampled as finely as the block run sampled it.
    t_stop = before + window
    grid = np.linspace(0.0, t_stop, GLITCH_POINTS)
    grid = np.unique(np.concatenate((grid, before + change.time[change.time <= window])))
    time, v_int = simulate(filter_model, [(0.0, source), (before, target)], lambda t: level,
                           t_stop, t_eval=grid)
    return _excursion(time, v_int, before, before, window), time, v_int


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def thd_percent(filter_model, range_name, amplitude_pp, frequency, level=MID_LEVEL):
    """THD in percent of V_INT for a sine of amplitude_pp (V) at frequency (Hz) about level."""
    range_model = range_of(filter_model, range_name)
    amplitude_pp = finite("amplitude", amplitude_pp)
    frequency = finite("frequency", frequency)
    level = finite("level", level)
    if not (amplitude_pp > 0 and frequency > 0):
        raise ModelError("amplitude and frequency must be positive")

    # settling then the record
    period = 1 / frequency
    time_constant = 1 / (2 * np.pi * corner_hz(range_model, level))
    settle = max(SETTLE_TIME_CONSTANTS * time_constant, SETTLE_PERIODS * period)
    settle = math.ceil(settle / period) * period
    t_stop = settle + THD_PERIODS * period
    count = (THD_PERIODS + 1) * RECORD_POINTS_PER_PERIOD + 1
    t_eval = t_stop - (period / RECORD_POINTS_PER_PERIOD) * np.arange(count)[::-1]

    omega = 2 * np.pi * frequency
    amplitude = amplitude_pp / 2

    def sine(time):
        return level + amplitude * math.sin(omega * time)

    time, v_int = simulate(filter_model, [(0.0, range_name)], sine, t_stop, t_eval=t_eval)
    try:
        return thd.thd_percent(time, v_int, frequency, periods=THD_PERIODS)
    except thd.ThdError as error:
        raise ModelError(f"range {range_name}: {error}") from None


def thd_sweep(filter_model, range_name, amplitudes_pp, frequencies, level=MID_LEVEL):
    """THD in percent, one row for each amplitude and one column for each frequency."""
    amplitudes_pp = np.atleast_1d(np.asarray(amplitudes_pp, dtype=float))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if amplitudes_pp.ndim != 1 or frequencies.ndim != 1:
        raise ModelError("amplitudes and frequencies must be 1-D")

    result = np.empty((amplitudes_pp.size, frequencies.size))
    for row, amplitude_pp in enumerate(amplitudes_pp):
        for column, frequency in enumerate(frequencies):
            result[row, column] = thd_percent(filter_model, range_name, amplitude_pp,
                                              frequency, level)
    return result


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_time(filter_model, range_name, v_from, v_to, tolerance=1e-3):
    """Time in s after an input step at t = 0 until V_INT stays within tolerance (V) of its end."""
    range_model = range_of(filter_model, range_name)
    v_from = finite("v_from", v_from)
    v_to = finite("v_to", v_to)
    tolerance = finite("tolerance", tolerance)
    if not tolerance > 0:
        raise ModelError(f"tolerance {tolerance:g} V must be positive")

    start = steady_state(range_model, v_from)
    final = steady_state(range_model, v_to)
    step = abs(start - final)
    if step <= tolerance:
        return 0.0

    def held(time):
        return v_to

    # The run is doubled until its end lies well inside the tolerance, so a
    # slow tail past the first record is never missed.
    time_constant = 1 / (2 * np.pi * corner_hz(range_model, v_to))
    duration = time_constant * (math.log(step / tolerance) + 5)
    for _ in range(SETTLING_TRIES):
        t_eval = np.linspace(0.0, duration, SETTLING_POINTS)
        time, v_int = simulate(filter_model, [(0.0, range_name)], held, duration,
                               v_start=start, t_eval=t_eval)
        excess = np.abs(v_int - final) - tolerance
        if excess[-1] <= -SETTLED_MARGIN * tolerance:
            index = np.flatnonzero(excess > 0)[-1]
            fraction = excess[index] / (excess[index] - excess[index + 1])
            return float(time[index] + fraction * (time[index + 1] - time[index]))
        duration *= 2
    raise ModelError(f"range {range_name}: V_INT does not settle within {tolerance:g} V "
                     f"of {final:.6g} V in {duration / 2:.3g} s")
