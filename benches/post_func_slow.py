#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_func_slow.py  track error and range-change glitch, 1 Hz range
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lpf import post, wrdata
from lpf.settle import SettleError, settled_value

# settled windows in s, as the deck's steps
WINDOWS     = ((0.00, 0.10), (1.90, 2.00), (3.90, 4.00), (5.00, 5.10))
CHANGE      = (4.2, 4.7)
DRIFT_MAX   = 0.1e-3


# A window whose two halves differ by more than DRIFT_MAX is still moving, and
# the run fails rather than report an unsettled error.
def measure(folder):
    path = folder / "func_slow.dat"
    data = wrdata.read(path, ("time", "v(out)", "v(in)"))
    time = data["time"]
    error = data["v(out)"] - data["v(in)"]
    figures = []
    try:
        for start, end in WINDOWS:
            middle = (start + end) / 2
            first = settled_value(time, error, start, middle)
            second = settled_value(time, error, middle, end)
            if abs(second - first) > DRIFT_MAX:
                raise SettleError(f"OUT - IN moves {1e3 * (second - first):.3g} mV "
                                  f"within {start:g}..{end:g} s")
            figures.append(("track_slow_err_mv", 1e3 * abs(settled_value(time, error, start, end))))
        before = settled_value(time, data["v(out)"], CHANGE[0] - 0.3, CHANGE[0] - 0.2)
    except SettleError as error:
        raise post.PostError(f"{path}: {error}") from None

    # glitch after SLOW rises again, against the level held before the change
    after = (time >= CHANGE[0]) & (time <= CHANGE[1])
    if np.count_nonzero(after) < 2:
        raise post.PostError(f"{path}: fewer than 2 points within {CHANGE[0]:g}..{CHANGE[1]:g} s")
    swing = np.abs(data["v(out)"][after] - before)
    figures.append(("glitch_slow_mv", 1e3 * float(swing.max())))
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
