#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_psrr.py  supply rejection from the psrr bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lpf import post, wrdata
from lpf.psrr import PsrrError, rejection_db, tone_amplitude

F0_HZ    = 50.0
PERIODS  = 5
RANGES   = ("low", "high", "slow")

# The deck's ripple is 10 mV. A supply tone far from it means that the deck
# and this script disagree.
RIPPLE_V = 10e-3
RIPPLE_TOLERANCE = 0.02


def measure(folder):
    figures = []
    for name in RANGES:
        path = folder / f"psrr_{name}.dat"
        data = wrdata.read(path, ("time", "v(vdd)", "v(out)"))
        try:
            ripple = tone_amplitude(data["time"], data["v(vdd)"], F0_HZ, PERIODS)
            if abs(ripple / RIPPLE_V - 1) > RIPPLE_TOLERANCE:
                raise PsrrError(f"supply tone {ripple * 1e3:.4g} mV, the deck's is "
                                f"{RIPPLE_V * 1e3:g} mV")
            psrr = rejection_db(data["time"], data["v(vdd)"], data["v(out)"], F0_HZ, PERIODS)
        except PsrrError as error:
            raise post.PostError(f"{path}: {error}") from None
        figures.append((f"psrr_{name}_db", psrr))
    return figures + [("psrr_db", psrr) for _, psrr in figures]


if __name__ == "__main__":
    sys.exit(post.run(measure))
