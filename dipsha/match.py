"""Channel matching bench: per-channel sine fit and the trim step, one transient a sample.

Run by signoff as a command bench once for each corner and mismatch sample. The deck is
bench/match.sp: a 16-sample record, then one trimmed edge of each channel. The skew at the best
trim setting follows from the untrimmed skew and the measured step, so no trimmed record is run.
With DIPSHA_TRIMMED_RECORD=1 (make mc) the trimmed record is run as well where the trim applies,
and its skew is printed beside the computed one.
"""

import os
import re
import subprocess
import sys

from .edges import falling_crossing
from .post import held, timing
from .records import RecordError, read_wrdata
from .sinefit import channel_mismatch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "match.sp")

# S2 opens as its boosted gate falls through about vsum + 0.8 V.
GATE_LEVEL = 0.8


def simulate(folder, name, trim_x, trim_y, step):
    """Run the match deck once in the sample's folder and keep its records under `name`."""
    deck = os.path.join(folder, f"{name}.sp")
    lines = [f"DIPSHA match bench, {name} record", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", f".param trimx={trim_x} trimy={trim_y} tstep={step}",
             f".include {DECK}"]
    # A maximum step given with signoff's --at overrides the deck's; the last .param wins, and
    # the spare one after it keeps ngspice from losing the overridden name.
    if "SIGNOFF_TMAX" in os.environ:
        lines += [f".param tmax={os.environ['SIGNOFF_TMAX']}", ".param match_spare=0"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines + [".end", ""]))
    print(f"match: running the {name} record", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|failed!", result.stdout + result.stderr, re.M):
        raise RecordError(f"ngspice failed in the {name} record; see {name}.log")
    for record in ("held", "timing", "gates"):
        os.replace(os.path.join(folder, f"{record}.txt"), os.path.join(folder, f"{record}_{name}.txt"))


def fit(folder, name):
    """Offset difference, gain difference and skew of one record."""
    record = timing(folder, f"timing_{name}.txt")
    ts0, tck, _, _, fin = record
    samples, index = held(folder, f"held_{name}.txt", record)
    instants = ts0 + index * tck
    even = index % 2 == 0
    return channel_mismatch(instants[even], samples[even], instants[~even], samples[~even], fin)


def trim_steps(time, gate_x, gate_y, ts0, tck, last):
    """Trim step of each channel at S2's gate: (step_x, step_y).

    Samples last-2 (X) and last-1 (Y) close the record with both trim pins low; sample last is
    X's edge with trim_x high and last+1 Y's edge with trim_y high. A step is the delay of the
    trimmed edge against the channel's previous edge, less the two periods between them.
    """
    def edge(gate, sample):
        return falling_crossing(time, gate, GATE_LEVEL, ts0 + sample * tck - 2e-9)

    step_x = edge(gate_x, last) - edge(gate_x, last - 2) - 2 * tck
    step_y = edge(gate_y, last + 1) - edge(gate_y, last - 1) - 2 * tck
    return step_x, step_y


def early_step(skew, step_x, step_y):
    """Trim step of the channel that samples early, which is the one the trim delays.

    A positive skew (Y samples late) is corrected by delaying X, a negative one by delaying Y.
    """
    step = step_x if skew > 0 else step_y
    if step <= 0:
        raise RecordError(f"trim step of {step * 1e12:.3f} ps does not delay its edge")
    return step


def trimmed_skew(skew, step_x, step_y):
    """Skew at the best trim setting: min(|k|, ||k| - s|), s the early channel's step."""
    step = early_step(skew, step_x, step_y)
    return min(abs(skew), abs(abs(skew) - step))


def trim_setting(skew, step_x, step_y):
    """Trim pins (trim_x, trim_y) that the skew calls for, or None where the trim cannot help."""
    if abs(skew) <= early_step(skew, step_x, step_y) / 2:
        return None
    return (1, 0) if skew > 0 else (0, 1)


def measure(folder):
    simulate(folder, "plain", 0, 0, 1)
    ts0, tck, first, count, _ = timing(folder, "timing_plain.txt")
    time, (gate_x, gate_y) = read_wrdata(os.path.join(folder, "gates_plain.txt"), 2)
    step_x, step_y = trim_steps(time, gate_x, gate_y, ts0, tck, first + count)
    offset, gain, skew = fit(folder, "plain")
    print(f"trim_step_x_ps = {step_x * 1e12:.3f}")
    print(f"trim_step_y_ps = {step_y * 1e12:.3f}")
    print(f"skew_signed_ps = {skew * 1e12:.3f}")
    print(f"offset_diff_mv = {abs(offset) * 1e3:.4f}")
    print(f"gain_diff_pct = {abs(gain) * 100:.5f}")
    print(f"skew_ps = {abs(skew) * 1e12:.3f}")
    print(f"skew_trim_ps = {trimmed_skew(skew, step_x, step_y) * 1e12:.3f}")

    if os.environ.get("DIPSHA_TRIMMED_RECORD") == "1":
        setting = trim_setting(skew, step_x, step_y)
        if setting:
            simulate(folder, "trim", *setting, 0)
            _, _, trimmed = fit(folder, "trim")
            print(f"skew_trimmed_signed_ps = {trimmed * 1e12:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder) or "SIGNOFF_HEADER" not in os.environ:
        print("match: run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        measure(folder)
    except (RecordError, OSError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
