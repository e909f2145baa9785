import unittest

import numpy as np

from ctsd.sndr import (MeasurementError, codes_to_values, inband_sndr_db, peak_swing, sinc3_sndr_db,
                       sinc_kernel, worst_case)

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


# IN-BAND SNDR
BAND_RECORD = 65536
BAND_CYCLES = 127
OVERSAMPLING = 40


def band_tone(amplitude, sigma, seed):
    """Codes 0..7 of a sine with white noise, dithered onto the code grid as noisy_tone does."""
    rng = np.random.default_rng(seed)
    n = np.arange(BAND_RECORD)
    analog = 3.5 + 3.5 * amplitude * np.sin(2 * np.pi * BAND_CYCLES * n / BAND_RECORD + 0.7)
    analog += 3.5 * sigma * rng.standard_normal(BAND_RECORD)
    return np.clip(np.round(analog + rng.uniform(-0.5, 0.5, BAND_RECORD)), 0, 7).astype(int)


def band_expected(amplitude, sigma):
    """White noise of sigma plus dithered rounding, of which one oversampling ratio lies in band."""
    variance = sigma ** 2 + 2 * (1 / 12) / 3.5 ** 2
    return 10 * np.log10(amplitude ** 2 / 2 / (variance / OVERSAMPLING))


# about 800 in-band bins, half of them independent under the window: 4 sigma of their mean power
BAND_TOLERANCE = 4 * 10 / np.log(10) / np.sqrt(400)


class InbandSndr(unittest.TestCase):

    def test_known_tone(self):
        figure = inband_sndr_db(band_tone(0.5, 0.02, seed=11), BAND_CYCLES, OVERSAMPLING)
        self.assertAlmostEqual(figure, band_expected(0.5, 0.02), delta=BAND_TOLERANCE)

    def test_half_amplitude(self):
        full = inband_sndr_db(band_tone(0.5, 0.02, seed=12), BAND_CYCLES, OVERSAMPLING)
        half = inband_sndr_db(band_tone(0.25, 0.02, seed=12), BAND_CYCLES, OVERSAMPLING)
        self.assertAlmostEqual(half, band_expected(0.25, 0.02), delta=BAND_TOLERANCE)
        self.assertAlmostEqual(full - half, 6.02, delta=BAND_TOLERANCE)

    def test_tolerance_catches_factor_two(self):
        self.assertLess(BAND_TOLERANCE, 10 * np.log10(2))

    def test_band_edge_counts(self):
        # the same noise read over half the band gives 3 dB more
        codes = band_tone(0.5, 0.02, seed=13)
        wide = inband_sndr_db(codes, BAND_CYCLES, OVERSAMPLING)
        narrow = inband_sndr_db(codes, BAND_CYCLES, 2 * OVERSAMPLING)
        self.assertAlmostEqual(narrow - wide, 3.01, delta=BAND_TOLERANCE)

    def test_garbled_input_fails(self):
        codes = band_tone(0.5, 0.02, seed=14).astype(float)
        for bad in (codes[:500], codes * 1.5, np.where(np.arange(BAND_RECORD) == 9, np.nan, codes),
                    codes - 4, np.array([]), codes.reshape(2, -1), np.full(BAND_RECORD, 3.0)):
            with self.assertRaises(MeasurementError):
                inband_sndr_db(bad, BAND_CYCLES, OVERSAMPLING)

    def test_tone_out_of_band_fails(self):
        codes = band_tone(0.5, 0.02, seed=15)
        for cycles in (0, 2, BAND_RECORD // 40, 126.5):
            with self.assertRaises(MeasurementError):
                inband_sndr_db(codes, cycles, OVERSAMPLING)

    def test_wrong_tone_fails(self):
        with self.assertRaises(MeasurementError):
            inband_sndr_db(band_tone(0.5, 0.02, seed=16), BAND_CYCLES + 20, OVERSAMPLING)


class WorstCase(unittest.TestCase):

    def test_lowest_in_either_order(self):
        self.assertEqual(worst_case({"rc_0p8": 71.0, "rc_1p2": 69.5}), ("rc_1p2", 69.5))
        self.assertEqual(worst_case({"rc_1p2": 69.5, "rc_0p8": 71.0}), ("rc_1p2", 69.5))
        self.assertEqual(worst_case({"rc_0p8": 69.5, "rc_1p2": 71.0}), ("rc_0p8", 69.5))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            worst_case({})
        with self.assertRaises(MeasurementError):
            worst_case({"rc_0p8": 70.0, "rc_1p2": float("nan")})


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
