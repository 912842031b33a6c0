"""Model bench: the real-number model's parameters from block simulations, and its figures.

Run by signoff as a command bench at every corner. Three ngspice runs go side by side in the
corner's folder: the samplers alone (bench/model/sampler.sp), the hold of the loop bench
(bench/include/loop.sp, whose transient, noise and step give the amplifier's part) and the
64-sample transistor record of the sine bench (bench/include/sine.sp). The model is run on the
record's stimulus under Verilator and Icarus, which must agree, and compared with the record.
At ss_hot it also runs the long records for SNDR and SFDR.
"""

import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

from .match import trim_steps, trimmed_skew
from .modelrun import run_both, write_params
from .post import LSB, held, timing
from .records import RecordError, read_wrdata
from .spectrum import sndr_sfdr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {
    "sampler": os.path.join(ROOT, "bench", "model", "sampler.sp"),
    "hold": os.path.join(ROOT, "bench", "include", "loop.sp"),
    "record": os.path.join(ROOT, "bench", "include", "sine.sp"),
}
MC_RECORD = os.path.join(ROOT, "runs", "mc.csv")

BOLTZMANN = 1.380649e-23
CS = 1.0e-12
# S3 closes about 0.5 ns after the ck fall that starts a hold, and the bank is read 50 ps
# before the ck fall that ends it.
HOLD_START = 0.5e-9
READ_AHEAD = 50e-12
# limits of the mismatch rows that the first long record carries
GAIN_LIMIT = 1e-3
SKEW_LIMIT = 6e-12
LONG_COUNT = 8192
LONG_CYCLES = 3967
LONG_WARMUP = 4
FULL_SCALE = 0.6
NOISE_SEED = 20261221
# a channel that samples further from its clock edge is broken (or inverted)
MAX_DELAY = 2e-9
NO_NOISE = "the noise analysis of the hold found no operating point"
# the step in hold starts at 1 ns with a 100 ps edge
STEP_END = 1.15e-9


