# ---------------------------------------------------------------------------
# tables.py  wrdata-style tables for the tests
# ---------------------------------------------------------------------------

import numpy as np


def write_table(path, columns):
    """Write columns (name to array, scale first) as ngspice's wrdata would."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
