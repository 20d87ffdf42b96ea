# ----------------------------------------------------------------------------
# test_cal_seeds.py  reading and record of the seed sweep runs
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import cal_seeds  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def run_folder(tmp_path, run, case):
    folder = tmp_path / "spec" / cal_seeds.BENCH / run
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, case), folder / "command.log")
    return str(tmp_path)


# ---------------------------------------------------------------- reading
def test_a_run_gives_its_figures(tmp_path):
    found = cal_seeds.read_run(run_folder(tmp_path, "tt_sample_3", "cal_seeds_good.txt"), "tt_sample_3")
    assert found["cal_error_worst_pct"] == 1.4648
    assert found["cal_beyond_count"] == 0
    assert (found["cal_trim_least"], found["cal_trim_most"]) == (15, 16)


def test_a_run_without_a_figure_is_an_error(tmp_path):
    out = run_folder(tmp_path, "tt_sample_3", "cal_seeds_short.txt")
    with pytest.raises(cal_seeds.SeedsError, match="cal_beyond_count"):
        cal_seeds.read_run(out, "tt_sample_3")


def test_a_missing_run_is_an_error(tmp_path):
    out = run_folder(tmp_path, "tt_sample_3", "cal_seeds_good.txt")
    with pytest.raises(cal_seeds.SeedsError, match="no bench output"):
        cal_seeds.read_run(out, "tt_sample_4")


# ---------------------------------------------------------------- record
def test_the_record_lists_each_run_in_order():
    first = {"cal_seeds": 200, "cal_error_worst_pct": 2.2461, "cal_beyond_count": 0, "cal_worst_seed": 7,
             "cal_trim_least": 14, "cal_trim_most": 17}
    second = dict(first, cal_error_worst_pct=3.9062, cal_beyond_count=6, cal_worst_seed=106)
    text = cal_seeds.record([("tt sample 1", first), ("slow_hot_low", second)])
    assert text.index("tt sample 1") < text.index("slow_hot_low")
    assert "     - 2.246\n" in text and "     - 3.906\n" in text
    assert "     - 6\n" in text and "     - 14 to 17\n" in text
