#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

CELLS = 7
BITS = 7
MID_CODE = 64
TOP_CODE = 2 ** BITS - 1
REFERENCE = CELLS
# cells measured together, one from each virtual ground
PAIRS = ((0, 1), (2, 3), (4, 5), (6, None))
# Beside the bisection, whose steps each switch one of bits 4 to 0, these codes fix every trim leg.
SWEEP_CODES = (0, 32, 96, TOP_CODE)
# a fit further than this from a measured code voids the DNL figure
FIT_LIMIT_LSB = 0.25

# Starting values by process for the integrators in reset, in V: the loop nodes above vcm, the op-amps'
# first-stage drains, common-mode mirror and reference below vdd, and their tails. They come from
# converged points of sample 1. Without them and the preamplifiers' values below, every point fell
# back to gmin stepping, about 2500 iterations. Other processes take the tt values.
START = {
    "tt": (0.012, 0.66, 0.76, 0.74, 0.29, 0.23),
    "ss": (0.012, 0.83, 0.91, 0.88, 0.19, 0.14),
    "ff": (0.021, 0.45, 0.60, 0.56, 0.38, 0.31),
}

POINTS = "points.txt"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""


class TrimError(Exception):
    pass


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise TrimError(f"{missing} is not set")


# DECK
def set_code(cell, vector, vdd):
    """Control lines that put a const vector on the trim inputs of one cell."""
    return [f"alter vt{cell}_{bit} dc = {vdd} * (floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)}))"
            for bit in range(BITS)]


def measure(pair, vdd, probes=()):
    """One operating point with the first cell of the pair sinking from vg1p and the second from vg1n.
    The codes and currents are left in const, and each measured cell and probed node is printed."""
    lines = []
    for side, cell in zip("pn", pair):
        if cell is not None and cell < CELLS:
            lines += set_code(cell, f"code_{side}", vdd)
    lines += ["op",
              "let current_p = -i(vsensep)",
              "let current_n = -i(vsensen)"]
    lines += [f"let probe{index} = v({node})" for index, node in enumerate(probes)]
    lines += ["set measured = $curplot",
              "setplot const",
              "let current_p = {$measured}.current_p",
              "let current_n = {$measured}.current_n"]
    for index, node in enumerate(probes):
        lines += [f"let value = {{$measured}}.probe{index}", f'echo "probe {node}" >> {POINTS}',
                  f"print value >> {POINTS}"]
    lines.append("destroy $measured")
    for side, cell in zip("pn", pair):
        if cell is not None:
            lines += [f"let code = code_{side}", f"let current = current_{side}",
                      f'echo "point {cell}" >> {POINTS}', f"print code current >> {POINTS}"]
    return lines


def steer(pair, vdd, on):
    """Steers the cells of a pair to their virtual grounds, or dumps them again at the middle code."""
    lines = []
    for side, cell in zip("pn", pair):
        if cell is not None:
            lines.append(f"alter vdump{cell} dc = {0 if on else vdd}")
            if side == "p":
                lines.append(f"alter vq{cell} dc = {vdd if on else 0}")
            if not on and cell < CELLS:
                lines += [f"let code_{side} = {MID_CODE}"] + set_code(cell, f"code_{side}", vdd)
    return lines


