# ----------------------------------------------------------------------------
# rssi.py: layout of the signal-strength indicator
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import (CAPM_M3, SD, Sheet, fet_row, finger_row, gate_contact, mim, mim_rect, resistor_implants,
                  serpentine, span, tap, via3)

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_PAIR   = 0.15
L_TAIL   = 0.50
WF_WIDE  = 2.0          # XMA1, XMB2
WF_NARROW = 1.0         # XMA2, XMB1
WF_TAIL  = 1.25
RETURN   = (0.35, 15.79)    # three in series make each 50 kohm
RETURNS  = 3
LOAD     = (1.41, 31.58)    # eight in series make the 60 kohm load
LOADS    = 8
COUPLING = (22.4, 22.4)    # 1 pF
FILTER   = (11.2, 11.2)    # 0.25 pF

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
RECT_W   = 3.0
RAIL     = 0.7          # VSS and VDD rails
TAIL_Y   = 1.02
SPACE    = 0.16         # between met2 tracks
TRACK    = 0.34
HEAD_H   = 0.33         # gate contact band
PAD      = 0.27         # gate contact width
ROW_GAP  = 0.5          # narrow row to wide row, diffusion to diffusion
LAND     = 0.72         # tap lines' inner edge from the centre line
EDGE     = 0.5
MIM_GAP  = 1.5          # bottom plate to the nearest resistor
SEG_PITCH = RETURN[0] + 0.5
MID_GAP  = 1.2          # last return segment's edge to the coupling cell's centre line
PLATE_Y  = 1.0          # bottom plates and resistors above the g straps
TAB      = (4.0, 1.2)   # met4 over a top plate
CELL_GAP = 1.0

