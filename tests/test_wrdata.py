# ---------------------------------------------------------------------------
# test_wrdata.py  reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lpf.wrdata import WrdataError, read

HEADER = " frequency       g              \n"
ROWS   = (" 1.00000000e+01  9.98031905e-01 \n"
          " 3.16227766e+01  9.80826659e-01 \n"
          " 1.00000000e+02  8.28283176e-01 \n")


def write(tmp_path, text, name="ac.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Well-formed tables
# ---------------------------------------------------------------------------

def test_reads_ngspice_layout(tmp_path):
    data = read(write(tmp_path, HEADER + ROWS + "\n"), ("frequency", "g"))
    assert list(data) == ["frequency", "g"]
    np.testing.assert_array_equal(data["frequency"], [10.0, 31.6227766, 100.0])
    np.testing.assert_array_equal(data["g"], [0.998031905, 0.980826659, 0.828283176])


def test_repeated_time_point_is_dropped(tmp_path):
    text = (" time            v(out)          \n"
            " 0.00000000e+00  5.00000000e-01 \n"
            " 1.00000000e-03  5.10000000e-01 \n"
            " 1.00000000e-03  5.20000000e-01 \n"
            " 2.00000000e-03  5.30000000e-01 \n")
    data = read(write(tmp_path, text, "thd.dat"))
    np.testing.assert_array_equal(data["time"], [0.0, 1e-3, 2e-3])
    np.testing.assert_array_equal(data["v(out)"], [0.50, 0.51, 0.53])


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="nothere.dat"):
        read(tmp_path / "nothere.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (HEADER, "no data"),
    (ROWS, "no header"),
    (HEADER + ROWS.replace("9.80826659e-01", "abc"), r"ac.dat:3: 'abc'"),
    (HEADER + ROWS.replace("9.80826659e-01", "nan"), r"ac.dat:3: non-finite"),
    (HEADER + ROWS.replace("9.80826659e-01", "inf"), r"ac.dat:3: non-finite"),
    (HEADER + ROWS.replace("  9.80826659e-01", ""), r"ac.dat:3: 1 values"),
    (HEADER + ROWS + " 2.0e+02 0.5 0.1\n", r"ac.dat:5: 3 values"),
    (HEADER + ROWS.replace("3.16227766e+01", "1.00000000e+01"), r"ac.dat:3: frequency 10 does not rise"),
    (" frequency v(out) v(out)\n 1.0 0.5 0.0\n", "appears twice"),
    (" frequency\n 1.0\n", "no vector"),
])
def test_garbled_table(tmp_path, text, message):
    with pytest.raises(WrdataError, match=message):
        read(write(tmp_path, text))


def test_decreasing_time(tmp_path):
    text = (" time            v(out)          \n"
            " 0.00000000e+00  5.00000000e-01 \n"
            " 2.00000000e-03  5.10000000e-01 \n"
            " 1.00000000e-03  5.20000000e-01 \n")
    with pytest.raises(WrdataError, match=r"thd.dat:4: time 0.001 does not rise"):
        read(write(tmp_path, text, "thd.dat"))


def test_missing_column(tmp_path):
    with pytest.raises(WrdataError, match="no column onoise_spectrum"):
        read(write(tmp_path, HEADER + ROWS), ("frequency", "onoise_spectrum"))
