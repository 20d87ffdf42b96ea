# ----------------------------------------------------------------------------
# loop_probe.py  Tian probe inside a cell, for inner loops
# ----------------------------------------------------------------------------
"""Runs a loop-gain deck whose probe sits on a net inside a cell.

Usage: python3 benches/loop_probe.py DECK CELL "DRAIN GATE SOURCE" TERMINAL

The cell netlist that signoff supplies is copied into the run folder, the
given terminal of the one device inside CELL whose drain, gate and source
are on the named nets is moved onto a new net NET_tian, and
the Tian sources vtian (series, load side positive) and itian (shunt, into
the driving side) are placed inside the cell. DECK includes header.spice and
cells.spice from the run folder and probes the loop through
@v.<path>.vtian and @i.<path>.itian. Nothing in the project's own netlists
is changed. The device is found by its nets rather than its name, because
an extracted netlist renumbers devices but keeps port and inner net names.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import ngspice  # noqa: E402


class ProbeError(RuntimeError):
    pass


def split_terminal(netlist, cell, nets, terminal):
    """Netlist text with the probe placed on one terminal inside `cell`."""
    wanted = [net.lower() for net in nets.split()]
    lines = netlist.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
            continue
        if inside and head.startswith(".ends"):
            if len(found) != 1:
                raise ProbeError(f"{len(found)} devices on nets {nets} in {cell}, one expected")
            line_index = found[0]
            fields = lines[line_index].split()
            if terminal < 1 or terminal > len(wanted):
                raise ProbeError(f"terminal {terminal} is not one of the named nets")
            if line_index + 1 < len(lines) and lines[line_index + 1].startswith("+"):
                raise ProbeError(f"{fields[0]} continues on the next line")
            net = fields[terminal]
            fields[terminal] = net + "_tian"
            lines[line_index] = " ".join(fields)
            probe = [f"vtian {net}_tian {net} dc 0 ac 0", f"itian 0 {net} dc 0 ac 0"]
            return "\n".join(lines[:index] + probe + lines[index:]) + "\n", net
        if inside and head.startswith("x") and [field.lower() for field in fields[1:1 + len(wanted)]] == wanted:
            found.append(index)
    raise ProbeError(f"cell {cell} not found")


def main():
    if len(sys.argv) != 5:
        sys.exit('usage: loop_probe.py DECK CELL "DRAIN GATE SOURCE" TERMINAL')
    deck, cell, nets, terminal = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
    folder, header, netlist = ngspice.signoff_environment()
    with open(netlist) as handle:
        text, _ = split_terminal(handle.read(), cell, nets, terminal)
    ngspice.prepare(folder, header, text)
    with open(deck) as handle:
        found = ngspice.run(handle.read(), folder, "run")
    for name, value in found.items():
        print(f"{name} = {value!r}")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, ngspice.RunError) as error:
        sys.exit(f"loop_probe: {error}")
