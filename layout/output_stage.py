# ----------------------------------------------------------------------------
# output_stage.py: layout of the output stage
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import GAP, HEAD, Sheet, fet_row, resistor_implants, resistor_row, strip_vias, tap

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_LVT    = 0.15
L_PAIR   = 0.15
L_TAIL   = 0.50
WF_PAIR  = 6.0          # 4 fingers a side
WF_TAIL  = 12.5         # 4 fingers a unit
WF_ST    = 12.5         # 8 fingers
LOAD     = (1.41, 2.265)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
STRAP    = 3.0
TAIL_X   = 1.0
ST_GAP   = 1.2          # tail row to switch row, diffusion to diffusion
EDGE     = 1.0          # switch row to the east edge
BUS_Z1   = 0.8
BUS_S1   = 1.4          # tail vias on its lower part, the pair's on its upper part
LANDING  = 0.5
TRACK    = 0.6
SPLIT    = 1.0          # OUTN track to OUTP track, and s1 bus to the INP line
TAP_GAP  = 0.6          # pair diffusion to its body taps
TAP_W    = 0.5

# fixed (A) and switched (B) tail units, common-centroid along the row
TAIL_UNITS = "ABBAABBAABBAABBA"


def snap(value):
    return round(value / 0.005) * 0.005


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "output_stage")

    # ------------------------------------------------------------------------
    # Tail: 8 + 8 units, drains shared at every unit boundary
    # ------------------------------------------------------------------------
    tail_y = STRAP + 1.01
    tail_top = tail_y + WF_TAIL
    z1 = (tail_top + 1.01, tail_top + 1.01 + BUS_Z1)
    s1 = (z1[1] + GAP, z1[1] + GAP + BUS_S1)
    fingers, strips = [""], ["s1", "s1"]
    for unit in TAIL_UNITS:
        gate, source = ("NB", "VSS") if unit == "A" else ("NBS", "z1")
        fingers += [gate] * 4
        strips += [source, "s1", source, "s1"]
    fingers.append("")
    strips.append("s1")
    tail_xs, tail_buses, tail_w = fet_row(sheet, TAIL_X, tail_y, WF_TAIL, L_TAIL, fingers, strips,
                                          {"NB": "below", "NBS": "above"}, down={"VSS": tail_y - 1.31},
                                          up={"z1": z1[1], "s1": s1[0] + LANDING}, lvt=False)

    # source switch beside the tail, its drains on z1
    st_x = TAIL_X + tail_w + ST_GAP
    st_strips = ["VSS", "z1"] * 4 + ["VSS"]
    st_xs, st_buses, st_w = fet_row(sheet, st_x, tail_y, WF_ST, L_LVT, ["SPEED"] * 8, st_strips,
                                    {"SPEED": "below"}, down={"VSS": tail_y - 1.31}, up={"z1": z1[1]})
    width = snap(st_x + st_w + EDGE)
    centre = snap(TAIL_X + tail_w / 2)

    # z1 and s1 buses over the rows
    sheet.rect("met2", TAIL_X, z1[0], st_x + st_w, z1[1])
    strip_vias(sheet, tail_xs, strips, "z1", *z1)
    strip_vias(sheet, st_xs, st_strips, "z1", *z1)
    sheet.rect("met2", TAIL_X, s1[0], TAIL_X + tail_w, s1[1])
    strip_vias(sheet, tail_xs, strips, "s1", s1[0], s1[0] + LANDING)

    # gate lines: NB and NBS to the west edge, SPEED to the east edge
    nb, nbs, speed = tail_buses["NB"], tail_buses["NBS"], st_buses["SPEED"]
    sheet.rect("met2", 0, nb[1], nb[2], nb[3])
    sheet.rect("met2", 0, nbs[1], nbs[2], nbs[3])
    sheet.rect("met2", speed[0], speed[1], width, speed[3])

    # ------------------------------------------------------------------------
    # VSS strap with its tap
    # ------------------------------------------------------------------------
    for layer in ("met1", "met2", "met3"):
        sheet.rect(layer, 0, 0, width, STRAP)
    sheet.cuts("via1", 0, 0, width, STRAP, 0.3)
    sheet.cuts("via2", 0, 0, width, STRAP, 0.3)
    tap(sheet, 0, STRAP - 1.0, width, STRAP - 0.5, "p")

    # ------------------------------------------------------------------------
    # Pair: ABBA in units of two fingers, a dummy at each end
    # ------------------------------------------------------------------------
    pair_y = s1[1] + SPLIT + 0.71
    pair_top = pair_y + WF_PAIR
    outn = (pair_top + 1.01, pair_top + 1.01 + TRACK)
    outp = (outn[1] + SPLIT, outn[1] + SPLIT + TRACK)
    pair_fingers = [""] + ["INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP"] + [""]
    pair_strips = ["s1", "s1", "OUTN", "s1", "OUTP", "s1", "OUTP", "s1", "OUTN", "s1", "s1"]
    pair_w = len(pair_fingers) * (L_PAIR + 0.28) + 0.28
    pair_x = snap(centre - pair_w / 2)
    pair_xs, pair_buses, _ = fet_row(sheet, pair_x, pair_y, WF_PAIR, L_PAIR, pair_fingers, pair_strips,
                                     {"INP": "below", "INN": "above"}, down={"s1": s1[1] - LANDING},
                                     up={"OUTN": outn[1], "OUTP": outp[1]})
    strip_vias(sheet, pair_xs, pair_strips, "s1", s1[1] - LANDING, s1[1])

    # inputs to the west edge, drains on tracks to the east edge
    for net in ("INP", "INN"):
        bus = pair_buses[net]
        sheet.rect("met2", 0, bus[1], bus[2], bus[3])
    for net, track in (("OUTN", outn), ("OUTP", outp)):
        sheet.rect("met2", pair_x, track[0], width, track[1])
        strip_vias(sheet, pair_xs, pair_strips, net, *track)

    # body taps on both sides of the pair, down to the VSS strap on met3
    for x1 in (pair_x - TAP_GAP - TAP_W, pair_x + pair_w + TAP_GAP):
        x2 = x1 + TAP_W
        tap(sheet, x1, pair_y, x2, pair_top, "p", (0.12, 0.12))
        sheet.stack("met1", "met3", x1, pair_y + 0.3, x2, pair_top - 0.3)
        sheet.rect("met3", x1, 0.5, x2, pair_top - 0.3)

    # ------------------------------------------------------------------------
    # Loads: P N N P, each side's two pieces in parallel
    # ------------------------------------------------------------------------
    res_y = outp[1] + 0.3
    res_w = 4 * LOAD[0] + 3 * 0.5
    res_x = snap(centre - res_w / 2)
    heads = resistor_row(sheet, res_x, res_y, [LOAD] * 4)
    resistor_implants(sheet)

    # lower heads onto two lines, each line down to its track on met3
    line_p = (res_y + 0.15, res_y + 0.85)
    line_n = (res_y + 1.25, res_y + 1.95)
    drop_p = (res_x + res_w + 1.0, res_x + res_w + 1.6)
    drop_n = (drop_p[1] + 0.6, drop_p[1] + 1.2)
    for line, drop, pieces in ((line_p, drop_p, (0, 3)), (line_n, drop_n, (1, 2))):
        sheet.rect("met2", res_x, line[0], drop[1], line[1])
        for k in pieces:
            low = heads[k][0]
            sheet.cuts("via1", low[0], line[0], low[2], line[1], 0.085)
    for line, drop, track in ((line_p, drop_p, outp), (line_n, drop_n, outn)):
        sheet.rect("met3", drop[0], track[0], drop[1], line[1])
        sheet.cuts("via2", drop[0], track[0], drop[1], track[1], 0.085)
        sheet.cuts("via2", drop[0], line[0], drop[1], line[1], 0.085)

    # VDD strap over the upper heads
    vdd = (res_y + 2 * HEAD + LOAD[1] + 0.3, res_y + 2 * HEAD + LOAD[1] + 0.3 + STRAP)
    for layer in ("met1", "met2", "met3"):
        sheet.rect(layer, 0, vdd[0], width, vdd[1])
    sheet.cuts("via1", 0, vdd[0], width, vdd[1], 0.3)
    sheet.cuts("via2", 0, vdd[0], width, vdd[1], 0.3)
    sheet.rect("met1", heads[0][1][0], heads[0][1][1], heads[-1][1][2], vdd[0] + 0.5)

    # ------------------------------------------------------------------------
    # Ports and inner nets
    # ------------------------------------------------------------------------
    west = dict(VSS=("met1", (0, STRAP)), VDD=("met1", vdd), NB=("met2", nb[1::2]), NBS=("met2", nbs[1::2]),
                INP=("met2", pair_buses["INP"][1::2]), INN=("met2", pair_buses["INN"][1::2]))
    east = dict(OUTP=("met2", outp), OUTN=("met2", outn), SPEED=("met2", speed[1::2]))
    for side, x in ((west, 0.2), (east, width - 0.2)):
        for net, (layer, (y1, y2)) in side.items():
            sheet.label(layer, net, x, (y1 + y2) / 2)
    sheet.label("met2", "s1", TAIL_X + 0.5, sum(s1) / 2)
    sheet.label("met2", "z1", TAIL_X + 0.5, sum(z1) / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"output_stage: {width:.2f} x {vdd[1]:.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/output_stage.gds")
