# ----------------------------------------------------------------------------
# rename.py: extracted transistors named after their schematic devices
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

# Magic numbers every finger X0, X1 and so on, and may list a drain as source.
# Each finger is given the name of the schematic device on the same nets (the
# first one, where parallel devices share them), the first finger exactly that
# name and the others a count behind it, with drain and source in the
# schematic's order. Benches then probe XMIP as they do on the schematic.


class RenameError(Exception):
    """The extracted netlist does not map onto the schematic."""


def swap_params(params):
    pairs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    out = []
    for item in params:
        key, _, value = item.partition("=")
        out.append(f"{pairs.get(key, key)}={value}" if key in pairs else item)
    return out


def transistor(fields):
    """Nets, model and parameters of a MOSFET line, or None for any other line."""
    if not fields or not fields[0].upper().startswith("X"):
        return None
    model = next((f for f in fields if f.lower().startswith("sky130_fd_pr__") and "fet" in f.lower()), None)
    if model is None:
        return None
    at = fields.index(model)
    nets = fields[1:at]
    if len(nets) != 4:
        raise RenameError(f"{fields[0]}: {len(nets)} terminals, 4 expected")
    return nets, model.lower(), fields[at + 1:]


def signature(nets, model):
    drain, gate, source, body = nets
    return model, gate, frozenset((drain, source)), body


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def schematic_devices(text):
    """Signature to (name, drain, source) of the first schematic device on it."""
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        parsed = transistor(fields)
        if parsed is None:
            continue
        nets, model, _ = parsed
        devices.setdefault(signature(nets, model), (fields[0].upper(), nets[0], nets[2]))
    if not devices:
        raise RenameError("no transistor in the schematic")
    return devices


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
def rename(schematic_text, extracted_text):
    devices = schematic_devices(schematic_text)
    counts = {}
    out = []
    for line in extracted_text.splitlines():
        fields = line.split()
        parsed = transistor(fields)
        if parsed is None:
            out.append(line)
            continue
        nets, model, params = parsed
        drain, gate, source, body = nets
        if drain == gate == source:
            name = "XDUMMY"
        else:
            key = signature(nets, model)
            if key not in devices:
                raise RenameError(f"{fields[0]} ({' '.join(nets)} {model}) has no schematic device")
            name, first, _ = devices[key]
            if drain != first:
                nets = [source, gate, drain, body]
                params = swap_params(params)
        counts[name] = counts.get(name, 0) + 1
        label = name if counts[name] == 1 and name != "XDUMMY" else f"{name}_{counts[name]}"
        out.append(" ".join([label, *nets, model, *params]))
    missing = sorted({name for name, _, _ in devices.values()} - set(counts))
    if missing:
        raise RenameError("schematic devices not found in the layout: " + ", ".join(missing))
    return "\n".join(out) + "\n", counts


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: rename.py SCHEMATIC EXTRACTED OUT")
    schematic, extracted, out = argv
    try:
        text, counts = rename(Path(schematic).read_text(), Path(extracted).read_text())
    except (OSError, RenameError) as exc:
        sys.exit(f"rename: {exc}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    fingers = sum(n for name, n in counts.items() if name != "XDUMMY")
    print(f"wrote {out}: {fingers} fingers of {len(counts) - ('XDUMMY' in counts)} devices, "
          f"{counts.get('XDUMMY', 0)} dummies")


if __name__ == "__main__":
    main(sys.argv[1:])
