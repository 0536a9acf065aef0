# ---------------------------------------------------------------------------
# test_records.py  glitch, distortion and settling from long runs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.fit import ModelError, ota_curve
from lpf.model import FilterModel, RangeModel, gm, simulate
from lpf.records import glitch, range_change_glitch, settling_time, thd_percent, thd_sweep
from tests.loops import C_INT, FC, GM, LEVEL, SILENT, TAU, filter_of, linear_range, pulse_change


# ---------------------------------------------------------------------------
# Range-change glitch
# ---------------------------------------------------------------------------

def test_glitch_of_a_linear_loop():
    # C dV/dt = -Gm V + A exp(-t / decay) from rest, peak at ln(tau / decay) / (1/decay - 1/tau)
    amplitude, decay = 4e-10, 1e-3
    change = pulse_change(amplitude, decay)
    filter_model = FilterModel({"low": linear_range(), "high": linear_range(name="high")},
                               SILENT, {("high", "low"): change})
    rate = 1 / decay - 1 / TAU
    peak = np.log(TAU / decay) / rate
    expected = amplitude / C_INT / rate * (np.exp(-peak / TAU) - np.exp(-peak / decay))
    measured, time, v_int = range_change_glitch(filter_model, "high", "low")
    assert measured == pytest.approx(expected, rel=1e-4)
    assert time[0] == 0.0 and time[-1] == pytest.approx(22e-3, rel=1e-12)

    # the reverse change has no record, so it leaves VINT where it was
    reverse = FilterModel(filter_model.ranges, SILENT, {})
    _, v_int = simulate(reverse, [(0.0, "high"), (2e-3, "low")], lambda t: LEVEL, 22e-3)
    np.testing.assert_allclose(v_int, LEVEL, rtol=0, atol=1e-12)
    with pytest.raises(ModelError, match="no range change from 'low' to 'high'"):
        range_change_glitch(filter_model, "low", "high")


def test_glitch_of_a_record():
    time = np.linspace(0.0, 30e-3, 3001)
    value = 0.70 + np.where((time > 12e-3) & (time < 14e-3), 2e-3, 0.0)
    value -= np.where((time > 20e-3) & (time < 21e-3), 3e-3, 0.0)
    assert glitch(time, value, 10e-3) == pytest.approx(3e-3, rel=1e-9)
    assert glitch(time, value, 10e-3, window=8e-3) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(ModelError, match="does not hold"):
        glitch(time, value, 20e-3)


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def test_tanh_third_harmonic():
    # third order perturbation of C dv/dt = I_max tanh((u - v) / V_s)
    limit, v_s = GM * 0.1, 0.1
    vid = np.linspace(-0.5, 0.5, 2001)
    curve = ota_curve(LEVEL, vid, limit * np.tanh(vid / v_s))
    filter_model = filter_of(RangeModel("low", [curve], [0.0], [0.0], C_INT, SILENT))
    assert gm(filter_model.ranges["low"], LEVEL) == pytest.approx(GM, rel=5e-3)

    peak, omega_tau = 0.1 * v_s, 1.0
    expected = 100 * peak ** 2 * omega_tau ** 3 / (
        12 * v_s ** 2 * (1 + omega_tau ** 2) * np.sqrt(1 + 9 * omega_tau ** 2))
    frequency = omega_tau / (2 * np.pi * TAU)
    measured = thd_percent(filter_model, "low", 2 * peak, frequency)
    assert measured == pytest.approx(expected, rel=1e-2)

    sweep = thd_sweep(filter_model, "low", [2 * peak, peak], [frequency])
    assert sweep.shape == (2, 1)
    assert sweep[0, 0] == measured
    assert sweep[0, 0] / sweep[1, 0] == pytest.approx(4.0, rel=1e-2)


def test_linear_loop_has_no_distortion():
    filter_model = filter_of(linear_range())
    assert thd_percent(filter_model, "low", 0.3, 2 * FC) < 1e-4


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.05, -0.02])
def test_settling_of_a_linear_loop(step):
    filter_model = filter_of(linear_range())
    expected = TAU * np.log(abs(step) / 1e-3)
    assert settling_time(filter_model, "low", 0.55, 0.55 + step) == pytest.approx(expected,
                                                                                   rel=1e-6)
    assert settling_time(filter_model, "low", 0.55, 0.5505) == 0.0
