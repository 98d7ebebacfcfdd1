"""Frequency response plot for the datasheet: Iy to the load current at Ix = 10 uA, one curve a corner, from the ac bench."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, "benches")
from measure import falls_3db, load  # noqa: E402


def main(spec_folder, target, corners=("tt", "ss_cold", "ff_hot")):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for corner in corners:
        table = load(Path(spec_folder, "ac", corner, "ac.txt"), ("frequency", "mag"))
        bandwidth = falls_3db(table["frequency"], table["mag"], corner)
        axes.semilogx(table["frequency"], 20 * np.log10(table["mag"]), label=f"{corner}, {bandwidth / 1e6:.2f} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Iout / Iy (dB)")
    axes.set_ylim(-20, 3)
    axes.set_title("Response from Iy at Ix = 10 uA, extracted core", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(title="corner, -3 dB", fontsize=7, title_fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
