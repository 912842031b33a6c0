import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dipsha import modelrun
from dipsha.records import RecordError
from dipsha.spectrum import sndr_sfdr

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
TCK = 1 / 60e6
EDGE = 50e-12


def ideal(**changes):
    """Ideal channels on a 64-sample sine of 31 cycles, released while ck is high in period 1."""
    params = dict(
        tck=TCK, trelease=1.3 * TCK, first=0, count=64,
        ain=0.6, fin=31 / 64 * 60e6, phin=0.3, vdc=0.0, pin_trim_x=0, pin_trim_y=0,
        gain_x=1.0, gain_y=1.0, offset_x=0.0, offset_y=0.0, skew_x=0.0, skew_y=0.0,
        hd2_x=0.0, hd2_y=0.0, hd3_x=0.0, hd3_y=0.0, trim_step_x=0.0, trim_step_y=0.0,
        slew=1e12, tau=1e-15, vlin=10.0, thold=15.2e-9, noise=0.0, seed=1)
    params.update(changes)
    return params


def fall(params, k):
    """Midpoint of the ck fall at which sample k is taken: the second fall after release is k = 0."""
    release_period = math.floor((params["trelease"] - EDGE) / params["tck"])
    return (release_period + 1.5 + np.asarray(k)) * params["tck"] + EDGE


def x(params, t):
    return params["vdc"] + params["ain"] * np.sin(2 * np.pi * params["fin"] * np.asarray(t) + params["phin"])


def settling_error(params, previous, target):
    d = target - previous
    if abs(d) <= params["vlin"]:
        return -d * math.exp(-params["thold"] / params["tau"])
    ts = (abs(d) - params["vlin"]) / params["slew"]
    if ts >= params["thold"]:
        return -math.copysign(abs(d) - params["slew"] * params["thold"], d)
    return -math.copysign(params["vlin"] * math.exp(-(params["thold"] - ts) / params["tau"]), d)


@pytest.fixture(scope="session")
def built():
    print("test_model: make model")
    subprocess.run(["make", "model"], cwd=ROOT, check=True)


@pytest.fixture(params=modelrun.SIMULATORS)
def simulator(request, built):
    return request.param


# Known answers under each simulator

def test_ideal_channels_hold_the_input(simulator, tmp_path):
    params = ideal(first=3)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    assert np.array_equal(k, np.arange(3, 67))
    assert np.max(np.abs(instant - fall(params, k))) < 1e-15
    assert np.max(np.abs(held - x(params, instant))) < 1e-12


@pytest.mark.parametrize("pin_trim_x, pin_trim_y", [(0, 0), (1, 0), (0, 1)])
def test_skew_and_trim_delay_the_sampling_instant(simulator, tmp_path, pin_trim_x, pin_trim_y):
    params = ideal(skew_x=100e-12, trim_step_x=20e-12, trim_step_y=30e-12,
                   pin_trim_x=pin_trim_x, pin_trim_y=pin_trim_y)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    delay = np.where(k % 2 == 0, 100e-12 + 20e-12 * pin_trim_x, 30e-12 * pin_trim_y)
    edge = fall(params, k)
    assert np.max(np.abs(instant - (edge + delay))) < 1e-15
    assert np.max(np.abs(held - x(params, instant))) < 1e-12
    assert np.max(np.abs(held - x(params, edge + delay))) < 1e-6
    even = k % 2 == 0
    assert np.max(np.abs(held[even] - x(params, edge[even] - delay[even]))) > 1e-2


def test_gain_difference_image_lies_at_half_rate_less_fin(simulator, tmp_path):
    params = ideal(count=8192, fin=3967 / 8192 * 60e6, gain_x=1.001)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    power = np.abs(np.fft.rfft(held)) ** 2
    others = power[1:4096].copy()
    others[3967 - 1] = 0
    assert np.argmax(others) + 1 == 4096 - 3967
    sndr, sfdr = sndr_sfdr(held, 3967)
    assert -sfdr == pytest.approx(20 * math.log10(0.001 / 2), abs=0.1)
    assert sndr == pytest.approx(sfdr, abs=0.01)