# rectifiers in a row from the west; the coupled taps sit under their cells
TAPS     = ["T0", "T1", "T2", "T3", "T4"]
COUPLED  = ["T3", "T4"]


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------
def rectifier(layout):
    """Two rows of two fingers, each a mirror image about the centre line: the
    wide devices (XMA1, XMB2) over VDD, the narrow ones (XMA2, XMB1) over OUT,
    with sa on the west and sb on the east in both rows and in the tails. No
    dummies are drawn, because every twin already sees its partner's
    surroundings mirrored, and a dummy would hang its gate on sa or sb."""
    sheet = Sheet(layout, "rssi_rectifier")
    centre = RECT_W / 2
    row_w = 3 * SD + 2 * L_PAIR
    row_x = centre - row_w / 2

    # VSS rail on its substrate tap
    sheet.rect("met1", 0, 0, RECT_W, RAIL)
    tap(sheet, 0.3, 0.13, RECT_W - 0.3, 0.57, "p")

    # tails, sources shared on the centre line
    tail_w = 2 * (L_TAIL + SD) + SD
    nb_y = TAIL_Y + WF_TAIL + 0.71
    track = (nb_y + SPACE, nb_y + SPACE + TRACK)
    tail_strips = ["sa", "VSS", "sb"]
    tail_xs, tail_buses, _ = fet_row(sheet, centre - tail_w / 2, TAIL_Y, WF_TAIL, L_TAIL, ["NB", "NB"],
                                     tail_strips, {"NB": "above"}, down={"VSS": RAIL / 2},
                                     up={"sa": track[1], "sb": track[1]}, lvt=False)
    nb = tail_buses["NB"]
    sheet.rect("met2", 0, nb[1], RECT_W, nb[3])

    # Gate contacts of the narrow row, below it. XMB1's gate runs past XMA2's
    # contact to a band of its own, so each contact's li can leave the row on
    # its own side under the strips.
    low = (track[1] + SPACE, track[1] + SPACE + HEAD_H)
    high = (low[1] + 0.17, low[1] + 0.17 + HEAD_H)
    narrow_y = high[1] + 0.34
    wide_y = narrow_y + WF_NARROW + ROW_GAP
    top = (wide_y + WF_WIDE + 0.34, wide_y + WF_WIDE + 0.34 + HEAD_H)
    vdd = (top[1] + 0.17, top[1] + 0.17 + RAIL)

    # narrow row: XMA2 (INN) west, XMB1 (INP) east
    strips = ["sa", "OUT", "sb"]
    xs, gates, _ = finger_row(sheet, row_x, narrow_y, WF_NARROW, L_PAIR, strips, [high, low],
                              down={"sa": track[0], "OUT": track[0], "sb": track[0]},
                              up={"sa": wide_y + 0.3, "sb": wide_y + 0.3}, lvt=False)

    # wide row: XMA1 (INP) west, XMB2 (INN) east
    finger_row(sheet, row_x, wide_y, WF_WIDE, L_PAIR, ["sa", "VDD", "sb"], [top, top],
               up={"VDD": vdd[0] + RAIL / 2}, lvt=False)

    # one implant over both rows, closer than an nsdm space
    sheet.rect("nsdm", row_x - 0.125, narrow_y, row_x + row_w + 0.125, wide_y)

    # contacts flush with the inner edge of each finger, clear of the other
    west = (gates[0] + L_PAIR - PAD, gates[0] + L_PAIR)
    east = (gates[1], gates[1] + PAD)
    gate_contact(sheet, *span(west, high))
    gate_contact(sheet, *span(east, low))
    gate_contact(sheet, *span(west, top))
    gate_contact(sheet, *span(east, top))
    sheet.rect("npc", row_x, low[0] - 0.1, row_x + row_w, high[1] + 0.1)
    sheet.rect("npc", row_x, top[0] - 0.1, row_x + row_w, top[1] + 0.1)

    # tap lines on met2 outside the rows, up to the north edge
    inp = (centre - LAND - 0.26, centre - LAND)
    inn = (centre + LAND, centre + LAND + 0.26)
    height = vdd[1]

    def landing(x1, x2, band):
        box = (x1, band[0] - 0.015, x2, band[1] + 0.015)
        sheet.rect("li", x1 + 0.045, band[0], x2 - 0.045, band[1])
        sheet.cuts("mcon", x1, band[0], x2, band[1], 0.045, 0.08)
        sheet.rect("met1", *box)
        sheet.cuts("via1", *box, 0.055, 0.085)
        return box

    # narrow row: li out under the strips to each line
    sheet.rect("li", inp[0] + 0.045, low[0], east[1], low[1])
    sheet.rect("li", west[0], high[0], inn[1] - 0.045, high[1])
    landing(*inp, low)
    landing(*inn, high)
    sheet.rect("met2", inp[0], low[0] - 0.015, inp[1], height)
    sheet.rect("met2", inn[0], high[0] - 0.015, inn[1], height)

    # wide row: li out to the free outer columns, met2 jogs to the lines
    for (x1, x2), outer, line in ((west, xs[0], inp), (east, xs[2], inn)):
        sheet.rect("li", min(x1, outer - 0.085), top[0], max(x2, outer + 0.085), top[1])
        box = landing(outer - 0.13, outer + 0.13, top)
        sheet.rect("met2", min(box[0], line[0]), box[1], max(box[2], line[1]), box[3])

    # sa and sb tracks, each tail strip joined to its pair strip over them
    for pair_x, tail_x in ((xs[0], tail_xs[0]), (xs[2], tail_xs[2])):
        x1, x2 = min(pair_x, tail_x) - 0.13, max(pair_x, tail_x) + 0.13
        sheet.rect("met2", x1, track[0], x2, track[1])
        sheet.rect("met1", x1, track[0], x2, track[1])
        sheet.cuts("via1", x1, track[0], x2, track[1], 0.055, 0.085)

    # OUT: the centre strip down between the tracks onto the met3 rail
    out_pad = (track[0], track[0] + 0.6)
    sheet.rect("met2", centre - 0.15, out_pad[0], centre + 0.15, out_pad[1])
    sheet.cuts("via1", centre - 0.13, out_pad[0], centre + 0.13, out_pad[0] + TRACK, 0.055, 0.085)
    cut = (out_pad[1] - 0.285, out_pad[1] - 0.085)
    sheet.cuts("via2", centre - 0.15, cut[0], centre + 0.15, cut[1], 0.05, 0)
    out = (cut[0] - 0.1, cut[1] + 0.1)
    sheet.rect("met3", 0, out[0], RECT_W, out[1])

    # VDD rail on the north edge
    sheet.rect("met1", 0, vdd[0], RECT_W, vdd[1])

    # pins
    pins = {"INP": ("met2", sum(inp) / 2, height - 0.2), "INN": ("met2", sum(inn) / 2, height - 0.2),
            "OUT": ("met3", 0.2, sum(out) / 2), "NB": ("met2", 0.2, (nb[1] + nb[3]) / 2),
            "VDD": ("met1", 0.2, sum(vdd) / 2), "VSS": ("met1", 0.2, RAIL / 2)}
    for net, (layer, x, y) in pins.items():
        sheet.label(layer, net, x, y)
    rails = {"VSS": (0, RAIL), "NB": (nb[1], nb[3]), "OUT": out, "VDD": vdd}
    return sheet.cell, dict(width=RECT_W, height=height, rails=rails, inp=inp, inn=inn)


