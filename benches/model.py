#!/usr/bin/env python3
import math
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
import ota_loop  # noqa: E402
from ctsd.sndr import MeasurementError, inband_sndr_db, worst_case  # noqa: E402

CELLS = 7
MODEL = os.path.join(ROOT, "build", "model", "obj", "model_tb")

# Nominal RC of each integrator at tt and 27 C, its input resistor (poly alone) times its capacitor,
# as the kit's typical models give them for the drawn sizes.
NOMINAL_RC = {1: 7.92e3 * 11.2e-12, 2: 20.0e3 * 4.52e-12}

# RECORD
CODES = 65536
CYCLES = 127                        # 38.8 kHz, harmonics 2 to 6 in band
AMPLITUDE = 0.8 * 10 ** (-3 / 20)   # -3 dBFS of the 1.6 V peak-to-peak differential full scale
SETTLE = 64
OVERSAMPLING = 40
RC_CASES = (("measured", 0.0), ("0p8", 0.8), ("1p0", 1.0), ("1p2", 1.2))

LADDER_STEP = 0.136                 # V at v2, the ladder's designed threshold step
SOURCE_OHM = 100                    # the bench's source resistance on each input

SPICEINIT = dac_trim.SPICEINIT


class ModelError(Exception):
    pass


def fail(message):
    raise ModelError(message)


def ngspice(folder, name, text):
    """Runs one deck in its own folder and returns its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", text):
        fail(f"ngspice failed, see {log}")
    return text


def values(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        fail(f"{name} printed {len(found)} times")
    return float(found[0])


class Parameters:
    """Model parameters in SI units, each with the block simulation that set it."""

    def __init__(self):
        self.items = {}

    def set(self, name, value, source):
        if name in self.items:
            fail(f"parameter {name} set twice")
        if not math.isfinite(value):
            fail(f"parameter {name} is not a number")
        self.items[name] = (float(value), source)

    def __getitem__(self, name):
        return self.items[name][0]

    def write(self, path):
        with open(path, "w") as handle:
            for name, (value, source) in self.items.items():
                handle.write(f"{name} {value:.12g}  # {source}\n")


# DAC CELLS, RETURN AND DELAY
RETURN_HEADING = "* RETURN, THREE CELLS A SIDE"


def return_lines(vdd):
    """Operating points of the return, in conversion and in calibration, kept in const. Cells 0 to 2
    sink from vg1p and cells 3 to 5 from vg1n, because ota1 in reset cannot hold a virtual ground
    against the return's 50 uA alone. Their own currents are read with the return dumped and added."""
    lines = [RETURN_HEADING]
    for cell in range(6):
        lines += [f"alter vdump{cell} dc = 0", f"alter vq{cell} dc = {vdd if cell < 3 else 0}"]
    lines += ["op", "let cells_p = -i(vsensep)", "let cells_n = -i(vsensen)",
              "set measured = $curplot", "setplot const",
              "let cells_p = {$measured}.cells_p", "let cells_n = {$measured}.cells_n", "destroy $measured",
              "alter vretdump dc = 0"]
    for calibration, names in ((0, ("return_p", "return_n")), (vdd, ("return_a", "return_b"))):
        lines += [f"alter vretcal dc = {calibration}", "op"]
        lines += [f"let {names[0]} = i(vsensep)", f"let {names[1]} = i(vsensen)"]
        lines += ["set measured = $curplot", "setplot const"]
        lines += [f"let {names[0]} = {{$measured}}.{names[0]} + cells_p",
                  f"let {names[1]} = {{$measured}}.{names[1]} + cells_n"]
        lines += ["destroy $measured"]
    for cell in range(6):
        lines += [f"alter vdump{cell} dc = {vdd}", f"alter vq{cell} dc = 0"]
    return lines


