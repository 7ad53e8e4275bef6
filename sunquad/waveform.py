# ============================================================================
# waveform.py   Reader for ngspice wrdata files
# ============================================================================

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be read as single-scale wrdata."""


@dataclass(frozen=True)
class Waveforms:
    path:   Path
    scale:  str
    names:  tuple[str, ...]
    values: np.ndarray

    @property
    def time(self) -> np.ndarray:
        return self.values[:, 0]

    def __getitem__(self, name: str) -> np.ndarray:
        wanted = name.lower()
        if wanted == self.scale.lower():
            return self.time
        for column, vector in enumerate(self.names, start=1):
            if vector.lower() == wanted:
                return self.values[:, column]
        raise WaveformError(f"{self.path}: no vector {name!r}; "
                            f"the file holds {', '.join(self.names)}")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path) -> Waveforms:
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale (time) and must rise from row to row.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except IsADirectoryError:
        raise WaveformError(f"{path}: is a folder, not a waveform file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None

    lines = text.splitlines()
    first = next((row for row, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise WaveformError(f"{path}: empty waveform file")

    # header
    header = lines[first].split()
    if _is_number(header[0]):
        raise WaveformError(f"{path}: line {first + 1} holds numbers, not "
                            "vector names; write the file with wr_vecnames set")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveformError(
            f"{path}: vector {repeated[0]!r} appears more than once in the "
            "header; the file was written without wr_singlescale, or holds "
            "complex (AC) data")
    if len(header) < 2:
        raise WaveformError(f"{path}: the header names a scale and no vector")

    # rows, read fast and searched line by line only when that fails
    body = lines[first + 1:]
    try:
        # loadtxt warns on a file with no rows; the row count below reports it
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            values = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError:
        values = None
    if values is None or (values.size and values.shape[1] != len(header)):
        _raise_first_fault(path, header, _numbered(body, first + 2))
    if len(values) < 2:
        raise WaveformError(f"{path}: {len(values)} data rows, at least 2 needed")

    bad = ~np.isfinite(values)
    if np.any(bad):
        row, column = np.argwhere(bad)[0]
        number, fields = _numbered(body, first + 2)[row]
        raise WaveformError(
            f"{path}: line {number}, column {column + 1} "
            f"({header[column]}): value {fields[column]!r} is not finite")

    # scale must rise
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        number, _ = _numbered(body, first + 2)[row]
        raise WaveformError(
            f"{path}: {header[0]} does not rise at line {number} "
            f"({float(values[row - 1, 0])!r} then {float(values[row, 0])!r}); "
            "rows are out of order, or ngspice rounded two close points to "
            "one value (raise option numdgt)")

    return Waveforms(path=path, scale=header[0], names=tuple(header[1:]),
                     values=values)


def _numbered(lines, first_number):
    return [(number, line.split())
            for number, line in enumerate(lines, start=first_number)
            if line.strip()]


def _raise_first_fault(path, header, rows):
    for number, fields in rows:
        if fields == header:
            raise WaveformError(f"{path}: line {number} repeats the header; "
                                "several runs were appended to one file")
        if len(fields) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(fields)} "
                                f"values, the header names {len(header)}")
        for column, field in enumerate(fields):
            if not _is_number(field):
                raise WaveformError(
                    f"{path}: line {number}, column {column + 1} "
                    f"({header[column]}): {field!r} is not a number")
    raise WaveformError(f"{path}: the rows could not be read as numbers")


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True
