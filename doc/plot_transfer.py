"""Transfer plot for the datasheet: Iout against Iy, one curve per Ix, from the linearity bench's grid."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, "benches")
from measure import load  # noqa: E402


def main(source, target):
    table = load(source, ("ix", "iy", "iout"))
    figure, axes = plt.subplots(figsize=(4.5, 3.4), dpi=110)
    for ix in np.unique(np.round(table["ix"], 9))[::2]:
        row = np.isclose(table["ix"], ix, atol=1e-9)
        order = np.argsort(table["iy"][row])
        axes.plot(table["iy"][row][order] * 1e6, table["iout"][row][order] * 1e6, marker=".", label=f"{ix * 1e6:+.0f} uA")
    axes.set_xlabel("Iy (uA)")
    axes.set_ylabel("Iout (uA)")
    axes.set_title("Four-quadrant DC transfer, tt, extracted core", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="Ix", fontsize=7, title_fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
