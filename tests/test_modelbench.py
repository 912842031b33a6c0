import math
import os

import numpy as np
import pytest

from dipsha import model, sndr
from dipsha.records import RecordError

TCK = 1 / 60e6
FIN = 15 / (32 * TCK)


def channel_record(gain, offset, skew, hd3, parity, amplitude=0.6):
    instants = 4.5 * TCK + np.arange(2, 34)[parity::2] * TCK
    u = amplitude * np.sin(2 * math.pi * FIN * (instants + skew))
    return instants, offset + gain * (u + hd3 * u ** 3)


@pytest.mark.parametrize("skew", [-61e-12, 45e-12])
def test_channel_fit_recovers_each_term(skew):
    instants, samples = channel_record(0.9988, 1.2e-3, skew, 2e-3, 0)
    fitted = model.fit_channel(instants, samples, 0.6, FIN)
    assert fitted["gain"] == pytest.approx(0.9988, abs=1e-6)
    assert fitted["offset"] == pytest.approx(1.2e-3, abs=1e-7)
    assert fitted["skew"] == pytest.approx(skew, abs=0.01e-12)
    assert fitted["hd3"] == pytest.approx(2e-3, rel=1e-3)
    assert fitted["hd2"] == pytest.approx(0, abs=1e-6)


def test_channel_fit_rejects_an_inverted_channel():
    instants, samples = channel_record(-1.0, 0, 0, 0, 1)
    with pytest.raises(RecordError):
        model.fit_channel(instants, samples, 0.6, FIN)


def write_step(folder, slew, tau, channel=0):
    os.makedirs(os.path.join(folder, "hold"), exist_ok=True)
    time = np.arange(0, 17e-9, 5e-12)
    final = 0.9
    output = np.full_like(time, final)
    start = model.STEP_END
    vlin = slew * tau
    slewing = (1.2 - vlin) / slew
    for index, now in enumerate(time):
        if now < 1e-9:
            continue
        elapsed = now - start
        if elapsed < 0:
            output[index] = final + 1.2
        elif elapsed < slewing:
            output[index] = final + 1.2 - slew * elapsed
        else:
            output[index] = final + vlin * math.exp(-(elapsed - slewing) / tau)
    table = np.column_stack([time, output, time, output])
    np.savetxt(os.path.join(folder, "hold", f"step{channel}"), table)


@pytest.mark.parametrize("slew, tau", [(1.0e9, 0.8e-9), (0.5e9, 1.3e-9)])
def test_step_gives_slew_rate_and_time_constant(tmp_path, slew, tau):
    write_step(str(tmp_path), slew, tau)
    found_slew, found_tau = model.settling_part(str(tmp_path), 0)
    assert found_slew == pytest.approx(slew, rel=0.01)
    assert found_tau == pytest.approx(tau, rel=0.02)


def test_step_that_still_drifts_fails(tmp_path):
    write_step(str(tmp_path), 1e9, 5e-9)
    with pytest.raises(RecordError):
        model.settling_part(str(tmp_path), 0)


def test_missing_step_fails(tmp_path):
    with pytest.raises(RecordError):
        model.settling_part(str(tmp_path), 1)


def write_mc(path, rows):
    with open(path, "w") as handle:
        handle.write("corner,sample,gain_diff_pct,skew_trim_ps\n")
        for sample, (gain, skew) in enumerate(rows, 1):
            handle.write(f"ss_cold,{sample},{gain},{skew}\n")


@pytest.mark.parametrize("rows", [[(0.02, 1.0), (0.01, 4.0)], [(0.01, 4.0), (0.02, 1.0)]])
def test_worst_mismatch_run_is_the_largest_image_in_either_order(tmp_path, rows):
    # at 29 MHz, 4 ps of skew is an image of 7.3e-4 against 2e-4 for 0.02 %
    path = tmp_path / "mc.csv"
    write_mc(path, rows)
    gain, skew, sample = model.worst_mismatch_run(str(path), 29.055e6)
    assert gain == pytest.approx(1e-4)
    assert skew == pytest.approx(4e-12)
    assert sample == str(rows.index((0.01, 4.0)) + 1)


@pytest.mark.parametrize("text", [None, "corner,sample,gain_diff_pct,skew_trim_ps\n",
                                  "corner,sample,gain_diff_pct,skew_trim_ps\nss_cold,1,x,1\n",
                                  "corner,sample,skew_trim_ps\nss_cold,1,1\n"])
