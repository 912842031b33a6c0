import math

import matplotlib.image
import numpy as np
import pytest

from dipsha.records import RecordError
from dipsha.spectrumplot import plot_spectrum

index = np.arange(64)


def test_plot_is_a_small_png_with_the_record_figures(tmp_path):
    samples = 0.6 * np.sin(2 * math.pi * 31 * index / 64 + 0.3) + 0.006 * np.sin(2 * math.pi * 5 * index / 64)
    samples += 1e-3 * (-1.0) ** index
    sndr, sfdr = plot_spectrum(samples, 31, tmp_path / "spectrum.png", "31 of 64, spur at bin 5")
    assert sndr == pytest.approx(40.0, abs=0.01) and sfdr == pytest.approx(40.0, abs=0.01)
    assert matplotlib.image.imread(tmp_path / "spectrum.png").shape[:2] == (450, 800)


@pytest.mark.parametrize("samples, signal_bin", [(np.zeros(63), 31), (np.full(64, np.nan), 31), (np.ones(64), 32)])
def test_bad_record_draws_nothing(tmp_path, samples, signal_bin):
    with pytest.raises(RecordError):
        plot_spectrum(samples, signal_bin, tmp_path / "spectrum.png", "bad")
    assert not (tmp_path / "spectrum.png").exists()
