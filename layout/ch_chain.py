# ----------------------------------------------------------------------------
# ch_chain.py: layout of the three-stage Cherry-Hooper chain
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "dnwell": (64, 18),  "nwell": (64, 20),   "diff": (65, 20),  "tap": (65, 44),
    "poly":   (66, 20),  "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm":   (93, 44),  "psdm": (94, 20),    "lvtn": (125, 44), "rpm": (86, 20),
    "li":     (67, 20),  "mcon": (67, 44),    "met1": (68, 20),  "via1": (68, 44),
    "met2":   (69, 20),  "via2": (69, 44),    "met3": (70, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20)}
METALS = ["li", "met1", "met2", "met3"]
STACK = {"met1": ("mcon", 0.06), "met2": ("via1", 0.085), "met3": ("via2", 0.085)}

SD       = 0.28         # source/drain strip: contact and 0.055 to each gate
BAR      = (0.34, 0.67) # gate bar, distance from the diffusion edge
GAP      = 0.30         # between metal tracks
HEAD     = 2.08         # res_high_po contact head
SLOT     = (0.19, 0.52) # res_high_po contact slot width and space
RING     = 1.43         # n-well ring: 1.03 over the deep n-well and 0.40 beyond

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_LVT    = 0.15
L_TAIL   = 0.50
WF_M1    = 6.25         # 4 fingers a side
WF_M3    = 7.50         # 12 fingers a side
WF_M5    = 10.0         # M5 10 fingers, switch 5
WF_TAIL  = 12.5         # 4 fingers a unit
RF0      = (5.73, 0.55) # Magic reads a body 0.16 um short, so 0.5 would fail P+ poly.1a
RF1      = (5.73, 0.80)
R1       = (5.73, 2.24)
R2       = (1.41, 1.74)
R_SPACE  = 0.50

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
STAGE_W  = 57.0
CENTRE   = STAGE_W / 2
WELL_GAP = 6.0          # between the two n-well rings of a stage
STRAP    = 3.0
BUS_S1   = 1.0
BUS_S3   = 1.5
BUS_VSS  = 1.5
TRACK    = 0.6
EDGE     = 0.65         # resistors from the stage edge: RPM 0.9 from the next stage's
M1_X0    = 18.0


def nm(value):
    return int(round(value * 1000))


def span(xs, ys):
    """A box from its x and y ranges."""
    return xs[0], ys[0], xs[1], ys[1]


