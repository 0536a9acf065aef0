#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_func.py  track error, range-change glitch and settling, func bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lpf import post, wrdata
from lpf.settle import SettleError, settled_value, settling_time

TOLERANCE   = 1e-3
DRIFT_MAX   = 20e-6
GLITCH_SPAN = 20e-3

# settled windows in s, as the deck's steps
WINDOWS     = {
    "high_055":       (50e-3, 55e-3),
    "high_040":       (80e-3, 85e-3),
    "high_070":       (110e-3, 115e-3),
    "low_070":        (345e-3, 355e-3),
    "low_055":        (585e-3, 595e-3),
    "low_040":        (825e-3, 835e-3),
    "high_040_after": (860e-3, 865e-3),
}

# range changes: edge in s and the settled window that ends at it
CHANGES     = ((115e-3, "high_070"), (835e-3, "low_040"))

# (name, start, end of record used, settled window) in s
POWER_UP    = ("powerup_ms", 0.0, 55e-3, WINDOWS["high_055"])
FULL_SPAN   = ("span_settle_high_ms", 85e-3, 115e-3, WINDOWS["high_070"])


# A window whose two halves differ by more than DRIFT_MAX is still moving.
# In the low range at ss_cold that catches a tail of about 0.1 mV in a
# 10 ms window, so the run fails rather than report an unsettled figure.
def steady(time, value, start, end):
    middle = (start + end) / 2
    first = settled_value(time, value, start, middle)
    second = settled_value(time, value, middle, end)
    if abs(second - first) > DRIFT_MAX:
        raise SettleError(f"moves {1e3 * (second - first):.3g} mV within {start:g}..{end:g} s")
    return settled_value(time, value, start, end)


def glitch(time, out, edge, before):
    after = (time >= edge) & (time <= edge + GLITCH_SPAN)
    if np.count_nonzero(after) < 2:
        raise SettleError(f"fewer than 2 points within {edge:g}..{edge + GLITCH_SPAN:g} s")
    rise = float(out[after].max()) - before
    fall = before - float(out[after].min())
    return max(rise, fall)


def measure(folder):
    path = folder / "func.dat"
    data = wrdata.read(path, ("time", "v(out)", "v(in)"))
    time, out = data["time"], data["v(out)"]
    error = out - data["v(in)"]
    figures = []
    try:
        for name, (start, end) in WINDOWS.items():
            try:
                figures.append(("track_err_mv", 1e3 * abs(steady(time, error, start, end))))
            except SettleError as failure:
                raise SettleError(f"{name}: OUT - IN {failure}") from None
        for edge, window in CHANGES:
            try:
                before = steady(time, out, *WINDOWS[window])
            except SettleError as failure:
                raise SettleError(f"OUT before the range change at {edge:g} s {failure}") from None
            figures.append(("glitch_mv", 1e3 * glitch(time, out, edge, before)))
        for name, start, end, window in (POWER_UP, FULL_SPAN):
            try:
                final = settled_value(time, out, *window)
                figures.append((name, 1e3 * settling_time(time, out, start, end, final, TOLERANCE)))
            except SettleError as failure:
                raise SettleError(f"{name}: {failure}") from None
    except SettleError as failure:
        raise post.PostError(f"{path}: {failure}") from None
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
