# ----------------------------------------------------------------------------
# datasheet.py  fills the datasheet's figures from a signoff run
# ----------------------------------------------------------------------------
"""Writes doc/datasheet.rst from doc/datasheet.rst.in.

Usage: python3 doc/datasheet.py --run TEXT --trigger DIR [--project DIR] [--log FILE]
                                [--readme README.md]

DIR is the project whose `make test` made the runs (default: this one): its
build/signoff/ holds the run folders and reports of `signoff run`, its
signoff/ the rows and the pending list, and FILE (default DIR/build.log)
the output of `make test`, for the testbench counts. TEXT names that run in
the datasheet ("the CI run of commit ..."). No row uses the trigger_noise
bench, so `signoff run` leaves it out; DIR is the --out folder of
`signoff sim signoff/popsca.toml trigger_noise --corner tt,slow_cold,fast_hot`.
Every figure is read from the run folders; a field, folder or figure that
is not found stops the script.
"""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.ngspice import figures as read_figures  # noqa: E402

TEMPLATE = os.path.join(ROOT, "doc", "datasheet.rst.in")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.rst")
ENC_RECORD = os.path.join(ROOT, "doc", "enc_vs_cdet.rst")
SEEDS_RECORD = os.path.join(ROOT, "doc", "cal_seeds.rst")
CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLES = 8
CLOCK_NS = 10.0

# the view of a row's figure, by bench; the rest are decks on the extracted core
VIEWS = {
    "model": "model",
    "cal_seeds": "model",
    "logic": "RTL and model",
    "reset": "RTL",
    "flow": "flow",
    "channel_ends": "extracted and model",
}
FIGURE_VIEWS = {
    "channel_trim.code": "extracted",
    "channel_trim.model_error_lsb": "extracted and model",
    "channel_mid_trim.power_with_controller_mw": "extracted and flow",
}
# The power row's figure holds the analog supplies alone, so its line gives
# the channel with its controller from the own row, with the row's own
# figure beside it.
WITH_CONTROLLER = {"power": "power_with_controller"}


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading
class Run:
    """The folders and reports of one signoff run."""

    def __init__(self, project, log, trigger):
        self.project = project
        self.folder = os.path.join(project, "build", "signoff", "popsca")
        self.trigger = trigger
        self.values = self._values(os.path.join(self.folder, "spec", "values.csv"))
        self.csa = self._json(os.path.join(project, "build", "signoff", "csa", "report.json"))
        with open(log) as handle:
            self.log = handle.read()
        self.cache = {}

    @staticmethod
    def _json(path):
        if not os.path.exists(path):
            raise DatasheetError(f"no report {path}")
        with open(path) as handle:
            return json.load(handle)

    @staticmethod
    def _values(path):
        if not os.path.exists(path):
            raise DatasheetError(f"no table of values {path}")
        rows = {}
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                rows.setdefault(entry["row"], []).append(
                    (entry["where"], float(entry["value"]), entry["netlist"]))
        return rows

    def figures(self, bench, point):
        """Every 'name = number' that one run of a bench printed."""
        key = (bench, point)
        if key not in self.cache:
            folder = os.path.join(self.spec(bench), bench, point)
            logs = [os.path.join(folder, name) for name in ("command.log", "run.log", "post.log")]
            found = {}
            for path in logs:
                if os.path.exists(path):
                    with open(path) as handle:
                        found |= read_figures(handle.read())
            if not found:
                raise DatasheetError(f"no figures in {folder}")
            self.cache[key] = found
        return self.cache[key]

    def spec(self, bench):
        if bench == "trigger_noise":
            return os.path.join(self.trigger, "spec")
        if bench == "cf":
            return os.path.join(self.project, "build", "signoff", "csa", "spec")
        return os.path.join(self.folder, "spec")

    def figure(self, bench, name, point):
        found = self.figures(bench, point)
        if name not in found:
            raise DatasheetError(f"{bench} printed no {name} at {point}")
        return found[name]

    def points(self, bench):
        """The names of a bench's run folders (corners and samples)."""
        found = {os.path.basename(path) for path in glob.glob(os.path.join(self.spec(bench), bench, "*"))
                 if os.path.isdir(path)}
        if not found:
            raise DatasheetError(f"no run folder of bench {bench}")
        return found

    def only_point(self, bench):
        points = self.points(bench)
        if len(points) != 1:
            raise DatasheetError(f"bench {bench} has {len(points)} run folders, not one")
        return points.pop()


