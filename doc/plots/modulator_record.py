#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common  # noqa: E402

from ctsd.sndr import codes_to_values, sinc_kernel, sine_fit  # noqa: E402

SINC_LENGTH = 40


def plot():
    options = common.arguments("Codes of a transistor modulator run and their sinc3-filtered output.",
                               "a modulator bench run (codes.txt)")
    codes = np.loadtxt(os.path.join(options.run, "codes.txt"), ndmin=1)
    values = codes_to_values(codes)
    kernel = sinc_kernel(SINC_LENGTH)
    settle = kernel.size - 1
    filtered = np.convolve(values, kernel)[settle:values.size]
    amplitude, residual = sine_fit(filtered, 1 / values.size)
    sndr = 10 * np.log10(amplitude ** 2 / 2 / np.mean(residual ** 2))
    index = np.arange(values.size)

    figure, axes = common.new_figure(height=4.6, rows=2, sharex=True)
    axes[0].step(index, codes, where="post", linewidth=0.6, color="0.5", label="q[6:0] count")
    # drawn at the filter's group delay, so that it lies over the codes
    axes[0].plot(index[settle:] - settle / 2, 3.5 + 3.5 * filtered, color="C0", label="sinc3 output")
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(index[settle:] - settle / 2, residual * 3.5 * 1000, color="C3", linewidth=0.8)
    axes[1].set_ylabel("fit residual (0.001 code)")
    axes[1].set_xlabel("clock")
    corner = os.path.basename(os.path.abspath(options.run))
    axes[0].set_title(f"Transistor modulator, {corner}, -3 dBFS, 1 cycle in {values.size} codes: "
                      f"sinc3 SNDR {sndr:.1f} dB", fontsize=9)
    common.save(figure, options.out, "modulator_record", os.path.basename(__file__), [options.run])


if __name__ == "__main__":
    common.main(plot)
