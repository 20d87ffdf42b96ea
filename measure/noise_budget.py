# ----------------------------------------------------------------------------
# noise_budget.py  ENC budget by source from A/B runs of the enc bench
# ----------------------------------------------------------------------------
"""ENC of each noise source of the front end, from A/B pairs of enc runs.

Usage: python3 measure/noise_budget.py [--corners tt,slow_cold,fast_hot] [--jobs 3]

Each term is taken from two runs of the enc bench at the same corner: the
design as drawn, and a copy in which that source is made noiseless (its
transistors switched to a copy of the kit model with every noise parameter
at zero, or a large ideal capacitor on a bias line). The term is the
quadrature difference of the two circuit figures. The later stages are
taken directly from a run with the whole CSA and bias block noiseless, and
the leakage shot term is the enc script's own.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "noise")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
CELLS = ["bias", "csa_core", "csa_bias", "inject", "shaper", "pdh", "ramp", "comparator"]

# PSP thermal, flicker and induced-gate noise switches and factors
NOISE_PARAMETERS = ["fnto", "fntexcl", "fntedgeo", "nfalw", "nfblw", "nfclw",
                    "nfaedgelw", "nfbedgelw", "nfcedgelw", "swign"]

ALL = "*"

# ---------------------------------------------------------------- terms
# (name, {cell: {flavour: [instances]}}, {cell: [nodes with an ideal capacitor]})
def quiet(**cells):
    return {cell: {"quiet": patterns} for cell, patterns in cells.items()}


TERMS = [
    ("input device, channel",   quiet(csa_core=["XMIN"]), {}),
    ("input device, gate current", {"csa_core": {"nogate": ["XMIN"]}}, {}),
    ("fold sink",               quiet(csa_core=["XMNS", "XRSS"]), {}),
    ("cascodes and booster",    quiet(csa_core=["XMNC", "XMNG", "XMPN", "XRPN", "XMPC"]), {}),
    ("PMOS load",               quiet(csa_core=["XMPL", "XRPL"]), {}),
    ("Mf",                      quiet(csa_core=["XMF*"]), {}),
    ("Mf replica and sink",     quiet(csa_core=["XMR*"], csa_bias=["XMM*"]), {}),
    ("sink gate line SG",       {}, {"csa_bias": ["SG"]}),
    ("load gate line PB",       {}, {"csa_bias": ["PB"]}),
    ("cascode gate line CP",    {}, {"csa_bias": ["CP"]}),
    ("Mf well line NW",         {}, {"csa_bias": ["NW"]}),
    ("reset switch and clamp",  quiet(csa_core=["XMNR*", "XMPR*", "XMCL"]), {}),
    ("reset-time switches",     quiet(csa_bias=["XMVS", "XMVR", "XMSFB", "XMSFP", "XMPBB"]), {}),
    ("other core gate currents", {"csa_core": {"nogate": ["XMN*", "XMP*", "XMF*", "XMR*"]}}, {}),
    ("bias block",              quiet(bias=[ALL]), {}),
    ("injection cell",          quiet(inject=[ALL]), {}),
]
LATER = ("shaper and PDH", {"csa_core": {"silent": [ALL]}, "csa_bias": {"quiet": [ALL]},
                            "bias": {"quiet": [ALL]}, "inject": {"quiet": [ALL]}}, {})


class BudgetError(RuntimeError):
    pass


# ---------------------------------------------------------------- quiet models
def quiet_parameters(text, parameters=NOISE_PARAMETERS):
    """The kit's parameter file with the given parameters set to zero."""
    pattern = re.compile(r"\b(%s)(\s*=\s*)('[^']*'|\S+)" % "|".join(parameters), re.IGNORECASE)
    count = 0

    def zero(match):
        nonlocal count
        count += 1
        return f"{match.group(1)}{match.group(2)}0.0"

    quiet = pattern.sub(zero, text)
    if count == 0:
        raise BudgetError(f"none of {parameters} found in the kit's MOS parameter file")
    return quiet


