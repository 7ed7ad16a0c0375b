# ----------------------------------------------------------------------------
# draw.py: drawing helpers shared by the block layouts
# ----------------------------------------------------------------------------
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
R_SPACE  = 0.50         # between resistors side by side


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
# Devices
# ----------------------------------------------------------------------------
def diffusion_row(sheet, x0, y0, wf, length, count, strips, down, up, lvt):
    """The diffusion, implants and contacted strips of a row of count fingers.
    Returns the strip centres, each gate's left edge and the row's width."""
    pitch = length + SD
    width = count * pitch + SD
    xs = [x0 + SD / 2 + k * pitch for k in range(count + 1)]
    gates = [x0 + SD + k * pitch for k in range(count)]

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
    return xs, gates, width


def fet_row(sheet, x0, y0, wf, length, fingers, strips, bars, down=None, up=None, lvt=True):
    """A row of fingers on one diffusion. fingers holds each gate's net ("" for a
    dummy), strips each diffusion strip's net, bars the side of each gate's bar.
    down and up give the far end of a strip's met1. Returns strip centres and the
    met2 bus over each gate bar."""
    down, up = down or {}, up or {}
    xs, gates, width = diffusion_row(sheet, x0, y0, wf, length, len(fingers), strips, down, up, lvt)
    below = (y0 - BAR[1], y0 - BAR[0])
    above = (y0 + wf + BAR[0], y0 + wf + BAR[1])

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
    """A res_high_po with its body upright and its lower left corner at (x, y),
    with one contact slot a head at least, so the 0.35 um width fits. Returns
    the met1 over its lower and upper heads."""
    width, length = size
    top = y + 2 * HEAD + length
    sheet.rect("poly", x, y, x + width, top)
    sheet.rect("polyres", x, y + HEAD, x + width, y + HEAD + length)
    count = max(1, int((width - 2 * 0.255 + SLOT[1]) / sum(SLOT) + 1e-6))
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
# Serpentine resistors
# ----------------------------------------------------------------------------
def serpentine(sheet, x, y, size, count, space=R_SPACE):
    """count upright segments from left to right, joined in series by met1
    across their heads, upper joints first. Returns the met1 of the free head
    of the first segment and of the last."""
    heads = []
    for k in range(count):
        heads.append(resistor(sheet, x + k * (size[0] + space), y, size))
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        left, right = heads[k][end], heads[k + 1][end]
        sheet.rect("met1", left[0], left[1], right[2], left[3])
    return heads[0][0], heads[-1][1 if count % 2 else 0]


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
MIM_LAYERS = {"capm": (89, 44), "via3": (70, 44), "met4": (71, 20)}
VIA3       = (0.20, 0.20)  # cut and space
VIA3_METAL = 0.10          # met3 and met4 around via3
CAPM_M3    = 0.14          # met3 around the top plate
CAPM_VIA3  = 0.20          # top plate around its via3


def mim_rect(sheet, layer, x1, y1, x2, y2):
    index = sheet.layout.layer(*MIM_LAYERS[layer])
    sheet.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via3(sheet, x1, y1, x2, y2, margin=VIA3_METAL):
    """The largest centred via3 array that keeps margin inside the box."""
    size, space = nm(VIA3[0]), nm(VIA3[1])
    starts = []
    for low, high in ((x1, x2), (y1, y2)):
        low, high = nm(min(low, high) + margin), nm(max(low, high) - margin)
        count = (high - low + space) // (size + space)
        if count < 1:
            raise ValueError(f"no via3 fits in ({x1}, {y1}, {x2}, {y2})")
        first = low + (high - low - count * size - (count - 1) * space) // 10 * 5
        starts.append([first + k * (size + space) for k in range(count)])
    index = sheet.layout.layer(*MIM_LAYERS["via3"])
    for x in starts[0]:
        for y in starts[1]:
            sheet.cell.shapes(index).insert(db.Box(x, y, x + size, y + size))


def mim(sheet, x, y, size, contact=None):
    """A cap_mim_m3_1 of size (w, l) with its top plate's lower left corner at
    (x, y): met3 bottom plate, top plate, and via3 under met4 over the contact
    box (the whole plate by default). Returns the met3 bottom plate."""
    width, length = size
    plate = (x, y, x + width, y + length)
    contact = contact or plate
    bottom = (x - CAPM_M3, y - CAPM_M3, x + width + CAPM_M3, y + length + CAPM_M3)
    sheet.rect("met3", *bottom)
    mim_rect(sheet, "capm", *plate)
    edge = CAPM_VIA3 - VIA3_METAL
    via3(sheet, max(contact[0], x + edge), max(contact[1], y + edge),
         min(contact[2], plate[2] - edge), min(contact[3], plate[3] - edge))
    mim_rect(sheet, "met4", *contact)
    return bottom


