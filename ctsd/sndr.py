import numpy as np

LEVELS = 7  # thermometer outputs of the 3-bit quantizer


class MeasurementError(ValueError):
    """The record cannot give a figure."""


def codes_to_values(codes):
    """Thermometer counts 0..7 to the normalised output -1..+1."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("codes must be a non-empty 1-D record")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("codes hold a non-finite value")
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > LEVELS:
        raise MeasurementError("codes must be integers from 0 to %d" % LEVELS)
    return (values - LEVELS / 2.0) / (LEVELS / 2.0)


def sinc_kernel(length=40, order=3):
    """Impulse response of a sinc^order filter with unit DC gain."""
    if length < 1 or order < 1:
        raise MeasurementError("sinc length and order must be positive")
    kernel = np.ones(1)
    box = np.ones(length) / length
    for _ in range(order):
        kernel = np.convolve(kernel, box)
    return kernel


def sine_fit(signal, cycles_per_sample):
    """Least-squares fit of offset + sine at a known frequency; returns amplitude and residual."""
    n = np.arange(signal.size)
    phase = 2 * np.pi * cycles_per_sample * n
    basis = np.column_stack([np.ones(signal.size), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < 3:
        raise MeasurementError("record too short to fit the sine")
    residual = signal - basis @ coefficients
    return float(np.hypot(coefficients[1], coefficients[2])), residual


def sinc3_sndr_db(codes, cycles, length=40):
    """SNDR in dB of the sinc3-filtered record against a sine of `cycles` periods over the record.

    The filter's start-up transient (3 (length - 1) samples) is dropped before the fit.
    """
    values = codes_to_values(codes)
    if cycles <= 0:
        raise MeasurementError("the tone needs a positive number of cycles")
    kernel = sinc_kernel(length)
    settle = kernel.size - 1
    if values.size <= settle + 16:
        raise MeasurementError("record of %d codes is too short for the filter" % values.size)
    filtered = np.convolve(values, kernel)[settle:values.size]
    amplitude, residual = sine_fit(filtered, cycles / values.size)
    noise = float(np.mean(residual ** 2))
    if amplitude <= 0 or noise <= 0:
        raise MeasurementError("no tone or no residual in the record")
    return 10 * np.log10(amplitude ** 2 / 2 / noise)


def peak_swing(positive, negative, common):
    """Largest excursion of either side of a differential node from its common mode."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.size == 0 or positive.shape != negative.shape:
        raise MeasurementError("both sides need the same non-empty record")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasurementError("swing record holds a non-finite value")
    return float(max(np.max(np.abs(positive - common)), np.max(np.abs(negative - common))))


# IN-BAND SNDR
# Four-term Blackman-Harris: its main lobe spans four bins either side and its side lobes lie 92 dB down.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


def blackman_harris(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    terms = [((-1) ** k) * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS)]
    return np.sum(terms, axis=0)


def inband_sndr_db(codes, cycles, oversampling=40):
    """SNDR in dB of a record of codes carrying a tone of `cycles` periods, over the band from DC to
    the sample rate over twice the oversampling ratio. Blackman-Harris window; the tone's main lobe
    is the signal, and the noise of the bins left out (DC and the tone) is made up at the mean of the
    rest of the band."""
    values = codes_to_values(codes)
    if values.size < 1024:
        raise MeasurementError("record of %d codes is too short for an in-band figure" % values.size)
    if oversampling < 1:
        raise MeasurementError("oversampling ratio must be at least 1")
    band = int(values.size / (2 * oversampling))
    if int(cycles) != cycles or not LOBE_BINS < cycles < band - LOBE_BINS:
        raise MeasurementError("tone of %s cycles is not an in-band bin clear of DC and the band edge"
                               % cycles)
    cycles = int(cycles)
    spectrum = np.abs(np.fft.rfft((values - np.mean(values)) * blackman_harris(values.size))) ** 2
    in_band = spectrum[:band + 1]
    tone = slice(cycles - LOBE_BINS, cycles + LOBE_BINS + 1)
    signal = float(np.sum(in_band[tone]))
    if int(np.argmax(in_band)) != cycles:
        raise MeasurementError("the largest in-band bin is %d, not the tone at %d"
                               % (int(np.argmax(in_band)), cycles))
    counted = np.ones(band + 1, dtype=bool)
    counted[:LOBE_BINS + 1] = False
    counted[tone] = False
    noise = float(np.mean(in_band[counted])) * band
    if not noise > 0:
        raise MeasurementError("no noise in the band")
    return 10 * np.log10(signal / noise)


def worst_case(figures):
    """Name and value of the lowest of several named figures."""
    if not figures:
        raise MeasurementError("no figures to pick the worst from")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError("figure %s is not a number" % name)
    name = min(figures, key=lambda key: figures[key])
    return name, float(figures[name])
