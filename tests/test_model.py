# ---------------------------------------------------------------------------
# test_model.py  behavioural model of the filter loop
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import signal

from lpf.fit import ModelError, NoiseFit, ota_curve
from lpf.model import (FilterModel, RangeModel, corner_hz, dc_gain, gm, loop_current, noise_rms,
                       offset, ota_current, output_noise, simulate, steady_state)
from tests.loops import (C_INT, FC, GM, LEVEL, SILENT, TAU, VID, filter_of, linear_range,
                         pulse_change)


# ---------------------------------------------------------------------------
# Corner and gain
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("g_o", [0.0, 0.25 * GM])
def test_linear_corner(g_o):
    range_model = linear_range(g_o=g_o)
    assert gm(range_model, LEVEL) == pytest.approx(GM, rel=1e-12)
    assert corner_hz(range_model, LEVEL) == pytest.approx((GM + g_o) / (2 * np.pi * C_INT),
                                                          rel=1e-12)


def test_lag_corner_is_the_root_of_the_magnitude():
    g_o, lag = 0.2 * GM, 5e-3
    range_model = linear_range(g_o=g_o, lag=lag)

    # |D(jw)|^2 = 2 D(0)^2 is a quadratic in w^2
    total = GM + g_o
    a = (C_INT * lag) ** 2
    b = (C_INT + g_o * lag) ** 2 - 2 * total * C_INT * lag
    root = (-b + np.sqrt(b * b + 4 * a * total ** 2)) / (2 * a)
    expected = np.sqrt(root) / (2 * np.pi)
    assert corner_hz(range_model, LEVEL) == pytest.approx(expected, rel=1e-9)
    assert not corner_hz(range_model, LEVEL) == pytest.approx(total / (2 * np.pi * C_INT),
                                                              rel=0.05)


def test_dc_gain_from_output_conductance():
    g_o = 0.05 * GM
    range_model = linear_range(g_o=g_o)
    expected = GM / (GM + g_o)
    assert dc_gain(range_model, LEVEL) == pytest.approx(expected, rel=1e-12)
    assert steady_state(range_model, 0.60) == pytest.approx(0.60 * expected, rel=1e-10)

    _, v_int = simulate(filter_of(range_model), [(0.0, "low")], lambda t: 0.60, 30 * TAU,
                        v_start=0.40, t_eval=[30 * TAU])
    assert v_int[-1] == pytest.approx(0.60 * expected, rel=1e-8)


def test_offset_from_intercept():
    g_o, i_0 = 0.01 * GM, 2e-11
    range_model = linear_range(g_o=g_o, i_0=i_0)
    expected = (GM * LEVEL + i_0) / (GM + g_o) - LEVEL
    assert offset(range_model, LEVEL) == pytest.approx(expected, rel=1e-9)
    assert loop_current(range_model, LEVEL, LEVEL + expected) == pytest.approx(0, abs=1e-22)


def test_levels_interpolate_and_clamp():
    curves = [ota_curve(level, VID, scale * GM * VID)
              for level, scale in ((0.40, 1.0), (0.55, 2.0), (0.70, 4.0))]
    range_model = RangeModel("low", curves, [1e-11, 2e-11, 4e-11], [0.0, 0.0, 0.0], C_INT,
                             SILENT)
    assert gm(range_model, 0.475) == pytest.approx(1.5 * GM, rel=1e-12)
    assert gm(range_model, 0.90) == pytest.approx(4.0 * GM, rel=1e-12)
    assert ota_current(range_model, 0.01, 0.625) == pytest.approx(3.0 * GM * 0.01, rel=1e-12)
    assert ota_current(range_model, 0.01, 0.30) == pytest.approx(GM * 0.01, rel=1e-12)
    np.testing.assert_allclose(ota_current(range_model, [0.01, 0.01], [0.40, 0.70]),
                               [GM * 0.01, 4 * GM * 0.01], rtol=1e-12)
    assert loop_current(range_model, 0.475, 0.475) == pytest.approx(-1.5e-11 * 0.475, rel=1e-12)


