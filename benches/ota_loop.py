#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

BENCHES = {
    "ota1": {
        "level": "integrator1",
        "stage": "ota_stage1",
        "instance": "xi1",
        "virtual_ground": ("vg1p", "vg1n"),
        "output": ("v1p", "v1n"),
        "loop_nets": ("vg1p", "vg1n", "v1p", "v1n", "vg2p", "vg2n", "v2p", "v2n"),
        "includes": ["cells/integrator2.spice", "cells/quantizer.spice", "cells/dac.spice",
                     "benches/include/iref_source.sp", "benches/include/ota_stage1.sp"],
        # drv sw_in rst cal ret_dump dump_idle dump_target dump_ref ck vdd, the DAC controls as the
        # controller decodes them in converting, trimming (target steered) and its idle states
        "configurations": {
            "conversion": "drv on 0 0 0 0 0 on ck vdd",
            "calibration": "drv 0 0 on 0 on 0 0 ck vdd",
            "reset": "drv 0 on 0 on on on on ck vdd",
        },
    },
    "ota2": {
        "level": "integrator2",
        "stage": "ota_stage2",
        "instance": "xi2",
        "virtual_ground": ("vg2p", "vg2n"),
        "output": ("v2p", "v2n"),
        "loop_nets": ("vg2p", "vg2n", "v2p", "v2n"),
        "includes": ["cells/quantizer.spice", "benches/include/iref_source.sp",
                     "benches/include/ota_stage2.sp"],
        "configurations": {
            "conversion": "drv 0 ck vdd",
            "reset": "drv on ck vdd",
        },
    },
}
CONTROL_NET = "cmc"
PROBES = ("vprobe", "iprobe")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def fail(message):
    print(f"ota_loop: {message}", file=sys.stderr)
    sys.exit(1)


# NETLIST HANDLING
def read_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, name):
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)), None)
    if start is None:
        fail(f"no .subckt {name}")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return start, end