def dac_deck(header, netlist, root, vdd):
    """The dac_trim search, then the return in conversion and in calibration, then cell 0 switched
    from vg1n to vg1p by its code with the clock low, which times the latch, driver and switch."""
    text = dac_trim.deck(header, netlist, root, vdd)
    for old, new in (("Vq0 q0 0 0\n", "Vq0 q0 0 dc 0 pwl(0 0 1 0)\n"),):
        if text.count(old) != 1:
            fail(f"the dac_trim deck no longer holds '{old.strip()}'")
        text = text.replace(old, new)
    points = dac_trim.POINTS
    lines = return_lines(vdd) + [f'echo "returns" >> {points}']
    lines += [f"print {name} >> {points}" for name in ("return_p", "return_n", "return_a", "return_b")]
    lines += [
        "* SWITCHING DELAY",
        f"alter vretdump dc = {vdd}",
        "alter vdump0 dc = 0",
        f"alter @vq0[pwl] = [ 0 0 4n 0 4.1n {vdd} 20n {vdd} ]",
        "tran 0.02n 12n",
        f"wrdata delay.dat v(q0) i(vsensep)",
        "setplot const",
    ]
    marker = f'echo "search done" >> {points}'
    if text.count(marker) != 1:
        fail("the dac_trim deck no longer ends its search with a marker")
    return text.replace(marker, "\n".join(lines) + "\n" + marker)


def switching_delay(path, vdd):
    table = np.loadtxt(path, ndmin=2)
    time, code, current = table[:, 0], table[:, 1], -table[:, 3]
    start = np.nonzero(code > vdd / 2)[0]
    if not len(start):
        fail("cell 0 never saw its code rise")
    before = current[time < time[start[0]]][-1]
    after = current[-1]
    if not after - before > 5e-6:
        fail(f"cell 0 moved only {(after - before) * 1e6:.3f} uA onto vg1p")
    crossed = np.nonzero((current > (before + after) / 2) & (time > time[start[0]]))[0]
    if not len(crossed):
        fail("cell 0 never reached half its step")
    k = crossed[0]
    share = (current[k] - (before + after) / 2) / (current[k] - current[k - 1])
    return time[k] - share * (time[k] - time[k - 1]) - time[start[0]]


def dac_parameters(parameters, header, netlist, folder, vdd):
    source = "dac_trim deck (DAC, return and bias; DC points"
    os.makedirs(folder, exist_ok=True)
    points = dac_trim.run(folder, "trim", dac_deck(header, netlist, ROOT, vdd))
    reference, measured, results = dac_trim.parse(points, range(CELLS))
    for cell in range(CELLS):
        codes = {code: current for (each, code), current in measured.items() if each == cell}
        curve, residual = dac_trim.fit(codes)
        if residual > dac_trim.FIT_LIMIT_LSB:
            fail(f"cell {cell} lies {residual:.2f} LSB from its fitted legs")
        matrix = np.array([dac_trim.legs(code) for code in range(dac_trim.TOP_CODE + 1)])
        legs = np.linalg.lstsq(matrix, curve, rcond=None)[0]
        for index, current in enumerate(legs):
            parameters.set(f"cell{cell}_leg{index}", current,
                           f"{source} of codes {sorted(codes)}, legs fitted)")
    parameters.set("cell7_current", reference, f"{source} of the reference cell)")
    return_and_delay_parameters(parameters, points, folder, vdd, "dac_trim deck")


def return_and_delay_parameters(parameters, points, folder, vdd, deck_name):
    """The return's currents and cell 0's switching delay, which every DAC deck of the model ends with."""
    block = re.search(r"(?m)^returns\s*\n((?:\S+ = \S+\s*\n){4})", points)
    if not block:
        fail("the return points were not printed")
    for name in ("return_p", "return_n", "return_a", "return_b"):
        value = values(block.group(1), name)
        if not 5e-6 < abs(value) < 200e-6:
            fail(f"{name} of {value} A is outside any working range")
        parameters.set(name, value, f"{deck_name} (DAC, return and bias; DC points with three cells a side, "
                                    "whose own currents are added)")
    delay = switching_delay(os.path.join(folder, "delay.dat"), float(vdd))
    if not 0 < delay < 10e-9:
        fail(f"cell switching delay of {delay} s")
    parameters.set("dac_delay", delay, f"{deck_name} (transient of cell 0 switched by its code, clock low)")


