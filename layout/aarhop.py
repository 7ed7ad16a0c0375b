# ----------------------------------------------------------------------------
# aarhop.py: top assembly of the drawn blocks
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import Sheet, boxes, nm, supply_strap

GDS = Path("build/gds")

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
LOWER_VSS  = 5.0        # VSS strap along the south edge, under the loop
LOWER_GAP  = 1.5
TRACK      = 0.6        # every signal and bias strap
PITCH      = 1.2        # channel tracks
CHANNEL    = 8.6        # loop top to the signal row
G1         = 8.0        # input stage to chain: seven risers
G2         = 6.0        # chain to output stage: NBS and the CH3 pair
G3         = 10.0       # output stage to line driver
DRIVER     = 150.0      # place kept for the line driver
VSS_BAND   = 14.0       # holds 1 mV from the chain's middle to either end
VDD_BAND   = 10.0
PIN_STRAP  = 12.0       # VSS pin to the signal row
MASTER     = 1.0        # master's source strap, IREF only
STUB_NB    = 20.0       # heights of the input stage's NB and NBS stubs
STUB_NBS   = 22.0

# channel tracks from the loop up; CH3's pair nearest the loop's heads
TRACKS = ["C3", "FBP", "FBN", "SPEED", "NB", "NBS"]

# risers between the input stage and the chain, west to east
G1_RISERS = ["SPEED", "FBP", "FBN", "i1p", "i1n", "NB", "NBS"]