def test_offset_difference_is_the_half_rate_tone(simulator, tmp_path):
    params = ideal(first=5, offset_x=1e-3, offset_y=-1e-3)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    assert np.mean(held * (-1.0) ** k) == pytest.approx(1e-3, abs=1e-6)
    assert np.mean(held) == pytest.approx(0, abs=1e-6)
    offset = np.where(k % 2 == 0, 1e-3, -1e-3)
    assert np.max(np.abs(held - x(params, instant) - offset)) < 1e-12


def test_sampler_distortion_gives_its_harmonics(simulator, tmp_path):
    params = ideal(hd2_x=0.01, hd2_y=0.01, hd3_x=0.02, hd3_y=0.02)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    amplitude = 2 * np.abs(np.fft.rfft(held)) / held.size
    # 2*fin (62/64 fs) folds to bin 2 and 3*fin (93/64 fs) to bin 29
    assert amplitude[2] == pytest.approx(0.01 * 0.6 ** 2 / 2, rel=1e-3)
    assert amplitude[29] == pytest.approx(0.02 * 0.6 ** 3 / 4, rel=1e-3)
    assert amplitude[31] == pytest.approx(0.6 + 3 / 4 * 0.02 * 0.6 ** 3, rel=1e-6)


def test_noise_has_its_rms_and_follows_its_seed(simulator, tmp_path):
    base = ideal(count=8192, fin=3967 / 8192 * 60e6)
    noisy = dict(base, noise=0.3e-3, seed=20261221)
    clean = modelrun.run(base, tmp_path / "clean", simulator)[2]
    first = modelrun.run(noisy, tmp_path / "first", simulator)[2]
    again = modelrun.run(noisy, tmp_path / "again", simulator)[2]
    other = modelrun.run(dict(noisy, seed=7), tmp_path / "other", simulator)[2]
    silent = modelrun.run(dict(base, seed=7), tmp_path / "silent", simulator)[2]

    noise = first - clean
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(0.3e-3, rel=0.03)
    assert abs(np.mean(noise)) < 4 * 0.3e-3 / math.sqrt(noise.size)
    assert np.array_equal(first, again)
    assert np.sqrt(np.mean((first - other) ** 2)) > 0.3e-3
    assert np.array_equal(silent, clean)


# Input at fs/2 with its phase set so that the samples land on the peaks vdc +/- ain. Release
# comes in period 2, where Y's edge at the loading fall goes ahead, so every held sample since
# time 0 alternates. A skipped fall would start a slew-limited output off centre.
def alternating(**changes):
    return ideal(count=16, fin=30e6, phin=-2 * math.pi * 30e6 * EDGE, trelease=2.3 * TCK, **changes)


@pytest.mark.parametrize("branch, changes", [
    ("linear", dict(ain=0.3, vlin=1.0, slew=1e9, tau=3e-9)),
    ("slewing", dict(ain=0.6, vlin=0.2, slew=2e8, tau=2e-9)),
    ("limited", dict(ain=0.6, vlin=0.1, slew=2e7, tau=2e-9)),
])
def test_settling_error_follows_its_branch(simulator, tmp_path, branch, changes):
    params = alternating(**changes)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    target = x(params, instant)
    assert np.allclose(np.abs(target), params["ain"], atol=1e-6)

    # Each held value against the one before it
    step = np.abs(target[1:] - held[:-1])
    error = held[1:] - target[1:]
    expected = [settling_error(params, previous, aim) for previous, aim in zip(held[:-1], target[1:])]
    assert np.max(np.abs(error - expected)) < 1e-12
    assert np.min(np.abs(error)) > 1e-4
    slewing_time = (step - params["vlin"]) / params["slew"]
    if branch == "linear":
        assert np.all(step <= params["vlin"])
    elif branch == "slewing":
        assert np.all(step > params["vlin"]) and np.all(slewing_time < params["thold"])
    else:
        assert np.all(slewing_time >= params["thold"])
        assert np.allclose(np.abs(np.diff(held)), params["slew"] * params["thold"], rtol=0, atol=1e-12)


