"""Simulation records."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A simulation record that is missing, incomplete or garbled."""


def read_table(path, columns):
    """Read the named columns of an ngspice wrdata table.

    The table must be written with wr_singlescale and wr_vecnames set, so
    line 1 holds the vector names and every later line one row of numbers.
    Returns a dict from each requested name to a float array.
    """
    path = Path(path)
    if isinstance(columns, str):
        columns = [columns]

    # read the file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text table") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    lines = text.splitlines()

    # check the header
    if not lines or not lines[0].split():
        raise RecordError(f"{path}, line 1: empty table, no vector names")
    names = lines[0].split()
    if _is_number(names[0]):
        raise RecordError(
            f"{path}, line 1: numbers where the vector names should be "
            "(write the table with wr_vecnames set)"
        )

    # find the columns
    positions = {}
    for column in columns:
        matches = [i for i, name in enumerate(names) if name == column]
        if not matches:
            matches = [i for i, name in enumerate(names) if name.lower() == column.lower()]
        if not matches:
            raise RecordError(
                f"{path}, line 1: no column {column!r} among {' '.join(names)}"
            )
        if len(matches) > 1:
            raise RecordError(f"{path}, line 1: column {column!r} appears {len(matches)} times")
        positions[column] = matches[0]

    # drop trailing blank lines
    while len(lines) > 1 and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise RecordError(f"{path}: empty table, no rows after the vector names on line 1")

    # parse every row
    width = len(names)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise RecordError(f"{path}, line {number}: blank line inside the table")
        if len(fields) != width:
            raise RecordError(
                f"{path}, line {number}: {len(fields)} fields where the header has {width} "
                "(truncated or ragged row)"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise RecordError(f"{path}, line {number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            bad = next(field for field in fields if not math.isfinite(float(field)))
            raise RecordError(f"{path}, line {number}: {bad!r} is not a finite number")
        rows.append(values)

    table = np.array(rows, dtype=float)
    return {column: table[:, position].copy() for column, position in positions.items()}


def sample_codes(time, bits, t_first, period, count, threshold):
    """Sample bit waveforms (LSB first) at t_first + k * period into integer codes.

    Each waveform is interpolated linearly at the sampling instant and read
    as 1 above threshold.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise RecordError("the time vector needs at least two points")
    if not np.all(np.isfinite(time)):
        raise RecordError("the time vector holds a non-finite value")
    steps = np.diff(time)
    if np.any(steps < 0):
        point = int(np.argmax(steps < 0)) + 1
        raise RecordError(f"time runs backwards at point {point}")
    if count < 1:
        raise ValueError(f"count must be at least 1, not {count}")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")

    # check the waveforms
    if len(bits) == 0:
        raise RecordError("no bit waveforms given")
    waves = []
    for weight, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise RecordError(
                f"bit {weight} has {wave.size} points where time has {time.size}"
            )
        if not np.all(np.isfinite(wave)):
            raise RecordError(f"bit {weight} holds a non-finite value")
        waves.append(wave)

    # place the sampling instants
    instants = t_first + period * np.arange(count)
    slack = 1e-6 * period
    if instants[0] < time[0] - slack:
        raise RecordError(
            f"the first sample at {instants[0]:.6g} s lies before the record "
            f"starts at {time[0]:.6g} s"
        )
    if instants[-1] > time[-1] + slack:
        last = int(np.argmax(instants > time[-1] + slack))
        raise RecordError(
            f"the record ends at {time[-1]:.6g} s, before sample {last} at "
            f"{instants[last]:.6g} s (of {count} samples)"
        )
    instants = np.clip(instants, time[0], time[-1])

    # read each bit
    codes = np.zeros(count, dtype=np.int64)
    for weight, wave in enumerate(waves):
        level = np.interp(instants, time, wave)
        codes |= (level > threshold).astype(np.int64) << weight
    return codes


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
