"""Reading ngspice wrdata tables."""

import math

import numpy as np


def read_table(path, names):
    """Read an ngspice wrdata file written with one scale column.

    names are the vectors in the order given to wrdata; the result maps
    'time' and each name to a numpy array.  Anything short, ragged or not a
    number raises ValueError.  ngspice repeats a time point while it settles
    event-driven elements; of such rows the last one is kept.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names) + 1:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(names) + 1}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: time goes backwards")
    table = table[np.append(step > 0, True)]
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two distinct times")
    time = table[:, 0]
    result = {"time": time}
    for column, name in enumerate(names, 1):
        result[name] = table[:, column]
    return result