# ----------------------------------------------------------------------------
# Narrow resistor
# ----------------------------------------------------------------------------
RPM_MIN  = 1.27         # least RPM width


def narrow_resistor(sheet, x, y, size):
    """A lone resistor() with its RPM widened to the least width, which
    resistor_implants() does not reach at w 0.35 or 0.69. Returns the met1 over
    its lower and upper heads."""
    heads = resistor(sheet, x, y, size)
    centre, top = x + size[0] / 2, y + 2 * HEAD + size[1]
    sheet.rect("rpm", centre - RPM_MIN / 2, y - 0.2, centre + RPM_MIN / 2, top + 0.2)
    return heads


# ----------------------------------------------------------------------------
# Substrate tap without metal
# ----------------------------------------------------------------------------
def substrate_tap(sheet, x1, y1, x2, y2):
    """A contacted p tap strip with li only. It reaches VSS through the
    substrate, so met1 strips of any net may cross it."""
    sheet.rect("tap", x1, y1, x2, y2)
    sheet.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.rect("li", x1, y1, x2, y2)
    sheet.cuts("licon", x1, y1, x2, y2, 0.12, 0.06)


# ----------------------------------------------------------------------------
# Fingers with gate contacts of their own
# ----------------------------------------------------------------------------
def finger_row(sheet, x0, y0, wf, length, strips, reach, down=None, up=None, lvt=True):
    """Fingers on one diffusion with no gate bar, for gates too short to carry
    one: reach holds the (y1, y2) that each finger's poly must span to reach
    its own contact. strips, down and up as in fet_row(). Returns the strip
    centres and each gate's left edge."""
    down, up = down or {}, up or {}
    xs, gates, width = diffusion_row(sheet, x0, y0, wf, length, len(reach), strips, down, up, lvt)
    for gx, (y1, y2) in zip(gates, reach):
        sheet.rect("poly", gx, min(y1, y0 - 0.13), gx + length, max(y2, y0 + wf + 0.13))
    return xs, gates, width


def gate_contact(sheet, x1, y1, x2, y2):
    """A poly pad with one licon under li. Its NPC is left to the caller, one
    box over every contact of a row, so that no NPC notch is left between them."""
    sheet.rect("poly", x1, y1, x2, y2)
    sheet.rect("li", x1, y1, x2, y2)
    sheet.cuts("licon", x1, y1, x2, y2, 0.05, 0.08)



# ----------------------------------------------------------------------------
# Upper metals
# ----------------------------------------------------------------------------
LAYERS.update({"via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)})
TEXT.update({"met4": (71, 5), "met5": (72, 5)})
CUTS.update({"via3": (0.20, 0.20), "via4": (0.80, 0.80)})
METALS += ["met4", "met5"]
STACK.update({"met4": ("via3", 0.09), "met5": ("via4", 0.31)})

# Margins that keep two cut arrays drawn in touching boxes a cut space apart
CUT_HALF_SPACE = {"via1": 0.085, "via2": 0.10, "via3": 0.10, "via4": 0.40}


def boxes(region):
    """Rectangles (um) that tile a Manhattan region."""
    pieces = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            pieces.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return pieces


def cut_region(sheet, layer, region):
    """Cuts over every rectangle of a region, kept a half space inside each
    one; a rectangle too small for one cut is left without."""
    for box in boxes(region):
        try:
            sheet.cuts(layer, *box, CUT_HALF_SPACE[layer])
        except ValueError:
            pass


def supply_strap(sheet, region, landing=None, holes=None):
    """Met4 and met5 over a region joined by via4, with via3 down onto the
    landing region of met3 where one is given. Holes are kept out of met4
    only, for straps that cross under met5."""
    lower = region - holes if holes is not None else region
    sheet.shapes("met4").insert(lower)
    sheet.shapes("met5").insert(region)
    cut_region(sheet, "via4", lower)
    if landing is not None:
        cut_region(sheet, "via3", landing & lower)
