import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import agreement  # noqa: E402
from ctsd.sndr import MeasurementError  # noqa: E402

VDD = 1.8
TCLK = agreement.TCLK


# RECORDS
def write_record(path, codes, first, low=0.0, high=VDD, pattern=None):
    """wrdata columns of q0 to q6, each code held from 2 ns after its rising edge to the next edge."""
    times, rows = [0.0], [[low] * 7]
    for index, code in enumerate(codes):
        edge = first + index * TCLK
        bits = pattern(code) if pattern else [high if bit < code else low for bit in range(7)]
        times += [edge + 1e-9, edge + 2e-9, edge + TCLK - 1e-12]
        rows += [rows[-1], bits, bits]
    with open(path, "w") as handle:
        for time, row in zip(times, rows):
            handle.write(" ".join("%.12e %.6e" % (time, value) for value in row) + "\n")


def test_codes_are_read_at_each_edge(tmp_path):
    codes = [0, 7, 3, 4, 5, 2, 6, 1]
    write_record(tmp_path / "record.txt", codes, 100e-9)
    found = agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 100e-9, len(codes))
    assert list(found) == codes


def test_codes_start_at_the_first_edge(tmp_path):
    codes = [1, 2, 3, 4, 5, 6]
    write_record(tmp_path / "record.txt", codes, 100e-9)
    found = agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 100e-9 + TCLK, 4)
    assert list(found) == [2, 3, 4, 5]


def test_record_too_short_fails(tmp_path):
    write_record(tmp_path / "record.txt", [3] * 20, 100e-9)
    with pytest.raises(MeasurementError):
        agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 100e-9, 30)


def test_output_between_levels_fails(tmp_path):
    write_record(tmp_path / "record.txt", [3] * 20, 100e-9, high=VDD / 2 + 0.1)
    with pytest.raises(MeasurementError):
        agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 100e-9, 20)


def test_code_with_a_gap_fails(tmp_path):
    def broken(code):
        return [VDD, 0.0, VDD, 0.0, 0.0, 0.0, 0.0]
    write_record(tmp_path / "record.txt", [3] * 20, 100e-9, pattern=broken)
    with pytest.raises(MeasurementError):
        agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 100e-9, 20)


def test_record_with_missing_columns_fails(tmp_path):
    np.savetxt(tmp_path / "record.txt", np.zeros((50, 12)))
    with pytest.raises(MeasurementError):
        agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 0.0, 10)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        agreement.codes_from_record(str(tmp_path / "record.txt"), VDD, 0.0, 10)


# MODEL CODES
def test_model_codes_are_read(tmp_path):
    (tmp_path / "codes.txt").write_text("3\n4\n7\n0\n")
    assert list(agreement.read_codes(str(tmp_path / "codes.txt"), 4)) == [3, 4, 7, 0]


@pytest.mark.parametrize("text", ["3\n4\nx\n0\n", "3\n4\n8\n0\n", "3\n4\n2.5\n0\n", "3\n4\n-1\n0\n", "3\n4\n7\n"])
def test_garbled_model_codes_fail(tmp_path, text):
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(MeasurementError):
        agreement.read_codes(str(tmp_path / "codes.txt"), 4)


def test_missing_model_codes_fail(tmp_path):
    with pytest.raises(OSError):
        agreement.read_codes(str(tmp_path / "codes.txt"), 4)


# ERROR
def test_error_is_the_mean_distance_over_seven_steps():
    transistors = np.array([4, 5] * 128)
    model = np.array([4] * 192 + [5] * 64)
    # means 4.5 and 4.25
    assert agreement.error_pct(transistors, model) == pytest.approx(100 * 0.25 / 7)


def test_error_does_not_depend_on_the_order():
    lower, higher = np.array([2, 3] * 128), np.array([3, 3, 3, 2] * 64)
    assert agreement.error_pct(lower, higher) == pytest.approx(agreement.error_pct(higher, lower))
    assert agreement.error_pct(lower, higher) == pytest.approx(100 * 0.25 / 7)


def test_equal_records_agree():
    codes = np.array([3, 4, 4, 3, 5] * 20)
    assert agreement.error_pct(codes, codes.copy()) == 0


