# ----------------------------------------------------------------------------
# flow.py  figures of the routed controller from the build of flow/run.sh
# ----------------------------------------------------------------------------
"""Prints the figures that flow/run.sh left in build/flow.

Usage: python3 -m measure.flow [--build build/flow]

`make flow` routes the controller, times it and takes its power from a
gate-level run. This reader is the flow bench: it checks first that every
source of that build (rtl/popsca_ctrl.sv and the flow's own files, listed
with their hashes in sources.sha256) is the same as the project's, and
fails on a missing build, a changed source or a missing figure.
"""

import argparse
import hashlib
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "flow")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "route_violations", "derate_pct", "period_ns", "cells", "clock_gates", "logic_power_mw")
REQUIRED_SOURCES = ("rtl/popsca_ctrl.sv", "flow/run.sh")


class FlowError(Exception):
    pass


def read_lines(path, advice):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError:
        raise FlowError(f"no {path}: {advice}") from None


def check_sources(build=BUILD, root=ROOT):
    """Raises FlowError unless each source listed in the build has the hash
    recorded there."""
    path = os.path.join(build, "sources.sha256")
    lines = read_lines(path, "run make flow")
    listed = []
    for line in lines:
        match = re.fullmatch(r"([0-9a-f]{64})  (\S+)", line)
        if not match:
            raise FlowError(f"unparsed line in {path}: {line!r}")
        digest, source = match.groups()
        try:
            with open(os.path.join(root, source), "rb") as handle:
                now = hashlib.sha256(handle.read()).hexdigest()
        except OSError:
            raise FlowError(f"{source}, a source of the build, is missing") from None
        if now != digest:
            raise FlowError(f"{source} changed since the build in {build}: run make flow")
        listed.append(source)
    for source in REQUIRED_SOURCES:
        if source not in listed:
            raise FlowError(f"{path} does not list {source}")


def read_figures(build=BUILD, root=ROOT):
    """The build's figures by name, after check_sources."""
    check_sources(build, root)
    path = os.path.join(build, "figures.txt")
    lines = read_lines(path, "the flow did not finish")
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (-?[0-9][0-9.]*(?:e[-+]?[0-9]+)?)", line)
        if not match:
            raise FlowError(f"unparsed line in {path}: {line!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=BUILD)
    arguments = parser.parse_args()
    try:
        found = read_figures(arguments.build)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
