# ----------------------------------------------------------------------------
# test_rename.py: extracted fingers named after their schematic devices
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import rename  # noqa: E402

SCHEMATIC = (CASES / "rename_schematic.spice").read_text()
EXTRACTED = (CASES / "rename_extracted.spice").read_text()


def renamed():
    text, counts = rename.rename(SCHEMATIC, EXTRACTED)
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}, counts


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_first_finger_takes_the_schematic_name():
    lines, counts = renamed()
    assert set(lines) == {"XMP", "XMP_2", "XMN", "XTN1", "XTN1_2", "XTS1", "XST", "XDUMMY_1", "X8"}
    assert counts == {"XMP": 2, "XMN": 1, "XTN1": 2, "XTS1": 1, "XST": 1, "XDUMMY": 1}


def test_drain_and_source_in_schematic_order():
    lines, _ = renamed()
    # X0 listed s as drain: turned round, and its junctions with it
    assert lines["XMP"][1:5] == ["OUTN", "INP", "s", "VSS"]
    assert "ad=1.2" in lines["XMP"] and "as=0.6" in lines["XMP"]
    assert "pd=8.6" in lines["XMP"] and "ps=4.3" in lines["XMP"]
    # X1 was in order already and keeps its parameters
    assert lines["XMP_2"][1:5] == ["OUTN", "INP", "s", "VSS"]
    assert "ad=1.2" in lines["XMP_2"]
    assert lines["XTN1"][1:4] == ["s", "NB", "VSS"]
    assert lines["XST"][1:4] == ["z", "SPEED", "VSS"]
    assert "ad=7.0" in lines["XST"] and "as=3.5" in lines["XST"]


def test_other_lines_pass_unchanged():
    text, _ = rename.rename(SCHEMATIC, EXTRACTED)
    assert "X8 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=2.25" in text
    assert "C0 OUTP VSS 1.5e-15" in text


# ----------------------------------------------------------------------------
# Netlists that do not map
# ----------------------------------------------------------------------------
def test_gate_on_the_wrong_net_fails():
    with pytest.raises(rename.RenameError, match="X3 .*no schematic device"):
        rename.rename(SCHEMATIC, EXTRACTED.replace("X3 VSS NB s", "X3 VSS NBS s"))


def test_device_missing_from_the_layout_fails():
    with pytest.raises(rename.RenameError, match="XTS1"):
        rename.rename(SCHEMATIC, EXTRACTED.replace("X5 s NBS z VSS", "X5 s NB VSS VSS"))


def test_body_on_another_net_fails():
    with pytest.raises(rename.RenameError, match="X2 "):
        rename.rename(SCHEMATIC, EXTRACTED.replace("X2 OUTP INN s VSS", "X2 OUTP INN s s"))


def test_garbled_line_fails():
    with pytest.raises(rename.RenameError, match="3 terminals"):
        rename.rename(SCHEMATIC, EXTRACTED.replace("X4 s NB VSS VSS", "X4 s NB VSS"))


def test_schematic_without_transistors_fails():
    with pytest.raises(rename.RenameError, match="no transistor"):
        rename.rename("* nothing\n", EXTRACTED)


def test_command_line(tmp_path):
    out = tmp_path / "pair.own.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rename.py"),
                             str(CASES / "rename_schematic.spice"), str(CASES / "rename_extracted.spice"),
                             str(out)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "7 fingers of 5 devices, 1 dummies" in result.stdout
    assert out.read_text().count("\nXMP ") == 1

    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "rename.py"),
                              str(CASES / "rename_schematic.spice"), str(tmp_path / "absent.spice"),
                              str(out)], capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0 and "rename:" in missing.stderr


