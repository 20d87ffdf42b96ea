# ----------------------------------------------------------------------------
# enc_post.py  ENC figures from the enc bench's noise and pulse
# ----------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import enc  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--leakage", type=float, default=1e-9)
    parser.add_argument("--start", type=float, default=1e-6)
    arguments = parser.parse_args()
    if not arguments.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")

    frequency, onoise, inoise = enc.read_noise(os.path.join(arguments.dir, "noise.txt"))
    time, output, current = enc.read_pulse(os.path.join(arguments.dir, "pulse.txt"))
    peak, charge = enc.peak_per_electron(time, output, current, arguments.start)
    total, circuit, shot = enc.enc_electrons(frequency, onoise, inoise, arguments.leakage, peak)

    print(f"enc_e = {total:.2f}")
    print(f"enc_circuit_e = {circuit:.2f}")
    print(f"enc_shot_e = {shot:.2f}")
    print(f"peak_uv_per_e = {peak * 1e6:.4f}")
    print(f"test_charge_fc = {charge * 1e15:.4f}")


if __name__ == "__main__":
    main()
