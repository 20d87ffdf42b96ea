# ----------------------------------------------------------------------------
# csa_core.py  layout of the CSA core from the kit's PCells
# ----------------------------------------------------------------------------
import atexit
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

# The PCell library writes preprocessed modules into the temporary folder and
# deletes them again, so a private folder keeps parallel runs apart.
SCRATCH = tempfile.mkdtemp(prefix="csa_core_")
tempfile.tempdir = SCRATCH
atexit.register(shutil.rmtree, SCRATCH, ignore_errors=True)

import klayout.db as db  # noqa: E402

if "SG13_dev" not in db.Library.library_names():
    import pya  # noqa: E402,F401
    import sg13g2_pycell_lib  # noqa: E402,F401

NETLIST = Path(sys.argv[1] if len(sys.argv) > 1 else "circuits/csa_core.spice")
OUTPUT = Path(sys.argv[2] if len(sys.argv) > 2 else "build/layout/csa_core.gds")
CELL = "csa_core"
GRID = 0.005

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "pSD":      (14, 0),
    "NWell":    (31, 0),
    "Metal1":   (8, 0),
    "Via1":     (19, 0),
    "Metal2":   (10, 0),
    "Via2":     (29, 0),
    "Metal3":   (30, 0),
    "Via3":     (49, 0),
    "Metal4":   (50, 0),
    "Via4":     (66, 0),
    "Metal5":   (67, 0),
    "MIM":      (36, 0),
    "TopVia1":  (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":  (133, 0),
    "TopMetal2": (134, 0),
}
TEXT = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, its size, the pad below and the pad above
CUTS = {
    "Via1":    (0.19, 0.29, 0.39),
    "Via2":    (0.19, 0.39, 0.39),
    "Via3":    (0.19, 0.39, 0.39),
    "Via4":    (0.19, 0.39, 0.39),
    "TopVia1": (0.42, 0.62, 1.64),
    "TopVia2": (0.90, 1.90, 2.00),
}
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------- netlist
def number(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]?)", text)
    return float(match[1]) * scale.get(match[2].lower(), 1e6)


def read_netlist(path, name):
    lines, ports, devices = [], [], {}
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            values = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0].upper()] = {
                "name": words[0].upper(),
                "model": nodes[-1],
                "nodes": nodes[:-1],
                "w": number(values["w"]),
                "l": number(values["l"]),
                "ng": int(values.get("ng", 1)),
                "b": int(values.get("b", 0)),
            }
    if not devices:
        sys.exit(f"{path}: no devices in .subckt {name}")
    return ports, devices


PORTS, DEVICES = read_netlist(NETLIST, CELL)
DRAWN = set()


def net(device, terminal):
    """The netlist's net on one terminal: d g s b for MOS, a b for two-terminal parts."""
    nodes = DEVICES[device]["nodes"]
    return nodes["dgsb".index(terminal)] if len(nodes) == 4 else nodes["ab".index(terminal)]


# ---------------------------------------------------------------- drawing
LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
PCELLS = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        text = {key: f"{value:g}u" if isinstance(value, float) else value for key, value in params.items()}
        PCELLS[key] = LAYOUT.create_cell(kind, "SG13_dev", text)
        if PCELLS[key] is None:
            sys.exit(f"the kit has no PCell {kind}")
    return PCELLS[key]


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[layer])))
    return sorted((polygon.bbox().to_dtype(LAYOUT.dbu) for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))


class Block:
    """Shapes, each with its net, and PCell instances, in um."""

    def __init__(self):
        self.shapes, self.insts, self.pins, self.labels = [], [], {}, []

    def box(self, layer, x1, y1, x2, y2, net=None, drawn=True):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.shapes.append((layer, box, net, drawn))
        return box

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def inst(self, cell, trans):
        self.insts.append((cell, trans))

    def wire(self, layer, x1, y1, x2, y2, width, net):
        half = width / 2
        return self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def via(self, cut, x, y, net):
        size, below, above = CUTS[cut]
        lower = METALS[VIAS.index(cut)]
        upper = METALS[VIAS.index(cut) + 1]
        self.square(cut, x, y, size, net)
        self.square(lower, x, y, below, net)
        self.square(upper, x, y, above, net)

    def stack(self, x, y, low, high, net):
        for cut in VIAS[METALS.index(low):METALS.index(high)]:
            self.via(cut, x, y, net)

    def bbox(self):
        total = db.DBox()
        for _layer, box, _net, drawn in self.shapes:
            total += box
        for cell, trans in self.insts:
            total += trans * cell.dbbox()
        return total

    def add(self, other, trans=None):
        """Place another block; returns its pins where they now lie."""
        trans = trans or db.DTrans()
        for layer, box, net, drawn in other.shapes:
            self.shapes.append((layer, trans * box, net, drawn))
        for cell, inner in other.insts:
            self.insts.append((cell, trans * inner))
        for text, layer, x, y in other.labels:
            point = trans * db.DPoint(x, y)
            self.labels.append((text, layer, point.x, point.y))
        return {name: (layer, trans * box, net) for name, (layer, box, net) in other.pins.items()}

    def tap(self, pin, x=None, y=None, to="Metal3"):
        """A via stack from a pin's metal up to another at one point of the pin."""
        layer, box, net = pin
        x = box.center().x if x is None else x
        y = box.center().y if y is None else y
        self.stack(x, y, layer, to, net)
        return x, y

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, snap(x), snap(y)))


def at(x, y):
    return db.DTrans(db.DVector(x, y))


def flipped(x, y):
    """Mirrored about the x axis, then moved."""
    return db.DTrans(0, True, db.DVector(x, y))


def turned(x, y):
    """Mirrored about the y axis, then moved."""
    return db.DTrans(2, True, db.DVector(x, y))


