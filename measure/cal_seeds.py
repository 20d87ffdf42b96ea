# ----------------------------------------------------------------------------
# cal_seeds.py  trim search over noise seeds, mismatch samples and crossings
# ----------------------------------------------------------------------------
"""Runs the cal_seeds bench at the mismatch samples and at crossing corners.

Usage: python3 measure/cal_seeds.py [--jobs 8] [--out doc/cal_seeds.rst]

CI runs the bench at the three sign-off corners. These runs add the eight
fixed-seed mismatch samples at tt and three crossings of supply and
temperature, through `signoff sim` on the crossing configuration of
measure/crossings.py with a sample row added, written to build/cal_seeds/.
"""

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import crossings  # noqa: E402
from measure.ngspice import figures  # noqa: E402

BUILD = os.path.join(ROOT, "build", "cal_seeds")
BENCH = "cal_seeds"
SAMPLES = 8
CROSSINGS = ("slow_hot_low", "fast_cold_high", "fast_hot_low")
LIMIT_PCT = 3.0

SAMPLE_ROW = f"""
[[spec]]
name    = "cal_error_seeds_mismatch"
figure  = "{BENCH}.cal_error_worst_pct"
max     = {LIMIT_PCT:g}
corners = ["tt"]
reason  = "mismatch runs at typical"
samples = {SAMPLES}
"""


class SeedsError(RuntimeError):
    pass


def write_config():
    with open(crossings.write_config()) as handle:
        text = handle.read()
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, "cal_seeds.toml")
    with open(path, "w") as handle:
        handle.write(text.rstrip() + "\n" + SAMPLE_ROW)
    return path


def simulate(config, corners, samples, out, jobs):
    """`signoff sim` of the bench in the background, its output in OUT.log."""
    command = ["signoff", "sim", config, BENCH, "--corner", ",".join(corners), "--samples", str(samples),
               "--out", out, "-j", str(jobs)]
    with open(out + ".log", "w") as handle:
        return subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)


def read_run(out, run):
    """The bench's figures in one run folder; a run without them fails."""
    log = os.path.join(out, "spec", BENCH, run, "command.log")
    if not os.path.exists(log):
        raise SeedsError(f"no bench output {os.path.relpath(log, ROOT)}")
    with open(log) as handle:
        found = figures(handle.read())
    keys = ("cal_seeds", "cal_error_worst_pct", "cal_beyond_count", "cal_worst_seed",
            "cal_trim_least", "cal_trim_most")
    missing = [key for key in keys if key not in found]
    if missing:
        raise SeedsError(f"{os.path.relpath(log, ROOT)} has no {', '.join(missing)}")
    return found


def record(results):
    rows = [
        ".. Written by measure/cal_seeds.py (make cal-seeds); do not edit by hand.",
        "",
        "Popsca calibration over noise seeds",
        "===================================",
        "",
        "The cal_seeds bench simulates the blocks of its corner, then calibrates",
        "the channel model with the controller's RTL once for each noise seed and",
        "converts 4 fC 16 times at the chosen trim. The error is that of the mean",
        "code from 128, and the worst over the seeds is given with the count",
        f"beyond {LIMIT_PCT:g} %. CI runs the bench at the three sign-off corners. The runs",
        "below, outside CI, add the eight fixed-seed mismatch samples at tt and",
        "three crossings of supply and temperature, with the CSA core extracted",
        "from its layout (capacitance only) and the other cells on the schematic",
        "(model). They were made by `make cal-seeds` on commit",
        f"{crossings.revision()}.",
        "",
        "The results are listed in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner or sample",
        "     - seeds",
        "     - worst error (%)",
        "     - seeds beyond 3 %",
        "     - worst seed",
        "     - trims chosen",
    ]
    for where, found in results:
        rows += [f"   * - {where}", f"     - {found['cal_seeds']:g}", f"     - {found['cal_error_worst_pct']:.4g}",
                 f"     - {found['cal_beyond_count']:g}", f"     - {found['cal_worst_seed']:g}",
                 f"     - {found['cal_trim_least']:g} to {found['cal_trim_most']:g}"]
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "cal_seeds.rst"))
    arguments = parser.parse_args()

    config = write_config()
    samples = os.path.join(BUILD, "samples")
    crossed = os.path.join(BUILD, "crossings")
    # The samples and the crossings share the cores, since each set alone
    # would leave some idle in its last wave.
    crossing_jobs = min(len(CROSSINGS), max(1, arguments.jobs // 3))
    started = [simulate(config, ["tt"], SAMPLES, samples, max(1, arguments.jobs - crossing_jobs)),
               simulate(config, CROSSINGS, 0, crossed, crossing_jobs)]
    for process in started:
        process.wait()

    results = [(f"tt sample {k}", read_run(samples, f"tt_sample_{k}")) for k in range(1, SAMPLES + 1)]
    names = {corner[0]: corner[6] for corner in crossings.CORNERS}
    results += [(f"{corner} ({names[corner]})", read_run(crossed, corner)) for corner in CROSSINGS]

    text = record(results)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    beyond = [where for where, found in results if found["cal_error_worst_pct"] > LIMIT_PCT]
    print(f"cal_seeds runs: {len(results)}, beyond {LIMIT_PCT:g} %: {len(beyond)}")
    for where in beyond:
        print(f"beyond: {where}")
    return 1 if beyond else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SeedsError as error:
        sys.exit(f"cal_seeds: {error}")