# ----------------------------------------------------------------------------
# Parallel fingers
# ----------------------------------------------------------------------------
def merged():
    text, _ = rename.rename(SCHEMATIC, EXTRACTED)
    text = rename.merge_parallel(text)
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_on_the_same_nets_become_one_instance():
    lines = merged()
    assert set(lines) == {"XMP", "XMN", "XTN1", "XTS1", "XST", "XDUMMY_1", "X8"}
    assert lines["XMP"][1:6] == ["OUTN", "INP", "s", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert "m=2" in lines["XMP"] and "mult=2" in lines["XMP"]
    assert "m=2" in lines["XTN1"] and "mult=2" in lines["XTN1"]
    assert not any(word.startswith(("m=", "mult=")) for word in lines["XMN"])


def test_merged_junctions_are_the_fingers_mean():
    # XMP's fingers had ad 1.2 and 1.2, as 0.6 and 0.6 once turned round
    lines = merged()
    assert "ad=1.2" in lines["XMP"] and "as=0.6" in lines["XMP"]
    assert "pd=8.6" in lines["XMP"] and "ps=4.3" in lines["XMP"]


def test_unequal_junctions_are_averaged_in_either_order():
    pair = ("X1 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=3k pd=2 ps=4 w=1 l=0.5\n"
            "X2 d g s b sky130_fd_pr__nfet_01v8 ad=3 as=1k pd=6 ps=8 w=1 l=0.5\n")
    for text in (pair, "\n".join(reversed(pair.splitlines())) + "\n"):
        fields = rename.merge_parallel(text).split()
        assert "ad=2" in fields and "as=2000" in fields and "pd=4" in fields and "ps=6" in fields


def test_other_widths_stay_apart():
    text = ("X1 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=2 ps=2 w=1 l=0.5\n"
            "X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=2 ps=2 w=2 l=0.5\n")
    assert len(rename.merge_parallel(text).splitlines()) == 2


def test_an_instance_with_m_already_fails():
    with pytest.raises(rename.RenameError, match="already carries m"):
        rename.merge_parallel("X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2\n")


def test_garbled_junction_fails():
    with pytest.raises(rename.RenameError, match="not a number"):
        rename.merge_parallel("X1 d g s b sky130_fd_pr__nfet_01v8 ad=1x w=1 l=0.5\n"
                              "X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 w=1 l=0.5\n")


# ----------------------------------------------------------------------------
# Whole hierarchy, flat extraction
# ----------------------------------------------------------------------------
FLAT_SCHEMATIC = (CASES / "flat_schematic.spice").read_text()
FLAT_EXTRACTED = (CASES / "flat_extracted.spice").read_text()


def flat_renamed():
    devices = rename.flat_devices(FLAT_SCHEMATIC, "top")
    text, counts = rename.rename(None, FLAT_EXTRACTED, devices)
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("x", "X"))}, counts


def test_flat_devices_take_their_paths_and_flat_nets():
    devices = rename.flat_devices(FLAT_SCHEMATIC, "top")
    names = {name: (drain, source) for name, drain, source in devices.values()}
    assert names == {
        "xcore_xp1_xmp": ("xcore_mn", "xcore_xp1_s"), "xcore_xp1_xmn": ("xcore_mp", "xcore_xp1_s"),
        "xcore_xp1_xt": ("xcore_xp1_s", "vss"), "xcore_xp2_xmp": ("outn", "xcore_xp2_s"),
        "xcore_xp2_xmn": ("outp", "xcore_xp2_s"), "xcore_xp2_xt": ("xcore_xp2_s", "vss")}


def test_flat_gates_follow_the_ports_up():
    devices = rename.flat_devices(FLAT_SCHEMATIC, "top")
    gates = {name: key[1] for key, (name, _, _) in devices.items()}
    assert gates["xcore_xp1_xmp"] == "inp"
    assert gates["xcore_xp2_xmp"] == "xcore_mp"
    assert gates["xcore_xp2_xt"] == "nb"


def test_flat_fingers_named_by_path_in_schematic_order():
    lines, counts = flat_renamed()
    assert counts == {"xcore_xp1_xmp": 2, "xcore_xp1_xmn": 1, "xcore_xp1_xt": 1, "xcore_xp2_xmp": 1,
                      "xcore_xp2_xmn": 1, "xcore_xp2_xt": 1, "XDUMMY": 1}
    # X0 listed the tail node as drain: turned round; extracted case kept
    assert lines["xcore_xp1_xmp"][1:5] == ["xcore_mn", "INP", "xcore_xp1_s", "VSS"]
    assert lines["xcore_xp2_xt"][1:4] == ["xcore_xp2_s", "NB", "VSS"]
    assert "ad=14.5" in lines["xcore_xp2_xt"] and "as=7.25" in lines["xcore_xp2_xt"]
    assert "X7" in lines and "XDUMMY_1" in lines


def test_flat_device_on_a_wrong_net_fails():
    with pytest.raises(rename.RenameError, match="X5 .*no schematic device"):
        rename.rename(None, FLAT_EXTRACTED.replace("X5 OUTP xcore_mn", "X5 OUTP xcore_mp"),
                      rename.flat_devices(FLAT_SCHEMATIC, "top"))


