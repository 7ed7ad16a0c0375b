# ----------------------------------------------------------------------------
# aarhop.py: top assembly of the drawn blocks
# ----------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from draw import Sheet, boxes, nm, supply_strap

GDS = Path("build/gds")

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
LOWER_VSS   = 20.0       # the line driver's VSS strap along the south edge
LOWER_GAP   = 1.5
TRACK       = 0.6        # every signal and bias strap
PITCH       = 1.4        # channel tracks
RISER       = 1.2        # risers side by side
SPREAD      = 2.0        # a signal riser's pitch to its neighbours
GAP         = 2.0        # a signal strap's gap to its pair and its neighbours
VSS_BAND    = 14.0       # holds 1 mV from the chain's middle to either end
VDD_BAND    = 10.0
DRIVER_BAND = 12.0       # the line driver's VSS strap over its rail, below its MIMs
PIN_STRAP   = 12.0       # VSS pin to the signal row
MASTER      = 2.0        # master's source strap, IREF only
STUB_NB     = 20.0       # heights of the input stage's NB and NBS stubs
STUB_NBS    = 22.0
CELL_GAP    = 1.0        # between indicator cells
TAP_SHIFT   = 12.0       # CH1 and CH2 taps west of their output labels, clear of met3
HOLE        = 0.5        # met4 of the VSS strap kept back from a tap's drop
MIM_CLEAR   = 2.0        # other met3 kept from a coupling cell's plates

# channel tracks from the loop up; CH3's pair nearest the loop's heads. SPEED,
# a quiet pin over the whole of CH3's run, lies between it and the loop's
# filtered nodes: next to them, C3P ran beside FBP and under FBN further than
# C3N did, and the data moved their common mode by 2.4 mV (design notes, 10)
TRACKS = ["C3", "SPEED", "FBP", "FBN", "T4P", "T4N", "NB", "NBS", "RSSI", "VDDL", "VSSL", "DRVEN"]
CHANNEL = 1.1 + len(TRACKS) * PITCH + 0.9

# risers between the input stage and the chain, west to east
G1_RISERS = ["SPEED", "FBP", "FBN", "i1p", "i1n", "NB", "NBS"]

# an indicator cell's supplies, from the riser next to the cell outwards
FEEDS = ["OUT", "NB", "VDD", "VSS"]
FEED_TRACKS = {"OUT": "RSSI", "NB": "NB", "VDD": "VDDL", "VSS": "VSSL"}

# label layers, their drawing layers, and the layers joined into nets
LABELS      = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}
NET_LAYERS  = [(68, 20), (69, 20), (70, 20)]
NET_VIAS    = [(68, 44), (69, 44)]
LAYER_NAMES = {(68, 20): "met1", (69, 20): "met2", (70, 20): "met3"}


def snap(value):
    return round(value / 0.005) * 0.005


def region(*rects):
    return db.Region([db.Box(*(nm(v) for v in rect)) for rect in rects]).merged()