# ----------------------------------------------------------------------------
# Coupling: one side of an AC-coupled tap, drawn as the west half
# ----------------------------------------------------------------------------
def coupling_half(layout, pin_x):
    """MIM with its bottom plate on the gate line g, the 50 kohm return from g
    to the divider's midpoint m and the divider's half from the tap T to m.
    pin_x is the distance of the g pin from the centre line."""
    sheet = Sheet(layout, "rssi_coupling_half")
    plate = (EDGE + CAPM_M3, PLATE_Y + CAPM_M3)
    bottom = mim(sheet, *plate, COUPLING, (plate[0] + COUPLING[0] - TAB[0], plate[1] + COUPLING[1] - TAB[1],
                                           plate[0] + COUPLING[0], plate[1] + COUPLING[1]))

    # return (g to m) and divider half (T to m), three segments each
    res_x = bottom[2] + MIM_GAP
    return_m, gate = serpentine(sheet, res_x, PLATE_Y, RETURN, RETURNS)
    divider_m, tapped = serpentine(sheet, res_x + RETURNS * SEG_PITCH, PLATE_Y, RETURN, RETURNS)
    resistor_implants(sheet)
    last = res_x + (2 * RETURNS - 1) * SEG_PITCH
    half = snap(last + RETURN[0] + MID_GAP)
    top = bottom[3] + EDGE

    # m along the lower heads, on to the centre line
    m = (PLATE_Y + 0.3, PLATE_Y + 0.9)
    sheet.rect("met2", return_m[0], m[0], half, m[1])
    for head in (return_m, divider_m):
        sheet.cuts("via1", head[0], m[0], head[2], m[1], 0.055, 0.085)

    # g: return head onto a met3 stub west to the bottom plate
    stub = (gate[3] - 1.0, gate[3])
    sheet.rect("met2", gate[0] - 0.05, gate[1], gate[2] + 0.05, gate[3])
    sheet.cuts("via1", gate[0], gate[1], gate[2], stub[0] - 0.1, 0.055, 0.085)
    sheet.cuts("via2", gate[0] - 0.05, stub[0], gate[2] + 0.05, stub[1], 0.065, 0.085)
    sheet.rect("met3", bottom[2] - 0.5, stub[0], gate[2] + 0.05, stub[1])

    # g: bottom plate down to the strap on the south edge
    strap = (0, 0.5)
    sheet.rect("met3", bottom[2] - 1.0, 0, bottom[2], bottom[1] + 0.5)
    sheet.cuts("via2", bottom[2] - 1.0, strap[0], bottom[2], strap[1], 0.1, 0.085)
    sheet.rect("met2", bottom[2] - 1.0, strap[0], half - pin_x + 0.2, strap[1])

    # T: divider head up to the north edge, joined by met4 to the top plate
    riser = (tapped[0] - 0.05, tapped[2] + 0.05)
    sheet.rect("met2", riser[0], tapped[1], riser[1], top)
    sheet.cuts("via1", riser[0], tapped[1], riser[1], tapped[3], 0.055, 0.085)
    land = (plate[1] + COUPLING[1] - TAB[1], plate[1] + COUPLING[1])
    sheet.rect("met3", riser[0], land[0], riser[1] + 0.3, land[1])
    sheet.cuts("via2", riser[0], land[0], riser[1], land[1], 0.065, 0.085)
    mim_rect(sheet, "met4", plate[0] + COUPLING[0] - TAB[0], land[0], riser[1] + 0.3, land[1])
    via3(sheet, riser[0], land[0], riser[1] + 0.3, land[1])

    pins = dict(T=((riser[0] + riser[1]) / 2, top - 0.2), g=(half - pin_x, sum(strap) / 2))
    return sheet.cell, half, top, pins


def coupling(layout, pin_x):
    sheet = Sheet(layout, "rssi_coupling")
    half_cell, half, top, pins = coupling_half(layout, pin_x)
    sheet.cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans()))
    sheet.cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M90, 2 * half, 0)))
    width = 2 * half
    places = {"TP": pins["T"], "TN": (width - pins["T"][0], pins["T"][1]),
              "GP": pins["g"], "GN": (width - pins["g"][0], pins["g"][1])}
    for net, (x, y) in places.items():
        sheet.label("met2", net, x, y)
    return sheet.cell, dict(width=width, height=top, pins=places)