def simulate(folder, runs):
    """Run the named decks side by side, each in its own subfolder, and wait for all of them."""
    started = {}
    for name in runs:
        where = os.path.join(folder, name)
        os.makedirs(where, exist_ok=True)
        lines = [f"DIPSHA model bench, {name}", f".include {os.environ['SIGNOFF_HEADER']}",
                 f".include {os.environ['SIGNOFF_NETLIST']}"]
        # the loop deck runs the model's part of the hold only when asked
        if name == "hold":
            lines.append(".param modelpart=1")
        lines += [f".include {DECKS[name]}"]
        # A maximum step given with signoff's --at overrides the deck's; the spare .param after it
        # keeps ngspice from losing the overridden name.
        if "SIGNOFF_TMAX" in os.environ:
            lines += [f".param tmax={os.environ['SIGNOFF_TMAX']}", ".param model_spare=0"]
        # The deck's name must differ from every file that the benches include by a bare name
        # (record.sp), because ngspice looks for an include in the run's folder first.
        deck = os.path.join(where, f"model_{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines + [".end", ""]))
        print(f"model: running the {name} simulation", flush=True)
        log = open(os.path.join(where, f"{name}.log"), "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=where, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in started.items():
        process.wait()
        log.close()
        text = open(os.path.join(folder, name, f"{name}.log")).read()
        if process.returncode != 0 or re.search(r"^\s*Error|failed!", text, re.M):
            failed.append(name)
    if failed:
        raise RecordError(f"ngspice failed in the {', '.join(failed)} simulation; see its log")


def logged_value(path, pattern, what):
    """The one number that a log holds in the single group of `pattern`, or RecordError."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    values = re.findall(pattern, text, re.M)
    if len(values) != 1:
        raise RecordError(f"{path}: {what} found {len(values)} times")
    try:
        return float(values[0])
    except ValueError as error:
        raise RecordError(f"{path}: {what} reads {values[0]!r}") from error


def printed(folder, name, figure):
    """A figure that a run printed as 'figure = value', exactly once."""
    return logged_value(os.path.join(folder, name, f"{name}.log"), rf"^{figure}\s*=\s*(\S+)\s*$", figure)


def fit_channel(instants, samples, amplitude, frequency):
    """Gain, offset, delay and the second and third-order terms of one channel's transfer.

    The samples are fitted as o + G*(u + hd2*u^2 + hd3*u^3) with u = amplitude*sin(w*(t + delay)),
    the input as it stood `delay` after each sampling instant.
    """
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(instants), np.sin(omega * instants), np.cos(omega * instants)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    delay = math.atan2(quadrature, in_phase) / omega
    if abs(delay) > MAX_DELAY:
        raise RecordError(f"sampling instant {delay * 1e12:.0f} ps from its clock edge")
    u = amplitude * np.sin(omega * (instants + delay))
    basis = np.column_stack([np.ones_like(u), u, u ** 2, u ** 3])
    (offset, gain, second, third), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    if gain <= 0:
        raise RecordError(f"channel gain of {gain:.4g} from the sampler fit")
    return {"gain": gain, "offset": offset, "skew": delay, "hd2": second / gain, "hd3": third / gain}


def sampler_part(folder):
    """Per-channel transfer of the samplers and the trim steps at S2's gate."""
    where = os.path.join(folder, "sampler")
    ts0, tck, first, count, fin = timing(where)
    samples, index = held(where, record=(ts0, tck, first, count, fin))
    amplitude = stimulus_amplitude(where)
    instants = ts0 + index * tck
    channels = {}
    for name, parity in (("x", 0), ("y", 1)):
        mine = index % 2 == parity
        channels[name] = fit_channel(instants[mine], samples[mine], amplitude, fin)
    time, (gate_x, gate_y) = read_wrdata(os.path.join(where, "gates.txt"), 2)
    step_x, step_y = trim_steps(time, gate_x, gate_y, ts0, tck, first + count)
    return channels, step_x, step_y


def stimulus_amplitude(where):
    """Differential peak of the sine that a run's stimulus applied."""
    _, (amplitude,) = read_wrdata(os.path.join(where, "amplitude.txt"), 1)
    return amplitude[0]


def settling_part(folder, channel):
    """Slew rate, linear time constant and linear range from one channel's step in hold."""
    time, (output, _) = read_wrdata(os.path.join(folder, "hold", f"step{channel}"), 2)
    final = output[-1]
    error = np.abs(output - final)
    tail = time > time[-1] - 1e-9
    if not np.any(error > 0.1) or np.ptp(output[tail]) > 1e-4:
        raise RecordError(f"the step in hold of channel {'XY'[channel]} does not settle")
    # The series step lifts the outputs at once through the load's capacitance; what the
    # amplifier then does with its current is the slewing.
    recovery = time[1:] > STEP_END
    slope = np.abs(np.diff(output) / np.diff(time))[recovery]
    slew = slope.max()

    def last_above(level):
        above = np.nonzero(error > level)[0]
        return time[above[-1]]

    tau = (last_above(1e-4) - last_above(1e-2)) / math.log(100)
    if tau <= 0:
        raise RecordError(f"no settling time constant in channel {'XY'[channel]}'s step")
    return slew, tau


def noise_converged(folder, channel):
    """Whether the noise analysis of a channel's hold found its operating point by stepping.

    Where gmin and source stepping both fail, ngspice falls back to a transient operating point,
    which leaves the clocked part of the deck somewhere else and the noise figure meaningless.
    """
    text = open(os.path.join(folder, "hold", "hold.log")).read().replace("\r", "\n")
    start = text.find(f"channel {channel} feedback factor")
    end = text.find(f"channel {channel} output noise")
    if start < 0 or end < start:
        raise RecordError(f"the hold's log shows no noise analysis of channel {'XY'[channel]}")
    return "source stepping failed" not in text[start:end]


def echoed_noise(folder, channel):
    """Output noise of a channel's hold, V rms, as the loop deck echoed it."""
    return logged_value(os.path.join(folder, "hold", "hold.log"), rf"^channel {channel} output noise (\S+) V rms\s*$",
                        f"channel {'XY'[channel]}'s noise")


def hold_part(folder, temperature):
    """The amplifier's part: loop gain, offsets, noise and settling in hold."""
    hold = {}
    # A noise analysis without its operating point gives no noise figure; the agreement, which
    # runs the model with its noise off, does not need one.
    converged = all(noise_converged(folder, channel) for channel in (0, 1))
    if not converged:
        print(f"model: {NO_NOISE}, so this corner has no noise figure")
    for name, channel in (("x", 0), ("y", 1)):
        loop = 10 ** (printed(folder, "hold", f"loop_{name}_db") / 20)
        beta = printed(folder, "hold", f"beta_{name}")
        amplifier_noise = echoed_noise(folder, channel)
        sampling_noise = 2 * BOLTZMANN * (temperature + 273.15) / (beta * CS)
        slew, tau = settling_part(folder, channel)
        hold[name] = {
            "gain": loop / (1 + loop),
            "offset": printed(folder, "hold", f"offset_{name}_mv") * 1e-3,
            "noise": math.sqrt(amplifier_noise ** 2 + sampling_noise) if converged else None,
            "slew": slew,
            "tau": tau,
        }
    return hold


def parameters(sampler, hold, step_x, step_y, tck):
    """Model parameters of this corner, with the record's stimulus still to be set."""
    slew = min(hold["x"]["slew"], hold["y"]["slew"])
    tau = max(hold["x"]["tau"], hold["y"]["tau"])
    params = {"tck": tck, "pin_trim_x": 0, "pin_trim_y": 0, "trim_step_x": step_x, "trim_step_y": step_y,
              "slew": slew, "tau": tau, "vlin": slew * tau, "thold": tck - HOLD_START - READ_AHEAD,
              "noise": None if hold["x"]["noise"] is None else max(hold["x"]["noise"], hold["y"]["noise"]),
              "seed": NOISE_SEED}
    for name in ("x", "y"):
        params[f"gain_{name}"] = sampler[name]["gain"] * hold[name]["gain"]
        params[f"offset_{name}"] = hold[name]["offset"]
        params[f"skew_{name}"] = sampler[name]["skew"]
        params[f"hd2_{name}"] = sampler[name]["hd2"]
        params[f"hd3_{name}"] = sampler[name]["hd3"]
    return params


def with_stimulus(params, ts0, first, count, amplitude, frequency):
    """The parameters with a sine stimulus whose sample 0 is taken at ts0."""
    return {**params, "trelease": ts0 - 1.25 * params["tck"], "first": first, "count": count,
            "ain": amplitude, "fin": frequency, "phin": 0.0, "vdc": 0.0}


def with_mismatch(params, gain_difference, skew_difference):
    """The parameters with the channels' gains and skews spread to the given differences.

    Each difference is set about the channels' mean, in the direction of their own difference.
    """
    spread = dict(params)
    for key, difference in (("gain", gain_difference), ("skew", skew_difference)):
        mean = (params[f"{key}_x"] + params[f"{key}_y"]) / 2
        sign = 1.0 if params[f"{key}_x"] >= params[f"{key}_y"] else -1.0
        scale = mean if key == "gain" else 1.0
        spread[f"{key}_x"] = mean + sign * difference * scale / 2
        spread[f"{key}_y"] = mean - sign * difference * scale / 2
    return spread


def worst_mismatch_run(path, frequency):
    """Gain difference, trimmed skew and sample of the recorded mismatch run with the largest image."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"mismatch record: {error}") from error
    if not rows:
        raise RecordError(f"{path} holds no mismatch run")
    worst = None
    for row in rows:
        try:
            gain = float(row["gain_diff_pct"]) / 100
            skew = float(row["skew_trim_ps"]) * 1e-12
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: unreadable row {row}") from error
        image = math.hypot(gain, 2 * math.pi * frequency * skew)
        if worst is None or image > worst[0]:
            worst = (image, gain, skew, row.get("sample"))
    return worst[1:]


def long_record(params, folder, name):
    """SNDR and SFDR of an 8192-sample record of 3967 cycles on the model, kept in NAME.txt."""
    tck = params["tck"]
    frequency = LONG_CYCLES / (LONG_COUNT * tck)
    run = with_stimulus(params, (LONG_WARMUP + 0.5) * tck + 50e-12, 16, LONG_COUNT, FULL_SCALE, frequency)
    _, _, samples = run_both(run, os.path.join(folder, name))
    np.savetxt(os.path.join(folder, f"{name}.txt"), samples, header="held value V")
    return sndr_sfdr(samples, LONG_CYCLES)


def long_records(params, step_x, step_y, worst, folder):
    """The two long records: the mismatch rows' limits, then the worst recorded mismatch run.

    The first run keeps the channels' own gain difference and trimmed skew where they exceed the
    limits, so a circuit that misses them on its own still shows it.
    """
    own_skew = trimmed_skew(params["skew_y"] - params["skew_x"], step_x, step_y)
    own_gain = abs(params["gain_x"] - params["gain_y"]) / ((params["gain_x"] + params["gain_y"]) / 2)
    limits = with_mismatch(params, max(GAIN_LIMIT, own_gain), max(SKEW_LIMIT, own_skew))
    sndr, _ = long_record(limits, folder, "long_limits")
    print(f"sndr_db = {sndr:.3f}")
    gain, skew, sample = worst
    print(f"model: worst recorded mismatch run is sample {sample}, {gain * 100:.4f} % and {skew * 1e12:.2f} ps")
    sndr_worst, sfdr = long_record(with_mismatch(params, gain, skew), folder, "long_worst")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sndr_worst_db = {sndr_worst:.3f}")


def measure(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    # make sndr asks for the long records at every corner, without the transistor record
    spectra = os.environ.get("DIPSHA_MODEL_SPECTRA") == "1"
    worst = None
    if corner == "ss_hot" or spectra:
        # read before the simulations, so that a missing record fails at once
        worst = worst_mismatch_run(MC_RECORD, LONG_CYCLES * 60e6 / LONG_COUNT)
    simulate(folder, ["sampler", "hold"] if spectra else ["sampler", "hold", "record"])

    sampler, step_x, step_y = sampler_part(folder)
    hold = hold_part(folder, temperature)
    _, tck, _, _, _ = timing(os.path.join(folder, "sampler"))
    params = parameters(sampler, hold, step_x, step_y, tck)
    for name in ("x", "y"):
        print(f"gain_{name} = {params[f'gain_{name}']:.6f}")
        print(f"offset_{name}_mv = {params[f'offset_{name}'] * 1e3:.4f}")
        print(f"skew_{name}_ps = {params[f'skew_{name}'] * 1e12:.3f}")
        print(f"hd3_{name} = {params[f'hd3_{name}']:.5g}")
    print(f"trim_step_x_ps = {step_x * 1e12:.3f}")
    print(f"trim_step_y_ps = {step_y * 1e12:.3f}")
    print(f"slew_v_us = {params['slew'] * 1e-6:.1f}")
    print(f"tau_ps = {params['tau'] * 1e12:.1f}")
    # The noise is an estimate: .noise of the hold plus the sampling kT/C, since ngspice's
    # devices are silent in a transient.
    if params["noise"] is not None:
        print(f"noise_uv = {params['noise'] * 1e6:.1f}")
        write_params(os.path.join(folder, "model.par"), {**with_stimulus(params, 0.0, 0, 1, 0.0, 1.0),
                                                         "trelease": tck})

    if not spectra:
        agreement(params, folder)
    if worst is not None:
        if params["noise"] is None:
            raise RecordError("the long records need the noise of the hold, which this corner lacks")
        long_records(params, step_x, step_y, worst, folder)


def agreement(params, folder):
    """RMS difference of the model from the transistor record, noise off since the transistors are silent."""
    where = os.path.join(folder, "record")
    ts0, tck, first, count, fin = timing(where)
    transistor, index = held(where, record=(ts0, tck, first, count, fin))
    quiet = dict(with_stimulus(params, ts0, first, count, stimulus_amplitude(where), fin), noise=0.0)
    model_index, _, model = run_both(quiet, os.path.join(folder, "agree"))
    if not np.array_equal(model_index, index):
        raise RecordError("the model's samples are not the record's")
    print(f"agree_lsb = {math.sqrt(np.mean((model - transistor) ** 2)) / LSB:.4f}")
    np.savetxt(os.path.join(folder, "agree.txt"), np.column_stack([index, transistor, model]),
               header="sample, transistor held value V, model held value V")


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    if not folder or not os.path.isdir(folder) or any(name not in os.environ for name in needed):
        print("model: run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP",
              file=sys.stderr)
        return 2
    try:
        measure(folder)
    except (RecordError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
