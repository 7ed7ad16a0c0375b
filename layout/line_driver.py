# ----------------------------------------------------------------------------
# line_driver.py: layout of the pre-driver and 50 ohm line driver
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import (BAR, GAP, HEAD, SD, Sheet, fet_row, mim, mim_rect, narrow_resistor, resistor_implants,
                  resistor_row, strip_vias, substrate_tap, tap, via3)

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_LVT     = 0.15
L_MAIN    = 0.25
L_TAIL    = 0.50
WF_TAIL   = 25.0        # 2 fingers a unit, so the tail is one row
WF_SW     = 12.5        # 1 finger a unit, as the schematic's switches
WF_MAIN   = 8.0         # 20 fingers a side
WF_PRE    = 3.0         # 2 fingers a side, BAAB: no sp strip crosses the INP bar
# The schematic's lengths 5.741, 6.571, 1.043 and 22.211 um are drawn on the
# 5 nm grid; each differs by less than 0.2 %.
BACK      = (5.73, 2.25)
PRE_LOAD  = (1.41, 5.74)
BRANCH    = (0.35, 6.57)
GATE_R    = (0.35, 1.045)
CAP       = (22.21, 22.21)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
STRAP     = 3.0
ROW_X     = 9.0         # rows start east of the gate network
ISLAND    = 1.5         # pre-driver tail to main tail
EDGE      = 1.0
TRACK     = 0.6
SOURCE    = 1.0         # zmf and zms1 tracks
BAND      = 1.0         # switch drains' met2 bands over their own diffusion
JUMPER    = 0.8         # met3 from a band up to its track
BUS_SM    = 3.0
TAIL_LAND = 1.0         # tail vias on the lower part of sm, the pair's on the upper part
PAIR_LAND = 1.4
OUT       = 1.6         # DOUTP and DOUTN, met2 under met3
SPLIT     = 1.0         # qn track to qp track
STRIP     = 0.39        # main pair strips widened for their current
RISER     = 0.8
TAB       = (2.0, 1.2)  # met4 over each top plate
PRE_PAIR_X = 1.0        # at the west edge, so INP and INN stay short
LIFT      = 1.2         # pre-driver pair above the sp bus, INP's bus clear of it

# fixed (A) and SPEED (B) units; the odd pair sits in the middle
MAIN_UNITS = "ABBA" * 12 + "AB" + "ABBA" * 12
PRE_UNITS  = "ABBAAB"
SEGMENTS   = 7           # switch islands under the main tail, 14 units each

# gate network column, west of the rows
SLOT_R1   = 0.8         # RGD, RGS
SLOT_R2   = 3.0         # RBD, RBDS
SLOT_NB   = 5.0         # met3 risers
SLOT_GD   = 6.2
SLOT_GS   = 7.4


def snap(value):
    return round(value / 0.005) * 0.005


def stack_rail(sheet, y1, y2, width):
    for layer in ("met1", "met2", "met3"):
        sheet.rect(layer, 0, y1, width, y2)
    sheet.cuts("via1", 0, y1, width, y2, 0.3)
    sheet.cuts("via2", 0, y1, width, y2, 0.3)


def via2_box(sheet, x1, y1, x2, y2):
    sheet.cuts("via2", x1, y1, x2, y2, 0.065, 0.085)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def tail_fingers(units, drain, fixed, speed):
    """Two fingers a unit, drains shared at every unit boundary, a dummy at each end."""
    fingers, strips = [""], [drain, drain]
    for unit in units:
        gate, source = ("nbd", fixed) if unit == "A" else ("nbds", speed)
        fingers += [gate, gate]
        strips += [source, drain]
    fingers.append("")
    strips.append(drain)
    return fingers, strips


def switch_fingers(fixed, periods, drain, inner, middle):
    """The fixed half's switch (DRVEN), then the SPEED half's series pairs,
    SPEED switch on the tail side and DRVEN switch on VSS, on one diffusion."""
    strips = [drain if k % 2 == 0 else "VSS" for k in range(fixed + 1)]
    fingers = ["gd"] * fixed
    for _ in range(periods):
        strips += [middle, inner, middle, "VSS"]
        fingers += ["gd", "gs", "gs", "gd"]
    return fingers, strips