def quiet_library(models=MODELS):
    """Noiseless copies of the kit's sg13_lv MOS (a library) and rppd (a subcircuit).

    The resistor copy goes into each cell that uses it, because signoff
    looks for every subcircuit of a cell in the cell's own file.
    """
    with open(os.path.join(models, "sg13g2_moslv_mod.lib")) as handle:
        mod = handle.read()
    with open(os.path.join(models, "sg13g2_moslv_parm.lib")) as handle:
        parm = handle.read()
    out = ["* copies of the kit's sg13_lv MOS, written by measure/noise_budget.py",
           "* _quiet: no channel or flicker noise; _nogate: no gate current; _silent: neither"]
    flavours = (("quiet", NOISE_PARAMETERS), ("nogate", ["swigate"]), ("silent", NOISE_PARAMETERS + ["swigate"]))
    for flavour, parameters in flavours:
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            match = re.search(r"^\.subckt %s .*?^\.ends" % device, mod, re.MULTILINE | re.DOTALL)
            if not match:
                raise BudgetError(f"{device} not found in the kit's MOS library")
            body = match.group(0).replace(f".subckt {device} ", f".subckt {device}_{flavour} ", 1)
            if ".include sg13g2_moslv_parm.lib" not in body:
                raise BudgetError(f"{device} does not include its parameter file")
            out.append(body.replace(".include sg13g2_moslv_parm.lib", quiet_parameters(parm, parameters)))
    with open(os.path.join(models, "resistors_mod.lib")) as handle:
        resistors = handle.read()
    match = re.search(r"^\.subckt rppd .*?^\.ends rppd", resistors, re.MULTILINE | re.DOTALL)
    if not match or "\n.model res_rppd r3_cmc\n" not in match.group(0):
        raise BudgetError("rppd not found in the kit's resistor library")
    body = match.group(0).replace(".subckt rppd ", ".subckt rppd_quiet ", 1)
    body = body.replace(".ends rppd", ".ends rppd_quiet").replace(" res_rppd ", " res_rppd_quiet ")
    quiet_resistor = body.replace("\n.model res_rppd_quiet r3_cmc\n", "\n.model res_rppd_quiet r3_cmc\n+sw_noise=0\n")
    if "+sw_noise=0" not in quiet_resistor:
        raise BudgetError("could not switch off the rppd model's noise")
    return "\n".join(out) + "\n", quiet_resistor + "\n"


# ---------------------------------------------------------------- variants
def instance_matches(name, patterns):
    for pattern in patterns:
        if pattern == ALL or name.upper() == pattern.upper():
            return True
        if pattern.endswith("*") and name.upper().startswith(pattern[:-1].upper()):
            return True
    return False


def quiet_cell(text, patterns, flavour="quiet"):
    """Switch every matching MOS (and, when quiet, rppd) instance to a model copy."""
    lines = text.splitlines()
    changed = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if not instance_matches(fields[0], patterns):
            continue
        models = ("sg13_lv_nmos", "sg13_lv_pmos") + (("rppd",) if flavour != "nogate" else ())
        for model in models:
            if model in fields:
                suffix = "quiet" if model == "rppd" else flavour
                lines[index] = re.sub(r"\b%s\b" % model, f"{model}_{suffix}", line)
                changed += 1
    if changed == 0:
        raise BudgetError(f"no MOS instance matches {patterns}")
    return "\n".join(lines) + "\n"


def add_capacitors(text, nodes):
    """A 10 nF ideal capacitor from each node to VSS, before the cell's .ends."""
    lines = text.splitlines()
    for index in range(len(lines) - 1, -1, -1):
        if lines[index].lower().startswith(".ends"):
            extra = [f"cnoise_{node.lower()} {node} VSS 10n" for node in nodes]
            return "\n".join(lines[:index] + extra + lines[index:]) + "\n"
    raise BudgetError("cell has no .ends")