def rows_of(path, section="spec"):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get(section, [])


def pending_rows(project):
    rows = []
    with open(os.path.join(project, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                rows.append((key, reason.strip()))
    return rows


# ---------------------------------------------------------------- formatting
def number(value, digits=4):
    if value == int(value) and abs(value) < 1e5:
        return f"{int(value)}"
    return f"{value:.{digits}g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    raise DatasheetError(f"row {row['name']} has no limit")


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def table(header, lines):
    """An RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return "\n".join(out)


# ---------------------------------------------------------------- row tables
def row_line(run, row, pending):
    name = row["name"]
    found = run.values.get(name, [])
    unit = f" {row['unit']}" if row.get("unit") else ""
    cells = []
    for corner in CORNERS:
        at = [value for where, value, _ in found if where.split()[0] == corner]
        if not at:
            cells.append("")
        elif len(at) == 1:
            cells.append(number(at[0]))
        else:
            cells.append(f"{number(min(at))} to {number(max(at))}")
    bench = row["figure"].split(".")[0]
    view = FIGURE_VIEWS.get(row["figure"], VIEWS.get(bench))
    if view is None:
        # every deck that a row uses holds the CSA core, which signoff takes
        # from its layout; the other cells are schematic
        view = "extracted"
    if not found:
        status = "not measured"
    elif all(within(row, value) for _, value, _ in found):
        status = "met"
    else:
        status = "missed"
    if row.get("stretch"):
        status = f"stretch, {status}"
    elif status != "met" and f"popsca:spec:{name}" in pending:
        status += ", pending"
    label = name + (f" ({row['samples']} samples)" if row.get("samples") else "")
    return [label, limit_text(row) + unit, *cells, view, status]


def with_controller(line, own_line, row):
    """The power row's line with the own row's figures and status."""
    label, limit, *cells, _, _ = line
    _, _, *own_cells, own_view, own_status = own_line
    shown = [f"{own} (analog {alone})" if own and alone else own for own, alone in zip(own_cells, cells)]
    return [f"{label}, channel with controller ({WITH_CONTROLLER[row['name']]})", limit, *shown,
            own_view, own_status]


def row_lines(run, rows, pending, own_rows):
    own_rows = {row["name"]: row for row in own_rows}
    lines = []
    for row in rows:
        line = row_line(run, row, pending)
        if row["name"] in WITH_CONTROLLER:
            own = own_rows[WITH_CONTROLLER[row["name"]]]
            if own["max"] != row["max"]:
                raise DatasheetError(f"{own['name']} and {row['name']} have different limits")
            line = with_controller(line, row_line(run, own, pending), row)
        lines.append(line)
    return lines


def row_table(run, rows, pending, own_rows):
    header = ["row", "limit", *CORNERS, "view", "status"]
    return table(header, row_lines(run, rows, pending, own_rows))


def markdown_rows(run, rows, pending, own_rows):
    lines = [["row", "limit", *CORNERS, "view", "status"]]
    lines += row_lines(run, rows, pending, own_rows)
    text = ["| " + " | ".join(lines[0]) + " |", "|---" * len(lines[0]) + "|"]
    return "\n".join(text + ["| " + " | ".join(line) + " |" for line in lines[1:]])


README_START = "<!-- The two tables below are written by doc/datasheet.py --readme; do not edit them by hand. -->"
README_END = "<!-- end of the tables written by doc/datasheet.py -->"


def write_readme(path, run, spec_rows, own_rows, pending):
    with open(path) as handle:
        text = handle.read()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} has not one pair of table markers")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    tables = (f"{README_START}\n\nThe specification's rows:\n\n{markdown_rows(run, spec_rows, pending, own_rows)}"
              f"\n\nThe project's own rows:\n\n{markdown_rows(run, own_rows, pending, own_rows)}\n\n{README_END}")
    with open(path, "w") as handle:
        handle.write(head + tables + tail)
    print(f"wrote the tables of {path}")


# ---------------------------------------------------------------- figure tables
def corner_lines(run, entries, corners=CORNERS):
    """entries: (label, bench, figure, view); one cell for each corner."""
    lines = []
    for label, bench, name, view in entries:
        ran = run.points(bench)
        cells = [number(run.figure(bench, name, corner)) if corner in ran else "" for corner in corners]
        lines.append([label, *cells, view])
    return lines


def corner_table(run, entries, corners=CORNERS, first="figure"):
    return table([first, *corners, "view"], corner_lines(run, entries, corners))


DESIGN = [
    ("CSA loop crossing, armed (MHz)", "csa_loop", "ugf_mhz", "extracted"),
    ("CSA loop gain at low frequency (dB)", "csa_loop", "loop_gain_db", "extracted"),
    ("Rf, small-signal dV/dI (MOhm)", "csa_loop", "rf_mohm", "extracted"),
    ("CSA step against Q/Cf of the schematic", "peaking", "csa_step_ratio", "extracted"),
    ("shaper peak (mV/fC)", "peaking", "shaper_mv_per_fc", "extracted"),
    ("hold amplitude (mV/fC)", "peaking", "hold_mv_per_fc", "extracted"),
    ("front-end gain, endpoint fit (mV/fC)", "frontend_linearity", "endpoint_mv_per_fc", "extracted"),
    ("start-up of VGF alone (us)", "startup", "vgf_settle_us", "extracted"),
    ("idle margin of PDO against the threshold (mV)", "idle", "min_margin_mv", "extracted"),
    ("Cf of the drawn core (fF; schematic 100)", "cf", "cf_ff", "extracted, signoff/csa.toml"),
    ("Ctest of the drawn core (fF)", "cf", "ctest_ff", "extracted, signoff/csa.toml"),
]

CALIBRATION = [
    ("test charge in the block runs (fC)", "model", "inject_fc", "extracted"),
    ("ramp slope at trim 16 (V/us)", "model", "ramp_trim16_v_us", "extracted"),
    ("ramp slope at trim 0, against trim 16 (%)", "model", "ramp_trim0_pct", "extracted"),
    ("ramp slope at trim 31, against trim 16 (%)", "model", "ramp_trim31_pct", "extracted"),
    ("mean 4 fC code at trim 16", "model", "code_mid", "model"),
    ("error before trim (%)", "model", "untrimmed_error_pct", "model"),
    ("worst error after calibration over 200 seeds (%)", "cal_seeds", "cal_error_worst_pct", "model"),
    ("seeds beyond 3 %", "cal_seeds", "cal_beyond_count", "model"),
    ("least trim chosen over the seeds", "cal_seeds", "cal_trim_least", "model"),
    ("greatest trim chosen over the seeds", "cal_seeds", "cal_trim_most", "model"),
    ("trim chosen in the model bench", "model", "cal_trim", "model"),
    ("trim pinned at 0 or 31, model bench", "model", "cal_pinned", "model"),
    ("mean 4 fC code after calibration, model bench", "model", "code_cal", "model"),
    ("error after calibration, model bench (%)", "model", "cal_error_pct", "model"),
    ("trim chosen in the channel_trim bench", "channel_trim", "cal_trim", "model"),
    ("4 fC code at that trim", "channel_trim", "code", "extracted"),
    ("model's 4 fC code at that trim, noise off", "channel_trim", "model_code", "model"),
    ("model against transistors (LSB)", "channel_trim", "model_error_lsb", "extracted and model"),
]

MISMATCH = [("test charge (fC)", "inject_fc"), ("mean code at trim 16", "code_mid"),
            ("error before trim (%)", "untrimmed_error_pct"), ("trim chosen", "cal_trim"),
            ("mean code after calibration", "code_cal"), ("error after calibration (%)", "cal_error_pct")]

LINEARITY = [
    ("INL, endpoint fit (LSB)", "model", "inl_lsb", "model"),
    ("DNL (LSB)", "model", "dnl_lsb", "model"),
    ("codes in the sweep", "model", "inl_codes", "model"),
    ("front end alone, worst endpoint error (LSB)", "frontend_linearity", "max_endpoint_error_lsb", "extracted"),
    ("0.5 fC code at trim 16", "channel_ends", "code_low", "extracted"),
    ("0.5 fC code at trim 16", "channel_ends", "model_code_low", "model"),
    ("7.5 fC code at trim 16", "channel_ends", "code_high", "extracted"),
    ("7.5 fC code at trim 16", "channel_ends", "model_code_high", "model"),
]

MODEL = [
    ("ENC, estimate from .noise (e)", "enc_e"), ("noise at the hold, estimate (mV rms)", "noise_mv"),
    ("peaking time (ns)", "tpeak_ns"), ("CSA decay tauf (us)", "tauf_us"),
    ("shaper time constant (ns)", "shaper_tau_ns"), ("undershoot (%)", "undershoot_pct"),
    ("hold gain at 4 fC (mV/fC)", "gain_mv_per_fc"), ("test charge (fC)", "inject_fc"),
    ("trigger level above baseline (mV)", "trigger_mv"), ("trigger delay (ns)", "trigger_delay_ns"),
    ("ramp slope at trim 16 (V/us)", "ramp_trim16_v_us"), ("CPU time of the block runs (s)", "blocks_cpu_s", ""),
]

TRIGGER_LEVELS_MV = ("10", "12.5", "15", "17.5", "20", "25")


def mismatch_table(run):
    points = [f"tt_sample_{k}" for k in range(1, SAMPLES + 1)]
    lines = []
    for point in points:
        lines.append([point.split("_")[-1], *(number(run.figure("model", name, point)) for _, name in MISMATCH)])
    return table(["sample", *(label for label, _ in MISMATCH)], lines)


def trigger_table(run):
    entries = [("noise at the comparator input (mV rms)", "sigma_mv"), ("Rice frequency (kHz)", "f0_khz"),
               ("trip point above the baseline (mV)", "threshold_mv"), ("rate at the trip point (1/s)", "rate_hz")]
    entries += [(f"rate with the trip point {level} mV above the baseline (1/s)",
                 "rate_hz_" + level.replace(".", "p") + "mv") for level in TRIGGER_LEVELS_MV]
    return corner_table(run, [(label, "trigger_noise", name, "extracted") for label, name in entries])


SUPPLY = [
    ("1 mV fall on VDD, largest movement (LSB)", "supply_rejection", "psr_vdd_lsb", "extracted"),
    ("1 mV fall on VDD, SHO's baseline (mV)", "supply_rejection", "vdd_sho_move_mv", "extracted"),
    ("1 mV fall on VDD, held level (mV)", "supply_rejection", "vdd_hold_move_mv", "extracted"),
    ("10 mV fall on DVDD, largest movement (LSB)", "supply_rejection", "psr_dvdd_lsb", "extracted"),
    ("1 mV fall on AVDD_IN, as charge (fC/mV)", "supply_rejection", "avdd_in_fc_per_mv", "extracted"),
]

ELECTRONS_PER_FC = 6241.5


def avdd_in_noise_uv(enc_e, fc_per_mv):
    """AVDD_IN noise in the shaper's band (uV rms) that grows the ENC by 10 %."""
    allowed_e = enc_e * math.sqrt(1.1 ** 2 - 1.0)
    return allowed_e / (fc_per_mv * ELECTRONS_PER_FC) * 1e3


def supply_table(run):
    lines = corner_lines(run, SUPPLY)
    ran = set(run.points("supply_rejection")) & set(run.points("enc"))
    cells = [number(avdd_in_noise_uv(run.figure("enc", "enc_e", corner),
                                     run.figure("supply_rejection", "avdd_in_fc_per_mv", corner)))
             if corner in ran else "" for corner in CORNERS]
    lines.append(["AVDD_IN noise for 10 % more ENC (uV rms)", *cells, "extracted, with the enc row"])
    return table(["figure", *CORNERS, "view"], lines)


def power_table(run):
    flow_point = run.only_point("flow")
    logic = run.figure("flow", "logic_power_mw", flow_point)
    analog = run.figure("channel_mid_trim", "power_mw", "tt")
    total = run.figure("channel_mid_trim", "power_with_controller_mw", "tt")
    lines = [["analog blocks, 4 fC conversion at trim 16", number(analog), "", "", "extracted"]]
    lines.append(["analog blocks, 4 fC conversion at the calibrated trim",
                  *(number(run.figure("channel_trim", "power_mw", corner)) for corner in CORNERS), "extracted"])
    lines.append(["controller, routed, typical library, the same conversion", number(logic), "", "",
                  "flow, gate-level activity"])
    lines.append(["channel with controller, at trim 16 (power_with_controller)", number(total), "", "",
                  "extracted and flow"])
    return table(["power (mW)", *CORNERS, "view"], lines)


def controller_parameters():
    with open(os.path.join(ROOT, "rtl", "popsca_ctrl.sv")) as handle:
        text = handle.read()
    found = {name: int(value) for name, value in re.findall(r"parameter int (\w+)\s*=\s*(\d+)", text)}
    for name in ("WAIT_CYCLES", "PDH_RST_CYCLES", "QUIET_CYCLES", "REARM_CYCLES", "WATCHDOG_CYCLES"):
        if name not in found:
            raise DatasheetError(f"rtl/popsca_ctrl.sv has no parameter {name}")
    return found


def deadtime_table():
    cycles = controller_parameters()
    # COMP falls as PDO is tied to SHO again, so the quiet count starts at once
    restore = cycles["PDH_RST_CYCLES"] + cycles["QUIET_CYCLES"] + cycles["REARM_CYCLES"]
    sync, wait, rearm, watchdog = 2, cycles["WAIT_CYCLES"], restore, cycles["WATCHDOG_CYCLES"]
    cases = [("code 128", sync + wait + 129 + rearm), ("code 254", sync + wait + 255 + rearm),
             ("saturated, ended by the watchdog", sync + wait + watchdog + rearm)]
    lines = [[label, str(count), f"{count * CLOCK_NS / 1000:.2f}"] for label, count in cases]
    return table(["conversion", "cycles from COMP's rise to re-arming, to within one", "dead time (us)"], lines)


def model_table(run):
    entries = [(entry[0], "model", entry[1], entry[2] if len(entry) > 2 else "extracted") for entry in MODEL]
    return corner_table(run, entries, first="parameter")


def flow_table(run):
    point = run.only_point("flow")
    entries = [("setup slack, slow (ns)", "setup_slack_slow_ns"), ("hold slack, slow (ns)", "hold_slack_slow_ns"),
               ("setup slack, fast (ns)", "setup_slack_fast_ns"), ("hold slack, fast (ns)", "hold_slack_fast_ns"),
               ("routing violations", "route_violations"), ("derate (%)", "derate_pct"),
               ("clock period (ns)", "period_ns"), ("cells", "cells"), ("clock gates (sg13g2_lgcp_1)", "clock_gates"),
               ("power, typical library, gate-level activity (mW)", "logic_power_mw")]
    return table(["figure", "value"], [[label, number(run.figure("flow", name, point))] for label, name in entries])


def logic_table(run):
    lines = [[f"logic bench around the model at {corner}: failures, checks",
              f"{number(run.figure('logic', 'failures', corner))}, {number(run.figure('logic', 'checks', corner))}"]
             for corner in CORNERS]
    point = run.only_point("reset")
    lines.append(["reset test in Icarus: unknown outputs, outputs checked",
                  f"{number(run.figure('reset', 'unknown_outputs', point))}, "
                  f"{number(run.figure('reset', 'outputs_checked', point))}"])
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", run.log, re.MULTILINE)
    if len(counts) != 1:
        raise DatasheetError(f"the test log holds {len(counts)} testbench counts, not one")
    lines.append(["controller testbench (tb/): passed, failed", f"{counts[0][0]}, {counts[0][1]}"])
    return table(["bench", "figures"], lines)


def record_table(path):
    """The first table of a record written by a make target, and the commit it names."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.\. list-table::\n(?:(?:   .*|)\n)+", text, re.MULTILINE)
    made = re.search(r"on commit\s+(\w+)( with uncommitted changes)?\.", text)
    if not match or not made:
        raise DatasheetError(f"{path} has no table or no commit")
    return match.group(0).rstrip("\n"), made


def pending_table(project):
    return table(["item", "reason"], [[key, reason] for key, reason in pending_rows(project)])


def csa_sentence(run):
    verdict = run.csa.get("verdict")
    checks = run.csa.get("checks", {})
    parts = [f"{name} {checks[name]['status']}" for name in ("drc", "lvs", "pex", "spec", "faults") if name in checks]
    if not verdict or not parts:
        raise DatasheetError("the report of signoff/csa.toml has no verdict or checks")
    return (f"In the same run, `signoff run signoff/csa.toml` judged the drawn core ({', '.join(parts)}) "
            f"and ended SIGNOFF {verdict}.")


def layout_size():
    import klayout.db as db
    path = os.path.join(ROOT, "build", "layout", "csa_core.gds")
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}: run make layout")
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    return f"{box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():.0f} um2"


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", required=True, help="the run's name in the datasheet")
    parser.add_argument("--trigger", required=True, help="signoff sim folder of the trigger_noise bench")
    parser.add_argument("--project", default=ROOT)
    parser.add_argument("--log")
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--readme", help="also write the two row tables into this README")
    args = parser.parse_args()
    run = Run(args.project, args.log or os.path.join(args.project, "build.log"), args.trigger)
    config = os.path.join(args.project, "signoff")
    spec_rows = rows_of(os.path.join(config, "popsca.limits.toml"))
    own_rows = rows_of(os.path.join(config, "popsca.toml"))
    # the pending list of this checkout, which may be later than the run
    pending = {key for key, _ in pending_rows(ROOT)}
    enc, made = record_table(ENC_RECORD)
    seeds, seeds_made = record_table(SEEDS_RECORD)
    fields = {
        "RUN": args.run,
        "ENC_RUN": f"The sweep ran on commit {made.group(1)}{made.group(2) or ''}.",
        "SEEDS_RUN": f"The runs were made on commit {seeds_made.group(1)}{seeds_made.group(2) or ''}.",
        "CSA_RUN": csa_sentence(run),
        "LAYOUT_SIZE": layout_size(),
        "TABLE spec": row_table(run, spec_rows, pending, own_rows),
        "TABLE own": row_table(run, own_rows, pending, own_rows),
        "TABLE design": corner_table(run, DESIGN),
        "TABLE enc": enc,
        "TABLE calibration": corner_table(run, CALIBRATION),
        "TABLE calibration_mismatch": mismatch_table(run),
        "TABLE calibration_seeds": seeds,
        "TABLE linearity": corner_table(run, LINEARITY),
        "TABLE trigger": trigger_table(run),
        "TABLE power": power_table(run),
        "TABLE supply": supply_table(run),
        "TABLE deadtime": deadtime_table(),
        "TABLE model": model_table(run),
        "TABLE flow": flow_table(run),
        "TABLE logic": logic_table(run),
        "TABLE pending": pending_table(ROOT),
    }
    with open(TEMPLATE) as handle:
        text = handle.read()
    used = set()

    def fill(match):
        key = match.group(1)
        if key not in fields:
            raise DatasheetError(f"the template asks for an unknown field @{key}@")
        used.add(key)
        return fields[key]

    text = re.sub(r"@([A-Z_]+(?: \w+)?)@", fill, text)
    if set(fields) - used:
        raise DatasheetError(f"the template has no place for {', '.join(sorted(set(fields) - used))}")
    lines = text.splitlines(keepends=True)
    while lines and lines[0].startswith(".."):
        lines.pop(0)
    body = "".join(lines)
    banner = (".. Generated by doc/datasheet.py from doc/datasheet.rst.in and the runs of\n"
              ".. `make test` (make datasheet); do not edit by hand.\n")
    with open(args.out, "w") as handle:
        handle.write(banner + body)
    print(f"wrote {args.out}")
    if args.readme:
        write_readme(args.readme, run, spec_rows, own_rows, pending)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