def test_missing_or_garbled_mismatch_record_fails(tmp_path, text):
    path = tmp_path / "mc.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError):
        model.worst_mismatch_run(str(path), 29.055e6)


@pytest.mark.parametrize("x_first", [True, False])
def test_mismatch_is_set_about_the_mean_in_the_channels_own_direction(x_first):
    own = {"gain_x": 1.0002, "gain_y": 0.9998, "skew_x": -60e-12, "skew_y": -61e-12}
    if not x_first:
        own = {"gain_x": 0.9998, "gain_y": 1.0002, "skew_x": -61e-12, "skew_y": -60e-12}
    spread = model.with_mismatch(own, 1e-3, 6e-12)
    sign = 1 if x_first else -1
    assert (spread["gain_x"] - spread["gain_y"]) * sign == pytest.approx(1e-3, rel=1e-6)
    assert (spread["gain_x"] + spread["gain_y"]) / 2 == pytest.approx(1.0)
    assert (spread["skew_x"] - spread["skew_y"]) * sign == pytest.approx(6e-12, rel=1e-9)
    assert (spread["skew_x"] + spread["skew_y"]) / 2 == pytest.approx(-60.5e-12)


@pytest.mark.parametrize("skew, expected", [(12e-12, 2e-12), (-12e-12, 1e-12), (3e-12, 3e-12)])
def test_trimmed_skew_uses_the_early_channels_step(skew, expected):
    # Y late (positive) is corrected by X's 10 ps step, X late by Y's 11 ps step
    assert model.trimmed_skew(skew, 10e-12, 11e-12) == pytest.approx(expected)


def test_image_reads_its_level():
    count, signal = 8192, 3967
    index = np.arange(count)
    samples = np.sin(2 * math.pi * signal * index / count) + 1e-3 * np.sin(2 * math.pi * (count // 2 - signal) * index / count + 0.4)
    assert sndr.image_dbc(samples, signal) == pytest.approx(-60.0, abs=0.01)


def write_hold_log(folder, text):
    os.makedirs(os.path.join(folder, "hold"), exist_ok=True)
    with open(os.path.join(folder, "hold", "hold.log"), "w") as handle:
        handle.write(text)


@pytest.mark.parametrize("failed_channel", [0, 1])
def test_noise_without_an_operating_point_is_caught_on_its_own_channel(tmp_path, failed_channel):
    parts = []
    for channel in (0, 1):
        stepping = "Warning: source stepping failed\r\nNote: Transient op started\n" if channel == failed_channel else \
            "Note: Dynamic gmin stepping completed\n"
        parts.append(f"channel {channel} feedback factor 0.71\n{stepping}channel {channel} output noise 0.0005 V rms\n")
    write_hold_log(str(tmp_path), "".join(parts))
    assert model.noise_converged(str(tmp_path), failed_channel) is False
    assert model.noise_converged(str(tmp_path), 1 - failed_channel) is True


def test_hold_log_without_a_noise_analysis_fails(tmp_path):
    write_hold_log(str(tmp_path), "channel 0 feedback factor 0.71\n")
    with pytest.raises(RecordError):
        model.noise_converged(str(tmp_path), 0)


def test_echoed_noise_reads_its_channel(tmp_path):
    write_hold_log(str(tmp_path), "channel 0 output noise 0.000464 V rms\nchannel 1 output noise 0.000512 V rms\n")
    assert model.echoed_noise(str(tmp_path), 0) == pytest.approx(464e-6)
    assert model.echoed_noise(str(tmp_path), 1) == pytest.approx(512e-6)


@pytest.mark.parametrize("text", ["", "channel 0 output noise nan-ish V rms\n",
                                  "channel 0 output noise 1e-4 V rms\nchannel 0 output noise 2e-4 V rms\n"])
def test_missing_or_garbled_noise_fails(tmp_path, text):
    write_hold_log(str(tmp_path), text)
    with pytest.raises(RecordError):
        model.echoed_noise(str(tmp_path), 0)


def test_corner_without_noise_is_recorded_with_its_reason(tmp_path):
    (tmp_path / "command.log").write_text(f"model: {sndr.NO_NOISE}, so this corner has no noise figure\n")
    row = sndr.corner_row(str(tmp_path), "ff_cold", "make sndr")
    assert row["sndr_db"] == "" and "no figure" in row["run"]


def test_corner_without_records_or_reason_fails(tmp_path):
    (tmp_path / "command.log").write_text("noise_uv = 477.0\n")
    with pytest.raises(RecordError):
        sndr.corner_row(str(tmp_path), "tt", "make sndr")
