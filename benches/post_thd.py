#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_thd.py  harmonic distortion from the thd bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lpf import post, wrdata
from lpf.thd import ThdError, thd_percent

F0_HZ    = 20.0
PERIODS  = 5


def measure(folder):
    path = folder / "thd.dat"
    data = wrdata.read(path, ("time", "v(out)"))
    try:
        thd = thd_percent(data["time"], data["v(out)"], F0_HZ, periods=PERIODS)
    except ThdError as error:
        raise post.PostError(f"{path}: {error}") from None
    return [("thd_pct", thd)]


if __name__ == "__main__":
    sys.exit(post.run(measure))
