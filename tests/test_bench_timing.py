"""The benches' clock counts must be the controller's: a bench that starts its record before
the controller closes the input switches records the idle pattern."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calibration  # noqa: E402


def rtl_parameter(path, name):
    text = open(os.path.join(ROOT, path)).read()
    found = re.findall(r"parameter\s+int\s+%s\s*=\s*(\d+)" % name, text)
    assert len(found) == 1, "%s not found once in %s" % (name, path)
    return int(found[0])


def deck_parameter(path, name):
    text = open(os.path.join(ROOT, path)).read()
    found = re.findall(r"(?m)^\.param\s+%s\s*=\s*(\d+)\s*$" % name, text)
    assert len(found) == 1, "%s not found once in %s" % (name, path)
    return int(found[0])


def test_modulator_bench_waits_for_the_controllers_start_up():
    assert deck_parameter("benches/modulator.sp", "startup") == rtl_parameter("rtl/calibration.sv", "SETTLE")


def check_build_parameter(name):
    text = open(os.path.join(ROOT, "benches/rtl/calibration_check_cosim.v")).read()
    found = re.findall(r"parameter\s+%s\s*=\s*(\d+)" % name, text)
    assert len(found) == 1, "%s not found once in the check build" % name
    return int(found[0])


def test_calibration_bench_counts_as_the_controller():
    assert calibration.SETTLE == check_build_parameter("SETTLE")
    assert calibration.INTERVAL == rtl_parameter("rtl/calibration.sv", "INTERVAL")
    assert calibration.INTERVAL == rtl_parameter("rtl/cal_compare.sv", "INTERVAL")
