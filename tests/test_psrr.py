# ---------------------------------------------------------------------------
# test_psrr.py  supply tone amplitude and the psrr post script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lpf.psrr import PsrrError, rejection_db, tone_amplitude
from tests.tables import write_table

ROOT    = Path(__file__).resolve().parents[1]
F0      = 50.0
OMEGA   = 2 * np.pi * F0
RANGES  = ("low", "high", "slow")


def uneven_time(periods, seed=3):
    period = 1 / F0
    steps = np.random.default_rng(seed).uniform(period / 400, period / 60, 400 * periods)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * period]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_sine_amplitude():
    time = uneven_time(12)
    value = 0.55 + 12e-6 * np.sin(OMEGA * time + 0.7)
    assert tone_amplitude(time, value, F0) == pytest.approx(12e-6, rel=1e-4)


def test_factor_of_two_is_six_db():
    time = uneven_time(12)
    supply = 1.8 + 10e-3 * np.sin(OMEGA * time)
    one = 0.55 + 10e-6 * np.sin(OMEGA * time - 1.0)
    two = 0.55 + 20e-6 * np.sin(OMEGA * time - 1.0)
    assert rejection_db(time, supply, one, F0) == pytest.approx(60.0, abs=1e-3)
    assert rejection_db(time, supply, two, F0) == pytest.approx(60.0 - 20 * np.log10(2), abs=1e-3)


def test_drift_and_decay_do_not_read_as_tone():
    time = uneven_time(30)
    tone = 10e-6 * np.cos(OMEGA * time)
    drift = 0.55 + 2e-3 * time + 1e-3 * np.exp(-time / 0.16)
    assert tone_amplitude(time, drift + tone, F0) == pytest.approx(10e-6, rel=0.01)
    assert tone_amplitude(time, drift, F0) < 0.1e-6


def test_harmonic_is_left_out():
    time = uneven_time(12)
    value = 5e-6 * np.sin(OMEGA * time) + 50e-6 * np.sin(2 * OMEGA * time)
    assert tone_amplitude(time, value, F0) == pytest.approx(5e-6, rel=1e-3)


# ---------------------------------------------------------------------------
# Records that cannot be measured
# ---------------------------------------------------------------------------

def test_record_shorter_than_window():
    time = uneven_time(4)
    with pytest.raises(PsrrError, match="5 are needed"):
        tone_amplitude(time, np.sin(OMEGA * time), F0, periods=5)


def test_coarse_time_step():
    time = np.linspace(0, 8 / F0, 8 * 20 + 1)
    with pytest.raises(PsrrError, match="too coarse"):
        tone_amplitude(time, np.sin(OMEGA * time), F0)


def test_non_finite_value():
    time = uneven_time(8)
    value = np.sin(OMEGA * time)
    value[-5] = np.inf
    with pytest.raises(PsrrError, match="non-finite"):
        tone_amplitude(time, value, F0)


def test_no_tone_on_supply():
    time = uneven_time(8)
    with pytest.raises(PsrrError, match="no tone"):
        rejection_db(time, np.full(time.size, 1.8), np.sin(OMEGA * time), F0)


# ---------------------------------------------------------------------------
# post_psrr.py
# ---------------------------------------------------------------------------

def post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_psrr.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return result, figures


def write_ranges(folder, outputs, ripple=10e-3, skip=()):
    time = uneven_time(20)
    for name, amplitude in zip(RANGES, outputs):
        if name in skip:
            continue
        write_table(folder / f"psrr_{name}.dat", {
            "time": time,
            "v(out)": 0.55 + amplitude * np.sin(OMEGA * time - 0.3),
            "v(vdd)": 1.8 + ripple * np.sin(OMEGA * time),
        })


def test_post_figures(tmp_path):
    write_ranges(tmp_path, (10e-6, 20e-6, 1e-6))
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["psrr_low_db", "psrr_high_db", "psrr_slow_db"] + ["psrr_db"] * 3
    expected = [60.0, 60.0 - 20 * np.log10(2), 80.0]
    np.testing.assert_allclose([value for _, value in figures], expected * 2, atol=1e-3)


def test_post_missing_range(tmp_path):
    write_ranges(tmp_path, (10e-6, 20e-6, 1e-6), skip=("slow",))
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert figures == []


def test_post_garbled_record(tmp_path):
    write_ranges(tmp_path, (10e-6, 20e-6, 1e-6))
    path = tmp_path / "psrr_high.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert figures == []


def test_post_wrong_ripple(tmp_path):
    write_ranges(tmp_path, (10e-6, 20e-6, 1e-6), ripple=20e-3)
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "supply tone" in result.stderr
