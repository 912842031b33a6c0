"""Collect the match bench's mismatch samples into one table: python3 -m dipsha.mcrecord RUNS CSV."""

import csv
import os
import re
import sys

FIGURES = ["offset_diff_mv", "gain_diff_pct", "skew_ps", "skew_trim_ps", "skew_signed_ps",
           "trim_step_x_ps", "trim_step_y_ps"]
# printed only by samples whose trimmed record was run
OPTIONAL = ["skew_trimmed_signed_ps"]


def sample_figures(log):
    """Figures that one sample's command log printed, each exactly once (an optional one at most once)."""
    text = open(log).read()
    found = {}
    for name in FIGURES + OPTIONAL:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) > 1 or not values and name not in OPTIONAL:
            raise ValueError(f"{log}: {name} printed {len(values)} times")
        found[name] = float(values[0]) if values else ""
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m dipsha.mcrecord RUNS CSV", file=sys.stderr)
        return 2
    samples = []
    for name in os.listdir(argv[1]) if os.path.isdir(argv[1]) else []:
        match = re.fullmatch(r"(\w+)_sample_(\d+)", name)
        if match:
            samples.append((match.group(1), int(match.group(2)), os.path.join(argv[1], name, "command.log")))
    if not samples:
        print(f"mcrecord: no samples under {argv[1]}", file=sys.stderr)
        return 1
    rows = []
    for corner, sample, log in sorted(samples, key=lambda item: (item[0], item[1])):
        try:
            rows.append({"corner": corner, "sample": sample, **sample_figures(log)})
        except (OSError, ValueError) as error:
            print(f"mcrecord: {error}", file=sys.stderr)
            return 1
    with open(argv[2], "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=["corner", "sample"] + FIGURES + OPTIONAL)
        writer.writeheader()
        writer.writerows(rows)
    print(f"mcrecord: {len(rows)} samples written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
