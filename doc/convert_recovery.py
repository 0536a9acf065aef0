#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# convert_recovery.py  OUT's recovery after a converter's sample
# ---------------------------------------------------------------------------
# Reads convert_high.dat or convert_low.dat of the convert bench (time, OUT,
# CS, IN) and prints, for the last whole 1 ms period, the dip, the first
# return within 10 mV, the overshoot and the times from which OUT stays
# within 10 mV and 1 mV of its level just before the next sample. Crossings
# are interpolated linearly between the saved points, whose spacing is
# printed beside each time.
#
#   signoff sim signoff/lpf.toml convert --corner tt
#   python3 doc/convert_recovery.py build/signoff/lpf.sim.convert/spec/convert/tt/convert_high.dat

import sys

import numpy as np

PERIOD  = 1e-3      # converter's sampling period
SETTLED = 0.99e-3   # settled level, just before the next sample
BANDS   = (10e-3, 1e-3)


# last time |e| falls through level
def last_crossing(t, e, level):
    a = np.abs(e)
    above = np.where(a >= level)[0]
    if len(above) == 0 or above[-1] + 1 >= len(a):
        raise ValueError(f"OUT never stays within {level * 1e3:g} mV")
    i = above[-1]
    return t[i] + (a[i] - level) / (a[i] - a[i + 1]) * (t[i + 1] - t[i]), t[i + 1] - t[i]


def recovery(path):
    d = np.loadtxt(path, skiprows=1)
    t, out = d[:, 0], d[:, 1]
    k = int(t[-1] / PERIOD) - 1
    if k < 1:
        raise ValueError(f"{path}: record shorter than two periods")
    m = (t >= k * PERIOD) & (t < (k + 1) * PERIOD)
    tk = t[m] - k * PERIOD
    e = out[m] - np.interp(SETTLED, tk, out[m])
    i = int(np.argmin(e))
    j = i + int(np.where(e[i:] > -BANDS[0])[0][0])
    first = tk[j - 1] + (-BANDS[0] - e[j - 1]) / (e[j] - e[j - 1]) * (tk[j] - tk[j - 1])
    rows = [f"sample {k}", f"dip {-e[i] * 1e3:.0f} mV",
            f"first within 10 mV {first * 1e6:.2f} us",
            f"overshoot {e[i:].max() * 1e3:.1f} mV"]
    for band in BANDS:
        at, step = last_crossing(tk, e, band)
        rows.append(f"within {band * 1e3:g} mV from {at * 1e6:.1f} us (points {step * 1e6:.1f} us apart)")
    return ", ".join(rows)


def main(paths):
    if not paths:
        sys.exit("usage: convert_recovery.py convert_high.dat ...")
    for path in paths:
        print(f"{path}: {recovery(path)}")


if __name__ == "__main__":
    main(sys.argv[1:])
