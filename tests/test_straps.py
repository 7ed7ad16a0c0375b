# ----------------------------------------------------------------------------
# test_straps.py: supply strap resistances in the top's netlist
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import straps  # noqa: E402

TABLE = (CASES / "straps_table.txt").read_text()
NETLIST = (CASES / "straps_netlist.spice").read_text()


def lines():
    text, moved = straps.place(NETLIST, TABLE)
    return {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}, moved


def test_terminals_move_to_their_blocks_nodes():
    found, moved = lines()
    assert found["xcore_xbias_xmb"][1:5] == ["IREF", "IREF", "VSS_strap_master", "VSS_strap_master"]
    assert found["xcore_xch_xch1_xt3a1"][3] == "VSS_strap_mid"
    assert found["xcore_xout_xt1a1"][3] == "VSS_strap_east"
    # a numbered resistor follows its other net's block
    assert found["X17"][3] == "VSS_strap_east"
    # capacitors stay on the net
    assert found["C3"][1:3] == ["OUTP", "VSS"]
    assert moved[("VSS", "xcore_xch")] == 2


def test_segments_in_ohms_between_their_nodes():
    found, _ = lines()
    assert found["RSTRAP0"][1:] == ["VSS", "VSS_strap_mid", "0.01"]
    assert found["RSTRAP1"][1:] == ["VSS_strap_mid", "VSS_strap_east", "0.02"]
    assert found["RSTRAP2"][1:] == ["VSS", "VSS_strap_master", "0.005"]


def test_tap_on_an_unknown_node_fails():
    with pytest.raises(straps.StrapError, match="names no segment node west"):
        straps.place(NETLIST, TABLE + "tap VSS xcore_xin west\n")


def test_tap_that_moves_nothing_fails():
    with pytest.raises(straps.StrapError, match="no element on VSS under xcore_xdrv"):
        straps.place(NETLIST, TABLE + "tap VSS xcore_xdrv mid\n")


@pytest.mark.parametrize("line", ["segment VSS pin mid 1x", "segment VSS pin mid", "strap VSS a b 1",
                                  "segment VSS pin mid -1"])
def test_garbled_table_fails(line):
    with pytest.raises(straps.StrapError):
        straps.place(NETLIST, TABLE + line + "\n")


def test_missing_cell_fails():
    with pytest.raises(straps.StrapError, match="no subcircuit aarhop"):
        straps.place(NETLIST.replace("aarhop", "other"), TABLE)


# ----------------------------------------------------------------------------
# Tail currents before and after
# ----------------------------------------------------------------------------
import strap_check  # noqa: E402

LOG = "op tt\nunit_in_fixed_ua = 85.0\nunit_out_fixed_ua = 90.0\nlevel_out = 1.2\n"


def test_unit_currents_read_from_a_log():
    assert strap_check.unit_currents(LOG) == {"unit_in_fixed_ua": 85.0, "unit_out_fixed_ua": 90.0}


def test_changes_in_percent_worst_last_in_both_orders():
    before = {"unit_in_fixed_ua": 100.0, "unit_out_fixed_ua": 80.0}
    after = {"unit_in_fixed_ua": 97.0, "unit_out_fixed_ua": 80.8}
    rows = strap_check.changes(before, after)
    assert [row[0] for row in rows] == ["unit_out_fixed_ua", "unit_in_fixed_ua"]
    assert rows[-1][3] == pytest.approx(-3.0)
    after = {"unit_in_fixed_ua": 100.5, "unit_out_fixed_ua": 77.6}
    assert strap_check.changes(before, after)[-1][0] == "unit_out_fixed_ua"


def test_a_tail_in_one_run_only_fails():
    with pytest.raises(straps.StrapError, match="unit_out_fixed_ua"):
        strap_check.changes({"unit_in_fixed_ua": 1.0, "unit_out_fixed_ua": 1.0}, {"unit_in_fixed_ua": 1.0})


@pytest.mark.parametrize("log", ["", "unit_in_fixed_ua = abc\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(straps.StrapError):
        strap_check.unit_currents(log)


def test_tails_switched_off_are_left_out():
    before = {"unit_in_fixed_ua": 100.0, "unit_in_switched_ua": 0.002}
    after = {"unit_in_fixed_ua": 99.0, "unit_in_switched_ua": 0.001}
    rows = strap_check.changes(before, after)
    assert [row[0] for row in rows] == ["unit_in_fixed_ua"]
    with pytest.raises(straps.StrapError, match="no tail carries current"):
        strap_check.changes({"unit_in_switched_ua": 0.002}, {"unit_in_switched_ua": 0.001})
