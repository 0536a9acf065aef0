# ---------------------------------------------------------------------------
# test_blocks.py  filter model from the block runs' data files
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from lpf.blocks import read_blocks
from lpf.fit import ModelError, RangeChange
from lpf.model import gm, offset
from tests.loops import LEVEL
from tests.tables import write_table

CASES = Path(__file__).resolve().parent / "cases" / "model"


def complete_folder(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(CASES / "complete", folder)
    return folder


def read_low(folder, changes=()):
    return read_blocks(folder, ranges=("low",), levels=("055",), changes=changes)


def read_both(folder):
    return read_blocks(folder, ranges=("low", "high"), levels=("055",),
                       changes=(("high", "low", "055"), ("low", "high", "055")))


# ---------------------------------------------------------------------------
# Ranges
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
# Range changes
# ---------------------------------------------------------------------------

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
