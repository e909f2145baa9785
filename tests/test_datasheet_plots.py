import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
import plot_common  # noqa: E402
import trim_curve  # noqa: E402

POINTS = os.path.join(ROOT, "tests", "cases", "datasheet", "points.txt")


# TRIM POINTS
def test_points_read():
    curves, reference, best = trim_curve.read_points(POINTS)
    assert sorted(curves) == [0, 6]
    codes, currents = curves[6]
    assert list(codes) == [0, 96]
    assert currents[0] == pytest.approx(13.79242669846e-6) and currents[1] == pytest.approx(14.51e-6)
    assert reference == pytest.approx(14.29171580027e-6)
    assert best == {0: 65, 6: 68}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("current = 1.451000000000e-05", "current = lots"),
    lambda text: text.replace("search done", "search stalled"),
    lambda text: text.replace("reference = 1.429171580027e-05\n", ""),
    lambda text: text.replace("code = 9.600000000000e+01\ncurrent = 1.451000000000e-05", "current = 1.451e-05"),
    lambda text: "",
])
def test_garbled_points_fail(tmp_path, garble):
    with open(POINTS) as handle:
        text = handle.read()
    path = tmp_path / "points.txt"
    path.write_text(garble(text))
    with pytest.raises((plot_common.PlotError, ValueError)):
        trim_curve.read_points(str(path))


def test_missing_points_fail(tmp_path):
    with pytest.raises(plot_common.PlotError):
        trim_curve.points_file(str(tmp_path))


# MODEL RUNS
def make_model_run(folder, sndr, worst="sndr_db_rc_1p2", seed=3):
    os.makedirs(folder)
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(f"sndr_db worst at {worst}\nsndr_db = {sndr}\nsndr_db_rc_1p2 = {sndr}\n")
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(f"* header\n.option seed={seed} \n")


@pytest.mark.parametrize("order", [(72.58, 74.43), (74.43, 72.58)])
def test_worst_model_run(tmp_path, order):
    make_model_run(tmp_path / "ff_hot_sample_1", order[0])
    make_model_run(tmp_path / "tt_sample_1", order[1])
    run = plot_common.worst_model_run(str(tmp_path))
    assert plot_common.printed_figure(run, "sndr_db") == 72.58
    assert plot_common.worst_record(run) == "sndr_db_rc_1p2"
    assert plot_common.run_seed(run) == 3


def test_model_run_without_figure_fails(tmp_path):
    make_model_run(tmp_path / "tt_sample_1", 73.0)
    with open(tmp_path / "tt_sample_1" / "command.log", "w") as handle:
        handle.write("model: the model run failed\n")
    with pytest.raises(plot_common.PlotError):
        plot_common.worst_model_run(str(tmp_path))
    with pytest.raises(plot_common.PlotError):
        plot_common.worst_record(str(tmp_path / "tt_sample_1"))


def test_no_model_run_fails(tmp_path):
    with pytest.raises(plot_common.PlotError):
        plot_common.model_runs(str(tmp_path))
    with pytest.raises(plot_common.PlotError):
        plot_common.model_runs(str(tmp_path / "absent"))
