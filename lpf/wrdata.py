# ---------------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path, names=()):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from column name to a float array, scale first. Every name
    in names must be present. The scale must rise strictly, except that a
    time point repeated exactly is dropped (the first row is kept), because
    ngspice can write a breakpoint twice in a transient.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WrdataError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # header
    header_line, header = lines[0]
    if any(_is_number(word) for word in header):
        raise WrdataError(f"{path}:{header_line}: no header of vector names "
                          "(set wr_vecnames before wrdata)")
    if len(header) < 2:
        raise WrdataError(f"{path}:{header_line}: header names no vector after the scale")
    for column, name in enumerate(header):
        if name in header[:column]:
            raise WrdataError(f"{path}:{header_line}: column {name} appears twice "
                              "(a complex vector is written as two columns, write its magnitude)")
    missing = [name for name in names if name not in header]
    if missing:
        raise WrdataError(f"{path}:{header_line}: no column {', '.join(missing)} "
                          f"(columns are {', '.join(header)})")

    # rows
    rows = lines[1:]
    if not rows:
        raise WrdataError(f"{path}: header but no data")
    table = np.empty((len(rows), len(header)))
    for index, (number, words) in enumerate(rows):
        if len(words) != len(header):
            raise WrdataError(f"{path}:{number}: {len(words)} values, "
                              f"the header names {len(header)} columns")
        for column, word in enumerate(words):
            try:
                value = float(word)
            except ValueError:
                raise WrdataError(f"{path}:{number}: {word!r} in column {header[column]} "
                                  "is not a number") from None
            if not math.isfinite(value):
                raise WrdataError(f"{path}:{number}: non-finite value {word} "
                                  f"in column {header[column]}")
            table[index, column] = value

    # scale order
    scale = table[:, 0]
    step = np.diff(scale)
    repeated = (step == 0) if header[0] == "time" else np.zeros(step.shape, dtype=bool)
    wrong = np.flatnonzero((step <= 0) & ~repeated)
    if wrong.size:
        index = wrong[0] + 1
        raise WrdataError(f"{path}:{rows[index][0]}: {header[0]} {scale[index]:.9g} "
                          f"does not rise from {scale[index - 1]:.9g}")
    table = table[np.concatenate(([True], ~repeated))]

    return {name: table[:, column].copy() for column, name in enumerate(header)}
