import math
import re
from pathlib import Path

import numpy as np

MIN_ROWS = 20
STOP_TOLERANCE = 1e-6
UNITS = {"frequency": "Hz", "time": "s"}


class MeasureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None


def _lines(path):
    text = read_text(path)
    if not text:
        raise MeasureError(f"{path}: empty")

    # ngspice ends every line with a newline, so a file without one was cut inside its last value
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: no newline after the last line, the file was cut short")
    lines = text.rstrip("\n").split("\n")
    if lines == [""]:
        raise MeasureError(f"{path}: empty")
    return lines


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: non-finite value '{text}'")
    return value


def read_scalars(path, names):
    values = {}
    for number, line in enumerate(_lines(path), 1):
        where = f"{path}:{number}"
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{where}: expected 'name = value', got '{line.strip()}'")
        if match[1] in values:
            raise MeasureError(f"{where}: '{match[1]}' given twice")
        values[match[1]] = _number(match[2], where)

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_table(path, scale, names, stop, complex_values=False, start=None):
    """Read a wrdata file and return the scale and a dict of the named vectors.

    A complex vector is written as two adjacent columns of the same name
    (real, imaginary). The scale must end at stop, and begin at start where
    the deck states it, in Hz or s.
    """
    lines, header = _header(path, scale)

    # group the header into vectors
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in columns or name == scale:
            raise MeasureError(f"{path}: column '{name}' appears more than once")
        columns[name] = (index, width)
        index += width

    wanted = 2 if complex_values else 1
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no column '{name}'")
        if columns[name][1] != wanted:
            kind = "complex" if complex_values else "real"
            raise MeasureError(f"{path}: column '{name}' is not {kind}")

    data = _rows(path, lines, len(header), MIN_ROWS, scale, stop, start)
    x = data[:, 0]

    vectors = {}
    for name in names:
        index, width = columns[name]
        vectors[name] = data[:, index] + 1j * data[:, index + 1] if width == 2 else data[:, index]
    return x, vectors


def read_last_row(path, scale, stop):
    """Read a wrdata file of real vectors and return the last row as a dict by lower-case name.

    Columns whose name holds '#' (branch currents, device-internal nodes) are
    left out. A write of all vectors lists the scale once more, and that copy
    is dropped too.
    """
    lines, header = _header(path, scale)

    # columns to keep
    columns = {}
    for index, name in enumerate(header[1:], 1):
        name = name.lower()
        if "#" in name or name == scale:
            continue
        if name in columns:
            raise MeasureError(f"{path}: column '{name}' appears more than once")
        columns[name] = index

    data = _rows(path, lines, len(header), 2, scale, stop)
    return {name: float(data[-1, index]) for name, index in columns.items()}


def _header(path, scale):
    lines = _lines(path)
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: header must start with '{scale}', got '{lines[0].strip()[:40]}'")
    return lines, header


def _rows(path, lines, width, minimum, scale, stop, start=None):
    """Parse the rows under the header, check their count and that the scale rises from start to stop."""
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        rows.append([_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum} needed")
    data = np.array(rows)

    x = data[:, 0]
    steps = np.nonzero(np.diff(x) <= 0)[0]
    if steps.size:
        raise MeasureError(f"{path}:{steps[0] + 3}: {scale} does not increase")
    if start is not None:
        _check_edge(path, scale, "starts", x[0], start)
    _check_edge(path, scale, "ends", x[-1], stop)
    return data


def _check_edge(path, scale, edge, value, wanted):
    if abs(value - wanted) <= STOP_TOLERANCE * abs(wanted):
        return
    unit = UNITS.get(scale, "")

    # a factor of 1e3, 1e6 and so on is an axis written in another unit (MHz, us), not a run cut short
    if value > 0 and wanted > 0:
        exponent = 3 * round(math.log10(value / wanted) / 3)
        if exponent and math.isclose(value / wanted, 10.0 ** exponent, rel_tol=STOP_TOLERANCE):
            raise MeasureError(f"{path}: {scale} {edge} at {value:.9g}, 1e{exponent} times the deck's "
                               f"{wanted:.9g} {unit}, so the axis is in the wrong unit")
    raise MeasureError(f"{path}: {scale} {edge} at {value:.9g}, the deck sets {wanted:.9g} {unit}")
