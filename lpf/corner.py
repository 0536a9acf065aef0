# ---------------------------------------------------------------------------
# corner.py  -3 dB corner of a low-pass response
# ---------------------------------------------------------------------------

import numpy as np

from lpf.vectors import checked_pair

DROP_DB       = 10 * np.log10(2.0)
FLAT_DB       = 0.1
FLAT_DECADES  = 1.0


class CornerError(ValueError):
    pass


def corner_frequency(frequency, gain, flat_db=FLAT_DB, flat_decades=FLAT_DECADES):
    """Frequency in Hz where a low-pass magnitude response first falls 3 dB.

    The gain (linear) at the lowest frequency is the reference. It must hold
    within flat_db over the lowest flat_decades of the sweep. The crossing is
    interpolated in (log10 f, dB).
    """
    # input checks
    frequency, gain = checked_pair(CornerError, "frequency", frequency, "gain", gain, minimum=3)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CornerError("frequency must be positive and rise strictly")
    if np.any(gain <= 0):
        raise CornerError("gain must be positive")

    log_frequency = np.log10(frequency)
    level = 20 * np.log10(gain)
    reference = level[0]

    # flat passband
    if log_frequency[-1] - log_frequency[0] < flat_decades:
        raise CornerError(f"sweep spans less than {flat_decades:g} decade")
    passband = log_frequency <= log_frequency[0] + flat_decades
    deviation = np.max(np.abs(level[passband] - reference))
    if deviation > flat_db:
        raise CornerError(f"gain moves {deviation:.3g} dB within {flat_decades:g} decade "
                          f"of {frequency[0]:.4g} Hz, so the passband is not flat there")

    # first -3 dB crossing
    target = reference - DROP_DB
    below = np.flatnonzero(level <= target)
    if below.size == 0:
        raise CornerError(f"no -3 dB crossing up to {frequency[-1]:.4g} Hz "
                          f"(largest fall {reference - level.min():.3g} dB)")
    index = below[0]

    # Linear interpolation errs by up to 0.17 % at 20 points a decade, so the
    # crossing is solved by bisection on a cubic through the four nearest points.
    first = max(index - 2, 0)
    last = min(index + 2, frequency.size)
    origin = log_frequency[index - 1]
    coefficients = np.polyfit(log_frequency[first:last] - origin, level[first:last] - target,
                              last - first - 1)
    low, high = 0.0, log_frequency[index] - origin
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.polyval(coefficients, middle) > 0:
            low = middle
        else:
            high = middle
    return float(10 ** (origin + 0.5 * (low + high)))
