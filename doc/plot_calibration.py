"""Calibration plot for the datasheet: trim code, sense against VMID and the output current, from the start-up bench."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, "benches")
from measure import load  # noqa: E402


def main(source, target, title):
    table = load(source, ("time", "code", "sense_mv", "comparator_clock", "decision", "done_level", "iout"))
    time_us = table["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(5.5, 5.0), dpi=110)

    axes[0].step(time_us, table["code"], where="post")
    axes[0].set_ylabel("trim code")
    axes[0].set_ylim(-2, 65)
    axes[0].set_title(title, fontsize=9)

    axes[1].plot(time_us, table["sense_mv"], linewidth=0.8, label="sense - VMID (mV)")
    axes[1].plot(time_us, table["comparator_clock"] * 10, linewidth=0.6, label="cmp_clk (x10 V)")
    axes[1].plot(time_us, table["decision"] * 10, linewidth=0.6, label="comp (x10 V)")
    axes[1].set_ylabel("mV")
    axes[1].set_ylim(-60, 60)
    axes[1].legend(fontsize=6, loc="upper right")

    axes[2].plot(time_us, table["iout"] * 1e9, linewidth=0.8, label="Iout (nA)")
    axes[2].plot(time_us, table["done_level"] * 100, linewidth=0.6, label="DONE (x100 V)")
    axes[2].set_ylabel("nA")
    axes[2].set_ylim(-250, 250)
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=6, loc="upper right")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Calibration by zw_sar (routed netlist, d_cosim), tt, extracted core")
