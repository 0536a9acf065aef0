# ---------------------------------------------------------------------------
# test_model.py  behavioural model of the filter loop
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from lpf.model import (FilterModel, ModelError, NoiseFit, RangeChange, RangeModel, corner_hz,
                       current_limits, dc_gain, fit_noise, glitch, gm, loop_current, noise_rms,
                       offset, ota_curve, ota_current, output_conductance, output_noise,
                       pin_edge, range_change, range_change_glitch, read_blocks,
                       settling_time, simulate, steady_state, thd_percent, thd_sweep,
                       transconductance)
from tests.tables import write_table

CASES     = Path(__file__).resolve().parent / "cases" / "model"
C_INT     = 20e-12
FC        = 10.0
GM        = 2 * np.pi * FC * C_INT
TAU       = C_INT / GM
LEVEL     = 0.55
VID       = np.linspace(-1, 1, 401)
SILENT    = NoiseFit(0.0, 0.0)


def linear_range(transconductance_value=GM, g_o=0.0, i_0=0.0, lag=0.0, name="low",
                 ota_noise=SILENT):
    curve = ota_curve(LEVEL, VID, transconductance_value * VID)
    return RangeModel(name, [curve], [g_o], [i_0], C_INT, ota_noise, lag)


def filter_of(range_model, buffer_noise=SILENT):
    return FilterModel({range_model.name: range_model}, buffer_noise)


def complete_folder(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(CASES / "complete", folder)
    return folder


def read_low(folder, changes=()):
    return read_blocks(folder, ranges=("low",), levels=("055",), changes=changes)


def read_both(folder):
    return read_blocks(folder, ranges=("low", "high"), levels=("055",),
                       changes=(("high", "low", "055"), ("low", "high", "055")))


def pulse_change(amplitude, decay, source="high", target="low", level=LEVEL, edge=2e-3,
                 stop=40e-3):
    """RangeChange of a current amplitude * exp(-t / decay) after a pin edge at edge."""
    time = np.unique(np.concatenate((np.linspace(0.0, stop, 4001),
                                     edge + np.geomspace(1e-9, stop - edge, 4000))))
    time = time[time <= stop]
    after = np.clip(time - edge, 0.0, None)
    current = 3e-12 + np.where(time >= edge, amplitude * np.exp(-after / decay), 0.0)
    pin = np.where(time < edge, 1.8, np.where(time == edge, 0.9, 0.0))
    return range_change(source, target, level, time, current, pin)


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


# ---------------------------------------------------------------------------
# Time domain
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


@pytest.mark.parametrize("step", [0.05, -0.02])
def test_settling_of_a_linear_loop(step):
    filter_model = filter_of(linear_range())
    expected = TAU * np.log(abs(step) / 1e-3)
    assert settling_time(filter_model, "low", 0.55, 0.55 + step) == pytest.approx(expected,
                                                                                   rel=1e-6)
    assert settling_time(filter_model, "low", 0.55, 0.5505) == 0.0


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


# ---------------------------------------------------------------------------
# Block characteristics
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


# ---------------------------------------------------------------------------
# Data that cannot be modelled
# ---------------------------------------------------------------------------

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


@pytest.mark.parametrize("frequency, density, message", [
    ([1.0, 10.0, 100.0], [1e-7, -1e-7, 1e-7], "positive"),
    ([1.0, 10.0, 100.0], [1e-7, np.nan, 1e-7], "non-finite"),
    ([1.0, 100.0, 10.0], [1e-7, 1e-7, 1e-7], "rise strictly"),
    ([1.0, 10.0], [1e-7, 1e-7], "at least 3"),
])
def test_bad_noise_density(frequency, density, message):
    with pytest.raises(ModelError, match=message):
        fit_noise(frequency, density)


@pytest.mark.parametrize("schedule, message", [
    ([], "names no range"),
    ([(0.0, "mid")], "no range 'mid'"),
    ([(1e-3, "low")], "after t_start"),
    ([(0.0, "low"), (0.0, "low")], "rise strictly"),
])
def test_bad_schedule(schedule, message):
    with pytest.raises(ModelError, match=message):
        simulate(filter_of(linear_range()), schedule, lambda t: LEVEL, TAU)


def test_offset_beyond_the_ota_limits():
    with pytest.raises(ModelError, match="no steady state"):
        steady_state(linear_range(i_0=3 * GM), LEVEL)


# ---------------------------------------------------------------------------
# Block data files
# ---------------------------------------------------------------------------

def test_read_blocks():
    filter_model = read_low(CASES / "complete")
    range_model = filter_model.ranges["low"]
    assert list(filter_model.ranges) == ["low"]
    assert gm(range_model, LEVEL) == pytest.approx(1.25e-9, rel=1e-9)
    assert range_model.g_o[0] == pytest.approx(1e-11, rel=1e-9)
    assert range_model.i_0[0] == pytest.approx(1.55e-11, rel=1e-9)
    assert range_model.c_int == pytest.approx(2.00e-11, rel=1e-9)
    assert range_model.lag == pytest.approx(2e-4, rel=1e-8)
    assert range_model.ota_noise.white == pytest.approx(1e-14, rel=1e-6)
    assert range_model.ota_noise.flicker == pytest.approx(1e-12, rel=1e-6)
    assert filter_model.buffer_noise.white == pytest.approx(4e-14, rel=1e-6)
    assert filter_model.buffer_noise.flicker == pytest.approx(4e-13, rel=1e-6)

    expected = (1.25e-9 * LEVEL + 1.55e-11) / (1.25e-9 + 1e-11) - LEVEL
    assert offset(range_model, LEVEL) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["ota_low_055.dat", "gout_low_055.dat", "cint_low.dat",
                                  "lag_low.dat", "noise_ota_low.dat", "noise_buf.dat"])
