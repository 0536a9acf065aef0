# ---------------------------------------------------------------------------
# test_thd.py  total harmonic distortion of a transient record
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.thd import ThdError, harmonic_amplitudes, thd_percent

F0     = 20.0
OMEGA  = 2 * np.pi * F0


def uneven_time(periods, seed=7):
    period = 1 / F0
    steps = np.random.default_rng(seed).uniform(period / 500, period / 80, 2000 * periods)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * period]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_second_and_third_harmonic():
    time = uneven_time(8)
    value = (0.55 + 0.15 * np.sin(OMEGA * time) + 0.0015 * np.sin(2 * OMEGA * time)
             + 0.00075 * np.sin(3 * OMEGA * time))
    assert thd_percent(time, value, F0) == pytest.approx(np.sqrt(1.25), abs=1e-4)


def test_phase_shifted_harmonics():
    time = uneven_time(8)
    value = (0.15 * np.sin(OMEGA * time + 0.4) + 0.003 * np.cos(2 * OMEGA * time - 1.1)
             - 0.0006 * np.sin(5 * OMEGA * time + 2.0))
    amplitudes = harmonic_amplitudes(time, value, F0)
    np.testing.assert_allclose(amplitudes[[0, 1, 4]], [0.15, 0.003, 0.0006], rtol=1e-4)
    assert np.all(amplitudes[[2, 3, 5, 6, 7, 8, 9]] < 1e-8)
    assert thd_percent(time, value, F0) == pytest.approx(100 * np.hypot(0.02, 0.004), rel=1e-4)


def test_harmonic_above_the_tenth_is_left_out():
    time = uneven_time(8)
    value = np.sin(OMEGA * time) + 0.1 * np.sin(11 * OMEGA * time)
    assert thd_percent(time, value, F0) < 1e-3
    assert thd_percent(time, value, F0, harmonics=11) == pytest.approx(10.0, rel=1e-3)


def test_window_is_the_end_of_the_record():
    time = uneven_time(10)
    settling = np.exp(-time / 0.025)
    value = np.sin(OMEGA * time) + 0.2 * settling * np.sin(3 * OMEGA * time)
    assert thd_percent(time, value, F0, periods=5) < 1e-3
    assert thd_percent(time, value, F0, periods=9) > 0.1


# ---------------------------------------------------------------------------
# Records that cannot be measured
# ---------------------------------------------------------------------------

def test_record_shorter_than_window():
    time = uneven_time(4)
    with pytest.raises(ThdError, match="5 are needed"):
        thd_percent(time, np.sin(OMEGA * time), F0, periods=5)


@pytest.mark.parametrize("f0", [0.0, -20.0, float("nan")])
def test_bad_fundamental(f0):
    time = uneven_time(8)
    with pytest.raises(ThdError, match="must be positive"):
        thd_percent(time, np.sin(OMEGA * time), f0)


def test_flat_signal():
    time = uneven_time(8)
    with pytest.raises(ThdError, match="no fundamental"):
        thd_percent(time, np.full(time.size, 0.55), F0)


def test_non_finite_value():
    time = uneven_time(8)
    value = np.sin(OMEGA * time)
    value[-10] = np.nan
    with pytest.raises(ThdError, match="non-finite"):
        thd_percent(time, value, F0)


def test_decreasing_time():
    time = uneven_time(8)
    time[-10], time[-9] = time[-9], time[-10]
    with pytest.raises(ThdError, match="rise strictly"):
        thd_percent(time, np.sin(OMEGA * time), F0)


def test_coarse_time_step():
    time = np.linspace(0, 8 / F0, 8 * 30 + 1)
    with pytest.raises(ThdError, match="too coarse"):
        thd_percent(time, np.sin(OMEGA * time), F0)
