# ----------------------------------------------------------------------------
# ch_chain.py: layout of the three-stage Cherry-Hooper chain
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import (BAR, GAP, HEAD, RING, SD, Sheet, fet_row, isolated_well, nm, resistor_implants,
                  resistor_row, span, strip_vias, tap)

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_LVT    = 0.15
L_TAIL   = 0.50
WF_M1    = 6.25         # 4 fingers a side
WF_M3    = 7.50         # 12 fingers a side
WF_M5    = 10.0         # M5 10 fingers, switch 5
WF_TAIL  = 12.5         # 4 fingers a unit
WF_SW    = 3.125        # source switches, 4 fingers a unit
RF0      = (5.73, 0.55) # Magic reads a body 0.16 um short, so 0.5 would fail P+ poly.1a
RF1      = (5.73, 0.80)
R1       = (5.73, 2.24)
R2       = (1.41, 1.74)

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
GROUP_GAP = 1.0         # between the switched row's two diffusions
Z_BAND   = (1.01, 1.61) # switched sources' buses, below the switched row's gate bar


# ----------------------------------------------------------------------------
# Tail row: 9 + 5 units of one bias line, interleaved, drains on three buses
# ----------------------------------------------------------------------------
def s1_half(s1):
    """The lower half of the s1 bus, less half a metal space. Each tail row
    reaches only its own half, so the two rows' strips never meet."""
    return s1[0], (s1[0] + s1[1]) / 2 - 0.07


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
                               down={"VSS": -1.31}, up={"s3": s3a[1], "s1": s1_half(s1)[1]}, lvt=False)
    for y1, y2 in (s3a, s1, s3b):
        sheet.rect("met2", 0, y1, width, y2)
    strip_vias(sheet, xs, strips, "s3", *s3a)
    strip_vias(sheet, xs, strips, "s1", *s1_half(s1))
    return sheet.cell, width, (s1[1] + s1[0]) / 2, s3a, s1, s3b


# ----------------------------------------------------------------------------
# Switched tail row: 5 and 9 units of NBS, each tail on its own source net
# ----------------------------------------------------------------------------
# The two tails' units cannot share a source strip, because each tail has its
# own switch, so they sit on two diffusions with a dummy at every end. The
# buses match the NB row's, which the row is mirrored over.
def switched_row(layout, s3a, s1, s3b):
    sheet = Sheet(layout, "ch_chain_tail_switched")
    x0, groups = 0.0, {}
    for drain, source, pairs in (("s1", "z1", 10), ("s3", "z3", 18)):
        strips = [source, source] + [drain, source] * pairs + [source]
        fingers = [""] + ["NBS"] * 2 * pairs + [""]
        xs, _, width = fet_row(sheet, x0, 0, WF_TAIL, L_TAIL, fingers, strips, {"NBS": "below"},
                               down={source: -Z_BAND[1]}, up={"s3": s3a[1], "s1": s1_half(s1)[1]}, lvt=False)
        strip_vias(sheet, xs, strips, "s3", *s3a)
        strip_vias(sheet, xs, strips, "s1", *s1_half(s1))
        strip_vias(sheet, xs, strips, source, -Z_BAND[1], -Z_BAND[0])
        groups[source] = (x0, x0 + width)
        x0 += width + GROUP_GAP
    width = x0 - GROUP_GAP
    for y1, y2 in (s3a, s1, s3b):
        sheet.rect("met2", 0, y1, width, y2)

    # one source bus a tail, each reaching halfway into the gap
    z1 = (0, groups["z1"][1] + GROUP_GAP / 2 - 0.15)
    z3 = (groups["z3"][0] - GROUP_GAP / 2 + 0.15, width)
    sheet.rect("met2", z1[0], -Z_BAND[1], z1[1], -Z_BAND[0])
    sheet.rect("met2", z3[0], -Z_BAND[1], z3[1], -Z_BAND[0])
    sheet.rect("met2", groups["z1"][1], -0.71, groups["z3"][0], -0.30)
    return sheet.cell, width, dict(z1=z1, z3=z3)


