import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "calibration.sv", ROOT / "rtl" / "cal_compare.sv"]
MODEL = ROOT / "model" / "ctsd_loop.sv"
MODEL_BENCH = ROOT / "tests" / "rtl" / "calibration_model_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "calibration_reset_tb.sv"

CELLS = 7
LSB = 7.3e-9            # A, trim step of the steered legs
REFERENCE = 14.3e-6     # A, reference cell
UNIT_LEG = 32           # LSB, each of the three upper legs

# mismatch of each cell at mid code against the reference (None draws one within +-2.5 %)
CASES = {
    "spread": dict(cal_en=1, seed=11, mismatch=[-0.025, 0.025, None, None, None, None, None]),
    "outside": dict(cal_en=1, seed=12, mismatch=[0.04, None, None, -0.035, None, None, -0.04]),
    "cal_off": dict(cal_en=0, seed=13, mismatch=[None] * CELLS),
}


class BenchError(Exception):
    pass


# MODEL PARAMETERS
# Block values rounded from the model bench's parameters at tt (sample 1), fixed here rather than
# simulated, with every offset of the trim path at zero so that each cell's best code is the one
# nearest the reference current.
TYPICAL = "tt value of the model bench, rounded"
NO_OFFSET = "zero, so the trim path has no common offset"


def loop_parameters():
    return {
        "r_in": (8.14e3, "Rin with its switch and the 100 Ohm source, " + TYPICAL),
        "r_z1": (4.41e3, TYPICAL),
        "c_1": (11.2e-12, TYPICAL),
        "r_2": (20.0e3, TYPICAL),
        "r_z2": (13.5e3, TYPICAL),
        "c_2": (4.56e-12, TYPICAL),
        "rc_1": (1.0, "nominal RC, " + TYPICAL),
        "rc_2": (1.0, "nominal RC, " + TYPICAL),
        "ota1_gain": (913.0, TYPICAL),
        "ota1_pole1": (121e3, TYPICAL),
        "ota1_pole2": (31.6e9, TYPICAL),
        "ota1_zero": (112e6, TYPICAL),
        "ota1_offset": (0.0, NO_OFFSET),
        "ota2_gain": (905.0, TYPICAL),
        "ota2_pole1": (190e3, TYPICAL),
        "ota2_pole2": (501e6, TYPICAL),
        "ota2_zero": (200e6, TYPICAL),
        "ota2_offset": (0.0, NO_OFFSET),
        "ladder_step": (0.136, "ladder threshold step, " + TYPICAL),
        "cell7_current": (REFERENCE, "reference cell, " + TYPICAL),
        "return_p": (3.5 * REFERENCE, "3.5 units a side, " + TYPICAL),
        "return_n": (3.5 * REFERENCE, "3.5 units a side, " + TYPICAL),
        "return_a": (REFERENCE, "one unit, equal to its pair, " + NO_OFFSET),
        "return_b": (REFERENCE, "one unit, equal to its pair, " + NO_OFFSET),
        "dac_delay": (0.42e-9, TYPICAL),
        "noise_density": (55e-9, TYPICAL),
    } | {
        f"comp{k}_offset": (0.0, NO_OFFSET) for k in range(CELLS)
    } | {
        f"comp{k}_delay": (0.92e-9, TYPICAL) for k in range(CELLS)
    }


def cell_legs(cell, mismatch, generator):
    """Leg currents of one cell, with up to 0.08 LSB of error on every leg."""
    steps = [1, 2, 4, 8, 16] + [UNIT_LEG] * 3
    legs = [LSB * (step + generator.uniform(-0.08, 0.08)) for step in steps]
    # offset leg, so that the cell sinks (1 + mismatch) times the reference at mid code
    at_mid = sum(legs[5:7])
    legs.insert(0, REFERENCE * (1.0 + mismatch) - at_mid)
    return {f"cell{cell}_leg{j}": (value, f"seeded mismatch {mismatch * 100:+.3f} %")
            for j, value in enumerate(legs)}


def write_parameters(path, case):
    generator = random.Random(case["seed"])
    parameters = loop_parameters()
    for cell, mismatch in enumerate(case["mismatch"]):
        if mismatch is None:
            mismatch = generator.uniform(-0.025, 0.025)
        parameters |= cell_legs(cell, mismatch, generator)
    with open(path, "w") as handle:
        for name, (value, source) in parameters.items():
            handle.write(f"# {source}\n{name} {value:.9e}\n")


# SIMULATIONS
def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode, Path(log).read_text()


def build(work, name, sources):
    binary = work / f"{name}.vvp"
    code, text = run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                     work / f"{name}_build.log", work)
    if code != 0 or not binary.is_file():
        raise BenchError(f"{name} did not build:\n{text}")
    return binary


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"no single '{name} = N' line in the log")
    return int(found[0])


def model_case(work, binary, name, case):
    parameters = work / f"{name}.params"
    write_parameters(parameters, case)
    code, text = run(["vvp", "-n", str(binary), f"+params={parameters}", f"+case={name}",
                      f"+cal_en={case['cal_en']}", f"+seed={case['seed']}"],
                     work / f"{name}.log", work)
    if code != 0:
        raise BenchError(f"case {name} stopped with exit {code}:\n{text[-2000:]}")
    for line in text.splitlines():
        if line.startswith(("FAIL", f"{name} cell")):
            print(line)
    return figure(text, f"{name} failures")


def reset_test(work):
    binary = build(work, "reset", RTL + [RESET_BENCH])
    code, text = run(["vvp", "-n", str(binary)], work / "reset.log", work)
    if code != 0:
        raise BenchError(f"reset test stopped with exit {code}:\n{text[-2000:]}")
    for line in text.splitlines():
        if line.startswith(("UNKNOWN", "WRONG")):
            print(line)
    return figure(text, "reset_unknowns"), figure(text, "reset_value_errors")


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknowns, wrong_values = reset_test(work)
        binary = build(work, "model", RTL + [MODEL, MODEL_BENCH])
        counts = {name: model_case(work, binary, name, case) for name, case in CASES.items()}
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"failures_{name} = {count}")
    print(f"reset_value_errors = {wrong_values}")
    print(f"failures = {sum(counts.values()) + wrong_values}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
