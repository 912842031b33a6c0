"""DIPSHA datasheet plots."""

import csv
import io
import os
import sys

import numpy as np
from matplotlib.figure import Figure

from .config import Configuration
from .post import READ_OFFSET, held, timing
from .records import RecordError, read_wrdata

CONFIG = "signoff/dipsha.toml"
SIZE = (8, 4.5)
DPI = 100

MC_COLUMNS = ["corner", "sample", "offset_diff_mv", "gain_diff_pct", "skew_ps", "skew_trim_ps",
              "skew_signed_ps", "trim_step_x_ps", "trim_step_y_ps", "skew_trimmed_signed_ps"]
OPTIONAL = {"skew_trimmed_signed_ps"}


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    return value


def read_mc(path):
    """Mismatch runs of make mc, one dict of numbers a sample (None where a figure is optional)."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            table = list(reader)
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if header != MC_COLUMNS:
        raise RecordError(f"{path}: columns {header}, expected {MC_COLUMNS}")
    if not table:
        raise RecordError(f"{path}: no samples")
    samples = []
    for number, line in enumerate(table, start=2):
        where = f"{path}:{number}"
        if None in line:
            raise RecordError(f"{where}: more fields than columns")
        sample = {"corner": line["corner"]}
        for name in MC_COLUMNS[1:]:
            text = (line[name] or "").strip()
            sample[name] = None if name in OPTIONAL and text == "" else finite(text, where)
        samples.append(sample)
    return samples


def trimmed_signed(sample):
    """Signed skew at the best trim setting: the early channel is delayed by its step where that helps."""
    skew = sample["skew_signed_ps"]
    step = sample["trim_step_x_ps"] if skew > 0 else sample["trim_step_y_ps"]
    residual = skew - step if skew > 0 else skew + step
    return residual if abs(residual) < abs(skew) else skew


def save(figure, png):
    """Write a figure as PNG, or return its bytes when png is None."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    if png is None:
        return buffer.getvalue()
    with open(png, "wb") as handle:
        handle.write(buffer.getvalue())
    return None


def mc_skew_offset(samples, limits, png=None):
    """Signed skew and offset difference of every mismatch run, with the limits."""
    index = np.array([sample["sample"] for sample in samples])
    skew = np.array([sample["skew_signed_ps"] for sample in samples])
    trimmed = np.array([trimmed_signed(sample) for sample in samples])
    measured = [(sample["sample"], sample["skew_trimmed_signed_ps"]) for sample in samples
                if sample["skew_trimmed_signed_ps"] is not None]
    offset = np.array([sample["offset_diff_mv"] for sample in samples])

    figure = Figure(figsize=SIZE, dpi=DPI)
    left, right = figure.subplots(1, 2)

    # skew, untrimmed and at the best trim setting
    left.plot(index, skew, "o", color="C0", label="trim pins low")
    left.plot(index, trimmed, "x", color="C1", label="best trim setting, computed")
    if measured:
        left.plot(*zip(*measured), "+", color="C3", markersize=10, label="trimmed record")
    for level, color, text in ((limits["skew"], "C0", "untrimmed limit"), (limits["skew_trim"], "C1", "trimmed limit")):
        left.axhline(level, color=color, linestyle="--", linewidth=1)
        left.axhline(-level, color=color, linestyle="--", linewidth=1)
        left.text(index.min(), level, text, color=color, fontsize=7, va="bottom")
    left.axhline(0, color="0.6", linewidth=0.5)
    left.set_xlabel("mismatch run")
    left.set_ylabel("skew of Y against X (ps)")
    left.set_title("sampling skew", fontsize=10)
    left.legend(fontsize=7, loc="lower right")

    # offset difference
    right.plot(index, offset, "o", color="C2")
    right.axhline(limits["offset_diff"], color="C3", linestyle="--", linewidth=1)
    right.text(index.min(), limits["offset_diff"], "limit", color="C3", fontsize=7, va="bottom")
    if "offset_diff_stretch" in limits:
        right.axhline(limits["offset_diff_stretch"], color="0.5", linestyle=":", linewidth=1)
        right.text(index.min(), limits["offset_diff_stretch"], "stretch", color="0.5", fontsize=7, va="bottom")
    right.set_ylim(0, 1.1 * max(limits["offset_diff"], offset.max()))
    right.set_xlabel("mismatch run")
    right.set_ylabel("offset difference, output (mV)")
    right.set_title("channel offset difference", fontsize=10)

    figure.tight_layout()
    return save(figure, png)


def worst_hold(fast, slow):
    """Position of the held value that differs most from its reference."""
    errors = np.abs(np.asarray(fast) - np.asarray(slow))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise RecordError("no held values to compare")
    return int(np.argmax(errors))


