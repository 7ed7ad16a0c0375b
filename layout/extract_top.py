# ----------------------------------------------------------------------------
# extract_top.py: own extraction of the drawn top, aarhop
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

from extract import junction_lines, wells
from rename import RenameError, flat_devices, merge_parallel, rename, spice_value, subcircuits

TOP        = "aarhop"
CHAIN_PATH = "xcore_xch_"
WELLS      = 6

# Wire loads that the schematic of aarhop_core carried before the top was
# drawn, on the nets between blocks (fF a net).
ESTIMATES = {
    "xcore_i1p": 15, "xcore_i1n": 15, "c3p": 15, "c3n": 15, "fbp": 5, "fbn": 5,
    "xcore_o1p": 2, "xcore_o1n": 2, "xcore_o2p": 2, "xcore_o2n": 2, "outp": 5, "outn": 5,
}


# ----------------------------------------------------------------------------
# Capacitance of nets
# ----------------------------------------------------------------------------
def net_capacitance(text, scale=None):
    """Sum of the capacitors on each net, in fF, names in lower case; scale
    maps a net name before it is counted (None drops it)."""
    totals = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        if fields[3].startswith("{"):
            continue
        value = spice_value(fields[3]) * 1e15
        for net in fields[1:3]:
            net = net.lower()
            net = scale(net) if scale else net
            if net is not None:
                totals[net] = totals.get(net, 0.0) + value
    return totals


def block_ports(schematic_text):
    """Block cell, instance path and port-to-flat-net map of each block under
    aarhop_core and aarhop, as the flat extraction names the nets."""
    cells = subcircuits(schematic_text)
    placed = []
    for parent, prefix, nets in ((TOP, "", None), ("aarhop_core", "xcore", None)):
        ports, lines = cells[parent]
        outer = {port.lower(): port.lower() for port in ports}
        if parent == "aarhop_core":
            top_lines = cells[TOP][1]
            core = next(fields for fields in top_lines if fields[-1].lower() == "aarhop_core")
            outer = {port.lower(): net.lower() for port, net in zip(ports, core[1:-1])}
        for fields in lines:
            model = fields[-1].lower()
            if model not in cells or model == "aarhop_core":
                continue
            inner = cells[model][0]
            mapping = {}
            for port, net in zip(inner, fields[1:-1]):
                net = net.lower()
                mapping[port.lower()] = outer.get(net) or (f"{prefix}_{net}" if prefix else net)
            path = f"{prefix}_{fields[0].lower()}" if prefix else fields[0].lower()
            placed.append((model, path, mapping))
    return placed


def wiring_table(top_text, schematic_text, block_netlists, estimates=ESTIMATES):
    """Rows of (net, top fF, blocks' own fF, wiring fF, estimate fF) for every
    net that had an estimated wire load."""
    top = net_capacitance(top_text)
    own = {}
    for model, path, mapping in block_ports(schematic_text):
        netlist = block_netlists.get(model)
        if netlist is None:
            continue
        for port, cap in net_capacitance(netlist).items():
            flat = mapping.get(port)
            if flat is not None:
                own[flat] = own.get(flat, 0.0) + cap
    rows = []
    for net, estimate in estimates.items():
        if net not in top:
            raise RenameError(f"no capacitance on {net} in the top's extraction")
        rows.append((net, top[net], own.get(net, 0.0), top[net] - own.get(net, 0.0), estimate))
    return rows


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) < 4:
        sys.exit("usage: extract_top.py GDS MAGIC_NETLIST OUT SCHEMATIC... [CELL=NETLIST ...]")
    gds, magic, out = argv[:3]
    schematics = [item for item in argv[3:] if "=" not in item]
    blocks = dict(item.split("=", 1) for item in argv[3:] if "=" in item)
    try:
        schematic_text = "\n".join(Path(path).read_text() for path in schematics)
        magic_text = Path(magic).read_text()
        devices = flat_devices(schematic_text, TOP)
        text, counts = rename(None, magic_text, devices)
        block_texts = {cell: Path(path).read_text() for cell, path in blocks.items()}
        rows = wiring_table(magic_text, schematic_text, block_texts)
    except (OSError, RenameError) as exc:
        sys.exit(f"extract_top: {exc}")

    found = wells(gds)
    if len(found) != WELLS:
        sys.exit(f"extract_top: {len(found)} isolated wells found, {WELLS} expected")
    body = text.splitlines()
    end = max((i for i, line in enumerate(body) if line.strip().lower().startswith(".ends")), default=None)
    if end is None:
        sys.exit("extract_top: no .ends in the extracted netlist")
    body[end:end] = junction_lines(found, CHAIN_PATH)
    try:
        merged = merge_parallel("\n".join(body))
    except RenameError as exc:
        sys.exit(f"extract_top: {exc}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(merged)

    print(f"{'net':12} {'top fF':>8} {'blocks fF':>9} {'wiring fF':>9} {'estimate fF':>11}")
    for net, total, own, wiring, estimate in rows:
        print(f"{net:12} {total:8.1f} {own:9.1f} {wiring:9.1f} {estimate:11.1f}")
    fingers = sum(n for name, n in counts.items() if name != "XDUMMY")
    print(f"wrote {out}: {fingers} fingers of {len(counts) - ('XDUMMY' in counts)} devices, "
          f"{counts.get('XDUMMY', 0)} dummies")


if __name__ == "__main__":
    main(sys.argv[1:])