# ---------------------------------------------------------------- transistors
def mos(name, parts=1, rows=1, gap=1.0):
    """Fingers side by side in parts, gate bar above, source bar below, drain bar on Metal2 across the middle.

    Two rows are mirrored about a shared source bar."""
    device = DEVICES[name]
    DRAWN.add(name)
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    pieces = parts * rows
    if device["ng"] % pieces:
        sys.exit(f"{name}: {device['ng']} fingers do not split into {pieces}")
    ng = device["ng"] // pieces
    finger = device["w"] / device["ng"]
    # The PCell draws no contacts on a finger under 0.3 um that is no multiple of 10 nm, and KLayout goes on.
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        sys.exit(f"{name}: a finger of {finger:g} um under 0.3 um must be a multiple of 10 nm")
    cell = pcell(kind, w=device["w"] / pieces, l=device["l"], ng=ng)
    active = boxes(cell, "Activ")[-1]
    strips, gates = boxes(cell, "Metal1"), boxes(cell, "GatPoly")
    if len(strips) != ng + 1 or len(gates) != ng:
        sys.exit(f"{name}: the {kind} PCell drew {len(strips)} contact strips and {len(gates)} gates for {ng} fingers")
    height, pitch = active.height(), active.width() + gap
    gate_net, source_net, drain_net = net(name, "g"), net(name, "s"), net(name, "d")
    row = Block()

    sources, drains = [], []
    for part in range(parts):
        shift = part * pitch
        row.inst(cell, at(shift, 0))
        for index, strip in enumerate(strips):
            strip = strip.moved(db.DVector(shift, 0))
            (drains if index % 2 else sources).append(strip)
            row.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, drain_net if index % 2 else source_net, drawn=False)

        # gate strap
        left, right = gates[0].left + shift, gates[-1].right + shift
        row.box("GatPoly", left, height + 0.1, right, height + 0.54, gate_net)
        count = int((right - left - 0.3) / 0.36) + 1
        start = (left + right) / 2 - (count - 1) * 0.18
        for step in range(count):
            row.square("Cont", start + step * 0.36, height + 0.36, 0.16, gate_net)
    right = gates[-1].right + (parts - 1) * pitch
    row.active = db.DBox(0, 0, parts * pitch - gap, height)
    row.pins["g"] = ("Metal1", row.box("Metal1", gates[0].left, height + 0.22, right, height + 0.5, gate_net), gate_net)

    # source and drain bars
    if device["ng"] == 1:
        row.pins["s"] = ("Metal1", sources[0], source_net)
        row.pins["d"] = ("Metal1", drains[0], drain_net)
        return row
    for strip in sources:
        row.box("Metal1", strip.left, -0.75, strip.right, 0.0, source_net)
    row.pins["s"] = ("Metal1", row.box("Metal1", sources[0].left, -0.75, sources[-1].right, -0.45, source_net), source_net)
    middle = height / 2
    for strip in drains:
        row.via("Via1", strip.center().x, middle, drain_net)
    row.pins["d"] = ("Metal2", row.box("Metal2", drains[0].center().x - 0.2, middle - 0.18, drains[-1].center().x + 0.2, middle + 0.18, drain_net), drain_net)
    if rows == 1:
        return row
    block = Block()
    upper = block.add(row)
    lower = block.add(row, flipped(0, -1.2))
    block.pins = {"g": upper["g"], "g2": lower["g"], "d": upper["d"], "d2": lower["d"], "s": upper["s"]}
    block.active = db.DBox(0, -1.2 - height, row.active.right, height)
    return block


# ---------------------------------------------------------------- ties and rings
def ring(block, inner, kind, net, width=0.5):
    """A tie ring of Activ, Cont and Metal1; a p ring gets pSD, an n ring lies in an NWell that the caller draws."""
    # Ties are drawn here rather than from ntap1, which puts nBuLay under the tie and breaks NBL.a below 1 um.
    outer = inner.enlarged(width, width)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        block.box("Activ", side.left, side.bottom, side.right, side.top)
        block.box("Metal1", side.left, side.bottom, side.right, side.top, net)
        if kind == "p":
            block.box("pSD", side.left - 0.1, side.bottom - 0.1, side.right + 0.1, side.top + 0.1)
    for side in sides[:2]:
        count = int((side.width() - 0.34) / 0.4) + 1
        start = side.center().x - (count - 1) * 0.2
        for step in range(count):
            block.square("Cont", start + step * 0.4, side.center().y, 0.16, net)
    for side in sides[2:]:
        count = int((side.height() - 0.4) / 0.4) + 1
        start = side.center().y - (count - 1) * 0.2
        for step in range(count):
            block.square("Cont", side.center().x, start + step * 0.4, 0.16, net)
    return outer


def well(block, outer):
    nwell = outer.enlarged(0.5, 0.5)
    block.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    return nwell


# ---------------------------------------------------------------- input device
def input_device():
    """XMIN as two mirrored rows of two parts, an n ring to VDD in its well and a p ring outside."""
    block = Block()
    pins = block.add(mos("XMIN", parts=2, rows=2))
    gate_net, drain_net, source_net = pins["g"][2], pins["d"][2], pins["s"][2]
    core = block.bbox()
    inner = db.DBox(core.left - 1.6, core.bottom - 0.9, core.right + 1.6, core.top + 0.9)
    tie = ring(block, inner, "n", source_net)
    nwell = well(block, tie)
    guard = ring(block, nwell.enlarged(0.7, 0.7), "p", "VSS")

    # shared source bar to the ring
    bar = pins["s"][1]
    block.box("Metal1", inner.left, bar.bottom, inner.right, bar.top, source_net)

    # gate bars to one Metal2 line that leaves at the top
    x_gate = core.left - 0.8
    for name in ("g", "g2"):
        bar = pins[name][1]
        block.box("Metal1", x_gate - 0.15, bar.bottom, bar.left, bar.top, gate_net)
        block.via("Via1", x_gate, bar.center().y, gate_net)
    top = guard.top + 1.5
    block.wire("Metal2", x_gate, pins["g2"][1].center().y, x_gate, top, 0.3, gate_net)
    block.pins["IN"] = ("Metal2", db.DBox(x_gate - 0.15, top - 0.15, x_gate + 0.15, top + 0.15), gate_net)

    # drain bars to one Metal2 line that leaves at the bottom
    x_drain = core.right + 0.6
    for name in ("d", "d2"):
        bar = pins[name][1]
        block.box("Metal2", bar.right, bar.bottom, x_drain + 0.15, bar.top, drain_net)
    bottom = guard.bottom - 1.5
    block.wire("Metal2", x_drain, pins["d"][1].center().y, x_drain, bottom, 0.3, drain_net)
    block.pins["FOLD"] = ("Metal2", db.DBox(x_drain - 0.15, bottom - 0.15, x_drain + 0.15, bottom + 0.15), drain_net)
    block.pins["VDD"] = ("Metal1", db.DBox(tie.left, inner.top, tie.right, tie.top), source_net)
    block.pins["VSS"] = ("Metal1", db.DBox(guard.left, guard.bottom, guard.right, guard.bottom + 0.5), "VSS")
    block.pins["guard"] = ("Metal1", guard, "VSS")
    return block


