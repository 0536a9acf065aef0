# ---------------------------------------------------------------------------
# test_post_slow.py  post scripts of the 1 Hz range
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from tests.tables import write_table
from tests.test_post import post

TAU      = 0.16
STEPS    = ((0.0, 0.40), (0.1, 0.55), (2.0, 0.70))
OFFSET   = 1.5e-3


def slow_record(tau, glitch=0.0):
    time = np.linspace(0, 5.1, 10201)
    source = np.full(time.size, STEPS[0][1])
    out = np.full(time.size, STEPS[0][1] + OFFSET)
    for start, level in STEPS[1:]:
        after = time > start
        source[after] = level
        out[after] = level + OFFSET - (level - out[after][0]) * np.exp(-(time[after] - start) / tau)
    change = time > 4.2
    out[change] += glitch * np.exp(-(time[change] - 4.2) / tau)
    return time, out, source


# ---------------------------------------------------------------------------
# post_func_slow.py
# ---------------------------------------------------------------------------

def test_func_slow(tmp_path):
    time, out, source = slow_record(TAU, glitch=2e-3)
    write_table(tmp_path / "func_slow.dat", {"time": time, "v(out)": out, "v(in)": source})
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["track_slow_err_mv"] * 4 + ["glitch_slow_mv"]
    for _, value in figures[:3]:
        assert value == pytest.approx(1e3 * OFFSET, abs=5e-3)
    assert figures[3][1] == pytest.approx(1e3 * OFFSET + 2.0 * np.exp(-0.85 / TAU), abs=5e-3)
    assert figures[4][1] == pytest.approx(2.0, rel=1e-2)


def test_func_slow_unsettled(tmp_path):
    time, out, source = slow_record(1.0)
    write_table(tmp_path / "func_slow.dat", {"time": time, "v(out)": out, "v(in)": source})
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "moves" in result.stderr


def test_func_slow_short_record(tmp_path):
    time, out, source = slow_record(TAU)
    keep = time <= 4.5
    write_table(tmp_path / "func_slow.dat",
                {"time": time[keep], "v(out)": out[keep], "v(in)": source[keep]})
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []


# ---------------------------------------------------------------------------
# post_noise_slow.py
# ---------------------------------------------------------------------------

def test_noise_slow(tmp_path):
    frequency = np.logspace(-1, 3, 201)
    density = np.full(frequency.size, 1e-6)
    write_table(tmp_path / "noise_slow.dat", {"frequency": frequency, "onoise_spectrum": density})
    result, figures = post("post_noise_slow.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("vn_slow_uvrms", pytest.approx(np.sqrt(999.9), rel=1e-5))]


def test_noise_slow_missing(tmp_path):
    result, figures = post("post_noise_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
