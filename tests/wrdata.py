"""Test helper: writes a table as ngspice's wrdata does, with wr_vecnames and wr_singlescale."""

import numpy as np


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
