import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from ctsd.sndr import codes_to_values, sinc_kernel, sine_fit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def modulator_output(folder, name):
    codes = np.loadtxt(os.path.join(folder, "codes.txt"))
    values = codes_to_values(codes)
    kernel = sinc_kernel(40)
    settle = kernel.size - 1
    filtered = np.convolve(values, kernel)[settle:values.size]
    amplitude, residual = sine_fit(filtered, 1 / values.size)
    index = np.arange(values.size)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].step(index, codes, where="post", linewidth=0.6, color="0.5", label="q[6:0] count")
    # drawn at the filter's group delay, so that it lies over the codes
    axes[0].plot(index[settle:] - settle / 2, 3.5 + 3.5 * filtered, color="C0", label="sinc3 output")
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(index[settle:] - settle / 2, residual * 3.5 * 1000, color="C3", linewidth=0.8)
    axes[1].set_ylabel("fit residual (0.001 code)")
    axes[1].set_xlabel("clock")
    sndr = 10 * np.log10(amplitude ** 2 / 2 / np.mean(residual ** 2))
    axes[0].set_title("Modulator, tt, -3 dBFS, 1 cycle in 512 codes: sinc3 SNDR %.1f dB" % sndr, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=90)


def calibration_steps(folder, name):
    """v2 at the read edge of each SAR comparison of cells 0 and 6 (comparisons.txt: cell, code,
    weaker, v2 in V), with the trial code above each bar."""
    data = np.loadtxt(os.path.join(folder, "comparisons.txt"), ndmin=2)
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    index = np.arange(1, data.shape[0] + 1)
    colours = ["C3" if weaker else "C0" for weaker in data[:, 2]]
    axis.bar(index, data[:, 3] * 1000, color=colours)
    for position, code, value in zip(index, data[:, 1], data[:, 3] * 1000):
        axis.annotate("%d" % code, (position, max(value, 0)), textcoords="offset points", xytext=(0, 3),
                      ha="center", fontsize=7)
    first = int(np.sum(data[:, 0] == data[0, 0]))
    axis.axvline(first + 0.5, color="0.6", linewidth=0.6)
    axis.axhline(0, color="0.3", linewidth=0.5)
    axis.set_xlabel("comparison (seven SAR bits of cell %d, then of cell %d)" % (data[0, 0], data[-1, 0]))
    axis.set_ylabel("v2 at the read edge (mV)")
    axis.set_title("Calibration, tt, sample 1 (red: cell weaker than the reference)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=90)


if __name__ == "__main__":
    modulator_output(sys.argv[1], "modulator_tt.png")
    calibration_steps(sys.argv[2], "calibration_tt.png")
