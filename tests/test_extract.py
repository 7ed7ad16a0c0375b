# ----------------------------------------------------------------------------
# test_extract.py: well junctions and device roles of the own extraction
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extract  # noqa: E402


# ----------------------------------------------------------------------------
# Junction, worked by hand
# ----------------------------------------------------------------------------
# 100 um2 and 40 um at 0.75 V: 38.24 * (1 + 0.75/0.58758)^-0.33982 = 28.91 fF
# and 14.972 * (1 + 0.75/0.5348)^-0.23357 = 12.20 fF, 41.11 fF in all.
def test_junction_known_answer():
    assert extract.junction_ff(100.0, 40.0) == pytest.approx(41.11, abs=0.05)


def test_junction_area_and_edge_apart():
    assert extract.junction_ff(100.0, 0.0) == pytest.approx(28.91, abs=0.05)
    assert extract.junction_ff(0.0, 40.0) == pytest.approx(12.20, abs=0.05)


# ----------------------------------------------------------------------------
# Wells read from a GDS
# ----------------------------------------------------------------------------
def write_wells(path, holes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ch_chain")
    dnwell = layout.layer(64, 18)
    nwell = layout.layer(64, 20)
    text = layout.layer(69, 5)
    for x1, y1, x2, y2 in holes:
        top.shapes(dnwell).insert(db.DBox(x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0))
        ring = db.Region(db.Box(int((x1 - 1.5) * 1000), int((y1 - 1.5) * 1000),
                                int((x2 + 1.5) * 1000), int((y2 + 1.5) * 1000)))
        ring -= db.Region(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))
        top.shapes(nwell).insert(ring)
    for name, x, y in labels:
        top.shapes(text).insert(db.DText(name, x, y))
    layout.write(str(path))


def test_wells_area_perimeter_and_names(tmp_path):
    gds = tmp_path / "wells.gds"
    write_wells(gds, [(0, 0, 10, 5), (30, 0, 34, 8)],
                [("xch1_fb", 31, 4), ("xch1_fa", 5, 2)])
    found = extract.wells(str(gds))
    assert found["xch1_fa"]["area"] == pytest.approx(50.0)
    assert found["xch1_fa"]["perimeter"] == pytest.approx(30.0)
    assert found["xch1_fb"]["area"] == pytest.approx(32.0)
    assert found["xch1_fb"]["perimeter"] == pytest.approx(24.0)


def test_wells_found_through_an_instance(tmp_path):
    # the chain placed in a top with an offset: labels must move with it
    gds = tmp_path / "wells.gds"
    write_wells(gds, [(0, 0, 10, 5), (30, 0, 34, 8)],
                [("xch1_fb", 31, 4), ("xch1_fa", 5, 2)])
    layout = db.Layout()
    layout.read(str(gds))
    chain = layout.cell("ch_chain")
    top = layout.create_cell("aarhop")
    top.insert(db.DCellInstArray(chain.cell_index(), db.DTrans(100.0, 60.0)))
    placed = tmp_path / "top.gds"
    layout.write(str(placed))
    found = extract.wells(str(placed))
    assert found["xch1_fa"]["area"] == pytest.approx(50.0)
    assert found["xch1_fb"]["area"] == pytest.approx(32.0)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(Exception):
        extract.wells(str(tmp_path / "none.gds"))


# ----------------------------------------------------------------------------
# Device roles
# ----------------------------------------------------------------------------
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"


def test_roles_and_drain_order():
    assert extract.role(["xch2_xa", "o1p", "xch2_s1", "VSS"], LVT) == ("m1a", "2", False)
    assert extract.role(["xch2_s1", "o1n", "xch2_xb", "VSS"], LVT) == ("m1b", "2", True)
    assert extract.role(["OUTP", "xch3_xa", "xch3_s3", "VSS"], LVT) == ("m3a", "3", False)
    assert extract.role(["VDD", "xch1_tb", "xch1_fb", "xch1_fb"], LVT) == ("m5b", "1", False)
    assert extract.role(["xch1_z3", "NBS", "xch1_s3", "VSS"], NFET) == ("t3s", "1", True)
    assert extract.role(["xch2_s1", "NB", "VSS", "VSS"], NFET) == ("t1n", "2", False)
    assert extract.role(["VSS", "SPEED", "xch3_z1", "VSS"], LVT) == ("st1", "3", True)
    assert extract.role(["xch2_z3", "SPEED", "VSS", "VSS"], LVT) == ("st3", "2", False)
    assert extract.role(["xch2_fa", "SPEED", "xch2_ma", "xch2_fa"], LVT) == ("swa", "2", False)


def test_garbled_device_fails():
    with pytest.raises(SystemExit):
        extract.role(["VDD", "xch1_xa", "VSS", "VSS"], LVT)


@pytest.mark.parametrize("nets", [["xch1_s3", "NBS", "VSS", "VSS"], ["xch1_s3", "NB", "xch1_z3", "VSS"],
                                  ["xch1_s1", "NBS", "xch1_z3", "VSS"]])
def test_tail_on_the_wrong_source_fails(nets):
    # a switched unit whose source misses its own switch, or a fixed one on it
    with pytest.raises(SystemExit):
        extract.role(nets, NFET)
