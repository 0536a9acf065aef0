#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_noise_slow.py  integrated output noise of the 1 Hz range
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lpf import post, wrdata
from lpf.noise import NoiseError, integrated_noise

F_LO_HZ  = 0.1
F_HI_HZ  = 1000.0

# The bench writes each spectrum with the shot term of the leakage and, as
# the kit alone gives it, without.
SPECTRA  = (("vn_slow_uvrms",       "noise_slow.dat"),
            ("vn_slow_plain_uvrms", "noise_slow_plain.dat"))


def measure(folder):
    figures = []
    for name, file in SPECTRA:
        path = folder / file
        data = wrdata.read(path, ("frequency", "onoise_spectrum"))
        try:
            vrms = integrated_noise(data["frequency"], data["onoise_spectrum"], F_LO_HZ, F_HI_HZ)
        except NoiseError as error:
            raise post.PostError(f"{path}: {error}") from None
        figures.append((name, vrms * 1e6))
    return figures


if __name__ == "__main__":
    sys.exit(post.run(measure))
