import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or argument that cannot give a valid measurement."""


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _find_bad_row(path, names, first):
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            tokens = line.split()
            if number <= first or not tokens:
                continue
            if len(tokens) != len(names):
                raise MeasureError(
                    f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
            if not all(_is_number(token) for token in tokens):
                raise MeasureError(f"{path}:{number}: non-numeric value")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header's vector names, with
    the first column under 'time'. Raises FileNotFoundError for a missing
    file and MeasureError for anything that is not one clean transient.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    # header
    names, header_line = None, 0
    with path.open() as handle:
        for header_line, line in enumerate(handle, 1):
            if line.split():
                names = line.split()
                break
    if names is None:
        raise MeasureError(f"{path}: empty file")
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")

    # rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            values = np.loadtxt(path, skiprows=header_line, comments=None, ndmin=2)
    except ValueError as error:
        _find_bad_row(path, names, header_line)
        raise MeasureError(f"{path}: {error}") from None
    if values.shape[0] and values.shape[1] != len(names):
        _find_bad_row(path, names, header_line)
        raise MeasureError(f"{path}: {values.shape[1]} columns, header has {len(names)}")
    if values.shape[0] < 2:
        raise MeasureError(f"{path}: {values.shape[0]} data rows, at least 2 needed")

    finite = np.all(np.isfinite(values), axis=1)
    if not np.all(finite):
        raise MeasureError(f"{path}: data row {int(np.argmin(finite)) + 1} "
                           "holds a value that is not finite")

    time = values[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: data row {row}: time does not increase")

    return {name: values[:, column].copy() for column, name in enumerate(names)}
