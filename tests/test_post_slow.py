# ---------------------------------------------------------------------------
# test_post_slow.py  post scripts of the 1 Hz range
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from tests.tables import write_table
from tests.test_post import post

# ---- Schedule of the func_slow deck, in s ----
LEVELS     = ((0.0, 0.40), (0.1, 0.55), (2.55, 0.70))
RANGES     = ((0.0, "slow"), (5.0, "low"), (5.3, "slow"), (7.95, "high"), (8.02, "slow"))
RANGE_EDGE = 7.8
END        = 10.52
STEP       = 0.5e-3

TAU        = {"slow": 0.16, "low": 16e-3, "high": 1.6e-3}
OFFSET     = {"low": 0.2e-3, "high": -0.5e-3}
SLOW_OFFSET = {0.40: -1.0e-3, 0.55: 1.3e-3, 0.70: 1.6e-3}

# The 1 Hz level moves 0.3 mV at the RANGE edge, so that the change after it
# must take its own settled window as the level before.
RANGE_SHIFT = 0.3e-3


def slow_record(tau=TAU, glitches=()):
    """Time, OUT and IN of the deck's schedule, with OUT a first-order lag.

    Each glitch is (edge, side, height, start, length): OUT is held at height
    above the band's top (side +1) or below its bottom (side -1) from start
    to start + length after the edge, so that the expected figure is exact.
    """
    time = np.round(np.arange(0, round(END / STEP) + 1) * STEP, 9)
    source = np.empty(time.size)
    for start, level in LEVELS:
        source[time >= start if start == 0 else time > start] = level
    target = np.empty(time.size)
    names = np.empty(time.size, dtype=object)
    for start, name in RANGES:
        after = time >= start if start == 0 else time > start
        names[after] = name
        if name == "slow":
            target[after] = source[after] + np.vectorize(SLOW_OFFSET.get)(source[after])
        else:
            target[after] = source[after] + OFFSET[name]
    target[(time > RANGE_EDGE) & (names == "slow")] += RANGE_SHIFT

    out = np.empty(time.size)
    out[0] = target[0]
    for index in range(1, time.size):
        decay = np.exp(-STEP / tau[names[index]])
        previous = out[index - 1]
        if time[index - 1] <= RANGE_EDGE < time[index]:
            previous += RANGE_SHIFT
        out[index] = target[index] + (previous - target[index]) * decay

    levels = {edge: target[np.searchsorted(time, edge) + (0, 1)] for edge, _ in RANGES[1:]}
    for edge, side, height, start, length in glitches:
        bottom, top = sorted(levels[edge])
        held = (time > edge + start) & (time <= edge + start + length)
        out[held] = top + height if side > 0 else bottom - height
    return time, out, source


def write_record(folder, time, out, source):
    write_table(folder / "func_slow.dat", {"time": time, "v(out)": out, "v(in)": source})


# ---------------------------------------------------------------------------
# post_func_slow.py
# ---------------------------------------------------------------------------

def test_func_slow(tmp_path):
    glitches = ((5.0, -1, 0.4e-3, 2e-3, 1e-3),
                (5.3, +1, 0.9e-3, 8e-3, 5e-3),
                (7.95, +1, 0.25e-3, 0.5e-3, 1e-3),
                (8.02, -1, 0.6e-3, 0.0, 0.5e-3))
    write_record(tmp_path, *slow_record(glitches=glitches))
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["track_slow_err_mv"] * 5 + ["glitch_slow_mv"] * 4
    track = [value for _, value in figures[:5]]
    assert track == pytest.approx([1.0, 1.3, 1.6, 1.6, 1.9], abs=1e-4)
    glitch = [value for _, value in figures[5:]]
    assert glitch == pytest.approx([0.4, 0.9, 0.25, 0.6], abs=1e-4)


def test_func_slow_inside_band(tmp_path):
    write_record(tmp_path, *slow_record())
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [value for _, value in figures[5:]] == pytest.approx([0.0] * 4, abs=1e-4)


@pytest.mark.parametrize("below, above", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_func_slow_worst_side(tmp_path, below, above):
    glitches = ((8.02, -1, below, 0.0, 1e-3), (8.02, +1, above, 10e-3, 5e-3))
    write_record(tmp_path, *slow_record(glitches=glitches))
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures[-1] == ("glitch_slow_mv", pytest.approx(0.7, abs=1e-4))


def test_func_slow_unsettled(tmp_path):
    write_record(tmp_path, *slow_record(dict(TAU, slow=1.0)))
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "moves" in result.stderr


def test_func_slow_before_window_moving(tmp_path):
    write_record(tmp_path, *slow_record(dict(TAU, high=30e-3)))
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "moves" in result.stderr and "high window" in result.stderr


@pytest.mark.parametrize("end", [4.5, 10.45])
def test_func_slow_short_record(tmp_path, end):
    time, out, source = slow_record()
    keep = time <= end
    write_record(tmp_path, time[keep], out[keep], source[keep])
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "record spans" in result.stderr


def test_func_slow_missing(tmp_path):
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "func_slow.dat" in result.stderr


def test_func_slow_no_input_column(tmp_path):
    time, out, _ = slow_record()
    write_table(tmp_path / "func_slow.dat", {"time": time, "v(out)": out})
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "v(in)" in result.stderr


def test_func_slow_garbled(tmp_path):
    write_record(tmp_path, *slow_record())
    path = tmp_path / "func_slow.dat"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = post("post_func_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "not a number" in result.stderr


# ---------------------------------------------------------------------------
# post_noise_slow.py
# ---------------------------------------------------------------------------

def test_noise_slow(tmp_path):
    frequency = np.logspace(-1, 3, 201)
    for file, value in (("noise_slow.dat", 1e-6), ("noise_slow_plain.dat", 0.8e-6)):
        write_table(tmp_path / file, {"frequency": frequency,
                                      "onoise_spectrum": np.full(frequency.size, value)})
    result, figures = post("post_noise_slow.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("vn_slow_uvrms", pytest.approx(np.sqrt(999.9), rel=1e-5)),
                       ("vn_slow_plain_uvrms", pytest.approx(0.8 * np.sqrt(999.9), rel=1e-5))]


def test_noise_slow_missing(tmp_path):
    result, figures = post("post_noise_slow.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