LABELS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}
NET_LAYERS = [(68, 20), (69, 20), (70, 20)]
NET_VIAS = [(68, 44), (69, 44)]


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Blocks and their pins
# ----------------------------------------------------------------------------
class Block:
    """A block's GDS read into the top layout, with its labelled pins."""

    def __init__(self, layout, name):
        self.layout, self.name = layout, name
        layout.read(str(GDS / f"{name}.gds"))
        self.cell = layout.cell(name)
        self.bbox = self.cell.dbbox()
        self.trans = db.DTrans()

    def place(self, top, trans):
        shift = db.DVector(snap(trans.disp.x) - trans.disp.x, snap(trans.disp.y) - trans.disp.y)
        trans = db.DTrans(shift) * trans
        self.trans = trans
        top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        self.box = self.bbox.transformed(trans)

    def _to_top(self, region):
        return region.transformed(self.trans.to_itype(self.layout.dbu))

    def label(self, name):
        """The label's point in top coordinates and its drawing layer."""
        for (layer, datatype), drawing in LABELS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    point = db.Point(shape.text.x, shape.text.y)
                    return point, self.trans.to_itype(self.layout.dbu) * point, drawing
        raise KeyError(f"{self.name} has no pin {name}")

    def pin(self, name):
        """The merged metal under the block's label, in top coordinates."""
        point, _, drawing = self.label(name)
        metal = db.Region(self.cell.begin_shapes_rec(self.layout.find_layer(*drawing))).merged()
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return self._to_top(metal.interacting(spot))

    def edge(self, name, side):
        """The pin's extent along its own outermost edge on one side, as
        (low, high, edge)."""
        box = self.pin(name).bbox()
        strip = {"west": db.Box(box.left, box.bottom, box.left + 10, box.top),
                 "east": db.Box(box.right - 10, box.bottom, box.right, box.top),
                 "south": db.Box(box.left, box.bottom, box.right, box.bottom + 10),
                 "north": db.Box(box.left, box.top - 10, box.right, box.top)}[side]
        part = (self.pin(name) & db.Region(strip)).bbox()
        if side in ("west", "east"):
            return part.bottom / 1000, part.top / 1000, (box.left if side == "west" else box.right) / 1000
        return part.left / 1000, part.right / 1000, (box.bottom if side == "south" else box.top) / 1000

    def part(self, name, window):
        """The rectangle of the pin inside a window (um) that lies across
        the label's x."""
        x = self.label(name)[1].x / 1000
        for box in boxes(self.pin(name) & db.Region(db.Box(*(nm(v) for v in window)))):
            if box[0] <= x <= box[2]:
                return box
        raise KeyError(f"{self.name}: {name} does not cross the window {window}")

    def net(self, name, layer):
        """Every shape of a labelled net on one metal, met1 to met3 joined
        through their vias."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        metals = [l2n.make_layer(self.layout.find_layer(*m), f"m{k}") for k, m in enumerate(NET_LAYERS)]
        texts = [l2n.make_text_layer(self.layout.find_layer(m[0], 5), f"t{k}") for k, m in enumerate(NET_LAYERS)]
        vias = [l2n.make_layer(self.layout.find_layer(*v), f"v{k}") for k, v in enumerate(NET_VIAS)]
        for metal, text in zip(metals, texts):
            l2n.connect(metal)
            l2n.connect(metal, text)
        for k, via in enumerate(vias):
            l2n.connect(via)
            l2n.connect(metals[k], via)
            l2n.connect(via, metals[k + 1])
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(self.name)
        found = circuit.net_by_name(name)
        if found is None:
            raise KeyError(f"{self.name} has no net {name}")
        index = NET_LAYERS.index(layer)
        return self._to_top(l2n.shapes_of_net(found, metals[index], True))


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
class Straps:
    """Horizontal straps in met2, vertical straps in met3, via2 where they
    meet, so any two straps of different nets may cross."""

    def __init__(self, sheet):
        self.sheet = sheet

    def horizontal(self, y1, y2, x1, x2):
        self.sheet.rect("met2", x1, y1, x2, y2)

    def vertical(self, x1, x2, y1, y2):
        self.sheet.rect("met3", x1, y1, x2, y2)

    def via(self, x1, y1, x2, y2):
        self.sheet.cuts("via2", x1, y1, x2, y2, 0.085, 0.065)

    def corner(self, horizontal, vertical):
        """An L: a met2 run (y1, y2, x1, x2) and a met3 run (x1, x2, y1, y2)
        joined where they overlap."""
        self.horizontal(*horizontal)
        self.vertical(*vertical)
        y1, y2, hx1, hx2 = horizontal
        x1, x2, vy1, vy2 = vertical
        self.via(max(x1, min(hx1, hx2)), max(y1, min(vy1, vy2)), min(x2, max(hx1, hx2)), min(y2, max(vy1, vy2)))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "aarhop")
    top = sheet.cell
    straps = Straps(sheet)

    names = ["input_stage", "ch_chain", "output_stage", "bias", "offset_loop"]
    blocks = {name: Block(layout, name) for name in names}
    inp, chain, out, bias, loop = (blocks[name] for name in names)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------
    loop_top = LOWER_VSS + LOWER_GAP + loop.bbox.height()
    row_y = loop_top + CHANNEL

    inp.place(top, db.DTrans(-inp.bbox.left, row_y))
    chain.place(top, db.DTrans(inp.box.right + G1 - chain.bbox.left, row_y))
    out.place(top, db.DTrans(chain.box.right + G2 - out.bbox.left, row_y))
    driver_x = out.box.right + G3
    width = driver_x + DRIVER
    height = chain.box.top

    # risers in the gaps, each TRACK wide
    g1 = {net: inp.box.right + 0.7 + k * 1.0 for k, net in enumerate(G1_RISERS)}
    chain_east = chain.edge("OUTP", "east")[2]
    g2 = {"NBS": chain_east + 0.7, "C3P": chain_east + 2.2, "C3N": chain_east + 3.6}
    out_east = out.edge("OUTP", "east")[2]
    g3 = {"SPEED": out_east + 0.7, "OUTP": out_east + 2.2, "OUTN": out_east + 3.4}

    # loop mirrored, its sensing heads up, centred under the CH3 pair
    centre = snap((g2["C3P"] + g2["C3N"] + TRACK) / 2)
    loop.place(top, db.DTrans(db.DTrans.M0, centre - (loop.bbox.left + loop.bbox.right) / 2,
                              loop_top + loop.bbox.bottom))

    # bias under the chain's middle, its top level with the loop's
    middle = snap((chain.edge("INP", "west")[2] + chain_east) / 2)
    bias.place(top, db.DTrans(middle - (bias.bbox.left + bias.bbox.right) / 2, loop_top - bias.bbox.top))

    def track(net):
        y = loop_top + 1.1 + TRACKS.index(net) * PITCH
        return y, y + TRACK

    # ------------------------------------------------------------------------
    # Input stage to CH1 (i1p, i1n)
    # ------------------------------------------------------------------------
    # The input stage puts OUTP above OUTN and the chain INP below INN, so
    # i1p drops past i1n on met3.
    for net, source, sink in (("i1p", "OUTP", "INP"), ("i1n", "OUTN", "INN")):
        y1, y2, x_out = inp.edge(source, "east")
        z1, z2, x_in = chain.edge(sink, "west")
        x = g1[net]
        straps.corner((y1, y2, x_out, x + TRACK), (x, x + TRACK, z1, y2))
        straps.corner((z1, z2, x, x_in), (x, x + TRACK, z1, y2))

    # ------------------------------------------------------------------------
    # CH3 to the output stage and to the loop's heads (C3P, C3N)
    # ------------------------------------------------------------------------
    c3_y = track("C3")
    for net, source, sink, head in (("C3P", "OUTP", "INP", "SENP"), ("C3N", "OUTN", "INN", "SENN")):
        y1, y2, x_chain = chain.edge(source, "east")
        z1, z2, x_out = out.edge(sink, "west")
        x = g2[net]
        straps.corner((y1, y2, x_chain, x + TRACK), (x, x + TRACK, c3_y[0], y2))
        straps.corner((z1, z2, x, x_out), (x, x + TRACK, c3_y[0], y2))

        # head: via1 onto its met1, met2 up to the channel track
        sense = loop.pin(head).bbox().to_dtype(layout.dbu)
        sheet.cuts("via1", sense.left, sense.bottom, sense.right, sense.top, 0.055, 0.085)
        sheet.rect("met2", sense.left, sense.bottom, sense.right, c3_y[1])
        straps.corner((*c3_y, min(sense.left, x), max(sense.right, x + TRACK)), (x, x + TRACK, c3_y[0], c3_y[1]))

    # ------------------------------------------------------------------------
    # Loop's filtered nodes to the feedback pair (FBP, FBN)
    # ------------------------------------------------------------------------
    loop_box = loop.box
    for net in ("FBP", "FBN"):
        bus = loop.part(net, (loop_box.left, loop_top - 2.6, loop_box.right, loop_top))
        y1, y2, x_inp = inp.edge(net, "east")
        x = g1[net]
        ty = track(net)
        sheet.rect("met3", bus[0], bus[1], bus[2], ty[1])
        straps.corner((*ty, x, bus[2]), (bus[0], bus[2], ty[0], ty[1]))
        straps.corner((*ty, x, x + TRACK), (x, x + TRACK, ty[0], y2))
        straps.corner((y1, y2, x_inp, x + TRACK), (x, x + TRACK, ty[0], y2))

    # ------------------------------------------------------------------------
    # Master line (NB) and switched branch (NBS)
    # ------------------------------------------------------------------------
    # The input stage's NB and NBS reach its west edge only as met3 risers
    # behind its other pins, so each is fed by a met4 stub across the block.
    iref = bias.part("IREF", (bias.box.left, bias.box.bottom, bias.box.right, bias.box.top))
    nbs = bias.pin("NBS").bbox().to_dtype(layout.dbu)
    feeds = {"NB": ((iref[0] + 0.3, iref[0] + 0.3 + TRACK), iref), "NBS": ((nbs.right - TRACK, nbs.right), None)}
    for net, stub in (("NB", STUB_NB), ("NBS", STUB_NBS)):
        ty, x = track(net), g1[net]
        (fx1, fx2), bus = feeds[net]
        y1, y2, x_chain = chain.edge(net, "west")
        rise = max(y2, row_y + stub + 0.8)
        straps.corner((*ty, x, fx2), (x, x + TRACK, ty[0], rise))
        straps.corner((y1, y2, x, x_chain), (x, x + TRACK, ty[0], rise))

        # bias end: via2 on its met2, met3 up to the track
        low = bus[1] if bus else nbs.bottom
        high = bus[3] if bus else nbs.top
        straps.corner((*ty, fx1, fx2), (fx1, fx2, low - 0.1, ty[1]))
        sheet.cuts("via2", fx1, low, fx2, high, 0.065, 0.04 if high - low < 0.4 else 0.085)

        # met4 stub onto the input stage's riser
        riser = inp.net(net, (70, 20)) & db.Region(db.Box(*(nm(v) for v in (
            inp.box.left, row_y + stub, inp.box.left + 5.0, row_y + stub + 0.8))))
        riser = riser.bbox().to_dtype(layout.dbu)
        sheet.rect("met4", riser.left, row_y + stub, x + TRACK, row_y + stub + 0.8)
        for left, right in ((riser.left, riser.right), (x, x + TRACK)):
            sheet.cuts("via3", left, row_y + stub, right, row_y + stub + 0.8, 0.1)

    # chain to output stage: NB level across, NBS down to the stage's line
    y1, y2, x_chain = chain.edge("NB", "east")
    sheet.rect("met2", x_chain, y1, out.edge("NB", "west")[2], y2)
    y1, y2, x_chain = chain.edge("NBS", "east")
    z1, z2, x_out = out.edge("NBS", "west")
    x = g2["NBS"]
    straps.corner((y1, y2, x_chain, x + TRACK), (x, x + TRACK, z1, y2))
    straps.corner((z1, z2, x, x_out), (x, x + TRACK, z1, y2))

    # ------------------------------------------------------------------------
    # SPEED
    # ------------------------------------------------------------------------
    ty = track("SPEED")
    straps.horizontal(*ty, g1["SPEED"], g3["SPEED"] + TRACK)
    y1, y2, x_inp = inp.edge("SPEED", "east")
    x = g1["SPEED"]
    sheet.rect("met3", x_inp, y1, x + TRACK, y2)
    z1, z2, x_chain = chain.edge("SPEED", "west")
    straps.corner((*ty, x, x + TRACK), (x, x + TRACK, ty[0], z2))
    straps.corner((z1, z2, x, x_chain), (x, x + TRACK, ty[0], z2))
    z1, z2, x_out = out.edge("SPEED", "east")
    x = g3["SPEED"]
    straps.corner((*ty, x, x + TRACK), (x, x + TRACK, ty[0], z2))
    straps.corner((z1, z2, x_out, x + TRACK), (x, x + TRACK, ty[0], z2))

    # ------------------------------------------------------------------------
    # Outputs to the north edge
    # ------------------------------------------------------------------------
    for net in ("OUTP", "OUTN"):
        y1, y2, x_out = out.edge(net, "east")
        x = g3[net]
        straps.corner((y1, y2, x_out, x + TRACK), (x, x + TRACK, y1, height))
        sheet.label("met3", net, x + TRACK / 2, height - 0.3)

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    def region(*rects):
        return db.Region([db.Box(*(nm(v) for v in rect)) for rect in rects]).merged()

    signal = [inp, chain, out]
    landing = db.Region()
    for block in signal:
        landing += block.net("VSS", (70, 20))
    vss = region((inp.box.left, row_y, out.box.right, row_y + VSS_BAND),
                 (middle - PIN_STRAP / 2, 0, middle + PIN_STRAP / 2, row_y),
                 (middle - PIN_STRAP / 2, 0, loop_box.right, LOWER_VSS))

    # loop's tap ring down into the south strap
    ring = (loop_box.left + 1.0, 1.0, loop_box.right - 1.0, LOWER_VSS - 0.5)
    sheet.rect("met1", ring[0], ring[1], ring[2], loop_box.bottom + 0.7)
    sheet.stack("met1", "met3", *ring)
    supply_strap(sheet, vss, landing + region(ring))

    landing = db.Region()
    for block in signal:
        landing += block.net("VDD", (70, 20))
    rails = {block: block.net("VDD", (70, 20)).bbox().to_dtype(layout.dbu).bottom for block in signal}
    vdd = region(*[(block.box.left, rails[block], block.box.right, height) for block in signal],
                 (inp.box.left, height - VDD_BAND, driver_x, height))
    supply_strap(sheet, vdd, landing)

    # master's source on its own strap to the chain's VSS at its middle
    rail = bias.net("VSS", (70, 20)).bbox().to_dtype(layout.dbu)
    sheet.rect("met3", middle - MASTER / 2, rail.bottom, middle + MASTER / 2, row_y + 0.5)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    for net in ("INP", "INN"):
        y1, y2, x_inp = inp.edge(net, "west")
        sheet.label("met2", net, x_inp + 0.2, (y1 + y2) / 2)
    for net, x in (("SPEED", bias.box.left - 6.0), ("IREF", bias.box.left - 3.0)):
        ty = track("SPEED" if net == "SPEED" else "NB")
        straps.corner((*ty, x, x + TRACK), (x, x + TRACK, 0, ty[1]))
        sheet.label("met3", net, x + TRACK / 2, 0.3)
    sheet.label("met4", "VSS", middle, 1.0)
    sheet.label("met4", "VDD", driver_x - G3 / 2, height - 1.0)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"aarhop: {width:.2f} x {height:.2f} um, {width * height / 1e6:.4f} mm2, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aarhop.gds")
