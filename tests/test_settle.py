# ---------------------------------------------------------------------------
# test_settle.py  settling time of a transient record
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.settle import SettleError, settled_value, settling_time

TAU   = 1.6e-3
TIME  = np.linspace(0, 40e-3, 40001)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_exponential_rise():
    value = 0.70 - 0.30 * np.exp(-TIME / TAU)
    expected = TAU * np.log(0.30 / 1e-3)
    assert settling_time(TIME, value, 0.0, 40e-3, 0.70, 1e-3) == pytest.approx(expected, rel=1e-5)


def test_exponential_fall_from_later_start():
    start = 5e-3
    value = np.where(TIME < start, 0.70, 0.40 + 0.30 * np.exp(-(TIME - start) / TAU))
    expected = TAU * np.log(0.30 / 1e-3)
    assert settling_time(TIME, value, start, 40e-3, 0.40, 1e-3) == pytest.approx(expected, rel=1e-5)


def test_ringing_counts_last_exit():
    value = 0.55 + 0.01 * np.exp(-TIME / TAU) * np.cos(2 * np.pi * 500 * TIME)
    result = settling_time(TIME, value, 0.0, 40e-3, 0.55, 1e-3)
    assert result == pytest.approx(TAU * np.log(10), abs=1e-3)
    assert result <= TAU * np.log(10)


def test_already_settled():
    assert settling_time(TIME, np.full(TIME.size, 0.55), 0.0, 40e-3, 0.5502, 1e-3) == 0.0


def test_settled_value_is_time_weighted():
    time = np.array([0.0, 1.0, 1.5, 2.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert settled_value(time, value, 0.0, 2.0) == pytest.approx((1.0 + 1.0 + 1.5) / 2)


# ---------------------------------------------------------------------------
# Rejected records
# ---------------------------------------------------------------------------

def test_not_settled_by_end():
    value = 0.70 - 0.30 * np.exp(-TIME / (10 * TAU))
    with pytest.raises(SettleError, match="still"):
        settling_time(TIME, value, 0.0, 40e-3, 0.70, 1e-3)


@pytest.mark.parametrize("time, value, message", [
    ([0.0, 1.0, 1.0], [0.0, 0.0, 0.0], "rise strictly"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "non-finite"),
    ([0.0, 1.0], [0.0], "equal length"),
])
def test_bad_records(time, value, message):
    with pytest.raises(SettleError, match=message):
        settling_time(time, value, 0.0, 1.0, 0.0, 1e-3)


def test_window_outside_record():
    with pytest.raises(SettleError, match="not inside"):
        settling_time(TIME, np.zeros(TIME.size), 0.0, 50e-3, 0.0, 1e-3)
