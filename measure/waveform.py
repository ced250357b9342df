"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    """Vectors of one wrdata table, looked up by name.

    `wave["v(xdut.fb)"]`, `wave["xdut.fb"]` and `wave["XDUT.FB"]` give the same
    array (volts, or amperes for a current). `wave.time` is in seconds.
    """

    def __init__(self, path, names, columns, header_line):
        self.path = Path(path)
        self.names = list(names)
        self.header_line = header_line
        self._columns = dict(zip(self.names, columns))
        self._keys = {}
        for name in self.names:
            self._keys[name.lower()] = name
            bare = _strip_voltage(name.lower())
            self._keys.setdefault(bare, name)

    @property
    def time(self):
        return self._columns["time"]

    def __len__(self):
        return len(self.time)

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        found = self._find(name)
        if found is None:
            raise self.missing_error(name)
        return self._columns[found]

    def missing_error(self, name):
        listed = ", ".join(self.names[1:])
        return WaveformError(
            f"{self.path}: no vector {name!r} in the header at line {self.header_line} (it has {listed})"
        )

    def _find(self, name):
        key = str(name).strip().lower()
        if key in self._keys:
            return self._keys[key]
        return self._keys.get(_strip_voltage(key))


def _strip_voltage(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, require=()):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set.

    Every name in `require` must be present. Raises WaveformError, naming the
    file and line, on any fault in the file.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not text.strip():
        raise WaveformError(f"{path}: empty file")

    # find the header
    header_index = next(index for index, line in enumerate(lines) if line.strip())
    names = lines[header_index].split()
    header_line = header_index + 1
    if _is_number(names[0]):
        raise WaveformError(
            f"{path}, line {header_line}: no header of vector names (write with set wr_vecnames)"
        )
    if names[0].lower() != "time":
        raise WaveformError(f"{path}, line {header_line}: first column is {names[0]!r}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(
            f"{path}, line {header_line}: column {repeated[0]!r} repeated (write with set wr_singlescale)"
        )

    # parse the rows
    body = lines[header_index + 1:]
    numbers = [header_line + 1 + index for index, line in enumerate(body) if line.strip()]
    if not numbers:
        raise WaveformError(f"{path}: header at line {header_line} but no data rows")
    width = len(names)
    try:
        table = np.loadtxt(body, dtype=float, ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is None or table.shape[1] != width:
        _find_bad_row(path, lines, numbers, width)

    # reject NaN and infinity
    finite = np.isfinite(table)
    if not finite.all():
        row_index, column = np.argwhere(~finite)[0]
        raise WaveformError(
            f"{path}, line {numbers[row_index]}: {names[column]} is {table[row_index, column]}"
        )

    # check the time axis
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row_index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformError(
            f"{path}, line {numbers[row_index]}: time {table[row_index, 0]:.6e} s does not increase"
        )

    wave = Waveform(path, names, [table[:, column].copy() for column in range(width)], header_line)
    missing = [name for name in require if name not in wave]
    if missing:
        raise wave.missing_error(missing[0])
    return wave


def _find_bad_row(path, lines, numbers, width):
    for number in numbers:
        row = lines[number - 1].split()
        if len(row) != width:
            raise WaveformError(f"{path}, line {number}: {len(row)} values where the header names {width}")
        for field in row:
            if not _is_number(field):
                raise WaveformError(f"{path}, line {number}: {field!r} is not a number")
    raise WaveformError(f"{path}: rows could not be parsed")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
