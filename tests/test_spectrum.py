import math

import numpy as np
import pytest

from dipsha.records import RecordError
from dipsha.spectrum import sndr_sfdr

COUNT = 64
BIN = 31
index = np.arange(COUNT)


def tone(amplitude, bin_, phase=0.3):
    return amplitude * np.sin(2 * math.pi * bin_ * index / COUNT + phase)


# Bin 1 is where the interleaving image of the 31/64 tone lands, bin 30 is beside the signal.
@pytest.mark.parametrize("spur_bin", [1, 5, 30])
def test_one_spur_sets_both_figures(spur_bin):
    sndr, sfdr = sndr_sfdr(tone(0.6, BIN) + tone(0.006, spur_bin), BIN)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_dc_and_half_rate_tone_are_left_out():
    samples = tone(0.6, BIN) + tone(0.006, 5) + 0.05 + 0.02 * (-1.0) ** index
    sndr, sfdr = sndr_sfdr(samples, BIN)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.006, 0.012), (0.012, 0.006)])
def test_largest_spur_in_either_order(first, second):
    sndr, sfdr = sndr_sfdr(tone(0.6, BIN) + tone(first, 5) + tone(second, 9), BIN)
    assert sndr == pytest.approx(10 * math.log10(0.36 / (0.006 ** 2 + 0.012 ** 2)), abs=0.01)
    assert sfdr == pytest.approx(20 * math.log10(0.6 / 0.012), abs=0.01)


def test_signal_amplitude_does_not_count_as_noise():
    assert sndr_sfdr(tone(1.2, BIN) + tone(0.006, 5), BIN)[0] == pytest.approx(46.02, abs=0.01)


@pytest.mark.parametrize("samples, bin_", [
    (np.zeros(63), 31),
    (np.full(64, np.nan), 31),
    (np.arange(4.0), 1),
    (np.ones(64), 32),
    (np.ones(64), 0),
])
def test_bad_records_fail(samples, bin_):
    with pytest.raises(RecordError):
        sndr_sfdr(samples, bin_)
