# ----------------------------------------------------------------------------
# bias.py: layout of the bias master and the NBS branch
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import Sheet, fet_row, narrow_resistor, resistor_implants, strip_vias, tap

# ----------------------------------------------------------------------------
# Devices (um)
# ----------------------------------------------------------------------------
L_UNIT   = 0.50
WF_UNIT  = 12.5         # 4 fingers a unit, as in every tail
RNBS_W   = 0.35
RNBS_L   = 22.07

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
STRAP    = 3.0
ROW_X    = 1.0
EDGE     = 1.0
RES_GAP  = 1.0          # IREF bus to the resistor, RPM clear of the gate bar

# master (M) among dummy units (D); a dummy has every terminal on IREF
UNITS    = "DDMDD"


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "bias")

    # ------------------------------------------------------------------------
    # Master row
    # ------------------------------------------------------------------------
    # Every unit shares its outer drains with the next, as the tails' units
    # do, so the dummies sit on IREF and LVS drops them as shorted.
    row_y = STRAP + 1.01
    strips = ["IREF"]
    for unit in UNITS:
        source = "VSS" if unit == "M" else "IREF"
        strips += [source, "IREF", source, "IREF"]
    fingers = ["IREF"] * (len(strips) - 1)
    bus_y = (row_y + WF_UNIT + 0.30, row_y + WF_UNIT + 0.71)
    xs, buses, row_w = fet_row(sheet, ROW_X, row_y, WF_UNIT, L_UNIT, fingers, strips, {"IREF": "above"},
                               down={"VSS": row_y - 1.31}, up={"IREF": bus_y[1]}, lvt=False)
    strip_vias(sheet, xs, strips, "IREF", *bus_y)
    sheet.rect("met2", 0, bus_y[0], ROW_X + row_w, bus_y[1])

    # ------------------------------------------------------------------------
    # RNBS, lying along the row over the IREF bus
    # ------------------------------------------------------------------------
    branch = Sheet(layout, "bias_rnbs")
    heads = narrow_resistor(branch, 0, 0, (RNBS_W, RNBS_L))
    resistor_implants(branch)
    res_y = bus_y[1] + RES_GAP + RNBS_W
    turn = db.DTrans(db.DTrans.R270, ROW_X, res_y)
    sheet.cell.insert(db.DCellInstArray(branch.cell.cell_index(), turn))
    iref_head, nbs_head = (db.DBox(*head).transformed(turn) for head in heads)
    width = round((nbs_head.right + EDGE) / 0.005) * 0.005

    # IREF head down onto the bus
    sheet.rect("met2", iref_head.left, bus_y[0], iref_head.right, iref_head.top)
    sheet.cuts("via1", iref_head.left, iref_head.bottom, iref_head.right, iref_head.top, 0.085, 0.055)

    # NBS head out to the east edge
    nbs = (nbs_head.bottom, nbs_head.top)
    sheet.rect("met2", nbs_head.left, nbs[0], width, nbs[1])
    sheet.cuts("via1", nbs_head.left, nbs[0], nbs_head.right, nbs[1], 0.085, 0.055)

    # ------------------------------------------------------------------------
    # VSS strap with its tap
    # ------------------------------------------------------------------------
    for layer in ("met1", "met2", "met3"):
        sheet.rect(layer, 0, 0, width, STRAP)
    sheet.cuts("via1", 0, 0, width, STRAP, 0.3)
    sheet.cuts("via2", 0, 0, width, STRAP, 0.3)
    tap(sheet, 0, STRAP - 1.0, width, STRAP - 0.5, "p")

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    sheet.label("met1", "VSS", 0.2, STRAP / 2)
    sheet.label("met2", "IREF", 0.2, sum(bus_y) / 2)
    sheet.label("met2", "NBS", width - 0.2, sum(nbs) / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"bias: {width:.2f} x {sheet.cell.dbbox().top:.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