# LOOP FILTER
def passive_elements(level, prefixes):
    """Resistors and capacitors of a level, by device name prefix, as (name, model, geometry)."""
    start, end = ota_loop.subckt(ota_loop.read_lines(os.path.join(ROOT, "cells", f"{level}.spice")), level)
    lines = ota_loop.read_lines(os.path.join(ROOT, "cells", f"{level}.spice"))[start + 1:end]
    found = {prefix: [] for prefix in prefixes}
    for line in lines:
        if not ota_loop.is_device(line):
            continue
        tokens = ota_loop.code(line)
        for prefix in prefixes:
            if re.fullmatch(prefix, tokens[0], re.IGNORECASE):
                geometry = [token for token in tokens if "=" in token]
                found[prefix].append((tokens[0], ota_loop.model(tokens), " ".join(geometry)))
    for prefix, devices in found.items():
        if not devices:
            fail(f"no {prefix} in {level}")
    return found


# name: level, device names, label
PASSIVES = {
    "r_in_poly": ("integrator1", r"XRINP", "Rin"),
    "r_z1": ("integrator1", r"XRZP", "Rz1"),
    "c_1": ("integrator1", r"XCP\d+", "C1"),
    "r_2": ("integrator2", r"XRINP", "R2"),
    "r_z2": ("integrator2", r"XRZP", "Rz2"),
    "c_2": ("integrator2", r"XCP\d+", "C2"),
}


def loop_deck(header, folder, vdd):
    """ota1 in its integrator with the loop broken at its output, as the ota1 bench holds it, and
    copies of the integrators' resistors and capacitors, each from an AC source at vdd/2."""
    bench = dict(ota_loop.BENCHES["ota1"])
    bench["configurations"] = {"conversion": bench["configurations"]["conversion"]}
    lines = ["* loop filter small signal and offsets",
             ".param probe_v=1 probe_i=0 probe_cv=0 probe_ci=0",
             f".include {header}",
             f".include {folder}/cells_probed.spice",
             f".include {folder}/integrator1_probed.spice"]
    lines += [f".include {ROOT}/{path}" for path in bench["includes"]]
    lines += ["Vdd vdd 0 {vdd}",
              "Vdrv drv 0 {vdd/2}",
              "Von on 0 {vdd}",
              "Vck ck 0 0",
              f"Xconversion {bench['configurations']['conversion']} {bench['stage']}",
              "",
              "* PASSIVES"]
    tested = []
    for name, (level, prefix, _) in PASSIVES.items():
        for index, (device, model, geometry) in enumerate(passive_elements(level, [prefix])[prefix]):
            node = f"t_{name}_{index}"
            lines.append(f"Vt_{name}_{index} {node} vhalf dc 0 ac 1")
            if "res" in model:
                lines.append(f"Xt_{name}_{index} {node} 0 0 {model} {geometry}")
            else:
                lines.append(f"Xt_{name}_{index} {node} 0 {model} {geometry}")
            tested.append((name, f"i(vt_{name}_{index})"))
    lines += ["Vhalf vhalf 0 {vdd/2}", ""]

    top = "xconversion"
    inner = f"{top}.xi1"
    vectors = [f"v({inner}.ap)", f"v({inner}.an)", f"v({top}.vg1p)", f"v({top}.vg1n)",
               f"v({top}.inp)", f"v({top}.inn)", f"v({top}.v2p)", f"v({top}.v2n)",
               f"v({top}.vg2p)", f"v({top}.vg2n)"] + [vector for _, vector in tested]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"let offset1 = v({top}.v1p) - v({top}.v1n)",
              f"let offset2 = v({top}.v2p) - v({top}.v2n)",
              'echo "offset1 = $&offset1"',
              'echo "offset2 = $&offset2"',
              "ac dec 20 10k 3g",
              f"wrdata loop.dat {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, tested


