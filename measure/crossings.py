# ----------------------------------------------------------------------------
# crossings.py  block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench once at the crossing corners.

Usage: python3 measure/crossings.py [--jobs 3] [--out doc/crossings.rst]

The sign-off corners pair slow with cold and fast with hot. These runs take
the other pairings that the operating ranges allow, and passives skewed
against the transistors. The configuration is signoff/popsca.toml with the
crossing corners added, written to build/crossings/, and every bench runs
through `signoff sim`, whose own row verdicts are copied into the record.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "crossings")

# ---------------------------------------------------------------- corners
# name, process, vdd, temp, res, cap, what it crosses
CORNERS = [
    ("slow_hot_low",   "ss", 1.08,  85, "typ", "typ", "slow transistors, hot, low supply"),
    ("fast_cold_high", "ff", 1.32, -40, "typ", "typ", "fast transistors, cold, high supply"),
    ("fast_hot_low",   "ff", 1.08,  85, "typ", "typ", "fast transistors, hot, low supply"),
    ("slow_cold_bcs",  "ss", 1.08, -40, "bcs", "bcs", "slow cold transistors, low-value passives"),
    ("fast_hot_wcs",   "ff", 1.32,  85, "wcs", "wcs", "fast hot transistors, high-value passives"),
]

# block, bench
BENCHES = [
    ("bias and csa",   "csa_loop"),
    ("csa booster",    "csa_boost_loop"),
    ("start-up",       "startup"),
    ("shaper",         "shaper_loop"),
    ("front end",      "peaking"),
    ("pdh",            "pdh_loop"),
    ("pdh",            "pdh_hold"),
    ("inject",         "inject"),
    ("ramp",           "ramp"),
    ("comparator",     "comparator"),
]


class CrossingError(RuntimeError):
    pass


def write_config():
    with open(os.path.join(ROOT, "signoff", "popsca.toml")) as handle:
        text = handle.read()
    blocks = re.split(r"^(?=\[)", text, flags=re.MULTILINE)
    # rows that the configuration holds at named corners only are left out
    text = "".join(block for block in blocks if not block.startswith("[[fault]]")
                   and not (block.startswith("[[spec]]") and re.search(r"^corners\s*=", block, re.MULTILINE)))
    lines = [text.rstrip(), ""]
    for name, process, vdd, temp, res, cap, _ in CORNERS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
                  f"temp    = {temp}"]
        if res != "typ":
            lines += [f'res     = "{res}"', f'cap     = "{cap}"']
        lines.append("")
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, "crossings.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def run(config, bench, corner):
    out = os.path.join(BUILD, "runs", f"{bench}.{corner}")
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out],
                            cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = re.search(r"^%s %s: (.*)$" % (re.escape(bench), re.escape(corner)), output, re.MULTILINE)
    rows = re.findall(r"^row (\S+), (.*)$", output, re.MULTILINE)
    return {
        "figures": figures.group(1) if figures else "",
        "rows": rows,
        "failed": not figures or any(not verdict.startswith(("met", "missed")) for _, verdict in rows)
                  or (result.returncode != 0 and not any(verdict.startswith("missed") for _, verdict in rows)),
        "out": os.path.relpath(out, ROOT),
    }


def revision():
    """Short commit of the tree, marked when it holds uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode != 0:
        raise CrossingError("git could not name the commit")
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def record(results):
    lines = [
        ".. Written by measure/crossings.py (make crossings); do not edit by hand.",
        "",
        "Popsca crossing runs",
        "====================",
        "",
        "Each block's shortest bench was run once, outside CI, at the corners below,",
        "with the CSA core extracted from its layout (capacitance only) and the other",
        "cells on the schematic. Row verdicts are those that `signoff sim` printed for",
        "the specification's and the project's own rows, except rows that the",
        "configuration holds at named corners only. A run that printed no figures or",
        "ended in an error is listed as failed, and a missed row as missed. The runs",
        f"were made by `make crossings` on commit {revision()}.",
        "",
        "1 Corners",
        "---------",
        "",
        "The crossing corners are listed in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - process",
        "     - supply (V)",
        "     - temperature (C)",
        "     - passives",
        "     - crosses",
    ]
    for name, process, vdd, temp, res, _, what in CORNERS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {res}",
                  f"     - {what}"]
    lines += ["", "2 Results", "---------", "",
              "The figures each bench printed, and each row's verdict, are listed by bench.", ""]
    for block, bench in BENCHES:
        lines += [f"{block}, bench {bench}", "~" * len(f"{block}, bench {bench}"), ""]
        for corner in (c[0] for c in CORNERS):
            result = results[(bench, corner)]
            missed = any(verdict.startswith("missed") for _, verdict in result["rows"])
            status = "failed" if result["failed"] else ("ran, row missed" if missed else "ran")
            lines.append(f"- {corner} ({status}, run folder {result['out']}): {result['figures'] or 'no figures'}")
            for row, verdict in result["rows"]:
                lines.append(f"  Row {row}: {verdict}")
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.rst"))
    arguments = parser.parse_args()

    config = write_config()
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {(bench, corner[0]): pool.submit(run, config, bench, corner[0])
                for _, bench in BENCHES for corner in CORNERS}
        results = {key: job.result() for key, job in jobs.items()}

    # the record names the commit, so it is made before its file is opened
    text = record(results)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    failed = [key for key, result in results.items() if result["failed"]]
    missed = [(key, row) for key, result in results.items() for row, verdict in result["rows"]
              if verdict.startswith("missed")]
    print(f"crossing runs: {len(results)}, failed: {len(failed)}, missed rows: {len(missed)}")
    for key in failed:
        print(f"failed: {key[0]} at {key[1]}")
    for key, row in missed:
        print(f"missed: {row} in {key[0]} at {key[1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