# Held values from time 0: the channel and ck fall of every sample up to sample 0
@pytest.mark.parametrize("release_period, before", [
    (1, [("y", 0)]),
    (2, [("y", 0), ("x", 1), ("y", 2)]),
])
def test_release_makes_x_take_sample_0_at_the_second_fall(simulator, tmp_path, release_period, before):
    params = ideal(trelease=(release_period + 0.3) * TCK, count=2, skew_x=37e-12,
                   offset_x=2e-3, offset_y=-3e-3, tau=5e-9)
    k, instant, held = modelrun.run(params, tmp_path, simulator)
    second_fall = (release_period + 1.5) * TCK + EDGE
    assert instant[0] == pytest.approx(second_fall + 37e-12, abs=1e-15)
    assert instant[1] == pytest.approx(second_fall + TCK, abs=1e-15)

    # Settle linearly from zero through every sample held since time 0
    decay = math.exp(-params["thold"] / params["tau"])
    value, values = 0.0, []
    for channel, fall_index in before + [("x", release_period + 1), ("y", release_period + 2)]:
        t = (fall_index + 0.5) * TCK + EDGE + (37e-12 if channel == "x" else 0.0)
        target = x(params, t) + (2e-3 if channel == "x" else -3e-3)
        value = target - (target - value) * decay
        values.append(value)
    assert held == pytest.approx(values[-2:], abs=1e-6)


# Rejected parameter files stop both simulators

def good_lines(tmp_path):
    path = tmp_path / "good.par"
    modelrun.write_params(path, ideal(vlin=0.25))
    return path.read_text().splitlines()


BAD_FILES = [
    ("missing key", lambda lines: [line for line in lines if not line.startswith("vlin ")], "vlin"),
    ("repeated key", lambda lines: lines + ["tau 1e-9"], "tau"),
    ("unknown key", lambda lines: lines + ["gain_z 1.0"], "gain_z"),
    ("unparsable value", lambda lines: [line if not line.startswith("thold ") else "thold 15.2ns"
                                        for line in lines], "thold"),
    ("fraction for a count", lambda lines: [line if not line.startswith("count ") else "count 6.4e1"
                                            for line in lines], "count"),
    ("zero seed", lambda lines: [line if not line.startswith("seed ") else "seed 0"
                                 for line in lines], "seed"),
    ("extra field", lambda lines: lines + ["# comment", "ain 0.6 0.7"], "line"),
]


@pytest.mark.parametrize("case, edit, key", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_bad_parameter_file_stops_the_run(simulator, tmp_path, case, edit, key):
    path = tmp_path / "bad.par"
    path.write_text("\n".join(edit(good_lines(tmp_path))) + "\n")
    out = tmp_path / "samples.txt"
    result = subprocess.run(modelrun.command(simulator, path, out), capture_output=True, text=True)
    assert result.returncode != 0
    assert key in result.stdout + result.stderr
    assert not out.exists()


def test_missing_file_or_plusarg_stops_the_run(simulator, tmp_path):
    out = tmp_path / "samples.txt"
    result = subprocess.run(modelrun.command(simulator, tmp_path / "absent.par", out),
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read" in result.stdout + result.stderr
    modelrun.write_params(tmp_path / "good.par", ideal())
    line = [argument for argument in modelrun.command(simulator, tmp_path / "good.par", out)
            if not argument.startswith("+dipsha_out")]
    result = subprocess.run(line, capture_output=True, text=True)
    assert result.returncode != 0 and "dipsha_out" in result.stdout + result.stderr


def test_run_fails_on_a_rejected_parameter(simulator, tmp_path):
    with pytest.raises(RecordError, match="exited"):
        modelrun.run(ideal(seed=0), tmp_path, simulator)


def test_both_simulators_agree_on_a_general_set(built, tmp_path):
    params = ideal(
        trelease=1.17 * TCK, first=11, count=512, ain=0.55, fin=3967 / 8192 * 60e6, phin=-1.1,
        vdc=0.013, pin_trim_x=1, pin_trim_y=0, gain_x=0.9994, gain_y=1.0003, offset_x=1.7e-3,
        offset_y=-0.4e-3, skew_x=-3.3e-12, skew_y=8.1e-12, hd2_x=3e-4, hd2_y=-2e-4, hd3_x=-4e-3,
        hd3_y=-3.5e-3, trim_step_x=10.4e-12, trim_step_y=9.7e-12, slew=1.5e8, tau=1.3e-9,
        vlin=0.15, thold=15.2e-9, noise=0.27e-3, seed=4242)
    k, instant, held = modelrun.run_both(params, tmp_path)
    assert np.array_equal(k, np.arange(11, 523))
    texts = [(tmp_path / simulator / "samples.txt").read_bytes() for simulator in modelrun.SIMULATORS]
    assert texts[0] == texts[1]


def test_reset_and_second_release_under_icarus(built, tmp_path):
    modelrun.write_params(tmp_path / "model.par", ideal(skew_x=5e-12))
    binary = tmp_path / "release_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "release_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "dipsha_model.sv"), str(CASES / "release_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+dipsha_params={tmp_path / 'model.par'}"],
                            capture_output=True, text=True, check=True)
    rows = [line.split()[3:] for line in result.stdout.splitlines() if line.startswith("at ")]
    seen = [(int(rst_n), int(chy), int(sample)) for rst_n, chy, sample, _ in rows]
    assert seen == [
        (0, 0, -1), (0, 1, -1),                         # Y takes the first fall in reset
        (1, 1, -1), (1, 0, 0), (1, 1, 1),               # released at 28 ns, X's edge held back
        (0, 1, -1), (0, 0, -1),                         # reset at 76 ns drops the index at once
        (1, 1, -1), (1, 0, 0), (1, 1, 1),               # released at 92 ns, Y's edge goes ahead
    ]
    assert float(rows[8][3]) == pytest.approx(112e-9 + 5e-12, abs=1e-15)


