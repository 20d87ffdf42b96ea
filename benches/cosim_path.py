# ----------------------------------------------------------------------------
# cosim_path.py  co-simulation smoke deck under a path with capitals
# ----------------------------------------------------------------------------
"""Command bench: the co-simulation smoke deck run from a copy of the
project's files under a folder whose path has capital letters, through the
same runner as the whole-channel runs of the model benches."""

import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import ngspice  # noqa: E402

FILES = ("circuits/logic.spice", "tb/cosim_smoke.sp", "build/rtl/popsca_ctrl.vvp")


def main():
    folder, header, netlist = ngspice.signoff_environment()
    copy = os.path.join(os.path.abspath(folder), "CoSim", "Popsca")
    for name in FILES:
        source = os.path.join(ROOT, name)
        if not os.path.exists(source):
            sys.exit(f"cosim_path: {name} is missing; run make rtl first")
        os.makedirs(os.path.dirname(os.path.join(copy, name)), exist_ok=True)
        shutil.copy(source, os.path.join(copy, name))

    run_folder = os.path.join(copy, "Run")
    os.makedirs(run_folder, exist_ok=True)
    with open(netlist) as handle:
        ngspice.prepare(run_folder, header, handle.read())

    with open(os.path.join(copy, "tb", "cosim_smoke.sp")) as handle:
        deck = ngspice.command_deck(handle.read(), copy)
    if "CoSim/Popsca/build/rtl/popsca_ctrl.vvp" not in deck:
        sys.exit("cosim_path: the expanded deck does not name the copied image")

    found = ngspice.run(deck, run_folder, "cosim_smoke")
    for key in ("code", "expected_code"):
        if key not in found:
            sys.exit(f"cosim_path: the smoke deck gave no {key}")
    print(f"code = {found['code']:g}")
    print(f"expected_code = {found['expected_code']:g}")
    print(f"code_error = {abs(found['code'] - found['expected_code']):g}")


if __name__ == "__main__":
    main()
