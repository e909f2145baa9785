#!/usr/bin/env python3
import os
import re
import subprocess
import sys

CELLS = 7
BITS = 7
MID_CODE = 64
TOP_CODE = 2 ** BITS - 1


def fail(message):
    print(f"dac_trim: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set")


# DECK
def deck(header, netlist, root, points):
    trim_ports = " ".join(f"t{cell}_{bit}" for cell in range(CELLS) for bit in range(BITS))
    lines = [
        "* dac trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/dac.spice",
        f".include {root}/benches/include/iref_source.sp",
        "Vdd vdd 0 {vdd}",
        "Xiref iref vdd 0 iref_source",
        "Xbias iref vcm ib1 ib2 ib3 vbn vbl vbc vsh vbp vbpc 0 vdd 0 bias",
        "Vib1 ib1 0 0.7",
        "Vib2 ib2 0 0.7",
        "Vib3 ib3 0 0.7",
        "",
        "* VIRTUAL GROUNDS HELD AT VCM",
        "Evg vref 0 vcm 0 1",
        "Vsensep vg1p vref 0",
        "Vsensen vg1n vref 0",
        "",
        "* CONTROLS",
        "Vck ck 0 0",
        "Vcal cal 0 {vdd}",
        "Vq q 0 0",
        "Vretcal ret_cal 0 {vdd}",
        "Vretdump ret_dump 0 {vdd}",
        "Vretswap ret_swap 0 0",
    ]
    for cell in range(CELLS + 1):
        lines.append(f"Vdump{cell} dump{cell} 0 {{vdd}}")
    for cell in range(CELLS):
        for bit in range(BITS):
            lines.append(f"Vt{cell}_{bit} t{cell}_{bit} 0 0")
    dumps = " ".join(f"dump{cell}" for cell in range(CELLS + 1))
    lines.append(f"Xdac q q q q q q q ck cal {dumps} ret_cal ret_swap ret_dump {trim_ports} "
                 "vg1p vg1n vbn vbl vbc vsh vbp vbpc vdd 0 dac")
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        fail("SIGNOFF_VDD is not set")
    lines += [".control", "set num_threads=1"]
    last = None
    for cell, code in points:
        if cell != last:
            if last is not None:
                lines.append(f"alter vdump{last} dc = {supply}")
            lines.append(f"alter vdump{cell} dc = 0")
            lines.append("alter vdump7 dc = 0")
            last = cell
        for bit in range(BITS):
            level = supply if code >> bit & 1 else "0"
            lines.append(f"alter vt{cell}_{bit} dc = {level}")
        lines += ["op", "let cellcurrent = -i(vsensep)", "let refcurrent = -i(vsensen)",
                  f'echo "point {cell} {code} $&cellcurrent $&refcurrent"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(points, folder, tag):
    header, netlist, _ = environment()
    root = os.getcwd()
    path = os.path.join(folder, f"trim_{tag}.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, root, points))
    log = os.path.join(folder, f"trim_{tag}.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", text):
        fail(f"ngspice failed in {log}")
    found = {}
    for cell, code, current, reference in re.findall(
            r"(?m)^point (\d+) (\d+) (\S+) (\S+)\s*$", text):
        found[(int(cell), int(code))] = (float(current), float(reference))
    if len(found) != len(set(points)):
        fail(f"{len(set(points)) - len(found)} operating points are missing from {log}")
    for value in found.values():
        if not all(5e-6 < part < 15e-6 for part in value):
            fail(f"a cell current of {value} A is outside any working range in {log}")
    return found


# SEARCH
def search(folder):
    measured = {}
    measured.update(simulate([(cell, MID_CODE) for cell in range(CELLS)], folder, "mid"))

    # bisection for the highest code not above the reference
    low = [0] * CELLS
    high = [TOP_CODE + 1] * CELLS
    for step in range(BITS):
        trial = [(low[cell] + high[cell]) // 2 for cell in range(CELLS)]
        points = [(cell, trial[cell]) for cell in range(CELLS) if (cell, trial[cell]) not in measured]
        if points:
            measured.update(simulate(points, folder, f"step{step}"))
        for cell in range(CELLS):
            current, reference = measured[(cell, trial[cell])]
            if current <= reference:
                low[cell] = trial[cell]
            else:
                high[cell] = trial[cell]

    # neighbours of the bisection result
    points = []
    for cell in range(CELLS):
        for code in range(low[cell] - 2, low[cell] + 3):
            if 0 <= code <= TOP_CODE and (cell, code) not in measured:
                points.append((cell, code))
    if points:
        measured.update(simulate(points, folder, "neighbours"))
    return measured, low


def figures(measured, low):
    best_codes, best, untrimmed, steps, references = [], [], [], [], []
    for cell in range(CELLS):
        window = [code for code in range(low[cell] - 2, low[cell] + 3) if 0 <= code <= TOP_CODE]
        code = min(window, key=lambda each: abs(measured[(cell, each)][0] - measured[(cell, each)][1]))
        best_codes.append(code)
        best.append(measured[(cell, code)][0])
        untrimmed.append(measured[(cell, MID_CODE)][0])
        references.append(measured[(cell, code)][1])
        currents = [measured[(cell, each)][0] for each in window]
        steps.append((currents[-1] - currents[0]) / (window[-1] - window[0]))

    def spread(values):
        mean = sum(values) / len(values)
        return max(abs(value - mean) for value in values) / mean * 100

    reference = sum(references) / len(references)
    return {
        "spread_pct": spread(best),
        "untrimmed_pct": spread(untrimmed),
        "lsb_pct": sum(steps) / len(steps) / reference * 100,
        "reference_ua": reference * 1e6,
        **{f"best_code_{cell}": best_codes[cell] for cell in range(CELLS)},
    }


def main():
    _, _, folder = environment()
    measured, low = search(folder)
    for name, value in figures(measured, low).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