# op-amp fit grid, Hz; a zero of 0 stands for none
ZERO_GRID = np.concatenate([[0.0], np.logspace(7.3, 9.7, 49), -np.logspace(7.3, 9.7, 49)])
POLE_GRID = np.logspace(7.7, 10.5, 57)
FIT_FLOOR = 1e6                     # Hz, the fit is judged from here up


def opamp_fit(frequency, gain, what):
    """A(s) = A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)), fitted from 10 kHz to where |A| falls to 1.5,
    which covers the closed-loop bandwidth of the direct path (feedback factor near 0.6). The zero and
    second pole are searched on a grid, and A0 and the first pole follow from a linear fit of the
    rest for each pair."""
    below = np.nonzero(np.abs(gain) < 1.5)[0]
    if not len(below):
        fail(f"{what} never falls under a gain of 1.5")
    top = frequency[below[0]]
    use = frequency <= top
    s = 2j * np.pi * frequency[use]
    measured = gain[use]
    judged = frequency[use] >= FIT_FLOOR
    best = None
    for zero in ZERO_GRID:
        numerator = 1 + (s / (2 * np.pi * zero) if zero else 0)
        for pole2 in POLE_GRID:
            rest = numerator / (measured * (1 + s / (2 * np.pi * pole2)))
            weight = np.abs(measured)
            matrix = np.column_stack([np.ones_like(s), s]) * weight[:, None]
            target = rest * weight
            c0, c1 = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                     np.concatenate([target.real, target.imag]), rcond=None)[0]
            if c0 <= 0 or c1 <= 0:
                continue
            model = numerator / ((c0 + c1 * s) * (1 + s / (2 * np.pi * pole2)))
            error = float(np.max(np.abs(model[judged] / measured[judged] - 1)))
            if best is None or error < best[0]:
                best = (error, 1 / c0, c0 / c1 / (2 * np.pi), pole2, zero)
    if best is None:
        fail(f"{what} fits no positive gain and first pole")
    error, a0, pole1, pole2, zero = best
    return a0, pole1, pole2, zero, error, top


def closed_loop_lag(pole1, pole2, gain, zero, resistor, feedback, capacitor, frequency=2e6):
    """Delay that the op-amp adds to the direct path of its integrator, from the fitted op-amp."""
    s = 2j * np.pi * frequency
    a = gain * (1 + (s / (2 * np.pi * zero) if zero else 0)) / ((1 + s / (2 * np.pi * pole1))
                                                               * (1 + s / (2 * np.pi * pole2)))
    branch = feedback + 1 / (s * capacitor)
    ideal = branch / resistor
    actual = ideal / (1 + (1 + ideal) / a)
    return -np.angle(actual / ideal) / (2 * np.pi * frequency)


