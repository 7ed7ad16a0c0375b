# ----------------------------------------------------------------------------
# offset_loop.py: layout of the offset loop's RC low-pass
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import CAPM_M3, HEAD, Sheet, mim, mim_rect, resistor_implants, serpentine, tap, via3

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
SEGMENT  = (0.35, 66.34)   # 16 in series a side
SEGMENTS = 16
PLATE    = (57.725, 16.05)  # 4 in parallel, two each way round
PLATES   = "ABAB"           # from the bottom; A has its top plate on FBP, B on FBN

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
TAP      = 0.6
TAP_GAP  = 1.5              # tap ring to the devices
EDGE     = TAP + TAP_GAP
BUS      = 2.0              # FBP and FBN met3 buses
BUS_GAP  = 1.0              # serpentine to bus
CAPM_GAP = 2.0              # bus to top plate, top plate to top plate
STUB     = 1.2              # height of each plate's met3 and met4 stubs
TAB      = 4.0              # length of met4 over the top plate


# ----------------------------------------------------------------------------
# Half: the FBP resistor and bus, drawn as the left half
# ----------------------------------------------------------------------------
def half(layout, height):
    sheet = Sheet(layout, "offset_loop_half")
    sense, filtered = serpentine(sheet, EDGE, EDGE, SEGMENT, SEGMENTS)
    resistor_implants(sheet)

    # bus, and the serpentine's far end onto it
    bus_x1 = filtered[2] + 0.02 + BUS_GAP
    bus = (bus_x1, EDGE, bus_x1 + BUS, EDGE + height)
    sheet.rect("met3", *bus)
    sheet.rect("met1", filtered[0], filtered[1], bus[2], filtered[3])
    sheet.stack("met1", "met3", bus[0], filtered[1], bus[2], filtered[3])
    return sheet.cell, sense, bus


# ----------------------------------------------------------------------------
# Top
# ----------------------------------------------------------------------------
def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "offset_loop")

    pitch = PLATE[1] + CAPM_GAP
    height = len(PLATES) * pitch - CAPM_GAP + 2 * CAPM_M3
    half_cell, sense, bus = half(layout, height)
    capm_x = bus[2] + CAPM_GAP
    width = 2 * capm_x + PLATE[0]
    top.cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans()))
    top.cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M90, width, 0)))
    mirror = (width - bus[2], bus[1], width - bus[0], bus[3])

    # plates: the top plate by a met4 tab to one bus, the bottom plate in met3
    # to the other. Met4 covers only the tab, because Magic counts met4 over
    # the top plate as met4 over met3 and would add up to 0.3 pF across.
    left, right = (bus[0], capm_x), (capm_x + PLATE[0], mirror[2])
    for k, kind in enumerate(PLATES):
        y = EDGE + CAPM_M3 + k * pitch
        stub = (y + (PLATE[1] - STUB) / 2, y + (PLATE[1] + STUB) / 2)
        upper, lower, landing = (left, right, bus) if kind == "A" else (right, left, mirror)
        tab = capm_x if kind == "A" else capm_x + PLATE[0] - TAB
        mim(top, capm_x, y, PLATE, (tab, stub[0], tab + TAB, stub[1]))
        mim_rect(top, "met4", upper[0], stub[0], upper[1], stub[1])
        via3(top, landing[0], stub[0], landing[2], stub[1])
        top.rect("met3", lower[0], stub[0], lower[1], stub[1])

    # VSS tap ring; the sides stop short of the corners to keep their contacts
    # apart, and their implant is drawn whole to close the gaps
    outer = (width, 2 * EDGE + max(height, 2 * HEAD + SEGMENT[1]))
    tap(top, 0, 0, outer[0], TAP, "p", (0.06, 0.12))
    tap(top, 0, outer[1] - TAP, outer[0], outer[1], "p", (0.06, 0.12))
    for x in (0, outer[0] - TAP):
        tap(top, x, TAP + 0.3, x + TAP, outer[1] - TAP - 0.3, "p", (0.12, 0.06))
        top.rect("met1", x, 0, x + TAP, outer[1])
        top.rect("psdm", x - 0.125, 0, x + TAP + 0.125, outer[1])

    # ports
    top.label("met1", "VSS", outer[0] / 2, TAP / 2)
    top.label("met1", "SENP", (sense[0] + sense[2]) / 2, (sense[1] + sense[3]) / 2)
    top.label("met1", "SENN", width - (sense[0] + sense[2]) / 2, (sense[1] + sense[3]) / 2)
    top.label("met3", "FBP", (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
    top.label("met3", "FBN", (mirror[0] + mirror[2]) / 2, (mirror[1] + mirror[3]) / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"offset_loop: {outer[0]:.2f} x {outer[1]:.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/offset_loop.gds")