# ----------------------------------------------------------------------------
# Blocks and their pins
# ----------------------------------------------------------------------------
class Block:
    """One placed instance of a drawn cell, with its labelled pins."""

    def __init__(self, layout, name):
        self.layout, self.name = layout, name
        self.cell = layout.cell(name)
        self.bbox = self.cell.dbbox()
        self.trans, self.box = db.DTrans(), self.bbox

    def place(self, top, trans):
        shift = db.DVector(snap(trans.disp.x) - trans.disp.x, snap(trans.disp.y) - trans.disp.y)
        self.trans = db.DTrans(shift) * trans
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.bbox.transformed(self.trans)
        return self

    def _to_top(self, shapes):
        return shapes.transformed(self.trans.to_itype(self.layout.dbu))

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

    def layer(self, name):
        return LAYER_NAMES[self.label(name)[2]]

    def pin(self, name):
        """The merged metal under the label, in top coordinates."""
        point, _, drawing = self.label(name)
        metal = db.Region(self.cell.begin_shapes_rec(self.layout.find_layer(*drawing))).merged()
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return self._to_top(metal.interacting(spot))

    def edge(self, name, side):
        """(low, high, edge): the pin's extent along its own outermost edge
        on one side."""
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
        """The rectangle of the pin inside a window that lies across the
        label's x."""
        x = self.label(name)[1].x / 1000
        for box in boxes(self.pin(name) & region(window)):
            if box[0] <= x <= box[2]:
                return box
        raise KeyError(f"{self.name}: {name} does not cross the window {window}")

    def net(self, name, layer=(70, 20)):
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
        found = l2n.netlist().circuit_by_name(self.name).net_by_name(name)
        if found is None:
            raise KeyError(f"{self.name} has no net {name}")
        return self._to_top(l2n.shapes_of_net(found, metals[NET_LAYERS.index(layer)], True))


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
class Straps:
    """Horizontal straps in met2 and vertical straps in met3, so that any
    two straps of different nets may cross; via2 where a net turns."""

    def __init__(self, sheet):
        self.sheet = sheet

    def via(self, x1, y1, x2, y2):
        self.sheet.cuts("via2", x1, y1, x2, y2, 0.085, 0.065)

    def corner(self, horizontal, vertical):
        """An L of a met2 run (y1, y2, x1, x2) and a met3 run (x1, x2, y1, y2)."""
        y1, y2, hx1, hx2 = horizontal
        x1, x2, vy1, vy2 = vertical
        self.sheet.rect("met2", hx1, y1, hx2, y2)
        self.sheet.rect("met3", x1, vy1, x2, vy2)
        self.via(max(x1, min(hx1, hx2)), max(y1, min(vy1, vy2)), min(x2, max(hx1, hx2)), min(y2, max(vy1, vy2)))

    def onto(self, layer, x1, y1, x2, y2):
        """Cuts from a pin on layer up to met3 over the box."""
        if layer == "met1":
            self.sheet.rect("met2", x1, y1, x2, y2)
            self.sheet.cuts("via1", x1, y1, x2, y2, 0.085, 0.055)
        if layer in ("met1", "met2"):
            self.via(x1, y1, x2, y2)