def test_offset_beyond_the_ota_limits():
    with pytest.raises(ModelError, match="no steady state"):
        steady_state(linear_range(i_0=3 * GM), LEVEL)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_white_noise_through_the_loop():
    ota_white, buffer_white = 80e-9, 30e-9
    filter_model = filter_of(linear_range(ota_noise=NoiseFit(ota_white ** 2, 0.0)),
                             NoiseFit(buffer_white ** 2, 0.0))
    f_lo, f_hi = 0.1, 1e3
    band = np.arctan(f_hi / FC) - np.arctan(f_lo / FC)
    total, ota_part, buffer_part = noise_rms(filter_model, "low", f_lo, f_hi)
    assert ota_part == pytest.approx(ota_white * np.sqrt(FC * band), rel=1e-5)
    assert buffer_part == pytest.approx(buffer_white * np.sqrt(f_hi - f_lo - FC * band),
                                        rel=1e-5)
    assert total == pytest.approx(np.hypot(ota_part, buffer_part), rel=1e-5)

    density, ota_density, buffer_density = output_noise(filter_model, "low", [FC])
    assert ota_density[0] == pytest.approx(ota_white / np.sqrt(2), rel=1e-12)
    assert buffer_density[0] == pytest.approx(buffer_white / np.sqrt(2), rel=1e-12)
    assert density[0] == pytest.approx(np.hypot(ota_white, buffer_white) / np.sqrt(2), rel=1e-12)


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def test_lag_step_response():
    g_o, lag = 0.2 * GM, 5e-3
    filter_model = filter_of(linear_range(g_o=g_o, lag=lag))
    start = steady_state(filter_model.ranges["low"], 0.55)
    time = np.linspace(0.0, 0.1, 501)
    _, v_int = simulate(filter_model, [(0.0, "low")], lambda t: 0.60, 0.1, v_start=start,
                        t_eval=time)

    system = signal.lti([GM], [C_INT * lag, C_INT + g_o * lag, GM + g_o])
    _, response = signal.step(system, T=time)
    np.testing.assert_allclose(v_int, start + 0.05 * response, rtol=0, atol=1e-9)


def test_range_switch_keeps_v_int():
    filter_model = FilterModel({"low": linear_range(),
                                "high": linear_range(10 * GM, name="high")}, SILENT)
    switch = 2 * TAU
    time = np.linspace(0.0, 3 * TAU, 301)
    _, v_int = simulate(filter_model, [(0.0, "low"), (switch, "high")], lambda t: 0.60,
                        3 * TAU, v_start=0.55, t_eval=time)
    at_switch = 0.60 - 0.05 * np.exp(-switch / TAU)
    expected = np.where(time < switch, 0.60 - 0.05 * np.exp(-time / TAU),
                        0.60 - (0.60 - at_switch) * np.exp(-10 * (time - switch) / TAU))
    np.testing.assert_allclose(v_int, expected, rtol=0, atol=1e-9)

    steps, _ = simulate(filter_model, [(0.0, "low"), (switch, "high")], lambda t: 0.60,
                        3 * TAU, v_start=0.55)
    assert steps[0] == 0.0 and steps[-1] == 3 * TAU
    assert np.all(np.diff(steps) > 0)


def test_start_from_steady_state():
    range_model = linear_range(g_o=0.01 * GM, i_0=2e-11)
    _, v_int = simulate(filter_of(range_model), [(0.0, "low")], lambda t: LEVEL, 5 * TAU)
    np.testing.assert_allclose(v_int, steady_state(range_model, LEVEL), rtol=0, atol=1e-12)


@pytest.mark.parametrize("schedule, message", [
    ([], "names no range"),
    ([(0.0, "mid")], "no range 'mid'"),
    ([(1e-3, "low")], "after t_start"),
    ([(0.0, "low"), (0.0, "low")], "rise strictly"),
])
def test_bad_schedule(schedule, message):
    with pytest.raises(ModelError, match=message):
        simulate(filter_of(linear_range()), schedule, lambda t: LEVEL, TAU)


# ---------------------------------------------------------------------------
# Range changes
# ---------------------------------------------------------------------------

def test_change_must_name_its_ranges():
    change = pulse_change(4e-10, 1e-4)
    with pytest.raises(ModelError, match="names no range 'high'"):
        FilterModel({"low": linear_range()}, SILENT, {("high", "low"): change})
    with pytest.raises(ModelError, match="RangeChange of that pair"):
        FilterModel({"low": linear_range(), "high": linear_range(name="high")}, SILENT,
                    {("low", "high"): change})
