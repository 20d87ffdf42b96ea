# ----------------------------------------------------------------------------
# test_datasheet.py  figures that the datasheet computes
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet  # noqa: E402


# ---------------------------------------------------------------- AVDD_IN noise
def test_avdd_in_noise_of_a_known_case():
    # 10 % more of 250 e is sqrt(1.21 - 1) * 250 = 114.6 e, or 18.36 aC,
    # which 5.47 fC/mV turn into 3.356 uV
    assert datasheet.avdd_in_noise_uv(250.0, 5.47) == pytest.approx(3.356, abs=1e-3)


def test_avdd_in_noise_follows_enc_and_falls_with_the_coupling():
    base = datasheet.avdd_in_noise_uv(250.0, 5.0)
    assert datasheet.avdd_in_noise_uv(500.0, 5.0) == pytest.approx(2 * base)
    assert datasheet.avdd_in_noise_uv(250.0, 10.0) == pytest.approx(base / 2)


def test_avdd_in_noise_of_a_missing_figure_is_not_a_number():
    assert math.isnan(datasheet.avdd_in_noise_uv(math.nan, 5.0))


def test_the_power_line_gives_the_channel_with_its_controller():
    line = ["power", "at most 1.3 mW", "0.7826", "", "", "extracted", "met"]
    own = ["power_with_controller", "at most 1.3 mW", "1.442", "", "", "extracted and flow", "missed, pending"]
    assert datasheet.with_controller(line, own, {"name": "power"}) == [
        "power, channel with controller (power_with_controller)", "at most 1.3 mW", "1.442 (analog 0.7826)",
        "", "", "extracted and flow", "missed, pending"]
