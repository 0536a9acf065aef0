# ---------------------------------------------------------------------------
# blocks.py  filter model from the block runs' data files
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from lpf import wrdata
from lpf.fit import (ModelError, fit_noise, ota_curve, output_conductance, range_change,
                     transconductance)
from lpf.model import FilterModel, RangeModel

NOMINAL_CORNER_HZ         = {"low": 10.0, "high": 100.0, "slow": 1.0}
LEAD_LIMIT                = 1e-6


def _table(path, names):
    if not path.is_file():
        raise ModelError(f"{path}: missing block data file")
    try:
        return wrdata.read(path, names)
    except wrdata.WrdataError as error:
        raise ModelError(str(error)) from None


def _checked(path, build, *arguments):
    try:
        return build(*arguments)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def _at_corner(path, frequency, values, corner):
    if frequency[0] <= 0:
        raise ModelError(f"{path}: frequency must be positive")
    if not frequency[0] <= corner <= frequency[-1]:
        raise ModelError(f"{path}: sweep {frequency[0]:g}..{frequency[-1]:g} Hz misses "
                         f"the nominal corner {corner:g} Hz")
    return float(np.interp(np.log(corner), np.log(frequency), values))


def _lag(path, table, corner):
    real = _at_corner(path, table["frequency"], table["gmre"], corner)
    imaginary = _at_corner(path, table["frequency"], table["gmim"], corner)
    if not real > 0:
        raise ModelError(f"{path}: real transconductance {real:.3g} A/V at {corner:g} Hz "
                         "is not positive")
    lag = -imaginary / (real * 2 * np.pi * corner)
    if lag < 0:
        if -lag >= LEAD_LIMIT:
            raise ModelError(f"{path}: OTA current leads by {-lag:.3g} s at {corner:g} Hz")
        lag = 0.0
    return lag


def _level(level):
    if not (isinstance(level, str) and level.isdigit()):
        raise ModelError(f"level {level!r} must be digits in hundredths of a volt")
    return int(level) / 100


def read_blocks(folder, ranges=("low", "high", "slow"), levels=("040", "055", "070"),
                changes=(("high", "low", "070"), ("low", "high", "040"), ("slow", "low", "070"),
                         ("low", "slow", "070"))):
    """FilterModel from the block data files in folder.

    changes lists (source, target, level) of each range change whose glitch
    the model carries, as the glitch block run made them.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such block data folder")
    for level in levels:
        _level(level)

    models = {}
    for name in ranges:
        if name not in NOMINAL_CORNER_HZ:
            raise ModelError(f"range {name!r} has no nominal corner "
                             f"(ranges are {', '.join(NOMINAL_CORNER_HZ)})")
        corner = NOMINAL_CORNER_HZ[name]

        # OTA curves and output conductance
        curves, conductances, intercepts = [], [], []
        for level in levels:
            path = folder / f"ota_{name}_{level}.dat"
            table = _table(path, ("vid", "iout"))
            curve = _checked(path, ota_curve, _level(level), table["vid"], table["iout"])
            _checked(path, transconductance, curve)
            curves.append(curve)

            path = folder / f"gout_{name}_{level}.dat"
            table = _table(path, ("vint", "iout"))
            conductance, intercept = _checked(path, output_conductance, table["vint"],
                                              table["iout"])
            conductances.append(conductance)
            intercepts.append(intercept)

        # capacitor and lag at the nominal corner
        path = folder / f"cint_{name}.dat"
        table = _table(path, ("frequency", "cint"))
        c_int = _at_corner(path, table["frequency"], table["cint"], corner)
        if not c_int > 0:
            raise ModelError(f"{path}: C_INT {c_int:.3g} F at {corner:g} Hz is not positive")

        path = folder / f"lag_{name}.dat"
        lag = _lag(path, _table(path, ("frequency", "gmre", "gmim")), corner)

        path = folder / f"noise_ota_{name}.dat"
        table = _table(path, ("frequency", "inoise"))
        ota_noise = _checked(path, fit_noise, table["frequency"], table["inoise"])

        models[name] = _checked(folder, RangeModel, name, curves, conductances, intercepts,
                                c_int, ota_noise, lag)

    path = folder / "noise_buf.dat"
    table = _table(path, ("frequency", "inoise"))
    buffer_noise = _checked(path, fit_noise, table["frequency"], table["inoise"])

    # range changes
    found = {}
    for entry in changes:
        if len(entry) != 3:
            raise ModelError(f"change {entry!r} must be (source, target, level)")
        source, target, level = entry
        for name in (source, target):
            if name not in models:
                raise ModelError(f"change {source} to {target} names no range {name!r} "
                                 f"(ranges are {', '.join(models)})")
        path = folder / f"glitch_{source}_{target}_{level}.dat"
        table = _table(path, ("time", "iout", "vrange"))
        found[source, target] = _checked(path, range_change, source, target, _level(level),
                                         table["time"], table["iout"], table["vrange"])
    return FilterModel(models, buffer_noise, found)
