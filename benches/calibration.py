import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ctsd.sndr import MeasurementError  # noqa: E402

CELL = 0            # the cell that the check library calibrates
STEPS = 5           # codes compared again, from the result less two
BITS = 7
TCLK = 50e-9
COMPARISONS = BITS + STEPS
# clocks: settling, seven bits, the final reset and five more comparisons, each 36 clocks
CLOCKS = 32 + COMPARISONS * 36 + 40

DECK = """Calibration of one DAC cell on the whole modulator
.include {header}
.include {netlist}
.include {root}/cells/integrator1.spice
.include {root}/cells/integrator2.spice
.include {root}/cells/quantizer.spice
.include {root}/cells/dac.spice
.include {root}/cells/ctsd_modulator.spice
.include {root}/benches/include/iref_source.sp
.param tclk={tclk}
.param tedge={{tclk/2}}
.param tramp=0.5u
.param trelease=1u
.param tstop={tstop}

.model calibration_control d_cosim simulation="{root}/build/cosim/check_control/calibration_check_cosim.so"
.model calibration_trim_low d_cosim simulation="{root}/build/cosim/check_trim_low/calibration_check_cosim.so"
.model calibration_trim_high d_cosim simulation="{root}/build/cosim/check_trim_high/calibration_check_cosim.so"

.include {root}/benches/include/ip_stimulus.sp

* INPUT DRIVER
* the input switches are open in calibration; the driver holds vcm
Ecm drive_cm 0 vcm 0 1
Rinp drive_cm inp 100
Rinn drive_cm inn 100
Rcal cal_en_src cal_en 1k
Vcal cal_en_src 0 pwl(0 0 {{tramp}} {{vdd}})

Xdut inp inn vcm iref clk rst_n cal_en q0 q1 q2 q3 q4 q5 q6 done vdd 0 ctsd_modulator

.tran 1n {{tstop}} 0 1n
.control
set num_threads=1
save v(q3) v(xdut.int_rst) v(xdut.cal) v(xdut.v2p) v(xdut.v2n) {trims}
run
linearize v(q3) v(xdut.int_rst) v(xdut.cal) v(xdut.v2p) v(xdut.v2n) {trims}
wrdata record.txt v(q3) v(xdut.int_rst) v(xdut.cal) v(xdut.v2p) v(xdut.v2n) {trims}
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def simulate(run, vdd):
    trims = " ".join("v(xdut.t%d_%d)" % (CELL, bit) for bit in range(BITS))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, tclk=TCLK, tstop=(CLOCKS + 20) * TCLK, trims=trims)
    with open(os.path.join(run, "calibration.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(run, "calibration.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "calibration.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasurementError("ngspice failed, see calibration.log")
    data = np.loadtxt(os.path.join(run, "record.txt"))
    if data.ndim != 2 or data.shape[1] != 2 * (5 + BITS):
        raise MeasurementError("record.txt does not hold the saved vectors")
    return data[:, 0], data[:, 1::2]


def comparisons(time, values, vdd):
    """Each interval's trim code, the comparator's answer and v2 at the read edge."""
    q3, int_rst, cal, v2p, v2n = (values[:, k] for k in range(5))
    high = vdd / 2
    rising = np.flatnonzero((int_rst[:-1] < high) & (int_rst[1:] >= high))
    falling = np.flatnonzero((int_rst[:-1] >= high) & (int_rst[1:] < high))
    found = []
    for end in rising:
        starts = falling[falling < end]
        if starts.size == 0 or cal[end] < high:
            continue
        start = starts[-1]
        middle = (start + end) // 2
        code = sum(1 << bit for bit in range(BITS) if values[middle, 5 + bit] > high)
        read_time = time[end] + 0.6 * TCLK
        weaker = np.interp(read_time, time, q3) > high
        v2 = np.interp(time[end], time, v2p - v2n)
        found.append((code, bool(weaker), float(v2)))
    return found


def code_error(result, steps):
    """Distance from the SAR result to the last code that reads weaker when stepped; 3 with no transition."""
    for (below, below_weaker, _), (code, weaker, _) in zip(steps, steps[1:]):
        if below_weaker and not weaker and code == below + 1:
            return abs(below - result)
    return 3


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, values = simulate(run, vdd)
    found = comparisons(time, values, vdd)
    if len(found) != COMPARISONS:
        raise MeasurementError("found %d comparisons, expected %d" % (len(found), COMPARISONS))
    sar, steps = found[:BITS], found[BITS:]
    result = sar[-1][0] if sar[-1][1] else sar[-1][0] & ~1
    expected_steps = [min(max(result - 2 + k, 0), 127) for k in range(STEPS)]
    if [code for code, _, _ in steps] != expected_steps:
        raise MeasurementError("stepped codes %s, expected %s" % ([c for c, _, _ in steps], expected_steps))
    with open(os.path.join(run, "comparisons.txt"), "w") as handle:
        for code, weaker, v2 in found:
            handle.write("%d %d %.6f\n" % (code, weaker, v2))
    print("code_error_lsb = %d" % code_error(result, steps))
    print("final_code = %d" % result)
    print("v2_read_mv = %.3f" % (1000 * sar[-1][2]))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print("calibration bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
