import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dac_trim  # noqa: E402
import model as loop_model  # noqa: E402
from ctsd.sndr import MeasurementError  # noqa: E402

TCLK = 50e-9
FULL_SCALE_V = 0.8      # differential amplitude of full scale
STEPS = 7               # code steps across the 1.6 V range
SETTLE_CODES = 32
CODES = 256
# q is valid from 5 ns after the rising edge to the next one
SAMPLE_DELAY = 0.6


class StartUp:
    def __init__(self, library, clocks, release, settled):
        self.library = library      # d_cosim build of the controller
        self.clocks = clocks        # its start-up clocks, the RTL's SETTLE
        self.release = release      # rst_n rises
        self.settled = settled      # supply at its value in the operating point


# The bench starts from a settled operating point with a bench build of the controller. The product
# start-up (supply ramp, 72 clocks) is kept for the check against it.
SHORT_START = StartUp("build/cosim/agreement/agreement_cosim.so", 4, 0.1e-6, True)
FULL_START = StartUp("build/cosim/product/calibration_cosim.so", 72, 0.6e-6, False)

DECK = """DC input on the whole modulator, calibration off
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
.param vstart={vstart}
.param tramp=0.5u
.param trelease={release}
.include {root}/benches/include/ip_stimulus.sp
{initial}
* INPUT DRIVER
Ecm drive_cm 0 vcm 0 1
Vinp inp_src drive_cm dc {half_input}
Vinn inn_src drive_cm dc {negative_half_input}
Rinp inp_src inp 100
Rinn inn_src inn 100

* CALIBRATION OFF
Rcal cal_en 0 1k

.model calibration_logic d_cosim simulation="{root}/{library}"
Xdut inp inn vcm iref clk rst_n cal_en q0 q1 q2 q3 q4 q5 q6 done vdd 0 ctsd_modulator
.include {root}/benches/include/whole_ip_options.sp
* Device bypass is on in this deck alone. Over the 256 codes at tt it left every mean within one step
* of 1/256 code of the deck without it, and it saves a quarter of the run.
.option bypass=1

.control
save {saved}
tran 5n {tstop}
wrdata record.txt {saved}
quit
.endc
.end
"""

# The controller's outputs are all low in the operating point, which leaves the integrators open and
# every cell steered, so both integrators rail and the DAC array drains fall into triode. Their
# recovery kicked the filtered gate line by 22 mV. The integrator nodes are therefore held at mid
# supply while the operating point is solved, and released from the first time step.
INITIAL = """
* INTEGRATORS AT MID SUPPLY IN THE OPERATING POINT
.ic v(xdut.xcore.vg1p)={vdd/2} v(xdut.xcore.vg1n)={vdd/2} v(xdut.xcore.v1p)={vdd/2} v(xdut.xcore.v1n)={vdd/2}
.ic v(xdut.xcore.vg2p)={vdd/2} v(xdut.xcore.vg2n)={vdd/2} v(xdut.xcore.v2p)={vdd/2} v(xdut.xcore.v2n)={vdd/2}
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

OUTPUTS = ["v(q%d)" % bit for bit in range(7)]


def conversion_edge(start=SHORT_START):
    """Rising edge on which the controller leaves its start-up and the input switches close."""
    first_after_release = np.ceil((start.release - TCLK / 2) / TCLK)
    return TCLK / 2 + (first_after_release + start.clocks - 1) * TCLK


def first_code_edge(start=SHORT_START):
    return conversion_edge(start) + (SETTLE_CODES + 1) * TCLK


def stop_time(start=SHORT_START):
    return first_code_edge(start) + CODES * TCLK


def deck(header, netlist, vin, start=SHORT_START):
    volts = vin * FULL_SCALE_V
    return DECK.format(header=header, netlist=netlist, root=ROOT, library=start.library, tclk=TCLK,
                       release=start.release, vstart="{vdd}" if start.settled else 0,
                       initial=INITIAL if start.settled else "", half_input=volts / 2,
                       negative_half_input=-volts / 2, saved=" ".join(OUTPUTS), tstop=stop_time(start))


def run_ngspice(run, name, text):
    """Runs one deck in the run folder and returns its log and the CPU seconds that it took."""
    with open(os.path.join(run, name + ".sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.join(run, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise MeasurementError("ngspice failed, see %s" % log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, seconds


# CODES
def codes_from_record(path, vdd, first, count):
    """Thermometer codes 0 to 7 at count rising edges from the first, read from a wrdata record of q0 to q6."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(OUTPUTS) or data.shape[0] < 10:
        raise MeasurementError("%s does not hold the seven quantizer outputs" % path)
    time = data[:, 0]
    samples = first + (np.arange(count) + SAMPLE_DELAY) * TCLK
    if samples[-1] > time[-1]:
        raise MeasurementError("the record ends before its last code")
    bits = np.column_stack([np.interp(samples, time, data[:, 2 * k + 1]) for k in range(len(OUTPUTS))])
    if np.any(np.abs(bits - vdd / 2) < 0.2 * vdd):
        raise MeasurementError("a quantizer output is between levels at a sampling instant")
    high = bits > vdd / 2
    # a thermometer code has its ones at one end
    if np.any(high[:, 1:] & ~high[:, :-1]) and np.any(high[:, :-1] & ~high[:, 1:]):
        raise MeasurementError("a quantizer output is not a thermometer code")
    return np.sum(high, axis=1)