def test_flat_device_missing_fails():
    text = "\n".join(line for line in FLAT_EXTRACTED.splitlines() if not line.startswith("X6 "))
    with pytest.raises(rename.RenameError, match="xcore_xp2_xt"):
        rename.rename(None, text, rename.flat_devices(FLAT_SCHEMATIC, "top"))


def test_flat_unknown_top_fails():
    with pytest.raises(rename.RenameError, match="no subcircuit missing_top"):
        rename.flat_devices(FLAT_SCHEMATIC, "missing_top")


def test_flat_instance_with_a_net_missing_fails():
    broken = FLAT_SCHEMATIC.replace("XLD OUTP OUTN VDD VSS load", "XLD OUTP OUTN VDD load")
    with pytest.raises(rename.RenameError, match="xld: 3 nets for load"):
        rename.flat_devices(broken, "top")


def test_nets_compare_in_any_case():
    # signoff writes inner nets in lower case whatever the schematic's case
    lines, counts = rename.rename(SCHEMATIC.replace(" s ", " S "), EXTRACTED)
    assert counts["XMP"] == 2
    assert lines.count("XTS1 s NBS z VSS") == 1


# ----------------------------------------------------------------------------
# Nets the flat extraction names by position
# ----------------------------------------------------------------------------
# A rectifier of two unbalanced pairs with its gates left floating: LVS
# matches it, but the two sides cannot be told apart.
RECTIFIER = (CASES / "floating_schematic.spice").read_text()
FLOATING = (CASES / "floating_extracted.spice").read_text()
REC_NETS = {"xrec_sa", "xrec_sb"}


def floating_renamed(text=FLOATING):
    devices = rename.flat_devices(RECTIFIER, "top")
    out, counts = rename.rename(None, text, devices)
    return {line.split()[0]: line.split() for line in out.splitlines() if line.strip()}, counts


def test_positional_nets_take_schematic_names_consistently():
    lines, counts = floating_renamed()
    assert counts == {name: 1 for name in ("xrec_xma1", "xrec_xma2", "xrec_xmb1", "xrec_xmb2",
                                           "xrec_xta", "xrec_xtb")}
    # every finger on its device's nets, whichever way round the two sides went
    gate = {name: lines[name][2] for name in counts}
    source = {name: lines[name][3] for name in counts}
    assert gate["xrec_xma1"] == gate["xrec_xmb1"] != gate["xrec_xma2"] == gate["xrec_xmb2"]
    assert {gate["xrec_xma1"], gate["xrec_xma2"]} == {"gp", "gn"}
    assert source["xrec_xma1"] == source["xrec_xma2"] == lines["xrec_xta"][1]
    assert source["xrec_xmb1"] == source["xrec_xmb2"] == lines["xrec_xtb"][1]
    assert {source["xrec_xma1"], source["xrec_xmb1"]} == REC_NETS
    # other lines follow the same names; no positional name is left
    assert lines["C0"][1] == gate["xrec_xma1"] or lines["C0"][1] == gate["xrec_xmb1"]
    assert lines["C1"][1:3] == [gate["xrec_xma2"], source["xrec_xma2"]]
    assert not any(field.startswith("net_") for fields in lines.values() for field in fields)


def test_positional_nets_resolve_in_either_line_order():
    swapped = FLOATING.replace("X0 OUT", "X9 OUT", 1)
    first = [line for line in swapped.splitlines() if line.startswith(("X1 ", "X3 "))]
    rest = [line for line in swapped.splitlines() if not line.startswith(("X1 ", "X3 "))]
    head = next(k for k, line in enumerate(rest) if line.startswith(".subckt")) + 1
    text = "\n".join([*rest[:head], *first[::-1], *rest[head:]]) + "\n"
    lines, counts = floating_renamed(text)
    assert len(counts) == 6
    assert {lines["xrec_xma1"][3], lines["xrec_xmb1"][3]} == REC_NETS


def test_positional_net_on_no_device_fails():
    # the tail's drain on OUT fits no device, whatever the positional names take
    with pytest.raises(rename.RenameError, match="X4 .*no schematic device"):
        floating_renamed(FLOATING.replace("X4 net_9_4 NB VSS", "X4 net_9_4 NB OUT"))


def test_one_net_split_in_two_fails():
    # two positional nets cannot both become the one schematic net sa
    with pytest.raises(rename.RenameError, match="no schematic device"):
        floating_renamed(FLOATING.replace("X4 net_9_4 NB", "X4 net_7_7 NB"))
