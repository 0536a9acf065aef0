#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_func.py  power-up and full-span settling from the func bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lpf import post, wrdata
from lpf.settle import SettleError, settled_value, settling_time

TOLERANCE   = 1e-3

# (name, start, end of record used, settled window) in s, as the deck's steps
POWER_UP    = ("powerup_ms", 0.0, 55e-3, (50e-3, 55e-3))
FULL_SPAN   = ("span_settle_high_ms", 85e-3, 115e-3, (110e-3, 115e-3))


def measure(folder):
    path = folder / "func.dat"
    data = wrdata.read(path, ("time", "v(out)"))
    time, out = data["time"], data["v(out)"]
    figures = []
    for name, start, end, window in (POWER_UP, FULL_SPAN):
        try:
            final = settled_value(time, out, *window)
            figures.append((name, 1e3 * settling_time(time, out, start, end, final, TOLERANCE)))
        except SettleError as error:
            raise post.PostError(f"{path}: {name}: {error}") from None
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