@pytest.mark.parametrize("model", [np.array([], dtype=int), np.array([3] * 255)])
def test_records_of_another_length_fail(model):
    with pytest.raises(MeasurementError):
        agreement.error_pct(np.array([3] * 256), model)


# TIMING
def rtl_settle(path):
    found = re.findall(r"parameter\s+(?:int\s+)?SETTLE\s*=\s*(\d+)", open(os.path.join(ROOT, path)).read())
    assert len(found) == 1
    return int(found[0])


def test_start_ups_are_the_controllers():
    assert agreement.SHORT_START.clocks == rtl_settle("benches/rtl/agreement_cosim.v")
    assert agreement.FULL_START.clocks == rtl_settle("rtl/calibration.sv")


@pytest.mark.parametrize("start", [agreement.SHORT_START, agreement.FULL_START])
def test_record_starts_on_a_rising_edge_after_the_settling_codes(start):
    edges = (agreement.first_code_edge(start) - TCLK / 2) / TCLK
    assert edges == pytest.approx(round(edges))
    settling = (agreement.first_code_edge(start) - agreement.conversion_edge(start)) / TCLK - 1
    assert settling == pytest.approx(agreement.SETTLE_CODES)
    # the controller counts its start-up from the first rising edge after release
    first_edge = agreement.conversion_edge(start) - (start.clocks - 1) * TCLK
    assert start.release < first_edge < start.release + TCLK


def test_full_start_up_converts_on_the_72nd_edge_after_release():
    # release at 600 ns, first rising edge at 625 ns
    assert agreement.conversion_edge(agreement.FULL_START) == pytest.approx(625e-9 + 71 * TCLK)


# MODEL RUN
FAKE_MODEL = """#!/bin/sh
for argument in "$@"; do echo "$argument" >> arguments.txt; done
out=$(sed -n 's/^+out=//p' arguments.txt)
{body}
"""


def fake_model(tmp_path, monkeypatch, body):
    path = tmp_path / "model_tb"
    path.write_text(FAKE_MODEL.format(body=body))
    path.chmod(0o755)
    monkeypatch.setattr(agreement.loop_model, "MODEL", str(path))


def test_model_runs_at_the_same_input_and_record(tmp_path, monkeypatch):
    fake_model(tmp_path, monkeypatch, 'for n in $(seq 128); do echo 4; echo 5; done > "$out"; echo "- Verilog \\$finish"')
    codes = agreement.model_codes(str(tmp_path), "parameters.txt", -0.3, 7)
    assert np.mean(codes) == pytest.approx(4.5)
    arguments = (tmp_path / "arguments.txt").read_text().split()
    assert "+vin_dc=-0.240000000" in arguments
    assert "+codes=256" in arguments and "+settle=32" in arguments and "+cal_en=0" in arguments
    assert "+params=parameters.txt" in arguments and "+seed=7" in arguments


@pytest.mark.parametrize("body", ['for n in $(seq 256); do echo 4; done > "$out"; exit 1',
                                  'echo "- Verilog \\$finish"',
                                  'for n in $(seq 200); do echo 4; done > "$out"; echo "- Verilog \\$finish"'])
def test_failed_model_run_fails(tmp_path, monkeypatch, body):
    fake_model(tmp_path, monkeypatch, body)
    with pytest.raises((MeasurementError, OSError)):
        agreement.model_codes(str(tmp_path), "parameters.txt", 0.3, 1)


# MODEL SIDE DAC DECK
def test_mid_code_deck_replaces_every_search():
    text = agreement.mid_code_dac_deck("header.spice", "cells.spice", "1.8")
    assert "* CELLS 0 AND 1 AT MID CODE" in text and "* CELLS 6 AT MID CODE" in text
    assert "while step" not in text
    assert agreement.DELAY_TRANSIENT[1] in text and agreement.DELAY_TRANSIENT[0] not in text
    assert text.count(agreement.loop_model.RETURN_HEADING) == 1


def test_mid_code_deck_without_its_return_fails(monkeypatch):
    deck = agreement.loop_model.dac_deck
    heading = agreement.loop_model.RETURN_HEADING
    monkeypatch.setattr(agreement.loop_model, "dac_deck", lambda *args: deck(*args).replace(heading, "* RETURN"))
    with pytest.raises(MeasurementError):
        agreement.mid_code_dac_deck("header.spice", "cells.spice", "1.8")