def search(pair, vdd, codes, extra):
    """The listed codes for both cells of a pair, then a bisection of each for the highest code that
    sinks no more than the reference, then each cell's own extra codes."""
    cells = [(side, cell) for side, cell in zip("pn", pair) if cell is not None]
    lines = [f"* CELLS {' AND '.join(str(cell) for _, cell in cells)}"] + steer(pair, vdd, True)
    for code in codes:
        for side, _ in cells:
            lines.append(f"let code_{side} = {code}")
        lines += measure(pair, vdd)
        lines += [f"let swept_{side}_{code} = current_{side}" for side, _ in cells]

    # The second step of the bisection always lands on a quarter of the range, so it is taken from the
    # listed codes when both quarters are among them.
    quarters = (MID_CODE // 2, MID_CODE + MID_CODE // 2)
    reuse = all(code in codes for code in quarters)
    for side, _ in cells:
        lines += [f"let low_{side} = 0", f"let high_{side} = {TOP_CODE + 1}"]
    lines += ["let step = 0", f"while step < {BITS}"]
    for side, _ in cells:
        lines.append(f"let code_{side} = floor((low_{side} + high_{side}) / 2)")
    if reuse:
        lines.append("if step = 1")
        for side, _ in cells:
            for code in quarters:
                lines += [f"if code_{side} = {code}", f"let current_{side} = swept_{side}_{code}", "end"]
        lines.append("else")
    lines += measure(pair, vdd)
    if reuse:
        lines.append("end")
    for side, _ in cells:
        lines += [f"if current_{side} <= reference", f"let low_{side} = code_{side}", "else",
                  f"let high_{side} = code_{side}", "end"]
    lines += ["let step = step + 1", "end"]
    for side, cell in cells:
        lines += [f"let result = low_{side}", f'echo "result {cell}" >> {POINTS}', f"print result >> {POINTS}"]
    for index in range(max((len(extra.get(cell, ())) for _, cell in cells), default=0)):
        for side, cell in cells:
            own = extra.get(cell, ())
            lines.append(f"let code_{side} = {own[min(index, len(own) - 1)] if own else MID_CODE}")
        lines += measure(pair, vdd)
    return lines + steer(pair, vdd, False)


def deck(header, netlist, root, vdd, pairs=PAIRS, codes=SWEEP_CODES, extra=None, probes=()):
    """One ngspice deck for the DAC and its bias, which come first in the core as they do here, so
    that a seed gives them the same mismatch draws as in the whole modulator. The loop filter and
    the quantizer follow in the core's order."""
    trim_ports = " ".join(f"t{cell}_{bit}" for cell in range(CELLS) for bit in range(BITS))
    dumps = " ".join(f"dump{cell}" for cell in range(CELLS + 1))
    codes_in = " ".join(f"q{cell}" for cell in range(CELLS))
    decisions = " ".join(f"decision{cell}" for cell in range(CELLS))
    lines = [
        "* dac trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/dac.spice",
        f".include {root}/cells/integrator1.spice",
        f".include {root}/cells/integrator2.spice",
        f".include {root}/cells/quantizer.spice",
        f".include {root}/benches/include/iref_source.sp",
        "* From the kit's starting guess Newton stalls on the array drains and the trim dump rail at ss and",
        "* -40 C, on the reference diode at fs, and at ff and 125 C on the middle node of the return's swap",
        "* gate, which carries no current while the return is dumped. Gmin stepping after the default 100",
        "* iterations then costs about 240 more. These nodes start within 0.2 V of where they sit at every",
        "* corner, and Newton may take 400.",
        ".option reltol=1e-6 klu itl1=400",
        ".nodeset " + " ".join(f"v(xdac.d{cell})=0.55" for cell in range(CELLS + 1)) + " v(xdac.trd)=0.55",
        ".nodeset v(iref)=0.86 v(xdac.xreturn.ga_m)=1.25",
        "* Both integrators and their op-amps start near where they sit in reset (see START).",
    ]
    supply = float(vdd)
    shift, drain, mirror, reference, tail, cm_tail = START.get(os.environ.get("SIGNOFF_PROCESS"), START["tt"])
    lines.append(".nodeset " + " ".join(f"v({node})={supply / 2 + shift:.4g}"
                                        for node in ("vg1p", "vg1n", "v1p", "v1n", "vg2p", "vg2n", "v2p", "v2n")))
    for integrator in ("xint1", "xint2"):
        lines.append(".nodeset " + " ".join(
            f"v({integrator}.xota.{node})={value:.4g}"
            for node, value in (("d1n", supply - drain), ("d1p", supply - drain), ("cmc", supply - mirror),
                                ("cmd", supply - reference), ("cms", supply / 2 + shift), ("tail", tail),
                                ("ctail", cm_tail))))
    # The ladder taps drive the comparators' preamplifiers apart, all but the middle one to a rail.
    # Started between, their cross-coupled loads sent every point of some samples at ss and -40 C
    # into gmin stepping.
    preamplifiers = []
    for k in range(7):
        low, high = 0.05, supply - 0.6
        prn, prp = (low, high) if k < 3 else (high, low) if k > 3 else (0.88, 0.88)
        preamplifiers += [f"v(xquant.xcomp{k}.prn)={prn:.4g}", f"v(xquant.xcomp{k}.prp)={prp:.4g}"]
    lines.append(".nodeset " + " ".join(preamplifiers))
    lines += [
        "Vdd vdd 0 {vdd}",
        "Xiref iref vdd 0 iref_source",
        "Xbias iref vcm ib_ota1 ib_ota2 ib_quant vbn vbl vbc vsh vbp vbpc 0 vdd 0 bias",
        "",
        "* CONTROLS",
        "* Conversion mode with the clock low, so each cell follows its own q to vg1p or vg1n.",
        "Vck ck 0 0",
        "Vcal cal 0 0",
        "Vretcal ret_cal 0 {vdd}",
        "Vretdump ret_dump 0 {vdd}",
        "Vretswap ret_swap 0 0",
        "Vswin sw_in 0 0",
        "Vrst int_rst 0 {vdd}",
    ]
    lines += [f"Vq{cell} q{cell} 0 0" for cell in range(CELLS)]
    lines += [f"Vdump{cell} dump{cell} 0 {{vdd}}" for cell in range(CELLS + 1)]
    lines += [f"Vt{cell}_{bit} t{cell}_{bit} 0 {{vdd}}" if MID_CODE >> bit & 1 else f"Vt{cell}_{bit} t{cell}_{bit} 0 0"
              for cell in range(CELLS) for bit in range(BITS)]
    lines.append(f"Xdac {codes_in} ck cal {dumps} ret_cal ret_swap ret_dump {trim_ports} "
                 "outp outn vbn vbl vbc vsh vbp vbpc vdd 0 dac")
    lines += [
        "",
        "* CELL CURRENTS INTO THE VIRTUAL GROUNDS",
        "Vsensep outp vg1p 0",
        "Vsensen outn vg1n 0",
        "",
        "* LOOP FILTER IN RESET",
        "* The first integrator holds vg1p and vg1n through Rz1 and its closed reset switches, with its",
        "* input switches open as in calibration.",
        "Xint1 inp inn vg1p vg1n v1p v1n vcm ib_ota1 sw_in int_rst vdd 0 integrator1",
        "Xint2 v1p v1n vg2p vg2n v2p v2n vcm ib_ota2 int_rst vdd 0 integrator2",
        "",
        "* QUANTIZER",
        "* Its decisions stay on their own nodes, because the q sources above steer the cells.",
        f"Xquant v2p v2n ck ib_quant {decisions} vdd 0 quantizer",
        "",
        "* INPUT PORT DRIVER",
        "Ecm drive_cm 0 vcm 0 1",
        "Rinp drive_cm inp 100",
        "Rinn drive_cm inn 100",
    ]
    lines += ["", ".control", "setplot const", "",
              "* REFERENCE CELL ALONE",
              f"let code_n = {MID_CODE}"]
    lines += steer((None, REFERENCE), vdd, True) + measure((None, REFERENCE), vdd, probes)
    lines += ["let reference = current_n", f'echo "reference" >> {POINTS}', f"print reference >> {POINTS}"]
    lines += steer((None, REFERENCE), vdd, False)
    for pair in pairs:
        lines += [""] + search(pair, vdd, codes, extra or {})
    lines += [f'echo "search done" >> {POINTS}', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Runs a deck in folder and returns what its control section wrote to the points file."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    points = os.path.join(folder, POINTS)
    if os.path.exists(points):
        os.remove(points)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    output = open(log).read()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", output):
        raise TrimError(f"ngspice failed in {log}")
    if not os.path.exists(points):
        raise TrimError(f"ngspice wrote no {POINTS}, see {log}")
    return open(points).read()


def parse(text, cells):
    """Points, the reference and the bisection results from the log, checked for completeness."""
    if not re.search(r"(?m)^search done\s*$", text):
        raise TrimError("the search did not finish")
    reference = re.findall(r"(?m)^reference\s*\nreference = (\S+)\s*$", text)
    if len(reference) != 1:
        raise TrimError("the reference cell was not measured")
    points, results = {}, {}
    for cell, code, current in re.findall(
            r"(?m)^point (\d+)\s*\ncode = (\S+)\s*\ncurrent = (\S+)\s*$", text):
        points[(int(cell), int(round(float(code))))] = float(current)
    for cell, low in re.findall(r"(?m)^result (\d+)\s*\nresult = (\S+)\s*$", text):
        results[int(cell)] = int(round(float(low)))
    if sorted(results) != sorted(cells):
        raise TrimError(f"bisection results for cells {sorted(results)}, expected {sorted(cells)}")
    for value in [float(reference[0])] + list(points.values()):
        if not 5e-6 < value < 30e-6:
            raise TrimError(f"a cell current of {value} A is outside any working range")
    return float(reference[0]), points, results


# FIGURES
def legs(code):
    """Row of the leg matrix for a code: offset, bits 0 to 4, then three thermometer units for bits 6 and 5."""
    upper = code >> 5
    return [1.0] + [float(code >> bit & 1) for bit in range(5)] + [float(upper > unit) for unit in range(3)]


def fit(measured):
    """Leg currents that best explain the measured codes, and the worst residual in mean steps."""
    codes = sorted(measured)
    matrix = np.array([legs(code) for code in codes])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise TrimError(f"codes {codes} do not fix every trim leg")
    currents = np.array([measured[code] for code in codes])
    weights = np.linalg.lstsq(matrix, currents, rcond=None)[0]
    curve = np.array([legs(code) for code in range(TOP_CODE + 1)]) @ weights
    lsb = (curve[-1] - curve[0]) / TOP_CODE
    if lsb <= 0:
        raise TrimError("the current does not rise with the code")
    return curve, float(np.max(np.abs(matrix @ weights - currents)) / lsb)


def cell_figures(points, reference, cell, low):
    """Best code, DNL and the fit residual of one cell from its measured points."""
    measured = {code: current for (each, code), current in points.items() if each == cell}
    if low in (0, TOP_CODE) or low + 1 not in measured or low not in measured:
        raise TrimError(f"cell {cell} ends its search at code {low}, the edge of the trim range")
    if MID_CODE not in measured:
        raise TrimError(f"cell {cell} lacks its untrimmed code")
    best = min((low, low + 1), key=lambda code: abs(measured[code] - reference))
    curve, residual = fit(measured)
    return {"best": best, "current": measured[best], "untrimmed": measured[MID_CODE],
            "lsb": (curve[-1] - curve[0]) / TOP_CODE, "dnl": dnl(list(curve)), "residual": residual}


def dnl(curve):
    """Worst step of a current against code from the mean step, in mean steps."""
    if len(curve) < 3:
        raise TrimError("a DNL needs at least three codes")
    mean = (curve[-1] - curve[0]) / (len(curve) - 1)
    if mean <= 0:
        raise TrimError("the current does not rise with the code")
    return max(abs((upper - lower) / mean - 1) for lower, upper in zip(curve, curve[1:]))


def spread(values):
    """Worst value from the mean, in percent of the mean."""
    if len(values) < 2:
        raise TrimError("a spread needs at least two cells")
    mean = sum(values) / len(values)
    return max(abs(value - mean) for value in values) / mean * 100


def figures(reference, points, results):
    cells = [cell_figures(points, reference, cell, results[cell]) for cell in sorted(results)]
    residual = max(each["residual"] for each in cells)
    if residual > FIT_LIMIT_LSB:
        raise TrimError(f"measured codes lie up to {residual:.2f} LSB from the fitted trim legs")
    lsb = sum(each["lsb"] for each in cells) / len(cells)
    return {
        "spread_pct": spread([each["current"] for each in cells]),
        "untrimmed_pct": spread([each["untrimmed"] for each in cells]),
        "dnl_lsb": max(each["dnl"] for each in cells),
        "fit_lsb": residual,
        "lsb_pct": lsb / reference * 100,
        "range_pct": lsb * TOP_CODE / reference * 100,
        "reference_ua": reference * 1e6,
        **{f"best_code_{cell}": each["best"] for cell, each in zip(sorted(results), cells)},
    }


def main():
    header, netlist, folder, vdd = environment()
    text = run(folder, "trim", deck(header, netlist, os.getcwd(), vdd))
    reference, points, results = parse(text, range(CELLS))
    for name, value in figures(reference, points, results).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, OSError, ValueError) as error:
        print(f"dac_trim: {error}", file=sys.stderr)
        sys.exit(1)