def pins(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        end = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
        return range(1, end)
    if kind == "m":
        return range(1, 5)
    if kind in "rclvid":
        return range(1, 3)
    fail(f"no pin rule for {tokens[0]}")


def model(tokens):
    return tokens[pins(tokens)[-1] + 1].lower()


def is_device(line):
    return bool(line) and line[0] not in "*.+"


def code(line):
    return re.split(r"\s[$;]", line)[0].split()


def split(body, net, new, choose):
    """Move the pins that choose() picks from net to a new net."""
    result, moved = [], 0
    for line in body:
        if not is_device(line):
            result.append(line)
            continue
        tokens = code(line)
        if new in (tokens[k] for k in pins(tokens)):
            fail(f"net {new} already exists")
        for k in pins(tokens):
            if tokens[k] == net and choose(tokens, k):
                tokens[k] = new
                moved += 1
        result.append(" ".join(tokens))
    if not moved:
        fail(f"no pin of net {net} to split")
    return result


def restore(body, renamed):
    result = []
    for line in body:
        if not is_device(line):
            continue
        tokens = code(line)
        if tokens[0].lower().startswith(PROBES):
            continue
        for k in pins(tokens):
            tokens[k] = renamed.get(tokens[k], tokens[k])
        result.append(" ".join(tokens))
    return result


def probed(lines, name, splits, probes):
    """Cell name with its nets split and probe sources inserted, checked against the cell."""
    start, end = subckt(lines, name)
    body = lines[start + 1:end]
    for net, new, choose in splits:
        body = split(body, net, new, choose)
    body += probes
    renamed = {new: net for net, new, _ in splits}
    original = [" ".join(code(line)) for line in lines[start + 1:end] if is_device(line)]
    if restore(body, renamed) != original:
        fail(f"the probed {name} differs from the cell by more than its probes")
    return lines[:start + 1] + body + lines[end:]


def opamp_instance(lines, level):
    start, end = subckt(lines, level)
    found = [code(line) for line in lines[start + 1:end]
             if is_device(line) and line[0].lower() == "x" and model(code(line)).startswith("ota")]
    if len(found) != 1:
        fail(f"{level} holds {len(found)} op-amps")
    return found[0][0].lower(), model(found[0])


# DECK
def write_netlists(bench, folder, netlist):
    level_lines = read_lines(f"cells/{bench['level']}.spice")
    opamp, cell = opamp_instance(level_lines, bench["level"])
    outp, outn = bench["output"]
    output_splits = [(outp, "ap", lambda tokens, k: tokens[0].lower() == opamp),
                     (outn, "an", lambda tokens, k: tokens[0].lower() == opamp)]
    output_probes = [f"Vprobep {outp} ap dc 0 ac {{probe_v}}",
                     f"Vproben {outn} an dc 0 ac {{probe_v}} 180",
                     "Iprobep 0 ap dc 0 ac {probe_i}",
                     "Iproben 0 an dc 0 ac {probe_i} 180"]
    level = probed(level_lines, bench["level"], output_splits, output_probes)

    # the CMFB amplifier keeps its diode, the first-stage loads move to the probe
    def load_gates(tokens, k):
        return "fet" in model(tokens) and k == 2 and tokens[1] != CONTROL_NET
    control_probes = [f"Vprobe cmc_load {CONTROL_NET} dc 0 ac {{probe_cv}}",
                      f"Iprobe 0 {CONTROL_NET} dc 0 ac {{probe_ci}}"]
    cells = probed(read_lines(netlist), cell, [(CONTROL_NET, "cmc_load", load_gates)], control_probes)

    for name, lines in ((f"{bench['level']}_probed.spice", level), ("cells_probed.spice", cells)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return opamp


def deck(name, bench, folder, header, opamp, configuration):
    """One configuration alone, because three copies of the DAC and bias in one matrix made each
    operating point about five times slower than the three apart."""
    root = os.getcwd()
    instance = bench["instance"]
    groundp, groundn = bench["virtual_ground"]
    outp, outn = bench["output"]
    top = f"x{configuration}"
    lines = [f"{name} loop gain in its integrator, {configuration}",
             ".param probe_v=0 probe_i=0 probe_cv=0 probe_ci=0",
             f".include {header}",
             f".include {folder}/cells_probed.spice",
             f".include {folder}/{bench['level']}_probed.spice"]
    lines += [f".include {root}/{path}" for path in bench["includes"]]
    lines += ["",
              "* SUPPLIES AND CONTROLS",
              "Vdd vdd 0 {vdd}",
              "Vdrv drv 0 {vdd/2} $ input driver common mode",
              "Von on 0 {vdd}",
              "* The clock is held low because the AC analysis needs one operating point;",
              "* the comparators then sit in reset with their preamplifiers tracking (held high, the",
              "* figures agree within 0.01 MHz and 0.01 deg).",
              "Vck ck 0 0",
              "",
              "* CONFIGURATION",
              f"X{configuration} {bench['configurations'][configuration]} {bench['stage']}"]

    # The set-reset latches are bistable and the loops start far off, so each operating point took
    # gmin stepping, several seconds with the DAC and bias present. Both start where they settle.
    latches = " ".join(f"v({top}.q{k})=0 v({top}.xq.xcomp{k}.qb)={{vdd}}" for k in range(7))
    loops = " ".join(f"v({top}.{net})={{vdd/2}}" for net in bench["loop_nets"])
    lines += ["", "* STARTING POINT", f".nodeset {latches}", f".nodeset {loops}"]

    def path(net):
        return f"{top}.{instance}.{net}"

    # vectors written in each run, keyed by the probe parameter that the run sets
    runs = {"probe_v": [f"v({path('ap')})", f"v({path('an')})", f"v({top}.{outp})", f"v({top}.{outn})",
                        f"v({top}.{groundp})", f"v({top}.{groundn})"],
            "probe_i": [f"i(v.{path('vprobep')})", f"i(v.{path('vproben')})"],
            "probe_cv": [f"v({path(opamp)}.{CONTROL_NET})", f"v({path(opamp)}.cmc_load)"],
            "probe_ci": [f"i(v.{path(opamp)}.vprobe)"]}
    if name == "ota1":
        runs["probe_v"] += [f"v({top}.inp)", f"v({top}.inn)", f"v({path('xp')})", f"v({path('xn')})"]

    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"let supply = -i(v.{top}.vsupply)",
              'echo "supply $&supply"']
    for run, vectors in runs.items():
        lines += [f"alterparam {run}=1",
                  "reset",
                  "ac dec 40 1k 3g",
                  f"wrdata {run}_{configuration}.dat {' '.join(vectors)}",
                  f"alterparam {run}=0"]
    lines += ["quit", ".endc", ".end"]
    with open(os.path.join(folder, f"{name}_{configuration}_loop.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return runs


def simulate(name, folder, configuration, runs):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    for run in runs:
        if os.path.exists(os.path.join(folder, f"{run}_{configuration}.dat")):
            os.remove(os.path.join(folder, f"{run}_{configuration}.dat"))
    log = os.path.join(folder, f"{name}_{configuration}_loop.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}_{configuration}_loop.sp"], stdout=output,
                              stderr=subprocess.STDOUT, cwd=folder)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", text):
        fail(f"ngspice failed, see {log}")
    supply = re.search(r"(?m)^supply (\S+)\s*$", text)
    if not supply:
        fail(f"no supply current in {log}")

    data = {}
    for run, vectors in runs.items():
        path = os.path.join(folder, f"{run}_{configuration}.dat")
        if not os.path.exists(path):
            fail(f"{path} was not written")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape[1] != 1 + 2 * len(vectors):
            fail(f"{path} holds {table.shape[1]} columns")
        data["frequency"] = table[:, 0]
        for k, vector in enumerate(vectors):
            data[vector] = table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
    return float(supply.group(1)), data


# FIGURES
def crossing(frequency, magnitude_db, last):
    signs = np.sign(magnitude_db)
    found = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if not len(found):
        return None
    k = found[-1] if last else found[0]
    share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    return 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))


