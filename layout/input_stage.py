# ----------------------------------------------------------------------------
# input_stage.py: layout of the degenerated input stage
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import (BAR, CAPM_M3, GAP, HEAD, R_SPACE, SD, Sheet, fet_row, mim, mim_rect, resistor,
                  resistor_implants, resistor_row, strip_vias, tap, via3)

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_LVT      = 0.15
L_TAIL     = 0.50
WF_PAIR    = 5.0        # 8 fingers an island, two islands a device
WF_FB      = 1.5        # 4 fingers a device
WF_TAIL    = 12.5       # 4 fingers a unit
RDEG       = (5.73, 0.92)
RD         = (1.41, 1.98) # two in parallel a side

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
TRACK      = 0.6
STRAP      = 2.0
COLUMN     = 0.8        # met3 risers at the block edges
EDGE_GAP   = 0.4
SWITCH_GAP = 1.0        # between a switch island and the tail island
PAIR_GAP   = 0.8        # between the islands of the input quad
FB_GAP     = 1.5
CDEG       = (13.25, 5.24)  # each of the two plates across Rdeg, 0.145 pF
PLATE_GAP  = 1.4        # between the two bottom plates, over the kit's 1.2
MIM_CLEAR  = 1.36       # a plate's top to the VDD strap's met3, over the kit's 1.34
RISER      = 1.2        # met3 risers of sa, sb and s2

# Tail periods, two NB and two NBS fingers each. A and B feed sa and sb in
# ABBA order, so both sides share one centroid; C feeds the feedback pair.
PERIODS    = "ABBAABBAABBAABBACC"
SIDES      = {"A": ("sa", "za"), "B": ("sb", "zb"), "C": ("s2", "z2")}

# channel tracks between the two tail rows, bottom to top in the lower row;
# symmetric, so the mirrored row lands on the same nets
CHANNEL    = [("zb",), ("za",), ("sb", "z2"), ("sa", "s2"), ("sb", "z2"), ("za",), ("zb",)]


def pitch(length):
    return length + SD


def row_width(fingers, length):
    return fingers * pitch(length) + SD


