#!/usr/bin/env python3
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common as common  # noqa: E402

sys.path.insert(0, os.path.join(common.ROOT, "benches"))
import model  # noqa: E402
from ctsd.sndr import inband_sndr_db  # noqa: E402

LEVELS_DBFS = sorted(set(range(-80, 1, 5)) | {-3})
FULL_SCALE = 0.8                    # V peak differential
WORK = os.path.join(common.ROOT, "build", "plots", "sndr_level")
SPEC_DB = 68


def record(parameters, seed, rc_scale, level, calibrate):
    """SNDR of one model record at an input level in dBFS, with the model bench's settings."""
    out = os.path.join(WORK, f"level_{level}_cal_{int(calibrate)}.codes")
    arguments = [model.MODEL, f"+params={parameters}", f"+cal_en={int(calibrate)}", f"+codes={model.CODES}",
                 f"+settle={model.SETTLE}", f"+amplitude={FULL_SCALE * 10 ** (level / 20):.9f}",
                 f"+cycles={model.CYCLES}", f"+seed={seed}", f"+out={out}"]
    if rc_scale:
        arguments.append(f"+rc_scale={rc_scale}")
    if os.path.exists(out):
        os.remove(out)
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=WORK)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr or not os.path.exists(out):
        raise common.PlotError(f"model run at {level} dBFS failed: {(done.stdout + done.stderr)[-400:]}")
    codes = np.loadtxt(out, ndmin=1)
    if codes.size != model.CODES:
        raise common.PlotError(f"model run at {level} dBFS wrote {codes.size} codes")
    return inband_sndr_db(codes, model.CYCLES, model.OVERSAMPLING)


def plot():
    options = common.arguments("SNDR of the loop model against input level at the worst run's parameters.",
                               "a model bench run, or the bench's folder of runs (the worst is taken)")
    if not os.access(model.MODEL, os.X_OK):
        raise common.PlotError(f"{model.MODEL} is not built; run make model")
    run = common.worst_model_run(options.run)
    case = common.worst_record(run).split("_rc_")[1]
    rc_scale = dict(model.RC_CASES)[case]
    seed = common.run_seed(run)
    parameters = os.path.join(run, "model_parameters.txt")
    if not os.path.isfile(parameters):
        raise common.PlotError(f"no {parameters}")
    os.makedirs(WORK, exist_ok=True)

    curves = {}
    for calibrate in (True, False):
        curves[calibrate] = np.array([record(parameters, seed, rc_scale, level, calibrate)
                                      for level in LEVELS_DBFS])

    # The -3 dBFS record repeats the bench's own, so it must read what the bench printed.
    at_minus_3 = curves[True][LEVELS_DBFS.index(-3)]
    printed = common.printed_figure(run, f"sndr_db_rc_{case}")
    if abs(at_minus_3 - printed) > 0.01:
        raise common.PlotError(f"-3 dBFS reads {at_minus_3:.2f} dB here, {printed:.2f} dB in the bench")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{2 * len(LEVELS_DBFS)} model records took {usage.ru_utime + usage.ru_stime:.1f} s of CPU")

    case_text = "measured RC" if case == "measured" else f"RC {case.replace('p', '.')} of nominal"
    figure, axis = common.new_figure()
    axis.plot(LEVELS_DBFS, curves[True], marker="o", markersize=3, color="C0", label="calibrated")
    axis.plot(LEVELS_DBFS, curves[False], marker="s", markersize=3, color="C1", label="calibration off")
    axis.plot([-3], [SPEC_DB], marker="x", markersize=8, color="C3", linestyle="none",
              label=f"specification, {SPEC_DB} dB at -3 dBFS")
    peak = int(np.argmax(curves[True]))
    axis.annotate(f"{curves[True][peak]:.1f} dB at {LEVELS_DBFS[peak]} dBFS",
                  (LEVELS_DBFS[peak], curves[True][peak]), textcoords="offset points", xytext=(-90, -45),
                  arrowprops={"arrowstyle": "-", "linewidth": 0.5},
                  fontsize=8)
    axis.set_xlabel("input level (dBFS, 1.6 V peak-to-peak differential full scale)")
    axis.set_ylabel("SNDR in 250 kHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Model, {common.run_name(run)}, {case_text}: SNDR against input level, "
                   f"{model.CODES:,} codes a point", fontsize=9)
    common.save(figure, options.out, "sndr_level", os.path.basename(__file__), [run])


if __name__ == "__main__":
    common.main(plot)
