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


def write_noise(folder, stem, density, plain_density, frequency=None):
    if frequency is None:
        frequency = np.logspace(-1, 3, 201)
    for file, value in ((f"{stem}.dat", density), (f"{stem}_plain.dat", plain_density)):
        write_table(folder / file, {"frequency": frequency,
                                    "onoise_spectrum": np.full(frequency.size, value)})


def test_noise(tmp_path):
    write_noise(tmp_path, "noise", 1e-6, 0.5e-6)
    result, figures = post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("vn_uvrms", pytest.approx(np.sqrt(999.9), rel=1e-5)),
                       ("vn_plain_uvrms", pytest.approx(0.5 * np.sqrt(999.9), rel=1e-5))]


def test_noise_without_plain_spectrum(tmp_path):
    write_noise(tmp_path, "noise", 1e-6, 0.5e-6)
    (tmp_path / "noise_plain.dat").unlink()
    result, figures = post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "noise_plain.dat" in result.stderr


def test_noise_band_outside_data(tmp_path):
    write_noise(tmp_path, "noise", 1e-6, 0.5e-6, np.logspace(0, 3, 151))
    result, figures = post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "noise.dat" in result.stderr


# ---------------------------------------------------------------------------
# post_func.py
# ---------------------------------------------------------------------------

# input steps and range edges of the func deck in s
FUNC_STEPS   = ((55.1e-3, 0.40), (85.1e-3, 0.70), (355.1e-3, 0.55), (595.1e-3, 0.40))
FUNC_EDGES   = (115e-3, 835e-3)
FUNC_OFFSET  = 0.3e-3


def func_record(tau_up=2e-3, tau_high=1.6e-3, tau_low=16e-3, glitches=(0.0, 0.0),
                tail=None):
    """OUT and IN of the func deck: first-order ranges, a fixed offset and decaying glitches."""
    time = np.linspace(0, 0.865, 86501)
    source = np.full(time.size, 0.55)
    for start, level in FUNC_STEPS:
        source[time > start] = level
    tau = np.where((time > FUNC_EDGES[0]) & (time <= FUNC_EDGES[1]), tau_low, tau_high)
    tau[time <= FUNC_STEPS[0][0]] = tau_up
    out = np.empty(time.size)
    out[0] = 0.0
    for k in range(1, time.size):
        target = source[k] + FUNC_OFFSET
        out[k] = target - (target - out[k - 1]) * np.exp(-(time[k] - time[k - 1]) / tau[k])
    for edge, size in zip(FUNC_EDGES, glitches):
        after = time >= edge
        out[after] += size * np.exp(-(time[after] - edge) / (tau_low if edge == FUNC_EDGES[0] else tau_high))
    if tail is not None:
        start, size, tau_tail = tail
        after = time >= start
        out[after] += size * np.exp(-(time[after] - start) / tau_tail)
    return time, out, source


def func_figures(tmp_path, **record):
    time, out, source = func_record(**record)
    write_table(tmp_path / "func.dat", {"time": time, "v(out)": out, "v(in)": source})
    return post("post_func.py", tmp_path)


@pytest.mark.parametrize("glitches, expected", [((0.8e-3, -0.5e-3), (0.8, 0.5)),
                                                ((-0.5e-3, 0.8e-3), (0.5, 0.8))])
def test_func(tmp_path, glitches, expected):
    result, figures = func_figures(tmp_path, glitches=glitches)
    assert result.returncode == 0, result.stderr
    names = [name for name, _ in figures]
    assert names == ["track_err_mv"] * 7 + ["glitch_mv"] * 2 + ["powerup_ms", "span_settle_high_ms"]
    for _, value in figures[:7]:
        assert value == pytest.approx(1e3 * FUNC_OFFSET, abs=2e-3)
    assert [value for _, value in figures[7:9]] == [pytest.approx(size, rel=1e-2) for size in expected]
    assert figures[9][1] == pytest.approx(2 * np.log(550), rel=2e-3)
    assert figures[10][1] == pytest.approx(0.1 + 1.6 * np.log(300), rel=2e-3)


def test_func_unsettled(tmp_path):
    result, figures = func_figures(tmp_path, tau_up=20e-3)
    assert result.returncode != 0
    assert figures == []
    assert "high_055" in result.stderr


def test_func_low_range_tail(tmp_path):
    result, figures = func_figures(tmp_path, tau_low=40e-3)
    assert result.returncode != 0
    assert figures == []
    assert "low_055" in result.stderr


def test_func_moving_before_change(tmp_path):
    result, figures = func_figures(tmp_path, tail=(0.80, 1e-3, 25e-3))
    assert result.returncode != 0
    assert figures == []
    assert "low_040" in result.stderr


def test_func_missing(tmp_path):
    result, figures = post("post_func.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "func.dat" in result.stderr


def test_func_garbled(tmp_path):
    (tmp_path / "func.dat").write_text(" time v(out) v(in)\n 0.0 0.5\n")
    result, figures = post("post_func.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
