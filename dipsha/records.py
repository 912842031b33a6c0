"""Waveform records written by the benches."""

import numpy as np


class RecordError(ValueError):
    """A record is missing, garbled or does not cover what is asked of it."""


def read_wrdata(path, count):
    """Read an ngspice wrdata file holding `count` vectors over one time axis.

    Returns the time axis and a list of `count` value arrays.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise RecordError(f"{path}: expected {2 * count} columns and some rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: values that are not finite")
    time = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(table[:, column], time):
            raise RecordError(f"{path}: vectors on different time axes")
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, [table[:, column + 1] for column in range(0, 2 * count, 2)]


def sample_at(time, values, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise RecordError("no instants to read")
    if np.any(np.diff(time) < -1e-15):
        raise RecordError("time axis runs backwards")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def held_samples(time, bank_x, bank_y, ts0, tck, first, count, read_offset):
    """Held values of samples first .. first+count-1 from the next-stage banks.

    Sample k is taken at ts0 + k*tck, by channel X for even k, and held for one period. Its held
    value is read from its channel's bank at ts0 + (k+1)*tck + read_offset, the instant at which
    the bank samples when read_offset is slightly negative.
    """
    if tck <= 0 or count < 1 or abs(read_offset) >= tck / 2:
        raise RecordError("bad sampling parameters")
    index = np.arange(first, first + count)
    instants = ts0 + (index + 1) * tck + read_offset
    from_x = sample_at(time, bank_x, instants)
    from_y = sample_at(time, bank_y, instants)
    return np.where(index % 2 == 0, from_x, from_y), index
