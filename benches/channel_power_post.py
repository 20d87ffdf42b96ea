# ----------------------------------------------------------------------------
# channel_power_post.py  supply power of the channel with its controller
# ----------------------------------------------------------------------------
"""Adds the routed controller's power to the whole-channel run's.

The whole-channel run's controller is co-simulated and draws no current, so
its power_mw holds the analog supplies and the kit buffers alone. At the
typical corner this adds logic_power_mw of the routed controller, from the
build of `make flow` (typical library, activity of a gate-level run over
the same window), and prints power_with_controller_mw. At other corners it
prints nothing, since the controller's figure is of the typical library.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import flow  # noqa: E402


def analog_power_mw(log_text):
    found = re.findall(r"^power_mw = (\S+)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the run's log holds {len(found)} power_mw lines, not one")
    return float(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        sys.exit("channel_power_post.py: SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    if corner != "tt":
        return
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            analog = analog_power_mw(handle.read())
        controller = flow.read_figures()["logic_power_mw"]
    except (OSError, ValueError, flow.FlowError) as error:
        sys.exit(f"channel_power_post.py: {error}")
    print(f"controller_power_mw = {controller:.4f}")
    print(f"power_with_controller_mw = {analog + controller:.4f}")


if __name__ == "__main__":
    main()
