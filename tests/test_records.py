import math
import os
import shutil

import numpy as np
import pytest

from dipsha import post
from dipsha.records import RecordError, held_samples, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
TCK = 1 / 60e6
TS0 = 6.5 * TCK + 50e-12


def write_columns(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_read_back_two_vectors(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_columns(tmp_path / "held.txt", time, [time * 2, -time])
    read_time, (first, second) = read_wrdata(tmp_path / "held.txt", 2)
    assert np.allclose(read_time, time) and np.allclose(first, 2 * time) and np.allclose(second, -time)


@pytest.mark.parametrize("name, count", [("held_garbled.txt", 3), ("timing_short.txt", 5), ("missing.txt", 2)])
def test_bad_files_fail(name, count):
    with pytest.raises(RecordError):
        read_wrdata(os.path.join(CASES, name), count)


def banks(time):
    # Each bank carries the index of the sample in its channel's hold phase and -1 outside it,
    # so a read after the wrong edge or from the wrong bank shows.
    index = np.floor((time - TS0) / TCK)
    return np.where(index % 2 == 0, index, -1.0), np.where(index % 2 == 1, index, -1.0)


def test_held_values_come_from_the_channel_bank_at_the_end_of_its_hold():
    time = np.arange(0, TS0 + 12 * TCK, 10e-12)
    values, taken = held_samples(time, *banks(time), TS0, TCK, 2, 8, -50e-12)
    assert list(taken) == list(range(2, 10))
    assert np.allclose(values, taken)


def test_read_after_the_hold_ends_sees_the_other_phase():
    time = np.arange(0, TS0 + 12 * TCK, 10e-12)
    values, _ = held_samples(time, *banks(time), TS0, TCK, 2, 8, 4e-9)
    assert np.allclose(values, -1.0)


def test_read_outside_the_record_fails():
    time = np.arange(0, TS0 + 4 * TCK, 10e-12)
    with pytest.raises(RecordError):
        held_samples(time, time, time, TS0, TCK, 0, 8, -50e-12)


def write_timing(path, time, fin, first, count, tck=TCK):
    constant = np.ones_like(time)
    write_columns(path, time, [TS0 * constant, tck * constant, first * constant, count * constant, fin * constant])


def sine_run(folder, spur, fin=31 / (64 * TCK)):
    time = np.arange(0, TS0 + 69 * TCK, 20e-12)
    sample = np.floor((time - TS0) / TCK)
    instant = TS0 + sample * TCK
    held = 0.6 * np.sin(2 * math.pi * fin * instant) + spur * np.sin(2 * math.pi * 5 / 64 * sample)
    write_columns(folder / "held.txt", time, [held, held, time * 1e9])
    write_timing(folder / "timing.txt", time, fin, 4, 64)


def test_sine_post_known_answer(tmp_path, capsys):
    sine_run(tmp_path, 0.006)
    assert post.main(["post", "sine", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(40.0, abs=0.02)
    assert float(printed["sfdr_db"]) == pytest.approx(40.0, abs=0.02)


def test_sine_post_fails_on_garbled_record(tmp_path):
    sine_run(tmp_path, 0.006)
    shutil.copy(os.path.join(CASES, "held_garbled.txt"), tmp_path / "held.txt")
    assert post.main(["post", "sine", str(tmp_path)]) == 1


def test_post_without_a_folder_fails(tmp_path):
    assert post.main(["post", "sine", str(tmp_path / "absent")]) == 2
    assert post.main(["post", "nobench", str(tmp_path)]) == 2


def test_record_off_coherence_by_a_rounded_clock_fails(tmp_path):
    # A 16.6667 ns bench clock puts 31.00006 cycles of the 31/64 tone in the record.
    sine_run(tmp_path, 0.006, fin=31 / (64 * 16.6667e-9))
    assert post.main(["post", "sine", str(tmp_path)]) == 1


def ramp_banks(time, warped):
    # Each bank ramps at 1 V/ns from the start of its channel's hold, on the stimulus's time axis.
    index = np.floor((warped - TS0) / TCK)
    ramp = (warped - TS0 - index * TCK) * 1e9
    return np.where(index % 2 == 0, ramp, -ramp), np.where(index % 2 == 1, ramp, -ramp)


def test_banks_are_read_50_ps_before_the_hold_ends(tmp_path):
    time = np.arange(0, TS0 + 12 * TCK, 10e-12)
    write_columns(tmp_path / "held.txt", time, [*ramp_banks(time, time), time * 1e9])
    write_timing(tmp_path / "timing.txt", time, 1e6, 2, 8)
    values, _ = post.held(str(tmp_path))
    assert np.allclose(values, (TCK - 50e-12) * 1e9, atol=1e-4)


def paused(time, first, pause):
    """Stimulus time of a run paused for `pause` at 0.75 of each of four holds from `first`."""
    warped = time.copy()
    for window in range(4):
        start = TS0 + (first + window + 0.75) * TCK + window * pause
        warped -= np.clip(time - start, 0, pause)
    return warped


def settle_run(folder, error):
    # The run at speed ends each hold `error` short of its final level, in alternating signs; the
    # paused reference reaches it. A read on the real time axis of the paused run lands inside
    # the pauses and the following holds.
    for name, pause, residue in [("held_fast.txt", 0.0, error), ("held_slow.txt", 150e-9, 0.0)]:
        time = np.arange(0, TS0 + 24 * TCK + 4 * pause, 10e-12)
        warped = paused(time, 16, pause)
        index = np.floor((warped - TS0) / TCK)
        level = np.where(index % 2 == 0, 0.6 - residue, -0.6 + residue)
        write_columns(folder / name, time, [level, level, warped * 1e9])
    write_timing(folder / "timing.txt", np.arange(0, 1e-6, 1e-7), 1e6, 16, 4)


@pytest.mark.parametrize("error", [0.2e-3, 1.0e-3])
def test_settle_reads_the_paused_reference_at_its_own_edges(tmp_path, capsys, error):
    settle_run(tmp_path, error)
    assert post.main(["post", "settle", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["err_mv"]) == pytest.approx(error * 1e3, abs=1e-6)


def test_settle_without_its_reference_fails(tmp_path):
    settle_run(tmp_path, 0.2e-3)
    os.remove(tmp_path / "held_slow.txt")
    assert post.main(["post", "settle", str(tmp_path)]) == 1
