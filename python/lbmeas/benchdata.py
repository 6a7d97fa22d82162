"""Files that the benches write (ngspice wrdata tables) and the post scripts' entry point."""

import sys
import traceback

import numpy as np

from .measure import MeasureError


class BenchDataError(ValueError):
    """A bench output file is missing, empty or garbled."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, {name: values}); values are complex where each name is written twice
    (real and imaginary columns), as ngspice does for an ac analysis.
    """
    try:
        with open(path, encoding="latin-1") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchDataError(f"can't read {path}: {error}") from error
    if len(lines) < 2:
        raise BenchDataError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(v) for v in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchDataError(f"{path}: unparsed number: {error}") from error
    if rows.ndim != 2:
        raise BenchDataError(f"{path}: rows of unequal length")
    width = rows.shape[1]
    if width != len(names):
        raise BenchDataError(f"{path}: {width} columns for {len(names)} names")
    vectors = names[1:]
    paired = len(vectors) % 2 == 0 and all(
        vectors[i] == vectors[i + 1] for i in range(0, len(vectors), 2))
    if paired:
        values = {vectors[i]: rows[:, 1 + i] + 1j * rows[:, 2 + i]
                  for i in range(0, len(vectors), 2)}
    else:
        if len(set(vectors)) != len(vectors):
            raise BenchDataError(f"{path}: repeated column names")
        values = {name: rows[:, i + 1] for i, name in enumerate(vectors)}
    if not np.all(np.isfinite(rows)):
        raise BenchDataError(f"{path}: NaN or infinite values")
    return rows[:, 0], values


def column(values, name, path="table"):
    """One named vector of a table, with or without v( )."""
    key = name.lower()
    for candidate in (key, f"v({key})", key[2:-1] if key.startswith("v(") else None):
        if candidate is not None and candidate in values:
            return values[candidate]
    raise BenchDataError(f"{path}: no column {name}")


def superpose(first, second, sign, path="tables"):
    """The table of two injections at once, from the tables of each alone (a linear circuit).

    Each vector that both tables hold becomes first + sign * second; sign is 1 for two in-phase
    injections and -1 where the second is inverted.
    """
    if sign not in (1, -1):
        raise BenchDataError(f"{path}: sign must be 1 or -1, not {sign!r}")
    shared = [name for name in first if name in second]
    if not shared:
        raise BenchDataError(f"{path}: the two tables share no vector")
    for name in shared:
        if np.shape(first[name]) != np.shape(second[name]):
            raise BenchDataError(f"{path}: {name} has {len(first[name])} and {len(second[name])} points")
    return {name: first[name] + sign * second[name] for name in shared}


def run(main):
    """Run a post script's main; any failure prints an error and gives exit status 1."""
    try:
        main()
    except (BenchDataError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        traceback.print_exc(file=sys.stdout)
        return 1
    return 0
