#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_func_slow.py  1 Hz track error and SLOW-change glitches
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lpf import post, wrdata
from lpf.settle import SettleError, settled_value

# ---- Schedule of the deck, in s ----
# Each window starts at least ten time constants of its range at ss_cold
# after the last step or change (1 Hz range 2.3 s, low 0.23 s, high 23 ms).
WINDOWS = {
    "slow_040":       (0.00, 0.10),
    "slow_055":       (2.45, 2.55),
    "slow_070":       (4.90, 5.00),
    "low":            (5.25, 5.30),
    "slow_from_low":  (7.70, 7.80),
    "slow_range_high": (7.85, 7.95),
    "high":           (7.99, 8.02),
    "slow_from_high": (10.42, 10.52),
}
TRACK   = ("slow_040", "slow_055", "slow_070", "slow_from_low", "slow_from_high")

# edge, settled window before it, settled window after it
CHANGES = (
    (5.00, "slow_070", "low"),
    (5.30, "low", "slow_from_low"),
    (7.95, "slow_range_high", "high"),
    (8.02, "high", "slow_from_high"),
)

DRIFT_MAX   = 0.1e-3


def window_level(time, value, name):
    """Mean of value over a settled window, or SettleError if it still moves."""
    start, end = WINDOWS[name]
    middle = (start + end) / 2
    first = settled_value(time, value, start, middle)
    second = settled_value(time, value, middle, end)
    if abs(second - first) > DRIFT_MAX:
        raise SettleError(f"OUT moves {1e3 * (second - first):.3g} mV within the "
                          f"{name} window, {start:g}..{end:g} s")
    return settled_value(time, value, start, end)


def excursion(time, out, start, end, low, high):
    """Largest distance of out outside low..high within start..end, 0 inside."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than 2 points within {start:g}..{end:g} s")
    window = out[inside]
    return max(float(window.max()) - high, low - float(window.min()), 0.0)


def measure(folder):
    path = folder / "func_slow.dat"
    data = wrdata.read(path, ("time", "v(out)", "v(in)"))
    time, out = data["time"], data["v(out)"]
    error = out - data["v(in)"]
    last = max(end for _, end in WINDOWS.values())
    if time[0] > 0 or time[-1] < last:
        raise post.PostError(f"{path}: record spans {time[0]:g}..{time[-1]:g} s, "
                             f"the deck's schedule 0..{last:g} s")

    try:
        levels = {name: window_level(time, out, name) for name in WINDOWS}
        figures = [("track_slow_err_mv", 1e3 * abs(settled_value(time, error, *WINDOWS[name])))
                   for name in TRACK]

        # glitch outside the band between the settled levels before and after
        for edge, before, after in CHANGES:
            low = min(levels[before], levels[after])
            high = max(levels[before], levels[after])
            swing = excursion(time, out, edge, WINDOWS[after][0], low, high)
            figures.append(("glitch_slow_mv", 1e3 * swing))
    except SettleError as error:
        raise post.PostError(f"{path}: {error}") from None
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
