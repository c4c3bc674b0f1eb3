from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# READING

def read_waveform(path, names=None, scale="time"):
    path = Path(path)
    lines = _split_lines(path)
    header, rows = lines[0][1], lines[1:]

    if header[0] != scale:
        raise WaveformError(f"{path}: first column is '{header[0]}', expected '{scale}'")
    duplicated = sorted({name for name in header if header.count(name) > 1})
    if duplicated:
        raise WaveformError(f"{path}: duplicated column names: {', '.join(duplicated)}")
    if names is not None:
        names = [names] if isinstance(names, str) else list(names)
        missing = [name for name in names if name not in header]
        if missing:
            raise WaveformError(f"{path}: missing columns: {', '.join(missing)}")
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    table = np.array([_parse_row(path, number, fields, header) for number, fields in rows])
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    steps = np.diff(table[:, 0])
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        row = bad[0] + 1
        raise WaveformError(
            f"{path}: {scale} is not strictly increasing at line {rows[row][0]} "
            f"({table[row, 0]:.7e} after {table[row - 1, 0]:.7e})")

    keep = header if names is None else [scale] + [name for name in names if name != scale]
    return {name: table[:, header.index(name)].copy() for name in keep}


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise WaveformError(f"{path}: is a directory, not a file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None


def _split_lines(path):
    text = read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    return lines


def _parse_row(path, number, fields, header):
    if len(fields) != len(header):
        raise WaveformError(
            f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
    values = []
    for name, field in zip(header, fields):
        try:
            value = float(field)
        except ValueError:
            raise WaveformError(
                f"{path}: line {number}: '{field}' in column '{name}' is not a number") from None
        if not np.isfinite(value):
            raise WaveformError(f"{path}: line {number}: NaN or infinity in column '{name}'")
        values.append(value)
    return values


# WINDOW

def window(data, t_start, t_stop=None):
    if not data:
        raise WaveformError("window of an empty waveform")

    # The scale is the first column, as read_waveform returns it.
    scale = next(iter(data.values()))
    if t_stop is None:
        t_stop = scale[-1]
    if not t_start < t_stop:
        raise WaveformError(f"window start {t_start:.6g} is not before its stop {t_stop:.6g}")
    if t_start < scale[0] or t_stop > scale[-1]:
        raise WaveformError(
            f"window {t_start:.6g} to {t_stop:.6g} lies outside the data "
            f"({scale[0]:.6g} to {scale[-1]:.6g})")

    keep = (scale >= t_start) & (scale <= t_stop)
    if np.count_nonzero(keep) < 2:
        raise WaveformError(
            f"window {t_start:.6g} to {t_stop:.6g} holds fewer than two rows")
    return {name: values[keep] for name, values in data.items()}


# OPERATING-POINT VALUES

def read_values(path, names=None):
    """Lines of 'name value' as a deck's echo writes them."""
    path = Path(path)
    values = {}
    for number, fields in _split_lines(path):
        if len(fields) != 2:
            raise WaveformError(f"{path}: line {number} is not 'name value'")
        name, field = fields
        try:
            value = float(field)
        except ValueError:
            raise WaveformError(f"{path}: line {number}: '{field}' for '{name}' is not a number") from None
        if not np.isfinite(value):
            raise WaveformError(f"{path}: line {number}: NaN or infinity for '{name}'")
        if name in values:
            raise WaveformError(f"{path}: '{name}' is given twice")
        values[name] = value
    if names is not None:
        missing = [name for name in names if name not in values]
        if missing:
            raise WaveformError(f"{path}: missing values: {', '.join(missing)}")
    return values
