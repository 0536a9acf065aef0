# ---------------------------------------------------------------------------
# test_noise.py  band-integrated rms of a noise density
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.noise import NoiseError, integrated_noise

FREQUENCY = np.logspace(-2, 5, 7 * 20 + 1)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_white_density():
    density = np.full(FREQUENCY.size, 1e-6)
    expected = 1e-6 * np.sqrt(999.9)
    assert integrated_noise(FREQUENCY, density, 0.1, 1e3) == pytest.approx(expected, rel=1e-9)


def test_flicker_density():
    density = 1e-6 / np.sqrt(FREQUENCY)
    expected = 1e-6 * np.sqrt(np.log(1e3 / 0.1))
    assert integrated_noise(FREQUENCY, density, 0.1, 1e3) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points():
    density = np.full(FREQUENCY.size, 2e-6)
    expected = 2e-6 * np.sqrt(700 - 0.15)
    assert integrated_noise(FREQUENCY, density, 0.15, 700) == pytest.approx(expected, rel=1e-9)


def test_first_order_rolloff():
    frequency = np.logspace(-1, 3, 4 * 50 + 1)
    white, fc = 50e-9, 10.0
    density = white / np.sqrt(1 + (frequency / fc) ** 2)
    expected = white * np.sqrt(fc * (np.arctan(1e3 / fc) - np.arctan(0.1 / fc)))
    assert integrated_noise(frequency, density, 0.1, 1e3) == pytest.approx(expected, rel=1e-4)


def test_sweep_end_rounded_by_ngspice():
    frequency = np.logspace(-1, 3, 81)
    frequency[-1] = 9.99999999e2
    density = np.full(frequency.size, 1e-6)
    assert integrated_noise(frequency, density, 0.1, 1e3) == pytest.approx(1e-6 * np.sqrt(999.9), rel=1e-8)


# ---------------------------------------------------------------------------
# Bands and data that cannot be integrated
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("f_lo, f_hi", [(1e-3, 1e3), (0.1, 1e6), (1e3, 0.1), (0.0, 1e3)])
def test_band_outside_data(f_lo, f_hi):
    density = np.full(FREQUENCY.size, 1e-6)
    with pytest.raises(NoiseError, match="band"):
        integrated_noise(FREQUENCY, density, f_lo, f_hi)


@pytest.mark.parametrize("change, message", [
    (lambda density: -density, "negative"),
    (lambda density: np.where(FREQUENCY > 10, np.nan, density), "non-finite"),
    (lambda density: density[:-1], "equal length"),
])
def test_bad_density(change, message):
    with pytest.raises(NoiseError, match=message):
        integrated_noise(FREQUENCY, change(np.full(FREQUENCY.size, 1e-6)), 0.1, 1e3)
