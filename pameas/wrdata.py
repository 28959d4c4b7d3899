import math
from pathlib import Path

import numpy as np

from .errors import WrdataError


class Vectors(dict):
    """Vectors of one wrdata file by name, looked up exactly or else ignoring case."""

    def __init__(self, items, path):
        super().__init__(items)
        self.path = str(path)

    def __missing__(self, name):
        folded = [key for key in self if key.lower() == str(name).lower()]
        if len(folded) == 1:
            return dict.__getitem__(self, folded[0])
        raise KeyError(f"{self.path} has no vector {name!r} (it has {', '.join(self)})")

    def __contains__(self, name):
        return dict.__contains__(self, name) or any(
            key.lower() == str(name).lower() for key in self)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(names, path):
    """Group header names into (name, first column, is_complex)."""
    groups = []
    index = 1
    while index < len(names):
        name = names[index]
        run = 1
        while index + run < len(names) and names[index + run] == name:
            run += 1
        if run > 2:
            raise WrdataError(f"{path}: vector {name!r} fills {run} adjacent columns")
        groups.append((name, index, run == 2))
        index += run
    return groups


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and every vector by name. A complex vector is written by
    ngspice as two adjacent columns of the same name (real, then imaginary) and is
    returned as a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} does not exist (did the simulation run?)")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise WrdataError(f"{path} is empty")

    names = lines[0][1]
    if _is_number(names[0]):
        raise WrdataError(f"{path} has no header of vector names (set wr_vecnames before wrdata)")
    if len(lines) == 1:
        raise WrdataError(f"{path} has a header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WrdataError(
                f"{path} line {number}: {len(fields)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path} line {number}: non-numeric field in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path} line {number}: NaN or infinite value")
        rows.append(values)
    table = np.array(rows)

    scale = names[0]
    vectors = {scale: table[:, 0]}
    for name, column, is_complex in _columns(names, path):
        # without wr_singlescale ngspice repeats the scale before every vector
        if name == scale:
            if not np.array_equal(table[:, column], table[:, 0]):
                raise WrdataError(f"{path}: repeated scale column {column} differs from the first")
            continue
        if name in vectors:
            raise WrdataError(f"{path}: vector {name!r} appears twice")
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]

    result = Vectors(vectors, path)
    missing = [name for name in required if name not in result]
    if missing:
        raise WrdataError(f"{path} lacks {', '.join(missing)} (it has {', '.join(vectors)})")
    return result


def s_matrix(vectors, ports):
    """Stack vectors S_i_j of an sp analysis into an array of shape (frequencies, ports, ports)."""
    names = [[f"S_{row}_{column}" for column in range(1, ports + 1)] for row in range(1, ports + 1)]
    missing = [name for line in names for name in line if name not in vectors]
    if missing:
        raise WrdataError(f"S-parameters missing: {', '.join(missing)}")
    return np.stack([np.stack([np.asarray(vectors[name], dtype=complex) for name in line], axis=-1)
                     for line in names], axis=-2)
