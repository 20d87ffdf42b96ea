# ----------------------------------------------------------------------------
# test_flow.py  cell models of the gate-level run, flow figures and channel power
# ----------------------------------------------------------------------------
import hashlib
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cell_models  # noqa: E402
import channel_power_post  # noqa: E402
from measure import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---------------------------------------------------------------- cell models
def test_the_copy_drops_the_timing_and_ties_the_delayed_nets():
    text = cell_models.functional(case("cell_model_dff.v"), "primitive ihp_dff;\n")
    assert "specify" not in text and "ifnone" not in text and "$setuphold" not in text
    assert "wire delayed_D = D, delayed_CLK = CLK;" in text
    assert f"ihp_dff #{cell_models.CLOCK_TO_OUTPUT_NS} (int_q," in text
    assert "buf (Q, int_q);" in text
    assert text.index("primitive ihp_dff;") < text.index("module cell_dff")


def test_models_without_a_storage_primitive_are_an_error():
    with pytest.raises(cell_models.CellModelError, match="storage primitives"):
        cell_models.functional(case("cell_model_no_storage.v"), "")


def test_models_without_specify_blocks_are_an_error():
    with pytest.raises(cell_models.CellModelError, match="no specify block"):
        cell_models.functional("module cell_inv (Y, A);\nendmodule\n", "")


# ---------------------------------------------------------------- flow figures
def build_of(tmp_path, figures="flow_figures_good.txt"):
    root = tmp_path / "project"
    for source in flow.REQUIRED_SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text(f"// {source}\n")
    build = tmp_path / "build"
    build.mkdir()
    lines = [f"{hashlib.sha256((root / source).read_bytes()).hexdigest()}  {source}"
             for source in flow.REQUIRED_SOURCES]
    (build / "sources.sha256").write_text("\n".join(lines) + "\n")
    shutil.copy(os.path.join(CASES, figures), build / "figures.txt")
    return str(build), str(root)


def test_a_build_of_the_present_sources_gives_its_figures(tmp_path):
    build, root = build_of(tmp_path)
    found = flow.read_figures(build, root)
    assert found["logic_power_mw"] == 0.4077
    assert found["cells"] == 917


def test_a_changed_source_is_an_error(tmp_path):
    build, root = build_of(tmp_path)
    with open(os.path.join(root, "rtl", "popsca_ctrl.sv"), "a") as handle:
        handle.write("// changed\n")
    with pytest.raises(flow.FlowError, match="rtl/popsca_ctrl.sv changed"):
        flow.read_figures(build, root)


def test_a_build_that_does_not_list_the_rtl_is_an_error(tmp_path):
    build, root = build_of(tmp_path)
    listed = open(os.path.join(build, "sources.sha256")).read().splitlines()
    with open(os.path.join(build, "sources.sha256"), "w") as handle:
        handle.write("\n".join(line for line in listed if "rtl/" not in line) + "\n")
    with pytest.raises(flow.FlowError, match="does not list rtl/popsca_ctrl.sv"):
        flow.read_figures(build, root)


def test_a_missing_figure_is_an_error(tmp_path):
    build, root = build_of(tmp_path, "flow_figures_short.txt")
    with pytest.raises(flow.FlowError, match="logic_power_mw"):
        flow.read_figures(build, root)


def test_a_missing_build_is_an_error(tmp_path):
    with pytest.raises(flow.FlowError, match="run make flow"):
        flow.read_figures(str(tmp_path / "nothing"), str(tmp_path))


# ---------------------------------------------------------------- channel power
def test_the_analog_power_is_read_from_the_run():
    assert channel_power_post.analog_power_mw(case("channel_run_log.txt")) == 0.782605


def test_a_run_without_its_power_is_an_error():
    with pytest.raises(ValueError, match="0 power_mw lines"):
        channel_power_post.analog_power_mw(case("channel_run_log_short.txt"))