def test_missing_block_file(tmp_path, name):
    folder = complete_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ModelError, match=f"{name}: missing block data file"):
        read_low(folder)


@pytest.mark.parametrize("name, message", [
    ("ota_low_055.dat", "'1.6250000e-1l' in column iout is not a number"),
    ("gout_low_055.dat", "non-finite value nan in column iout"),
    ("lag_low.dat", "no column gmim"),
])
def test_garbled_block_file(tmp_path, name, message):
    folder = complete_folder(tmp_path)
    shutil.copy(CASES / "garbled" / name, folder / name)
    with pytest.raises(ModelError, match=f"{name}:.*{message}"):
        read_low(folder)


@pytest.mark.parametrize("lag, clamped", [(-5e-7, True), (-5e-6, False)])
def test_lead_in_lag_file(tmp_path, lag, clamped):
    folder = complete_folder(tmp_path)
    frequency = np.array([1.0, 10.0, 100.0])
    write_table(folder / "lag_low.dat", {"frequency": frequency, "gmre": np.full(3, 1.25e-9),
                                         "gmim": -1.25e-9 * 2 * np.pi * frequency * lag})
    if clamped:
        assert read_low(folder).ranges["low"].lag == 0.0
    else:
        with pytest.raises(ModelError, match="lag_low.dat: OTA current leads"):
            read_low(folder)


def test_capacitor_sweep_misses_the_corner(tmp_path):
    folder = complete_folder(tmp_path)
    write_table(folder / "cint_low.dat", {"frequency": np.array([20.0, 200.0]),
                                          "cint": np.array([2e-11, 2e-11])})
    with pytest.raises(ModelError, match="cint_low.dat: sweep 20..200 Hz misses"):
        read_low(folder)


def test_missing_folder(tmp_path):
    with pytest.raises(ModelError, match="no such block data folder"):
        read_low(tmp_path / "nothere")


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


def test_change_must_name_its_ranges():
    change = pulse_change(4e-10, 1e-4)
    with pytest.raises(ModelError, match="names no range 'high'"):
        FilterModel({"low": linear_range()}, SILENT, {("high", "low"): change})
    with pytest.raises(ModelError, match="RangeChange of that pair"):
        FilterModel({"low": linear_range(), "high": linear_range(name="high")}, SILENT,
                    {("low", "high"): change})


def test_read_range_changes():
    filter_model = read_both(CASES / "complete")
    down = filter_model.changes["high", "low"]
    up = filter_model.changes["low", "high"]
    assert isinstance(down, RangeChange)
    assert down.total == pytest.approx(4e-10 * 0.1095e-3 / 2, rel=1e-9)
    assert up.total == pytest.approx(-3e-10 * 0.1095e-3 / 2, rel=1e-9)
    assert down.level == pytest.approx(LEVEL, rel=1e-12)
    assert gm(filter_model.ranges["high"], LEVEL) == pytest.approx(1.25e-8, rel=1e-9)
    assert filter_model.ranges["high"].lag == pytest.approx(5e-5, rel=1e-8)


@pytest.mark.parametrize("name", ["glitch_high_low_055.dat", "glitch_low_high_055.dat"])
def test_missing_glitch_file(tmp_path, name):
    folder = complete_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ModelError, match=f"{name}: missing block data file"):
        read_both(folder)


def test_garbled_glitch_file(tmp_path):
    folder = complete_folder(tmp_path)
    name = "glitch_high_low_055.dat"
    shutil.copy(CASES / "garbled" / name, folder / name)
    with pytest.raises(ModelError, match=f"{name}:7: 2 values, the header names 3 columns"):
        read_both(folder)


def test_glitch_file_without_an_edge(tmp_path):
    folder = complete_folder(tmp_path)
    name = "glitch_low_high_055.dat"
    time = np.linspace(0.0, 22e-3, 221)
    write_table(folder / name, {"time": time, "iout": np.full(time.size, 1e-12),
                                "vrange": np.zeros(time.size)})
    with pytest.raises(ModelError, match=f"{name}: range pin from 0 V to 0 V has no edge"):
        read_both(folder)


def test_change_of_a_range_not_read(tmp_path):
    with pytest.raises(ModelError, match="names no range 'high'"):
        read_low(CASES / "complete", changes=(("high", "low", "055"),))
