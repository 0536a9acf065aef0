#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_ac.py  corner frequencies from the ac bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lpf import post, wrdata
from lpf.corner import CornerError, corner_frequency

LEVELS  = ("040", "055", "070")
RANGES  = ("low", "high", "slow")


def measure(folder):
    corners, errors = {}, []
    for level in LEVELS:
        for band in RANGES:
            path = folder / f"ac_{band}_{level}.dat"
            try:
                data = wrdata.read(path, ("frequency", "g"))
                corners[band, level] = corner_frequency(data["frequency"], data["g"])
            except wrdata.WrdataError as error:
                errors.append(str(error))
            except CornerError as error:
                errors.append(f"{path}: {error}")
    if errors:
        raise post.PostError("\n".join(errors))

    figures = []
    for level in LEVELS:
        low = corners["low", level]
        high = corners["high", level]
        slow = corners["slow", level]
        figures += [("fc_low_hz", low), ("fc_high_hz", high), ("fc_ratio", high / low),
                    ("fc_slow_hz", slow), ("fc_ratio_slow", low / slow)]
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
