# ----------------------------------------------------------------------------
# test_noise_budget.py  A/B noise budget helpers
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import noise_budget as budget  # noqa: E402

CELL = """.subckt demo VDD VSS A B
XMA   A  B  VSS VSS sg13_lv_nmos w=1u l=1u
XMB   B  A  VDD VDD sg13_lv_pmos w=1u l=1u
XR1   A  B  VSS rppd w=1u l=10u b=0
XINV  B  A  VDD VSS sg13g2_inv_1
.ends demo
"""


# ---------------------------------------------------------------- quadrature
def test_quadrature_of_a_known_pair():
    assert budget.quadrature(5.0, 4.0) == pytest.approx(3.0)


def test_quadrature_keeps_the_sign_of_a_rise():
    assert budget.quadrature(4.0, 5.0) == pytest.approx(-3.0)


def test_quadrature_of_a_failed_run_is_not_a_number():
    assert math.isnan(budget.quadrature(5.0, None))


# ---------------------------------------------------------------- model copies
def test_noise_parameters_are_zeroed():
    text = "+ fnto = 1.85  nfalw = 2.2e+26\n+ swign = 1.0 vfbo = 1.0\n"
    quiet = budget.quiet_parameters(text)
    assert "fnto = 0.0" in quiet
    assert "nfalw = 0.0" in quiet
    assert "swign = 0.0" in quiet
    assert "vfbo = 1.0" in quiet


def test_a_file_without_noise_parameters_fails():
    with pytest.raises(budget.BudgetError):
        budget.quiet_parameters("+ vfbo = 1.0\n")


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(OSError):
        budget.quiet_library(str(tmp_path))


# ---------------------------------------------------------------- cell edits
def test_only_the_named_instance_is_switched():
    quiet = budget.quiet_cell(CELL, ["XMA"])
    assert "XMA   A  B  VSS VSS sg13_lv_nmos_quiet" in quiet
    assert "sg13_lv_pmos_quiet" not in quiet


def test_wildcard_switches_transistors_and_resistors():
    quiet = budget.quiet_cell(CELL, [budget.ALL])
    assert "sg13_lv_nmos_quiet" in quiet and "sg13_lv_pmos_quiet" in quiet
    assert "rppd_quiet" in quiet
    assert "sg13g2_inv_1" in quiet


def test_gate_current_copy_leaves_resistors_alone():
    quiet = budget.quiet_cell(CELL, [budget.ALL], "nogate")
    assert "sg13_lv_nmos_nogate" in quiet
    assert "rppd_quiet" not in quiet


def test_unmatched_instance_fails():
    with pytest.raises(budget.BudgetError):
        budget.quiet_cell(CELL, ["XMZ"])


def test_capacitor_goes_inside_the_cell():
    text = budget.add_capacitors(CELL, ["A"])
    assert text.index("cnoise_a A VSS 10n") < text.index(".ends")


def test_enc_line_is_parsed_and_a_missing_one_fails():
    line = "enc tt: enc_e=276.9, enc_circuit_e=266.98, enc_shot_e=73.43, peak_uv_per_e=9.6"
    figures = budget.parse_enc(line, "tt")
    assert figures["enc_circuit_e"] == pytest.approx(266.98)
    with pytest.raises(budget.BudgetError):
        budget.parse_enc(line, "fast_hot")
