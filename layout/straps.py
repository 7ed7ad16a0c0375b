# ----------------------------------------------------------------------------
# straps.py: supply strap resistances placed in the top's netlist
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from aarhop.spice_number import SpiceNumberError, spice_number  # noqa: E402

# Only capacitance is extracted, so every block's supply terminals sit on one
# ideal net. The table splits a supply into the strap's nodes:
#
#   segment VSS NODE_A NODE_B OHMS    a strap piece ("pin" is the net itself)
#   tap     VSS PREFIX NODE           elements under PREFIX take NODE
#
# An element belongs to the longest prefix that its own name or, for
# Magic's numbered resistors, one of its other nets starts with.


class StrapError(Exception):
    """The table or the netlist cannot be read."""


def read_table(text):
    segments, taps = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "segment" and len(fields) == 5:
            try:
                ohms = spice_number(fields[4])
            except SpiceNumberError as exc:
                raise StrapError(f"line {number}: {exc}") from None
            if ohms <= 0:
                raise StrapError(f"line {number}: a segment needs a positive resistance")
            segments.append((fields[1], fields[2], fields[3], ohms))
        elif kind == "tap" and len(fields) == 4:
            taps.append((fields[1], fields[2].lower(), fields[3]))
        else:
            raise StrapError(f"line {number}: cannot read '{line.strip()}'")
    if not segments or not taps:
        raise StrapError("the table holds no segment or no tap")
    return segments, taps


def node_name(net, node):
    return net if node == "pin" else f"{net}_strap_{node}"


def place(netlist, table, cell="aarhop"):
    """The netlist with the cell's supply terminals moved onto strap nodes,
    and the count of terminals moved for each tap."""
    segments, taps = read_table(table)
    nets = {net for net, _, _, _ in segments}
    known = {(net, node) for net, a, b, _ in segments for node in (a, b)}
    for net, prefix, node in taps:
        if (net, node) not in known:
            raise StrapError(f"tap {prefix} on {net} names no segment node {node}")
    moved = {(net, prefix): 0 for net, prefix, _ in taps}

    out, inside, found = [], False, False
    for line in netlist.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
        elif head == ".ends" and inside:
            out.append(f"* supply straps")
            for number, (net, a, b, ohms) in enumerate(segments):
                out.append(f"RSTRAP{number} {node_name(net, a)} {node_name(net, b)} {ohms:.6g}")
            inside = False
        elif inside and head[:1] in ("x", "m", "r") and not head.startswith("xdummy"):
            fields = move(fields, nets, taps, moved)
            line = " ".join(fields)
        out.append(line)
    if not found:
        raise StrapError(f"no subcircuit {cell} in the netlist")
    for (net, prefix), count in moved.items():
        if count == 0:
            raise StrapError(f"no element on {net} under {prefix}")
    return "\n".join(out) + "\n", moved


def move(fields, nets, taps, moved):
    positional = [f for f in fields[1:] if "=" not in f]
    terminals = positional[:-1]
    for index, net in enumerate(terminals):
        if net not in nets:
            continue
        names = [fields[0].lower()] + [other.lower() for other in terminals if other != net]
        best = None
        for tap_net, prefix, node in taps:
            if tap_net == net and any(name.startswith(prefix) for name in names):
                if best is None or len(prefix) > len(best[0]):
                    best = (prefix, node)
        if best is not None:
            fields[1 + index] = node_name(net, best[1])
            moved[(net, best[0])] += 1
    return fields


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: straps.py TABLE NETLIST OUT")
    try:
        text, moved = place(Path(argv[1]).read_text(), Path(argv[0]).read_text())
    except (OSError, StrapError) as exc:
        sys.exit(f"straps: {exc}")
    Path(argv[2]).write_text(text)
    for (net, prefix), count in moved.items():
        print(f"{net:4} {prefix:24} {count:5d} terminals")


if __name__ == "__main__":
    main(sys.argv[1:])
