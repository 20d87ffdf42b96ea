# ----------------------------------------------------------------------------
# test_model.py  channel model on parameters with a known answer
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import characterise, ngspice  # noqa: E402

SOURCES = ["rtl/popsca_ctrl.sv", "model/popsca_model.sv", "model/popsca_model_tb.sv"]
SLOPE = 0.22          # V/us at trim 16
VSTART = 0.32
GAIN = 60.0           # mV/fC


def slope(code):
    return SLOPE * (152 + 3 * code) / 200


def expected_code(charge, code):
    """Counts of the RTL: whole cycles of the ramp to the held level, plus two."""
    held = 0.35 + GAIN * charge * 1e-3
    return math.floor((held - VSTART) / slope(code) * 100) + 2


def linear_params(path, gain=GAIN, inject=4.0, noise_mv=0.0):
    charge = np.linspace(0.5, 7.5, 9)
    levels = characterise.RAMP_LEVELS
    table = np.array([[max(level - VSTART, 0.0) / slope(code) * 1e3 for level in levels]
                      for code in range(32)])
    params = {
        "charge_fc": charge, "sho_mv": gain * charge, "hold_error_mv": np.zeros(9),
        "sho_base_v": 0.35, "pdo_base_v": 0.35,
        "inject_fc": inject, "trigger_mv": 20.0, "trigger_delay_ns": 0.0,
        "ramp_level_v": levels, "ramp_start_v": np.full(32, VSTART), "ramp_time_ns": table,
        "vthr_v": 0.37, "delay_level_v": 0.35 + gain * charge * 1e-3, "delay_ns": np.zeros(9),
        "tpeak_ns": 500.0, "tauf_us": 1.5,
        "shaper_tau_ns": characterise.shaper_tau(500e-9, 1.5e-6) * 1e9,
        "enc_e": 250.0, "noise_mv": noise_mv,
    }
    characterise.write_params(params, path)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", str(target),
                    *[os.path.join(ROOT, s) for s in SOURCES]],
                   check=True)
    return target


def run(image, params, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", *arguments],
                            capture_output=True, text=True, timeout=600)
    return result, ngspice.figures(result.stdout)


# ---------------------------------------------------------------- conversion
@pytest.mark.parametrize("trim", [16, 0])
def test_code_of_a_linear_channel(image, tmp_path, trim):
    params = tmp_path / "params.txt"
    linear_params(params)
    result, found = run(image, params, "+mode=code", f"+trim={trim}", "+charge=4.0")
    assert found.get("model_done") == 1, result.stdout + result.stderr
    assert found["code_first"] == expected_code(4.0, trim)


def test_twice_the_gain_gives_about_twice_the_counts(image, tmp_path):
    params = tmp_path / "params.txt"
    linear_params(params, gain=2 * GAIN)
    _, found = run(image, params, "+mode=code", "+trim=16", "+charge=2.0", "+charge2=4.0")
    assert found["code_first"] == expected_code(4.0, 16)
    assert found["code_second"] > 200


# ---------------------------------------------------------------- calibration
# The binary search's result is the last trim read above 128, one step below
# the trim that reads 128 here, and the search ends on the latter.
@pytest.mark.parametrize("inject, nearest", [(4.0, 14), (4.08, 15)])
def test_calibration_ends_on_the_trim_nearest_128(image, tmp_path, inject, nearest):
    params = tmp_path / "params.txt"
    linear_params(params, inject=inject)
    _, found = run(image, params, "+mode=calibrate")
    codes = {code: expected_code(inject, code) for code in range(32)}
    assert codes[nearest - 1] > 128 == codes[nearest]
    assert found["cal_trim"] == nearest
    assert found["cal_pinned"] == 0


def test_a_small_test_charge_pins_the_trim_at_zero(image, tmp_path):
    params = tmp_path / "params.txt"
    linear_params(params, inject=2.0)
    _, found = run(image, params, "+mode=calibrate")
    assert found["cal_trim"] == 0
    assert found["cal_pinned"] == 1


# ---------------------------------------------------------------- calibration over seeds
SEED_LINE = re.compile(r"^seed (\d+): trim (\d+), code ([\d.]+), error ([\d.]+) %$", re.MULTILINE)


def seed_errors(text):
    return {int(match[0]): float(match[3]) for match in SEED_LINE.findall(text)}


def test_seeds_without_noise_all_end_on_the_trim_that_reads_128(image, tmp_path):
    params = tmp_path / "params.txt"
    linear_params(params)
    result, found = run(image, params, "+mode=seeds", "+seeds=2")
    assert found.get("model_done") == 1, result.stdout + result.stderr
    assert found["cal_seeds"] == 2
    assert found["cal_trim_least"] == found["cal_trim_most"] == 14
    assert found["cal_error_worst_pct"] == 0
    assert found["cal_beyond_count"] == 0


@pytest.mark.parametrize("noise_mv", [2.2, 12.0])
def test_seeds_give_the_worst_error_and_the_count_beyond_3_percent(image, tmp_path, noise_mv):
    params = tmp_path / "params.txt"
    linear_params(params, noise_mv=noise_mv)
    result, found = run(image, params, "+mode=seeds", "+seeds=6")
    errors = seed_errors(result.stdout)
    assert sorted(errors) == list(range(1, 7))
    assert len(set(errors.values())) > 1
    worst = max(errors, key=errors.get)
    assert found["cal_error_worst_pct"] == pytest.approx(errors[worst], abs=1e-4)
    assert found["cal_worst_seed"] == worst
    assert found["cal_beyond_count"] == sum(error > 3.0 for error in errors.values())


def test_seeds_without_a_count_fail(image, tmp_path):
    params = tmp_path / "params.txt"
    linear_params(params)
    result, found = run(image, params, "+mode=seeds")
    assert "model_done" not in found
    assert result.returncode != 0 or "no +seeds" in result.stdout + result.stderr


# ---------------------------------------------------------------- inputs
def test_a_missing_parameter_file_fails(image, tmp_path):
    result, found = run(image, tmp_path / "absent.txt", "+mode=code", "+trim=16", "+charge=4.0")
    assert "model_done" not in found
    assert result.returncode != 0 or "popsca_model" in result.stdout


def test_a_short_parameter_file_fails(image, tmp_path):
    params = tmp_path / "params.txt"
    linear_params(params)
    lines = params.read_text().splitlines()
    params.write_text("\n".join(line for line in lines if not line.startswith("delay_ns")) + "\n")
    result, found = run(image, params, "+mode=code", "+trim=16", "+charge=4.0")
    assert "model_done" not in found
