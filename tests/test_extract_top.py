# ----------------------------------------------------------------------------
# test_extract_top.py: wiring capacitance of the drawn top
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import extract_top  # noqa: E402
from rename import RenameError  # noqa: E402

SCHEMATIC = (CASES / "top_wiring_schematic.spice").read_text()
TOP = (CASES / "top_wiring_extracted.spice").read_text()
BLOCKS = {
    "amp":    "C0 OUT VSS 5f\nC1 FB VSS 1f\n",
    "buffer": "C0 IN VSS 3f\nC1 OUT VSS 20f\n",
    "filter": "C0 SEN VSS 4f\nC1 FB VSS 2.5f\n",
}
ESTIMATES = {"xcore_mid": 15, "fb": 5, "out": 5}


def test_capacitance_sums_both_ends_in_ff():
    totals = extract_top.net_capacitance(TOP)
    assert totals["xcore_mid"] == pytest.approx(14.0)
    assert totals["out"] == pytest.approx(32.0)
    assert totals["fb"] == pytest.approx(8.0)
    assert totals["vss"] == pytest.approx(49.5)


def test_blocks_map_their_ports_to_flat_nets():
    placed = {path: (model, mapping) for model, path, mapping in extract_top.block_ports(SCHEMATIC)}
    assert placed["xos"] == ("filter", {"sen": "out", "fb": "fb", "vss": "vss"})
    assert placed["xcore_xa"][1] == {"in": "inp", "out": "xcore_mid", "fb": "fb", "vdd": "vdd", "vss": "vss"}
    assert placed["xcore_xb"][1]["in"] == "xcore_mid"


def test_wiring_is_the_top_less_the_blocks_own():
    rows = {net: row for net, *row in extract_top.wiring_table(TOP, SCHEMATIC, BLOCKS, ESTIMATES)}
    # mid: 14 in the top, 5 (amp OUT) + 3 (buffer IN) in the blocks
    assert rows["xcore_mid"] == pytest.approx([14.0, 8.0, 6.0, 15])
    # fb: 8 in the top, 1 (amp FB) + 2.5 (filter FB)
    assert rows["fb"] == pytest.approx([8.0, 3.5, 4.5, 5])
    # out: 32 in the top, 20 (buffer OUT) + 4 (filter SEN)
    assert rows["out"] == pytest.approx([32.0, 24.0, 8.0, 5])


def test_net_without_capacitance_fails():
    with pytest.raises(RenameError, match="no capacitance on xcore_gone"):
        extract_top.wiring_table(TOP, SCHEMATIC, BLOCKS, {"xcore_gone": 1})


def test_garbled_value_fails():
    with pytest.raises(RenameError, match="not a number"):
        extract_top.net_capacitance("C0 a b 12q\n")
