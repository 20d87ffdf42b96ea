# ----------------------------------------------------------------------------
# plots.py  datasheet figures from the bench runs
# ----------------------------------------------------------------------------
"""Writes doc/conversion_tt.png from the channel_mid_trim run at tt.

Run `make conversion` first, or give the record of another channel_mid_trim
run as the argument. The figure is a generated file, committed with this
generator.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "popsca.sim.channel_mid_trim", "spec",
                   "channel_mid_trim", "tt", "conversion.txt")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    if not os.path.exists(run):
        sys.exit(f"no conversion record at {run}; run make conversion first")
    data = np.loadtxt(run)
    time = data[:, 0] * 1e6
    names = ["SHO", "PDO", "ramp", "COMP"]
    # the bench ends 4 us after the charge
    window = time > time[-1] - 4.5

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    for column, name in zip((1, 3, 5), names[:3]):
        top.plot(time[window], data[window, column], label=name)
    bottom.plot(time[window], data[window, 7], color="black", label="COMP")
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    top.legend(loc="upper right")
    bottom.legend(loc="upper right")
    top.set_title("4 fC conversion at tt, trim 16 (extracted CSA core, channel_mid_trim)")
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "conversion_tt.png"), dpi=90)


if __name__ == "__main__":
    main()