def loop_parameters(parameters, header, netlist, folder, vdd):
    bench = dict(ota_loop.BENCHES["ota1"])
    bench["configurations"] = {"conversion": bench["configurations"]["conversion"]}
    os.makedirs(folder, exist_ok=True)
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        ota_loop.write_netlists(bench, folder, netlist)
    finally:
        os.chdir(here)
    text, vectors, tested = loop_deck(header, folder, vdd)
    log = ngspice(folder, "loop", text)
    source = "loop deck (ota1 bench's conversion loop, broken at ota1's output; AC 10 kHz to 3 GHz"

    table = np.loadtxt(os.path.join(folder, "loop.dat"), skiprows=1, ndmin=2)
    if table.shape[1] != 1 + 2 * len(vectors):
        fail(f"loop.dat holds {table.shape[1]} columns")
    frequency = table[:, 0]
    data = {vector: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, vector in enumerate(vectors)}
    top, inner = "xconversion", "xconversion.xi1"
    output1 = data[f"v({inner}.ap)"] - data[f"v({inner}.an)"]
    ground1 = data[f"v({top}.vg1p)"] - data[f"v({top}.vg1n)"]
    output2 = data[f"v({top}.v2p)"] - data[f"v({top}.v2n)"]
    ground2 = data[f"v({top}.vg2p)"] - data[f"v({top}.vg2n)"]
    inputs = data[f"v({top}.inp)"] - data[f"v({top}.inn)"]

    # passives at 10 kHz
    for name, (level, _, label) in PASSIVES.items():
        current = sum(data[vector][0] for each, vector in tested if each == name)
        if name.startswith("c_"):
            value = abs(current.imag) / (2 * np.pi * frequency[0])
        else:
            value = 1 / abs(current.real)
        if name != "r_in_poly":
            parameters.set(name, value, f"loop deck (copies of the {label} devices of {level}, AC at 10 kHz)")
        else:
            r_in_poly = value

    # Rin with its switch and the bench's source: vg1 over the current in the source resistors
    r_in = np.real(ground1[0] * SOURCE_OHM / inputs[0])
    if not 0.9 * r_in_poly < r_in - SOURCE_OHM < 1.2 * r_in_poly:
        fail(f"input resistance {r_in:.1f} Ohm does not fit its poly resistor of {r_in_poly:.1f} Ohm")
    parameters.set("r_in", r_in, f"{source}: input side, poly {r_in_poly:.1f} Ohm with switch and "
                                 f"{SOURCE_OHM} Ohm source)")
    parameters.set("rc_1", r_in_poly * parameters["c_1"] / NOMINAL_RC[1],
                   "loop deck (Rin poly times C1 over its tt, 27 C value)")
    parameters.set("rc_2", parameters["r_2"] * parameters["c_2"] / NOMINAL_RC[2],
                   "loop deck (R2 times C2 over its tt, 27 C value)")

    for stage, output, ground, resistor, feedback, capacitor in (
            (1, output1, ground1, parameters["r_in"], parameters["r_z1"], parameters["c_1"]),
            (2, output2, ground2, parameters["r_2"], parameters["r_z2"], parameters["c_2"])):
        gain = output / ground
        if np.real(gain[0]) <= 0:
            fail(f"ota{stage} does not carry vg{stage} to v{stage} with a positive sign")
        a0, pole1, pole2, zero, error, span = opamp_fit(frequency, gain, f"ota{stage}")
        if error > 0.15:
            fail(f"ota{stage} fit is {error * 100:.1f} % off the measured gain")
        what = f"{source}: ota{stage} gain vg{stage} to v{stage} fitted to {span / 1e6:.0f} MHz, "\
               f"worst {error * 100:.1f} % off from 1 MHz)"
        parameters.set(f"ota{stage}_gain", a0, what)
        parameters.set(f"ota{stage}_pole1", pole1, what)
        parameters.set(f"ota{stage}_pole2", pole2, what)
        parameters.set(f"ota{stage}_zero", zero, what)
        parameters.set(f"ota{stage}_offset", values(log, f"offset{stage}"),
                       f"loop deck (operating point, integrator{stage} closed at DC through its coils)")
        lag = closed_loop_lag(pole1, pole2, a0, zero, resistor, feedback, capacitor)
        print(f"ota{stage}: closed-loop lag of the direct path {lag * 1e9:.2f} ns "
              f"({lag / 50e-9:.3f} T) at 2 MHz from the fit", file=sys.stderr)


