# ---------------------------------------------------------------------------
# test_post.py  bench post scripts on generated run folders
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.tables import write_table

ROOT     = Path(__file__).resolve().parents[1]
FIGURE   = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
LEVELS   = ("040", "055", "070")


def post(script, folder=None, argument=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, str(ROOT / "benches" / script)]
    if argument is not None:
        command.append(str(argument))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    figures = []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unreadable line {line!r}"
        figures.append((match[1], float(match[2])))
    return result, figures


def write_ac(folder, corners):
    frequency = np.logspace(-3, 4, 7 * 20 + 1)
    for (band, level), fc in corners.items():
        gain = np.abs(1 / (1 + 1j * frequency / fc))
        write_table(folder / f"ac_{band}_{level}.dat", {"frequency": frequency, "g": gain})


# ---------------------------------------------------------------------------
# post_ac.py
# ---------------------------------------------------------------------------

BANDS    = {"low": 10.0, "high": 100.0, "slow": 1.0}


@pytest.mark.parametrize("low, high, slow", [
    ((9.0, 10.0, 11.0), (95.0, 99.0, 108.0), (0.8, 1.0, 1.2)),
    ((11.0, 10.0, 9.0), (108.0, 99.0, 95.0), (1.2, 1.0, 0.8)),
])
def test_ac_figures_per_level(tmp_path, low, high, slow):
    corners = {("low", level): fc for level, fc in zip(LEVELS, low)}
    corners.update({("high", level): fc for level, fc in zip(LEVELS, high)})
    corners.update({("slow", level): fc for level, fc in zip(LEVELS, slow)})
    write_ac(tmp_path, corners)

    result, figures = post("post_ac.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["fc_low_hz", "fc_high_hz", "fc_ratio",
                                             "fc_slow_hz", "fc_ratio_slow"] * 3
    expected = []
    for fc_low, fc_high, fc_slow in zip(low, high, slow):
        expected += [fc_low, fc_high, fc_high / fc_low, fc_slow, fc_low / fc_slow]
    np.testing.assert_allclose([value for _, value in figures], expected, rtol=1e-3)


def test_ac_folder_argument(tmp_path):
    write_ac(tmp_path, {(band, level): fc for band, fc in BANDS.items() for level in LEVELS})
    result, figures = post("post_ac.py", argument=tmp_path)
    assert result.returncode == 0, result.stderr
    assert ("fc_ratio", pytest.approx(10.0, rel=1e-3)) in figures


def test_ac_missing_file(tmp_path):
    write_ac(tmp_path, {(band, level): fc for band, fc in BANDS.items() for level in LEVELS
                        if (band, level) != ("high", "055")})
    result, figures = post("post_ac.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "ac_high_055.dat" in result.stderr


def test_ac_no_crossing(tmp_path):
    write_ac(tmp_path, {(band, level): fc for band, fc in BANDS.items() for level in LEVELS})
    frequency = np.logspace(-2, 4, 121)
    write_table(tmp_path / "ac_low_070.dat", {"frequency": frequency, "g": np.ones(121)})
    result, figures = post("post_ac.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert re.search(r"ac_low_070.dat: no -3 dB crossing", result.stderr)


def test_ac_without_run_folder():
    result, figures = post("post_ac.py")
    assert result.returncode != 0
    assert figures == []
    assert "SIGNOFF_DIR" in result.stderr


# ---------------------------------------------------------------------------
# post_thd.py and post_noise.py
# ---------------------------------------------------------------------------

def test_thd(tmp_path):
    omega = 2 * np.pi * 20.0
    time = np.linspace(0, 0.3, 6001)
    value = (0.55 + 0.15 * np.sin(omega * time) + 0.0015 * np.sin(2 * omega * time)
             + 0.00075 * np.sin(3 * omega * time))
    write_table(tmp_path / "thd.dat", {"time": time, "v(out)": value})
    result, figures = post("post_thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("thd_pct", pytest.approx(np.sqrt(1.25), abs=1e-3))]


def test_thd_short_record(tmp_path):
    time = np.linspace(0, 0.2, 4001)
    write_table(tmp_path / "thd.dat", {"time": time, "v(out)": np.sin(2 * np.pi * 20 * time)})
    result, figures = post("post_thd.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "thd.dat" in result.stderr


def test_noise(tmp_path):
    frequency = np.logspace(-1, 3, 201)
    density = np.full(frequency.size, 1e-6)
    write_table(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": density})
    result, figures = post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("vn_uvrms", pytest.approx(np.sqrt(999.9), rel=1e-5))]


def test_noise_band_outside_data(tmp_path):
    frequency = np.logspace(0, 3, 151)
    density = np.full(frequency.size, 1e-6)
    write_table(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": density})
    result, figures = post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "noise.dat" in result.stderr


# ---------------------------------------------------------------------------
# post_func.py
# ---------------------------------------------------------------------------

def func_record(tau_up, tau_step):
    time = np.linspace(0, 0.535, 535001)
    out = 0.55 * (1 - np.exp(-time / tau_up))
    after = time >= 85e-3
    out[after] = 0.70 - (0.70 - out[after][0]) * np.exp(-(time[after] - 85e-3) / tau_step)
    return time, out


def test_func(tmp_path):
    time, out = func_record(2e-3, 1.6e-3)
    write_table(tmp_path / "func.dat", {"time": time, "v(out)": out, "v(in)": out})
    result, figures = post("post_func.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("powerup_ms", pytest.approx(2 * np.log(550), rel=1e-3)),
                       ("span_settle_high_ms", pytest.approx(1.6 * np.log(150), rel=1e-3))]


def test_func_unsettled(tmp_path):
    time, out = func_record(20e-3, 1.6e-3)
    write_table(tmp_path / "func.dat", {"time": time, "v(out)": out, "v(in)": out})
    result, figures = post("post_func.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "powerup_ms" in result.stderr