# ----------------------------------------------------------------------------
# Tail row: source switches at both ends of one interleaved tail island
# ----------------------------------------------------------------------------
def tail_row(layout, columns):
    sheet = Sheet(layout, "input_stage_tail")

    # channel and line heights in the row's own frame
    bottom = WF_TAIL + BAR[1] + 0.04 + GAP
    tracks = [(bottom + k * (TRACK + GAP), bottom + k * (TRACK + GAP) + TRACK) for k in range(len(CHANNEL))]
    axis = (tracks[0][0] + tracks[-1][1]) / 2
    up = {}
    for (y1, y2), nets in zip(tracks, CHANNEL):
        for net in nets:
            up[net] = y2
    nb_line = (-BAR[1] - 0.04 - GAP - TRACK, -BAR[1] - 0.04 - GAP)
    strap = (-0.9 - STRAP, -0.9)
    down = {"VSS": strap[0] + 0.5}

    # islands: left switch, tails, right switch
    left = (["SPEED"] * 4, ["VSS", "za", "VSS", "zb", "VSS"])
    tail_fingers, tail_strips = [""], ["VSS", "VSS"]
    for period in PERIODS:
        drain, source = SIDES[period]
        tail_fingers += ["NB", "NBS", "NBS", "NB"]
        tail_strips += [drain, source, drain, "VSS"]
    tail_fingers.append("")
    tail_strips.append("VSS")
    right = (["SPEED"] * 5, ["z2", "VSS", "za", "VSS", "zb", "VSS"])

    x = 0.0
    islands = []
    for (fingers, strips), length, bars, lvt in (
            (left, L_LVT, {"SPEED": "below"}, True),
            ((tail_fingers, tail_strips), L_TAIL, {"NB": "below", "NBS": "above"}, False),
            (right, L_LVT, {"SPEED": "below"}, True)):
        xs, buses, width = fet_row(sheet, x, 0, WF_TAIL, length, fingers, strips, bars, down=down, up=up, lvt=lvt)
        islands.append((x, xs, strips, buses, width))
        x += width + SWITCH_GAP
    width = x - SWITCH_GAP
    (_, _, _, left_buses, _), (tail_x, tail_xs, _, tail_buses, _), (_, _, _, right_buses, _) = islands

    # channel tracks, each net's segment over its own strips
    for (y1, y2), nets in zip(tracks, CHANNEL):
        for net in nets:
            mine = [x for _, xs, strips, _, _ in islands for x, strip in zip(xs, strips) if strip == net]
            sheet.rect("met2", min(mine) - 0.3, y1, max(mine) + 0.3, y2)
            for _, xs, strips, _, _ in islands:
                strip_vias(sheet, xs, strips, net, y1, y2)

    # NB: bar bus down to a line the width of the row, met3 riser at the edge
    nb_bus = tail_buses["NB"]
    sheet.rect("met2", nb_bus[0], nb_line[0], nb_bus[2], nb_bus[3])
    sheet.rect("met2", columns["NB"][0], nb_line[0], width, nb_line[1])
    sheet.rect("met3", columns["NB"][0], nb_line[0], columns["NB"][1], nb_line[1])
    sheet.cuts("via2", columns["NB"][0], nb_line[0], columns["NB"][1], nb_line[1], 0.065, 0.085)

    # NBS: bar bus out to its riser
    nbs_bus = tail_buses["NBS"]
    sheet.rect("met2", columns["NBS"][0], nbs_bus[1], nbs_bus[2], nbs_bus[3])
    sheet.rect("met3", columns["NBS"][0], nbs_bus[1], columns["NBS"][1], nbs_bus[3])
    sheet.cuts("via2", columns["NBS"][0], nbs_bus[1], columns["NBS"][1], nbs_bus[3], 0.065, 0.085)

    # SPEED: each switch's gate bus out to the riser on its side
    columns = dict(columns, SPEED_R=(width + 0.8, width + 0.8 + COLUMN))
    speed_left, speed_right = left_buses["SPEED"], right_buses["SPEED"]
    for (x1, x2), bus in ((columns["SPEED_L"], speed_left), (columns["SPEED_R"], speed_right)):
        sheet.rect("met2", min(x1, bus[0]), bus[1], max(x2, bus[2]), bus[3])
        sheet.rect("met3", x1, bus[1], x2, bus[3])
        sheet.cuts("via2", x1, bus[1], x2, bus[3], 0.065, 0.085)

    period_x = [tail_xs[2 + 4 * k] for k in range(len(PERIODS))]
    return sheet.cell, dict(width=width, tracks=tracks, axis=axis, nb_line=nb_line, strap=strap,
                            nbs=nbs_bus[1::2], speed=speed_left[1::2], tail_x=tail_x, period_x=period_x,
                            speed_right=columns["SPEED_R"])


