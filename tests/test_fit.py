# ---------------------------------------------------------------------------
# test_fit.py  block characteristics fitted to the block runs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.fit import (ModelError, current_limits, fit_noise, ota_curve, output_conductance,
                     pin_edge, range_change, transconductance)
from tests.loops import GM, LEVEL, VID, pulse_change


# ---------------------------------------------------------------------------
# OTA transfer and output conductance
# ---------------------------------------------------------------------------

def test_ota_curve_removes_its_origin():
    vid = np.array([-0.2, -0.01, -0.005, 0.005, 0.01, 0.2])
    curve = ota_curve(0.4, vid, 3e-11 + GM * np.clip(vid, -0.05, 0.05))
    assert np.interp(0.0, curve.vid, curve.current) == pytest.approx(0, abs=1e-24)
    assert transconductance(curve) == pytest.approx(GM, rel=1e-9)
    lowest, highest = current_limits(curve)
    assert lowest == pytest.approx(-0.05 * GM, rel=1e-9)
    assert highest == pytest.approx(0.05 * GM, rel=1e-9)


def test_output_conductance_line():
    vint = np.linspace(0.3, 0.8, 11)
    g_o, i_0 = output_conductance(vint, 1.55e-11 - 1e-11 * vint)
    assert g_o == pytest.approx(1e-11, rel=1e-9)
    assert i_0 == pytest.approx(1.55e-11, rel=1e-9)


@pytest.mark.parametrize("vid, current, message", [
    (VID[:4], VID[:4], "at least 5"),
    (VID, VID[:-1], "equal length"),
    (VID[::-1], VID, "rise strictly"),
    (VID[VID >= 0], VID[VID >= 0], "both sides"),
    (VID, np.where(VID > 0.5, np.nan, VID), "non-finite"),
])
def test_bad_ota_curve(vid, current, message):
    with pytest.raises(ModelError, match=message):
        ota_curve(LEVEL, vid, current)


def test_bad_transconductance():
    sparse = ota_curve(LEVEL, np.linspace(-0.2, 0.2, 9), GM * np.linspace(-0.2, 0.2, 9))
    with pytest.raises(ModelError, match="1 points within 10 mV"):
        transconductance(sparse)
    falling = ota_curve(LEVEL, VID, -GM * VID)
    with pytest.raises(ModelError, match="not positive"):
        transconductance(falling)
    dead_zone = ota_curve(LEVEL, VID, GM * np.sign(VID) * np.maximum(np.abs(VID) - 0.02, 0))
    with pytest.raises(ModelError, match="not positive"):
        transconductance(dead_zone)


def test_false_sweep_point():
    current = GM * VID
    current[np.argmin(np.abs(VID - 0.04))] = -2.6e-6
    with pytest.raises(ModelError, match="not an OTA's transfer"):
        ota_curve(LEVEL, VID, current)


@pytest.mark.parametrize("vint, current, message", [
    ([0.3, 0.5], [1e-11, 0.0], "at least 3"),
    ([0.3, 0.5, 0.4], [1e-11, 0.0, 5e-12], "rise strictly"),
    ([0.3, 0.4, 0.5], [1e-11, np.inf, 0.0], "non-finite"),
    (np.linspace(0.3, 0.8, 11), np.where(np.arange(11) == 6, 2.6e-6, 1e-11), "leaves the line"),
])
def test_bad_conductance_sweep(vint, current, message):
    with pytest.raises(ModelError, match=message):
        output_conductance(vint, current)


# ---------------------------------------------------------------------------
# Noise density
# ---------------------------------------------------------------------------

def test_noise_fit_returns_its_terms():
    frequency = np.logspace(-1, 3, 41)
    density = np.sqrt(1e-14 + 1e-12 / frequency)
    fit = fit_noise(frequency, density)
    assert fit.white == pytest.approx(1e-14, rel=1e-6)
    assert fit.flicker == pytest.approx(1e-12, rel=1e-6)
    assert fit.exponent == pytest.approx(1.0, abs=1e-6)
    np.testing.assert_allclose(fit.density(frequency), density, rtol=1e-6)

    shallow = fit_noise(frequency, np.sqrt(1e-14 + 1e-12 / frequency ** 0.85))
    assert shallow.exponent == pytest.approx(0.85, abs=1e-6)
    assert shallow.flicker == pytest.approx(1e-12, rel=1e-5)

    white_only = fit_noise(frequency, np.full(frequency.size, 50e-9))
    assert white_only.white == pytest.approx(2.5e-15, rel=1e-9)
    assert white_only.flicker == 0.0


@pytest.mark.parametrize("frequency, density, message", [
    ([1.0, 10.0, 100.0], [1e-7, -1e-7, 1e-7], "positive"),
    ([1.0, 10.0, 100.0], [1e-7, np.nan, 1e-7], "non-finite"),
    ([1.0, 100.0, 10.0], [1e-7, 1e-7, 1e-7], "rise strictly"),
    ([1.0, 10.0], [1e-7, 1e-7], "at least 3"),
])
def test_bad_noise_density(frequency, density, message):
    with pytest.raises(ModelError, match=message):
        fit_noise(frequency, density)


# ---------------------------------------------------------------------------
# Range change
# ---------------------------------------------------------------------------

def test_pin_edge_at_the_midpoint():
    time = np.array([0.0, 1e-3, 1.001e-3, 2e-3])
    assert pin_edge(time, [0.0, 0.0, 1.8, 1.8]) == pytest.approx(1.0005e-3, rel=1e-12)
    assert pin_edge(time, [1.8, 1.8, 0.0, 0.0]) == pytest.approx(1.0005e-3, rel=1e-12)
    with pytest.raises(ModelError, match="has no edge"):
        pin_edge(time, [1.8, 1.8, 1.8, 1.8])
    with pytest.raises(ModelError, match="has no edge"):
        pin_edge(time, [0.0, 1.8, 1.8, 0.0])


def test_change_charge_of_an_exponential():
    amplitude, decay, edge = 4e-10, 1e-4, 2e-3
    change = pulse_change(amplitude, decay, edge=edge)
    assert change.total == pytest.approx(amplitude * decay, rel=1e-4)
    for time in (0.5 * decay, decay, 3 * decay):
        assert change(time) == pytest.approx(amplitude * decay * (1 - np.exp(-time / decay)),
                                             rel=1e-4)
    assert change(-1e-3) == 0.0
    assert change(1.0) == change.total


def test_change_subtracts_the_settled_current():
    # the range pin of a change and a current that steps from 5 pA to 1 pA
    time = np.linspace(0.0, 22e-3, 2201)
    pin = np.where(time < 2e-3, 0.0, np.where(time == 2e-3, 0.9, 1.8))
    current = np.where(time < 2e-3, 5e-12, 1e-12)
    change = range_change("low", "high", 0.40, time, current, pin)
    assert change.total == pytest.approx(0.0, abs=1e-22)
    assert change.level == 0.40


def test_change_that_still_drifts():
    time = np.linspace(0.0, 22e-3, 2201)
    pin = np.where(time < 2e-3, 1.8, 0.0)
    current = 1e-12 + np.where(time >= 2e-3, 4e-10 * np.exp(-(time - 2e-3) / 8e-3), 0.0)
    with pytest.raises(ModelError, match="still drifts"):
        range_change("high", "low", LEVEL, time, current, pin)
