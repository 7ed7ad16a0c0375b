# ----------------------------------------------------------------------------
# extract.py: own extraction of ch_chain with the well junctions
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import klayout.db as db

from rename import merge_parallel, swap_params

# ----------------------------------------------------------------------------
# Kit junction of an isolated p-well to its deep n-well
# ----------------------------------------------------------------------------
# sky130_fd_pr__model__parasitic__diode_pw2dn: area and edge terms scale with
# the corner's sw_pw_dnw_cj (0.3824 fF/um2 at tt). Magic's rules already hold
# 0.12 fF/um2 of p-well over deep n-well, so only the rest is added.
CJ_TT      = 0.3824     # fF/um2
CJSW_TT    = 0.3743     # fF/um
MJ, PB     = 0.33982, 0.58758
MJSW, PHP  = 0.23357, 0.5348
MAGIC_CJ   = 0.120      # fF/um2
REVERSE_V  = 0.75       # VDD - V(F), 0.68 to 0.77 V over the corners

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "met2_text": (69, 5)}
FOLLOWER = re.compile(r"^xch[123]_f[ab]$")
PROBED   = ["INP", "xch1_xa", "xch1_ma", "xch1_fa", "xch1_ta", "o1p", "xch1_s1", "xch1_s3"]


def junction_ff(area, perimeter):
    """Kit junction at REVERSE_V, tt, in fF."""
    bottom = area * CJ_TT * (1 + REVERSE_V / PB) ** -MJ
    edge = perimeter * CJSW_TT * (1 + REVERSE_V / PHP) ** -MJSW
    return bottom + edge


# ----------------------------------------------------------------------------
# Wells from the GDS
# ----------------------------------------------------------------------------
def wells(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    holes = (region("dnwell") - region("nwell")).merged()

    labels = []
    index = layout.find_layer(*LAYERS["met2_text"])
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and FOLLOWER.match(shape.text_string):
                # the text, not its position, takes the instance's displacement
                point = (shapes.trans() * shape.text).trans.disp
                labels.append((shape.text_string, point.x * dbu, point.y * dbu))
            shapes.next()

    found = {}
    for polygon in holes.each():
        box = polygon.bbox()
        centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
        net = min(labels, key=lambda l: (l[1] - centre[0]) ** 2 + (l[2] - centre[1]) ** 2)[0]
        if net in found:
            sys.exit(f"extract: two wells nearest to {net}")
        found[net] = dict(area=polygon.area() * dbu * dbu,
                          perimeter=polygon.perimeter() * dbu,
                          box=(box.width() * dbu, box.height() * dbu))
    return found


# ----------------------------------------------------------------------------
# Device names by role
# ----------------------------------------------------------------------------
# Magic numbers every finger X0, X1 and so on and may list a drain as source.
# Each transistor is renamed from its nets (xchK_m1a_N and so on) with drain
# and source in their usual order, so benches can probe one finger of each
# device. Netgen treats drain and source as one class, so the match holds.
def role(nets, model):
    drain, gate, source, body = nets
    stage = next((m.group(1) for n in nets for m in [re.match(r"xch([123])_", n)] if m), None)
    if "lvt" in model:
        if drain == gate == source:
            return "dummy", stage, False
        if gate == "SPEED":
            for flip in (False, True):
                d, s = (source, drain) if flip else (drain, source)
                if s == "VSS" and re.match(r"xch\d_z[13]$", d):
                    return f"st{d[-1]}", stage, flip
            half = re.match(r"xch\d_[fm]([ab])", drain).group(1)
            return f"sw{half}", stage, not drain.endswith(f"f{half}")
        for flip in (False, True):
            d, s = (source, drain) if flip else (drain, source)
            if d == "VDD" and re.match(r"xch\d_f[ab]$", s):
                return f"m5{s[-1]}", stage, flip
            if s.endswith("_s1") and re.match(r"xch\d_x[ab]$", d):
                return f"m1{d[-1]}", stage, flip
            if s.endswith("_s3") and re.match(r"xch\d_x[ab]$", gate):
                return f"m3{gate[-1]}", stage, flip
    else:
        if drain == gate == source:
            return "tail_dummy", None, False
        for flip in (False, True):
            d, s = (source, drain) if flip else (drain, source)
            if not re.match(r"xch\d_s[13]$", d):
                continue
            if gate == "NB" and s == "VSS":
                return f"t{d[-1]}n", d[3], flip
            if gate == "NBS" and s == f"{d[:-2]}z{d[-1]}":
                return f"t{d[-1]}s", d[3], flip
    sys.exit(f"extract: no role for {model} {' '.join(nets)}")


def junction_lines(found, prefix=""):
    """Capacitor lines of the wells' junctions, kit less Magic's share, on the
    nets named prefix + label. Prints the table and stores each well's addition."""
    lines = ["", "* isolated p-well junctions to the deep n-well (VDD), kit less Magic's share"]
    print(f"{'net':8} {'area um2':>9} {'edge um':>8} {'kit fF':>7} {'Magic fF':>8} {'added fF':>8} {'hand fF':>8}")
    for net in sorted(found):
        well = found[net]
        kit = junction_ff(well["area"], well["perimeter"])
        magic_part = MAGIC_CJ * well["area"]
        width, height = well["box"]
        hand = junction_ff(width * height, 2 * (width + height))
        added = well["added"] = kit - magic_part
        scale = "sw_pw_dnw_cj / 3.824e-4"
        lines.append(f"CJ{net} {prefix}{net} VDD {{{kit:.3f}e-15 * {scale} - {magic_part:.3f}e-15}}")
        print(f"{net:8} {well['area']:9.1f} {well['perimeter']:8.2f} {kit:7.1f} {magic_part:8.1f} {added:8.1f} {hand:8.1f}")
    return lines


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def main(gds, magic, out):
    found = wells(gds)
    if len(found) != 6:
        sys.exit(f"extract: {len(found)} isolated wells found, 6 expected")

    lines = Path(magic).read_text().splitlines()
    counts = {}
    body = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            model = next(f for f in fields if f.startswith("sky130_fd_pr__"))
            at = fields.index(model)
            nets, params = fields[1:at], fields[at + 1:]
            name, stage, flip = role(nets, model)
            if flip:
                nets = [nets[2], nets[1], nets[0], nets[3]]
                params = swap_params(params)
            key = f"xch{stage}_{name}" if stage else name
            counts[key] = counts.get(key, 0) + 1
            line = " ".join([f"X{key}_{counts[key]}", *nets, model, *params])
        body.append(line)

    junctions = junction_lines(found)
    # capacitance that extraction puts on the first stage's nets, junctions at tt
    totals = {net: well["added"] for net, well in found.items()}
    for line in body:
        fields = line.split()
        if fields and fields[0].startswith("C"):
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + float(fields[3]) * 1e15
    print("extracted capacitance of stage 1 nets (fF): " + ", ".join(
        f"{net} {totals.get(net, 0.0):.1f}" for net in PROBED))

    end = max(i for i, line in enumerate(body) if line.strip().lower().startswith(".ends"))
    body[end:end] = junctions
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(merge_parallel("\n".join(body)))
    print(f"wrote {out}: {sum(counts.values())} transistors in {len(counts)} roles")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: extract.py GDS MAGIC_NETLIST OUT")
    main(*sys.argv[1:])
