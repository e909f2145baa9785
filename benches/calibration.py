import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ctsd.sndr import MeasurementError  # noqa: E402

import dac_trim  # noqa: E402

CELLS = (0, 6)      # the cells that the check library calibrates, in order
IDLE_CELLS = (1, 2, 3, 4, 5)
BITS = 7
TCLK = 50e-9
TRELEASE = 0.1e-6
SETTLE = 4          # start-up clocks of the check build, which starts from a settled operating point
INTERVAL = 20       # clocks of one comparison's integration, as in the RTL
BIT_CLOCKS = INTERVAL + 7
# release, start-up, both cells with their final resets, and two clocks for done
TSTOP = TRELEASE + (SETTLE + 2 * (BITS * BIT_CLOCKS + 6) + 2) * TCLK
# Idle cells' source nodes differ from each other by their own mismatch. Those differences must
# agree this well between the transient and the DC deck, or the two decks drew differently.
DRAWS_LIMIT_MV = 0.5

TRANSIENT = """Calibration of two DAC cells on the whole modulator
.param vstart={{vdd}}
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
.param trelease={trelease}
.include {root}/benches/include/ip_stimulus.sp

* INTEGRATORS AT MID SUPPLY IN THE OPERATING POINT
* The controller's outputs are all low in the operating point, which leaves the integrators open and
* every cell steered. Held at mid supply, the DAC array stays in saturation and the filtered gate line
* is not kicked when the first outputs arrive.
.ic v(xdut.xcore.vg1p)={{vdd/2}} v(xdut.xcore.vg1n)={{vdd/2}} v(xdut.xcore.v1p)={{vdd/2}} v(xdut.xcore.v1n)={{vdd/2}}
.ic v(xdut.xcore.vg2p)={{vdd/2}} v(xdut.xcore.vg2n)={{vdd/2}} v(xdut.xcore.v2p)={{vdd/2}} v(xdut.xcore.v2n)={{vdd/2}}

* INPUT DRIVER
* the input switches are open in calibration; the driver holds vcm
Ecm drive_cm 0 vcm 0 1
Rinp drive_cm inp 100
Rinn drive_cm inn 100

.model calibration_logic d_cosim simulation="{root}/build/cosim/check/calibration_check_cosim.so"
Vcal cal_en_src 0 {{vdd}}
Rcal cal_en_src cal_en 1k
Xdut inp inn vcm iref clk rst_n cal_en q0 q1 q2 q3 q4 q5 q6 done vdd 0 ctsd_modulator
.include {root}/benches/include/whole_ip_options.sp
* Device bypass is on in this deck alone. It left the SAR codes of every comparison unchanged and
* moved v2 at the read edges by 0.27 mV at most, against about 4 mV a trim step, and it saves a
* quarter of the run. The modulator deck keeps it off, because it raises a second harmonic there.
.option bypass=1

.control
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

SIGNALS = (["v(q3)", "v(xdut.int_rst)", "v(xdut.cal)", "v(xdut.xcore.v2p)", "v(xdut.xcore.v2n)", "v(done)"]
           + [f"v(xdut.dump{cell})" for cell in CELLS]
           + [f"v(xdut.t{cell}_{bit})" for cell in CELLS for bit in range(BITS)]
           + [f"v(xdut.xcore.xdac.d{cell})" for cell in IDLE_CELLS])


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
    saved = " ".join(SIGNALS)
    run_ngspice(run, "calibration", TRANSIENT.format(header=os.environ["SIGNOFF_HEADER"],
                                                      netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                                                      tclk=TCLK, trelease=TRELEASE, saved=saved, tstop=TSTOP))
    data = np.loadtxt(os.path.join(run, "record.txt"), ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 100:
        raise MeasurementError("record.txt does not hold the saved vectors")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


def code_at(values, cell, index, high):
    return sum(1 << bit for bit in range(BITS) if values[f"v(xdut.t{cell}_{bit})"][index] > high)


def comparisons(time, values, vdd):
    """Each comparison's cell, trim code, the comparator's answer and v2 at the read edge, in order."""
    high = vdd / 2
    int_rst, cal = values["v(xdut.int_rst)"], values["v(xdut.cal)"]
    rising = np.flatnonzero((int_rst[:-1] < high) & (int_rst[1:] >= high))
    falling = np.flatnonzero((int_rst[:-1] >= high) & (int_rst[1:] < high))
    found = []
    for end in rising:
        starts = falling[falling < end]
        if starts.size == 0 or cal[end] < high:
            continue
        if abs(time[end] - time[starts[-1]] - INTERVAL * TCLK) > 2 * TCLK:
            raise MeasurementError("an interval of %.0f ns, expected %d clocks"
                                   % (1e9 * (time[end] - time[starts[-1]]), INTERVAL))
        middle = (starts[-1] + end) // 2
        steered = [cell for cell in CELLS if values[f"v(xdut.dump{cell})"][middle] < high]
        if len(steered) != 1:
            raise MeasurementError("cells %s steered during one comparison" % steered)
        weaker = np.interp(time[end] + 0.6 * TCLK, time, values["v(q3)"]) > high
        v2 = np.interp(time[end], time, values["v(xdut.xcore.v2p)"] - values["v(xdut.xcore.v2n)"])
        found.append({"cell": steered[0], "code": code_at(values, steered[0], middle, high),
                      "weaker": bool(weaker), "v2": float(v2), "time": float(time[end])})
    return found


def sar_results(found, time, values, vdd):
    """Each cell's final code, checked against its own comparisons, and v2 at its last read edge."""
    high = vdd / 2
    if values["v(done)"][-1] < high:
        raise MeasurementError("done never rose")
    results = {}
    for cell in CELLS:
        own = [each for each in found if each["cell"] == cell]
        if len(own) != BITS:
            raise MeasurementError("cell %d has %d comparisons, expected %d" % (cell, len(own), BITS))
        final = code_at(values, cell, len(time) - 1, high)
        last = own[-1]
        if final != (last["code"] if last["weaker"] else last["code"] & ~1):
            raise MeasurementError("cell %d holds code %d after comparing code %d" % (cell, final, last["code"]))
        results[cell] = {"code": final, "v2": last["v2"], "time": last["time"]}
    return results