# ---------------------------------------------------------------- feedback transistors
def feedback_array():
    """Mf (XMF1, XMF2) in the middle row of its sixteen replicas, all in one well tied to NW."""
    replicas = sorted((name for name in DEVICES if re.fullmatch(r"XMR\d+", name)), key=lambda name: int(name[3:]))
    if len(replicas) % 4:
        sys.exit(f"{len(replicas)} replicas do not fill two columns evenly around Mf")
    half = len(replicas) // 2
    order = replicas[:half] + ["XMF1", "XMF2"] + replicas[half:]
    rows = [order[index:index + 2] for index in range(0, len(order), 2)]
    middle = len(rows) // 2
    block = Block()
    pitch, gap = 3.4, 2.0
    width = mos("XMF1").active.width()
    x_right = width + gap
    x_vgf = width + gap / 2
    vgf, feedback, node = net("XMR1", "g"), net("XMR1", "s"), net("XMF1", "d")
    lines = {}

    # the left column keeps source outward; the right column turns where its drain is not FB
    for index, pair in enumerate(rows):
        y = index * pitch
        turn = net(pair[1], "d") != feedback
        left = block.add(mos(pair[0]), at(0, y))
        right = block.add(mos(pair[1]), turned(x_right + width, y) if turn else at(x_right, y))
        strip_mid = y + 1.0
        inner_left, outer_left = left["d"], left["s"]
        inner_right, outer_right = (right["d"], right["s"]) if turn else (right["s"], right["d"])

        if index == middle:
            # MF1 between the two halves of Mf, gates to VGF
            block.box("Metal1", inner_left[1].left, strip_mid - 0.15, inner_right[1].right, strip_mid + 0.15, node)
            gate_y = left["g"][1].center().y
            x1, x2 = left["g"][1].right - 0.3, right["g"][1].left + 0.3
            block.via("Via1", x1, gate_y, vgf)
            block.via("Via1", x2, gate_y, vgf)
            block.wire("Metal2", x1, gate_y, x2, gate_y, 0.3, vgf)
            block.via("Via2", x_vgf, gate_y, vgf)
        else:
            # diode connection of each replica
            for gate, strip in ((left["g"][1], inner_left[1]), (right["g"][1], inner_right[1])):
                block.box("Metal1", min(gate.right, strip.left), strip.top - 0.2, max(gate.left, strip.right), gate.top, vgf)
            x1, x2 = inner_left[1].center().x, inner_right[1].center().x
            block.via("Via1", x1, strip_mid, vgf)
            block.via("Via1", x2, strip_mid, vgf)
            block.wire("Metal2", x1, strip_mid, x2, strip_mid, 0.3, vgf)
            block.via("Via2", x_vgf, strip_mid, vgf)
        lines["left", index] = (outer_left, strip_mid)
        lines["right", index] = (outer_right, strip_mid)

    core = block.bbox()
    inner = core.enlarged(0.6, 0.6)
    tie = ring(block, inner, "n", net("XMF1", "b"))
    well(block, tie)
    x_fb_left, x_in, x_fb_right = tie.left - 1.2, tie.left - 2.4, tie.right + 1.2
    for index in range(len(rows)):
        for side, x_bus in (("left", x_fb_left), ("right", x_fb_right)):
            (layer, strip, strip_net), y = lines[side, index]
            x_bus = x_in if strip_net != feedback else x_bus
            block.via("Via1", strip.center().x, y, strip_net)
            block.wire("Metal2", strip.center().x, y, x_bus, y, 0.3, strip_net)
            block.via("Via2", x_bus, y, strip_net)

    bottom, top = core.bottom, core.top
    block.pins["FB_left"] = ("Metal3", block.wire("Metal3", x_fb_left, bottom, x_fb_left, top, 0.3, feedback), feedback)
    block.pins["FB_right"] = ("Metal3", block.wire("Metal3", x_fb_right, bottom, x_fb_right, top, 0.3, feedback), feedback)
    block.pins["VGF"] = ("Metal3", block.wire("Metal3", x_vgf, bottom, x_vgf, top, 0.3, vgf), vgf)
    y_in = lines["left", middle][1]
    block.pins["IN"] = ("Metal3", block.wire("Metal3", x_in, y_in, x_in, y_in, 0.3, net("XMF1", "s")), net("XMF1", "s"))
    block.pins["NW"] = ("Metal1", db.DBox(tie.left, inner.top, tie.right, tie.top), net("XMF1", "b"))
    return block


