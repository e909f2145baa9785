import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ctsd.sndr import MeasurementError, peak_swing, sinc3_sndr_db  # noqa: E402

# q is valid from 5 ns after the rising edge to the next one
SAMPLE_DELAY = 0.6


def read_columns(path, count):
    """ngspice wrdata columns: time and value pairs for each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 10:
        raise MeasurementError("%s does not hold %d vectors" % (path, count))
    return data[:, 0], data[:, 1::2]


def main():
    run = os.environ["SIGNOFF_DIR"]
    timing = np.loadtxt(os.path.join(run, "timing.txt"))
    if timing.shape != (7,):
        raise MeasurementError("timing.txt does not hold the seven bench settings")
    tstart, tclk, codes, settle, cycles, vdd, tedge = timing
    codes, settle = int(round(codes)), int(round(settle))

    time, values = read_columns(os.path.join(run, "record.txt"), 12)
    first = int(np.ceil((tstart + settle * tclk - tedge) / tclk - 1e-6))
    edges = tedge + (first + np.arange(codes)) * tclk
    samples = edges + SAMPLE_DELAY * tclk
    if samples[-1] > time[-1]:
        raise MeasurementError("the record ends before its last code")

    bits = np.column_stack([np.interp(samples, time, values[:, k]) for k in range(7)])
    if np.any(np.abs(bits - vdd / 2) < 0.2 * vdd):
        raise MeasurementError("a quantizer output is between levels at a sampling instant")
    record = np.sum(bits > vdd / 2, axis=1)

    window = time >= tstart
    common = float(np.mean(values[window, 11]))
    print("sinc3_sndr_db = %.3f" % sinc3_sndr_db(record, cycles))
    print("v1_peak_v = %.4f" % peak_swing(values[window, 7], values[window, 8], common))
    print("v2_peak_v = %.4f" % peak_swing(values[window, 9], values[window, 10], common))
    print("mean_code = %.4f" % np.mean(record))
    np.savetxt(os.path.join(run, "codes.txt"), record, fmt="%d")


if __name__ == "__main__":
    main()
