# ----------------------------------------------------------------------------
# model_run.py  block runs, channel model and transistor comparison
# ----------------------------------------------------------------------------
"""Command bench of the channel model.

Usage: python3 benches/model_run.py model|seeds|trim|ends|logic

Every mode simulates the blocks of its corner and sample
(benches/model_blocks.sp) and writes the model's parameters. Then:
  model  calibrates the model, converts 4 fC after calibration and at trim
         16, and sweeps the charge from 0.5 to 7.5 fC for the INL;
  seeds  calibrates the model once for each of CAL_SEEDS noise seeds, and
         gives the worst error of the calibrated code and the count beyond
         3 %;
  trim   calibrates the model, converts 4 fC on the transistors at the trim
         it chose, and compares the two codes;
  ends   converts 0.5 fC and 7.5 fC at trim 16 on the model and on the
         transistors, each charge in a whole-channel run of its own; the two
         runs go side by side with the block runs;
  logic  runs the self-checking controller testbench on the model.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import characterise, ngspice  # noqa: E402
from measure.enc import DataError, read_noise  # noqa: E402

MODEL_SOURCES = ("rtl/popsca_ctrl.sv", "model/popsca_model.sv", "model/popsca_model_tb.sv")
LOGIC_SOURCES = ("rtl/popsca_ctrl.sv", "model/popsca_model.sv", "model/popsca_logic_tb.sv")
CHANNEL_DECK = "benches/channel_mid_trim.sp"
CAL_SEEDS = 200


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- block runs
def block_parameters(folder):
    # The ramp circuit is sourced by the block deck, so it is written first.
    with open(os.path.join(ROOT, "benches", "model_ramps.sp")) as handle:
        ramps = ngspice.expand(handle.read(), ROOT)
    with open(os.path.join(folder, "model_ramps.sp"), "w") as handle:
        handle.write(ramps)
    with open(os.path.join(ROOT, "benches", "model_blocks.sp")) as handle:
        deck = ngspice.expand(handle.read(), ROOT)
    ngspice.run(deck, folder, "model_blocks")
    waves = characterise.read_blocks(os.path.join(folder, "blocks.txt"))
    ramp_waves = characterise.read_ramps(os.path.join(folder, "ramps.txt"))
    noise = read_noise(os.path.join(folder, "noise.txt"))
    params = characterise.characterise(waves, ramp_waves, noise)
    characterise.write_params(params, os.path.join(folder, "model_params.txt"))
    children = os.times()
    print(f"blocks_cpu_s = {children.children_user + children.children_system:.1f}")
    for name in ("enc_e", "noise_mv", "tpeak_ns", "tauf_us", "shaper_tau_ns", "undershoot_pct",
                 "inject_fc", "trigger_mv", "trigger_delay_ns"):
        print(f"{name} = {params[name]:.4g}")
    print(f"gain_mv_per_fc = {params['sho_mv'][4] / params['charge_fc'][4]:.4g}")
    print(f"ramp_trim16_v_us = {ramp_slope(params, 16):.4g}")
    print(f"ramp_trim0_pct = {100 * ramp_slope(params, 0) / ramp_slope(params, 16):.4g}")
    print(f"ramp_trim31_pct = {100 * ramp_slope(params, 31) / ramp_slope(params, 16):.4g}")
    return params


def ramp_slope(params, code):
    """Mean slope in V/us from 0.4 V to 0.8 V."""
    levels = characterise.RAMP_LEVELS
    times = params["ramp_time_ns"][code]
    low, high = list(levels).index(0.4), list(levels).index(0.8)
    if times[low] < 0 or times[high] < 0:
        raise BenchError(f"the trim-{code} ramp does not reach 0.8 V")
    return 0.4 / (times[high] - times[low]) * 1e3


# ---------------------------------------------------------------- model runs
def run_model(folder, arguments, sources=MODEL_SOURCES, image_name="model.vvp"):
    """Model testbench with plusargs; its figure lines as a dict."""
    image = os.path.join(folder, image_name)
    if not os.path.exists(image):
        sources = [os.path.join(ROOT, name) for name in sources]
        build = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", image, *sources],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    params = os.path.join(folder, "model_params.txt")
    seed = os.environ.get("SIGNOFF_SEED", "1")
    result = subprocess.run(["vvp", "-n", image, f"+params={params}", f"+seed={seed}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    tag = "_".join(argument.lstrip("+").replace("=", "_") for argument in arguments) or "run"
    with open(os.path.join(folder, f"model_{tag}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = ngspice.figures(result.stdout)
    if result.returncode != 0 or "model_done" not in found:
        raise BenchError(f"model run {' '.join(arguments)} failed:\n{result.stdout[-2000:]}{result.stderr}")
    return found


# ---------------------------------------------------------------- transistor runs
def channel_deck(trim, charge_fc):
    """The whole-channel deck at TRIM_SET with its charge, for the run folder."""
    with open(os.path.join(ROOT, CHANNEL_DECK)) as handle:
        text = handle.read()
    settings = {"trimset": f"{trim:d}", "charge": f"{charge_fc:g}f"}
    for key, value in settings.items():
        text, count = re.subn(rf"^\.param {key}\s*=.*$", f".param {key} = {value}", text,
                              count=1, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{CHANNEL_DECK} has no '.param {key}' line")
    return ngspice.command_deck(text, ROOT)


def channel_figures(found, name, trim):
    """A whole-channel run's figures, once its code and trim are read."""
    for key in ("code", "trim"):
        if key not in found:
            raise BenchError(f"{name}: no {key} figure")
    if int(found["trim"]) != trim:
        raise BenchError(f"{name}: the channel ran at trim {found['trim']:g}, not {trim}")
    return found