# ---------------------------------------------------------------- reset switch and clamp
def switches(gap=1.0, drop=4.5):
    """XMPR2, XMPR1 and XMCL in an n ring to VDD, XMNR2 and XMNR1 below them in a p ring.

    FB, RSM and IN lie from left to right, so FB and IN leave the block 22 um apart."""
    block = Block()
    node_in, node_mid, node_fb, node_out = net("XMNR1", "d"), net("XMNR1", "s"), net("XMNR2", "s"), net("XMCL", "s")
    ends = {name: {net(name, "d"), net(name, "s")} for name in ("XMNR1", "XMNR2", "XMPR1", "XMPR2")}
    if (ends["XMPR1"] != ends["XMNR1"] or ends["XMPR2"] != ends["XMNR2"] or net("XMNR2", "d") != node_mid
            or net("XMCL", "d") != node_in or net("XMCL", "g") != node_in):
        sys.exit("the reset switch and clamp are no longer wired as drawn")

    def place(name, x, y, left):
        """A one-finger device with its strip on the net left at the left end."""
        device = mos(name)
        width = device.active.width()
        trans = at(x, y) if net(name, "s") == left else turned(x + width, y)
        return block.add(device, trans), width

    # two rows of two devices in series
    rows = []
    for y, outer, inner in ((0.0, "XMPR2", "XMPR1"), (-drop, "XMNR2", "XMNR1")):
        left, width = place(outer, 0.0, y, node_fb)
        right, _ = place(inner, width + gap, y, node_mid)
        strips = sorted((left["s"], left["d"], right["s"], right["d"]), key=lambda pin: pin[1].left)
        if [pin[2] for pin in strips] != [node_fb, node_mid, node_mid, node_in]:
            sys.exit(f"{outer} and {inner} do not put {node_fb}, {node_mid} and {node_in} from left to right")
        for _layer, strip, strip_net in strips:
            x = strip.center().x
            block.box("Metal1", x - 0.17, strip.top - 0.34, x + 0.17, strip.top, strip_net)
        first, second = strips[1][1], strips[2][1]
        block.box("Metal1", first.center().x, first.top - 0.34, second.center().x, second.top, node_mid)
        gate, gate_net = left["g"][1] + right["g"][1], left["g"][2]
        bar = block.box("Metal1", gate.left, gate.bottom, gate.right, gate.top, gate_net)
        rows.append((strips, ("Metal1", bar, gate_net)))
    (strips, rstb), (_, rst) = rows

    # FB, RSM and IN on Metal2 between the rows
    y_top, y_bottom = 0.15, -drop + 0.15
    x_fb, x_in = strips[0][1].center().x, strips[3][1].center().x
    x_mid = (strips[1][1].center().x + strips[2][1].center().x) / 2
    for x, name in ((x_fb, node_fb), (x_mid, node_mid), (x_in, node_in)):
        block.via("Via1", x, y_top, name)
        block.via("Via1", x, y_bottom, name)
        block.wire("Metal2", x, y_bottom, x, y_top, 0.3, name)

    # clamp diode beside the IN end
    clamp, _ = place("XMCL", strips[3][1].right + gap, 0.0, node_in)
    drain, gate, source = clamp["d"][1], clamp["g"][1], clamp["s"][1]
    block.box("Metal1", drain.left, drain.bottom, gate.left + 0.1, gate.top, node_in)
    block.box("Metal1", strips[3][1].left, 0.0, drain.right, 0.3, node_in)
    x_out = source.center().x
    block.box("Metal1", x_out - 0.17, source.top - 0.34, x_out + 0.17, source.top, node_out)
    block.via("Via1", x_out, 0.15, node_out)

    # rings
    upper = db.DBox(-0.31, -0.31, source.right + 0.31, gate.top).enlarged(0.7, 0.7)
    tie = ring(block, upper, "n", net("XMPR1", "b"))
    nwell = well(block, tie)
    lower = db.DBox(0, -drop - 0.18, strips[3][1].right + 0.07, -drop + 0.84).enlarged(0.8, 0.8)
    lower.top = min(lower.top, nwell.bottom - 0.9)
    guard = ring(block, lower, "p", net("XMNR1", "b"))

    block.pins.update({
        "IN": ("Metal2", db.DBox(x_in - 0.15, y_bottom, x_in + 0.15, y_top), node_in),
        "FB": ("Metal2", db.DBox(x_fb - 0.15, y_bottom, x_fb + 0.15, y_top), node_fb),
        "OUT": ("Metal2", db.DBox(x_out - 0.2, 0.0, x_out + 0.2, 0.3), node_out),
        "RST": rst, "RSTB": rstb,
        "VDD": ("Metal1", db.DBox(tie.left, upper.top, tie.right, tie.top), net("XMPR1", "b")),
        "VSS": ("Metal1", db.DBox(guard.left, guard.bottom, guard.right, lower.bottom), net("XMNR1", "b")),
    })
    return block


# ---------------------------------------------------------------- loads
def side_by_side(block, names, gap=2.4):
    """Devices placed left to right with their pins, for one shared ring."""
    x = 0.0
    pins = {}
    for name in names:
        device = mos(name)
        pins[name] = block.add(device, at(x, 0))
        x += device.active.width() + gap
    return pins


def loads():
    """XMPN, XMPL and XMPC side by side in one n ring to VDD."""
    block = Block()
    pins = side_by_side(block, ("XMPN", "XMPL", "XMPC"))
    if net("XMPN", "g") != net("XMPL", "g") or net("XMPL", "d") != net("XMPC", "s"):
        sys.exit("the loads are no longer wired as drawn")

    # PB from the short gate bar of XMPN to XMPL
    low, high = pins["XMPN"]["g"], pins["XMPL"]["g"]
    x_pb = (low[1].right + high[1].left) / 2
    block.via("Via1", low[1].right - 0.2, low[1].center().y, low[2])
    block.via("Via1", high[1].left + 0.2, high[1].center().y, low[2])
    block.wire("Metal2", low[1].right - 0.2, low[1].center().y, x_pb, low[1].center().y, 0.3, low[2])
    block.wire("Metal2", x_pb, low[1].center().y, x_pb, high[1].center().y, 0.3, low[2])
    block.wire("Metal2", x_pb, high[1].center().y, high[1].left + 0.2, high[1].center().y, 0.3, low[2])

    # PL from the drain of XMPL down to the source bar of XMPC
    drain, source = pins["XMPL"]["d"], pins["XMPC"]["s"]
    x_pl = (pins["XMPL"]["s"][1].right + source[1].left) / 2
    block.wire("Metal2", drain[1].right, drain[1].center().y, x_pl, drain[1].center().y, 0.36, drain[2])
    block.wire("Metal2", x_pl, drain[1].center().y, x_pl, source[1].center().y, 0.3, drain[2])
    block.via("Via1", x_pl, source[1].center().y, drain[2])
    block.box("Metal1", x_pl, source[1].bottom, source[1].left, source[1].top, drain[2])

    core = block.bbox()
    inner = core.enlarged(1.2, 1.0)
    tie = ring(block, inner, "n", net("XMPN", "b"))
    nwell = well(block, tie)

    # drains leave on Metal2 across the ring
    cn, out = pins["XMPN"]["d"], pins["XMPC"]["d"]
    x_cn, x_out = nwell.left - 0.8, nwell.right + 0.8
    block.wire("Metal2", x_cn, cn[1].center().y, cn[1].left, cn[1].center().y, 0.36, cn[2])
    block.wire("Metal2", out[1].right, out[1].center().y, x_out, out[1].center().y, 0.36, out[2])
    block.pins.update({
        "CN": ("Metal2", db.DBox(x_cn - 0.2, cn[1].bottom, x_cn + 0.2, cn[1].top), cn[2]),
        "OUT": ("Metal2", db.DBox(x_out - 0.2, out[1].bottom, x_out + 0.2, out[1].top), out[2]),
        "PN": pins["XMPN"]["s"], "PS": pins["XMPL"]["s"],
        "PB": pins["XMPN"]["g"], "CP": pins["XMPC"]["g"],
        "VDD": ("Metal1", db.DBox(tie.left, inner.top, tie.right, tie.top), net("XMPN", "b")),
    })
    return block


