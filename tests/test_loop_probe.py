# ----------------------------------------------------------------------------
# test_loop_probe.py  probe placement inside a cell netlist
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_probe  # noqa: E402

NETLIST = """.subckt other A B
XMNC B CN A 0 sg13_lv_nmos w=1u l=1u
.ends
.subckt core OUT FOLD CN
XMNC OUT CN FOLD 0 sg13_lv_nmos w=10u l=0.5u
XMNG CN FOLD 0 0 sg13_lv_nmos w=20u l=4u
.ends
"""


def test_probe_splits_the_gate_of_the_device_on_the_named_nets_only():
    text, net = loop_probe.split_terminal(NETLIST, "core", "OUT CN FOLD", 2)
    assert net == "CN"
    assert "XMNC OUT CN_tian FOLD 0" in text
    assert "XMNG CN FOLD 0 0" in text
    assert "XMNC B CN A 0" in text
    core = text[text.index(".subckt core"):]
    assert core.index("vtian CN_tian CN") < core.index(".ends")
    assert "itian 0 CN" in core


def test_extracted_names_are_matched_without_case():
    extracted = NETLIST.replace("XMNC OUT CN FOLD", "X98 OUT cn fold")
    text, net = loop_probe.split_terminal(extracted, "core", "OUT CN FOLD", 2)
    assert net == "cn"
    assert "X98 OUT cn_tian fold 0" in text


@pytest.mark.parametrize("cell, nets, terminal", [("nocell", "OUT CN FOLD", 2), ("core", "OUT ZZ FOLD", 2),
                                                  ("core", "OUT CN FOLD", 9)])
def test_missing_cell_device_or_terminal_fails(cell, nets, terminal):
    with pytest.raises(loop_probe.ProbeError):
        loop_probe.split_terminal(NETLIST, cell, nets, terminal)


def test_two_devices_on_the_same_nets_fail():
    doubled = NETLIST.replace("XMNG CN FOLD 0 0", "XMNC2 OUT CN FOLD 0 sg13_lv_nmos w=10u l=0.5u\nXMNG CN FOLD 0 0")
    with pytest.raises(loop_probe.ProbeError):
        loop_probe.split_terminal(doubled, "core", "OUT CN FOLD", 2)
