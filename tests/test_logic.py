import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import logic  # noqa: E402


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def current(values, cell, code):
    """A cell's current at a code, leg by leg as the model sums it."""
    total = values[f"cell{cell}_leg0"]
    for bit in range(5):
        if code >> bit & 1:
            total += values[f"cell{cell}_leg{1 + bit}"]
    for unit in range(3):
        if code >> 5 > unit:
            total += values[f"cell{cell}_leg{6 + unit}"]
    return total


def test_cells_sit_at_their_mismatch_at_mid_code(tmp_path):
    case = {"seed": 3, "mismatch": [0.025, -0.025, 0.0, 0.01, -0.01, 0.04, -0.04]}
    logic.write_parameters(tmp_path / "p", case)
    values = read_parameters(tmp_path / "p")
    for cell, mismatch in enumerate(case["mismatch"]):
        assert current(values, cell, 64) == pytest.approx(logic.REFERENCE * (1 + mismatch), rel=1e-9)
    assert values["cell7_current"] == pytest.approx(logic.REFERENCE)


def test_trim_steps_and_range(tmp_path):
    logic.write_parameters(tmp_path / "p", {"seed": 5, "mismatch": [0.0] * 7})
    values = read_parameters(tmp_path / "p")
    for cell in range(7):
        steps = [current(values, cell, code + 1) - current(values, cell, code) for code in range(127)]
        assert min(steps) > 0.5 * logic.LSB
        assert max(steps) < 1.5 * logic.LSB
        span = current(values, cell, 127) - current(values, cell, 0)
        assert span == pytest.approx(127 * logic.LSB, rel=0.01)


def test_unset_mismatch_is_seeded_inside_the_range(tmp_path):
    logic.write_parameters(tmp_path / "a", {"seed": 7, "mismatch": [None] * 7})
    logic.write_parameters(tmp_path / "b", {"seed": 7, "mismatch": [None] * 7})
    assert (tmp_path / "a").read_text() == (tmp_path / "b").read_text()
    values = read_parameters(tmp_path / "a")
    for cell in range(7):
        assert abs(current(values, cell, 64) / logic.REFERENCE - 1) <= 0.025


def test_every_offset_of_the_trim_path_is_zero(tmp_path):
    logic.write_parameters(tmp_path / "p", {"seed": 1, "mismatch": [None] * 7})
    values = read_parameters(tmp_path / "p")
    offsets = [name for name in values if name.endswith("_offset")]
    assert len(offsets) == 9
    assert all(values[name] == 0.0 for name in offsets)
    assert values["return_a"] == values["return_b"]


def test_figure_is_read_once():
    assert logic.figure("x\nspread failures = 3\n", "spread failures") == 3
    assert logic.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_or_doubled_figure_fails():
    for text in ("", "spread failures = \n", "spread failures = x\n", "spread failures = 1\nspread failures = 1\n"):
        with pytest.raises(logic.BenchError):
            logic.figure(text, "spread failures")
