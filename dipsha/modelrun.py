"""Runs of the real-number model under Verilator and Icarus."""

import math
import subprocess
from pathlib import Path

import numpy as np

from .records import RecordError

BUILD = Path(__file__).resolve().parents[1] / "build" / "model"
SIMULATORS = ("verilator", "icarus")

KEYS = (
    "tck", "trelease", "first", "count", "ain", "fin", "phin", "vdc", "pin_trim_x", "pin_trim_y",
    "gain_x", "gain_y", "offset_x", "offset_y", "skew_x", "skew_y", "hd2_x", "hd2_y",
    "hd3_x", "hd3_y", "trim_step_x", "trim_step_y", "slew", "tau", "vlin", "thold", "noise",
    "seed")
INTEGER_KEYS = ("first", "count", "pin_trim_x", "pin_trim_y", "seed")


def write_params(path, params):
    """Write a parameter file holding every key of the model exactly once."""
    missing = [key for key in KEYS if key not in params]
    unknown = sorted(set(params) - set(KEYS))
    if missing or unknown:
        raise RecordError(f"model parameters: missing {missing}, unknown {unknown}")
    lines = []
    for key in KEYS:
        value = params[key]
        if key in INTEGER_KEYS:
            if int(value) != value:
                raise RecordError(f"model parameters: {key} = {value} is not a whole number")
            lines.append(f"{key} {int(value)}")
        else:
            if not math.isfinite(value):
                raise RecordError(f"model parameters: {key} = {value} is not finite")
            lines.append(f"{key} {float(value):.17g}")
    Path(path).write_text("\n".join(lines) + "\n")


def command(simulator, params_path, out_path):
    """Command line of one model run."""
    plusargs = [f"+dipsha_params={params_path}", f"+dipsha_out={out_path}"]
    if simulator == "verilator":
        binary = BUILD / "verilator" / "dipsha_model_run"
        line = [str(binary)] + plusargs
    elif simulator == "icarus":
        binary = BUILD / "icarus" / "dipsha_model_run.vvp"
        line = ["vvp", "-n", str(binary)] + plusargs
    else:
        raise RecordError(f"unknown simulator {simulator}")
    if not binary.is_file():
        raise RecordError(f"{binary} is missing: run make model")
    return line


def read_samples(path, first, count):
    """Read `k tsample vout` lines and check that they are samples first .. first+count-1."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    index, instant, value = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError(f"{len(fields)} fields")
            index.append(int(fields[0]))
            instant.append(float(fields[1]))
            value.append(float(fields[2]))
        except ValueError as error:
            raise RecordError(f"{path} line {number}: {error}") from error
    index = np.array(index, dtype=int)
    instant = np.array(instant)
    value = np.array(value)
    if not np.array_equal(index, np.arange(first, first + count)):
        raise RecordError(f"{path}: expected samples {first} to {first + count - 1}, "
                          f"got {index.size} samples")
    if not (np.all(np.isfinite(instant)) and np.all(np.isfinite(value))):
        raise RecordError(f"{path}: values that are not finite")
    return index, instant, value


def run(params, folder, simulator):
    """Run the model under one simulator in its own subfolder; returns k, tsample and vout."""
    work = Path(folder) / simulator
    work.mkdir(parents=True, exist_ok=True)
    params_path = work / "model.par"
    out_path = work / "samples.txt"
    write_params(params_path, params)
    line = command(simulator, params_path, out_path)
    out_path.unlink(missing_ok=True)

    # Run and keep the log beside the samples
    print(f"model: {simulator}, samples {params['first']} to {params['first'] + params['count'] - 1}")
    result = subprocess.run(line, cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RecordError(f"{simulator} run in {work} exited with {result.returncode}: "
                          + " | ".join(last))
    return read_samples(out_path, params["first"], params["count"])


def compare_files(first, second):
    """Fail unless two sample files are identical byte for byte."""
    texts = [Path(path).read_bytes() for path in (first, second)]
    if texts[0] == texts[1]:
        return
    for number, (one, other) in enumerate(zip(texts[0].splitlines(), texts[1].splitlines()), 1):
        if one != other:
            raise RecordError(f"{first} and {second} differ at line {number}")
    raise RecordError(f"{first} and {second} differ in length")


def run_both(params, folder):
    """Run under Verilator and Icarus, fail unless they agree exactly, and return one set."""
    results = [run(params, folder, simulator) for simulator in SIMULATORS]
    compare_files(*(Path(folder) / simulator / "samples.txt" for simulator in SIMULATORS))
    return results[0]
