# ----------------------------------------------------------------------------
# enc_sweep.py  ENC of the enc bench against sensor capacitance
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "enc_sweep")
RECORD = os.path.join(ROOT, "doc", "enc_vs_cdet.rst")
PLOT = os.path.join(ROOT, "doc", "enc_vs_cdet.png")

CORNERS = ("tt", "fast_hot")
SENSOR_PF = (0, 1, 2, 3, 5, 7.5, 10, 15, 20)
FIGURES = ("enc_e", "enc_circuit_e", "enc_shot_e")
COLOURS = {"tt": "#1f5fbf", "fast_hot": "#c0392b"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUMMARY = re.compile(r"^enc (\w+) cdet=(\S+): (.*)$", re.MULTILINE)


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------- parsing
def sensor_pf(word):
    match = re.fullmatch(r"(%s)p" % NUMBER, word)
    if not match:
        raise SweepError(f"sensor capacitance {word!r} is not given in pF")
    return float(match.group(1))


def parse_runs(output):
    """Figures by (corner, sensor pF) from the summary lines of signoff sim."""
    runs = {}
    for corner, word, text in SUMMARY.findall(output):
        key = (corner, sensor_pf(word))
        if key in runs:
            raise SweepError(f"two summaries for {corner} at {key[1]:g} pF")
        printed = {}
        for item in text.split(","):
            name, equals, value = item.strip().partition("=")
            if equals and re.fullmatch(NUMBER, value):
                printed[name] = float(value)
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise SweepError(f"{', '.join(missing)} not read at {corner} with {key[1]:g} pF: {text[:160]}")
        if printed["enc_e"] <= 0:
            raise SweepError(f"enc_e is {printed['enc_e']} at {corner} with {key[1]:g} pF")
        runs[key] = {name: printed[name] for name in FIGURES}
    if not runs:
        raise SweepError("no enc summary line with a sensor capacitance")
    return runs


# ---------------------------------------------------------------- table
def table(runs, corners=CORNERS):
    """Rows of (sensor pF, [enc_e at each corner]), in rising capacitance."""
    rows = []
    for sensor in sorted({sensor for _, sensor in runs}):
        values = []
        for corner in corners:
            if (corner, sensor) not in runs:
                raise SweepError(f"no run at {corner} with {sensor:g} pF")
            values.append(runs[(corner, sensor)]["enc_e"])
        rows.append((sensor, values))

    # Series noise grows with the input capacitance, so a column that does not
    # rise means the sensor value never reached the deck.
    for index, corner in enumerate(corners):
        column = [values[index] for _, values in rows]
        if any(later <= earlier for earlier, later in zip(column, column[1:])):
            raise SweepError(f"enc_e at {corner} does not rise with the sensor capacitance: {column}")
    return rows


# ---------------------------------------------------------------- runs
def run(corner, sensor):
    """Figures and CPU seconds of one enc run."""
    name = f"enc.{corner}.{sensor:g}p"
    out = os.path.join(BUILD, "runs", name)
    log = out + ".log"
    # Every run gets its own --out, because signoff sim empties its folder
    # first and its default folder is shared by every run of the bench.
    command = ["signoff", "sim", "signoff/popsca.toml", "enc", "--corner", corner,
               "--at", f"cdet={sensor:g}p", "-j", "1", "--out", out]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    # The exit status is not used, because signoff sim exits 1 whenever a row
    # is missed, and the enc row is missed at the larger sensor values.
    with open(log) as handle:
        output = handle.read()
    try:
        runs = parse_runs(output)
    except SweepError as error:
        raise SweepError(f"{error} (see {os.path.relpath(log, ROOT)})") from None
    if set(runs) != {(corner, sensor)}:
        raise SweepError(f"{os.path.relpath(log, ROOT)} holds {sorted(runs)}, not {corner} at {sensor:g} pF")
    return runs[(corner, sensor)], usage.ru_utime + usage.ru_stime


def revision():
    """Short commit of the tree, marked when it holds uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode != 0 or dirty.returncode != 0:
        raise SweepError("git could not name the commit")
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


# ---------------------------------------------------------------- record
def record(rows, commit, corners=CORNERS):
    heading = "Popsca ENC against detector capacitance"
    lines = [
        ".. Generated by measure/enc_sweep.py (make enc-sweep); do not edit by hand.",
        "",
        heading,
        "=" * len(heading),
        "",
        "The equivalent noise charge of the channel rises with the capacitance of",
        "the sensor on its input. It was taken from the enc bench (enc_e, CSA and",
        "shaper noise with 1 nA leakage shot noise) with the sensor capacitance set",
        "through the parameter cdet and the wiring held at 2 pF. The runs used the",
        "extracted CSA core, rest schematic, at tt and at fast_hot, the corner with",
        "the highest ENC at 3 pF. They were made by `make enc-sweep`, which runs",
        "`signoff sim signoff/popsca.toml enc --corner CORNER --at cdet=VALUE` once",
        f"for each point, on commit {commit}.",
        "",
        "1 ENC against sensor capacitance",
        "--------------------------------",
        "",
        "The ENC at each sensor capacitance is listed in the following table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - sensor (pF)",
    ]
    lines += [f"     - {corner} (e rms)" for corner in corners]
    for sensor, values in rows:
        lines.append(f"   * - {sensor:g}")
        lines += [f"     - {value:.0f}" for value in values]
    lines += [
        "",
        "The same figures are plotted in the following figure.",
        "",
        ".. image:: enc_vs_cdet.png",
        "   :alt: ENC against sensor capacitance at " + " and ".join(corners),
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- plot
def drawing(rows, commit, corners=CORNERS):
    """ImageMagick vector drawing (MVG) of the ENC columns."""
    width, height = 640, 400
    left, right, top, bottom = 70, 20, 40, 70
    x_top = 5.0 * math.ceil(max(sensor for sensor, _ in rows) / 5.0)
    y_top = 100.0 * math.ceil(max(max(values) for _, values in rows) / 100.0)

    def x(sensor):
        return left + (width - left - right) * sensor / x_top

    def y(value):
        return height - bottom - (height - top - bottom) * value / y_top

    # one-pixel lines sit on pixel centres, or they blur over two pixels
    def grid(position):
        return f"{math.floor(position) + 0.5:.1f}"

    # frame and grid
    mvg = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
           "font DejaVu-Sans", "font-size 12", "stroke-width 1"]
    for sensor in range(0, int(x_top) + 1, 5):
        mvg += ["stroke #dddddd", f"line {grid(x(sensor))},{y(0):.1f} {grid(x(sensor))},{y(y_top):.1f}",
                "stroke none", "fill black", "text-anchor middle",
                f"text {x(sensor):.1f},{y(0) + 16:.1f} '{sensor}'"]
    for value in range(0, int(y_top) + 1, 100):
        mvg += ["stroke #dddddd", f"line {x(0):.1f},{grid(y(value))} {x(x_top):.1f},{grid(y(value))}",
                "stroke none", "fill black", "text-anchor end",
                f"text {x(0) - 6:.1f},{y(value) + 4:.1f} '{value}'"]
    mvg += ["stroke black", "fill none", f"rectangle {x(0):.1f},{y(y_top):.1f} {x(x_top):.1f},{y(0):.1f}"]

    # labels
    mvg += ["stroke none", "fill black", "text-anchor middle",
            f"text {(left + width - right) / 2:.1f},{height - bottom + 36:.1f} 'sensor capacitance (pF), wiring 2 pF'",
            f"text {(left + width - right) / 2:.1f},24 'ENC against sensor capacitance, extracted CSA core'",
            "push graphic-context", f"translate 20,{(top + height - bottom) / 2:.1f}", "rotate -90",
            "text 0,0 'ENC (e rms)'", "pop graphic-context",
            "font-size 10", "fill #666666", "text-anchor start",
            f"text 8,{height - 8} 'Generated by measure/enc_sweep.py on commit {commit}'"]

    # curves and legend
    for index, corner in enumerate(corners):
        points = [(x(sensor), y(values[index])) for sensor, values in rows]
        colour = COLOURS.get(corner, "black")
        mvg += [f"stroke {colour}", "stroke-width 2", "fill none",
                "polyline " + " ".join(f"{px:.1f},{py:.1f}" for px, py in points),
                "stroke none", f"fill {colour}"]
        mvg += [f"circle {px:.1f},{py:.1f} {px + 3:.1f},{py:.1f}" for px, py in points]
        legend = y(y_top) + 18 + 18 * index
        mvg += [f"stroke {colour}", "stroke-width 2", f"line {x(0) + 12:.1f},{legend:.1f} {x(0) + 36:.1f},{legend:.1f}",
                "stroke none", "fill black", "font-size 12", "text-anchor start",
                f"text {x(0) + 42:.1f},{legend + 4:.1f} '{corner}'"]
    return "\n".join(mvg) + "\n"


def plot(rows, commit, path, painter):
    source = os.path.join(BUILD, "enc_vs_cdet.mvg")
    with open(source, "w") as handle:
        handle.write(drawing(rows, commit))
    # date chunks are left out so that an unchanged sweep leaves the file unchanged
    result = subprocess.run([painter, f"MVG:{source}", "-set", "comment", "Generated by measure/enc_sweep.py",
                             "-depth", "8", "-define", "png:exclude-chunks=date,time", f"PNG:{path}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(path):
        raise SweepError(f"{painter} could not draw {path}: {result.stderr.strip()}")


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs takes 1 or more")

    # matplotlib is not installed on the machine that runs the benches, so
    # the plot is drawn with ImageMagick.
    painter = shutil.which("magick") or shutil.which("convert")
    if not painter:
        raise SweepError("ImageMagick (magick or convert) is needed for the plot")
    os.makedirs(os.path.join(BUILD, "runs"), exist_ok=True)
    commit = revision()

    points = [(corner, sensor) for corner in CORNERS for sensor in SENSOR_PF]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {point: pool.submit(run, *point) for point in points}
    results, failures = {}, []
    for point, job in jobs.items():
        try:
            results[point] = job.result()
        except SweepError as error:
            failures.append(f"{point[0]} at {point[1]:g} pF: {error}")
    if failures:
        raise SweepError("runs failed:\n  " + "\n  ".join(failures))

    for (corner, sensor), (figures, seconds) in results.items():
        print(f"{corner:9} {sensor:5g} pF  " + "  ".join(f"{name}={figures[name]:.2f}" for name in FIGURES)
              + f"  {seconds:.1f} s CPU")
    print(f"CPU time of the {len(results)} runs: {sum(seconds for _, seconds in results.values()):.0f} s")

    rows = table({point: figures for point, (figures, _) in results.items()})
    with open(RECORD, "w") as handle:
        handle.write(record(rows, commit))
    plot(rows, commit, PLOT, painter)
    print(f"wrote {os.path.relpath(RECORD, ROOT)} and {os.path.relpath(PLOT, ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"enc_sweep: {error}")