# ----------------------------------------------------------------------------
# Input quad and feedback pair
# ----------------------------------------------------------------------------
def pair_row(sheet, x0, y0, lines):
    """ABBA islands of the input pair with the feedback pair to the right.
    Returns the x ranges of the quad and the feedback pair, and every gate bus."""
    island_w = row_width(10, L_LVT)
    roles = {"A": ("INP", "sa", "OUTN", "below"), "B": ("INN", "sb", "OUTP", "above")}
    buses = {}
    x = x0
    for kind in "ABBA":
        gate, source, drain, side = roles[kind]
        strips = [source] * 2 + [drain, source] * 4 + [source]
        fingers = [""] + [gate] * 8 + [""]
        xs, bus, _ = fet_row(sheet, x, y0, WF_PAIR, L_LVT, fingers, strips, {gate: side},
                             down={source: lines[source][0]}, up={drain: lines[drain][1]})
        for net in (source, drain):
            strip_vias(sheet, xs, strips, net, *lines[net])
        box = bus[gate]
        buses[gate] = box if gate not in buses else (buses[gate][0], box[1], box[2], box[3])
        x += island_w + PAIR_GAP
    quad = (x0, x - PAIR_GAP)

    # feedback pair: ABBA in pairs of fingers on one shared source
    fb_x = quad[1] + FB_GAP
    fingers = [""] + ["FBP"] * 2 + ["FBN"] * 4 + ["FBP"] * 2 + [""]
    strips = ["s2", "s2", "OUTP", "s2", "OUTN", "s2", "OUTN", "s2", "OUTP", "s2", "s2"]
    xs, fb_buses, fb_w = fet_row(sheet, fb_x, y0, WF_FB, L_LVT, fingers, strips, {"FBP": "below", "FBN": "above"},
                                 down={"s2": lines["s2"][0]}, up={"OUTP": lines["OUTP"][1], "OUTN": lines["OUTN"][1]})
    for net in ("s2", "OUTP", "OUTN"):
        strip_vias(sheet, xs, strips, net, *lines[net])
    buses.update(fb_buses)
    return quad, (fb_x, fb_x + fb_w), buses


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "input_stage")

    # edge risers, in the tail row's frame
    row_x = EDGE_GAP + 3 * (COLUMN + EDGE_GAP)
    columns = {}
    for k, name in enumerate(("NB", "NBS", "SPEED_L")):
        x = EDGE_GAP + k * (COLUMN + EDGE_GAP) - row_x
        columns[name] = (x, x + COLUMN)
    row, info = tail_row(layout, columns)
    columns["SPEED_R"] = info["speed_right"]
    width = row_x + columns["SPEED_R"][1] + EDGE_GAP

    # ------------------------------------------------------------------------
    # Tails
    # ------------------------------------------------------------------------
    speed_h = (0.0, TRACK)
    row1_y = speed_h[1] + GAP - info["strap"][0]
    mirror_y = row1_y + 2 * info["axis"]
    strap1 = (row1_y + info["strap"][0], row1_y + info["strap"][1])
    strap2 = (mirror_y - info["strap"][1], mirror_y - info["strap"][0])
    top.cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(row_x, row1_y)))
    top.cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.M0, row_x, mirror_y)))

    # VSS straps, run under the NB lines so that every tail finger and the
    # quad lie within the 15 um latch-up reach of a tap; the upper strap
    # has a second tap for the quad
    for y1, y2 in (strap1, strap2):
        top.rect("met1", 0, y1, width, y2)
    for y1 in (strap1[1] - 0.55, strap2[0] + 0.05, strap2[1] - 0.55):
        tap(top, 0.2, y1, width - 0.2, y1 + 0.5, "p")

    # met3 over both switches joins the straps below the NB lines
    below_nb = [(strap1[0], row1_y + info["nb_line"][0] - GAP), (mirror_y - info["nb_line"][0] + GAP, strap2[1])]
    for x in (row_x + 0.4, row_x + info["width"] - 1.6):
        for y1, y2 in below_nb:
            top.stack("met1", "met3", x, y1, x + 1.2, y2)
        top.rect("met3", x, strap1[0], x + 1.2, strap2[1])

    # risers of NB, NBS and both SPEED columns; SPEED closed under the first strap
    nb = [row1_y + y for y in info["nb_line"]]
    nbs = [row1_y + y for y in info["nbs"]]
    speed_top = mirror_y - info["speed"][0]
    for name, (y1, y2) in (("NB", (nb[0], mirror_y - info["nb_line"][0])),
                           ("NBS", (nbs[0], mirror_y - info["nbs"][0])),
                           ("SPEED_L", (speed_h[0], speed_top)), ("SPEED_R", (speed_h[0], speed_top))):
        x1, x2 = (row_x + c for c in columns[name])
        top.rect("met3", x1, y1, x2, y2)
    top.rect("met3", row_x + columns["SPEED_L"][0], speed_h[0], row_x + columns["SPEED_R"][1], speed_h[1])

    def track(k):
        return row1_y + info["tracks"][k][0], row1_y + info["tracks"][k][1]

    # ------------------------------------------------------------------------
    # Pair region
    # ------------------------------------------------------------------------
    periods = [row_x + x for x in info["period_x"]]
    main_periods = [x for x, p in zip(periods, PERIODS) if p != "C"]
    centre = round((main_periods[0] + main_periods[-1] + 2 * pitch(L_TAIL)) / 2 / 0.005) * 0.005
    rdeg_y = strap2[1] + 1.0
    rdeg_top = rdeg_y + 2 * HEAD + RDEG[1]
    lines = {"sa": (rdeg_top + GAP, rdeg_top + GAP + TRACK)}
    lines["s2"] = lines["sa"]
    lines["sb"] = (lines["sa"][1] + GAP, lines["sa"][1] + GAP + TRACK)
    pair_y = lines["sb"][1] + GAP + BAR[1] + 0.04
    lines["OUTN"] = (pair_y + WF_PAIR + BAR[1] + 0.04 + GAP, pair_y + WF_PAIR + BAR[1] + 0.04 + GAP + TRACK)
    lines["OUTP"] = (lines["OUTN"][1] + GAP, lines["OUTN"][1] + GAP + TRACK)

    quad_w = 4 * row_width(10, L_LVT) + 3 * PAIR_GAP
    quad, fb, buses = pair_row(top, round((centre - quad_w / 2) / 0.005) * 0.005, pair_y, lines)

    # source lines, output lines and the gate lines out to the edges
    for net in ("sa", "sb"):
        top.rect("met2", quad[0], lines[net][0], quad[1], lines[net][1])
    s2_x = (periods[-2] + periods[-1]) / 2 + pitch(L_TAIL) - RISER / 2
    top.rect("met2", fb[0], lines["s2"][0], s2_x + RISER, lines["s2"][1])
    for net in ("OUTN", "OUTP"):
        top.rect("met2", quad[0], lines[net][0], width, lines[net][1])
    inp, inn = buses["INP"], buses["INN"]
    top.rect("met2", 0, inp[1], inp[2], inp[3])
    top.rect("met2", 0, inn[1], inn[2], inn[3])
    for net in ("FBP", "FBN"):
        bus = buses[net]
        top.rect("met2", bus[0], bus[1], width, bus[3])

    # Rdeg centred under the quad: upper head on sa, lower head on the sb riser
    rdeg_low, rdeg_high = resistor(top, centre - RDEG[0] / 2, rdeg_y, RDEG)
    top.rect("met2", rdeg_high[0], rdeg_high[1], rdeg_high[2], lines["sa"][1])
    top.cuts("via1", *rdeg_high, 0.085, 0.055)

    # risers from the tail channel: sa either side of Rdeg, sb through its
    # lower head, s2 from the C periods
    risers = [("sa", centre - 4.5 - RISER / 2, 3), ("sa", centre + 4.5 - RISER / 2, 3),
              ("sb", centre - RISER / 2, 4), ("s2", s2_x, 3)]
    for net, x, k in risers:
        y1, y2 = track(k)
        top.rect("met3", x, y1, x + RISER, lines[net][1])
        top.cuts("via2", x, y1, x + RISER, y2, 0.065, 0.085)
        top.cuts("via2", x, lines[net][0], x + RISER, lines[net][1], 0.065, 0.085)
    top.stack("met1", "met3", centre - RISER / 2, rdeg_low[1], centre + RISER / 2, rdeg_low[3])

    # R_D interdigitated P N N P over the output lines
    rd_y = lines["OUTP"][1] + 0.6
    rd_w = 4 * RD[0] + 3 * R_SPACE
    heads = resistor_row(top, round((centre - rd_w / 2) / 0.005) * 0.005, rd_y, [RD] * 4)
    resistor_implants(top)
    vdd = (rd_y + 2 * HEAD + RD[1] + 0.3, rd_y + 2 * HEAD + RD[1] + 0.3 + STRAP)
    for (low, high), net in zip(heads, ("OUTP", "OUTN", "OUTN", "OUTP")):
        pad = (low[0], low[1], low[2], low[1] + 0.6)
        if net == "OUTP":
            top.rect("met2", pad[0], lines["OUTP"][0], pad[2], pad[3])
            top.cuts("via1", *pad, 0.085, 0.055)
        else:
            top.stack("met1", "met3", *pad)
            top.rect("met3", pad[0], lines["OUTN"][0], pad[2], pad[3])
            top.cuts("via2", pad[0], lines["OUTN"][0], pad[2], lines["OUTN"][1], 0.065, 0.085)
        top.rect("met1", high[0], high[1], high[2], vdd[0] + 0.5)

    # VDD strap
    for layer in ("met1", "met2", "met3"):
        top.rect(layer, 0, vdd[0], width, vdd[1])
    top.cuts("via1", 0, vdd[0], width, vdd[1], 0.3)
    top.cuts("via2", 0, vdd[0], width, vdd[1], 0.3)

    # ------------------------------------------------------------------------
    # Cdeg: two plates east of R_D, between the OUTP line and the VDD strap
    # ------------------------------------------------------------------------
    # XCDEG1 (west) has its bottom plate on sa and its top plate on sb, XCDEG2
    # the other way. sa rises from its line straight into the first bottom
    # plate; sb rises beside it and runs east, between the feedback lines and
    # the output lines, to the second. Each top plate reaches the other net's
    # met3 by a met4 drop. The plates keep the kit's 1.34 um from the VDD
    # strap's met3.
    plate_y = lines["OUTP"][1] + 0.3 + CAPM_M3
    if plate_y + CDEG[1] > vdd[0] - MIM_CLEAR + 1e-6:
        raise ValueError(f"Cdeg's plates reach {plate_y + CDEG[1]:.3f} um, within "
                         f"{MIM_CLEAR} um of the VDD strap at {vdd[0]:.3f} um")
    sa_x, sb_x = quad[1] - 3.84, quad[1] - 2.04
    cdeg1_x = sa_x - 0.4
    cdeg2_x = cdeg1_x + CDEG[0] + 2 * CAPM_M3 + PLATE_GAP
    sb_run = (lines["sb"][1] + 4.2, lines["sb"][1] + 4.8)
    sa_run = (lines["sb"][1] + 2.8, lines["sb"][1] + 3.6)
    bottom1 = mim(top, cdeg1_x, plate_y, CDEG)
    bottom2 = mim(top, cdeg2_x, plate_y, CDEG)
    for x, net in ((sa_x, "sa"), (sb_x, "sb")):
        top.cuts("via2", x, lines[net][0], x + TRACK, lines[net][1], 0.065, 0.085)
    top.rect("met3", sa_x, lines["sa"][0], sa_x + TRACK, bottom1[1] + 0.1)
    top.rect("met3", sb_x, lines["sb"][0], sb_x + TRACK, sb_run[1])
    sb_up = cdeg2_x + 2.0
    top.rect("met3", sb_x, sb_run[0], sb_up + TRACK, sb_run[1])
    top.rect("met3", sb_up, sb_run[0], sb_up + TRACK, bottom2[1] + 0.1)
    # first top plate (sb) down onto the sb run
    drop1 = cdeg1_x + 5.0
    mim_rect(top, "met4", drop1, sb_run[0], drop1 + 1.0, plate_y + 0.2)
    via3(top, drop1, sb_run[0], drop1 + 1.0, sb_run[1])
    # second top plate (sa) down and west onto the sa riser
    drop2 = cdeg2_x + 4.0
    mim_rect(top, "met4", drop2, sa_run[0], drop2 + 1.0, plate_y + 0.2)
    mim_rect(top, "met4", sa_x, sa_run[0], drop2 + 1.0, sa_run[1])
    via3(top, sa_x, sa_run[0], sa_x + TRACK, sa_run[1])

    # ------------------------------------------------------------------------
    # Ports and inner nets
    # ------------------------------------------------------------------------
    def middle(span):
        return (span[0] + span[1]) / 2

    labels = [("met1", "VSS", 0.5, middle(strap1)), ("met1", "VDD", 0.5, middle(vdd)),
              ("met3", "SPEED", 0.5 + row_x, middle(speed_h)),
              ("met2", "NB", row_x + columns["NB"][0] + 0.2, middle(nb)),
              ("met2", "NBS", row_x + columns["NBS"][0] + 0.2, middle(nbs)),
              ("met2", "INP", 0.3, middle(inp[1::2])), ("met2", "INN", 0.3, middle(inn[1::2])),
              ("met2", "FBP", width - 0.3, middle(buses["FBP"][1::2])),
              ("met2", "FBN", width - 0.3, middle(buses["FBN"][1::2])),
              ("met2", "OUTP", width - 0.3, middle(lines["OUTP"])),
              ("met2", "OUTN", width - 0.3, middle(lines["OUTN"])),
              ("met2", "sa", quad[0] + 0.3, middle(lines["sa"])),
              ("met2", "sb", quad[0] + 0.3, middle(lines["sb"])),
              ("met2", "s2", s2_x + 0.6, middle(lines["s2"])),
              ("met2", "za", row_x + info["tail_x"] + 1.0, middle(track(1))),
              ("met2", "zb", row_x + info["tail_x"] + 1.0, middle(track(0))),
              ("met2", "z2", s2_x + 0.6, middle(track(4)))]
    for layer, text, x, y in labels:
        top.label(layer, text, x, y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"input_stage: {width:.2f} x {vdd[1]:.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/input_stage.gds")
