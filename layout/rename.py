# ----------------------------------------------------------------------------
# rename.py: extracted transistors named after their schematic devices
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from aarhop.netlist import joined_lines  # noqa: E402
from aarhop.spice_number import SpiceNumberError, spice_number  # noqa: E402

# Magic numbers every finger X0, X1 and so on, and may list a drain as source.
# Each finger is given the name of the schematic device on the same nets (the
# first one, where parallel devices share them), the first finger exactly that
# name and the others a count behind it, with drain and source in the
# schematic's order. Benches then probe XMIP as they do on the schematic.
#
# Fingers of one size on the same nets are then simulated as one instance
# with m, because the kit's device expansion costs more than the whole
# transient once a block holds hundreds of fingers. The kit's mult scales the
# mismatch draw by 1/sqrt(mult), so the merged device varies as the fingers
# together do, and the junction areas and perimeters are the fingers' mean.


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
        nets = [net.lower() for net in nets]
        devices.setdefault(signature(nets, model), (fields[0].upper(), nets[0], nets[2]))
    if not devices:
        raise RenameError("no transistor in the schematic")
    return devices


# ----------------------------------------------------------------------------
# Whole hierarchy
# ----------------------------------------------------------------------------
# A drawn top is extracted flat, with its inner nets named by their path
# (xcore/xin/sa becomes xcore_xin_sa). Its devices take the same path names,
# xcore_xin_xt1an1 for XT1AN1 of the input stage, so a bench probes
# @m.xdut.xcore_xin_xt1an1 where it probed @m.xdut.xcore.xin.xt1an1.
def subcircuits(text):
    """Name to (ports, element lines) of every subcircuit, continuations joined."""
    cells, current = {}, None
    for line in joined_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1].lower()
            cells[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            cells[current][1].append(fields)
    return cells


def flat_devices(text, top):
    """Signature to (path name, drain, source) of every transistor under top,
    with nets as the flat extraction names them, in lower case."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise RenameError(f"no subcircuit {top} in the schematic")
    devices = {}

    def walk(cell, prefix, nets, depth):
        if depth > 20:
            raise RenameError(f"{cell}: the hierarchy is deeper than 20 levels")
        ports, lines = cells[cell]
        local = {port.lower(): net for port, net in zip(ports, nets)}

        def flat(net):
            net = net.lower()
            return local.get(net) or (f"{prefix}_{net}" if prefix else net)

        for fields in lines:
            positional = [f for f in fields if "=" not in f]
            name, model = fields[0].lower(), positional[-1].lower()
            path = f"{prefix}_{name}" if prefix else name
            if model in cells:
                if len(positional) - 2 != len(cells[model][0]):
                    raise RenameError(f"{path}: {len(positional) - 2} nets for {model}")
                walk(model, path, [flat(net) for net in positional[1:-1]], depth + 1)
                continue
            parsed = transistor(fields)
            if parsed is None:
                continue
            flat_nets = [flat(net) for net in parsed[0]]
            devices.setdefault(signature(flat_nets, parsed[1]), (path, flat_nets[0], flat_nets[2]))

    walk(top.lower(), "", [port.lower() for port in cells[top.lower()][0]], 0)
    if not devices:
        raise RenameError(f"no transistor under {top}")
    return devices


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
def rename(schematic_text, extracted_text, devices=None):
    """Fingers named after the schematic's devices, by the block's own
    schematic or by the signatures given (flat_devices). Nets compare in lower
    case, as signoff writes a block's inner nets. In a flat extraction, nets
    that Magic names by position are first given their schematic names
    (unnamed_nets)."""
    flat = devices is not None
    devices = devices if flat else schematic_devices(schematic_text)
    lines = extracted_text.splitlines()
    names = unnamed_nets(lines, devices) if flat else {}
    counts = {}
    out = []
    for line in lines:
        fields = line.split()
        if names and fields and not fields[0].startswith("*"):
            fields = [names.get(field.lower(), field) for field in fields]
            line = " ".join(fields)
        parsed = transistor(fields)
        if parsed is None:
            out.append(line)
            continue
        nets, model, params = parsed
        drain, gate, source, body = nets
        if drain == gate == source:
            name = "XDUMMY"
        else:
            key = signature([net.lower() for net in nets], model)
            if key not in devices:
                raise RenameError(f"{fields[0]} ({' '.join(nets)} {model}) has no schematic device")
            name, first, _ = devices[key]
            if drain.lower() != first:
                nets = [source, gate, drain, body]
                params = swap_params(params)
        counts[name] = counts.get(name, 0) + 1
        label = name if counts[name] == 1 and name != "XDUMMY" else f"{name}_{counts[name]}"
        out.append(" ".join([label, *nets, model, *params]))
    missing = sorted({name for name, _, _ in devices.values()} - set(counts))
    if missing:
        raise RenameError("schematic devices not found in the layout: " + ", ".join(missing))
    return "\n".join(out) + "\n", counts


# Where LVS matches but cannot tell two nets apart, as with both sides of a
# pair left floating, signoff's extraction names them by position
# (net_345_01_64_56). Each such net takes the schematic net that the
# extraction names nowhere and that puts its transistors on schematic
# devices. The most constrained transistor goes first; where two nets could
# swap, as the two sides of a symmetric pair can, the first device by name
# decides, and any later transistor that then fits no device fails.
def unnamed_nets(lines, devices):
    """Extracted net (lower case) to schematic net, for the nets that the
    schematic does not hold."""
    parsed = []
    for line in lines:
        fields = line.split()
        found = transistor(fields)
        if found is not None and not (found[0][0] == found[0][1] == found[0][2]):
            parsed.append((fields[0], [net.lower() for net in found[0]], found[1]))
    known = {net for key in devices for net in (key[1], key[3], *key[2])}
    named = {net for _, nets, _ in parsed for net in nets}
    free = known - named
    names = {}

    def matches(nets, model):
        """Every assignment of the unnamed nets that puts the transistor on a device."""
        drain, gate, source, body = nets
        found = []
        for key, (device, _, _) in sorted(devices.items(), key=lambda item: item[1][0]):
            if key[0] != model:
                continue
            pairs = sorted(key[2]) if len(key[2]) == 2 else [next(iter(key[2]))] * 2
            for d, s in {(pairs[0], pairs[1]), (pairs[1], pairs[0])}:
                assigned, fits = {}, True
                for net, target in ((gate, key[1]), (body, key[3]), (drain, d), (source, s)):
                    if net in known:
                        fits = net == target
                    elif net in names or net in assigned:
                        fits = names.get(net, assigned.get(net)) == target
                    else:
                        taken = target in names.values() or target in assigned.values()
                        fits = target in free and not taken
                        assigned[net] = target
                    if not fits:
                        break
                if fits and assigned not in found:
                    found.append(assigned)
        return found

    waiting = [item for item in parsed if any(net not in known for net in item[1])]
    while waiting:
        options = [(item, matches(item[1], item[2])) for item in waiting]
        item, found = min(options, key=lambda option: len(option[1]))
        if not found:
            name, nets, model = item
            raise RenameError(f"{name} ({' '.join(nets)} {model}) has no schematic device")
        names.update(found[0])
        waiting = [other for other in waiting
                   if any(net not in known and net not in names for net in other[1])]
    return names


# ----------------------------------------------------------------------------
# Parallel fingers
# ----------------------------------------------------------------------------
JUNCTIONS = ("ad", "as", "pd", "ps")


def merge_parallel(text):
    """Transistor lines on the same nets with the same w and l joined into the
    first of them, with m and mult the finger count. Other lines pass as they are."""
    groups, out = {}, []
    for line in text.splitlines():
        fields = line.split()
        parsed = transistor(fields)
        if parsed is None:
            out.append(line)
            continue
        nets, model, params = parsed
        values = dict(item.partition("=")[::2] for item in params)
        if "m" in values or "mult" in values:
            raise RenameError(f"{fields[0]} already carries m or mult")
        key = (model, *nets, values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = (fields[0], nets, model, values, [])
            out.append(key)
        groups[key][4].append(values)
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        name, nets, model, values, fingers = groups[item]
        count = len(fingers)
        merged = dict(values)
        for key in JUNCTIONS:
            if key in values:
                mean = sum(spice_value(finger.get(key, "0")) for finger in fingers) / count
                merged[key] = f"{mean:.6g}"
        params = [f"{key}={value}" for key, value in merged.items()]
        if count > 1:
            params += [f"m={count}", f"mult={count}"]
        lines.append(" ".join([name, *nets, model, *params]))
    return "\n".join(lines) + "\n"


def spice_value(text):
    try:
        return spice_number(text)
    except SpiceNumberError:
        raise RenameError(f"'{text}' is not a number") from None


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: rename.py SCHEMATIC EXTRACTED OUT")
    schematic, extracted, out = argv
    try:
        text, counts = rename(Path(schematic).read_text(), Path(extracted).read_text())
        text = merge_parallel(text)
    except (OSError, RenameError) as exc:
        sys.exit(f"rename: {exc}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    fingers = sum(n for name, n in counts.items() if name != "XDUMMY")
    print(f"wrote {out}: {fingers} fingers of {len(counts) - ('XDUMMY' in counts)} devices, "
          f"{counts.get('XDUMMY', 0)} dummies")


if __name__ == "__main__":
    main(sys.argv[1:])