# ---------------------------------------------------------------- fold and cascode
def folded():
    """XMNS, XMNC and XMNG side by side in one p ring to VSS."""
    block = Block()
    pins = side_by_side(block, ("XMNS", "XMNC", "XMNG"))
    fold, cn = net("XMNS", "d"), net("XMNG", "d")
    if net("XMNC", "s") != fold or net("XMNG", "g") != fold or net("XMNC", "g") != cn:
        sys.exit("the fold and cascode are no longer wired as drawn")

    # FOLD: XMNS drain, XMNC source and XMNG gate
    drain, source, gate = pins["XMNS"]["d"], pins["XMNC"]["s"], pins["XMNG"]["g"]
    y_fold = drain[1].center().y
    x_fold = (pins["XMNC"]["d"][1].right + gate[1].left) / 2
    block.via("Via1", source[1].center().x, y_fold, fold)
    block.wire("Metal2", drain[1].right, y_fold, x_fold, y_fold, 0.36, fold)
    block.via("Via1", gate[1].left + 0.3, gate[1].center().y, fold)
    block.wire("Metal2", x_fold, y_fold, x_fold, gate[1].center().y, 0.3, fold)
    block.wire("Metal2", x_fold, gate[1].center().y, gate[1].left + 0.3, gate[1].center().y, 0.3, fold)

    # CN: XMNC gate reaches out to the left, XMNG drain to the right
    cascode_gate = pins["XMNC"]["g"][1]
    x_gate = pins["XMNS"]["g"][1].right + 0.8
    block.box("Metal1", x_gate - 0.2, cascode_gate.bottom, cascode_gate.right, cascode_gate.top, cn)
    sink = pins["XMNG"]["d"][1]
    x_sink = pins["XMNG"]["s"][1].right + 0.6
    block.wire("Metal2", sink.right, sink.center().y, x_sink, sink.center().y, 0.36, cn)

    core = block.bbox()
    inner = db.DBox(core.left - 1.0, core.bottom - 0.9, x_sink + 0.9, core.top + 1.0)
    guard = ring(block, inner, "p", "VSS")

    # XMNG source to the ring
    bar = pins["XMNG"]["s"][1]
    for x_strap in (bar.left + 0.4, bar.right - 0.4):
        block.box("Metal1", x_strap - 0.2, inner.bottom, x_strap + 0.2, bar.top, "VSS")
    out = pins["XMNC"]["d"]
    block.pins.update({
        "FOLD": ("Metal2", db.DBox(x_fold - 0.15, y_fold, x_fold + 0.15, gate[1].center().y), fold),
        "CN_gate": ("Metal1", db.DBox(x_gate - 0.2, cascode_gate.bottom, x_gate + 0.2, cascode_gate.top), cn),
        "CN_sink": ("Metal2", db.DBox(x_sink - 0.2, sink.bottom, x_sink + 0.2, sink.top), cn),
        "OUT": out, "SG": pins["XMNS"]["g"], "SS": pins["XMNS"]["s"],
        "VSS": ("Metal1", db.DBox(guard.left, guard.bottom, guard.right, inner.bottom), "VSS"),
        "VSS_top": ("Metal1", db.DBox(guard.left, inner.top, guard.right, guard.top), "VSS"),
    })
    return block


# ---------------------------------------------------------------- resistors
def resistors(names, space=2.0):
    """rppd bodies laid along x, one above the other, each end with a Metal1 pin."""
    block = Block()
    y = 0.0
    for name in names:
        device = DEVICES[name]
        DRAWN.add(name)
        if device["b"]:
            sys.exit(f"{name}: a bent rppd is not drawn here; give b=0")
        cell = pcell("rppd", w=device["w"], l=device["l"], b="0")
        contacts = boxes(cell, "Metal1")
        trans = db.DTrans(1, False, db.DVector(device["l"], y))  # turned to run along x
        block.inst(cell, trans)
        ends = [trans * box for box in contacts]
        ends.sort(key=lambda box: box.left)
        for terminal, end in zip("ba", ends):
            block.box("Metal1", end.left, end.bottom, end.right, end.top, net(name, terminal), drawn=False)
            block.pins[name, terminal] = ("Metal1", end, net(name, terminal))
        y += device["w"] + space
    return block


# ---------------------------------------------------------------- capacitors
def plates(cell):
    return {layer: boxes(cell, layer)[0] for layer in ("MIM", "Metal5", "TopMetal1")}


