#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common  # noqa: E402

sys.path.insert(0, os.path.join(common.ROOT, "benches"))
import model  # noqa: E402
from ctsd.sndr import blackman_harris, codes_to_values, inband_sndr_db  # noqa: E402

CLOCK_HZ = 20e6


def spectrum_dbfs(codes):
    """Windowed spectrum in dB of a full-scale sine, one value a bin from DC to half the clock."""
    values = codes_to_values(codes)
    window = blackman_harris(values.size)
    magnitude = np.abs(np.fft.rfft((values - values.mean()) * window))
    return 20 * np.log10(np.maximum(magnitude, 1e-12) / (np.sum(window) / 2))


def plot():
    options = common.arguments("Output spectrum of the loop model at its worst run.",
                               "a model bench run, or the bench's folder of runs (the worst is taken)")
    run = common.worst_model_run(options.run)
    record = common.worst_record(run)
    codes = np.loadtxt(os.path.join(run, "records", f"{record}.codes"), ndmin=1)
    if codes.size != model.CODES:
        raise common.PlotError(f"{record} holds {codes.size} codes, not {model.CODES}")
    sndr = inband_sndr_db(codes, model.CYCLES, model.OVERSAMPLING)
    printed = common.printed_figure(run, "sndr_db")
    if abs(sndr - printed) > 0.01:
        raise common.PlotError(f"{record} reads {sndr:.2f} dB against {printed:.2f} dB printed by the bench")

    level = spectrum_dbfs(codes)
    frequency = np.arange(level.size) * CLOCK_HZ / codes.size
    band_edge = CLOCK_HZ / (2 * model.OVERSAMPLING)
    case = record.split("_rc_")[1].replace("p", ".")
    case = "measured RC" if case == "measured" else f"RC {case} of nominal"

    figure, axis = common.new_figure()
    axis.semilogx(frequency[1:], level[1:], linewidth=0.4, color="C0")
    axis.axvline(band_edge, color="C3", linewidth=1.0, linestyle="--")
    axis.text(band_edge * 1.08, -15, "band edge\n250 kHz", color="C3", fontsize=8, va="top")
    axis.set_xlim(frequency[1], CLOCK_HZ / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.grid(True, which="major", linewidth=0.3)
    axis.set_title(f"Model, {common.run_name(run)}, {case}, calibrated, -3 dBFS at "
                   f"{model.CYCLES * CLOCK_HZ / codes.size / 1e3:.1f} kHz: SNDR {sndr:.1f} dB in 250 kHz\n"
                   f"{codes.size:,} codes, Blackman-Harris window", fontsize=9)
    common.save(figure, options.out, "model_spectrum", os.path.basename(__file__), [run])


if __name__ == "__main__":
    common.main(plot)