# Runner and file handling

def test_parameter_file_holds_every_key_once_and_exactly(tmp_path):
    params = ideal(fin=3967 / 8192 * 60e6, tau=1.3e-9)
    modelrun.write_params(tmp_path / "model.par", params)
    read = dict(line.split() for line in (tmp_path / "model.par").read_text().splitlines())
    assert sorted(read) == sorted(modelrun.KEYS)
    assert all(float(read[key]) == params[key] for key in modelrun.KEYS)
    assert read["count"] == "64" and read["seed"] == "1"


@pytest.mark.parametrize("params", [
    {key: value for key, value in ideal().items() if key != "noise"},
    dict(ideal(), noise_y=0.0),
    ideal(count=6.5),
    ideal(ain=float("nan")),
])
def test_bad_parameters_are_not_written(tmp_path, params):
    with pytest.raises(RecordError):
        modelrun.write_params(tmp_path / "model.par", params)


def test_sample_file_reads_back():
    k, instant, held = modelrun.read_samples(CASES / "samples_good.txt", 4, 3)
    assert list(k) == [4, 5, 6]
    assert instant[1] == 9.5e-8 and held[2] == -0.125


@pytest.mark.parametrize("name, first, count", [
    ("samples_good.txt", 4, 4),
    ("samples_good.txt", 5, 3),
    ("samples_garbled.txt", 4, 3),
    ("samples_gap.txt", 4, 3),
    ("samples_nan.txt", 4, 3),
    ("absent.txt", 4, 3),
])
def test_bad_sample_files_fail(name, first, count):
    with pytest.raises(RecordError):
        modelrun.read_samples(CASES / name, first, count)


def test_differing_sample_files_fail(tmp_path):
    good = CASES / "samples_good.txt"
    modelrun.compare_files(good, good)
    lines = good.read_text().splitlines()
    last = lines[-1].replace("-1.25000000000000000e-01", "-1.25000000000000001e-01")
    (tmp_path / "last_digit.txt").write_text("\n".join(lines[:-1] + [last]) + "\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    for other in ("last_digit.txt", "short.txt"):
        with pytest.raises(RecordError):
            modelrun.compare_files(good, tmp_path / other)


def test_missing_binary_asks_for_make_model(tmp_path, monkeypatch):
    monkeypatch.setattr(modelrun, "BUILD", tmp_path / "nothing")
    for simulator in modelrun.SIMULATORS:
        with pytest.raises(RecordError, match="make model"):
            modelrun.run(ideal(), tmp_path, simulator)
