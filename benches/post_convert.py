#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_convert.py  settled shift of OUT under a sampling converter
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lpf import post, wrdata

# ---- Converter timing of the deck, in s ----
PERIOD    = 1e-3
HELD      = 150e-6     # after tracking ends at 100 us, before the reset at 200 us
BEFORE    = 990e-6     # OUT just before the next sample
LAST      = 5          # samples averaged once settled
DRIFT_MAX = 20e-6      # V, over the record's last quarter


def at(time, value, when):
    return float(np.interp(when, time, value))


# Each sample's held value and OUT before it, from the first whole period.
# The loop settles as one exponential, so a drift below DRIFT_MAX over the
# last quarter of the record leaves less than half of it still to come
# where that quarter spans a time constant, as in the 1 Hz range's deck.
def settled(folder, name):
    table = wrdata.read(folder / f"convert_{name}.dat", ("v(out)", "v(cs)", "v(in)"))
    time = table["time"]
    count = int(round(time[-1] / PERIOD))
    if count < LAST + 2:
        raise post.PostError(f"{name}: {count} samples, fewer than {LAST + 2}")
    held = np.array([at(time, table["v(cs)"], k * PERIOD + HELD) for k in range(1, count)])
    before = np.array([at(time, table["v(out)"], k * PERIOD + BEFORE) for k in range(1, count)])
    level = at(time, table["v(in)"], time[-1])
    quarter = max(LAST, len(held) // 4)
    for label, series in (("held value", held), ("OUT", before)):
        drift = series[-1] - series[-quarter]
        if abs(drift) > DRIFT_MAX:
            raise post.PostError(f"{name}: {label} still moves {1e3 * drift:.3g} mV "
                                 f"over the last {quarter} samples")
    return np.mean(held[-LAST:]) - level, np.mean(before[-LAST:]) - level


def measure(folder, ranges):
    figures = []
    for name in ranges:
        try:
            error, shift = settled(folder, name)
        except wrdata.WrdataError as problem:
            raise post.PostError(str(problem)) from None
        figures += [(f"out_shift_{name}_mv", 1e3 * shift),
                    (f"sample_shift_{name}_mv", 1e3 * error),
                    (f"sample_err_{name}_mv", 1e3 * abs(error))]
    return figures


# ranges as the deck runs them, for example "high,low"
if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: post_convert.py RANGE[,RANGE...] [folder]")
    ranges = sys.argv[1].split(",")
    sys.exit(post.run(lambda folder: measure(folder, ranges), sys.argv[2:]))