def channel_code(folder, name, trim, charge_fc):
    """Whole-channel run on the transistors at TRIM_SET; its figures."""
    return channel_figures(ngspice.run(channel_deck(trim, charge_fc), folder, name), name, trim)


def channel_folder(folder, tag):
    """A folder of its own beside the run folder, with the same header, cells and .spiceinit,
    because the channel deck writes its records under fixed names."""
    own = os.path.join(folder, tag)
    os.makedirs(own, exist_ok=True)
    for name in ("header.spice", "cells.spice", ".spiceinit"):
        shutil.copy(os.path.join(folder, name), own)
    return own


# ---------------------------------------------------------------- modes
def mode_model(folder):
    block_parameters(folder)
    found = run_model(folder, ["+mode=model"])
    for key in ("cal_trim", "cal_pinned", "code_cal", "code_mid", "cal_error_pct",
                "untrimmed_error_pct", "inl_lsb", "dnl_lsb", "inl_codes"):
        print(f"{key} = {found[key]:g}")


def mode_seeds(folder):
    block_parameters(folder)
    found = run_model(folder, ["+mode=seeds", f"+seeds={CAL_SEEDS}"])
    if found["cal_seeds"] != CAL_SEEDS:
        raise BenchError(f"the seed sweep ran {found['cal_seeds']:g} seeds, not {CAL_SEEDS}")
    for key in ("cal_seeds", "cal_error_worst_pct", "cal_beyond_count", "cal_worst_seed",
                "cal_trim_least", "cal_trim_most"):
        print(f"{key} = {found[key]:g}")


def mode_trim(folder):
    block_parameters(folder)
    found = run_model(folder, ["+mode=calibrate"])
    trim = int(found["cal_trim"])
    print(f"cal_trim = {trim}")
    print(f"cal_pinned = {found['cal_pinned']:g}")
    model = run_model(folder, ["+mode=code", f"+trim={trim}", "+charge=4.0"])
    channel = channel_code(folder, "channel_trim", trim, 4.0)
    print(f"code = {channel['code']:g}")
    print(f"model_code = {model['code_first']:g}")
    print(f"model_error_lsb = {abs(model['code_first'] - channel['code']):g}")
    print(f"power_mw = {channel['power_mw']:.4g}")


def mode_ends(folder):
    # The two whole-channel runs start first, one thread each, and the block
    # runs and the model go on beside them.
    ends = (("low", 0.5), ("high", 7.5))
    started = []
    try:
        for tag, charge in ends:
            started.append(ngspice.start(channel_deck(16, charge), channel_folder(folder, tag), f"channel_ends_{tag}"))
        block_parameters(folder)
        models = {tag: run_model(folder, ["+mode=code", "+trim=16", f"+charge={charge}"]) for tag, charge in ends}
        channels = {tag: channel_figures(ngspice.finish(run), f"channel_ends_{tag}", 16)
                    for (tag, _), run in zip(ends, started)}
    finally:
        for process, _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    for tag, _ in ends:
        print(f"code_{tag} = {channels[tag]['code']:g}")
        print(f"model_code_{tag} = {models[tag]['code_first']:g}")
        print(f"model_error_{tag}_lsb = {abs(models[tag]['code_first'] - channels[tag]['code']):g}")


def mode_logic(folder):
    block_parameters(folder)
    found = run_model(folder, ["+mode=logic"], LOGIC_SOURCES, "logic.vvp")
    print(f"failures = {found['failures']:g}")
    print(f"checks = {found['checks']:g}")


MODES = {"model": mode_model, "seeds": mode_seeds, "trim": mode_trim, "ends": mode_ends, "logic": mode_logic}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit("usage: model_run.py " + "|".join(MODES))
    folder, header, netlist = ngspice.signoff_environment()
    with open(netlist) as handle:
        ngspice.prepare(folder, header, handle.read())
    MODES[sys.argv[1]](folder)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.RunError, DataError, BenchError, OSError, KeyError) as error:
        sys.exit(f"model_run: {error}")
