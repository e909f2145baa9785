import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")


# OP-AMP FIT
def response(frequency, gain, pole1, pole2, zero):
    s = 2j * np.pi * frequency
    numerator = 1 + (s / (2 * np.pi * zero) if zero else 0)
    return gain * numerator / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


FREQUENCY = np.logspace(4, np.log10(3e9), 200)


@pytest.mark.parametrize("zero", [1.1e8, -3e8])
def test_fit_recovers_a_known_opamp(zero):
    gain, pole1, pole2, found_zero, error, top = model.opamp_fit(
        FREQUENCY, response(FREQUENCY, 900, 1.2e5, 5e8, zero), "ota")
    assert gain == pytest.approx(900, rel=0.01)
    assert pole1 == pytest.approx(1.2e5, rel=0.03)
    assert error < 0.05
    assert math.copysign(1, found_zero) == math.copysign(1, zero)
    # the fitted response, not the grid point, is what the model uses
    fitted = response(FREQUENCY[FREQUENCY <= top], gain, pole1, pole2, found_zero)
    measured = response(FREQUENCY[FREQUENCY <= top], 900, 1.2e5, 5e8, zero)
    assert np.max(np.abs(fitted / measured - 1)) < 0.05


def test_fit_without_unity_crossing_fails():
    with pytest.raises(model.ModelError):
        model.opamp_fit(FREQUENCY, np.full(FREQUENCY.size, 900.0 + 0j), "ota")


# SWITCHING DELAY
def write_step(path, delay, step=14e-6):
    time = np.linspace(0, 12e-9, 601)
    code = np.where(time >= 4e-9, 1.8, 0.0)
    current = np.where(time >= 4e-9 + delay, -step, 0.0)
    np.savetxt(path, np.column_stack([time, code, time, current]))


@pytest.mark.parametrize("delay", [0.4e-9, 1.3e-9])
def test_switching_delay_is_read(tmp_path, delay):
    write_step(tmp_path / "delay.dat", delay)
    assert model.switching_delay(tmp_path / "delay.dat", 1.8) == pytest.approx(delay, abs=0.03e-9)


def test_switching_delay_without_step_fails(tmp_path):
    write_step(tmp_path / "delay.dat", 0.5e-9, step=0.0)
    with pytest.raises(model.ModelError):
        model.switching_delay(tmp_path / "delay.dat", 1.8)


# PARAMETERS
def test_parameters_refuse_repeats_and_nan(tmp_path):
    parameters = model.Parameters()
    parameters.set("r_in", 8e3, "loop deck")
    with pytest.raises(model.ModelError):
        parameters.set("r_in", 8e3, "loop deck")
    with pytest.raises(model.ModelError):
        parameters.set("c_1", float("nan"), "loop deck")
    parameters.write(tmp_path / "p.txt")
    assert open(tmp_path / "p.txt").read() == "r_in 8000  # loop deck\n"


def test_comparator_deck_searches_seven():
    deck = model.comparator_deck("1.8")
    assert "foreach comp 0 1 2 3 4 5 6" in deck
    assert "let threshold = 0.136 * ($comp - 3)" in deck
    assert "offset_mv =" not in deck


def test_noise_deck_has_one_sweep_and_no_copy():
    deck = model.noise_deck(ROOT)
    assert deck.count("noise v(") == 1
    assert "Xdac2" not in deck


# MODEL
def run(tmp_path, parameters, *arguments):
    out = tmp_path / "codes.txt"
    done = subprocess.run([model.MODEL, f"+params={parameters}", f"+out={out}", "+seed=1"] + list(arguments),
                          capture_output=True, text=True, timeout=120)
    return done, out


needs_model = pytest.mark.skipif(not os.access(model.MODEL, os.X_OK), reason="make model builds the model")


@needs_model
@pytest.mark.parametrize("vin", [0.4, -0.25])
def test_dc_input_sets_the_mean_code(tmp_path, vin):
    done, out = run(tmp_path, IDEAL, "+cal_en=0", "+codes=2000", "+settle=64", f"+vin_dc={vin}")
    assert done.returncode == 0, done.stdout + done.stderr
    codes = np.loadtxt(out)
    # full scale is +-0.8 V differential over codes 0 to 7
    assert np.mean(codes) == pytest.approx(3.5 + 3.5 * vin / 0.8, abs=0.01)


@needs_model
def test_calibration_ends_near_best_codes(tmp_path):
    done, _ = run(tmp_path, IDEAL, "+cal_en=1", "+codes=100", "+vin_dc=0")
    assert done.returncode == 0, done.stdout + done.stderr
    cells = [line.split() for line in done.stdout.splitlines() if line.startswith("cell ")]
    assert len(cells) == 7
    for cell in cells:
        # the SAR ends on the last code that reads weaker, so at most one code under the best
        assert int(cell[5]) - int(cell[3]) in (0, 1)


@needs_model
def test_missing_parameter_stops(tmp_path):
    lines = [line for line in open(IDEAL) if not line.startswith("c_2 ")]
    (tmp_path / "short.txt").write_text("".join(lines))
    done, _ = run(tmp_path, tmp_path / "short.txt", "+cal_en=0", "+codes=10", "+vin_dc=0")
    assert done.returncode != 0
    assert "c_2" in done.stdout + done.stderr


@needs_model
def test_garbled_parameter_stops(tmp_path):
    lines = [line if not line.startswith("r_z1 ") else "r_z1 four\n" for line in open(IDEAL)]
    (tmp_path / "garbled.txt").write_text("".join(lines))
    done, _ = run(tmp_path, tmp_path / "garbled.txt", "+cal_en=0", "+codes=10", "+vin_dc=0")
    assert done.returncode != 0
