import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WaveformError(ValueError):
    pass


def _is_number(token):
    return NUMBER.fullmatch(token) is not None


def load(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {column name as written in the header: float array}, every column
    of the file. Blank lines are skipped. Equal successive times are accepted,
    a decreasing 'time' column is not; a file whose scale is not 'time' (a DC
    sweep) is not checked for order. With names, each listed column must exist.
    Every failure raises WaveformError naming the file and, where there is
    one, the line.
    """
    path = Path(path)
    if isinstance(names, str):
        raise TypeError("names must be a list of column names, not one string")

    # read
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    header_line, header = lines[0]
    if all(_is_number(token) for token in header):
        raise WaveformError(f"{path}:{header_line}: no header, the first line holds numbers")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}:{header_line}: repeated column name in the header")

    # data rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(tokens)} columns, the header has {len(header)}")
        for token in tokens:
            if not _is_number(token):
                raise WaveformError(f"{path}:{number}: '{token}' is not a number")
        rows.append([float(token) for token in tokens])

    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        first = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise WaveformError(f"{path}:{lines[first + 1][0]}: number out of range")

    # time order
    if "time" in header:
        time = data[:, header.index("time")]
        backwards = np.flatnonzero(np.diff(time) < 0)
        if backwards.size:
            number = lines[backwards[0] + 2][0]
            raise WaveformError(f"{path}:{number}: time decreases")

    # requested columns
    for name in names or ():
        if name not in header:
            raise WaveformError(f"{path}:{header_line}: no column '{name}' in the header")

    return {name: data[:, i].copy() for i, name in enumerate(header)}
