"""Spectrum plot of a coherent record."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from .spectrum import sndr_sfdr

FLOOR_DBC = -200.0


def plot_spectrum(samples, signal_bin, path, title):
    """Draw the one-sided spectrum in dBc with the signal, SFDR spur, image and fs/2 tone marked."""
    sndr, sfdr = sndr_sfdr(samples, signal_bin)
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    half = count // 2

    # Levels against the signal bin
    power = np.abs(np.fft.rfft(samples)) ** 2
    level = 10 * np.log10(np.maximum(power / power[signal_bin], 10 ** (FLOOR_DBC / 10)))
    frequency = np.arange(half + 1) / count

    # Find the largest spur among the bins that sndr_sfdr counts
    others = [bin_ for bin_ in range(1, half) if bin_ != signal_bin]
    spur_bin = max(others, key=lambda bin_: power[bin_])
    image_bin = half - signal_bin

    # Draw the bins
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    bottom = max(FLOOR_DBC, 20 * np.floor((np.percentile(level[1:half], 5) - 10) / 20))
    axes.vlines(frequency, bottom, level, color="0.35", linewidth=0.8)

    # Mark the signal, the SFDR spur, the image and the fs/2 tone
    marks = [
        (signal_bin, "signal", "tab:blue", "o"),
        (image_bin, "image", "tab:orange", "s"),
        (spur_bin, f"largest spur (SFDR {sfdr:.1f} dB)", "tab:red", "v"),
        (half, "fs/2 offset tone, left out", "tab:green", "D"),
    ]
    for bin_, label, colour, marker in marks:
        axes.plot(frequency[bin_], max(level[bin_], bottom), marker=marker, color=colour,
                  linestyle="none", markersize=7, fillstyle="none", markeredgewidth=1.5,
                  label=f"{label}, bin {bin_}")

    axes.text(0.02, 0.96, f"SNDR {sndr:.2f} dB\nSFDR {sfdr:.2f} dB", transform=axes.transAxes,
              verticalalignment="top", bbox={"facecolor": "white", "edgecolor": "0.7"})
    # Leave room above 0 dBc for the legend
    axes.set_xlim(-0.005, 0.505)
    axes.set_ylim(bottom, 45)
    axes.set_yticks(np.arange(bottom, 1, 20))
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("level (dBc)")
    axes.set_title(title)
    axes.grid(True, color="0.9")
    axes.legend(loc="upper right", fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return sndr, sfdr
