# ----------------------------------------------------------------------------
# test_trigger_noise.py  Rice rate against spectra with known answers
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trigger_noise_post as post  # noqa: E402
from measure import enc  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "trigger_noise_post.py")
CASES = os.path.join(ROOT, "tests", "cases")
CORNER = 1e5
LEVEL = 1e-14
GAIN = 300.0
POLE = 2e6
TRANSFER = 1e6


def grid():
    return np.logspace(0, 12, 6001)


# ---------------------------------------------------------------- run folders
def write_noise(path, frequency, onoise, inoise):
    rows = np.column_stack([frequency, onoise, frequency, inoise])
    np.savetxt(path, rows)


def write_run(folder, threshold_mv=20.0):
    """Spectra of a single-pole front end seen through a single-pole comparator."""
    frequency = np.logspace(0, 9, 181)
    front = 1e-7 / (1 + (frequency / CORNER) ** 2) ** 0.5
    comparator = GAIN / (1 + (frequency / POLE) ** 2) ** 0.5
    onoise = front * comparator
    write_noise(os.path.join(folder, "noise_vthr.txt"), frequency, onoise, onoise / comparator)
    write_noise(os.path.join(folder, "noise_in.txt"), frequency, onoise, onoise / (TRANSFER * comparator))
    write_noise(os.path.join(folder, "noise.txt"), frequency, front, front / TRANSFER)
    with open(os.path.join(folder, "threshold.txt"), "w") as handle:
        handle.write(f"{threshold_mv}\n")
    return frequency, front, comparator


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder)],
                          capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# ---------------------------------------------------------------- known answers
def test_single_pole_sigma():
    frequency = grid()
    density = LEVEL / (1 + (frequency / CORNER) ** 2)
    sigma, _ = post.moments(frequency, density)
    assert sigma == pytest.approx(math.sqrt(LEVEL * CORNER * math.pi / 2), rel=1e-3)


def test_double_pole_f0_equals_corner():
    frequency = grid()
    density = LEVEL / (1 + (frequency / CORNER) ** 2) ** 2
    sigma, f0 = post.moments(frequency, density)
    assert sigma == pytest.approx(math.sqrt(LEVEL * CORNER * math.pi / 4), rel=1e-3)
    assert f0 == pytest.approx(CORNER, rel=1e-3)


def test_rate_halves_at_known_threshold():
    sigma = 2e-3
    threshold = sigma * math.sqrt(2 * math.log(2))
    assert post.rice_rate(3e5, sigma, threshold) == pytest.approx(1.5e5, rel=1e-9)
    assert post.rice_rate(3e5, sigma, 20e-3) == pytest.approx(3e5 * math.exp(-50), rel=1e-9)


def test_leakage_shot_adds_through_transfer():
    frequency = grid()
    inoise = np.full_like(frequency, 1e-12)
    onoise = 1e6 * inoise / (1 + (frequency / CORNER) ** 2)
    density = post.output_density(frequency, onoise, inoise, 1e-9)
    transfer = 1e6 / (1 + (frequency / CORNER) ** 2)
    expected = onoise ** 2 + 2 * enc.Q_E * 1e-9 * transfer ** 2
    assert np.allclose(density, expected, rtol=1e-12)


def test_decision_spectrum_keeps_comparator_roll_off(tmp_path):
    frequency, front, comparator = write_run(tmp_path)
    _, density, edge = post.decision_spectrum(tmp_path, 0.0)
    expected = (front * comparator / GAIN) ** 2
    assert np.allclose(density, expected, rtol=1e-6)
    assert edge == pytest.approx(POLE, rel=0.02)


def test_bandwidth_of_single_pole():
    frequency = grid()
    gain = GAIN / (1 + (frequency / POLE) ** 2) ** 0.5
    assert post.bandwidth(frequency, gain) == pytest.approx(POLE, rel=0.01)


def test_flat_gain_has_no_bandwidth():
    frequency = grid()
    with pytest.raises(enc.DataError):
        post.bandwidth(frequency, np.full_like(frequency, GAIN))


def test_band_ends_at_edge():
    frequency = grid()
    kept, _ = post.band(frequency, frequency, POLE)
    assert kept[-2] < POLE <= kept[-1]


def test_script_prints_figures(tmp_path):
    frequency, front, comparator = write_run(tmp_path, threshold_mv=15.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    onoise = front * comparator
    density = post.output_density(frequency, onoise, onoise / (TRANSFER * comparator), 1e-9) / GAIN ** 2
    sigma, _ = post.moments(frequency, density)
    edge = post.bandwidth(frequency, comparator)
    _, f0 = post.moments(*post.band(frequency, density, edge))
    assert float(values["sigma_mv"]) == pytest.approx(sigma * 1e3, rel=1e-4)
    assert float(values["f0_khz"]) == pytest.approx(f0 * 1e-3, rel=1e-4)
    assert float(values["rate_hz"]) == pytest.approx(post.rice_rate(f0, sigma, 15e-3), rel=1e-3)
    assert float(values["rate_hz_12p5mv"]) == pytest.approx(post.rice_rate(f0, sigma, 12.5e-3), rel=1e-3)
    assert float(values["sigma_mv"]) < float(values["pdo_sigma_mv"])


# ---------------------------------------------------------------- refused inputs
@pytest.mark.parametrize("name", ["noise_vthr.txt", "noise_in.txt", "noise.txt", "threshold.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    os.remove(tmp_path / name)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "rate_hz" not in result.stdout


def test_empty_folder_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "rate_hz" not in result.stdout


@pytest.mark.parametrize("case, target", [
    ("noise_garbled.txt", "noise_vthr.txt"),
    ("noise_short_row.txt", "noise_vthr.txt"),
    ("noise_frequency_mismatch.txt", "noise_vthr.txt"),
    ("trigger_threshold_garbled.txt", "threshold.txt"),
    ("trigger_threshold_negative.txt", "threshold.txt"),
])
def test_garbled_input_fails(tmp_path, case, target):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, case), tmp_path / target)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "rate_hz" not in result.stdout


def test_unequal_spectra_fail(tmp_path):
    write_run(tmp_path)
    frequency, onoise, inoise = enc.read_noise(tmp_path / "noise_in.txt")
    write_noise(tmp_path / "noise_in.txt", frequency, 2 * onoise, inoise)
    assert run_script(tmp_path).returncode != 0


def test_negative_density_is_refused():
    frequency = grid()
    with pytest.raises(enc.DataError):
        post.moments(frequency, -np.ones_like(frequency))


def test_empty_spectrum_is_refused():
    frequency = grid()
    with pytest.raises(enc.DataError):
        post.moments(frequency, np.zeros_like(frequency))


def test_zero_sigma_is_refused():
    with pytest.raises(enc.DataError):
        post.rice_rate(1e5, 0.0, 20e-3)