def draws_mv(dc, transient):
    """Worst disagreement between the decks of an idle cell's source node against the first idle cell's."""
    first = IDLE_CELLS[0]
    return 1e3 * max(abs((dc[cell] - dc[first]) - (transient[cell] - transient[first])) for cell in IDLE_CELLS[1:])


def idle_nodes(time, values, at):
    return {cell: float(np.interp(at, time, values[f"v(xdut.xcore.xdac.d{cell})"])) for cell in IDLE_CELLS}


# DC POINTS
def dc_points(run, vdd, sar):
    """The dac_trim search for both cells, with DC points at their SAR codes. The DAC and its bias
    come first in the core as in that deck, so the same seed gives them the same mismatch draws as
    in the transient."""
    probes = [f"xdac.d{cell}" for cell in IDLE_CELLS]
    text = dac_trim.run(run, "dc", dac_trim.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                                                  vdd, pairs=[CELLS], extra={cell: [sar[cell]] for cell in CELLS},
                                                  probes=probes))
    reference, points, results = dac_trim.parse(text, CELLS)
    nodes = {}
    for node, value in re.findall(r"(?m)^probe (\S+)\s*\nvalue = (\S+)\s*$", text):
        nodes[int(node.rsplit("d", 1)[1])] = float(value)
    if sorted(nodes) != sorted(IDLE_CELLS):
        raise MeasurementError("the DC deck did not print the idle cells' nodes")
    return reference, points, results, nodes


def code_error(points, sar):
    """Distance of the second cell from the first at their SAR codes, in measured mean steps."""
    first, second = CELLS
    steps = []
    for cell in CELLS:
        for code in (0, dac_trim.TOP_CODE, sar[cell]):
            if (cell, code) not in points:
                raise MeasurementError("cell %d has no DC point at code %d" % (cell, code))
        steps.append((points[(cell, dac_trim.TOP_CODE)] - points[(cell, 0)]) / dac_trim.TOP_CODE)
    step = sum(steps) / len(steps)
    if step <= 0:
        raise MeasurementError("the mean step is not positive")
    return abs(points[(second, sar[second])] - points[(first, sar[first])]) / step, step


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, values = calibrate(run)
    found = comparisons(time, values, vdd)
    sar = sar_results(found, time, values, vdd)
    with open(os.path.join(run, "comparisons.txt"), "w") as handle:
        for each in found:
            handle.write("%d %d %d %.6f\n" % (each["cell"], each["code"], each["weaker"], each["v2"]))

    codes = {cell: sar[cell]["code"] for cell in CELLS}
    reference, points, results, nodes = dc_points(run, os.environ.get("SIGNOFF_VDD"), codes)
    draws = draws_mv(nodes, idle_nodes(time, values, sar[CELLS[-1]]["time"]))
    if draws > DRAWS_LIMIT_MV:
        raise MeasurementError("idle cells differ by %.3f mV more in one deck than in the other, "
                               "so their mismatch draws differ" % draws)
    error, step = code_error(points, codes)
    best = {cell: dac_trim.cell_figures(points, reference, cell, results[cell])["best"] for cell in CELLS}

    print("code_error_lsb = %.4f" % error)
    print("step_na = %.4f" % (step * 1e9))
    print("draws_mv = %.4f" % draws)
    for cell in CELLS:
        print("sar_code_%d = %d" % (cell, codes[cell]))
        print("dc_best_code_%d = %d" % (cell, best[cell]))
        print("sar_minus_dc_%d = %d" % (cell, codes[cell] - best[cell]))
        print("v2_read_mv_%d = %.3f" % (cell, 1e3 * sar[cell]["v2"]))
        print("current_%d_ua = %.6f" % (cell, 1e6 * points[(cell, codes[cell])]))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, dac_trim.TrimError, OSError, ValueError, KeyError) as error:
        print("calibration bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