def read_codes(path, count):
    """Model codes, one integer 0 to 7 a line."""
    try:
        codes = np.loadtxt(path, dtype=float, ndmin=1)
    except ValueError as error:
        raise MeasurementError("%s holds a line that is not a code: %s" % (path, error))
    if codes.size != count:
        raise MeasurementError("%s holds %d codes, expected %d" % (path, codes.size, count))
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > STEPS):
        raise MeasurementError("%s holds a code outside 0 to %d" % (path, STEPS))
    return codes.astype(int)


def error_pct(transistor_codes, model_codes):
    """Distance of the two mean codes in percent of full scale."""
    if len(transistor_codes) == 0 or len(transistor_codes) != len(model_codes):
        raise MeasurementError("the two records differ in length")
    return 100 * abs(np.mean(transistor_codes) - np.mean(model_codes)) / STEPS


# TRANSISTORS
def transistor_codes(run, header, netlist, vdd, vin, start=SHORT_START):
    if not os.path.isfile(os.path.join(ROOT, start.library)):
        raise MeasurementError("%s is not built (make cosim)" % start.library)
    _, seconds = run_ngspice(run, "transistors", deck(header, netlist, vin, start))
    codes = codes_from_record(os.path.join(run, "record.txt"), vdd, first_code_edge(start), CODES)
    np.savetxt(os.path.join(run, "codes_transistors.txt"), codes, fmt="%d")
    return codes, seconds


# MODEL
# The delay transient's step limit is raised from 0.02 to 0.1 ns. At tt that moved dac_delay by 4 ps
# (1 %), left every mean code of the model unchanged and took 6 s off the deck.
DELAY_TRANSIENT = ("tran 0.02n 12n\n", "tran 0.02n 12n 0 0.1n\n")


def mid_code_dac_deck(header, netlist, vdd):
    """The model bench's DAC deck with each pair of cells measured once at mid code in place of its trim
    search. With calibration off every trim stays at mid code, so that point is all the model reads."""
    text = loop_model.dac_deck(header, netlist, ROOT, vdd)
    start, end = text.find("\n* CELLS "), text.find(loop_model.RETURN_HEADING)
    if start < 0 or end < start or text.count(DELAY_TRANSIENT[0]) != 1:
        raise MeasurementError("the model bench's DAC deck no longer holds its cell searches and delay transient")
    text = text.replace(*DELAY_TRANSIENT)
    lines = []
    for pair in dac_trim.PAIRS:
        cells = [(side, cell) for side, cell in zip("pn", pair) if cell is not None]
        lines += ["* CELLS %s AT MID CODE" % " AND ".join(str(cell) for _, cell in cells)]
        lines += dac_trim.steer(pair, vdd, True)
        lines += ["let code_%s = %d" % (side, dac_trim.MID_CODE) for side, _ in cells]
        lines += dac_trim.measure(pair, vdd) + dac_trim.steer(pair, vdd, False)
    return text[:start + 1] + "\n".join(lines) + "\n" + text[end:]


