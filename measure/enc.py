# ----------------------------------------------------------------------------
# enc.py  equivalent noise charge from ngspice noise and pulse data
# ----------------------------------------------------------------------------
"""ENC of the CSA and shaper.

The output noise density from .noise is integrated over frequency, the
detector leakage shot noise (2qI, which an ngspice current source does not
make) is added through the simulated transfer from IN to the output, and the
rms voltage is divided by the peak response to one electron.
"""

import math

import numpy as np

Q_E = 1.602176634e-19


class DataError(ValueError):
    pass


# ---------------------------------------------------------------- readers
def read_columns(path, count):
    """Rows of exactly `count` floats from an ngspice wrdata file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise DataError(f"{path}:{number}: {len(fields)} columns, expected {count}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise DataError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    return data


def read_noise(path):
    """Frequency, output density (V/rtHz) and input density (A/rtHz).

    wrdata writes the scale before each vector, so both frequency columns
    must agree.
    """
    data = read_columns(path, 4)
    frequency, onoise, frequency_again, inoise = data.T
    if not np.allclose(frequency, frequency_again, rtol=1e-9):
        raise DataError(f"{path}: the two frequency columns differ")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError(f"{path}: frequency is not positive and rising")
    if np.any(onoise < 0) or np.any(inoise <= 0):
        raise DataError(f"{path}: negative or zero noise density")
    return frequency, onoise, inoise


def read_pulse(path):
    """Time, output voltage and input current of the charge transient."""
    data = read_columns(path, 4)
    time, output, time_again, current = data.T
    if not np.allclose(time, time_again, rtol=1e-9):
        raise DataError(f"{path}: the two time columns differ")
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time is not rising")
    return time, output, current


# ---------------------------------------------------------------- figures
def integrate(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def output_rms(frequency, onoise):
    return math.sqrt(integrate(frequency, onoise ** 2))


def shot_rms(frequency, onoise, inoise, leakage):
    """Output rms of the 2qI shot noise through |H| = onoise / inoise."""
    if leakage < 0:
        raise DataError("leakage current must not be negative")
    gain = onoise / inoise
    return math.sqrt(integrate(frequency, 2 * Q_E * leakage * gain ** 2))


def peak_per_electron(time, output, current, start):
    """Peak rise of the output above its value at `start`, per electron.

    The charge is the integral of the input current, and the pulse is taken
    as positive: a negative charge or a falling output is an error.
    """
    charge = integrate(time, current)
    if charge <= 0:
        raise DataError(f"input charge {charge:.3g} C is not positive")
    before = time <= start
    if not np.any(before) or np.all(before):
        raise DataError("the pulse start lies outside the record")
    baseline = output[before][-1]
    rise = float(np.max(output[~before]) - baseline)
    if rise <= 0:
        raise DataError("the output never rises above its baseline")
    return rise / (charge / Q_E), charge


def enc_electrons(frequency, onoise, inoise, leakage, peak_volts_per_electron):
    """Total, circuit and shot ENC in electrons rms."""
    circuit = output_rms(frequency, onoise) / peak_volts_per_electron
    shot = shot_rms(frequency, onoise, inoise, leakage) / peak_volts_per_electron
    return math.hypot(circuit, shot), circuit, shot
