# ----------------------------------------------------------------------------
# trigger_noise_post.py  noise trigger rate by Rice's formula
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.enc import Q_E, DataError, integrate, read_noise  # noqa: E402

THRESHOLDS_MV = (10, 12.5, 15, 17.5, 20, 25)


# ---------------------------------------------------------------- spectra
def output_density(frequency, onoise, inoise, leakage):
    """Output power density (V^2/Hz) with the leakage shot noise added."""
    if leakage < 0:
        raise DataError("leakage current must not be negative")
    gain = onoise / inoise
    return onoise ** 2 + 2 * Q_E * leakage * gain ** 2


def low_frequency_gain(onoise, inoise):
    """Gain from the reference input to the output at the first point."""
    gain = onoise[0] / inoise[0]
    if not math.isfinite(gain) or gain <= 0:
        raise DataError("the comparator gain at the lowest frequency is not positive")
    return gain


def moments(frequency, density):
    """Rms voltage and the Rice frequency sqrt(int f^2 S df / int S df)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise DataError("frequency and density must be equal vectors of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise DataError("a frequency or density is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise DataError("frequency is not rising from zero or above")
    if np.any(density < 0):
        raise DataError("negative noise density")
    power = integrate(frequency, density)
    if power <= 0:
        raise DataError("the spectrum holds no power")
    second = integrate(frequency, frequency ** 2 * density)
    return math.sqrt(power), math.sqrt(second / power)


def rice_rate(f0, sigma, threshold):
    """Upward crossings per second of `threshold` by Gaussian noise."""
    if sigma <= 0 or f0 <= 0:
        raise DataError("sigma and f0 must be positive")
    return f0 * math.exp(-threshold ** 2 / (2 * sigma ** 2))


def bandwidth(frequency, gain):
    """First frequency where the gain falls to 1/sqrt(2) of its first value."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0 or below[0] == 0:
        raise DataError("the comparator gain does not fall by 3 dB within the record")
    k = below[0]
    fraction = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    return frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction


def band(frequency, density, edge):
    """The record up to and including the first point at or above `edge`."""
    stop = int(np.searchsorted(frequency, edge)) + 1
    return frequency[:stop], density[:stop]


# ---------------------------------------------------------------- inputs
def read_threshold(path):
    """Threshold in volts from the one value in mV that the deck writes."""
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 1:
        raise DataError(f"{path}: {len(fields)} values, expected one")
    try:
        value = float(fields[0])
    except ValueError:
        raise DataError(f"{path}: '{fields[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DataError(f"{path}: threshold {value} mV is not positive")
    return value * 1e-3


def decision_spectrum(folder, leakage):
    """Noise at the comparator's decision node, referred to its input, and
    the comparator's bandwidth.

    O2 is divided by the low-frequency gain only, so the comparator's own
    roll-off stays in the spectrum.
    """
    frequency, onoise, inoise_threshold = read_noise(os.path.join(folder, "noise_vthr.txt"))
    frequency_in, onoise_in, inoise_in = read_noise(os.path.join(folder, "noise_in.txt"))
    if frequency.shape != frequency_in.shape or not np.allclose(frequency, frequency_in, rtol=1e-9):
        raise DataError("the two O2 spectra have different frequencies")
    if not np.allclose(onoise, onoise_in, rtol=1e-6):
        raise DataError("the two O2 spectra differ")
    gain = low_frequency_gain(onoise, inoise_threshold)
    density = output_density(frequency, onoise, inoise_in, leakage) / gain ** 2
    return frequency, density, bandwidth(frequency, onoise / inoise_threshold)


# ---------------------------------------------------------------- report
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--leakage", type=float, default=1e-9)
    arguments = parser.parse_args()
    if not arguments.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")

    try:
        threshold = read_threshold(os.path.join(arguments.dir, "threshold.txt"))
        frequency, density, edge = decision_spectrum(arguments.dir, arguments.leakage)
        sigma, f0_record = moments(frequency, density)

        # O2 is a single-pole node, whose f^2-weighted noise grows without
        # limit up to the end of the sweep. The Rice frequency is therefore
        # taken over the comparator's own bandwidth, and the whole record's
        # value is printed beside it.
        _, f0 = moments(*band(frequency, density, edge))
        rate = rice_rate(f0, sigma, threshold)
        table = [(level, rice_rate(f0, sigma, level * 1e-3)) for level in THRESHOLDS_MV]

        pdo_frequency, pdo_onoise, pdo_inoise = read_noise(os.path.join(arguments.dir, "noise.txt"))
        pdo_density = output_density(pdo_frequency, pdo_onoise, pdo_inoise, arguments.leakage)
        pdo_sigma, _ = moments(pdo_frequency, pdo_density)
    except (OSError, DataError) as error:
        sys.exit(f"trigger_noise_post: {error}")

    print(f"pdo_sigma_mv = {pdo_sigma * 1e3:.5g}")
    print(f"sigma_mv = {sigma * 1e3:.5g}")
    print(f"comparator_bandwidth_mhz = {edge * 1e-6:.4g}")
    print(f"f0_khz = {f0 * 1e-3:.5g}")
    print(f"f0_record_khz = {f0_record * 1e-3:.5g}")
    print(f"threshold_sigma = {threshold / sigma:.4g}")
    print(f"rate_hz = {rate:.4g}")
    for level, value in table:
        print(f"rate_hz_{str(level).replace('.', 'p')}mv = {value:.4g}")


if __name__ == "__main__":
    main()
