#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common  # noqa: E402

REFERENCE_CELL = 7
CELL_COLOURS = ["C0", "C1", "C2", "C4", "C5", "C6", "C9"]


def read_points(path):
    """DC points of a trim search as ({cell: (codes, currents)}, reference current, {cell: best code}).

    The file holds blocks of 'point CELL' with 'code = X' and 'current = Y', 'result CELL' with
    'result = CODE', and 'reference = Y'; probe and return blocks are skipped."""
    points, best, reference = {}, {}, None
    block, cell, code = None, None, None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if match := re.fullmatch(r"(point|result|probe) (\S+)", line):
                block, cell, code = match.group(1), match.group(2), None
            elif line in ("reference", "returns", "search done"):
                block = line
            elif match := re.fullmatch(r"(\w+) = (\S+)", line):
                name, value = match.group(1), float(match.group(2))
                if name == "reference":
                    reference = value
                elif block == "point" and name == "code":
                    code = value
                elif block == "point" and name == "current":
                    if code is None:
                        raise common.PlotError(f"{path}:{number}: a current with no code")
                    points.setdefault(int(cell), []).append((code, value))
                elif block == "result" and name == "result":
                    best[int(cell)] = int(value)
            elif line:
                raise common.PlotError(f"{path}:{number}: unread line {line!r}")
    points.pop(REFERENCE_CELL, None)
    if reference is None or not points:
        raise common.PlotError(f"{path} holds no reference or no cell points")
    curves = {}
    for cell, pairs in sorted(points.items()):
        pairs = np.array(sorted(pairs))
        curves[cell] = (pairs[:, 0], pairs[:, 1])
    return curves, reference, best


def points_file(run):
    for name in ("dac/points.txt", "points.txt"):
        if os.path.isfile(os.path.join(run, name)):
            return os.path.join(run, name)
    raise common.PlotError(f"no dac/points.txt or points.txt in {run}")


def plot():
    options = common.arguments("Trim curves of the DAC cells from a run's DC points.",
                               "a model bench run (dac/points.txt) or a calibration bench run (points.txt)")
    path = points_file(options.run)
    curves, reference, best = read_points(path)

    figure, (full, zoom) = common.new_figure(columns=2)
    for cell, (codes, currents) in curves.items():
        for axis in (full, zoom):
            axis.plot(codes, currents * 1e6, marker="o", markersize=3, linewidth=0.8,
                      color=CELL_COLOURS[cell % len(CELL_COLOURS)], label=f"cell {cell}")
    for axis in (full, zoom):
        axis.axhline(reference * 1e6, color="0.2", linestyle="--", linewidth=0.8, label="reference cell")
        axis.set_xlabel("trim code")
        axis.grid(True, linewidth=0.3)
    for cell, code in best.items():
        if cell in curves:
            codes, currents = curves[cell]
            zoom.plot([code], [np.interp(code, codes, currents) * 1e6], marker="*", markersize=9,
                      color=CELL_COLOURS[cell % len(CELL_COLOURS)], linestyle="none")
    full.set_ylabel("cell current (uA)")
    full.set_xlim(-4, 131)
    full.set_title("whole range", fontsize=9)
    zoom.set_xlim(56, 84)
    near = [currents[(codes >= 56) & (codes <= 84)] for codes, currents in curves.values()]
    near = np.concatenate(near + [np.array([reference])]) * 1e6
    pad = 0.15 * (near.max() - near.min())
    zoom.set_ylim(near.min() - pad, near.max() + pad)
    zoom.set_title("codes 56 to 84 (star: best code of the search)", fontsize=9)
    zoom.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Trim of the DAC cells, DC points of {common.run_name(options.run)} "
                    f"({os.path.relpath(path, options.run)})", fontsize=9)
    common.save(figure, options.out, "trim_curve", os.path.basename(__file__), [options.run])


if __name__ == "__main__":
    common.main(plot)
