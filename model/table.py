"""ngspice wrdata tables"""

import math


def read_table(path, required):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Every required column must be present, every row complete and every value a number.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty table")
    names = [name.lower() for name in lines[0]]
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header without rows")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: line {number} has {len(row)} values for {len(names)} columns")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: {name} is {text}")
            columns[name].append(value)
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return columns


def last_row(table):
    return {name: values[-1] for name, values in table.items()}


def row_at(table, time):
    """The first row at or after time (the table needs a time column reaching it)."""
    times = table.get("time")
    if not times:
        raise ValueError("table has no time column")
    for index, value in enumerate(times):
        if value >= time:
            return {name: values[index] for name, values in table.items()}
    raise ValueError(f"table ends at {times[-1]:.3g} s, before {time:.3g} s")