def mid_code_dac_parameters(parameters, header, netlist, folder, vdd):
    """Each cell's current at mid code as its leg 0, with the trim legs at zero, so that the model sinks
    the measured current at the only code that it uses here. Reference, returns and delay as in the
    model bench."""
    os.makedirs(folder, exist_ok=True)
    points = dac_trim.run(folder, "trim", mid_code_dac_deck(header, netlist, vdd))
    reference = re.findall(r"(?m)^reference\s*\nreference = (\S+)\s*$", points)
    measured = {int(cell): (int(round(float(code))), float(current)) for cell, code, current in
                re.findall(r"(?m)^point (\d+)\s*\ncode = (\S+)\s*\ncurrent = (\S+)\s*$", points)}
    measured.pop(dac_trim.REFERENCE, None)
    if len(reference) != 1 or sorted(measured) != list(range(loop_model.CELLS)):
        raise MeasurementError("the mid-code DAC deck did not measure the reference and every cell")
    for cell, (code, current) in sorted(measured.items()):
        if code != dac_trim.MID_CODE or not 5e-6 < current < 30e-6:
            raise MeasurementError("cell %d read %.4g A at code %d" % (cell, current, code))
        source = "mid-code DAC deck (DC point of the cell at code %d, calibration off" % code
        parameters.set("cell%d_leg0" % cell, current, source + ")")
        for index in range(1, len(dac_trim.legs(0))):
            parameters.set("cell%d_leg%d" % (cell, index), 0.0, source + ", so no trim leg is fitted)")
    parameters.set("cell7_current", float(reference[0]), "mid-code DAC deck (DC point of the reference cell)")
    loop_model.return_and_delay_parameters(parameters, points, folder, vdd, "mid-code DAC deck")


def model_parameters(folder, header, netlist, vdd):
    """The model bench's loop and comparator parameters at this corner, the DAC at mid code, and no
    input noise, since the ngspice transient carries no device noise either."""
    parameters = loop_model.Parameters()
    blocks = os.path.abspath(os.path.join(folder, "blocks"))
    steps = (("loop", loop_model.loop_parameters, (header, netlist, os.path.join(blocks, "loop"), vdd)),
             ("dac", mid_code_dac_parameters, (header, netlist, os.path.join(blocks, "dac"), vdd)),
             ("comparators", loop_model.comparator_parameters,
              (header, netlist, os.path.join(blocks, "comparators"), vdd)))
    for name, step, arguments in steps:
        start = loop_model.cpu_seconds()
        step(parameters, *arguments)
        print("%s deck took %.1f s of CPU" % (name, loop_model.cpu_seconds() - start), file=sys.stderr)
    parameters.set("noise_density", 0.0, "agreement bench (zero, as in the noiseless transistor transient)")
    path = os.path.join(folder, "model_parameters.txt")
    parameters.write(path)
    return parameters, path


def model_codes(folder, parameters_path, vin, seed):
    """Same start as the transistor run: integrators in reset with the input open until the controller
    converts, then the settling codes and the record, at the bench's 50 % duty."""
    if not os.access(loop_model.MODEL, os.X_OK):
        raise MeasurementError("%s is not built (make model)" % loop_model.MODEL)
    out = os.path.join(folder, "codes_model.txt")
    if os.path.exists(out):
        os.remove(out)
    arguments = [loop_model.MODEL, "+params=%s" % parameters_path, "+cal_en=0", "+codes=%d" % CODES,
                 "+settle=%d" % SETTLE_CODES, "+vin_dc=%.9f" % (vin * FULL_SCALE_V), "+seed=%d" % seed,
                 "+out=%s" % out]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        raise MeasurementError("the model run failed, see %s/model.log" % folder)
    return read_codes(out, CODES)


def main(arguments):
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin = float(os.environ["SIGNOFF_VIN"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # the product's own start-up, for the check of the short one; transistors alone
    start = FULL_START if arguments == ["--full-start-up"] else SHORT_START
    if arguments and start is SHORT_START:
        raise MeasurementError("unknown arguments %s" % " ".join(arguments))

    transistors, seconds = transistor_codes(run, header, netlist, vdd, vin, start)
    print("mean_code_transistors = %.5f" % np.mean(transistors))
    print("cpu_s_transistors = %.1f" % seconds)
    print("cpu_s_per_clock = %.3f" % (seconds / (stop_time(start) / TCLK)))
    if start is FULL_START:
        return

    folder = os.path.join(run, "model")
    os.makedirs(folder, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, path = model_parameters(folder, header, netlist, os.environ["SIGNOFF_VDD"])
    model = model_codes(folder, path, vin, seed)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("mean_code_model = %.5f" % np.mean(model))
    print("cpu_s_model = %.1f" % (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime))
    print("error_pct = %.4f" % error_pct(transistors, model))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, loop_model.ModelError, dac_trim.TrimError, OSError, ValueError, KeyError) as error:
        print("agreement bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
