import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import dac_trim  # noqa: E402

LSB = 7e-9
ZERO = 14e-6


def synthetic(unit_b=32.0, bit4=16.0):
    """Currents of every code for ideal legs, with unit b and the bit 4 leg given in LSB."""
    weights = [ZERO] + [LSB * 2 ** bit for bit in range(4)] + [LSB * bit4, 32 * LSB, unit_b * LSB, 32 * LSB]
    return {code: sum(w * x for w, x in zip(weights, dac_trim.legs(code))) for code in range(128)}


# DNL
def test_dnl_of_a_straight_line_is_zero():
    assert dac_trim.dnl([ZERO + LSB * code for code in range(128)]) == pytest.approx(0, abs=1e-9)


def rising(steps):
    curve = [0.0]
    for step in steps:
        curve.append(curve[-1] + step)
    return curve


def test_dnl_finds_the_worst_step_in_either_place():
    steps = [1.0] * 127
    steps[10] = 1.7
    steps[100] = 0.4
    mean = (125 + 1.7 + 0.4) / 127
    assert dac_trim.dnl(rising(steps)) == pytest.approx(1.7 / mean - 1)
    assert dac_trim.dnl(rising(steps[::-1])) == pytest.approx(1.7 / mean - 1)
    steps[10] = 1.3
    mean = (125 + 1.3 + 0.4) / 127
    assert dac_trim.dnl(rising(steps)) == pytest.approx(1 - 0.4 / mean)


def test_dnl_of_a_falling_curve_fails():
    with pytest.raises(dac_trim.TrimError):
        dac_trim.dnl([ZERO - LSB * code for code in range(128)])


def test_dnl_of_too_few_codes_fails():
    with pytest.raises(dac_trim.TrimError):
        dac_trim.dnl([1.0, 2.0])


# SPREAD
def test_spread_is_the_worst_cell_from_the_mean():
    values = [10.0, 10.0, 10.0, 10.04]
    assert dac_trim.spread(values) == pytest.approx(0.03 / 10.01 * 100)
    assert dac_trim.spread(values[::-1]) == pytest.approx(0.03 / 10.01 * 100)
    assert dac_trim.spread([9.96, 10.0, 10.0, 10.0]) == pytest.approx(0.03 / 9.99 * 100)


def test_spread_of_one_cell_fails():
    with pytest.raises(dac_trim.TrimError):
        dac_trim.spread([10.0])


# LEG FIT
def test_fit_recovers_a_thermometer_unit_error():
    currents = synthetic(unit_b=33.0)
    measured = {code: currents[code] for code in (0, 16, 24, 28, 30, 31, 32, 64, 96, 127)}
    curve, residual = dac_trim.fit(measured)
    assert residual == pytest.approx(0, abs=1e-6)
    mean = (currents[127] - currents[0]) / 127
    # the step from 63 to 64 switches unit b in and bits 4 to 0 out
    assert (curve[64] - curve[63]) / mean == pytest.approx(2.0 * LSB / mean, rel=1e-6)
    assert dac_trim.dnl(list(curve)) == pytest.approx(2 * LSB / mean - 1, rel=1e-6)


def test_fit_sees_a_bit_4_leg_error_and_not_its_sign_mirror():
    low = dac_trim.fit({code: synthetic(bit4=15.5)[code] for code in (0, 16, 24, 28, 30, 31, 32, 64, 96, 127)})[0]
    high = dac_trim.fit({code: synthetic(bit4=16.5)[code] for code in (0, 16, 24, 28, 30, 31, 32, 64, 96, 127)})[0]
    assert low[16] - low[15] < LSB < high[16] - high[15]


def test_fit_reports_codes_that_break_superposition():
    currents = synthetic()
    measured = {code: currents[code] for code in (0, 16, 24, 28, 30, 31, 32, 64, 96, 127)}
    measured[127] += 0.5 * LSB
    assert dac_trim.fit(measured)[1] > 0.1


def test_fit_without_every_leg_fails():
    currents = synthetic()
    with pytest.raises(dac_trim.TrimError):
        dac_trim.fit({code: currents[code] for code in (0, 1, 2, 3, 127)})


# LOG PARSING
def points_text(entries, reference=14.2e-6, results=((0, 63),), done=True):
    lines = ["reference", f"reference = {reference:.12e}"]
    for cell, code, current in entries:
        lines += [f"point {cell}", f"code = {code:.12e}", f"current = {current:.12e}"]
    for cell, low in results:
        lines += [f"result {cell}", f"result = {low:.12e}"]
    if done:
        lines.append("search done")
    return "\n".join(lines) + "\n"


def test_parse_reads_points_and_results():
    reference, points, results = dac_trim.parse(points_text([(0, 64, 14.3e-6), (0, 63, 14.29e-6)]), [0])
    assert reference == pytest.approx(14.2e-6)
    assert points == {(0, 64): pytest.approx(14.3e-6), (0, 63): pytest.approx(14.29e-6)}
    assert results == {0: 63}


def test_parse_of_an_unfinished_search_fails():
    with pytest.raises(dac_trim.TrimError):
        dac_trim.parse(points_text([(0, 64, 14.3e-6)], done=False), [0])


def test_parse_of_a_garbled_log_fails():
    with pytest.raises(dac_trim.TrimError):
        dac_trim.parse("point 0\ncode = x\nsearch done\n", [0])


def test_parse_of_a_dead_cell_fails():
    with pytest.raises(dac_trim.TrimError):
        dac_trim.parse(points_text([(0, 64, 1e-9)]), [0])


def test_search_at_the_edge_of_the_range_fails():
    currents = synthetic()
    points = {(0, code): current for code, current in currents.items()}
    with pytest.raises(dac_trim.TrimError):
        dac_trim.cell_figures(points, currents[127] + LSB, 0, 127)


# DECK
def test_second_bisection_step_reads_the_swept_quarters():
    text = "\n".join(dac_trim.search((0, 1), 1.8, dac_trim.SWEEP_CODES, {}))
    for side in "pn":
        for code in (32, 96):
            assert f"let current_{side} = swept_{side}_{code}" in text
    assert text.count("\nop\n") == len(dac_trim.SWEEP_CODES) + 1


def test_bisection_measures_every_step_without_both_quarters():
    text = "\n".join(dac_trim.search((0, 1), 1.8, (0, 32, dac_trim.TOP_CODE), {}))
    assert "swept_p_96" not in text and "if step = 1" not in text
    assert text.count("\nop\n") == 4