def pair_fingers(groups, source, drains, gates):
    """Two fingers a group, a dummy at each end, sources shared."""
    fingers, strips = [""], [source, source]
    for group in groups:
        fingers += [gates[group]] * 2
        strips += [drains[group], source]
    fingers.append("")
    strips.append(source)
    return fingers, strips


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "line_driver")

    # heights, bottom up
    sw_y = STRAP + GAP + BAR[1] + 0.04
    sw_top = sw_y + WF_SW
    gs_level = (sw_top + BAR[0] - 0.04, sw_top + BAR[1] + 0.04)
    zms1 = (gs_level[1] + GAP, gs_level[1] + GAP + SOURCE)
    zmf = (zms1[1] + GAP, zms1[1] + GAP + SOURCE)
    tail_y = zmf[1] + GAP + BAR[1] + 0.04
    tail_top = tail_y + WF_TAIL
    sm = (tail_top + BAR[1] + 0.04 + GAP, tail_top + BAR[1] + 0.04 + GAP + BUS_SM)
    pair_y = sm[1] + GAP + BAR[1] + 0.04
    pair_top = pair_y + WF_MAIN
    doutn = (pair_top + BAR[1] + 0.04 + GAP, pair_top + BAR[1] + 0.04 + GAP + OUT)
    doutp = (doutn[1] + GAP, doutn[1] + GAP + OUT)
    back_y = doutp[1] + GAP
    vdd = (back_y + 2 * HEAD + BACK[1] + GAP, back_y + 2 * HEAD + BACK[1] + GAP + STRAP)
    bands = {"middle": (sw_y + 1.0, sw_y + 1.0 + BAND), "inner": (sw_y + 4.0, sw_y + 4.0 + BAND),
             "drain": (sw_y + 7.0, sw_y + 7.0 + BAND)}

    # ------------------------------------------------------------------------
    # Tail row: pre-driver island, then the main tail
    # ------------------------------------------------------------------------
    tail_bars = {"nbd": "below", "nbds": "above"}
    tail_down = {"zmf": zmf[0], "zms1": zms1[0], "zpf": zmf[0], "zps1": zms1[0]}
    tail_up = {"sm": sm[0] + TAIL_LAND, "sp": sm[0] + TAIL_LAND}
    pre_x = ROW_X
    fingers, pre_strips = tail_fingers(PRE_UNITS, "sp", "zpf", "zps1")
    pre_xs, pre_buses, pre_w = fet_row(sheet, pre_x, tail_y, WF_TAIL, L_TAIL, fingers, pre_strips, tail_bars,
                                       down=tail_down, up=tail_up, lvt=False)
    main_x = snap(pre_x + pre_w + ISLAND)
    fingers, main_strips = tail_fingers(MAIN_UNITS, "sm", "zmf", "zms1")
    main_xs, main_buses, main_w = fet_row(sheet, main_x, tail_y, WF_TAIL, L_TAIL, fingers, main_strips,
                                          tail_bars, down=tail_down, up=tail_up, lvt=False)
    width = snap(main_x + main_w + EDGE)

    for net, (y1, y2) in (("zpf", zmf), ("zps1", zms1), ("sp", (sm[0], sm[0] + TAIL_LAND))):
        strip_vias(sheet, pre_xs, pre_strips, net, y1, y2)
    for net, (y1, y2) in (("zmf", zmf), ("zms1", zms1), ("sm", (sm[0], sm[0] + TAIL_LAND))):
        strip_vias(sheet, main_xs, main_strips, net, y1, y2)
    pre_span, main_span = (pre_x, pre_x + pre_w), (main_x, main_x + main_w)
    for x1, x2 in (pre_span, main_span):
        for y1, y2 in (zmf, zms1, sm):
            sheet.rect("met2", x1, y1, x2, y2)

    # gate buses joined over the island gap and out to the gate network
    nbd = (main_buses["nbd"][1], main_buses["nbd"][3])
    nbds = (main_buses["nbds"][1], main_buses["nbds"][3])
    sheet.rect("met2", SLOT_R2, nbd[0], main_buses["nbd"][2], nbd[1])
    sheet.rect("met2", SLOT_R2, nbds[0], main_buses["nbds"][2], nbds[1])

    # ------------------------------------------------------------------------
    # Switch row: one island under the pre-driver tail, seven under the main tail
    # ------------------------------------------------------------------------
    sw_bars = {"gd": "below", "gs": "above"}
    islands = [((pre_x + pre_x + pre_w) / 2, 3, 3, ("zpf", "zps1", "zps2"))]
    segment = main_w / SEGMENTS
    for k in range(SEGMENTS):
        islands.append((main_x + (k + 0.5) * segment, 7, 7, ("zmf", "zms1", "zms2")))
    gd_box = gs_box = None
    island_spans = []
    for centre, fixed, periods, (drain, inner, middle) in islands:
        fingers, strips = switch_fingers(fixed, periods, drain, inner, middle)
        island_w = len(fingers) * (L_LVT + SD) + SD
        x0 = snap(centre - island_w / 2)
        xs, buses, _ = fet_row(sheet, x0, sw_y, WF_SW, L_LVT, fingers, strips, sw_bars,
                               down={"VSS": STRAP - 0.5})
        gd_box, gs_box = buses["gd"], buses["gs"]
        island_spans.append((x0, x0 + island_w))

        # drains onto bands over the diffusion, bands up to the tracks in met3
        fixed_end = xs[fixed]
        for role, net in (("middle", middle), ("inner", inner), ("drain", drain)):
            mine = [x for x, strip in zip(xs, strips) if strip == net]
            y1, y2 = bands[role]
            sheet.rect("met2", mine[0] - 0.13, y1, mine[-1] + 0.13, y2)
            strip_vias(sheet, xs, strips, net, y1, y2)
        for role, track, x1 in (("drain", zmf, (x0 + fixed_end) / 2 - JUMPER / 2),
                                ("inner", zms1, (fixed_end + x0 + island_w) / 2 - JUMPER / 2)):
            y1, y2 = bands[role]
            sheet.rect("met3", x1, y1, x1 + JUMPER, track[1])
            via2_box(sheet, x1, y1, x1 + JUMPER, y2)
            via2_box(sheet, x1, track[0], x1 + JUMPER, track[1])
    # one zms2 band along every main island
    band = bands["middle"]
    sheet.rect("met2", island_spans[1][0], band[0], island_spans[-1][1], band[1])
    gd = (gd_box[1], gd_box[3])
    gs = (gs_box[1], gs_box[3])
    sheet.rect("met2", SLOT_R1, gd[0], island_spans[-1][1], gd[1])
    sheet.rect("met2", SLOT_R1, gs[0], island_spans[-1][1], gs[1])

    # ------------------------------------------------------------------------
    # Rails and substrate taps
    # ------------------------------------------------------------------------
    stack_rail(sheet, 0, STRAP, width)
    tap(sheet, 0, STRAP - 1.0, width, STRAP - 0.5, "p")
    stack_rail(sheet, vdd[0], vdd[1], width)

    # The tail fingers are 25 um long, so taps run along both of their ends
    # to keep every finger within the 15 um latch-up reach.
    mid_tracks = (zms1[0] + 0.48, zms1[0] + 0.88)
    under_sm = (sm[0] + 0.36, sm[0] + 0.76)
    for y1, y2 in (mid_tracks, under_sm):
        substrate_tap(sheet, ROW_X, y1, main_x + main_w, y2)

    # ------------------------------------------------------------------------
    # Main pair: ABBA in groups of two fingers, five times
    # ------------------------------------------------------------------------
    groups = "ABBA" * 5
    fingers, strips = pair_fingers(groups, "sm", {"A": "DOUTN", "B": "DOUTP"}, {"A": "qp", "B": "qn"})
    pair_w = len(fingers) * (L_MAIN + SD) + SD
    pair_x = snap(main_x + main_w / 2 - pair_w / 2)
    pair_xs, pair_buses, _ = fet_row(sheet, pair_x, pair_y, WF_MAIN, L_MAIN, fingers, strips,
                                     {"qp": "below", "qn": "above"}, down={"sm": sm[1] - PAIR_LAND},
                                     up={"DOUTN": doutn[1], "DOUTP": doutp[1]})
    strip_vias(sheet, pair_xs, strips, "sm", sm[1] - PAIR_LAND, sm[1])
    ends = {"sm": (sm[1] - PAIR_LAND, pair_top), "DOUTN": (pair_y, doutn[1]), "DOUTP": (pair_y, doutp[1])}
    for x, strip in zip(pair_xs, strips):
        sheet.rect("met1", x - STRIP / 2, ends[strip][0], x + STRIP / 2, ends[strip][1])

    # output tracks to the east edge, met3 over met2
    for net, track in (("DOUTN", doutn), ("DOUTP", doutp)):
        sheet.rect("met2", pair_x, track[0], width, track[1])
        sheet.rect("met3", pair_x, track[0], width, track[1])
        sheet.cuts("via2", pair_x, track[0], width, track[1], 0.3, 0.3)
        strip_vias(sheet, pair_xs, strips, net, *track)

    # ------------------------------------------------------------------------
    # Back-terminations east of the pair: P N P N N P N P
    # ------------------------------------------------------------------------
    back_x = snap(pair_x + pair_w + 2.0)
    heads = resistor_row(sheet, back_x, back_y, [BACK] * 8)
    for (low, high), side in zip(heads, "PNPNNPNP"):
        track = doutp if side == "P" else doutn
        sheet.rect("met1", low[0], track[0], low[2], low[3])
        sheet.cuts("via1", low[0], track[0], low[2], track[1], 0.085, 0.055)
        sheet.rect("met1", high[0], high[1], high[2], vdd[0] + 0.5)

    # ------------------------------------------------------------------------
    # Pre-driver pair and loads at the west edge
    # ------------------------------------------------------------------------
    pre_y = pair_y + LIFT
    qn = (pre_y + WF_PRE + BAR[1] + 0.04 + SPLIT, pre_y + WF_PRE + BAR[1] + 0.04 + SPLIT + TRACK)
    qp = (qn[1] + SPLIT, qn[1] + SPLIT + TRACK)
    fingers, pre_pair_strips = ["INN", "INP", "INP", "INN"], ["qp", "sp", "qn", "sp", "qp"]
    pre_pair_x = PRE_PAIR_X
    sheet.rect("met2", pre_pair_x, sm[0], pre_x, sm[1])
    pp_xs, pp_buses, pp_w = fet_row(sheet, pre_pair_x, pre_y, WF_PRE, L_LVT, fingers, pre_pair_strips,
                                    {"INP": "below", "INN": "above"}, down={"sp": sm[1] - PAIR_LAND},
                                    up={"qn": qn[1], "qp": qp[1]})
    strip_vias(sheet, pp_xs, pre_pair_strips, "sp", sm[1] - PAIR_LAND, sm[1])
    inp, inn = pp_buses["INP"], pp_buses["INN"]
    sheet.rect("met2", 0, inp[1], inp[2], inp[3])
    sheet.rect("met2", 0, inn[1], inn[2], inn[3])

    # loads beside the pair, lower heads down onto the tracks
    load_x = snap(pre_pair_x + pp_w + 1.0)
    load_y = qp[1] + GAP
    loads = resistor_row(sheet, load_x, load_y, [PRE_LOAD] * 2)
    for (low, high), track in zip(loads, (qp, qn)):
        sheet.rect("met1", low[0], track[0], low[2], low[3])
        sheet.cuts("via1", low[0], track[0], low[2], track[1], 0.085, 0.055)
        sheet.rect("met1", high[0], high[1], high[2], vdd[0] + 0.5)

    # qn and qp tracks east to the main pair, met3 onto its gate buses
    jog_n = snap(pair_x - 5.0)
    jog_p = snap(pair_x - 3.0)
    sheet.rect("met2", pre_pair_x, qn[0], jog_n + RISER, qn[1])
    sheet.rect("met2", pre_pair_x, qp[0], jog_p + RISER, qp[1])
    strip_vias(sheet, pp_xs, pre_pair_strips, "qn", *qn)
    strip_vias(sheet, pp_xs, pre_pair_strips, "qp", *qp)
    qp_bus, qn_bus = pair_buses["qp"], pair_buses["qn"]
    sheet.rect("met2", jog_p, qp_bus[1], qp_bus[2], qp_bus[3])
    sheet.rect("met2", jog_n, qn_bus[1], qn_bus[2], qn_bus[3])
    for x, (y1, y2), ends in ((jog_p, (qp_bus[1], qp[1]), (qp_bus[1::2], qp)),
                              (jog_n, (qn[0], qn_bus[3]), (qn, qn_bus[1::2]))):
        sheet.rect("met3", x, y1, x + RISER, y2)
        for e1, e2 in ends:
            via2_box(sheet, x, e1, x + RISER, e2)

    # ------------------------------------------------------------------------
    # Switch gate lines' capacitors over the tail's west end
    # ------------------------------------------------------------------------
    cap_y = snap(tail_y + (WF_TAIL - CAP[1]) / 2)
    ccd_x = snap(ROW_X + 1.0)
    ccs_x = snap(ccd_x + CAP[0] + 2.0)
    ccd_tab = (ccd_x, cap_y + 0.3, ccd_x + TAB[0], cap_y + 0.3 + TAB[1])
    ccs_top = cap_y + CAP[1]
    ccs_tab = (ccs_x, ccs_top - 0.3 - TAB[1], ccs_x + TAB[0], ccs_top - 0.3)
    ccd = mim(sheet, ccd_x, cap_y, CAP, ccd_tab)
    ccs = mim(sheet, ccs_x, cap_y, CAP, ccs_tab)

    # bottom plates onto their branches' buses
    for plate, (y1, y2), reach in ((ccd, nbd, (nbd[0], ccd[1])), (ccs, nbds, (ccs[3], nbds[1]))):
        x1 = plate[0] + 4.0
        sheet.rect("met3", x1, reach[0], x1 + 2.0, reach[1])
        via2_box(sheet, x1, y1, x1 + 2.0, y2)

    # top plates by met4 to the gd and gs risers
    gd_line = ccd_tab[1::2]
    gs_line = (ccs[3] + 0.5, ccs[3] + 0.5 + TAB[1])
    mim_rect(sheet, "met4", SLOT_GD, gd_line[0], ccd_tab[2], gd_line[1])
    mim_rect(sheet, "met4", ccs_tab[0], ccs_tab[1], ccs_tab[2], gs_line[1])
    mim_rect(sheet, "met4", SLOT_GS, gs_line[0], ccs_tab[2], gs_line[1])

    # ------------------------------------------------------------------------
    # Gate network: 2 kohm into each switch gate line, 7.5 kohm into each branch
    # ------------------------------------------------------------------------
    # RGS sits 0.9 um of RPM above RGD, and each pin line meets one head
    drven = (7.5, 8.5)
    nb = (9.4, 10.1)
    speed = (11.2, 12.2)
    rgd = narrow_resistor(sheet, SLOT_R1, sw_y, GATE_R)
    rgs = narrow_resistor(sheet, SLOT_R1, 10.55, GATE_R)
    rbd = narrow_resistor(sheet, SLOT_R2, 8.5, BRANCH)
    rbds_y = snap(nbds[0] - 0.35 - 2 * HEAD - BRANCH[1])
    rbds = narrow_resistor(sheet, SLOT_R2, rbds_y, BRANCH)
    resistor_implants(sheet)

    def head_to(head, y1, y2, reach=None):
        """Via1 from a narrow head to met2 between y1 and y2, met2 on to reach."""
        sheet.cuts("via1", head[0], y1, head[2], y2, 0.055, 0.085)
        low, high = (y1, y2) if reach is None else (min(y1, reach), max(y2, reach))
        sheet.rect("met2", head[0] - 0.05, low, head[2] + 0.05, high)

    head_to(rgd[0], rgd[0][1], rgd[0][3], gd[0])
    head_to(rgd[1], *drven)
    head_to(rgs[0], *speed)
    head_to(rgs[1], rgs[1][1], rgs[1][3], gs[1])
    head_to(rbd[0], *nb)
    head_to(rbd[1], gs[1] + 0.38, rbd[1][3], nbd[1])
    head_to(rbds[1], rbds[1][1], rbds[1][3], nbds[1])
    nb_top = (rbds[0][1] + 0.5, rbds[0][1] + 1.5)
    head_to(rbds[0], *nb_top)

    # pin lines and the met3 risers
    sheet.rect("met2", 0, drven[0], SLOT_R1 + GATE_R[0], drven[1])
    sheet.rect("met2", 0, speed[0], SLOT_R1 + GATE_R[0], speed[1])
    sheet.rect("met2", 0, nb[0], SLOT_NB + RISER, nb[1])
    sheet.rect("met2", SLOT_R2, nb_top[0], SLOT_NB + RISER, nb_top[1])
    for x, (y1, y2), ends, top in ((SLOT_NB, (nb[0], nb_top[1]), (nb, nb_top), None),
                                   (SLOT_GD, (gd[0], gd_line[1]), (gd,), gd_line),
                                   (SLOT_GS, (gs[0], gs_line[1]), (gs,), gs_line)):
        sheet.rect("met3", x, y1, x + RISER, y2)
        for e1, e2 in ends:
            via2_box(sheet, x, e1, x + RISER, e2)
        if top:
            via3(sheet, x, top[0], x + RISER, top[1])

    # ------------------------------------------------------------------------
    # Ports and inner nets
    # ------------------------------------------------------------------------
    def middle(span):
        return (span[0] + span[1]) / 2

    labels = [("met1", "VSS", 0.5, STRAP / 2), ("met1", "VDD", 0.5, middle(vdd)),
              ("met2", "INP", 0.2, middle(inp[1::2])), ("met2", "INN", 0.2, middle(inn[1::2])),
              ("met2", "DRVEN", 0.2, middle(drven)), ("met2", "SPEED", 0.2, middle(speed)),
              ("met2", "NB", 0.2, middle(nb)),
              ("met2", "DOUTP", width - 0.3, middle(doutp)), ("met2", "DOUTN", width - 0.3, middle(doutn)),
              ("met2", "gd", SLOT_R1 + 0.2, middle(gd)), ("met2", "gs", SLOT_R1 + 0.2, middle(gs)),
              ("met2", "nbd", SLOT_R2 + 0.2, middle(nbd)), ("met2", "nbds", SLOT_R2 + 0.2, middle(nbds)),
              ("met2", "sm", main_x + 0.5, middle(sm)), ("met2", "sp", pre_x + 0.3, middle(sm)),
              ("met2", "zmf", main_x + 0.5, middle(zmf)), ("met2", "zms1", main_x + 0.5, middle(zms1)),
              ("met2", "zpf", pre_x + 0.3, middle(zmf)), ("met2", "zps1", pre_x + 0.3, middle(zms1)),
              ("met2", "qn", jog_n - 1.0, middle(qn)), ("met2", "qp", jog_n - 1.0, middle(qp))]
    for span_, net in ((island_spans[1], "zms2"), (island_spans[0], "zps2")):
        labels.append(("met2", net, span_[1] - 1.0, middle(bands["middle"])))
    for layer, text, x, y in labels:
        sheet.label(layer, text, x, y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"line_driver: {width:.2f} x {vdd[1]:.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/line_driver.gds")