class Sheet:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, mx, my=None):
        """The largest centred array of cuts that keeps (mx, my) inside the box."""
        size, space = (nm(v) for v in CUTS[layer])
        starts = []
        for low, high, margin in ((x1, x2, mx), (y1, y2, mx if my is None else my)):
            low, high = nm(min(low, high)) + nm(margin), nm(max(low, high)) - nm(margin)
            count = (high - low + space) // (size + space)
            if count < 1:
                raise ValueError(f"no {layer} fits in ({x1}, {y1}, {x2}, {y2})")
            first = low + (high - low - count * size - (count - 1) * space) // 10 * 5
            starts.append([first + k * (size + space) for k in range(count)])
        for x in starts[0]:
            for y in starts[1]:
                self.shapes(layer).insert(db.Box(x, y, x + size, y + size))

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Pads of every metal from bottom to top over the box, joined by cuts."""
        for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            self.rect(layer, x1, y1, x2, y2)
            if layer != bottom:
                self.cuts(STACK[layer][0], x1, y1, x2, y2, STACK[layer][1])

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))


# ----------------------------------------------------------------------------
# Device helpers
# ----------------------------------------------------------------------------
def fet_row(sheet, x0, y0, wf, length, fingers, strips, bars, down=None, up=None, lvt=True):
    """A row of fingers on one diffusion. fingers holds each gate's net ("" for a
    dummy), strips each diffusion strip's net, bars the side of each gate's bar.
    down and up give the far end of a strip's met1. Returns strip centres and the
    met2 bus over each gate bar."""
    down, up = down or {}, up or {}
    pitch = length + SD
    width = len(fingers) * pitch + SD
    xs = [x0 + SD / 2 + k * pitch for k in range(len(fingers) + 1)]
    gates = [x0 + SD + k * pitch for k in range(len(fingers))]
    below = (y0 - BAR[1], y0 - BAR[0])
    above = (y0 + wf + BAR[0], y0 + wf + BAR[1])

    sheet.rect("diff", x0, y0, x0 + width, y0 + wf)
    sheet.rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + wf + 0.125)
    if lvt:
        sheet.rect("lvtn", gates[0] - 0.18, y0 - 0.18, gates[-1] + length + 0.18, y0 + wf + 0.18)

    # diffusion strips
    for x, net in zip(xs, strips):
        sheet.rect("li", x - 0.085, y0, x + 0.085, y0 + wf)
        sheet.cuts("licon", x - 0.085, y0, x + 0.085, y0 + wf, 0, 0.12)
        sheet.cuts("mcon", x - 0.085, y0, x + 0.085, y0 + wf, 0, 0.12)
        sheet.rect("met1", x - 0.13, down.get(net, y0), x + 0.13, up.get(net, y0 + wf))

    # gate fingers; a dummy's gate and both ends share one net, so LVS drops it
    for k, (gx, net) in enumerate(zip(gates, fingers)):
        if net:
            low = below[0] if bars[net] == "below" else y0 - 0.13
            high = above[1] if bars[net] == "above" else y0 + wf + 0.13
            sheet.rect("poly", gx, low, gx + length, high)
            continue
        outer, centre, half = xs[0 if k == 0 else -1], gx + length / 2, max(length, 0.27) / 2
        sheet.rect("poly", gx, below[0], gx + length, y0 + wf + 0.13)
        sheet.rect("poly", centre - half, below[0], centre + half, below[1])
        sheet.cuts("licon", centre - 0.085, below[0], centre + 0.085, below[1], 0, 0.08)
        sheet.rect("li", min(outer - 0.085, centre - half), below[0], max(outer + 0.085, centre + half), below[1])
        sheet.rect("li", outer - 0.085, below[0], outer + 0.085, y0)

    # gate bars, each under a met2 bus
    buses = {}
    for net, side in bars.items():
        mine = [gx for gx, f in zip(gates, fingers) if f == net]
        x1, x2 = mine[0], mine[-1] + length
        y1, y2 = below if side == "below" else above
        sheet.rect("poly", x1, y1, x2, y2)
        sheet.rect("li", x1, y1, x2, y2)
        sheet.cuts("licon", x1, y1, x2, y2, 0.08)
        crossing = down if side == "below" else up
        for x, strip in zip(xs, strips):
            if x1 < x < x2 and strip not in crossing:
                sheet.rect("met1", x - 0.13, y1 - 0.015, x + 0.13, y2 + 0.015)
                sheet.cuts("mcon", x - 0.085, y1, x + 0.085, y2, 0, 0.08)
                sheet.cuts("via1", x - 0.13, y1 - 0.015, x + 0.13, y2 + 0.015, 0.055, 0.085)
        buses[net] = (x1, y1 - 0.04, x2, y2 + 0.04)
        sheet.rect("met2", *buses[net])
    sides = {below if side == "below" else above for side in bars.values()}
    if "" in fingers:
        sides.add(below)
    for y1, y2 in sides:
        sheet.rect("npc", x0, y1 - 0.02, x0 + width, y2 + 0.02)
    return xs, buses, width


def strip_vias(sheet, xs, strips, net, y1, y2):
    """Via1 from every met1 strip of net onto a met2 bus between y1 and y2."""
    for x, strip in zip(xs, strips):
        if strip == net:
            sheet.cuts("via1", x - 0.13, y1, x + 0.13, y2, 0.055, 0.085)


def tap(sheet, x1, y1, x2, y2, kind, margin=(0.12, 0.12)):
    """A contacted tap strip with li and met1 over it."""
    sheet.rect("tap", x1, y1, x2, y2)
    sheet.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.rect("li", x1, y1, x2, y2)
    sheet.cuts("licon", x1, y1, x2, y2, *margin)
    sheet.rect("met1", x1, y1, x2, y2)
    sheet.cuts("mcon", x1, y1, x2, y2, 0.06)


def resistor(sheet, x, y, size):
    """A res_high_po with its body upright and its lower left corner at (x, y).
    Returns the met1 over its lower and upper heads."""
    width, length = size
    top = y + 2 * HEAD + length
    sheet.rect("poly", x, y, x + width, top)
    sheet.rect("polyres", x, y + HEAD, x + width, y + HEAD + length)
    count = int((width - 2 * 0.255 + SLOT[1]) / sum(SLOT) + 1e-6)
    first = x + (width - count * SLOT[0] - (count - 1) * SLOT[1]) / 2
    heads = []
    for slot, (li1, li2) in (((y + 0.08, y + HEAD), (y, y + HEAD + 0.08)),
                             ((top - HEAD, top - 0.08), (top - HEAD - 0.08, top))):
        for k in range(count):
            sx = first + k * sum(SLOT)
            sheet.rect("licon", sx, slot[0], sx + SLOT[0], slot[1])
        sheet.rect("li", x, li1, x + width, li2)
        metal = (x + 0.02, li1 + 0.05, x + width - 0.02, li2 - 0.05)
        sheet.rect("met1", *metal)
        sheet.cuts("mcon", *metal, 0.06)
        heads.append(metal)
    return heads


def resistor_row(sheet, x, y, sizes):
    """Resistors side by side, lower edges level. Returns each one's heads."""
    heads = []
    for size in sizes:
        heads.append(resistor(sheet, x, y, size))
        x += size[0] + R_SPACE
    return heads