def feedback_caps(gap=2.0):
    """Cf and Ctest units in a row of A B B A inside a ring of dummy units tied to VSS."""
    cf = sorted(name for name in DEVICES if re.fullmatch(r"XCF\d+", name))
    ct = sorted(name for name in DEVICES if re.fullmatch(r"XCT\d+", name))
    units = cf + ct
    if len(cf) != 2 or len(ct) != 2 or len({(DEVICES[name]["w"], DEVICES[name]["l"]) for name in units}) != 1:
        sys.exit(f"expected two Cf and two Ctest units of one size, found {units}")
    if net(cf[0], "a") != net(ct[0], "b") or net(cf[1], "a") != net(ct[1], "b"):
        sys.exit("the Cf top plates and the Ctest bottom plates are no longer one node")
    DRAWN.update(units)
    cell = pcell("cmim", w=DEVICES[cf[0]]["w"], l=DEVICES[cf[0]]["l"])
    shape = plates(cell)
    pitch = shape["MIM"].width() + gap
    plan = ["DDDDDD", "DABBAD", "DDDDDD"]
    names = {"A": iter(cf), "B": iter(ct)}
    block = Block()
    grid = {}
    for row, line in enumerate(plan):
        for column, kind in enumerate(line):
            name = next(names[kind]) if kind in names else None
            # cap_cmim names its top plate (TopMetal1) first and its bottom plate (Metal5) second
            top, bottom = (net(name, "a"), net(name, "b")) if name else ("VSS", "VSS")
            trans = at(column * pitch, row * pitch)
            block.inst(cell, trans)
            grid[row, column] = (kind, top, bottom, trans)
            for layer, plate_net in (("Metal5", bottom), ("TopMetal1", top)):
                box = trans * shape[layer]
                block.box(layer, box.left, box.bottom, box.right, box.top, plate_net, drawn=False)

    # plates of one net joined across the gaps
    bridge = 2.72
    for (row, column), (kind, top, bottom, trans) in grid.items():
        for other in ((row, column + 1), (row + 1, column)):
            if other not in grid:
                continue
            near, far = trans * shape["Metal5"], grid[other][3] * shape["Metal5"]
            if grid[other][2] == bottom:
                block.box("Metal5", min(near.left, far.left), min(near.bottom, far.bottom), max(near.right, far.right), max(near.top, far.top), bottom)
            if grid[other][1] == top:
                near, far = (trans * shape["TopMetal1"]).center(), (grid[other][3] * shape["TopMetal1"]).center()
                if near.y == far.y:
                    block.box("TopMetal1", near.x, near.y - bridge / 2, far.x, near.y + bridge / 2, top)
                else:
                    block.box("TopMetal1", near.x - bridge / 2, near.y, near.x + bridge / 2, far.y, top)

    # corner dummies tie their top plate to the bottom plate outside the MIM
    rows, columns = len(plan), len(plan[0])
    for row, column in ((0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)):
        trans = grid[row, column][3]
        mim = trans * shape["MIM"]
        down = row == 0
        edge = mim.bottom if down else mim.top
        reach = -2.6 if down else 2.6
        x = mim.center().x
        block.box("TopMetal1", x - 0.82, edge + reach, x + 0.82, (trans * shape["TopMetal1"]).center().y, "VSS")
        block.box("Metal5", x - 0.82, edge + reach, x + 0.82, edge, "VSS")
        block.square("TopVia1", x, edge + reach * 0.73, 0.42, "VSS")

    # Cf top plates rise to TopMetal2 and leave below the array
    array = block.bbox()
    y_in = array.bottom - 2.5
    a_units = [grid[key][3] * shape["MIM"] for key in sorted(grid) if grid[key][0] == "A"]
    b_units = [grid[key][3] * shape["MIM"] for key in sorted(grid) if grid[key][0] == "B"]
    node_in, node_fb, node_tp = net(cf[0], "a"), net(cf[0], "b"), net(ct[0], "a")
    for mim in a_units:
        block.square("TopVia2", mim.center().x, mim.center().y, 0.9, node_in)
        block.wire("TopMetal2", mim.center().x, mim.center().y, mim.center().x, y_in, 2.0, node_in)
    x_stack = array.right + 3.0
    block.wire("TopMetal2", a_units[0].center().x, y_in, x_stack, y_in, 2.0, node_in)
    block.square("TopVia2", x_stack, y_in, 0.9, node_in)
    block.square("TopMetal1", x_stack, y_in, 1.9, node_in)
    block.square("TopVia1", x_stack, y_in, 0.42, node_in)
    block.square("Metal5", x_stack, y_in, 0.62, node_in)
    block.via("Via4", x_stack, y_in, node_in)

    # Ctest top plates rise to TopMetal2 and leave above the array
    middle = (b_units[0].center().x + b_units[-1].center().x) / 2
    y_tp = array.top + 2.5
    block.square("TopVia2", middle, b_units[0].center().y, 0.9, node_tp)
    block.wire("TopMetal2", middle, b_units[0].center().y, middle, y_tp, 2.0, node_tp)

    # bottom plates on Metal4: FB in the gap above the row, IN in the gap below
    # Each line stays out from under the other node's plates, where it would add to Cf.
    x_end = x_stack + 1.5
    y_fb = a_units[0].top + gap / 2
    y_low = b_units[0].bottom - gap / 2
    for mim in a_units:
        block.via("Via4", mim.center().x, mim.top - 1.0, node_fb)
        block.wire("Metal4", mim.center().x, mim.top - 1.0, mim.center().x, y_fb, 0.3, node_fb)
    for mim in b_units:
        block.via("Via4", mim.center().x, mim.bottom + 1.0, node_in)
        block.wire("Metal4", mim.center().x, mim.bottom + 1.0, mim.center().x, y_low, 0.3, node_in)
    block.wire("Metal4", a_units[0].center().x, y_fb, x_end, y_fb, 0.3, node_fb)
    block.wire("Metal4", b_units[0].center().x, y_low, x_stack, y_low, 0.3, node_in)
    block.wire("Metal3", x_stack, y_in, x_stack, y_low, 0.3, node_in)
    block.via("Via3", x_stack, y_in, node_in)
    block.via("Via3", x_stack, y_low, node_in)

    # dummy ring to VSS on the left
    dummy = grid[1, 0][3] * shape["MIM"]
    block.via("Via4", dummy.center().x, dummy.center().y, "VSS")
    block.wire("Metal4", array.left - 1.5, dummy.center().y, dummy.center().x, dummy.center().y, 0.6, "VSS")
    block.pins.update({
        "IN": ("Metal4", db.DBox(x_stack - 0.15, y_low - 0.15, x_stack + 0.15, y_low + 0.15), node_in),
        "FB": ("Metal4", db.DBox(x_end - 0.15, y_fb - 0.15, x_end + 0.15, y_fb + 0.15), node_fb),
        "TP": ("TopMetal2", db.DBox(middle - 1.0, y_tp - 1.0, middle + 1.0, y_tp), node_tp),
        "VSS": ("Metal4", db.DBox(array.left - 1.8, dummy.center().y - 0.3, array.left - 1.2, dummy.center().y + 0.3), "VSS"),
    })
    return block


def compensation_cap(y_tap):
    """XCCN with its top plate brought down to Metal4 on the right at y_tap."""
    name = "XCCN"
    device = DEVICES[name]
    DRAWN.add(name)
    cell = pcell("cmim", w=device["w"], l=device["l"])
    shape = plates(cell)
    block = Block()
    trans = at(-shape["Metal5"].left, -shape["Metal5"].bottom)
    block.inst(cell, trans)
    top, bottom = net(name, "a"), net(name, "b")
    plate, upper = trans * shape["Metal5"], trans * shape["TopMetal1"]
    block.box("Metal5", plate.left, plate.bottom, plate.right, plate.top, bottom, drawn=False)
    block.box("TopMetal1", upper.left, upper.bottom, upper.right, upper.top, top, drawn=False)
    x = plate.right + 1.7
    block.box("TopMetal1", upper.right - 1.0, y_tap - 0.82, x + 0.7, y_tap + 0.82, top)
    block.square("TopVia1", x, y_tap, 0.42, top)
    block.square("Metal5", x, y_tap, 0.62, top)
    block.via("Via4", x, y_tap, top)
    for step in range(1, 8):
        block.via("Via4", plate.left + step * plate.width() / 8, plate.bottom + 0.3, bottom)
    block.pins.update({
        "CN": ("Metal4", db.DBox(x - 0.15, y_tap - 0.15, x + 0.15, y_tap + 0.15), top),
        "VSS": ("Metal5", db.DBox(plate.left, plate.bottom, plate.right, plate.bottom + 0.6), bottom),
    })
    return block


