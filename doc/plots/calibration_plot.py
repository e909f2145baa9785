#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common  # noqa: E402


def plot():
    options = common.arguments("v2 at the read edge of each SAR comparison of a calibration bench run.",
                               "a calibration bench run (comparisons.txt)")
    # comparisons.txt: cell, trial code, 1 if the cell read weaker, v2 in V
    path = os.path.join(options.run, "comparisons.txt")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] == 0:
        raise common.PlotError(f"{path} does not hold rows of cell, code, weaker and v2")

    figure, axis = common.new_figure(height=3.6)
    index = np.arange(1, data.shape[0] + 1)
    colours = ["C3" if weaker else "C0" for weaker in data[:, 2]]
    axis.bar(index, data[:, 3] * 1000, color=colours)
    for position, code, value in zip(index, data[:, 1], data[:, 3] * 1000):
        axis.annotate(f"{code:.0f}", (position, max(value, 0)), textcoords="offset points", xytext=(0, 3),
                      ha="center", fontsize=7)
    first = int(np.sum(data[:, 0] == data[0, 0]))
    axis.axvline(first + 0.5, color="0.6", linewidth=0.6)
    axis.axhline(0, color="0.3", linewidth=0.5)
    axis.set_xlabel(f"comparison (SAR bits of cell {data[0, 0]:.0f}, then of cell {data[-1, 0]:.0f})")
    axis.set_ylabel("v2 at the read edge (mV)")
    axis.set_title(f"Calibration, {common.run_name(options.run)} (red: cell weaker than the reference)",
                   fontsize=9)
    common.save(figure, options.out, "calibration", os.path.basename(__file__), [options.run])


if __name__ == "__main__":
    common.main(plot)
