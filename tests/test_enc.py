# ----------------------------------------------------------------------------
# test_enc.py  ENC integration against spectra with known answers
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import enc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TAU = 500e-9
CF = 0.1e-12
GAIN = 6.0
EN = 3e-9
E = math.e


# ---------------------------------------------------------------- synthetic chain
def chain(total_capacitance, points=4000):
    """Ideal CSA and CR-RC: input-referred series noise EN, current input."""
    frequency = np.logspace(0, 10, points)
    x = 2 * math.pi * frequency * TAU
    shaper = GAIN * x / (1 + x ** 2)
    transfer = shaper / (2 * math.pi * frequency * CF)
    onoise = EN * total_capacitance / CF * shaper
    inoise = onoise / transfer
    return frequency, onoise, inoise


def pulse(charge=1e-15):
    time = np.linspace(0, 5e-6, 20001)
    start = 1e-6
    current = np.where((time >= start) & (time < start + 2e-9), charge / 2e-9, 0.0)
    after = np.clip(time - start, 0, None)
    output = 0.35 + GAIN * charge / CF * (after / TAU) * np.exp(-after / TAU)
    return time, output, current, start


def series_enc(total_capacitance):
    return E * EN * total_capacitance / (enc.Q_E * math.sqrt(8 * TAU))


def shot_enc(leakage):
    return E * math.sqrt(2 * enc.Q_E * leakage * TAU / 8) / enc.Q_E


def peak():
    time, output, current, start = pulse()
    value, _ = enc.peak_per_electron(time, output, current, start)
    return value


# ---------------------------------------------------------------- known answers
def test_rc_spectrum_integral():
    frequency = np.logspace(0, 10, 4000)
    corner = 1e5
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    exact = 10e-9 * math.sqrt(corner * (math.atan(1e10 / corner) - math.atan(1 / corner)))
    assert enc.output_rms(frequency, density) == pytest.approx(exact, rel=2e-3)


def test_peak_per_electron():
    expected = GAIN * enc.Q_E / (CF * E)
    assert peak() == pytest.approx(expected, rel=2e-3)


def test_series_noise_enc():
    frequency, onoise, inoise = chain(5.2e-12)
    total, circuit, shot = enc.enc_electrons(frequency, onoise, inoise, 0.0, peak())
    assert shot == 0.0
    assert circuit == pytest.approx(series_enc(5.2e-12), rel=1e-2)
    assert total == pytest.approx(circuit)


def test_doubled_capacitance_doubles_series_enc():
    single = chain(5.2e-12)
    double = chain(10.4e-12)
    first = enc.enc_electrons(*single, 0.0, peak())[1]
    second = enc.enc_electrons(*double, 0.0, peak())[1]
    assert second / first == pytest.approx(2.0, rel=1e-3)


def test_leakage_adds_76_electrons_in_quadrature():
    frequency, onoise, inoise = chain(5.2e-12)
    without = enc.enc_electrons(frequency, onoise, inoise, 0.0, peak())[0]
    total, circuit, shot = enc.enc_electrons(frequency, onoise, inoise, 1e-9, peak())
    assert shot == pytest.approx(shot_enc(1e-9), rel=1e-2)
    assert shot == pytest.approx(76.0, abs=1.0)
    assert total == pytest.approx(math.hypot(without, 76.0), rel=1e-2)
    assert total > without


def test_negative_leakage_is_refused():
    frequency, onoise, inoise = chain(5.2e-12)
    with pytest.raises(enc.DataError):
        enc.enc_electrons(frequency, onoise, inoise, -1e-9, peak())


def test_falling_pulse_is_refused():
    time, output, current, start = pulse()
    with pytest.raises(enc.DataError):
        enc.peak_per_electron(time, 0.7 - output, current, start)


def test_negative_charge_is_refused():
    time, output, current, start = pulse()
    with pytest.raises(enc.DataError):
        enc.peak_per_electron(time, output, -current, start)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short_row.txt", "noise_frequency_mismatch.txt"])
def test_garbled_noise_file_fails(name):
    with pytest.raises(enc.DataError):
        enc.read_noise(os.path.join(CASES, name))


def test_missing_noise_file_fails():
    with pytest.raises(OSError):
        enc.read_noise(os.path.join(CASES, "no_such_file.txt"))


def test_post_script_fails_without_data(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "enc_post.py"), "--dir", str(tmp_path)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "enc_e" not in result.stdout


def test_post_script_on_written_spectra(tmp_path):
    frequency, onoise, inoise = chain(5.2e-12)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, onoise, frequency, inoise]))
    time, output, current, start = pulse()
    np.savetxt(tmp_path / "pulse.txt", np.column_stack([time, output, time, current]))
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "enc_post.py"), "--dir", str(tmp_path),
         "--start", str(start)],
        capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = math.hypot(series_enc(5.2e-12), shot_enc(1e-9))
    assert float(figures["enc_e"]) == pytest.approx(expected, rel=1e-2)
