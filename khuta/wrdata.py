import math
from pathlib import Path

import numpy


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, names, table):
        self.names = list(names)
        self.table = table

    @property
    def time(self):
        return self.table[:, 0]

    def column(self, name):
        if name not in self.names:
            raise WaveformError(f"column {name!r} is missing (the file has {' '.join(self.names)})")
        return self.table[:, self.names.index(name)]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError("no such file")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise WaveformError("the file is empty")

    # ngspice ends every row with a newline, so a missing one means the writer was cut off.
    if not text.endswith("\n"):
        raise WaveformError("the last line has no newline, the file looks cut off")
    lines = text[:-1].split("\n")

    # HEADER
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError("line 1 must be a header of vector names starting with 'time'")
    for name in names:
        if _is_number(name):
            raise WaveformError(f"header field {name!r} is a number, the vector names are missing")
    if len(set(names)) != len(names):
        raise WaveformError("the header repeats a vector name")

    # ROWS
    rows = []
    last = len(lines)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            if number == last:
                raise WaveformError(
                    f"the last line has {len(fields)} fields against {len(names)} in the header, "
                    "the file looks cut off")
            raise WaveformError(f"line {number} has {len(fields)} fields against {len(names)} in the header")
        row = []
        for position, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"line {number}, column {names[position]}: {field!r} is not a number")
            if not math.isfinite(value):
                raise WaveformError(f"line {number}, column {names[position]}: {field!r} is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"the file holds {len(rows)} time points, the waveform is missing")
    table = numpy.array(rows, dtype=float)

    # TIME AXIS
    backwards = numpy.flatnonzero(numpy.diff(table[:, 0]) < 0)
    if backwards.size:
        number = int(backwards[0]) + 3
        raise WaveformError(f"time goes backwards at line {number}")

    return Waveform(names, table)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