# ----------------------------------------------------------------------------
# Source switches: 20 fingers on z1, then 36 on z3, one diffusion
# ----------------------------------------------------------------------------
def switch_row(sheet, x_split, y0, bands, band_y, vss_up):
    """The lvt switches with their z strips down on the switched row's source
    buses (x ranges in bands, y range band_y), sources up into the VSS bus and
    the gate bar above. x_split is the VSS strip between the two switches.
    Returns the SPEED bus."""
    strips = ["VSS"] + ["z1", "VSS"] * 10 + ["z3", "VSS"] * 18
    fingers = ["SPEED"] * (len(strips) - 1)
    x0 = x_split - SD / 2 - 20 * (L_LVT + SD)
    xs, buses, _ = fet_row(sheet, x0, y0, WF_SW, L_LVT, fingers, strips, {"SPEED": "above"},
                           up={"VSS": vss_up})

    # The z strips meet their bus on met2 plates over the diffusion, because
    # the tail strips already fill the bus on met1.
    for net in ("z1", "z3"):
        inside = [x for x, strip in zip(xs, strips) if strip == net]
        plate = (inside[0] - 0.13, inside[-1] + 0.13)
        if plate[0] < bands[net][0] or plate[1] > bands[net][1]:
            raise ValueError(f"switch strips of {net} leave its bus")
        sheet.rect("met2", plate[0], band_y[0], plate[1], y0 + WF_SW)
        strip_vias(sheet, xs, strips, net, y0 + 0.2, y0 + WF_SW - 0.2)
    return buses["SPEED"]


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
    switched, switched_w, bands = switched_row(layout, s3a, s1, s3b)
    tail_x, tail_y = round((STAGE_W - tail_w) / 2 / 0.005) * 0.005, STRAP + 1.01
    switched_x = round((STAGE_W - switched_w) / 2 / 0.005) * 0.005
    top_tail = tail_y + 2 * axis
    sheet.cell.insert(db.DCellInstArray(tail.cell_index(), db.DTrans(tail_x, tail_y)))
    sheet.cell.insert(db.DCellInstArray(switched.cell_index(), db.DTrans(db.DTrans.M0, switched_x, top_tail)))
    nb = (tail_y - 0.71, tail_y - 0.30)
    nbs = (top_tail + 0.30, top_tail + 0.71)
    sheet.rect("met2", 0, nb[0], STAGE_W, nb[1])
    sheet.rect("met2", 0, nbs[0], STAGE_W, nbs[1])
    tail_bus = {name: (tail_y + y1, tail_y + y2) for name, (y1, y2) in (("s3a", s3a), ("s1", s1), ("s3b", s3b))}

    # The switched row sits more than 15 um from the VSS taps above and below,
    # so a substrate tap runs over the NB row, under its drain strips. It has
    # no metal of its own and reaches VSS through the substrate.
    gap_tap = (tail_y + WF_TAIL + 0.4, tail_y + WF_TAIL + 0.8)
    sheet.rect("tap", tail_x, gap_tap[0], tail_x + tail_w, gap_tap[1])
    sheet.rect("psdm", tail_x - 0.125, gap_tap[0] - 0.125, tail_x + tail_w + 0.125, gap_tap[1] + 0.125)
    sheet.rect("li", tail_x, gap_tap[0], tail_x + tail_w, gap_tap[1])
    sheet.cuts("licon", tail_x, gap_tap[0], tail_x + tail_w, gap_tap[1], 0.12, 0.06)

    # source switches over the switched row, SPEED bus the width of the stage
    z_band = (top_tail + Z_BAND[0], top_tail + Z_BAND[1])
    switch_y = z_band[1] + GAP
    vss2_y = switch_y + WF_SW + BAR[1] + 0.04 + GAP
    z_x = {net: (switched_x + x1, switched_x + x2) for net, (x1, x2) in bands.items()}
    speed_tail = switch_row(sheet, (z_x["z1"][1] + z_x["z3"][0]) / 2, switch_y, z_x, z_band, vss2_y + 0.5)
    sheet.rect("met2", 0, speed_tail[1], STAGE_W, speed_tail[3])

    # VSS: bottom strap with its tap, second bus over the NBS row
    sheet.rect("met1", 0, 0, STAGE_W, STRAP)
    sheet.rect("met2", 0, 0, STAGE_W, STRAP)
    sheet.rect("met3", 0, 0, STAGE_W, STRAP)
    sheet.cuts("via1", 0, 0, STAGE_W, STRAP, 0.3)
    sheet.cuts("via2", 0, 0, STAGE_W, STRAP, 0.3)
    tap(sheet, 0, STRAP - 1.0, STAGE_W, STRAP - 0.5, "p")
    vss2 = (vss2_y, vss2_y + BUS_VSS)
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

    # SPEED: the switches' bus up to the Rf1 switches' bus at the west edge
    speed = info["speed"]
    sheet.rect("met3", 0.1, speed_tail[1], 0.6, speed[3])
    sheet.cuts("via2", 0.1, speed_tail[1], 0.6, speed_tail[3], 0.085, 0.065)
    sheet.cuts("via2", 0.1, speed[1], 0.6, speed[3], 0.085, 0.065)

    lines = dict(VSS=(0, STRAP), VDD=vdd, NB=nb, NBS=nbs, SPEED=speed[1::2], INP=outp, INN=outn)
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
