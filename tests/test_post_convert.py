# ---------------------------------------------------------------------------
# test_post_convert.py  converter-load post script
# ---------------------------------------------------------------------------

import numpy as np

from tests.tables import write_table
from tests.test_post import post

PERIOD = 1e-3
LEVEL  = 0.70
STEP   = 10e-6


def convert_record(path, samples, shift, held_extra, tau):
    """OUT settling to LEVEL + shift with time constant tau, sampled as the deck does.

    v(cs) follows OUT plus held_extra while tracking (0 to 100 us of each
    period), holds until the reset at 200 us, and is zero after it.
    """
    time = np.round(np.arange(0, round(samples * PERIOD / STEP) + 1) * STEP, 9)
    out = LEVEL + shift * (1 - np.exp(-time / tau))
    phase = np.round(np.mod(time, PERIOD), 9)
    held = np.empty(time.size)
    last = 0.0
    for index, when in enumerate(phase):
        if when <= 100e-6:
            last = out[index] + held_extra
        elif when >= 200e-6:
            last = 0.0
        held[index] = last
    write_table(path, {"time": time, "v(out)": out, "v(cs)": held,
                       "v(in)": np.full(time.size, LEVEL)})


def test_settled_shifts(tmp_path):
    convert_record(tmp_path / "convert_high.dat", 30, 0.4e-3, 0.2e-3, 1.6e-3)
    convert_record(tmp_path / "convert_low.dat", 250, -0.3e-3, 0.1e-3, 16e-3)
    result, figures = post("post_convert.py", tmp_path, "high,low")
    assert result.returncode == 0, result.stderr
    values = dict(figures)
    assert abs(values["out_shift_high_mv"] - 0.4) < 1e-3
    assert abs(values["sample_shift_high_mv"] - 0.6) < 1e-3
    assert abs(values["sample_err_high_mv"] - 0.6) < 1e-3
    assert abs(values["out_shift_low_mv"] + 0.3) < 1e-3
    assert abs(values["sample_err_low_mv"] - 0.2) < 1e-3


def test_unsettled_loop_fails(tmp_path):
    convert_record(tmp_path / "convert_slow.dat", 100, 1e-3, 0.0, 160e-3)
    result, figures = post("post_convert.py", tmp_path, "slow")
    assert result.returncode != 0
    assert figures == []
    assert "still moves" in result.stderr


def test_missing_range_fails(tmp_path):
    convert_record(tmp_path / "convert_high.dat", 30, 0.4e-3, 0.0, 1.6e-3)
    result, figures = post("post_convert.py", tmp_path, "high,low")
    assert result.returncode != 0
    assert figures == []
