#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# enc_sizing.py  capacitive-matching ENC sweep of the CSA input device
# ----------------------------------------------------------------------------
"""ENC terms of the CSA input PMOS against its width, CR-RC shaping.

Usage: python3 model/enc_sizing.py [--length 2u] [--plot enc.png]

The device runs diode connected at the CSA input current, so Vsd equals Vsg.
The white terms follow ENC^2 = (e^2/8)[2qI tau + 4kT/Rf tau + en^2 Ct^2/tau]/q^2.
The 1/f term uses the CR-RC index e^2/2 for en^2 = Af/f, as in the noise
analysis of a CMOS charge-sensitive preamplifier with a pulse shaper
(section 2-2). The induced gate noise is a parallel current rising as f^2,
which through Ct acts as a white series source, and its correlation with
the channel noise is taken at full magnitude (sign ignored, so it only adds),
as in the Pavia course on CMOS preamplifiers.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

# ---------------------------------------------------------------- constants
Q_E     = 1.602e-19
K_B     = 1.380649e-23
EULER   = 2.718
TEMP_K  = 300.15

TAU     = 500e-9        # CR-RC peaking time
C_DET   = 5.0e-12       # detector 3 pF plus 2 pF wiring
C_F     = 0.1e-12
I_LEAK  = 1e-9
R_F     = 15.5e6        # small-signal Rf at tt, from the csa_loop bench
I_DRAIN = 335e-6        # fold sink 350 uA less the 15 uA cascode branch
FINGER  = 10e-6
SIG_HZ  = 1e3           # PSP reports the induced gate noise at 1 kHz

CHOSEN_LENGTH = 0.3e-6
CHOSEN_WIDTH  = 1040e-6

WIDTHS_UM = [20, 40, 60, 80, 100, 150, 200, 300, 400, 640, 800, 1040, 1200, 1600, 2400]
FIELDS    = ["gm", "cgg", "gds", "sid", "sig", "cigid", "sfl", "vgs"]

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS   = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"


# ---------------------------------------------------------------- simulation
def deck(length, widths_um):
    lines = [
        "input pmos sweep",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        ".param wp=10u ngp=1",
        "vdd vdd 0 1.2",
        f"xm1 g g vdd vdd sg13_lv_pmos w={{wp}} l={length} ng={{ngp}}"
        " as={0.19*wp} ad={0.19*wp} ps={wp} pd={wp}",
        f"ib g 0 {I_DRAIN}",
        ".control",
        "set num_threads=1",
        "option temp=27",
    ]
    for w in widths_um:
        fingers = max(1, int(round(w * 1e-6 / FINGER)))
        lines += [f"alterparam wp={w}u", f"alterparam ngp={fingers}", "reset", "op"]
        probes = " ".join(f"@n.xm1.nsg13_lv_pmos[{f}]" for f in FIELDS)
        lines += [f"echo point {w}", f"print {probes}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_sweep(length, widths_um):
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found")
    with tempfile.TemporaryDirectory() as work:
        init = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(init, os.path.join(work, ".spiceinit"))
        with open(os.path.join(work, "sweep.sp"), "w") as handle:
            handle.write(deck(length, widths_um))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        sys.exit(f"ngspice failed:\n{text[-2000:]}")
    return parse(text, widths_um)


def parse(text, widths_um):
    points = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"^point (\S+)", line.strip())
        if match:
            current = float(match.group(1))
            points[current] = {}
            continue
        match = re.match(r"^@n\.xm1\.nsg13_lv_pmos\[(\w+)\]\s*=\s*(\S+)", line.strip())
        if match and current is not None:
            points[current][match.group(1)] = float(match.group(2))
    rows = []
    for w in widths_um:
        values = points.get(float(w), {})
        missing = [f for f in FIELDS if f not in values]
        if missing:
            sys.exit(f"no value for {missing} at W = {w} um")
        rows.append(dict(values, w=w * 1e-6))
    return rows


# ---------------------------------------------------------------- ENC terms
def enc_terms(p):
    c_total = C_DET + C_F + p["cgg"]
    gm = p["gm"]
    sig = p["sig"] / SIG_HZ ** 2
    white = EULER ** 2 / 8
    terms = {
        "thermal":   white * p["sid"] / gm ** 2 * c_total ** 2 / TAU,
        "gate":      white * sig / (4 * np.pi ** 2 * TAU),
        "corr":      white * abs(p["cigid"]) * np.sqrt(p["sid"] * sig) * c_total
                     / (np.pi * gm * TAU),
        "flicker":   EULER ** 2 / 2 * p["sfl"] / gm ** 2 * c_total ** 2,
        "feedback":  white * 4 * K_B * TEMP_K / R_F * TAU,
        "leakage":   white * 2 * Q_E * I_LEAK * TAU,
    }
    enc = {name: np.sqrt(value) / Q_E for name, value in terms.items()}
    enc["total"] = np.sqrt(sum(terms.values())) / Q_E
    for name, value in enc.items():
        if not np.isfinite(value):
            sys.exit(f"{name} term is not finite")
    return enc


def table(rows, title):
    names = ["thermal", "gate", "corr", "flicker", "feedback", "leakage", "total"]
    print(title)
    print(f"{'W um':>7} {'gm mS':>7} {'Cgg pF':>7} " + " ".join(f"{n:>8}" for n in names))
    results = []
    for p in rows:
        enc = enc_terms(p)
        results.append(enc)
        print(f"{p['w'] * 1e6:7.0f} {p['gm'] * 1e3:7.2f} {p['cgg'] * 1e12:7.2f} "
              + " ".join(f"{enc[n]:8.1f}" for n in names))
    return results


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--length", default="2u", help="channel length of the sweep")
    parser.add_argument("--plot", help="PNG of ENC against W, if matplotlib is installed")
    args = parser.parse_args()

    rows = run_sweep(args.length, WIDTHS_UM)
    results = table(rows, f"ENC in e rms at L = {args.length}, Id = {I_DRAIN * 1e6:.0f} uA, "
                          f"Rf = {R_F / 1e6:.0f} MOhm, tt 27 C")
    totals = np.array([r["total"] for r in results])
    best = int(np.argmin(totals))
    print(f"optimum W = {WIDTHS_UM[best]} um, ENC = {totals[best]:.1f} e, "
          f"Cgg = {rows[best]['cgg'] * 1e12:.2f} pF")

    chosen = run_sweep(f"{CHOSEN_LENGTH * 1e6:g}u", [CHOSEN_WIDTH * 1e6])
    print()
    table(chosen, f"chosen device W = {CHOSEN_WIDTH * 1e6:.0f} um, "
                  f"L = {CHOSEN_LENGTH * 1e6:g} um")

    if args.plot:
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        except ImportError:
            print("matplotlib not installed, no plot written")
            return 0
        plt.semilogx(WIDTHS_UM, totals, marker="o")
        plt.xlabel("W (um)")
        plt.ylabel("ENC (e rms)")
        plt.savefig(args.plot, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