# ---------------------------------------------------------------- wiring
def up(chip, pin, x=None, y=None):
    """A pin's point on Metal3."""
    return chip.tap(pin, x, y, "Metal3")


def run(chip, net, *points, width=0.3):
    """Metal3 up and down, Metal4 across, with a Via3 at every corner and at an end on Metal4."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 == x2:
            chip.wire("Metal3", x1, y1, x2, y2, width, net)
        elif y1 == y2:
            chip.wire("Metal4", x1, y1, x2, y2, width, net)
        else:
            sys.exit(f"{net}: ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    for (x0, y0), (x1, y1), (x2, y2) in zip(points, points[1:], points[2:]):
        if (x0 == x1) != (x1 == x2):
            chip.via("Via3", x1, y1, net)
    for (x1, y1), (x2, y2) in ((points[0], points[1]), (points[-1], points[-2])):
        if y1 == y2:
            chip.via("Via3", x1, y1, net)


def via3(chip, net, x, y):
    chip.via("Via3", x, y, net)


def same(name, *pins):
    """The routes below are drawn by hand, so the netlist must still put these pins on one net."""
    if any(pin[2] != name for pin in pins):
        sys.exit(f"{name}: the netlist moved a pin to {', '.join(sorted({pin[2] for pin in pins} - {name}))}; redraw this route")


def check(chip):
    """Shapes of different nets that touch or overlap on one metal."""
    found = []
    for layer in METALS:
        regions = {}
        for shape_layer, box, shape_net, _drawn in chip.shapes:
            if shape_layer == layer and shape_net:
                regions.setdefault(shape_net, db.Region()).insert(box.to_itype(LAYOUT.dbu))
        names = sorted(regions)
        for index, first in enumerate(names):
            grown = regions[first].sized(1)
            for second in names[index + 1:]:
                touching = grown & regions[second]
                if not touching.is_empty():
                    where = touching.bbox().to_dtype(LAYOUT.dbu).center()
                    found.append(f"{layer}: {first} meets {second} near ({where.x:.2f}, {where.y:.2f})")
    return found


# ---------------------------------------------------------------- output
def write(chip):
    top = LAYOUT.create_cell(CELL)
    for cell, trans in chip.insts:
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    for layer, box, _net, drawn in chip.shapes:
        if drawn:
            top.shapes(LAYOUT.layer(*LAYERS[layer])).insert(box)
    for text, layer, x, y in chip.labels:
        top.shapes(LAYOUT.layer(LAYERS[layer][0], TEXT)).insert(db.DText(text, x, y))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    top.write(str(OUTPUT), options)
    return top


# ---------------------------------------------------------------- floor plan
def build():
    chip = Block()

    # blocks, bottom up; the middle column starts right of XCCN and its CN tap
    x_middle = 53.5
    fold_block = folded()
    fold_box = fold_block.bbox()
    fold = chip.add(fold_block, at(x_middle - fold_box.left, -fold_box.bottom))
    fold_box = chip.bbox()

    input_block = input_device()
    x_input = fold["FOLD"][1].center().x - input_block.pins["FOLD"][1].center().x
    y_input = fold_box.top + 4.0 - input_block.pins["guard"][1].bottom
    source = chip.add(input_block, at(x_input, y_input))
    input_top = source["IN"][1].top

    mf_block = feedback_array()
    x_mf = source["IN"][1].center().x - mf_block.pins["IN"][1].center().x
    y_mf = input_top + 3.0 - mf_block.bbox().bottom
    mf = chip.add(mf_block, at(x_mf, y_mf))
    y_in = mf["IN"][1].center().y

    cap_block = feedback_caps()
    x_caps = 3.0
    y_caps = y_in - cap_block.pins["IN"][1].center().y
    caps = chip.add(cap_block, at(x_caps, y_caps))
    y_fb = caps["FB"][1].center().y

    y_cn, y_out = fold_box.top + 1.2, fold_box.top + 2.6
    comp_block = compensation_cap(y_cn)
    comp = chip.add(comp_block, at(0.0, 0.0))

    switch_block = switches()
    x_switch = mf["FB_right"][1].right + 5.0 - switch_block.bbox().left
    y_switch = y_fb + 4.0 - switch_block.bbox().bottom
    switch = chip.add(switch_block, at(x_switch, y_switch))

    load_block = loads()
    x_load = fold_box.right + 4.0 - load_block.bbox().left
    y_load = y_out + 8.0 - load_block.bbox().bottom
    load = chip.add(load_block, at(x_load, y_load))

    resistor_block = resistors(["XRSS", "XRPN", "XRPL"])
    x_res = x_load + load_block.bbox().left + 3.5
    res = chip.add(resistor_block, at(x_res, fold_box.bottom + 0.61))

    # IN
    same("IN", source["IN"], mf["IN"], caps["IN"], switch["IN"])
    x, y = up(chip, source["IN"])
    run(chip, "IN", (x, y), (x, y_in))
    via3(chip, "IN", x, y_in)
    x_switch_in, y_tap = switch["IN"][1].center().x, switch["IN"][1].bottom + 0.2
    up(chip, switch["IN"], x_switch_in, y_tap)
    run(chip, "IN", (caps["IN"][1].center().x, y_in), (x_switch_in, y_in), (x_switch_in, y_tap))
    chip.label("IN", "Metal4", x + 4.0, y_in)

    # FB
    same("FB", caps["FB"], mf["FB_left"], mf["FB_right"], switch["FB"])
    x_switch_fb = switch["FB"][1].center().x
    up(chip, switch["FB"], x_switch_fb, y_tap)
    run(chip, "FB", (caps["FB"][1].center().x, y_fb), (x_switch_fb, y_fb), (x_switch_fb, y_tap))
    for name in ("FB_left", "FB_right"):
        via3(chip, "FB", mf[name][1].center().x, y_fb)
    chip.label("FB", "Metal4", mf["FB_left"][1].center().x + 4.0, y_fb)

    # FOLD
    same("FOLD", fold["FOLD"], source["FOLD"])
    chip.wire("Metal2", fold["FOLD"][1].center().x, fold["FOLD"][1].top, source["FOLD"][1].center().x, source["FOLD"][1].center().y, 0.3, "FOLD")

    # CN
    same("CN", comp["CN"], load["CN"], fold["CN_gate"], fold["CN_sink"])
    x_cn = comp["CN"][1].center().x
    x_load_cn, y_load_cn = up(chip, load["CN"])
    run(chip, "CN", (x_cn, y_cn), (x_load_cn, y_cn), (x_load_cn, y_load_cn))
    for pin in (fold["CN_gate"], fold["CN_sink"]):
        x, y = up(chip, pin)
        run(chip, "CN", (x, y), (x, y_cn))
        via3(chip, "CN", x, y_cn)

    # OUT
    same("OUT", fold["OUT"], load["OUT"], switch["OUT"])
    x_fold_out, y_fold_out = up(chip, fold["OUT"], None, fold["OUT"][1].top - 1.75)
    x_load_out, y_load_out = up(chip, load["OUT"])
    run(chip, "OUT", (x_fold_out, y_fold_out), (x_fold_out, y_out), (x_load_out, y_out), (x_load_out, y_load_out))
    x, y = up(chip, switch["OUT"])
    run(chip, "OUT", (x, y), (x, y_out))
    via3(chip, "OUT", x, y_out)
    chip.label("OUT", "Metal4", x + 4.0, y_out)

    # loads to their resistors
    same("PN", load["PN"], res["XRPN", "b"])
    same("PS", load["PS"], res["XRPL", "b"])
    pad = res["XRPN", "b"][1].center()
    up(chip, res["XRPN", "b"])
    x, y = up(chip, load["PN"], load["PN"][1].left + 0.4)
    run(chip, "PN", (x, y), (x, pad.y), (pad.x, pad.y))
    pad = res["XRPL", "b"][1].center()
    up(chip, res["XRPL", "b"])
    x, y = up(chip, load["PS"], load["PS"][1].left + 0.4)
    run(chip, "PS", (x, y), (x, pad.y), (pad.x, pad.y))

    # SS
    same("SS", fold["SS"], res["XRSS", "a"])
    y_ss, y_vss = fold_box.bottom - 2.5, fold_box.bottom - 4.5
    pad = res["XRSS", "a"][1].center()
    up(chip, res["XRSS", "a"])
    x, y = up(chip, fold["SS"], fold["SS"][1].right - 1.2)
    run(chip, "SS", (x, y), (x, y_ss), (pad.x, y_ss), (pad.x, pad.y))

    # VSS rail along the bottom
    same("VSS", caps["VSS"], comp["VSS"], fold["VSS"], res["XRSS", "b"], switch["VSS"], source["VSS"])
    x_left = -1.5
    x_right = res["XRSS", "b"][1].center().x
    chip.wire("Metal4", x_left, y_vss, x_right, y_vss, 0.6, "VSS")
    x, y = caps["VSS"][1].center().x, caps["VSS"][1].center().y
    run(chip, "VSS", (x, y), (x_left, y), (x_left, y_vss))
    via3(chip, "VSS", x_left, y_vss)
    for step in range(1, 8):
        x = comp["VSS"][1].left + step * comp["VSS"][1].width() / 8
        chip.wire("Metal4", x, comp["VSS"][1].center().y, x, y_vss, 0.3, "VSS")
    ring_bottom = fold["VSS"][1]
    for x in (ring_bottom.left + 4.0, ring_bottom.center().x, ring_bottom.right - 3.0):
        up(chip, fold["VSS"], x)
        run(chip, "VSS", (x, ring_bottom.center().y), (x, y_vss))
        via3(chip, "VSS", x, y_vss)
    up(chip, res["XRSS", "b"])
    run(chip, "VSS", (x_right, res["XRSS", "b"][1].center().y), (x_right, y_vss))
    via3(chip, "VSS", x_right, y_vss)
    guard = source["VSS"][1]
    for x in (guard.left + 6.0, guard.center().x):
        chip.box("Metal1", x - 0.5, fold["VSS_top"][1].bottom, x + 0.5, guard.top, "VSS")
    x_switch_vss = source["guard"][1].right + 1.0
    x, y = up(chip, switch["VSS"], switch["VSS"][1].right - 0.3)
    run(chip, "VSS", (x, y), (x_switch_vss, y), (x_switch_vss, y_vss))
    via3(chip, "VSS", x_switch_vss, y_vss)
    chip.label("VSS", "Metal4", x_left + 2.0, y_vss)

    # VDD rail between the input device and Mf
    same("VDD", source["VDD"], switch["VDD"], load["VDD"], res["XRPN", "a"], res["XRPL", "a"])
    y_vdd = (source["guard"][1].top + mf_block.bbox().bottom + y_mf) / 2
    x_vdd = [source["VDD"][1].center().x, switch["VDD"][1].right - 0.3, load["VDD"][1].right - 2.0,
             res["XRPN", "a"][1].center().x, res["XRPL", "a"][1].center().x]
    chip.wire("Metal4", x_vdd[0], y_vdd, x_vdd[-1], y_vdd, 0.6, "VDD")
    for x, pin in zip(x_vdd, (source["VDD"], switch["VDD"], load["VDD"], res["XRPN", "a"], res["XRPL", "a"])):
        x, y = up(chip, pin, x)
        run(chip, "VDD", (x, y), (x, y_vdd))
        via3(chip, "VDD", x, y_vdd)
    chip.label("VDD", "Metal4", x_vdd[0] + 2.0, y_vdd)

    # ports on the gates and wells
    for name, pin in (("SG", fold["SG"]), ("PB", load["PB"]), ("CP", load["CP"]), ("RST", switch["RST"]),
                      ("RSTB", switch["RSTB"]), ("NW", mf["NW"]), ("VGF", mf["VGF"]), ("TP", caps["TP"])):
        if pin[2] != name:
            sys.exit(f"the pin labelled {name} is on {pin[2]}")
        chip.label(name, pin[0], pin[1].center().x, pin[1].center().y)
    return chip


if __name__ == "__main__":
    chip = build()
    unlabelled = set(PORTS) - {text for text, *_ in chip.labels}
    problems = check(chip) + [f"no label for the port {port}" for port in sorted(unlabelled)]
    problems += [f"{name} of the netlist is not drawn" for name in sorted(set(DEVICES) - DRAWN)]
    write(chip)
    if problems:
        sys.exit("\n".join([f"{OUTPUT} was written, but:"] + problems))
    print(f"wrote {OUTPUT}: {chip.bbox().width():.2f} x {chip.bbox().height():.2f} um")
