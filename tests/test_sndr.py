import unittest

import numpy as np

from ctsd.sndr import MeasurementError, codes_to_values, peak_swing, sinc3_sndr_db, sinc_kernel

LENGTH = 40
RECORD = 8192
CYCLES = 17


def noisy_tone(amplitude, sigma, seed):
    """Integer codes 0..7 carrying a sine plus white noise, dithered onto the code grid."""
    rng = np.random.default_rng(seed)
    n = np.arange(RECORD)
    ideal = 3.5 + 3.5 * amplitude * np.sin(2 * np.pi * CYCLES * n / RECORD + 0.3)
    analog = ideal + 3.5 * sigma * rng.standard_normal(RECORD)
    # rounding with uniform dither adds a known 1/12 code^2 of noise
    dither = rng.uniform(-0.5, 0.5, RECORD)
    return np.clip(np.round(analog + dither), 0, 7).astype(int)


def expected_sndr(amplitude, sigma):
    """SNDR after sinc3 of a tone with white noise sigma and dithered rounding (normalised units)."""
    kernel = sinc_kernel(LENGTH)
    gain = abs(np.sum(kernel * np.exp(-2j * np.pi * CYCLES / RECORD * np.arange(kernel.size))))
    variance = (sigma ** 2 + 2 * (1 / 12) / 3.5 ** 2) * np.sum(kernel ** 2)
    return 10 * np.log10((amplitude * gain) ** 2 / 2 / variance)


def tolerance_db():
    """Four standard deviations of a variance estimate from the filtered record."""
    kernel = sinc_kernel(LENGTH)
    autocorrelation = np.correlate(kernel, kernel, mode="full")
    independent = (RECORD - kernel.size) * autocorrelation.max() ** 2 / np.sum(autocorrelation ** 2)
    return 4 * 10 / np.log(10) * np.sqrt(2 / independent)


class Sinc3Sndr(unittest.TestCase):

    def test_known_tone(self):
        figure = sinc3_sndr_db(noisy_tone(0.5, 0.02, seed=1), CYCLES, LENGTH)
        self.assertAlmostEqual(figure, expected_sndr(0.5, 0.02), delta=tolerance_db())

    def test_half_amplitude(self):
        full = sinc3_sndr_db(noisy_tone(0.5, 0.02, seed=2), CYCLES, LENGTH)
        half = sinc3_sndr_db(noisy_tone(0.25, 0.02, seed=2), CYCLES, LENGTH)
        self.assertAlmostEqual(half, expected_sndr(0.25, 0.02), delta=tolerance_db())
        self.assertAlmostEqual(full - half, 6.02, delta=tolerance_db())

    def test_tolerance_catches_factor_two(self):
        self.assertLess(tolerance_db(), 10 * np.log10(2))

    def test_wrong_frequency_reads_low(self):
        codes = noisy_tone(0.5, 0.02, seed=3)
        self.assertLess(sinc3_sndr_db(codes, CYCLES + 1, LENGTH), 10)

    def test_garbled_input_fails(self):
        codes = noisy_tone(0.5, 0.02, seed=4).astype(float)
        for bad in (codes[:50], codes * 1.5, np.where(np.arange(RECORD) == 9, np.nan, codes),
                    codes - 4, np.array([]), codes.reshape(2, -1)):
            with self.assertRaises(MeasurementError):
                sinc3_sndr_db(bad, CYCLES, LENGTH)

    def test_no_tone_fails(self):
        with self.assertRaises(MeasurementError):
            sinc3_sndr_db(noisy_tone(0.5, 0.02, seed=5), 0, LENGTH)

    def test_code_scale(self):
        np.testing.assert_allclose(codes_to_values([0, 7, 3]), [-1, 1, -1 / 7])


class PeakSwing(unittest.TestCase):

    def test_either_side_sets_the_peak(self):
        low = np.array([0.9, 1.0, 1.1])
        high = np.array([0.9, 1.3, 0.8])
        self.assertAlmostEqual(peak_swing(low, high, 0.9), 0.4)
        self.assertAlmostEqual(peak_swing(high, low, 0.9), 0.4)

    def test_negative_excursion_counts(self):
        self.assertAlmostEqual(peak_swing([0.9, 0.4], [0.9, 1.0], 0.9), 0.5)
        self.assertAlmostEqual(peak_swing([0.9, 1.0], [0.9, 0.4], 0.9), 0.5)

    def test_garbled_swing_fails(self):
        with self.assertRaises(MeasurementError):
            peak_swing([0.9, 1.0], [0.9], 0.9)
        with self.assertRaises(MeasurementError):
            peak_swing([0.9, np.nan], [0.9, 1.0], 0.9)


if __name__ == "__main__":
    unittest.main()
