import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ctsd.sndr import MeasurementError  # noqa: E402

import dac_trim  # noqa: E402

CELL = 0            # the cell that the check library calibrates
STEPS = 5           # codes compared again, from the result less two
BITS = 7
TOP_CODE = 2 ** BITS - 1
TCLK = 50e-9
COMPARISONS = BITS + STEPS
INTERVAL = 30       # clocks of one comparison's integration
# reset release, settling, the comparisons of 36 clocks each and the final reset
TSTOP = 1e-6 + (32 + COMPARISONS * 36 + 20) * TCLK

TRANSIENT = """Calibration of one DAC cell on the whole modulator
.param vstart=0
.include {header}
.include {netlist}
.include {root}/cells/integrator1.spice
.include {root}/cells/integrator2.spice
.include {root}/cells/quantizer.spice
.include {root}/cells/dac.spice
.include {root}/cells/ctsd_core.spice
.include {root}/cells/ctsd_modulator.spice
.include {root}/benches/include/iref_source.sp
.param tclk={tclk}
.param tedge={{tclk/2}}
.param tramp=0.5u
.param trelease=1u
.include {root}/benches/include/ip_stimulus.sp

* INPUT DRIVER
* the input switches are open in calibration; the driver holds vcm
Ecm drive_cm 0 vcm 0 1
Rinp drive_cm inp 100
Rinn drive_cm inn 100

.model calibration_logic d_cosim simulation="{root}/build/cosim/check/calibration_check_cosim.so"
Vcal cal_en_src 0 pwl(0 0 {{tramp}} {{vdd}})
Rcal cal_en_src cal_en 1k
Xdut inp inn vcm iref clk rst_n cal_en q0 q1 q2 q3 q4 q5 q6 done vdd 0 ctsd_modulator
.option klu bypass=1

.control
* ngspice drops trtol to 1 when XSPICE devices are present, which doubles the time points
set xtrtol=7
save {saved}
tran 5n {tstop}
wrdata record.txt {saved}
quit
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_ngspice(run, name, deck):
    with open(os.path.join(run, name + ".sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.join(run, name + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise MeasurementError("ngspice failed, see %s" % log)
    return text


# TRANSIENT
def calibrate(run):
    trims = ["v(xdut.t%d_%d)" % (CELL, bit) for bit in range(BITS)]
    saved = " ".join(["v(q3)", "v(xdut.int_rst)", "v(xdut.cal)", "v(xdut.xcore.v2p)",
                      "v(xdut.xcore.v2n)"] + trims)
    run_ngspice(run, "calibration", TRANSIENT.format(header=os.environ["SIGNOFF_HEADER"],
                                                      netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                                                      tclk=TCLK, saved=saved, tstop=TSTOP))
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
        # a comparison integrates for the whole interval; mode changes give shorter pulses
        if starts.size == 0 or cal[end] < high or time[end] - time[starts[-1]] < (INTERVAL - 2) * TCLK:
            continue
        middle = (starts[-1] + end) // 2
        code = sum(1 << bit for bit in range(BITS) if values[middle, 5 + bit] > high)
        weaker = np.interp(time[end] + 0.6 * TCLK, time, q3) > high
        v2 = np.interp(time[end], time, v2p - v2n)
        found.append((code, bool(weaker), float(v2)))
    return found


def code_error(result, steps):
    """Distance from the SAR result to the last code that reads weaker when stepped; 3 with no transition."""
    for (below, below_weaker, _), (code, weaker, _) in zip(steps, steps[1:]):
        if below_weaker and not weaker and code == below + 1:
            return abs(below - result)
    return 3


# DC REFERENCE
def dc_best_code(run):
    """The dac_trim search on the DAC alone. The DAC and its bias come first in the core, so the
    same seed gives them the same mismatch draws as in the transient."""
    measured, low = dac_trim.search(run)
    return dac_trim.figures(measured, low)["best_code_%d" % CELL]


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, values = calibrate(run)
    found = comparisons(time, values, vdd)
    if len(found) != COMPARISONS:
        raise MeasurementError("found %d comparisons, expected %d" % (len(found), COMPARISONS))
    sar, steps = found[:BITS], found[BITS:]
    result = sar[-1][0] if sar[-1][1] else sar[-1][0] & ~1
    expected_steps = [min(max(result - 2 + k, 0), TOP_CODE) for k in range(STEPS)]
    if [code for code, _, _ in steps] != expected_steps:
        raise MeasurementError("stepped codes %s, expected %s" % ([c for c, _, _ in steps], expected_steps))
    with open(os.path.join(run, "comparisons.txt"), "w") as handle:
        for code, weaker, v2 in found:
            handle.write("%d %d %.6f\n" % (code, weaker, v2))
    best = dc_best_code(run)
    print("code_error_lsb = %d" % code_error(result, steps))
    print("final_code = %d" % result)
    print("v2_read_mv = %.3f" % (1000 * sar[-1][2]))
    print("dc_best_code = %d" % best)
    print("sar_minus_dc_lsb = %d" % (result - best))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print("calibration bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
