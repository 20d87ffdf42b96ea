# ----------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ---------------------------------------------------------------- rules
# A tie is P+ Activ outside NWell that holds a contact; N+ is Activ without pSD.
TIE_REACH = 20.0
CIRCLE_POINTS = 360

# rule, layer, line wider than (um), least space (um), parallel run above (um)
SPACING = [
    ("M1.e",   "Metal1",    0.30,  0.22,  1.0),
    ("M1.f",   "Metal1",    10.0,  0.60,  10.0),
    ("M2.e",   "Metal2",    0.39,  0.24,  1.0),
    ("M2.f",   "Metal2",    10.0,  0.60,  10.0),
    ("M3.e",   "Metal3",    0.39,  0.24,  1.0),
    ("M3.f",   "Metal3",    10.0,  0.60,  10.0),
    ("M4.e",   "Metal4",    0.39,  0.24,  1.0),
    ("M4.f",   "Metal4",    10.0,  0.60,  10.0),
    ("M5.e",   "Metal5",    0.39,  0.24,  1.0),
    ("M5.f",   "Metal5",    10.0,  0.60,  10.0),
    ("TM2.bR", "TopMetal2", 5.0,   5.0,   50.0),
]
LATCHUP_LAYERS = ["Activ", "pSD", "NWell", "Cont"]


class CannotRun(Exception):
    pass


# ---------------------------------------------------------------- inputs
def layer_map(path):
    """{name: (layer, datatype)} for the drawing purpose, from the kit's layer properties."""
    if not path.is_file():
        raise CannotRun(f"{path}: no layer map")
    found = {}
    for name, source in re.findall(r"<name>\s*([\w.]+)\s*</name>\s*<source>\s*(\d+/\d+)", path.read_text(errors="replace")):
        if name.endswith(".drawing"):
            layer, datatype = source.split("/")
            found[name[:-len(".drawing")]] = (int(layer), int(datatype))
    return found


def read(path, cell_name):
    if not path.is_file():
        raise CannotRun(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path}: not a readable layout ({str(error)[:120]})") from None
    if not layout.has_cell(cell_name):
        raise CannotRun(f"{path} has no cell {cell_name}; its top cells are {', '.join(cell.name for cell in layout.top_cells())}")
    return layout, layout.cell(cell_name)


def regions(layout, cell, layers, names):
    """Flat, merged regions. A layer that the map lacks or the cell does not draw stops the run."""
    found = {}
    for name in names:
        if name not in layers:
            raise CannotRun(f"the layer map has no {name}.drawing")
        index = layout.find_layer(*layers[name])
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        if region.is_empty():
            raise CannotRun(f"{cell.name} draws nothing on {name} ({layers[name][0]}/{layers[name][1]}), so its rules can't be measured")
        found[name] = region.merged()
    return found


def um(value, dbu):
    return round(value / dbu)


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


# ---------------------------------------------------------------- LU.b
def latchup(drawn, dbu):
    nwell = drawn["NWell"]
    nplus = (drawn["Activ"] - drawn["pSD"]) - nwell
    ties = ((drawn["Activ"] & drawn["pSD"]) - nwell).interacting(drawn["Cont"])
    # The reach is a 360-sided polygon on the 1 nm grid, which stays within one
    # database unit of the true circle.
    radius = um(TIE_REACH, dbu)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)), round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = nplus - reach
    return [f"LU.b: N+ Activ at {where(part.bbox(), dbu)} lies more than {TIE_REACH:g} um from a substrate tie" for part in far.each()]


# ---------------------------------------------------------------- wide-line spacing
def spacing(metal, rule, width, space, run, dbu):
    """Pairs of edges closer than space over a run above run, of which one edge bounds a part wider than width."""
    half = um(width / 2, dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(um(space, dbu), False, db.Metrics.Projection, None, um(run, dbu) + 1, None)
    findings = []
    for pair in pairs.each():
        beside = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if beside > um(run, dbu):
            findings.append(f"{rule}: {pair.distance() * dbu:.3f} um at {where(pair.bbox(), dbu)} beside a line wider than {width:g} um "
                            f"over {beside * dbu:.2f} um (at least {space:g} um)")
    return findings


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on one cell.")
    parser.add_argument("gds", nargs="?", default="build/layout/csa_core.gds")
    parser.add_argument("--cell", default="csa_core")
    parser.add_argument("--layers", default=str(KIT_LAYERS), help="the kit's .lyp layer properties")
    args = parser.parse_args(argv)
    try:
        layers = layer_map(Path(args.layers))
        layout, cell = read(Path(args.gds), args.cell)
        dbu = layout.dbu
        drawn = regions(layout, cell, layers, LATCHUP_LAYERS + sorted({layer for _, layer, *_ in SPACING}))
    except CannotRun as error:
        print(f"rules.py: cannot run: {error}", file=sys.stderr)
        return 2

    findings = {"LU.b": latchup(drawn, dbu)}
    for rule, layer, width, space, run in SPACING:
        findings[rule] = spacing(drawn[layer], rule, width, space, run, dbu)

    for rule, lines in findings.items():
        for line in lines:
            print(line)
    print(f"{'rule':8} violations")
    for rule, lines in findings.items():
        print(f"{rule:8} {len(lines)}")
    total = sum(len(lines) for lines in findings.values())
    print(f"{total} violations in {args.cell} of {args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