# ----------------------------------------------------------------------------
# Load and filter
# ----------------------------------------------------------------------------
def load(layout, rails):
    """The serpentine's two free heads are both at its foot: RSSI on the west
    one, VDD on the east one beside the filter's bottom plate."""
    sheet = Sheet(layout, "rssi_load")
    rssi_head, vdd_head = serpentine(sheet, EDGE, EDGE, LOAD, LOADS)
    resistor_implants(sheet)
    height = EDGE + 2 * 2.08 + LOAD[1] + EDGE

    # filter MIM east of the serpentine, top plate on RSSI
    plate = (vdd_head[2] + MIM_GAP + 1.0, EDGE + CAPM_M3)
    contact = (plate[0], plate[1] + 2.0, plate[0] + TAB[0], plate[1] + 2.0 + TAB[1])
    bottom = mim(sheet, *plate, FILTER, contact)
    width = bottom[2] + EDGE

    # VDD: the east head and the rail's height joined to the bottom plate on met3
    vdd = rails["VDD"]
    sheet.rect("met3", vdd_head[0], vdd_head[1], bottom[0] + 0.5, vdd[1])
    sheet.stack("met1", "met3", *vdd_head)
    sheet.rect("met1", 0, vdd[0], vdd_head[2], vdd[1])
    sheet.stack("met1", "met3", vdd_head[0], vdd[0], vdd_head[2], vdd[1])

    # RSSI: the west head up the west edge to the rail's height, met4 across to the top plate
    out = rails["OUT"]
    column = (rssi_head[0], rssi_head[2])
    sheet.stack("met1", "met3", *rssi_head)
    sheet.rect("met3", 0, out[0], column[1], out[1])
    sheet.rect("met3", column[0], rssi_head[1], column[1], max(out[1], contact[3]))
    mim_rect(sheet, "met4", column[0], contact[1], contact[2], contact[3])
    via3(sheet, column[0], contact[1], column[1], contact[3])

    sheet.label("met3", "RSSI", 0.2, sum(out) / 2)
    sheet.label("met1", "VDD", 0.2, sum(vdd) / 2)
    return sheet.cell, dict(width=width, height=height)


# ----------------------------------------------------------------------------
# Top
# ----------------------------------------------------------------------------
def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "rssi")

    rect_cell, rect = rectifier(layout)
    centre = RECT_W / 2
    pin_x = centre - sum(rect["inp"]) / 2
    coupling_cell, couple = coupling(layout, pin_x)
    load_cell, loaded = load(layout, rect["rails"])

    def place(cell, x, y):
        top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # rectifiers from the west, the coupled ones centred under their cells
    couple_y = rect["height"] + CELL_GAP
    x, places = 0.0, {}
    for name in TAPS:
        if name in COUPLED:
            places[name] = snap(x + couple["width"] / 2 - centre)
            place(coupling_cell, x, couple_y)
            x += couple["width"] + CELL_GAP
        else:
            places[name] = x
            x += RECT_W + CELL_GAP
        place(rect_cell, places[name], 0)
    load_x = x
    place(load_cell, load_x, 0)

    # rails as straight straps along the row
    rails = rect["rails"]
    last = places[TAPS[-1]] + RECT_W
    top.rect("met1", 0, rails["VSS"][0], last, rails["VSS"][1])
    top.rect("met2", 0, rails["NB"][0], last, rails["NB"][1])
    top.rect("met3", 0, rails["OUT"][0], load_x, rails["OUT"][1])
    top.rect("met1", 0, rails["VDD"][0], load_x, rails["VDD"][1])

    # coupled taps: gate lines straight down onto the rectifier's pins
    for name in COUPLED:
        x0 = places[name]
        for riser in (rect["inp"], rect["inn"]):
            top.rect("met2", x0 + riser[0], rect["height"], x0 + riser[1], couple_y + 0.5)

    # ports
    for name in TAPS:
        if name in COUPLED:
            x0 = places[name] + centre - couple["width"] / 2
            for side in "PN":
                px, py = couple["pins"]["T" + side]
                top.label("met2", name + side, x0 + px, couple_y + py)
        else:
            x0 = places[name]
            top.label("met2", name + "P", x0 + sum(rect["inp"]) / 2, rect["height"] - 0.2)
            top.label("met2", name + "N", x0 + sum(rect["inn"]) / 2, rect["height"] - 0.2)
    top.label("met3", "RSSI", 0.2, sum(rails["OUT"]) / 2)
    top.label("met2", "NB", 0.2, sum(rails["NB"]) / 2)
    top.label("met1", "VDD", 0.2, sum(rails["VDD"]) / 2)
    top.label("met1", "VSS", 0.2, sum(rails["VSS"]) / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"rssi_rectifier: {rect['width']:.2f} x {rect['height']:.2f} um")
    print(f"rssi_coupling: {couple['width']:.2f} x {couple['height']:.2f} um")
    print(f"rssi_load: {loaded['width']:.2f} x {loaded['height']:.2f} um")
    box = top.cell.dbbox()
    print(f"rssi: {box.width():.2f} x {box.height():.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rssi.gds")
