"""Crossing instants of sampled waveforms."""

import numpy as np

from .records import RecordError


def falling_crossing(time, values, level, start):
    """First instant after `start` at which `values` falls through `level`.

    The instant comes from the cubic through the two samples on each side of the crossing, so it
    does not lean on the simulator's time grid as a straight line between two samples would.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    after = np.nonzero((time[:-1] >= start) & (values[:-1] > level) & (values[1:] <= level))[0]
    if after.size == 0:
        raise RecordError(f"no falling crossing of {level} V after {start:.6g} s")
    index = after[0]
    lower, upper = max(index - 1, 0), min(index + 3, time.size)
    origin = time[index]
    scale = time[index + 1] - origin
    if scale <= 0:
        raise RecordError("time does not advance at the crossing")
    offsets = (time[lower:upper] - origin) / scale
    cubic = np.polynomial.Polynomial.fit(offsets, values[lower:upper] - level, min(3, upper - lower - 1),
                                         domain=[-1, 2], window=[-1, 2])
    roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if not roots:
        raise RecordError("the crossing's cubic has no root between its samples")
    return origin + min(roots) * scale
