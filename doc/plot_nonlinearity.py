"""Nonlinearity plot for the datasheet: deviation from the best-fit k*Ix*Iy over the 11 x 11 grid, one panel a corner."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, "benches")
from measure import FS, IB, linearity, load  # noqa: E402


def main(spec_folder, target, corners=("tt", "ss_cold", "ff_hot")):
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(7.5, 2.8), dpi=110)
    for axis, corner in zip(axes, corners):
        folder = Path(spec_folder, "linearity", corner)
        table = load(folder / "linearity.txt", ("ix", "iy", "iout"))
        figures = linearity(folder)
        k = figures["gain_k"]
        deviation = (table["iout"] - k * table["ix"] * table["iy"] / IB) / (k * FS) * 100
        for ix in np.unique(np.round(table["ix"], 9))[::2]:
            row = np.isclose(table["ix"], ix, atol=1e-9)
            order = np.argsort(table["iy"][row])
            axis.plot(table["iy"][row][order] * 1e6, deviation[row][order], marker=".", linewidth=0.8,
                      label=f"{ix * 1e6:+.0f}")
        axis.set_title(f"{corner}, worst {figures['nonlinearity_pct']:.2f} %", fontsize=8)
        axis.set_xlabel("Iy (uA)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("deviation (% of FS)")
    axes[-1].legend(title="Ix (uA)", fontsize=6, title_fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