# QUANTIZER
def comparator_deck(vdd):
    """The comparator bench's search, for each of the seven comparators from below."""
    text = open(os.path.join(ROOT, "benches", "comparator.sp")).read()
    edits = [
        (".include cells/", f".include {ROOT}/cells/"),
        (".include benches/", f".include {ROOT}/benches/"),
        ("foreach comp 3 6\n", "foreach comp 0 1 2 3 4 5 6\n"),
        ("let center = vector(4)\n", "let center = vector(7)\n"),
        ("  foreach side -1 1\n", "  let delay_worst = 0\n  foreach side -1\n"),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            fail(f"benches/comparator.sp no longer holds '{old.strip()}'")
        text = text.replace(old, new)

    # thresholds on the ladder's steps
    start = text.index("  if $comp = 3\n")
    end = text.index("  end\n", start) + len("  end\n")
    text = text[:start] + f"  let threshold = {LADDER_STEP} * ($comp - 3)\n  let second_offset = 0\n" + text[end:]

    # each comparator's threshold and delay, in place of the two figures
    start = text.index("    let center[index] = (low + 0.5) * grid\n")
    end = text.index("  end\n", start) + len("  end\n")
    text = text[:end] + ("  let found = 1000 * center[index - 1]\n"
                         "  let slowest = 1e9 * delay_worst\n"
                         '  echo "comparator $comp offset_mv $&found delay_ns $&slowest"\n') + text[end:]
    start = text.index("let offset_middle")
    end = text.index(".endc")
    text = text[:start] + text[end:]

    saves = " ".join(f"v(q{k}) v(xquant.xcomp{k}.prp) v(xquant.xcomp{k}.prn)" for k in range(CELLS))
    text = re.sub(r"(?m)^save .*$", f"save v(ck) v(vdd) {saves}", text, count=1)
    return text


def comparator_parameters(parameters, header, netlist, folder, vdd):
    text = comparator_deck(vdd)
    lines = text.split("\n")
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    log = ngspice(folder, "comparators", deck)
    found = re.findall(r"(?m)^comparator (\d) offset_mv (\S+) delay_ns (\S+)\s*$", log)
    if sorted(int(k) for k, _, _ in found) != list(range(CELLS)):
        fail("not every comparator was searched")
    source = "comparator deck (the comparator bench's threshold search, from below, for each comparator"
    parameters.set("ladder_step", LADDER_STEP, "design (the ladder's threshold step; the comparator "
                                               "deck measures each comparator from it)")
    for k, offset, delay in found:
        parameters.set(f"comp{k}_offset", float(offset) * 1e-3, f"{source}, on the ladder)")
        if not 0 < float(delay) < 25:
            fail(f"comparator {k} delay of {delay} ns")
        parameters.set(f"comp{k}_delay", float(delay) * 1e-9, f"{source}, slowest changed decision)")


# NOISE
BAND = (100, 250e3)


def noise_deck(root):
    """The noise bench with the DAC parked at code 7, in fewer points. The analysis finds its own
    operating point, so the bench's separate one is left out, and the gain from input to v1 is checked
    instead."""
    text = open(os.path.join(root, "benches", "noise.sp")).read()
    text = text.replace(".include cells/", f".include {root}/cells/")
    text = text.replace(".include benches/", f".include {root}/benches/")
    start = text.index(".control")
    text = text[:start] + "\n".join([
        ".control",
        f"noise v(v1p, v1n) Vdiff dec 5 {BAND[0]:g} {BAND[1]:g}",
        "setplot noise2",
        "let input_uv = inoise_total * 1e6",
        'echo "input_uv = $&input_uv"',
        "setplot noise1",
        "let gain = onoise_spectrum[0] / inoise_spectrum[0]",
        'echo "low_gain = $&gain"',
        ".endc", ".end", ""])
    return text


def noise_parameters(parameters, header, netlist, folder):
    lines = noise_deck(ROOT).split("\n")
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    log = ngspice(folder, "noise", deck)
    total = values(log, "input_uv") * 1e-6
    gain = values(log, "low_gain")
    if not gain > 10:
        fail(f"the noise deck's gain from input to v1 is {gain:.3g} at {BAND[0]:g} Hz; ota1 is not "
             "in its loop")
    if not 1e-6 < total < 1e-3:
        fail(f"input noise of {total} V")
    parameters.set("noise_density", total / math.sqrt(BAND[1] - BAND[0]),
                   f"noise deck (.noise estimate, {total * 1e6:.1f} uV rms from 100 Hz to 250 kHz, "
                   "taken as white)")


def cpu_seconds():
    """User and system time of this process and its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def extract(header, netlist, folder, vdd, noise=True):
    """Every model parameter from the block simulations at the corner and seed of header. Without
    noise the .noise deck is skipped and noise_density is left for the caller to set."""
    parameters = Parameters()
    folder = os.path.abspath(folder)
    steps = (("loop", loop_parameters, (header, netlist, os.path.join(folder, "loop"), vdd)),
             ("dac", dac_parameters, (header, netlist, os.path.join(folder, "dac"), vdd)),
             ("comparators", comparator_parameters, (header, netlist, os.path.join(folder, "comparators"), vdd)))
    if noise:
        steps += (("noise", noise_parameters, (header, netlist, os.path.join(folder, "noise"))),)
    for name, step, arguments in steps:
        start = cpu_seconds()
        step(parameters, *arguments)
        print(f"{name} deck took {cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)
    return parameters


# MODEL RUNS
def run_model(folder, parameters_path, name, rc_scale, calibrate, seed, extra=()):
    """One record of the model; returns its codes and what the testbench printed."""
    if not os.access(MODEL, os.X_OK):
        fail(f"{MODEL} is not built; run make model")
    out = os.path.join(folder, f"{name}.codes")
    arguments = [MODEL, f"+params={parameters_path}", f"+cal_en={int(calibrate)}", f"+codes={CODES}",
                 f"+settle={SETTLE}", f"+amplitude={AMPLITUDE:.9f}", f"+cycles={CYCLES}",
                 f"+seed={seed}", f"+out={out}"] + list(extra)
    if rc_scale:
        arguments.append(f"+rc_scale={rc_scale}")
    if os.path.exists(out):
        os.remove(out)
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr or not os.path.exists(out):
        fail(f"the model run {name} failed, see {folder}/{name}.log")
    codes = np.loadtxt(out, dtype=float, ndmin=1)
    if codes.size != CODES:
        fail(f"the model run {name} wrote {codes.size} codes")
    return codes, done.stdout


def main():
    try:
        header, netlist, folder, vdd = (os.environ[key] for key in
                                        ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except KeyError as missing:
        fail(f"{missing} is not set")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    folder = os.path.abspath(folder)
    parameters = extract(header, netlist, folder, vdd)
    path = os.path.join(folder, "model_parameters.txt")
    parameters.write(path)
    for name, (value, source) in parameters.items.items():
        print(f"parameter {name} {value:.6g} from {source}")

    start = cpu_seconds()
    records = os.path.join(folder, "records")
    os.makedirs(records, exist_ok=True)
    figures = {}
    for figure, calibrate in (("sndr_db", True), ("sndr_uncal_db", False)):
        cases = {}
        for case, scale in RC_CASES:
            codes, printed = run_model(records, path, f"{figure}_rc_{case}", scale, calibrate, seed)
            cases[f"{figure}_rc_{case}"] = inband_sndr_db(codes, CYCLES, OVERSAMPLING)
            for line in printed.splitlines():
                if line.startswith(("peak_v", "cell ")):
                    print(f"{figure} rc {case}: {line}", file=sys.stderr)
        name, value = worst_case(cases)
        figures[figure] = value
        figures.update(cases)
        print(f"{figure} worst at {name}", file=sys.stderr)
    print(f"model records took {cpu_seconds() - start:.1f} s of CPU, the bench {cpu_seconds():.1f} s",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"rc_measured_1 = {parameters['rc_1']:.4f}")
    print(f"rc_measured_2 = {parameters['rc_2']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasurementError, dac_trim.TrimError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
