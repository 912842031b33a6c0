"""Post-processing of the DIPSHA benches: python3 -m dipsha.post BENCH [FOLDER]."""

import os
import sys

import numpy as np

from .records import RecordError, held_samples, read_wrdata
from .settling import settling_error
from .spectrum import sndr_sfdr

# Read each bank as its bottom plates start to open, 50 ps before the 50 % point of their edge,
# because what the next stage keeps is fixed there; a read after the opening adds the next
# stage's own switch charge.
READ_OFFSET = -50e-12
LSB = 1.2 / 1024
COHERENCE = 1e-6


def timing(folder, name="timing.txt"):
    """Record timing that the deck wrote: ts0, tck, first, count, fin."""
    _, (ts0, tck, first, count, fin) = read_wrdata(os.path.join(folder, name), 5)
    return ts0[0], tck[0], int(round(first[0])), int(round(count[0])), fin[0]


def held(folder, name="held.txt", record=None):
    """Held values of the record from the next-stage banks, with their sample indices.

    The banks are read on the stimulus's own time axis (the deck's tw, in ns), which stands
    still inside the pauses of a reference run, so that paused and unpaused runs are read at the
    same edges.
    """
    ts0, tck, first, count, _ = record or timing(folder)
    _, (bank_x, bank_y, warped) = read_wrdata(os.path.join(folder, name), 3)
    return held_samples(warped * 1e-9, bank_x, bank_y, ts0, tck, first, count, READ_OFFSET)


def sine(folder):
    ts0, tck, first, count, fin = timing(folder)
    cycles = fin * count * tck
    signal_bin = int(round(cycles))
    if abs(cycles - signal_bin) > COHERENCE:
        raise RecordError(f"input at {fin:.6g} Hz is not coherent with {count} samples ({cycles:.4f} cycles)")
    samples, _ = held(folder, record=(ts0, tck, first, count, fin))
    np.savetxt(os.path.join(folder, "samples.txt"), samples, header="held differential output, V")
    sndr, sfdr = sndr_sfdr(samples, signal_bin)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")


def settle(folder):
    record = timing(folder)
    fast, _ = held(folder, "held_fast.txt", record)
    slow, _ = held(folder, "held_slow.txt", record)
    print(f"err_mv = {1e3 * settling_error(fast, slow):.4f}")


def startup(folder):
    ts0, tck, first, count, fin = timing(folder)
    _, (ramp,) = read_wrdata(os.path.join(folder, "ramp.txt"), 1)
    samples, index = held(folder, record=(ts0, tck, first, count, fin))
    ready = ready_time(samples, index, ts0, tck, LSB)
    print(f"ready_ns = {(ready - ramp[0]) * 1e9:.2f}")


def settled_from(samples, index, band, tail=16, drift=0.1 * LSB):
    """First sample from which every held value stays within band of its channel's final value.

    The final value of a channel is the mean of its samples among the record's last `tail`, which
    must all lie within `drift` of each other, or the record is too short to show the settling.
    """
    if index.size < tail + 2:
        raise RecordError("record too short to show settling")
    late = None
    for channel in (0, 1):
        mine = index % 2 == channel
        values = samples[mine]
        taken = index[mine]
        ending = values[taken >= index[-tail]]
        if np.ptp(ending) > drift:
            raise RecordError(f"channel {'XY'[channel]} drifts by {np.ptp(ending) * 1e3:.3f} mV over the last {tail} samples")
        final = ending.mean()
        outside = np.nonzero(np.abs(values - final) > band)[0]
        first_inside = taken[outside[-1] + 1] if outside.size else taken[0]
        late = first_inside if late is None else max(late, first_inside)
    return late


def ready_time(samples, index, ts0, tck, band):
    """Instant from which every held value stays within band, from the end of its hold phase."""
    return ts0 + (settled_from(samples, index, band) + 1) * tck


def settlepoint(folder):
    """Sample after release from which a DC record stays within 0.05 LSB (records start there)."""
    ts0, tck, first, count, fin = timing(folder)
    samples, index = held(folder, record=(ts0, tck, first, count, fin))
    print(f"settled_sample = {settled_from(samples, index, 0.05 * LSB)}")


BENCHES = {"sine": sine, "settle": settle, "startup": startup, "settlepoint": settlepoint}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m dipsha.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"post: no run folder ({folder!r})", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except RecordError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
