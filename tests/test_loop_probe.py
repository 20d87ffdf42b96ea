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


def test_probe_splits_the_gate_of_the_named_device_only():
    text, net = loop_probe.split_terminal(NETLIST, "core", "XMNC", 2)
    assert net == "CN"
    assert "XMNC OUT CN_tian FOLD 0" in text
    assert "XMNG CN FOLD 0 0" in text
    assert "XMNC B CN A 0" in text
    core = text[text.index(".subckt core"):]
    assert core.index("vtian CN_tian CN") < core.index(".ends")
    assert "itian 0 CN" in core


@pytest.mark.parametrize("cell, instance, terminal", [("nocell", "XMNC", 2), ("core", "XMZZ", 2), ("core", "XMNC", 9)])
def test_missing_cell_instance_or_terminal_fails(cell, instance, terminal):
    with pytest.raises(loop_probe.ProbeError):
        loop_probe.split_terminal(NETLIST, cell, instance, terminal)
