# ---------------------------------------------------------------------------
# vectors.py  shared checks of a pair of data vectors
# ---------------------------------------------------------------------------

import numpy as np


def checked_pair(error, first_name, first, second_name, second, minimum=2, rising=False):
    """Both vectors as float arrays, or error raised with the reason.

    They must be 1-D, of equal length, at least minimum long and finite. With
    rising set, the first must also rise strictly.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise error(f"{first_name} and {second_name} must be 1-D arrays of equal length")
    if first.size < minimum:
        raise error(f"{first.size} points, at least {minimum} are needed")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise error(f"non-finite {first_name} or {second_name}")
    if rising and np.any(np.diff(first) <= 0):
        raise error(f"{first_name} must rise strictly")
    return first, second