def resistor_implants(sheet):
    """RPM, PSDM and NPC over every resistor of the cell, with narrow gaps closed."""
    bodies = sheet.region("poly").interacting(sheet.region("polyres"))
    for layer, grow, close in (("rpm", 0.2, 0.42), ("psdm", 0.11, 0.19), ("npc", 0.095, 0.135)):
        grown = bodies.sized(nm(grow)).sized(nm(close)).sized(-nm(close))
        sheet.shapes(layer).insert(grown)


def isolated_well(sheet, x1, y1, x2, y2):
    """Deep n-well and n-well ring around a p-well hole. Returns area and perimeter."""
    sheet.rect("dnwell", x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
    sheet.rect("nwell", x1 - RING, y1 - RING, x1, y2 + RING)
    sheet.rect("nwell", x2, y1 - RING, x2 + RING, y2 + RING)
    sheet.rect("nwell", x1, y1 - RING, x2, y1)
    sheet.rect("nwell", x1, y2, x2, y2 + RING)
    return (x2 - x1) * (y2 - y1), 2 * (x2 - x1 + y2 - y1)


# ----------------------------------------------------------------------------
# Tail row: 9 + 5 units of one bias line, interleaved, drains on three buses
# ----------------------------------------------------------------------------
def tail_row(layout):
    sheet = Sheet(layout, "ch_chain_tail")
    bias = "NB"
    units = 28
    drains = ["s1" if (k + 1) * 10 // units > k * 10 // units else "s3" for k in range(units)]
    strips = ["VSS", "VSS"]
    for drain in drains:
        strips += [drain, "VSS"]
    strips.append("VSS")
    fingers = [""] + [bias] * 2 * units + [""]
    s3a = (WF_TAIL + GAP, WF_TAIL + GAP + BUS_S3 * 2 / 3)
    s1 = (s3a[1] + GAP, s3a[1] + GAP + BUS_S1)
    s3b = (s1[1] + GAP, s1[1] + GAP + s3a[1] - s3a[0])
    xs, buses, width = fet_row(sheet, 0, 0, WF_TAIL, L_TAIL, fingers, strips, {bias: "below"},
                               down={"VSS": -1.31}, up={"s3": s3b[1], "s1": s1[1]}, lvt=False)
    for net, (y1, y2) in (("s3", s3a), ("s1", s1), ("s3", s3b)):
        sheet.rect("met2", 0, y1, width, y2)
        strip_vias(sheet, xs, strips, net, y1, y2)
    return sheet.cell, width, (s1[1] + s1[0]) / 2, s3a, s1, s3b


# ----------------------------------------------------------------------------
# Half stage: resistors and the M5 well of one side, drawn as the left half
# ----------------------------------------------------------------------------
def half(layout, rows):
    sheet = Sheet(layout, "ch_chain_half")

    # Rf0: four in parallel, m above, x below
    rf0 = resistor_row(sheet, EDGE, rows["rf0"], [RF0] * 4)

    # R2 in the centre column, t above, OUT below
    r2_x = CENTRE - 2.5
    (r2_low, r2_high), = resistor_row(sheet, r2_x, rows["rf0"], [R2])

    # Rf1 under the well, f above, m below
    rf1_x = 13.3
    rf1 = resistor_row(sheet, rf1_x, rows["rf1"], [RF1] * 2)
    sheet.rect("met1", rf1_x, rf0[0][1][3], rf1[-1][0][2], rf1[0][0][1])

    # R1 by the well, VDD above, t below
    r1 = resistor_row(sheet, EDGE, rows["r1"], [R1] * 2)
    resistor_implants(sheet)

    # M5 (gate t) and its switch (gate SPEED) in one isolated p-well
    well_x2 = CENTRE - WELL_GAP / 2 - RING - 0.34
    y0 = rows["well"]
    fingers = ["t"] * 10 + ["SPEED"] * 5
    strips = ["f", "VDD"] * 5 + ["f", "m", "f", "m", "f", "m"]
    width = len(fingers) * (L_LVT + SD) + SD
    x0 = well_x2 - width
    f_bus = (y0 - 1.01 - TRACK, y0 - 1.01)
    m_bus = (f_bus[0] - GAP - TRACK, f_bus[0] - GAP)
    xs, buses, _ = fet_row(sheet, x0, y0, WF_M5, L_LVT, fingers, strips, {"t": "below", "SPEED": "above"},
                           down={"f": f_bus[0], "m": m_bus[0]}, up={"VDD": rows["vdd"] + 0.5})
    tap_x = (x0 - 0.30 - 0.29, x0 - 0.30)
    tap(sheet, tap_x[0], y0, tap_x[1], y0 + WF_M5, "p", (0.06, 0.12))
    sheet.rect("met1", tap_x[0], f_bus[0], tap_x[1], y0)
    hole = (tap_x[0] - 0.13, y0 - BAR[1], xs[-1] + SD / 2 + 0.34, y0 + WF_M5 + BAR[1])
    area, perimeter = isolated_well(sheet, *hole)
    ntap_y = (hole[3] + 0.51, hole[3] + 0.92)
    tap(sheet, hole[0], ntap_y[0], hole[2], ntap_y[1], "n")

    # f: strips, body tap and the upper heads of Rf1
    m_first = min(x for x, s in zip(xs, strips) if s == "m")
    window = (rf1_x + 0.3, m_first - 0.13 - 0.3)
    sheet.rect("met1", window[0], rf1[0][1][3] - 0.5, window[1], f_bus[1])
    sheet.rect("met2", window[0], f_bus[0], xs[-2] + 0.13, f_bus[1])
    strip_vias(sheet, xs, strips, "f", *f_bus)
    sheet.cuts("via1", window[0], f_bus[0], tap_x[0] - 0.3, f_bus[1], 0.085)

    # m: switch sources down to the join of Rf1 and Rf0
    m_x = (rf1_x + 0.7, rf1_x + 1.3)
    sheet.rect("met2", m_x[0], m_bus[0], xs[-1] + 0.13, m_bus[1])
    strip_vias(sheet, xs, strips, "m", *m_bus)
    sheet.rect("met3", m_x[0], rf0[0][1][3] - 0.6, m_x[1], m_bus[1])
    sheet.cuts("via2", *span(m_x, m_bus), 0.085)
    sheet.stack("met1", "met3", m_x[0], rf0[0][1][3] - 0.6, m_x[1], rf0[0][1][3])

    # t: gate bus west to R1's lower heads and east to R2's upper head
    t_bus = buses["t"]
    r1_x = (r1[0][0][2] - 1.0, r1[0][0][2] - 0.4)
    t_x = (r2_x + 0.4, r2_x + 1.0)
    sheet.rect("met2", r1_x[0], t_bus[1], t_x[1], t_bus[3])
    sheet.rect("met1", r1_x[0], t_bus[1], r1_x[1], r1[0][0][1] + 0.5)
    sheet.rect("met1", r1[0][0][0], r1[0][0][1], r1[-1][0][2], r1[0][0][3])
    sheet.cuts("via1", r1_x[0], t_bus[1], r1_x[1], t_bus[3], 0.055, 0.085)
    sheet.rect("met3", t_x[0], r2_high[1] + 0.4, t_x[1], t_bus[3])
    sheet.cuts("via2", *span(t_x, t_bus[1::2]), 0.065, 0.085)
    sheet.stack("met1", "met3", t_x[0], r2_high[1] + 0.4, t_x[1], r2_high[1] + 1.2)

    # VDD: R1's upper heads and the drains reach into the strap
    sheet.rect("met1", r1[0][1][0], r1[0][1][1], r1[-1][1][2], rows["vdd"] + 0.5)

    # SPEED: the switch's gate bus runs the width of the stage
    speed = buses["SPEED"]
    sheet.rect("met2", 0, speed[1], CENTRE, speed[3])

    # parallel heads of Rf0 joined
    sheet.rect("met1", rf0[0][0][0], rf0[0][0][1], rf0[-1][0][2], rf0[0][0][3])
    sheet.rect("met1", rf0[0][1][0], rf0[0][1][1], rf0[-1][1][2], rf0[0][1][3])
    sheet.rect("met1", rf1[0][0][0], rf1[0][0][1], rf1[-1][0][2], rf1[0][0][3])
    sheet.rect("met1", rf1[0][1][0], rf1[0][1][1], rf1[-1][1][2], rf1[0][1][3])

    return sheet.cell, dict(area=area, perimeter=perimeter, speed=speed, rf0=rf0, r2=(r2_low, r2_high),
                            out_x=(r2_x + 0.4, r2_x + 1.0), f_label=(window[0] + 0.3, sum(f_bus) / 2))


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
def stage(layout):
    sheet = Sheet(layout, "ch_chain_stage")

    # tails: NB row on the VSS strap, NBS row mirrored over the shared buses
    tail, tail_w, axis, s3a, s1, s3b = tail_row(layout)
    tail_x, tail_y = round((STAGE_W - tail_w) / 2 / 0.005) * 0.005, STRAP + 1.01
    top_tail = tail_y + 2 * axis
    sheet.cell.insert(db.DCellInstArray(tail.cell_index(), db.DTrans(tail_x, tail_y)))
    sheet.cell.insert(db.DCellInstArray(tail.cell_index(), db.DTrans(db.DTrans.M0, tail_x, top_tail)))
    nb = (tail_y - 0.71, tail_y - 0.30)
    nbs = (top_tail + 0.30, top_tail + 0.71)
    sheet.rect("met2", 0, nb[0], STAGE_W, nb[1])
    sheet.rect("met2", 0, nbs[0], STAGE_W, nbs[1])
    tail_bus = {name: (tail_y + y1, tail_y + y2) for name, (y1, y2) in (("s3a", s3a), ("s1", s1), ("s3b", s3b))}

    # VSS: bottom strap with its tap, second bus over the NBS row
    sheet.rect("met1", 0, 0, STAGE_W, STRAP)
    sheet.rect("met2", 0, 0, STAGE_W, STRAP)
    sheet.rect("met3", 0, 0, STAGE_W, STRAP)
    sheet.cuts("via1", 0, 0, STAGE_W, STRAP, 0.3)
    sheet.cuts("via2", 0, 0, STAGE_W, STRAP, 0.3)
    tap(sheet, 0, STRAP - 1.0, STAGE_W, STRAP - 0.5, "p")
    vss2 = (top_tail + 1.01, top_tail + 1.01 + BUS_VSS)
    sheet.rect("met1", 0, vss2[0], STAGE_W, vss2[1])
    tap(sheet, 0, vss2[0] + 0.5, STAGE_W, vss2[1] - 0.5, "p")
    for x in (1.0, STAGE_W - 2.5):
        sheet.stack("met1", "met3", x, vss2[0], x + 1.5, vss2[1])
        sheet.rect("met3", x, STRAP - 0.5, x + 1.5, vss2[1])

    # M1 and M3, ABBA in units of two fingers, a dummy at each end
    pair_y = vss2[1] + GAP + 1.01 + BUS_S3
    m1_fingers = [""] + [g for g in "AABBBBAA"] + [""]
    m1_fingers = [{"A": "INP", "B": "INN"}.get(g, "") for g in m1_fingers]
    m1_strips = ["s1", "s1", "xa", "s1", "xb", "s1", "xb", "s1", "xa", "s1", "s1"]
    m1_top = pair_y + WF_M1
    xa1, xb1 = (m1_top + 1.01, m1_top + 1.01 + TRACK), (m1_top + 1.91, m1_top + 1.91 + TRACK)
    m1_xs, m1_buses, m1_w = fet_row(sheet, M1_X0, pair_y, WF_M1, L_LVT, m1_fingers, m1_strips,
                                    {"INP": "below", "INN": "above"}, down={"s1": pair_y - 1.01 - BUS_S1},
                                    up={"xa": xa1[1], "xb": xb1[1]})
    m3_x0 = M1_X0 + m1_w + 2.6
    units = "ABBAABBAABBA"
    m3_fingers = [""] + [{"A": "xa", "B": "xb"}[u] for u in units for _ in "12"] + [""]
    m3_strips = ["s3"]
    for u in units:
        m3_strips += ["s3", {"A": "OUTP", "B": "OUTN"}[u]]
    m3_strips += ["s3", "s3"]
    m3_top = pair_y + WF_M3
    outp, outn = (m3_top + 1.01, m3_top + 1.01 + TRACK), (m3_top + 1.91, m3_top + 1.91 + TRACK)
    m3_xs, m3_buses, m3_w = fet_row(sheet, m3_x0, pair_y, WF_M3, L_LVT, m3_fingers, m3_strips,
                                    {"xa": "below", "xb": "above"}, down={"s3": pair_y - 1.01 - BUS_S3},
                                    up={"OUTP": outp[1], "OUTN": outn[1]})

    # sources: buses under each pair and met3 down to the tail buses
    s1_bus = (pair_y - 1.01 - BUS_S1, pair_y - 1.01)
    s3_bus = (pair_y - 1.01 - BUS_S3, pair_y - 1.01)
    sheet.rect("met2", M1_X0, s1_bus[0], M1_X0 + m1_w, s1_bus[1])
    strip_vias(sheet, m1_xs, m1_strips, "s1", *s1_bus)
    sheet.rect("met2", m3_x0, s3_bus[0], m3_x0 + m3_w, s3_bus[1])
    strip_vias(sheet, m3_xs, m3_strips, "s3", *s3_bus)
    for x in (M1_X0 + 0.4, M1_X0 + m1_w - 1.6):
        sheet.rect("met3", x, tail_bus["s1"][0], x + 1.2, s1_bus[1])
        sheet.cuts("via2", x, s1_bus[0], x + 1.2, s1_bus[1], 0.085)
        sheet.cuts("via2", x, tail_bus["s1"][0], x + 1.2, tail_bus["s1"][1], 0.085)
    for x in (m3_x0 + 0.5, m3_x0 + m3_w / 2 - 0.6, m3_x0 + m3_w - 1.7):
        sheet.rect("met3", x, tail_bus["s3a"][0], x + 1.2, s3_bus[1])
        for y1, y2 in (s3_bus, tail_bus["s3a"], tail_bus["s3b"]):
            sheet.cuts("via2", x, y1, x + 1.2, y2, 0.085)

    # drains of M1 (x) and M3 (OUT) on tracks over each pair
    m1_x2 = M1_X0 + m1_w
    xa2_x, xb_x = (m1_x2 + 0.4, m1_x2 + 1.0), (m1_x2 + 1.5, m1_x2 + 2.1)
    xa_up_x = (M1_X0 - 1.4, M1_X0 - 0.8)
    sheet.rect("met2", xa_up_x[0], xa1[0], xa2_x[1], xa1[1])
    strip_vias(sheet, m1_xs, m1_strips, "xa", *xa1)
    sheet.rect("met2", M1_X0, xb1[0], xb_x[1], xb1[1])
    strip_vias(sheet, m1_xs, m1_strips, "xb", *xb1)
    sheet.rect("met2", m3_x0, outp[0], STAGE_W, outp[1])
    strip_vias(sheet, m3_xs, m3_strips, "OUTP", *outp)
    sheet.rect("met2", m3_x0, outn[0], STAGE_W, outn[1])
    strip_vias(sheet, m3_xs, m3_strips, "OUTN", *outn)

    # xa: M1 drains to M3's lower gate bus and up to the x track
    xa_gate = m3_buses["xa"]
    sheet.rect("met2", xa2_x[0], xa_gate[1], xa_gate[2], xa_gate[3])
    sheet.rect("met3", xa2_x[0], xa_gate[1], xa2_x[1], xa1[1])
    sheet.cuts("via2", *span(xa2_x, xa_gate[1::2]), 0.065, 0.085)
    sheet.cuts("via2", *span(xa2_x, xa1), 0.085)
    track = (outn[1] + GAP, outn[1] + GAP + TRACK)
    sheet.rect("met3", xa_up_x[0], xa1[0], xa_up_x[1], track[1])
    sheet.cuts("via2", *span(xa_up_x, xa1), 0.085)
    sheet.stack("met2", "met3", xa_up_x[0], track[0], xa_up_x[1], track[1])
    sheet.rect("met2", 0.5, track[0], xa_up_x[1], track[1])

    # xb: M1 drains to M3's upper gate bus and up to the x track
    xb_gate = m3_buses["xb"]
    sheet.rect("met2", xb_x[0], xb_gate[1], xb_gate[2], xb_gate[3])
    sheet.rect("met3", xb_x[0], xb_gate[1], xb_x[1], track[1])
    sheet.cuts("via2", *span(xb_x, xb_gate[1::2]), 0.065, 0.085)
    sheet.cuts("via2", *span(xb_x, xb1), 0.085)
    sheet.rect("met2", xb_x[0], track[0], STAGE_W - 0.5, track[1])
    sheet.cuts("via2", *span(xb_x, track), 0.085)

    # inputs: lines from the west edge down to M1's gate buses
    for net, line, x in (("INP", outp, M1_X0 - 4.0), ("INN", outn, M1_X0 - 2.8)):
        gate = m1_buses[net]
        sheet.rect("met2", x, gate[1], gate[2], gate[3])
        sheet.rect("met2", 0, line[0], x + 0.6, line[1])
        sheet.rect("met3", x, gate[1], x + 0.6, line[1])
        sheet.cuts("via2", x, gate[1], x + 0.6, gate[3], 0.065, 0.085)
        sheet.cuts("via2", x, line[0], x + 0.6, line[1], 0.085)

    # halves: resistors and wells, the B side mirrored
    rows = {"rf0": track[0] - 0.14}
    rows["rf1"] = rows["rf0"] + 2 * HEAD + RF0[1] + 0.6
    rows["well"] = rows["rf1"] + 2 * HEAD + RF1[1] + 0.6 + RING + BAR[1]
    rows["vdd"] = rows["well"] + WF_M5 + BAR[1] + RING + 0.3
    rows["r1"] = rows["vdd"] - 0.3 - 2 * HEAD - R1[1]
    half_cell, info = half(layout, rows)
    sheet.cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans()))
    sheet.cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M90, STAGE_W, 0)))

    # Rf0's lower heads onto the x tracks
    low = info["rf0"][0][0]
    sheet.cuts("via1", EDGE + 0.1, track[0], xa_up_x[1], track[1], 0.085)
    sheet.cuts("via1", STAGE_W - low[2] + 0.2, track[0], STAGE_W - EDGE - 0.1, track[1], 0.085)

    # R2's lower heads down to the OUT buses
    r2_low = info["r2"][0]
    for (x1, x2), line in ((info["out_x"], outp), ((STAGE_W - info["out_x"][1], STAGE_W - info["out_x"][0]), outn)):
        pad = (r2_low[1] + 1.0, r2_low[3] - 0.3)
        sheet.stack("met1", "met3", x1, pad[0], x2, pad[1])
        sheet.rect("met3", x1, line[0], x2, pad[1])
        sheet.cuts("via2", x1, line[0], x2, line[1], 0.085)

    # VDD strap
    vdd = (rows["vdd"], rows["vdd"] + STRAP)
    for layer in ("met1", "met2", "met3"):
        sheet.rect(layer, 0, vdd[0], STAGE_W, vdd[1])
    sheet.cuts("via1", 0, vdd[0], STAGE_W, vdd[1], 0.3)
    sheet.cuts("via2", 0, vdd[0], STAGE_W, vdd[1], 0.3)

    lines = dict(VSS=(0, STRAP), VDD=vdd, NB=nb, NBS=nbs, SPEED=info["speed"][1::2], INP=outp, INN=outn)
    return sheet.cell, lines, info, vdd[1]


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------
def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "ch_chain")
    stage_cell, lines, info, height = stage(layout)
    for k in range(3):
        top.cell.insert(db.DCellInstArray(stage_cell.cell_index(), db.DTrans(k * STAGE_W, 0)))

    # ports and the nets between stages
    for net, layer in (("VSS", "met1"), ("VDD", "met1"), ("NB", "met2"), ("NBS", "met2"),
                       ("SPEED", "met2"), ("INP", "met2"), ("INN", "met2")):
        top.label(layer, net, 0.2, sum(lines[net]) / 2)
    for k, (p, n) in enumerate((("o1p", "o1n"), ("o2p", "o2n"), ("OUTP", "OUTN")), start=1):
        top.label("met2", p, k * STAGE_W - 0.2, sum(lines["INP"]) / 2)
        top.label("met2", n, k * STAGE_W - 0.2, sum(lines["INN"]) / 2)

    # the followers' sources, named as extraction names them
    x, y = info["f_label"]
    for k in range(3):
        top.label("met2", f"xch{k + 1}_fa", k * STAGE_W + x, y)
        top.label("met2", f"xch{k + 1}_fb", (k + 1) * STAGE_W - x, y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"ch_chain: {3 * STAGE_W:.2f} x {height:.2f} um, {path}")
    for k in range(3):
        for side in "ab":
            print(f"  xch{k + 1}_f{side} p-well: {info['area']:.1f} um2, {info['perimeter']:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ch_chain.gds")
