# ----------------------------------------------------------------------------
# test_characterise.py  model parameters from block waveforms
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import characterise  # noqa: E402
from measure.enc import DataError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ---------------------------------------------------------------- edges and pulses
def test_crossings_interpolate_both_directions():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.where(time < 2.0, time, 4.0 - time)
    assert characterise.crossings(time, signal, 0.5, True) == pytest.approx([0.5])
    assert characterise.crossings(time, signal, 0.5, False) == pytest.approx([3.5])
    assert characterise.crossings(time, signal, 1.5, False) == pytest.approx([2.5])


def test_pulses_give_start_and_charge_of_each_triangle():
    time = np.array([0, 1.0, 1.002, 1.004, 5.0, 5.002, 5.004, 9.0]) * 1e-6
    current = np.array([0, 0, 0.25e-6, 0, 0, 3.75e-6, 0, 0])
    found = characterise.pulses(time, current)
    assert [start for start, _ in found] == pytest.approx([1.0e-6, 5.0e-6])
    assert [charge for _, charge in found] == pytest.approx([0.5e-15, 7.5e-15])


def test_a_current_without_pulses_fails():
    with pytest.raises(DataError):
        characterise.pulses(np.linspace(0, 1, 10), np.ones(10))


def test_first_after_fails_when_nothing_follows():
    with pytest.raises(DataError):
        characterise.first_after(np.array([1.0, 2.0]), 2.5)


# ---------------------------------------------------------------- shaper
def test_crrc_without_decay_is_the_textbook_pulse():
    tau = 500e-9
    t = np.linspace(0, 3e-6, 301)
    expected = (t / tau) * np.exp(-t / tau)
    assert characterise.crrc(t, tau, 1e3) == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_shaper_tau_without_decay_equals_the_peaking_time():
    assert characterise.shaper_tau(500e-9, 1e3) == pytest.approx(500e-9, rel=2e-3)


def test_a_short_decay_needs_a_longer_shaper_time_constant():
    assert characterise.shaper_tau(500e-9, 1.5e-6) > 520e-9


def test_decay_constant_of_an_exponential_tail():
    time = np.linspace(0.0, 20e-6, 20001)
    start = 1e-6
    out = 0.6 - 0.02 * np.where(time > start, np.exp(-(time - start) / 1.5e-6), 0.0)
    waves = {"time": time, "out": out}
    assert characterise.decay_constant(waves, start) == pytest.approx(1.5, rel=1e-3)


def test_a_tail_that_never_steps_down_fails():
    time = np.linspace(0.0, 20e-6, 2001)
    waves = {"time": time, "out": np.full_like(time, 0.6)}
    with pytest.raises(DataError):
        characterise.decay_constant(waves, 1e-6)


# ---------------------------------------------------------------- files
def test_a_garbled_block_record_fails():
    with pytest.raises(DataError):
        characterise.read_blocks(os.path.join(CASES, "blocks_garbled.txt"))


def test_a_short_block_record_fails():
    with pytest.raises(DataError):
        characterise.read_blocks(os.path.join(CASES, "blocks_short_row.txt"))


def test_parameters_are_written_one_number_a_line(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params({"tauf_us": 1.5, "sho_mv": np.array([28.5, 78.6])}, path)
    lines = path.read_text().splitlines()
    assert lines[1:] == ["tauf_us 0 1.5", "sho_mv 0 28.5", "sho_mv 1 78.6"]


def test_a_parameter_that_is_not_finite_fails(tmp_path):
    with pytest.raises(DataError):
        characterise.write_params({"tauf_us": math.nan}, tmp_path / "params.txt")