def tian(voltage_forward, voltage_return, current_forward, injected):
    """Loop gain from a voltage and a current injection at one break."""
    tv = -voltage_return / voltage_forward
    ti = (injected - current_forward) / current_forward
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, loop, what):
    crossover = crossing(frequency, 20 * np.log10(np.abs(loop)), last=True)
    if crossover is None:
        fail(f"{what} never crosses 0 dB")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at = np.interp(np.log10(crossover), np.log10(frequency), phase)
    return 180 - (-at) % 360


def figures(name, bench, supply, data, opamp):
    frequency = data["frequency"]
    instance = bench["instance"]
    groundp, groundn = bench["virtual_ground"]
    outp, outn = bench["output"]
    worst = {"gain_db": [], "ugf_mhz": [], "pm_deg": [], "cm_pm_deg": []}
    ron = None
    for configuration in bench["configurations"]:
        top = f"x{configuration}"
        inner = f"{top}.{instance}"
        amplifier = data[f"v({inner}.ap)"] - data[f"v({inner}.an)"]
        network = data[f"v({top}.{outp})"] - data[f"v({top}.{outn})"]
        virtual_ground = data[f"v({top}.{groundp})"] - data[f"v({top}.{groundn})"]
        into_network = data[f"i(v.{inner}.vproben)"] - data[f"i(v.{inner}.vprobep)"]
        loop = tian(network, amplifier, into_network, 2)
        control = tian(data[f"v({inner}.{opamp}.cmc_load)"], data[f"v({inner}.{opamp}.{CONTROL_NET})"],
                       -data[f"i(v.{inner}.{opamp}.vprobe)"], 1)

        gain_db = 20 * np.log10(np.abs(amplifier / virtual_ground))
        ugf = crossing(frequency, gain_db, last=False)
        if ugf is None:
            fail(f"the {configuration} open-loop gain never crosses 0 dB")
        pm = margin(frequency, loop, f"the {configuration} loop gain")
        cm_pm = margin(frequency, control, f"the {configuration} common-mode loop gain")
        print(f"{configuration}: gain {gain_db[0]:.2f} dB, ugf {ugf / 1e6:.1f} MHz, pm {pm:.1f} deg, "
              f"cm pm {cm_pm:.1f} deg", file=sys.stderr)
        worst["gain_db"].append(gain_db[0])
        worst["ugf_mhz"].append(ugf / 1e6)
        worst["pm_deg"].append(pm)
        worst["cm_pm_deg"].append(cm_pm)

        if name == "ota1" and configuration == "conversion":
            driven = data[f"v({top}.inp)"] - data[f"v({top}.inn)"]
            switch = data[f"v({inner}.xp)"] - data[f"v({inner}.xn)"]
            ron = np.real((switch - virtual_ground) / (-driven / 100))[0]

    result = {key: min(values) for key, values in worst.items()}
    result["supply_ma"] = supply * 1e3
    if name == "ota1":
        if ron is None or not np.isfinite(ron):
            fail("the input switch resistance was not measured")
        result["ron_ohm"] = ron
    for key, value in result.items():
        if not np.isfinite(value):
            fail(f"{key} is not a number")
    return result


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        fail(f"usage: ota_loop.py {'|'.join(BENCHES)}")
    name = sys.argv[1]
    bench = BENCHES[name]
    try:
        header, netlist, folder = (os.environ[key] for key in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        fail(f"{missing} is not set")
    folder = os.path.abspath(folder)

    opamp = write_netlists(bench, folder, netlist)
    supply, data = None, {}
    for configuration in bench["configurations"]:
        runs = deck(name, bench, folder, header, opamp, configuration)
        current, vectors = simulate(name, folder, configuration, runs)
        if "frequency" in data and not np.array_equal(data["frequency"], vectors["frequency"]):
            fail(f"the {configuration} frequencies differ from the first configuration's")
        supply = current if supply is None else supply
        data.update(vectors)
    for key, value in figures(name, bench, supply, data, opamp).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
