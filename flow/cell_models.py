# ----------------------------------------------------------------------------
# cell_models.py  functional copy of the kit's standard-cell models for Icarus
# ----------------------------------------------------------------------------
"""Writes the kit's cell models and primitives as one file that Icarus runs.

The kit's models hold specify blocks that Icarus does not parse (ifnone on
an edge-sensitive path), and their timing checks are what drive each cell's
delayed_ nets. The copy drops the specify blocks, ties each delayed_ net to
its pin, and gives every flip-flop and latch primitive 0.1 ns from clock to
output. The other gates stay at zero delay, so the clock tree reaches every
register within one time step, and no register's output can change before
a register deeper in the tree has taken its edge.

    python3 flow/cell_models.py KIT_VERILOG_DIR OUT.v
"""
import os
import re
import sys

CLOCK_TO_OUTPUT_NS = 0.1


class CellModelError(Exception):
    pass


def functional(cells, primitives):
    text, blocks = re.subn(r"\n\s*specify\b.*?\bendspecify\b", "\n", cells, flags=re.S)
    if blocks == 0:
        raise CellModelError("the cell models hold no specify block")

    def tie(match):
        names = re.findall(r"delayed_(\w+)", match.group(0))
        return "wire " + ", ".join(f"delayed_{name} = {name}" for name in names) + ";"

    text, ties = re.subn(r"wire\s+delayed_\w+(?:\s*,\s*delayed_\w+)*\s*;", tie, text)
    text, stored = re.subn(r"^(\s*)(ihp_(?:dff|latch)\w*)\s*\(", rf"\1\2 #{CLOCK_TO_OUTPUT_NS} (",
                           text, flags=re.M)
    if ties == 0 or stored == 0:
        raise CellModelError(f"found {ties} delayed_ declarations and {stored} storage primitives")
    if re.search(r"\$setuphold|\$recrem|\$width", text):
        raise CellModelError("a timing check is left outside the specify blocks")
    header = "// Written by flow/cell_models.py from the kit's cell models; do not edit.\n"
    return header + primitives + "\n" + text


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    folder, out = sys.argv[1:]
    try:
        with open(os.path.join(folder, "sg13g2_stdcell.v")) as handle:
            cells = handle.read()
        with open(os.path.join(folder, "sg13g2_udp.v")) as handle:
            primitives = handle.read()
        text = functional(cells, primitives)
    except (OSError, CellModelError) as error:
        sys.exit(f"cell_models.py: {error}")
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