class Channel:
    """Met2 tracks between the rows. Each riser that meets a track is
    recorded, and the track is drawn from its first riser to its last."""

    def __init__(self, sheet, bottom):
        self.sheet, self.bottom = sheet, bottom
        self.risers = defaultdict(list)

    def y(self, net):
        row = TRACKS.index("C3" if net in ("C3P", "C3N") else net)
        y = self.bottom + 1.1 + row * PITCH
        return y, y + TRACK

    def meet(self, net, x1, x2=None, via=True):
        self.risers[net].append((x1, x1 + TRACK if x2 is None else x2, via))

    def draw(self, straps):
        for net, risers in self.risers.items():
            y1, y2 = self.y(net)
            self.sheet.rect("met2", min(r[0] for r in risers), y1, max(r[1] for r in risers), y2)
            for x1, x2, via in risers:
                if via:
                    straps.via(x1, y1, x2, y2)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "aarhop")
    top = sheet.cell
    straps = Straps(sheet)

    # the indicator's own top cell is replaced by its subcells placed here
    names = ["input_stage", "ch_chain", "output_stage", "line_driver", "bias", "offset_loop"]
    for name in names + ["rssi"]:
        layout.read(str(GDS / f"{name}.gds"))
    layout.delete_cell(layout.cell("rssi").cell_index())
    inp, chain, out, driver, bias, loop = (Block(layout, name) for name in names)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------
    loop_top = LOWER_VSS + LOWER_GAP + loop.bbox.height()
    channel = Channel(sheet, loop_top)
    row_y = loop_top + CHANNEL

    # risers in the gaps, each signal strap GAP from its neighbours; each tap
    # pair is spread wider than the rectifier's pins and turns in onto them
    # at its foot
    probe = Block(layout, "rssi_rectifier")
    pin_pitch = snap(sum(probe.edge("INN", "north")[:2]) / 2 - sum(probe.edge("INP", "north")[:2]) / 2)
    tap_pitch = max(pin_pitch + SPREAD, TRACK + GAP)
    step = {"FBN": TRACK + GAP, "i1p": tap_pitch, "i1n": TRACK + GAP}
    o1, x = {}, 0.7
    for net in G1_RISERS:
        o1[net] = x
        x += step.get(net, RISER)
    g1_gap = snap(o1["NBS"] + TRACK + 0.7)
    o2 = {"NBS": 0.7}
    o2["C3P"] = o2["NBS"] + TRACK + GAP
    o2["C3N"] = o2["C3P"] + TRACK + GAP
    g2_gap = snap(o2["C3N"] + TRACK + 2.0)
    o3 = {"SPEED": 0.7, "FEEDS": 2.9}
    o3["OUTP"] = o3["FEEDS"] + (len(FEEDS) - 1) * RISER + TRACK + GAP
    o3["OUTN"] = o3["OUTP"] + TRACK + GAP
    o3["VDDL"] = o3["OUTN"] + TRACK + GAP
    o3["DRVEN"] = o3["VDDL"] + RISER
    g3_gap = snap(o3["DRVEN"] + TRACK + 1.5)

    inp.place(top, db.DTrans(-inp.bbox.left, row_y))
    chain.place(top, db.DTrans(inp.box.right + g1_gap - chain.bbox.left, row_y))
    out.place(top, db.DTrans(chain.box.right + g2_gap - out.bbox.left, row_y))
    driver.place(top, db.DTrans(out.box.right + g3_gap - driver.bbox.left, row_y))
    driver_x = driver.box.left
    height = chain.box.top

    g1 = {net: inp.box.right + x for net, x in o1.items()}
    chain_west = chain.edge("INP", "west")[2]
    chain_east = chain.edge("OUTP", "east")[2]
    g2 = {net: chain_east + x for net, x in o2.items()}
    out_east = out.edge("OUTP", "east")[2]
    g3 = {net: out_east + x for net, x in o3.items()}

    # loop mirrored, its sensing heads up, centred under the CH3 pair
    centre = snap((g2["C3P"] + g2["C3N"] + TRACK) / 2)
    loop.place(top, db.DTrans(db.DTrans.M0, centre - (loop.bbox.left + loop.bbox.right) / 2,
                              loop_top + loop.bbox.bottom))

    # bias under the chain's middle, its top level with the loop's
    middle = snap((chain_west + chain_east) / 2)
    bias.place(top, db.DTrans(middle - (bias.bbox.left + bias.bbox.right) / 2, loop_top - bias.bbox.top))

    # ------------------------------------------------------------------------
    # Input stage to CH1 (i1p, i1n)
    # ------------------------------------------------------------------------
    # The input stage puts OUTP above OUTN and the chain INP below INN, so
    # i1p drops past i1n on met3. Both risers go on down to the first
    # rectifier.
    rect_top = loop_top - CELL_GAP
    for net, source, sink in (("i1p", "OUTP", "INP"), ("i1n", "OUTN", "INN")):
        y1, y2, x_out = inp.edge(source, "east")
        z1, z2, x_in = chain.edge(sink, "west")
        x = g1[net]
        straps.corner((y1, y2, x_out, x + TRACK), (x, x + TRACK, rect_top - TRACK, y2))
        straps.corner((z1, z2, x, x_in), (x, x + TRACK, z1, y2))

    # ------------------------------------------------------------------------
    # CH3 to the output stage and to the loop's heads (C3P, C3N)
    # ------------------------------------------------------------------------
    c3_bottom = channel.y("C3")[0]
    for net, source, sink, head in (("C3P", "OUTP", "INP", "SENP"), ("C3N", "OUTN", "INN", "SENN")):
        y1, y2, x_chain = chain.edge(source, "east")
        z1, z2, x_out = out.edge(sink, "west")
        x = g2[net]
        straps.corner((y1, y2, x_chain, x + TRACK), (x, x + TRACK, c3_bottom, y2))
        straps.corner((z1, z2, x, x_out), (x, x + TRACK, c3_bottom, y2))
        channel.meet(net, x)

        # head: via1 onto its met1, met2 up into the track
        sense = loop.pin(head).bbox().to_dtype(layout.dbu)
        sheet.cuts("via1", sense.left, sense.bottom, sense.right, sense.top, 0.055, 0.085)
        sheet.rect("met2", sense.left, sense.bottom, sense.right, c3_bottom + TRACK)
        channel.meet(net, sense.left, sense.right, via=False)

    # ------------------------------------------------------------------------
    # Loop's filtered nodes to the feedback pair (FBP, FBN)
    # ------------------------------------------------------------------------
    for net in ("FBP", "FBN"):
        bus = loop.part(net, (loop.box.left, loop_top - 2.6, loop.box.right, loop_top))
        y1, y2, x_inp = inp.edge(net, "east")
        x, ty = g1[net], channel.y(net)
        sheet.rect("met3", bus[0], bus[1], bus[2], ty[1])
        channel.meet(net, bus[0], bus[2])
        straps.corner((y1, y2, x_inp, x + TRACK), (x, x + TRACK, ty[0], y2))
        channel.meet(net, x)

    # ------------------------------------------------------------------------
    # Master line (NB) and switched branch (NBS)
    # ------------------------------------------------------------------------
    # The input stage's NB and NBS reach its west edge only as met3 risers
    # behind its other pins, so each is fed by a met4 stub across the block.
    iref = bias.part("IREF", (bias.box.left, bias.box.bottom, bias.box.right, bias.box.top))
    nbs = bias.pin("NBS").bbox().to_dtype(layout.dbu)
    feeds = {"NB": (iref[0] + 0.3, iref[1], iref[3]), "NBS": (nbs.right - TRACK, nbs.bottom, nbs.top)}
    for net, stub in (("NB", STUB_NB), ("NBS", STUB_NBS)):
        ty, x = channel.y(net), g1[net]
        y1, y2, x_chain = chain.edge(net, "west")
        rise = max(y2, row_y + stub + 0.8)
        straps.corner((y1, y2, x, x_chain), (x, x + TRACK, ty[0], rise))
        channel.meet(net, x)

        # bias end: via2 on its met2, met3 up to the track
        fx, low, high = feeds[net]
        sheet.rect("met3", fx, low - 0.1, fx + TRACK, ty[1])
        sheet.cuts("via2", fx, low, fx + TRACK, high, 0.065, 0.04 if high - low < 0.4 else 0.085)
        channel.meet(net, fx)

        # met4 stub onto the input stage's riser
        riser = (inp.net(net) & region((inp.box.left, row_y + stub, inp.box.left + 5.0, row_y + stub + 0.8)))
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
    ty = channel.y("SPEED")
    y1, y2, x_inp = inp.edge("SPEED", "east")
    x = g1["SPEED"]
    sheet.rect("met3", x_inp, y1, x + TRACK, y2)
    z1, z2, x_chain = chain.edge("SPEED", "west")
    straps.corner((z1, z2, x, x_chain), (x, x + TRACK, ty[0], z2))
    channel.meet("SPEED", x)
    z1, z2, x_out = out.edge("SPEED", "east")
    x = g3["SPEED"]
    straps.corner((z1, z2, x_out, x + TRACK), (x, x + TRACK, ty[0], z2))
    channel.meet("SPEED", x)

    # ------------------------------------------------------------------------
    # Outputs to the north edge and down to the last tap
    # ------------------------------------------------------------------------
    for net in ("OUTP", "OUTN"):
        y1, y2, x_out = out.edge(net, "east")
        x = g3[net]
        straps.corner((y1, y2, x_out, x + TRACK), (x, x + TRACK, channel.y("T4" + net[-1])[0], height))
        channel.meet("T4" + net[-1], x)
        sheet.label("met3", net, x + TRACK / 2, height - 0.3)

    # ------------------------------------------------------------------------
    # Indicator
    # ------------------------------------------------------------------------
    def feed(cell, side, start, rails_to=None):
        """A cell's four supply rails out to risers beside it and up to
        their channel tracks. rails_to carries the rails on across other
        cells from the risers."""
        for k, name in enumerate(FEEDS):
            y1, y2, edge = cell.edge(name, side)
            x = start + k * RISER if side == "east" else start - k * RISER - TRACK
            layer = cell.layer(name)
            far = rails_to if rails_to is not None else edge
            sheet.rect(layer, min(far, x), y1, max(far, x + TRACK), y2)
            track = channel.y(FEED_TRACKS[name])
            sheet.rect("met3", x, min(y1, track[0]), x + TRACK, max(y2, track[1]))
            straps.onto(layer, x, y1, x + TRACK, y2)
            channel.meet(FEED_TRACKS[name], x)

    def rectifier(x_inp, y_top, centre=None):
        """A rectifier whose INP pin's north edge starts at x_inp, or which
        is centred on centre."""
        cell = Block(layout, "rssi_rectifier")
        if centre is None:
            x = x_inp - cell.edge("INP", "north")[0]
        else:
            x = snap(centre - cell.bbox.center().x)
        return cell.place(top, db.DTrans(x, y_top - cell.bbox.top))

    def pad(cell, name, x):
        """A met2 pad of riser width over a pin's north end."""
        x1, x2, y_pin = cell.edge(name, "north")
        box = (x, y_pin - TRACK, x + TRACK, y_pin)
        sheet.rect("met2", min(x, x1), box[1], max(x + TRACK, x2), box[3])
        return box

    # first tap under the input stage's outputs, its supplies east of G1
    first = rectifier(g1["i1p"], rect_top)
    for net, pin in (("i1p", "INP"), ("i1n", "INN")):
        straps.via(*pad(first, pin, g1[net]))
    feed(first, "east", chain.box.left + 1.0, rails_to=first.box.right)

    # CH1 and CH2 taps: met4 drops from their tracks, through a hole in the
    # VSS strap's met4, onto rectifiers at the top of the lower row
    holes = []
    for stage in ("o1", "o2"):
        label_x = chain.label(stage + "p")[1].x / 1000
        xp, xn = snap(label_x - TAP_SHIFT), snap(label_x - TAP_SHIFT + tap_pitch)
        cell = rectifier(xp, rect_top)
        for x, net, pin in ((xp, stage + "p", "INP"), (xn, stage + "n", "INN")):
            y1, y2, _ = chain.edge(net, "west")
            box = pad(cell, pin, x)
            sheet.stack("met2", "met4", x, y1, x + TRACK, y2)
            sheet.stack("met2", "met4", *box)
            sheet.rect("met4", x, box[1], x + TRACK, y2)
        holes.append((xp - HOLE, row_y - 1.0, xn + TRACK + HOLE, row_y + VSS_BAND + 1.0))
        feed(cell, "east", xn + TRACK + 1.0)

    # CH3 tap over the output stage: coupling cell turned so that its tap
    # pins face the pair's two rows below it, the rectifier turned over on top
    couple = Block(layout, "rssi_coupling")
    c3_rows = {"C3P": out.box.top + 1.0, "C3N": out.box.top + 1.0 + SPREAD}
    base = out.box.top + 1.5 + SPREAD + TRACK
    third = Block(layout, "rssi_coupling").place(top, db.DTrans(
        db.DTrans.M0, out.edge("INP", "west")[2] - couple.bbox.left, base + couple.bbox.top))
    for net, side in (("C3P", "P"), ("C3N", "N")):
        y = c3_rows[net]
        tab = third.net("T" + side).bbox().to_dtype(layout.dbu)
        straps.corner((y, y + TRACK, g2[net], tab.right), (tab.left, tab.right, y, tab.top))
        straps.via(g2[net], y, g2[net] + TRACK, y + TRACK)
    above = Block(layout, "rssi_rectifier").place(top, db.DTrans(
        db.DTrans.M0, snap(third.box.center().x - probe.bbox.center().x), third.box.top + CELL_GAP + probe.bbox.top))
    for gate, pin in (("GP", "INP"), ("GN", "INN")):
        x1, x2, y_pin = above.edge(pin, "south")
        sheet.rect("met2", x1, third.edge(gate, "north")[2] - 0.5, x2, y_pin)
    feed(above, "east", g3["FEEDS"], rails_to=above.box.right)

    # output tap: coupling cell east of the loop, its rectifier under it and
    # the load beside them on the same rails
    feeds_x = loop.box.right + len(FEEDS) * RISER + 0.5
    cell = Block(layout, "rssi_coupling").place(top, db.DTrans(
        feeds_x + MIM_CLEAR - couple.bbox.left, rect_top - couple.bbox.top))
    last = rectifier(None, cell.box.bottom - CELL_GAP, cell.box.center().x)
    for gate, pin in (("GP", "INP"), ("GN", "INN")):
        x1, x2, y_pin = last.edge(pin, "north")
        sheet.rect("met2", x1, y_pin, x2, cell.edge(gate, "south")[2] + 0.5)
    for side in ("P", "N"):
        tab = cell.net("T" + side).bbox().to_dtype(layout.dbu)
        sheet.rect("met3", tab.left, tab.bottom, tab.right, channel.y("T4" + side)[1])
        channel.meet("T4" + side, tab.left, tab.right)
    load = Block(layout, "rssi_load")
    load.place(top, db.DTrans(cell.box.right + MIM_CLEAR - load.bbox.left, last.box.bottom))
    feed(last, "west", feeds_x, rails_to=last.box.right)
    for name in ("OUT", "VDD"):
        y1, y2, _ = last.edge(name, "east")
        sheet.rect(last.layer(name), last.box.right, y1, load.edge("RSSI" if name == "OUT" else "VDD", "west")[2], y2)

    # ------------------------------------------------------------------------
    # Line driver
    # ------------------------------------------------------------------------
    # inputs from the output risers, SPEED and DRVEN from theirs, NB from the
    # CH3 tap's NB feed, which passes the driver's NB pin
    sources = {"INP": g3["OUTP"], "INN": g3["OUTN"], "SPEED": g3["SPEED"], "DRVEN": g3["DRVEN"],
               "NB": g3["FEEDS"] + FEEDS.index("NB") * RISER}
    for pin, x in sources.items():
        y1, y2, x_drv = driver.edge(pin, "west")
        low = channel.y(pin)[0] if pin in ("SPEED", "DRVEN") else y1
        straps.corner((y1, y2, x, x_drv), (x, x + TRACK, low, y2))
    channel.meet("DRVEN", g3["DRVEN"])
    for pin in ("DOUTP", "DOUTN"):
        y1, y2, x_drv = driver.edge(pin, "east")
        sheet.label("met2", pin, x_drv - 0.2, (y1 + y2) / 2)

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    signal = [inp, chain, out]
    landing = db.Region()
    for block in signal:
        landing += block.net("VSS")
    landing += driver.net("VSS")

    # The line driver's return runs from the pin along the south edge and
    # up beyond the indicator's load, apart from the amplifier's strap.
    driver_rail = driver.net("VSS").bbox().to_dtype(layout.dbu)
    vss = region((inp.box.left, row_y, out.box.right, row_y + VSS_BAND),
                 (middle - PIN_STRAP / 2, 0, middle + PIN_STRAP / 2, row_y),
                 (middle - PIN_STRAP / 2, 0, driver.box.right, LOWER_VSS),
                 (load.box.right + MIM_CLEAR, 0, driver.box.right, driver_rail.bottom + DRIVER_BAND),
                 (driver.box.left, driver_rail.bottom, driver.box.right, driver_rail.bottom + DRIVER_BAND))

    # loop's tap ring down into the south strap
    ring = (loop.box.left + 1.0, 1.0, loop.box.right - 1.0, LOWER_VSS - 0.5)
    sheet.rect("met1", ring[0], ring[1], ring[2], loop.box.bottom + 0.7)
    sheet.stack("met1", "met3", *ring)
    supply_strap(sheet, vss, landing + region(ring), region(*holes))

    # indicator's VSS track onto the pin strap, clear of the master strap
    ty = channel.y("VSSL")
    sheet.stack("met2", "met4", middle + 2.0, ty[0], middle + 2.0 + 2 * TRACK, ty[1])
    channel.meet("VSSL", middle + 2.0, middle + 2.0 + 2 * TRACK, via=False)

    landing = db.Region()
    for block in signal:
        landing += block.net("VDD")
    landing += driver.net("VDD")
    rails = {block: block.net("VDD").bbox().to_dtype(layout.dbu).bottom for block in signal + [driver]}
    vdd = region((inp.box.left, rails[inp], inp.box.right, height),
                 (out.box.left, rails[out], out.box.right, out.box.top),
                 (out.box.right, rails[out], driver_x, height),
                 (inp.box.left, height - VDD_BAND, driver_x, height),
                 (driver.box.left, rails[driver], driver.box.right, height))
    supply_strap(sheet, vdd, landing)

    # indicator's VDD track up to the VDD strap
    x = g3["VDDL"]
    sheet.rect("met3", x, channel.y("VDDL")[0], x + TRACK, height - 0.5)
    sheet.cuts("via3", x, height - VDD_BAND, x + TRACK, height - 0.5, 0.1)
    channel.meet("VDDL", x)

    # master's source on its own strap to the chain's VSS at its middle
    rail = bias.net("VSS").bbox().to_dtype(layout.dbu)
    sheet.rect("met3", middle - MASTER / 2, rail.bottom, middle + MASTER / 2, row_y + 0.5)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    for net in ("INP", "INN"):
        y1, y2, x_inp = inp.edge(net, "west")
        sheet.label("met2", net, x_inp + 0.2, (y1 + y2) / 2)
    for net, x in (("DRVEN", bias.box.left - 9.0), ("SPEED", bias.box.left - 6.0), ("IREF", bias.box.left - 3.0)):
        track = "NB" if net == "IREF" else net
        sheet.rect("met3", x, 0, x + TRACK, channel.y(track)[1])
        channel.meet(track, x)
        sheet.label("met3", net, x + TRACK / 2, 0.3)
    sheet.rect("met3", feeds_x - TRACK, 0, feeds_x, last.edge("OUT", "west")[1])
    sheet.label("met3", "RSSI", feeds_x - TRACK / 2, 0.3)
    sheet.label("met4", "VSS", middle, 1.0)
    sheet.label("met4", "VDD", driver_x - g3_gap / 2, height - 1.0)

    channel.draw(straps)

    width = driver.box.right
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"aarhop: {width:.2f} x {height:.2f} um, {width * height / 1e6:.4f} mm2, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/aarhop.gds")
