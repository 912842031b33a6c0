"""Long model spectra of every corner into one table and one picture.

python3 -m dipsha.sndr RUNS CSV PNG RUN: RUNS is the spec/model folder of a `signoff sim` of the
model bench with DIPSHA_MODEL_SPECTRA=1, one subfolder a corner; RUN names the run in the table.
"""

import csv
import math
import os
import sys

import numpy as np

from .model import LONG_COUNT, LONG_CYCLES, NO_NOISE, logged_value
from .records import RecordError
from .spectrum import sndr_sfdr
from .spectrumplot import plot_spectrum

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
PICTURED = "ss_hot"


def long_samples(folder, name):
    """The held values of one long record that the model bench kept."""
    path = os.path.join(folder, f"{name}.txt")
    try:
        samples = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if samples.shape != (LONG_COUNT,):
        raise RecordError(f"{path}: {samples.size} samples, not {LONG_COUNT}")
    return samples


def image_dbc(samples, signal_bin):
    """Interleaving image at fs/2 - fin against the signal, in dBc."""
    power = np.abs(np.fft.rfft(samples)) ** 2
    return 10 * math.log10(power[samples.size // 2 - signal_bin] / power[signal_bin])


def corner_row(folder, corner, run):
    log = open(os.path.join(folder, "command.log")).read()
    if NO_NOISE in log and not os.path.exists(os.path.join(folder, "long_limits.txt")):
        # recorded as a failure, with its reason
        return {"corner": corner, "sndr_db": "", "sfdr_db": "", "image_dbc": "", "noise_uv": "",
                "run": f"{run}; no figure: {NO_NOISE}"}
    limits = long_samples(folder, "long_limits")
    worst = long_samples(folder, "long_worst")
    sndr, _ = sndr_sfdr(limits, LONG_CYCLES)
    _, sfdr = sndr_sfdr(worst, LONG_CYCLES)
    noise = logged_value(os.path.join(folder, "command.log"), r"^noise_uv = (\S+)$", "noise_uv")
    return {"corner": corner, "sndr_db": f"{sndr:.2f}", "sfdr_db": f"{sfdr:.2f}",
            "image_dbc": f"{image_dbc(limits, LONG_CYCLES):.2f}",
            "noise_uv": f"{noise:.1f}", "run": run}


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m dipsha.sndr RUNS CSV PNG RUN", file=sys.stderr)
        return 2
    runs, table, picture, run = argv[1:]
    try:
        rows = []
        for corner in CORNERS:
            print(f"sndr: long records at {corner}")
            rows.append(corner_row(os.path.join(runs, corner), corner, run))
        samples = long_samples(os.path.join(runs, PICTURED), "long_limits")
        plot_spectrum(samples, LONG_CYCLES, picture,
                      f"Model at {PICTURED}: {LONG_COUNT} samples, gain difference and skew at their limits")
    except (RecordError, OSError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"sndr: {len(rows)} corners written to {table}, spectrum at {PICTURED} in {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
