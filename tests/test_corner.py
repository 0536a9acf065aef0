# ---------------------------------------------------------------------------
# test_corner.py  -3 dB corner of a low-pass response
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.corner import CornerError, corner_frequency

FREQUENCY = np.logspace(-2, 4, 6 * 20 + 1)


def first_order(fc, gain=1.0):
    return np.abs(gain / (1 + 1j * FREQUENCY / fc))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fc", [9.5, 95.0, 6.0, 160.0])
def test_first_order(fc):
    assert corner_frequency(FREQUENCY, first_order(fc)) == pytest.approx(fc, rel=1e-3)


def test_passband_gain_is_the_reference():
    assert corner_frequency(FREQUENCY, first_order(9.5, gain=0.8)) == pytest.approx(9.5, rel=1e-3)


def test_two_poles():
    fp = 40.0
    gain = np.abs(1 / (1 + 1j * FREQUENCY / fp) ** 2)
    expected = fp * np.sqrt(np.sqrt(2) - 1)
    assert corner_frequency(FREQUENCY, gain) == pytest.approx(expected, rel=1e-3)


def test_first_crossing_is_taken():
    notch = 1 - 0.9 * np.exp(-((np.log10(FREQUENCY) - np.log10(3.0)) / 0.05) ** 2)
    fc = corner_frequency(FREQUENCY, first_order(95.0) * notch)
    assert 2.0 < fc < 3.0


# ---------------------------------------------------------------------------
# Responses without a valid corner
# ---------------------------------------------------------------------------

def test_flat_response_has_no_crossing():
    with pytest.raises(CornerError, match="no -3 dB crossing"):
        corner_frequency(FREQUENCY, np.full(FREQUENCY.size, 0.99))


def test_shallow_fall_has_no_crossing():
    gain = np.abs((1 + 1j * FREQUENCY / 130.0) / (1 + 1j * FREQUENCY / 100.0))
    with pytest.raises(CornerError, match="no -3 dB crossing"):
        corner_frequency(FREQUENCY, gain)


def test_corner_below_sweep_is_refused():
    with pytest.raises(CornerError, match="not flat"):
        corner_frequency(FREQUENCY, first_order(0.05))


def test_rising_response_is_refused():
    gain = np.abs(1j * FREQUENCY / (1 + 1j * FREQUENCY / 10.0))
    with pytest.raises(CornerError):
        corner_frequency(FREQUENCY, gain)


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY[::-1], first_order(9.5)[::-1], "rise strictly"),
    (FREQUENCY, first_order(9.5)[:-1], "equal length"),
    (FREQUENCY, -first_order(9.5), "positive"),
    (FREQUENCY[:5], first_order(9.5)[:5], "less than 1 decade"),
])
def test_bad_input(frequency, gain, message):
    with pytest.raises(CornerError, match=message):
        corner_frequency(frequency, gain)
