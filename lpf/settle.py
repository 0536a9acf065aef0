# ---------------------------------------------------------------------------
# settle.py  settling time of a transient record
# ---------------------------------------------------------------------------

import numpy as np

from lpf.vectors import checked_pair


class SettleError(ValueError):
    pass


def settling_time(time, value, t_from, t_to, final, tolerance):
    """Time in s from t_from until value stays within tolerance of final up to t_to.

    The exit from the band is interpolated between record points. A record
    that is still outside the band at t_to has not settled, which is an error.
    """
    # input checks
    time, value = checked_pair(SettleError, "time", time, "value", value, rising=True)
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise SettleError(f"tolerance {tolerance} must be positive")
    if not time[0] <= t_from < t_to <= time[-1]:
        raise SettleError(f"window {t_from:g}..{t_to:g} s is not inside the record "
                          f"({time[0]:g}..{time[-1]:g} s)")

    # window
    inside = (time >= t_from) & (time <= t_to)
    window_time, window_value = time[inside], value[inside]
    if window_time.size < 2:
        raise SettleError(f"fewer than 2 points within {t_from:g}..{t_to:g} s")
    excess = np.abs(window_value - final) - tolerance
    if excess[-1] > 0:
        raise SettleError(f"still {excess[-1] + tolerance:.3g} from {final:.6g} at {t_to:g} s")

    # last exit from the band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    exit_time = window_time[index] + fraction * (window_time[index + 1] - window_time[index])
    return float(exit_time - t_from)


def settled_value(time, value, t_from, t_to):
    """Mean of value over t_from..t_to, trapezoidal in time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than 2 points within {t_from:g}..{t_to:g} s")
    window_time, window_value = time[inside], value[inside]
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return float(area / (window_time[-1] - window_time[0]))
