import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import calibration  # noqa: E402
from ctsd.sndr import MeasurementError  # noqa: E402

VDD = 1.8
STEP = 7e-9


# CODE ERROR
def points(first, second, sar=(60, 62)):
    """DC points of cells 0 and 6, each rising by STEP a code, at the given currents for the SAR codes."""
    found = {}
    for cell, at_sar, code in ((0, first, sar[0]), (6, second, sar[1])):
        found[(cell, code)] = at_sar
        found[(cell, 0)] = at_sar - code * STEP
        found[(cell, 127)] = at_sar + (127 - code) * STEP
    return found, {0: sar[0], 6: sar[1]}


def test_code_error_is_the_current_distance_in_steps():
    found, sar = points(14.3e-6, 14.3e-6 + 0.6 * STEP)
    error, step = calibration.code_error(found, sar)
    assert step == pytest.approx(STEP)
    assert error == pytest.approx(0.6)


def test_code_error_ignores_which_cell_is_higher():
    found, sar = points(14.3e-6 + 1.4 * STEP, 14.3e-6)
    assert calibration.code_error(found, sar)[0] == pytest.approx(1.4)
    found, sar = points(14.3e-6, 14.3e-6 + 1.4 * STEP)
    assert calibration.code_error(found, sar)[0] == pytest.approx(1.4)


def test_code_error_uses_the_mean_step_of_both_cells():
    found, sar = points(14.3e-6, 14.3e-6 + STEP)
    found[(6, 0)] -= 127 * STEP
    error, step = calibration.code_error(found, sar)
    assert step == pytest.approx(1.5 * STEP)
    assert error == pytest.approx(1 / 1.5)


def test_code_error_without_a_sar_point_fails():
    found, sar = points(14.3e-6, 14.3e-6)
    del found[(6, 62)]
    with pytest.raises(MeasurementError):
        calibration.code_error(found, sar)


# COMPARISONS
def record(plan, final=None):
    """Waveforms of a run that compares each (cell, code, weaker, v2) of the plan in turn."""
    tclk = calibration.TCLK
    clocks = len(plan) * calibration.BIT_CLOCKS + 20
    time = np.arange(0, clocks * tclk, tclk / 10)
    values = {name: np.zeros_like(time) for name in calibration.SIGNALS}
    for cell in calibration.CELLS:
        values[f"v(xdut.dump{cell})"][:] = VDD
    values["v(xdut.int_rst)"][:] = VDD
    values["v(xdut.cal)"][:] = VDD
    for index, (cell, code, weaker, v2) in enumerate(plan):
        start = (5 + index * calibration.BIT_CLOCKS) * tclk
        end = start + calibration.INTERVAL * tclk
        during = (time >= start) & (time < end)
        values["v(xdut.int_rst)"][during] = 0
        values[f"v(xdut.dump{cell})"][during] = 0
        after = time >= start - 2 * tclk
        for bit in range(calibration.BITS):
            values[f"v(xdut.t{cell}_{bit})"][after] = VDD * (code >> bit & 1)
        read = (time >= end) & (time < end + tclk)
        values["v(q3)"][read] = VDD * weaker
        values["v(xdut.xcore.v2p)"][(time >= start) & (time <= end + tclk)] = v2 / 2
        values["v(xdut.xcore.v2n)"][(time >= start) & (time <= end + tclk)] = -v2 / 2
    for cell, code in (final or {}).items():
        for bit in range(calibration.BITS):
            values[f"v(xdut.t{cell}_{bit})"][-1] = VDD * (code >> bit & 1)
    values["v(done)"][-5:] = VDD
    return time, values


def test_comparisons_read_cell_code_answer_and_v2():
    time, values = record([(0, 64, True, 0.004), (6, 64, False, -0.006)])
    found = calibration.comparisons(time, values, VDD)
    assert [(each["cell"], each["code"], each["weaker"]) for each in found] == [(0, 64, True), (6, 64, False)]
    assert found[0]["v2"] == pytest.approx(0.004)
    assert found[1]["v2"] == pytest.approx(-0.006)


def test_a_short_interval_fails():
    time, values = record([(0, 64, True, 0.004)])
    end = (5 + calibration.INTERVAL) * calibration.TCLK
    values["v(xdut.int_rst)"][(time >= end - 5 * calibration.TCLK) & (time < end)] = VDD
    with pytest.raises(MeasurementError):
        calibration.comparisons(time, values, VDD)


def test_two_steered_cells_fail():
    time, values = record([(0, 64, True, 0.004)])
    values["v(xdut.dump6)"][:] = 0
    with pytest.raises(MeasurementError):
        calibration.comparisons(time, values, VDD)


def sar_plan(cell, best):
    """The seven comparisons of a SAR whose cell reads weaker below its best code."""
    plan, code = [], 0
    for bit in range(calibration.BITS - 1, -1, -1):
        trial = code | 1 << bit
        weaker = trial < best
        plan.append((cell, trial, weaker, 0.001 if weaker else -0.001))
        if weaker:
            code = trial
    return plan, code


def test_sar_results_follow_each_cells_comparisons():
    first, first_code = sar_plan(0, 70)
    second, second_code = sar_plan(6, 55)
    time, values = record(first + second, {0: first_code, 6: second_code})
    found = calibration.comparisons(time, values, VDD)
    results = calibration.sar_results(found, time, values, VDD)
    assert (results[0]["code"], results[6]["code"]) == (69, 54)
    assert results[6]["v2"] == pytest.approx(second[-1][3])


def test_a_final_code_that_the_comparisons_do_not_give_fails():
    first, first_code = sar_plan(0, 70)
    second, second_code = sar_plan(6, 55)
    time, values = record(first + second, {0: first_code + 2, 6: second_code})
    found = calibration.comparisons(time, values, VDD)
    with pytest.raises(MeasurementError):
        calibration.sar_results(found, time, values, VDD)


def test_a_missing_comparison_fails():
    first, first_code = sar_plan(0, 70)
    second, second_code = sar_plan(6, 55)
    time, values = record(first + second[:-1], {0: first_code, 6: second_code})
    found = calibration.comparisons(time, values, VDD)
    with pytest.raises(MeasurementError):
        calibration.sar_results(found, time, values, VDD)


# SHARED DRAWS
def test_draws_compare_differences_between_idle_cells_only():
    dc = {1: 0.5658, 2: 0.5621, 3: 0.5656, 4: 0.5670, 5: 0.5589}
    shifted = {cell: value + 0.039 for cell, value in dc.items()}
    assert calibration.draws_mv(dc, shifted) == pytest.approx(0, abs=1e-9)


def test_draws_find_one_cell_that_moved_in_either_direction():
    dc = {1: 0.5658, 2: 0.5621, 3: 0.5656, 4: 0.5670, 5: 0.5589}
    for moved in (0.002, -0.002):
        transient = dict(dc)
        transient[4] += moved
        assert calibration.draws_mv(dc, transient) == pytest.approx(2.0)