def write_variant(name, quiet, capacitors, corners, quiet_resistor=""):
    folder = os.path.join(BUILD, name)
    os.makedirs(folder, exist_ok=True)
    for cell in CELLS:
        with open(os.path.join(ROOT, "circuits", cell + ".spice")) as handle:
            text = handle.read()
        for flavour, patterns in quiet.get(cell, {}).items():
            text = quiet_cell(text, patterns, flavour)
        if cell in capacitors:
            text = add_capacitors(text, capacitors[cell])
        if "rppd_quiet" in text:
            text += quiet_resistor
        with open(os.path.join(folder, cell + ".spice"), "w") as handle:
            handle.write(text)
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"']
    for corner in corners:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    relative = os.path.relpath(folder, ROOT)
    lines += [
        "[models]",
        'no_liberty = "noise budget variant"',
        "[library]",
        "cells = [%s]" % ", ".join(f'"{cell}"' for cell in CELLS),
        f'schematic = "{relative}/{{cell}}.spice"',
        "[spice]",
        'init = ["set num_threads=1"]',
        'options = "method=gear reltol=1e-4"',
        f'include = ["{os.path.relpath(os.path.join(BUILD, "quiet.lib"), ROOT)}"]',
        "[[bench]]",
        'name = "enc"',
        'deck = "benches/enc.sp"',
        'post = "python3 benches/enc_post.py"',
    ]
    config = os.path.join(BUILD, f"noise_{name}.toml")
    with open(config, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return config


# ---------------------------------------------------------------- runs
def parse_enc(output, corner):
    match = re.search(r"^enc %s: (.*)$" % re.escape(corner), output, re.MULTILINE)
    if not match:
        raise BudgetError(f"no enc figures at {corner}")
    figures = {}
    for item in match.group(1).split(","):
        key, _, value = item.strip().partition("=")
        figures[key] = float(value)
    for key in ("enc_e", "enc_circuit_e", "enc_shot_e"):
        if key not in figures or not math.isfinite(figures[key]):
            raise BudgetError(f"{key} missing at {corner}")
    return figures


def run(config, corner):
    """Figures of one enc run, or None where its operating point or post failed."""
    out = os.path.join(os.path.dirname(config), "runs", os.path.basename(config)[:-5] + "." + corner)
    result = subprocess.run(["signoff", "sim", config, "enc", "--corner", corner, "--out", out],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return None
    with open(os.path.join(out, "spec", "enc", corner, "run.log")) as handle:
        if "source stepping failed" in handle.read():
            return None
    return parse_enc(result.stdout, corner)


def quadrature(total, without):
    """Share of one source: sqrt(total^2 - without^2), negative if the run rose."""
    if total is None or without is None:
        return math.nan
    difference = total * total - without * without
    return math.copysign(math.sqrt(abs(difference)), difference)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()

    with open(os.path.join(ROOT, "signoff", "popsca.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner for corner in limits["corner"] if corner["name"] in arguments.corners.split(",")]
    if len(corners) != len(arguments.corners.split(",")):
        raise BudgetError(f"unknown corner in {arguments.corners}")

    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)
    mos, resistor = quiet_library()
    with open(os.path.join(BUILD, "quiet.lib"), "w") as handle:
        handle.write(mos)

    variants = {"design": write_variant("design", {}, {}, corners)}
    for name, quiet, capacitors in TERMS + [LATER]:
        variants[name] = write_variant(re.sub(r"\W+", "_", name), quiet, capacitors, corners, resistor)

    names = [corner["name"] for corner in corners]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for variant, config in variants.items():
            for corner in names:
                jobs[(variant, corner)] = pool.submit(run, config, corner)
        figures = {key: job.result() for key, job in jobs.items()}
    if any(figures[("design", corner)] is None for corner in names):
        raise BudgetError("the enc run of the design itself failed")

    def circuit(variant, corner):
        found = figures[(variant, corner)]
        return None if found is None else found["enc_circuit_e"]

    rows = []
    for name, _, _ in TERMS:
        rows.append((name, [quadrature(circuit("design", c), circuit(name, c)) for c in names]))
    rows.append((LATER[0], [circuit(LATER[0], c) or math.nan for c in names]))
    rows.append(("leakage shot (1 nA)", [figures[("design", c)]["enc_shot_e"] for c in names]))
    listed = [math.sqrt(sum(max(row[1][i], 0) ** 2 for row in rows[:-1] if not math.isnan(row[1][i])))
              for i in range(len(names))]
    rows.append(("circuit, sum of the terms", listed))
    design = [figures[("design", c)]["enc_circuit_e"] for c in names]
    rows.append(("circuit, design run", design))
    # what the terms leave unexplained, which correlated sources also land in
    rows.append(("circuit, not attributed", [quadrature(total, part) for total, part in zip(design, listed)]))
    rows.append(("enc_e, design run", [figures[("design", c)]["enc_e"] for c in names]))

    width = max(len(row[0]) for row in rows)
    report = [f"{'term (e rms)':<{width}}  " + "  ".join(f"{c:>10}" for c in names)]
    for name, values in rows:
        report.append(f"{name:<{width}}  " + "  ".join(
            f"{v:10.1f}" if not math.isnan(v) else f"{'failed':>10}" for v in values))
    report.append("A failed entry is a variant whose operating point did not converge; its term is not counted.")
    report.append("The schematic of csa_core is used, because each term names its devices.")
    text = "\n".join(report)
    print(text)
    with open(os.path.join(BUILD, "budget.txt"), "w") as handle:
        handle.write(text + "\n")


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        sys.exit(f"noise_budget: {error}")
