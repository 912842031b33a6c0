import numpy as np
import pytest

from dipsha.match import fit, trim_setting, trimmed_skew
from dipsha.post import LSB, ready_time, settled_from
from dipsha.post import main as post_main
from dipsha.records import RecordError


@pytest.mark.parametrize("skew, expected", [
    (8e-12, (1, 0)),
    (-8e-12, (0, 1)),
    (4e-12, None),
    (-4e-12, None),
    (5.5e-12, (1, 0)),
])
def test_trim_follows_the_sign_of_the_skew(skew, expected):
    assert trim_setting(skew, 10e-12, 10e-12) == expected


def test_trim_threshold_uses_the_step_of_the_delayed_channel():
    assert trim_setting(6e-12, 14e-12, 10e-12) is None
    assert trim_setting(-6e-12, 14e-12, 10e-12) == (0, 1)


def test_trim_that_does_not_delay_fails():
    with pytest.raises(RecordError):
        trim_setting(8e-12, -1e-12, 10e-12)
    with pytest.raises(RecordError):
        trimmed_skew(-8e-12, 10e-12, -10e-12)


@pytest.mark.parametrize("skew, step_x, step_y, expected", [
    (2e-12, 10.5e-12, 10.5e-12, 2e-12),
    (-2e-12, 10.5e-12, 10.5e-12, 2e-12),
    (8e-12, 10e-12, 14e-12, 2e-12),
    (8e-12, 14e-12, 10e-12, 6e-12),
    (-8e-12, 10e-12, 14e-12, 6e-12),
    (-8e-12, 14e-12, 10e-12, 2e-12),
    (15e-12, 9e-12, 12e-12, 6e-12),
])
def test_trimmed_skew_takes_the_better_setting_with_the_early_channel_step(skew, step_x, step_y, expected):
    assert trimmed_skew(skew, step_x, step_y) == pytest.approx(expected, abs=1e-18)


TCK = 1 / 60e6


def settling(index, late_x, late_y):
    values = np.where(index % 2 == 0, 0.3, -0.3).astype(float)
    values[(index % 2 == 0) & (index < late_x)] += 0.05
    values[(index % 2 == 1) & (index < late_y)] -= 0.05
    return values


@pytest.mark.parametrize("late_x, late_y, expected", [(10, 21, 21), (21, 10, 22), (0, 0, 1)])
def test_ready_waits_for_the_later_channel(late_x, late_y, expected):
    index = np.arange(48)
    ready = ready_time(settling(index, late_x, late_y), index, 0.0, TCK, LSB)
    assert ready == pytest.approx((expected + 1) * TCK)


def test_unsettled_record_fails():
    index = np.arange(48)
    values = settling(index, 0, 0) + np.where(index > 44, 0.01 * index, 0)
    with pytest.raises(RecordError):
        ready_time(values, index, 0.0, TCK, LSB)


def test_slow_tail_fails_rather_than_reading_early():
    # 20 mV decaying with 1 us: four samples agree within 1 LSB long before the tail is flat
    index = np.arange(48)
    values = settling(index, 0, 0) + 0.02 * np.exp(-index * TCK / 1e-6)
    with pytest.raises(RecordError, match="drifts"):
        ready_time(values, index, 0.0, TCK, LSB)


def test_tail_within_a_tenth_of_an_lsb_is_accepted():
    index = np.arange(48)
    values = settling(index, 12, 0) + np.where(index >= 32, 0.09 * LSB * (index - 32) / 15, 0)
    ready = ready_time(values, index, 0.0, TCK, LSB)
    assert ready == pytest.approx(13 * TCK)


@pytest.mark.parametrize("late_x, late_y, expected", [(9, 14, 15), (14, 9, 14)])
def test_settle_point_uses_a_twentieth_of_an_lsb(late_x, late_y, expected):
    # 0.1 LSB left before the settle point: outside 0.05 LSB, inside the start-up band
    index = np.arange(48)
    values = np.where(index % 2 == 0, 0.3, -0.3)
    values = values + np.where((index % 2 == 0) & (index < late_x), 0.1 * LSB, 0)
    values = values - np.where((index % 2 == 1) & (index < late_y), 0.1 * LSB, 0)
    assert settled_from(values, index, 0.05 * LSB) == expected
    assert settled_from(values, index, LSB) == 1


def write_record(folder, name, skew_y, offset_y, gain_y):
    """Held banks of a 16-sample record of 7 cycles from sample 16, Y skewed by skew_y."""
    ts0, fin = 1.5 * TCK + 50e-12, 7 / (16 * TCK)
    time = np.arange(0, ts0 + 34 * TCK, 20e-12)
    index = np.floor((time - ts0) / TCK)
    late = np.where(index % 2 == 1, skew_y, 0.0)
    level = np.where(index % 2 == 1, offset_y + (1 + gain_y) * 0.6 * np.sin(2 * np.pi * fin * (ts0 + index * TCK + late)),
                     0.6 * np.sin(2 * np.pi * fin * (ts0 + index * TCK)))
    np.savetxt(folder / f"held_{name}.txt", np.column_stack([time, level, time, level, time, time * 1e9]))
    constant = np.ones_like(time)
    np.savetxt(folder / f"timing_{name}.txt", np.column_stack(
        [time, ts0 * constant, time, TCK * constant, time, 16 * constant, time, 16 * constant, time, fin * constant]))


@pytest.mark.parametrize("skew_y, offset_y, gain_y", [(5e-12, 2e-3, 1e-3), (-5e-12, -2e-3, -1e-3)])
def test_record_fit_reads_y_against_x(tmp_path, skew_y, offset_y, gain_y):
    write_record(tmp_path, "plain", skew_y, offset_y, gain_y)
    offset, gain, skew = fit(str(tmp_path), "plain")
    assert offset == pytest.approx(offset_y, abs=1e-7)
    assert gain == pytest.approx(gain_y, abs=1e-6)
    assert skew == pytest.approx(skew_y, abs=0.01e-12)


def test_startup_is_timed_from_the_end_of_the_ramp(tmp_path, capsys):
    ts0, ramp = 13.5 * TCK + 50e-12, 200e-9
    time = np.arange(0, ts0 + 41 * TCK, 20e-12)
    index = np.floor((time - ts0) / TCK)
    late = np.where(index % 2 == 0, 10, 13)
    level = np.where(index % 2 == 0, 0.3, -0.3) + np.where(index < late, 0.05, 0.0)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, level, time, level, time, time * 1e9]))
    constant = np.ones_like(time)
    np.savetxt(tmp_path / "timing.txt", np.column_stack(
        [time, ts0 * constant, time, TCK * constant, time, 0 * constant, time, 40 * constant, time, 1e6 * constant]))
    np.savetxt(tmp_path / "ramp.txt", np.column_stack([time, ramp * constant]))
    assert post_main(["post", "startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_ns"]) == pytest.approx((ts0 + 14 * TCK - ramp) * 1e9, abs=0.01)