def after_pauses(warped, values):
    """The last point at each instant of warped time, so a paused run reads as settled."""
    rounded = np.round(np.asarray(warped), 6)
    keep = np.append(rounded[1:] > rounded[:-1], True)
    return np.asarray(warped)[keep], np.asarray(values)[keep]


def settle_wave(folder, limit_mv, png=None):
    """Differential output over the measured hold with the largest settling error.

    The reference run stands still in warped time while it is paused, so its output is taken at
    the end of each pause, where that hold has settled fully.
    """
    record = timing(folder)
    ts0, tck, _, _, _ = record
    fast_held, index = held(folder, "held_fast.txt", record)
    slow_held, _ = held(folder, "held_slow.txt", record)
    errors = fast_held - slow_held
    worst = worst_hold(fast_held, slow_held)
    sample = int(index[worst])

    _, (fast, fast_tw) = read_wrdata(os.path.join(folder, "out_fast.txt"), 2)
    _, (slow, slow_tw) = read_wrdata(os.path.join(folder, "out_slow.txt"), 2)
    slow_tw, slow = after_pauses(slow_tw, slow)

    start = (ts0 + sample * tck) * 1e9
    end = (ts0 + (sample + 1) * tck) * 1e9
    read = end + READ_OFFSET * 1e9
    inside = (fast_tw >= start) & (fast_tw <= read)
    if np.count_nonzero(inside) < 20:
        raise RecordError(f"{folder}: the output record does not cover the hold of sample {sample}")
    time = fast_tw[inside] - start
    reference = np.interp(read, slow_tw, slow)
    settled = np.interp(fast_tw[inside], slow_tw, slow)

    figure = Figure(figsize=SIZE, dpi=DPI)
    top, bottom = figure.subplots(2, 1, sharex=True)
    channel = "X" if sample % 2 == 0 else "Y"

    # output of both runs
    top.plot(time, settled, color="0.6", linewidth=2.5, label="paused reference")
    top.plot(time, fast[inside], color="C0", linewidth=1, label="at speed")
    top.set_ylabel("voutp - voutn (V)")
    top.set_title(f"hold of channel {channel} (sample {sample} after release)", fontsize=10)
    top.legend(fontsize=7, loc="center right")
    pause = 0.75 * tck * 1e9
    for axes in (top, bottom):
        axes.axvline(pause, color="0.5", linestyle=":", linewidth=1)
    top.text(pause - 0.1, top.get_ylim()[0] + 0.05, "reference paused here", color="0.4", fontsize=7, ha="right")

    # error against the settled reference
    error = 1e3 * (fast[inside] - reference)
    bottom.plot(time, error, color="C0", linewidth=1)
    bottom.axhspan(-limit_mv, limit_mv, color="C2", alpha=0.15)
    bottom.axhline(limit_mv, color="C2", linestyle="--", linewidth=1)
    bottom.axhline(-limit_mv, color="C2", linestyle="--", linewidth=1)
    bottom.text(0.2, limit_mv, f"limit {limit_mv} mV", color="C2", fontsize=7, va="bottom")
    bottom.axvline(read - start, color="C3", linestyle=":", linewidth=1)
    bottom.plot([read - start], [1e3 * errors[worst]], "o", color="C3")
    bottom.text(read - start - 0.2, -2.6, f"read: {1e3 * errors[worst]:.3f} mV", color="C3", fontsize=7, ha="right")
    bottom.set_ylim(-3, 3)
    bottom.set_xlim(0, read - start)
    bottom.set_xlabel("time from the sampling edge that starts the hold (ns)")
    bottom.set_ylabel("error (mV)")

    figure.tight_layout()
    return save(figure, png)


def limits(config):
    """Limits that the matching plot draws, from the configuration's rows."""
    found = {}
    for name in ("skew", "skew_trim", "offset_diff", "offset_diff_stretch"):
        row = config.row(name)
        if "max" not in row:
            raise RecordError(f"row {name} has no max")
        found[name] = float(row["max"])
    return found


def main(argv):
    usage = "usage: python3 -m dipsha.plots mc MC_CSV PNG | settle RUN_FOLDER PNG"
    if len(argv) != 4 or argv[1] not in ("mc", "settle"):
        print(usage, file=sys.stderr)
        return 2
    try:
        config = Configuration(CONFIG)
        if argv[1] == "mc":
            print(f"plots: matching runs from {argv[2]}")
            mc_skew_offset(read_mc(argv[2]), limits(config), argv[3])
        else:
            print(f"plots: settling waveform from {argv[2]}")
            row = config.row("settling")
            settle_wave(argv[2], float(row["max"]), argv[3])
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {argv[3]} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
